Return-link mixer model, DC sweep of one DTMOS device
.include header.spice
.include cells.spice
.include point.spice

* pair with its gates driven and its drains at the RF run's level
xpair sp sn gp gn vssrf vdd rf_pair
vdp sp 0 {source_level}
vdn sn 0 {source_level}
vgp gp 0 {gate_p}
vgn gn 0 {gate_n}
vvdd vdd 0 {vdd}
vssrf vssrf 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* 0.5 mV steps over 0.2 V about the operating point
let start = @vgp[dc] - 0.1
let stop = @vgp[dc] + 0.1
dc vgp $&start $&stop 0.5m
let gate = v(gp)
let drain = -i(vdp)
wrdata pair_sweep.txt gate drain
.endc
.end
