Return-link mixer two-tone intermodulation
.include ../circuits/mixer.spice
.include ../circuits/rf_gate_loads.spice
.include ../circuits/if_pin_loads.spice
.param vdd=1.2
.param high_range=1
.param ptone_dbm=-30
.param frf1=403.0meg
.param frf2=403.2meg
.param flo=393meg
* open-circuit differential peak of each tone from the 200 ohm source
.param atone={sqrt(8*200*1m*pwr(10, ptone_dbm/10))}
* LO available power per side from 50 ohm, 0 dBm giving 0.632 V peak open circuit
.param plo_dbm=0
.param alo={sqrt(8*50*1m*pwr(10, plo_dbm/10))}

* Write the settings into the table for the post script. These lines also use each
* swept parameter outside a .param, which signoff sim --at requires.
.csparam tone_dbm={ptone_dbm}
.csparam rf_low={frf1}
.csparam rf_high={frf2}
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

* RF source, two tones in series, 200 ohm differential, AC-coupled
vrfp1 rf_srcp rf_midp sin(0 {atone/2} {frf1})
vrfp2 rf_midp 0 sin(0 {atone/2} {frf2})
vrfn1 rf_srcn rf_midn sin(0 {-atone/2} {frf1})
vrfn2 rf_midn 0 sin(0 {-atone/2} {frf2})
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
* Tighten reltol from 1e-3 to 1e-5, because at 1e-3 the 10.4 MHz product at -40 dBm
* reads 4.8 dB high. At 1e-6 the readings at -40 and -35 dBm move by under 0.01 dB.
option reltol=1e-5
save v(rfp) v(rfn) v(ifp) v(ifn)
* 275,000 steps: 0.5 us to settle, then a 5 us window
tran 20p 5.5u 0 20p
let rfd = v(rfp) - v(rfn)
let ifd = v(ifp) - v(ifn)
let ptone = 0*ifd + tone_dbm
let frf_low = 0*ifd + rf_low
let frf_high = 0*ifd + rf_high
let flo = 0*ifd + lo
let high = 0*ifd + range_high
wrdata two_tone.txt rfd ifd ptone frf_low frf_high flo high
.endc
.end
