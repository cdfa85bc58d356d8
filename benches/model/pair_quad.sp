Return-link mixer model, pair and quad together at 403 MHz, a diagnostic
.include header.spice
.include cells.spice
.include point.spice
.param prf_dbm=-40
.param frf=403meg
.param flo=393meg
* open-circuit differential peak of the 200 ohm source
.param arf={sqrt(8*200*1m*pwr(10, prf_dbm/10))}
* 0 dBm available from 50 ohm: 0.632 V peak open circuit per side
.param alo=0.6325

* pair and quad, drains held at the loads' DC level
* No model figure uses this run. Its IF current gives eta*gm, which the log
* prints beside the product of the block figures.
xpair sp sn gp gn vssrf vdd rf_pair
xgates gp gn vdd 0 rf_gate_loads
xquad outp outn sp sn glop glon 0 quad
xlo lop lon glop glon lobias 0 lo_coupling
vdp outp 0 {out_p}
vdn outn 0 {out_n}

* bias from the operating point, the gate feed through the kit's 20 kOhm feeds
* as bias has them, so the gates' junction currents drop them alike
vgatefeed gatefeed 0 {gate_feed}
xfeedp gatefeed gp 0 sky130_fd_pr__res_high_po w=0.35 l=21.3
xfeedn gatefeed gn 0 sky130_fd_pr__res_high_po w=0.35 l=21.3
vlobias lobias 0 {lo_bias}
vvdd vdd 0 {vdd}
vssrf vssrf 0 0

* RF source, 200 ohm differential, AC-coupled
vrfp rf_srcp 0 sin(0 {arf/2} {frf})
vrfn rf_srcn 0 sin(0 {-arf/2} {frf})
rrfp rf_srcp rf_cp 100
rrfn rf_srcn rf_cn 100
ccrfp rf_cp gp 1n
ccrfn rf_cn gn 1n

* LO, 50 ohm per side, terminated on the bench
vlop lo_srcp 0 sin(0 {alo} {flo})
vlon lo_srcn 0 sin(0 {-alo} {flo})
rlop lo_srcp lop 50
rlon lo_srcn lon 50
rtlop lop 0 50
rtlon lon 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* 60,000 steps: 0.2 us to settle, then a 1 us window
save v(gp) v(gn) i(vdp) i(vdn)
tran 20p 1.2u 0 20p
let rfd = v(gp) - v(gn)
let idiff = i(vdp) - i(vdn)
wrdata pair_quad.txt rfd idiff
.endc
.end
