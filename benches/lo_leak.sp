Return-link mixer LO feedthrough at the IF output
.include ../circuits/mixer.spice
.include ../circuits/rf_gate_loads.spice
.include ../circuits/if_pin_loads.spice
.param vdd=1.2
.param high_range=1
.param flo=393meg
* 0 dBm available from 50 ohm: 0.632 V peak open circuit per side
.param alo=0.6325
* Relative tolerance of the transient
* The LO tone is 1 to 200 uV on IF outputs near 0.5 V. make lo-tolerance
* sweeps this parameter to show that the worst sample holds at the default
* of 1e-3, and the deck writes it through .csparam so that the control
* section can set it.
.param lo_reltol=1e-3
.csparam lo_reltol_value={lo_reltol}

xdut rfp rfn lop lon ifp ifn iref range vdd 0 vssrf mixer

* junctions that the drawn blocks leave out
xgates rfp rfn vdd 0 rf_gate_loads
xifpins ifp ifn vdd 0 if_pin_loads

* supply, reference and range
vvdd vdd 0 {vdd}
iiref vdd iref 10u
vrange range_src 0 {high_range*vdd}
rrange range_src range 1k
vssrf vssrf 0 0

* RF source idle, 200 ohm differential, AC-coupled
rrfp 0 rf_cp 100
rrfn 0 rf_cn 100
ccrfp rf_cp rfp 1n
ccrfn rf_cn rfn 1n

* LO, 50 ohm per side, terminated on the bench
vlop lo_srcp 0 sin(0 {alo} {flo})
vlon lo_srcn 0 sin(0 {-alo} {flo})
rlop lo_srcp lop 50
rlon lo_srcn lon 50
rtlop lop 0 50
rtlon lon 0 50

* IF loads
cifp ifp 0 1p
cifn ifn 0 1p
ccifp ifp if_acp 1n
ccifn ifn if_acn 1n
rifp if_acp 0 20k
rifn if_acn 0 20k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
option reltol=$&lo_reltol_value
save v(ifp) v(ifn)
* 33,000 steps: 0.4 us to settle, then 100 LO periods
tran 20p 655n 0 20p
let ifd = v(ifp) - v(ifn)
wrdata lo_leak.txt ifd
.endc
.end
