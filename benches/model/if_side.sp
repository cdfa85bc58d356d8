Return-link mixer model, loads and followers fed the quad's drain currents
.include header.spice
.include cells.spice
.include point.spice
.param flo=393meg

* loads and followers as the quad's drains see them
xload outp outn vdd 0 load
xbuf outp outn ifp ifn sinkbias sinkhigh vdd 0 if_buffer
xifpins ifp ifn vdd 0 if_pin_loads
vvdd vdd 0 {vdd}
vsinkbias sinkbias 0 {sink_bias}
vsinkhigh sinkhigh 0 {sink_high}

* each drain drawn the held quad's mean, IF, 2 LO and 2 LO +- IF currents
* The followers mix the 2 LO ripple on their gates with the tones beside it
* into the IF, which an .ac of the followers can't show. The tones start at
* time zero, as they do in the mixer, and the operating point holds only the
* mean current; a sine's value at time zero would move the IF pins' coupling,
* which takes 20 us to recover.
.param fif=10meg
.param fupper={2*flo+fif}
.param flower={2*flo-fif}
.param deg=0.0174532925199433
bdrainp outp 0 i = {drain_mean_p} + u(time - 1f) * (
+ {drain_if_p} * sin(2*pi*{fif}*time + {drain_phase_if_p*deg})
+ + {drain_2lo_p} * sin(4*pi*{flo}*time + {drain_phase_2lo_p*deg})
+ + {drain_upper_p} * sin(2*pi*{fupper}*time + {drain_phase_upper_p*deg})
+ + {drain_lower_p} * sin(2*pi*{flower}*time + {drain_phase_lower_p*deg}))
bdrainn outn 0 i = {drain_mean_n} + u(time - 1f) * (
+ {drain_if_n} * sin(2*pi*{fif}*time + {drain_phase_if_n*deg})
+ + {drain_2lo_n} * sin(4*pi*{flo}*time + {drain_phase_2lo_n*deg})
+ + {drain_upper_n} * sin(2*pi*{fupper}*time + {drain_phase_upper_n*deg})
+ + {drain_lower_n} * sin(2*pi*{flower}*time + {drain_phase_lower_n*deg}))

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

* 60,000 steps: 0.2 us to settle, then a 1 us window
save v(outp) v(outn) v(ifp) v(ifn)
tran 20p 1.2u 0 20p
let drains = v(outp) - v(outn)
let ifd = v(ifp) - v(ifn)
wrdata if_side.txt drains ifd
.endc
.end
