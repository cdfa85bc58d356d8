Return-link mixer RF overdrive and recovery
.include ../circuits/mixer.spice
.include ../circuits/rf_gate_loads.spice
.include ../circuits/if_pin_loads.spice
.param vdd=1.2
.param high_range=1
.param frf=403meg
.param flo=393meg
* tone from tone_on to tone_off, -40 dBm before and after
.param prf_dbm=-40
.param overdrive_dbm=-10
.param tone_on=30u
.param tone_off=40u
.param edge=1n
* open-circuit differential peaks of the 200 ohm source
.param arf={sqrt(8*200*1m*pwr(10, prf_dbm/10))}
.param aover={sqrt(8*200*1m*pwr(10, overdrive_dbm/10))}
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

* RF tone, amplitude set by a PWL envelope
venvelope envelope 0 pwl(0 {arf} {tone_on} {arf} {tone_on+edge} {aover}
+ {tone_off} {aover} {tone_off+edge} {arf})
brfp rf_srcp 0 v = 0.5*v(envelope)*sin(2*pi*{frf}*time)
brfn rf_srcn 0 v = -0.5*v(envelope)*sin(2*pi*{frf}*time)

* 200 ohm differential source impedance, AC-coupled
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

* bench copies of the pair feeds, as in the DTMOS bench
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
save v(rfp) v(rfn) v(ifp) v(ifn) i(vicapp) i(vicapn) i(vssrf) v(envelope) i(vcopyp) i(vcopyn)
* At most 1.5 million steps of up to 100 ps: settle, tone, then 110 us to recover.
tran 100p 150u 0 100p
let vgp = v(rfp)
let vgn = v(rfn)
let vifp = v(ifp)
let vifn = v(ifn)
let ifeedp = i(vcopyp)
let ifeedn = i(vcopyn)
let icapp = i(vicapp)
let icapn = i(vicapn)
let issrf = i(vssrf)
let envelope = v(envelope)
wrdata overdrive.txt vgp vgn vifp vifn ifeedp ifeedn icapp icapn issrf envelope
.endc
.end
