Return-link mixer RANGE toggle, gate and IF settling
.include ../circuits/mixer.spice
.include ../circuits/rf_gate_loads.spice
.include ../circuits/if_pin_loads.spice
.param vdd=1.2
.param flo=393meg
.param alo=0.6325

xdut rfp rfn lop lon ifp ifn iref range vdd 0 vssrf mixer

* junctions that the drawn blocks leave out
xgates rfp rfn vdd 0 rf_gate_loads
xifpins ifp ifn vdd 0 if_pin_loads

* supply, reference and range
* RANGE falls at 10 us and rises at 110 us, with 2 ns edges.
vvdd vdd 0 {vdd}
iiref vdd iref 10u
vrange range_src 0 pwl(0 {vdd} 10u {vdd} 10.002u 0 110u 0 110.002u {vdd})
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
save v(rfp) v(rfn) v(ifp) v(ifn) v(xdut.xcore.feed)
* 2.1 million steps of at most 100 ps, enough for the 393 MHz LO
tran 100p 210u 0 100p
let gate = (v(rfp) + v(rfn))/2
let output = (v(ifp) + v(ifn))/2

* sample gate and IF common mode before and after each edge
meas tran gate_high avg gate from=9u to=10u
meas tran if_high avg output from=9u to=10u
meas tran gate_fall_2us avg gate from=11.5u to=12.5u
meas tran gate_fall_20us avg gate from=29.5u to=30.5u
meas tran gate_fall_50us avg gate from=59.5u to=60.5u
meas tran gate_low avg gate from=109u to=110u
meas tran if_fall_2us avg output from=11.5u to=12.5u
meas tran if_fall_20us avg output from=29.5u to=30.5u
meas tran if_low avg output from=109u to=110u
meas tran gate_rise_2us avg gate from=111.5u to=112.5u
meas tran gate_rise_20us avg gate from=129.5u to=130.5u
meas tran gate_rise_50us avg gate from=159.5u to=160.5u
meas tran gate_end avg gate from=209u to=210u
meas tran if_rise_2us avg output from=111.5u to=112.5u
meas tran if_rise_20us avg output from=129.5u to=130.5u
meas tran if_end avg output from=209u to=210u

* look for ringing of the bias loop node after each edge
meas tran feed_high avg v(xdut.xcore.feed) from=9u to=10u
meas tran feed_low avg v(xdut.xcore.feed) from=109u to=110u
meas tran feed_end avg v(xdut.xcore.feed) from=209u to=210u
meas tran feed_min_fall min v(xdut.xcore.feed) from=10u to=14u
meas tran feed_max_rise max v(xdut.xcore.feed) from=110u to=114u
let undershoot_fall_mv = 1e3*(feed_low - feed_min_fall)
let overshoot_rise_mv = 1e3*(feed_max_rise - feed_end)
let step_mv = 1e3*(feed_high - feed_low)
print step_mv undershoot_fall_mv overshoot_rise_mv
.endc
.end
