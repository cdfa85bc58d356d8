Return-link mixer DSB noise estimate, input side at the RF and output side at the IF
.include ../circuits/mixer.spice
.include ../circuits/rf_gate_loads.spice
.include ../circuits/if_pin_loads.spice
.param vdd=1.2
.param high_range=1
.param flo=393meg
* 0 dBm available from 50 ohm: 0.632 V peak open circuit per side
.param alo=0.6325
* LO peak at the LOP and LON pins, which lo_coupling passes to the quad gates
* less some 7% (hand estimate)
.param alo_gate=0.316

* ngspice has no periodic noise analysis. The source's and the pair's noise
* are taken at 403 MHz and the loads', followers' and quad's at 10 MHz with
* the quad held in each switching state, and the DSB figure is an estimate.
* The three circuits below share only the supply and the range pin.

* supply and range
vvdd vdd 0 {vdd}
vrange range_src 0 {high_range*vdd}
rrange range_src range 1k

* simulation temperature, for the 290 K reference
btemper temper_node 0 v=temper

* Mixer with the LO running, for the pair's drain level

xrun rfp_run rfn_run lop lon ifp_run ifn_run iref_run range vdd 0 vssrf_run mixer
xrungates rfp_run rfn_run vdd 0 rf_gate_loads
xrunifpins ifp_run ifn_run vdd 0 if_pin_loads
iiref_run vdd iref_run 10u
vssrf_run vssrf_run 0 0

* RF source idle, 100 ohm and 1 nF per side
rrunp 0 rf_cp_run 100
rrunn 0 rf_cn_run 100
ccrunp rf_cp_run rfp_run 1n
ccrunn rf_cn_run rfn_run 1n

* LO, 50 ohm per side, terminated on the bench
vlop lo_srcp 0 sin(0 {alo} {flo})
vlon lo_srcn 0 sin(0 {-alo} {flo})
rlop lo_srcp lop 50
rlon lo_srcn lon 50
rtlop lop 0 50
rtlon lon 0 50

* IF loads
cifp_run ifp_run 0 1p
cifn_run ifn_run 0 1p
ccifp_run ifp_run if_acp_run 1n
ccifn_run ifn_run if_acn_run 1n
rrunifp if_acp_run 0 20k
rrunifn if_acn_run 0 20k

* Input side at the RF, pair drains held at the level of the LO run

xinpair dp_in dn_in rfp_in rfn_in vssrf_in vdd rf_pair
xingates rfp_in rfn_in vdd 0 rf_gate_loads
xinbias iref_in range rfp_in rfn_in lobias_in sinkbias_in sinkhigh_in feed_in gatefeed_in vdd 0 bias
xinreplica feed_in gatefeed_in lobias_in vdd 0 replica
iiref_in vdd iref_in 10u
vssrf_in vssrf_in 0 0

* drain holds, set from the LO run before the input side is simulated
vdp dp_in 0 dc 0.4
vdn dn_in 0 dc 0.4

* differential drain current as a voltage, 1 V per A
hsensep sense sense_mid vdp 1
hsensen sense_mid 0 vdn -1

* RF source, 200 ohm differential, AC-coupled, 1 V differential
vinp in_srcp 0 dc 0 ac 0.5
vinn in_srcn 0 dc 0 ac -0.5
rinp in_srcp in_cp 100
rinn in_srcn in_cn 100
ccinp in_cp rfp_in 1n
ccinn in_cn rfn_in 1n

* Core with the quad held, blocks joined as in mixer_core

xpair sp sn rfp rfn vssrf vdd rf_pair
xgates rfp rfn vdd 0 rf_gate_loads
xquad outp outn sp_quad sn_quad glop glon 0 quad
xload outp outn vdd 0 load
xbuf outp outn ifp ifn sinkbias sinkhigh vdd 0 if_buffer
xifpins ifp ifn vdd 0 if_pin_loads
xbias iref range rfp rfn lobias sinkbias sinkhigh feed gatefeed vdd 0 bias
xreplica feed gatefeed lobias vdd 0 replica
iiref vdd iref 10u
vssrf vssrf 0 0

* ammeters into the quad's sources
vquadp sp sp_quad 0
vquadn sn sn_quad 0

* quad gates held at the LO peaks around LOBIAS, state A
vholdp glop lobias dc {alo_gate}
vholdn glon lobias dc {-alo_gate}

* differential test currents at the pair's drains and at the loads, off
* until each .ac turns its own pair on
itestp sp 0 dc 0 ac 0
itestn sn 0 dc 0 ac 0
iloadp outp 0 dc 0 ac 0
iloadn outn 0 dc 0 ac 0

* RF source, 200 ohm differential, AC-coupled, 1 V differential
vrfp rf_srcp 0 dc 0 ac 0.5
vrfn rf_srcn 0 dc 0 ac -0.5
rrfp rf_srcp rf_cp 100
rrfn rf_srcn rf_cn 100
ccrfp rf_cp rfp 1n
ccrfn rf_cn rfn 1n

* IF loads
* The 20 kohm resistors stand for the next stage's input, whose noise
* belongs to that stage, so they are noiseless here.
cifp ifp 0 1p
cifn ifn 0 1p
ccifp ifp if_acp 1n
ccifn ifn if_acn 1n
rifp if_acp 0 20k noisy=0
rifn if_acn 0 20k noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* KLU breaks .noise, so the Sparse solver is asked for by name.
option sparse

* Densities are kept in V^2/Hz, so that the contributions add up.
set sqrnoise

* run the LO for 0.3 us, then 40 LO periods (20,100 steps)
let window_start = 0.3u
let window_stop = 0.3u + 40/393meg
tran 20p 401.7811705n 290n 20p
let drain_p = v(xrun.xcore.sp)
let drain_n = v(xrun.xcore.sn)
let pair_current = i(vssrf_run)
wrdata lo_run.txt drain_p drain_n pair_current

* Each level starts out of range, so that a failed meas cannot pass for one.
let drain_p_level = -1
let drain_n_level = -1
meas tran drain_p_level avg v(xrun.xcore.sp) from=$&window_start to=$&window_stop
meas tran drain_n_level avg v(xrun.xcore.sn) from=$&window_start to=$&window_stop
alter vdp dc = $&drain_p_level
alter vdn dc = $&drain_n_level

* input side: bias, pins and transadmittance at 403 MHz
op
let temper_c = v(temper_node)
let drain_p = v(dp_in)
let drain_n = v(dn_in)
let gate_p = v(rfp_in)
let gate_n = v(rfn_in)
let pair_current = i(vssrf_in)
print temper_c drain_p drain_n gate_p gate_n pair_current > input_op.txt
ac lin 1 403meg 403meg
let pins = v(rfp_in) - v(rfn_in)
let source_current = -i(vinp)
let pins_real = real(pins)
let pins_imag = imag(pins)
let impedance_real = real(pins/source_current)
let impedance_imag = imag(pins/source_current)
let y21_real = real(v(sense)/pins)
let y21_imag = imag(v(sense)/pins)
let frequency_hz = real(frequency)
print frequency_hz pins_real pins_imag impedance_real impedance_imag y21_real y21_imag > input_ac.txt

* input side: noise of the differential drain current at 403 MHz
noise v(sense) vinp lin 1 403meg 403meg 1
print all > input_noise.txt

* held states, A with LOP high, then B with LON high
foreach state a b
  op
  let temper_c = v(temper_node)
  let hold_p = v(glop) - v(lobias)
  let hold_n = v(glon) - v(lobias)
  let lo_bias = v(lobias)
  let pair_current = i(vssrf)
  print temper_c hold_p hold_n lo_bias pair_current > op_{$state}.txt

  * output noise at the IF
  noise v(ifp, ifn) vrfp lin 1 10meg 10meg 1
  print all > noise_{$state}.txt

  * pins and static gain at the IF
  ac lin 1 10meg 10meg
  let pins = v(rfp) - v(rfn)
  let output = v(ifp) - v(ifn)
  let frequency_hz = real(frequency)
  let pins_real = real(pins)
  let pins_imag = imag(pins)
  let gain_real = real(output/pins)
  let gain_imag = imag(output/pins)
  print frequency_hz pins_real pins_imag gain_real gain_imag > static_{$state}.txt

  * pins at 403 MHz with the drains on the quad
  ac lin 1 403meg 403meg
  let pins = v(rfp) - v(rfn)
  let frequency_hz = real(frequency)
  let pins_real = real(pins)
  let pins_imag = imag(pins)
  print frequency_hz pins_real pins_imag > loaded_{$state}.txt

  * loads, quad and followers at the IF from a differential 1 A
  alter vrfp acmag = 0
  alter vrfn acmag = 0
  alter iloadp acmag = 0.5
  alter iloadn acmag = -0.5
  ac lin 1 10meg 10meg
  let loads = v(outp) - v(outn)
  let output = v(ifp) - v(ifn)
  let frequency_hz = real(frequency)
  let load_real = real(loads)
  let load_imag = imag(loads)
  let follower_real = real(output/loads)
  let follower_imag = imag(output/loads)
  print frequency_hz load_real load_imag follower_real follower_imag > output_{$state}.txt

  * a differential 1 A drawn from the pair's drains, and its share in the quad
  alter iloadp acmag = 0
  alter iloadn acmag = 0
  alter itestp acmag = 0.5
  alter itestn acmag = -0.5
  ac lin 1 403meg 403meg
  let drains = v(sp) - v(sn)
  let quad_current = i(vquadp) - i(vquadn)
  let frequency_hz = real(frequency)
  let drains_real = real(drains)
  let drains_imag = imag(drains)
  let quad_real = real(quad_current)
  let quad_imag = imag(quad_current)
  print frequency_hz drains_real drains_imag quad_real quad_imag > drains_{$state}.txt

  * restore the RF drive and swap the gates
  alter itestp acmag = 0
  alter itestn acmag = 0
  alter vrfp acmag = 0.5
  alter vrfn acmag = -0.5
  let swing = @vholdp[dc]
  alter vholdp dc = -swing
  alter vholdn dc = swing
end
.endc
.end
