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
* The pair's mean current under this ripple is over its DC current at the
* mean level, most likely because the ripple reaches the gates through each
* drain's capacitance and is rectified there.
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

* 35,500 steps: 0.2 us to settle, then 200 LO periods
* The mean current over this window is within 0.04% of that over the whole
* mixer's window of 0.5 to 1.5 us, at tt, slow_cold and fast_hot.
save i(vdp) i(vdn)
tran 20p 0.71u 0 20p
let drain_p = -i(vdp)
let drain_n = -i(vdn)
wrdata pair_ripple.txt drain_p drain_n
.endc
.end
