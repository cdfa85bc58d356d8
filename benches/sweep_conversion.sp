Return-link mixer conversion gain against RF, LO and IF settings
.include ../circuits/mixer.spice
.include ../circuits/rf_gate_loads.spice
.include ../circuits/if_pin_loads.spice
.param vdd=1.2
.param high_range=1
.param prf_dbm=-40
.param frf=403meg
.param flo=393meg
* open-circuit differential peak of the 200 ohm source
.param arf={sqrt(8*200*1m*pwr(10, prf_dbm/10))}
* LO available power per side from 50 ohm, 0 dBm giving 0.632 V peak open circuit
.param plo_dbm=0
.param alo={sqrt(8*50*1m*pwr(10, plo_dbm/10))}

* Write the settings into the table for the post script. These lines also use each
* swept parameter outside a .param, which signoff sim --at requires.
.csparam rf_dbm={prf_dbm}
.csparam lo_dbm={plo_dbm}
.csparam rf={frf}
.csparam lo={flo}
.csparam range_high={high_range}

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

* RF source, 200 ohm differential, AC-coupled
vrfp rf_srcp 0 sin(0 {arf/2} {frf})
vrfn rf_srcn 0 sin(0 {-arf/2} {frf})
rrfp rf_srcp rf_cp 100
rrfn rf_srcn rf_cn 100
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
save v(rfp) v(rfn) v(ifp) v(ifn) i(vvdd)
* 75,000 steps: 0.5 us to settle, then a 1 us window
tran 20p 1.5u 0 20p
let rfd = v(rfp) - v(rfn)
let ifd = v(ifp) - v(ifn)
let isupply = -i(vvdd)
let prf = 0*ifd + rf_dbm
let plo = 0*ifd + lo_dbm
let frf = 0*ifd + rf
let flo = 0*ifd + lo
let high = 0*ifd + range_high
wrdata sweep_conversion.txt rfd ifd isupply prf plo frf flo high
.endc
.end
