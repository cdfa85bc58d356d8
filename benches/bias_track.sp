Return-link mixer pair current against the DTMOS replica
.include ../circuits/rf_gate_loads.spice
.include ../circuits/if_pin_loads.spice
.param vdd=1.2
.param high_range=1
.param flo=393meg
.param alo=0.6325

* Mixer blocks joined as in mixer_core, with bench ammeters
* bias and replica are drawn, and their devices are renumbered in the
* extraction, so the currents are read where the blocks meet: each pair
* gate's feed at bias's GP and GN, and the replica's drain at FEED.
xpair sp sn rfp rfn vssrf vdd rf_pair
xquad outp outn sp sn glop glon 0 quad
xload outp outn vdd 0 load
xbuf outp outn ifp ifn sinkbias sinkhigh vdd 0 if_buffer
xbias iref range rfp_feed rfn_feed lobias sinkbias sinkhigh feed gatefeed vdd 0 bias
xreplica feed_replica gatefeed lobias vdd 0 replica
xlo lop lon glop glon lobias 0 lo_coupling
vfeedp rfp_feed rfp 0
vfeedn rfn_feed rfn 0
vreplica feed feed_replica 0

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

* IF loads
cifp ifp 0 1p
cifn ifn 0 1p
ccifp ifp if_acp 1n
ccifn ifn if_acn 1n
rifp if_acp 0 20k
rifn if_acn 0 20k

.control
set num_threads=1
* Take the pair's drain current from the VSSRF return less both gates'
* junction currents, which enter through the feeds and the coupling capacitors.
save i(vssrf) i(vicapp) i(vicapn) i(vfeedp) i(vfeedn) i(vreplica)
save v(rfp) v(rfn) v(xreplica.rgate)
* 33,000 steps: 0.4 us to settle, then 100 LO periods
tran 20p 655n 0 20p
let body = i(vfeedp) + i(vfeedn) + i(vicapp) + i(vicapn)
let replica = i(vreplica)
meas tran mean_source avg i(vssrf) from=400n to=654.453n
meas tran mean_body avg body from=400n to=654.453n
meas tran mean_replica avg replica from=400n to=654.453n
meas tran gate_p avg v(rfp) from=400n to=654.453n
meas tran gate_replica avg v(xreplica.rgate) from=400n to=654.453n

* compare each pair device with 16 replicas
let drain_ua = 1e6*(mean_source - mean_body)/2
let replica_ua = 1e6*mean_replica
let body_ua = 1e6*mean_body/2
let gate_offset_mv = 1e3*(gate_p - gate_replica)
let track_pct = 100*(drain_ua/(16*replica_ua) - 1)
print drain_ua body_ua replica_ua gate_offset_mv track_pct
.endc
.end
