Return-link mixer model, DTMOS pair at the RF
.include header.spice
.include cells.spice
.include point.spice

* pair on bias and replica, gates through the real feeds
xbias iref range gp gn lobias sinkbias sinkhigh feed gatefeed vdd 0 bias
xreplica feed gatefeed lobias vdd 0 replica
xpair sp sn gp gn vssrf vdd rf_pair
xgates gp gn vdd 0 rf_gate_loads

* drains held where the pair's DC current equals its mean current under the
* quad's source ripple, a few tens of millivolts over the mean source level
* At the loads' level instead, the loop's fixed gate would let the pair carry
* a sixth to a quarter more current than in the mixer.
vdp sp 0 dc {source_level} ac 0
vdn sn 0 dc {source_level} ac 0
hdiffp diff mid vdp 1
hdiffn mid 0 vdn -1

* supply, reference and range
vvdd vdd 0 {vdd}
iiref vdd iref 10u
vrange range_src 0 {high_range*vdd}
rrange range_src range 1k
vssrf vssrf 0 0

* RF source, 200 ohm differential, noiseless so that only the pair and its bias count
vrfp rf_srcp 0 dc 0 ac 0.5
vrfn rf_srcn 0 dc 0 ac -0.5
rrfp rf_srcp rf_cp 100 noisy=0
rrfn rf_srcn rf_cn 100 noisy=0
ccrfp rf_cp gp 1n
ccrfn rf_cn gn 1n

.control
set num_threads=1
set sqrnoise

* each device's drain current and gate, and the return current that the mixer's VSSRF also carries
* The return adds the gates' body-source junction current to the drains'.
op
let current_p = -i(vdp)
let current_n = -i(vdn)
let return_current = i(vssrf)
let gate_p = v(gp)
let gate_n = v(gn)
print current_p current_n return_current gate_p gate_n > pair_rf_op.txt

* y21 from the drains' short-circuit current, the pins' impedance and division, at 403 MHz
ac lin 1 403meg 403meg
let pins = v(gp) - v(gn)
let y21 = -v(diff)/pins
let y21_real = real(y21)
let y21_imag = imag(y21)
let pins_impedance = pins/(-i(vrfp))
let pins_real = real(pins_impedance)
let pins_imag = imag(pins_impedance)
let division_real = real(pins)
let division_imag = imag(pins)
let frequency_hz = real(frequency)
print frequency_hz y21_real y21_imag pins_real pins_imag division_real division_imag > pair_rf.txt

* drains driven, source idle: the pair's output admittance at the IF and the RF, and the gates' share at the RF
alter vrfp acmag = 0
alter vrfn acmag = 0
alter vdp acmag = 0.5
alter vdn acmag = -0.5
ac lin 1 11meg 11meg
let drains = v(sp) - v(sn)
let y22 = -v(diff)/drains
let y22_real = real(y22)
let y22_imag = imag(y22)
let y22_hz = real(frequency)
print y22_hz y22_real y22_imag > pair_rf_drain_if.txt
ac lin 1 403meg 403meg
let drains = v(sp) - v(sn)
let y22 = -v(diff)/drains
let y22_real = real(y22)
let y22_imag = imag(y22)
let feedback = (v(gp) - v(gn))/drains
let feedback_real = real(feedback)
let feedback_imag = imag(feedback)
let y22_hz = real(frequency)
print y22_hz y22_real y22_imag feedback_real feedback_imag > pair_rf_drain_rf.txt
alter vdp acmag = 0
alter vdn acmag = 0
alter vrfp acmag = 0.5
alter vrfn acmag = -0.5

* differential drain current noise at 403 MHz, A^2/Hz
noise v(diff) vrfp lin 1 403meg 403meg 1
let density = onoise_spectrum
let noise_hz = real(frequency)
print noise_hz density > pair_rf_noise.txt
.endc
.end
