Return-link mixer power-up from an unpowered block
.include ../circuits/mixer.spice
.include ../circuits/rf_gate_loads.spice
.include ../circuits/if_pin_loads.spice
.param vdd=1.2
.param high_range=1
.param flo=393meg
.param alo=0.6325
.param ramp=1u
.param lo_start=1500u

xdut rfp rfn lop lon ifp ifn iref range vdd 0 vssrf mixer

* junctions that the drawn blocks leave out
xgates rfp rfn vdd 0 rf_gate_loads
xifpins ifp ifn vdd 0 if_pin_loads

* supply, reference and range, ramped together from zero
* The DC values serve the plain operating point, the ramps the transient.
vvdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
iiref vdd iref dc 10u pwl(0 0 {ramp} 10u)
vrange range_src 0 dc {high_range*vdd} pwl(0 0 {ramp} {high_range*vdd})
rrange range_src range 1k
vssrf vssrf 0 0

* RF source idle, 200 ohm differential, AC-coupled
rrfp 0 rf_cp 100
rrfn 0 rf_cn 100
ccrfp rf_cp rfp 1n
ccrfn rf_cn rfn 1n

* LO, 50 ohm per side, held at zero until lo_start
vlop lo_srcp 0 sin(0 {alo} {flo} {lo_start})
vlon lo_srcn 0 sin(0 {-alo} {flo} {lo_start})
rlop lo_srcp lop 50
rlon lo_srcn lon 50
rtlop lop 0 50
rtlon lon 0 50

* Step marker for the LO window
* ngspice does not follow a delayed sine with its step control, so this
* idle pulse puts a breakpoint every 100 ps once the LO starts. It drives
* only its own resistor.
vstep step 0 pulse(0 1m {lo_start} 100p 100p 100p 400p)
rstep step 0 1k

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

* plain operating point at the full supply, LO off
op
let vsupply = v(vdd)
let issrf = i(vssrf)
let feed = v(xdut.xcore.feed)
let gatefeed = v(xdut.xcore.gatefeed)
let vgp = v(rfp)
let vgn = v(rfn)
let lobias = v(xdut.lobias)
let vifp = v(ifp)
let vifn = v(ifn)
let vlo = v(lop) - v(lon)
let sinkhigh = v(xdut.xcore.sinkhigh)
wrdata power_up_op.txt vsupply issrf feed gatefeed vgp vgn lobias sinkhigh vifp vifn vlo

* Ramp, settle with the LO off at steps of up to 10 ns, then run the LO.
* Under 250,000 steps: 150,000 before lo_start and about 45,000 per LO microsecond.
* 1.5 ms, because the high range's switched sink gate settles for about 1 ms
* at slow_cold.
save v(vdd) i(vssrf) v(xdut.xcore.feed) v(xdut.xcore.gatefeed) v(rfp) v(rfn)
save v(xdut.lobias) v(xdut.xcore.sinkhigh) v(ifp) v(ifn) v(lop) v(lon)
tran 10n 1502u 0 10n
let vsupply = v(vdd)
let issrf = i(vssrf)
let feed = v(xdut.xcore.feed)
let gatefeed = v(xdut.xcore.gatefeed)
let vgp = v(rfp)
let vgn = v(rfn)
let lobias = v(xdut.lobias)
let vifp = v(ifp)
let vifn = v(ifn)
let vlo = v(lop) - v(lon)
let sinkhigh = v(xdut.xcore.sinkhigh)
wrdata power_up.txt vsupply issrf feed gatefeed vgp vgn lobias sinkhigh vifp vifn vlo
.endc
.end
