Return-link mixer model, DTMOS pair under the quad's source ripple
.include header.spice
.include cells.spice
.include point.spice
.param flo=393meg

* pair on bias and replica, gates through the real feeds and the RF network
xbias iref range gp gn lobias sinkbias sinkhigh feed gatefeed vdd 0 bias
xreplica feed gatefeed lobias vdd 0 replica
xpair sp sn gp gn vssrf vdd rf_pair
xgates gp gn vdd 0 rf_gate_loads
rrfp 0 rf_cp 100
rrfn 0 rf_cn 100
ccrfp rf_cp gp 1n
ccrfn rf_cn gn 1n

* drains driven with the quad run's mean source level and its LO and 2 LO ripple
* The ripple reaches the gates through each drain's overlap and junction
* capacitance, and both rectify, so the mean current differs from the DC one.
vlop sp sp_lo sin(0 {ripple_lo_p} {flo} 0 0 {phase_lo_p})
vdp sp_lo 0 sin({ripple_level} {ripple_2lo_p} {2*flo} 0 0 {phase_2lo_p})
vlon sn sn_lo sin(0 {ripple_lo_n} {flo} 0 0 {phase_lo_n})
vdn sn_lo 0 sin({ripple_level} {ripple_2lo_n} {2*flo} 0 0 {phase_2lo_n})

* supply, reference and range
vvdd vdd 0 {vdd}
iiref vdd iref 10u
vrange range_src 0 {high_range*vdd}
rrange range_src range 1k
vssrf vssrf 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* 75,000 steps: 0.5 us to settle, then a 1 us window, as the whole mixer's run
save i(vdp) i(vdn) i(vssrf)
tran 20p 1.5u 0 20p
let drain_p = -i(vdp)
let drain_n = -i(vdn)
let return_current = i(vssrf)
wrdata pair_ripple.txt drain_p drain_n return_current
.endc
.end
