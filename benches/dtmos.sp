Return-link mixer DTMOS body current and body-source voltage
.include ../circuits/mixer.spice
.include ../circuits/rf_gate_loads.spice
.include ../circuits/if_pin_loads.spice
.param vdd=1.2
.param high_range=1
.param prf_dbm=-30
.param frf=403meg
.param flo=393meg
* open-circuit differential peak of the 200 ohm source
.param arf={sqrt(8*200*1m*pwr(10, prf_dbm/10))}
* 0 dBm available from 50 ohm: 0.632 V peak open circuit per side
.param alo=0.6325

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
ccrfp rf_cp cap_p 1n
ccrfn rf_cn cap_n 1n
vicapp cap_p rfp 0
vicapn cap_n rfn 0

* LO, 50 ohm per side, terminated on the bench
vlop lo_srcp 0 sin(0 {alo} {flo})
vlon lo_srcn 0 sin(0 {-alo} {flo})
rlop lo_srcp lop 50
rlon lo_srcn lon 50
rtlop lop 0 50
rtlon lon 0 50

* Bench copies of the pair feeds, each across its own feed's terminal voltages
* The feeds sit inside bias, whose devices are renumbered once drawn, so each
* feed's current is read from a copy that carries exactly the same current.
ecopygp copy_gate 0 xdut.xcore.gatefeed 0 1
ecopyp copy_p 0 rfp 0 1
ecopyn copy_n 0 rfn 0 1
xcopyp copy_gate copy_p_m 0 sky130_fd_pr__res_high_po w=0.35 l=21.3
xcopyn copy_gate copy_n_m 0 sky130_fd_pr__res_high_po w=0.35 l=21.3
vcopyp copy_p_m copy_p 0
vcopyn copy_n_m copy_n 0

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
save v(rfp) v(rfn) i(vicapp) i(vicapn) i(vssrf) i(vcopyp) i(vcopyn)
* 75,000 steps: 0.5 us to settle, then a 1 us window
tran 20p 1.5u 0 20p
let vgp = v(rfp)
let vgn = v(rfn)
let ifeedp = i(vcopyp)
let ifeedn = i(vcopyn)
let icapp = i(vicapp)
let icapn = i(vicapn)
let issrf = i(vssrf)
wrdata dtmos.txt vgp vgn ifeedp ifeedn icapp icapn issrf
.endc
.end
