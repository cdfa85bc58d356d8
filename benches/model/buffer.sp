Return-link mixer model, IF followers with their load
.include header.spice
.include cells.spice
.include point.spice

* followers driven from the loads' DC level, sinks on the bias voltages
xbuf outp outn ifp ifn sinkbias sinkhigh vdd 0 if_buffer
xifpins ifp ifn vdd 0 if_pin_loads
vvdd vdd 0 {vdd}
vinp outp 0 dc {out_p} ac 0.5
vinn outn 0 dc {out_n} ac -0.5
vsinkbias sinkbias 0 {sink_bias}
vsinkhigh sinkhigh 0 {sink_high}

* IF loads
cifp ifp 0 1p
cifn ifn 0 1p
ccifp ifp if_acp 1n
ccifn ifn if_acn 1n
rifp if_acp 0 20k
rifn if_acn 0 20k

.control
set num_threads=1
set sqrnoise

* differential gain at the IF and at the LO
ac lin 1 10meg 10meg
let if_real = real(v(ifp) - v(ifn))
let if_imag = imag(v(ifp) - v(ifn))
print if_real if_imag > buffer.txt
ac lin 1 393meg 393meg
let lo_magnitude = abs(v(ifp) - v(ifn))
print lo_magnitude >> buffer.txt

* output noise with the inputs held, V^2/Hz
noise v(ifp, ifn) vinp lin 1 10meg 10meg 1
let density = onoise_spectrum
let noise_hz = real(frequency)
print noise_hz density > buffer_noise.txt
.endc
.end
