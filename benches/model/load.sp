Return-link mixer model, IF load
.include header.spice
.include cells.spice
.include point.spice

* load carrying the pair's current, driven differentially
xload outp outn vdd 0 load
vvdd vdd 0 {vdd}
iloadp outp 0 dc {pair_current/2} ac 0.5
iloadn outn 0 dc {pair_current/2} ac -0.5

.control
set num_threads=1
set sqrnoise

* impedance of each side from the differential drive, at DC, the IF and the LO
ac lin 1 1k 1k
let resistance = abs(v(outp) - v(outn))
print resistance > load.txt
ac lin 1 10meg 10meg
let if_real = -real(v(outp) - v(outn))
let if_imag = -imag(v(outp) - v(outn))
print if_real if_imag >> load.txt
ac lin 1 393meg 393meg
let lo_magnitude = abs(v(outp) - v(outn))
print lo_magnitude >> load.txt

* output noise of both sides at the IF, V^2/Hz
noise v(outp, outn) iloadp lin 1 10meg 10meg 1
let density = onoise_spectrum
let noise_hz = real(frequency)
print noise_hz density > load_noise.txt
.endc
.end
