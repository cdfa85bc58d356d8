Return-link mixer replica bias loop gain, Tian probe at GATEFEED
.include ../circuits/mixer.spice
.include ../circuits/rf_gate_loads.spice
.include ../circuits/if_pin_loads.spice
.param vdd=1.2
.param high_range=1
* RF network per side: 0 is the benches' 1 nF from 100 ohm, 1 leaves the
* pins open (1 aF), 2 and 3 couple 2 pF and 10 pF from 50 ohm
.param rf_network=0
.param rf_coupling={rf_network == 0 ? 1n : rf_network == 1 ? 1e-18 : rf_network == 2 ? 2p : 10p}
.param rf_source={rf_network == 0 ? 100 : 50}

* mixer blocks, with the replica loop opened between bias and replica
xpair sp sn rfp rfn vssrf vdd rf_pair
xgates rfp rfn vdd 0 rf_gate_loads
xquad outp outn sp sn glop glon 0 quad
xload outp outn vdd 0 load
xlo lop lon glop glon lobias 0 lo_coupling
xbuf outp outn ifp ifn sinkbias sinkhigh vdd 0 if_buffer
xifpins ifp ifn vdd 0 if_pin_loads
xbias iref range rfp rfn lobias sinkbias sinkhigh feed gatefeed_bias vdd 0 bias
xreplica feed gatefeed_replica lobias vdd 0 replica

* Tian probe, a bench instrument: 0 V in series, 0 A shunt at DC
* The series source's positive end and the shunt current sit on the bias
* side, which drives the loop at this point.
vprobe gatefeed_bias gatefeed_replica dc 0 ac 1
iprobe 0 gatefeed_bias dc 0 ac 0

* supply, reference and range
vvdd vdd 0 {vdd}
iiref vdd iref 10u
vrange range_src 0 {high_range*vdd}
rrange range_src range 1k
vssrf vssrf 0 0

* RF source idle
rrfp 0 rf_cp {rf_source}
rrfn 0 rf_cn {rf_source}
ccrfp rf_cp rfp {rf_coupling}
ccrfn rf_cn rfn {rf_coupling}

* LO sources idle, 50 ohm per side, terminated on the bench
rlop 0 lop 50
rlon 0 lon 50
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

* print the loop's operating point
op
let gate_v = v(gatefeed_bias)
let feed_v = v(feed)
let pair_ua = 1e6*i(vssrf)
let coupling_pf = 1e12*@ccrfp[capacitance]
let source_ohm = @rrfp[resistance]
print gate_v feed_v pair_ua coupling_pf source_ohm

* inject 1 V in series
ac dec 20 100 1g
let vx_re = real(v(gatefeed_bias))
let vx_im = imag(v(gatefeed_bias))
let iprobe_re = real(i(vprobe))
let iprobe_im = imag(i(vprobe))
wrdata loop_voltage.txt vx_re vx_im iprobe_re iprobe_im

* inject 1 A in shunt
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 100 1g
let vx_re = real(v(gatefeed_bias))
let vx_im = imag(v(gatefeed_bias))
let iprobe_re = real(i(vprobe))
let iprobe_im = imag(i(vprobe))
wrdata loop_current.txt vx_re vx_im iprobe_re iprobe_im
.endc
.end
