Return-link mixer LO coupling transfer to the quad gates
.include ../circuits/lo_coupling.spice
.include ../circuits/quad.spice
.param vdd=1.2
.param flo=393meg
* 0 dBm available from 50 ohm: 0.632 V peak open circuit per side
.param alo=0.6325
* LO bias and load drop at the mixer's tt operating point, sources fed the
* range's tail current
.param lobias=1.0
.param load_drop=0.35
.param tail_ua=130

xdut lop lon gp gn lobias 0 lo_coupling
xquad outp outn sp sn gp gn 0 quad

* LO bias
vlobias lobias 0 {lobias}

* LO, 50 ohm per side, terminated on the bench
vlop lo_srcp 0 sin(0 {alo} {flo})
vlon lo_srcn 0 sin(0 {-alo} {flo})
rlop lo_srcp lop 50
rlon lo_srcn lon 50
rtlop lop 0 50
rtlon lon 0 50

* drains held at the loads' DC level, sources fed the tail current each, so
* that the quad's gates load the coupling as they do in the mixer
voutp outp 0 {vdd - load_drop}
voutn outn 0 {vdd - load_drop}
isp sp 0 {tail_ua*1u}
isn sn 0 {tail_ua*1u}

* pair drain and wire on each quad source
* rf_pair's drain row reads 244 to 286 fF, and the macro's jog from the
* drains to the quad adds 1.8 fF.
cpairp sp 0 290f
cpairn sn 0 290f

.control
set num_threads=1
save v(lop) v(lon) v(gp) v(gn)
* 15,000 steps of 10 ps: 125 ns for the coupling's 57 ns time constant to
* settle, then ten LO periods
tran 10p 150.45n 0 10p
linearize v(lop) v(lon) v(gp) v(gn)

* the 393 MHz component of each difference over the last ten LO periods
let period = 1/393e6
let t0 = 150.45e-9 - 10*period
let w = time ge t0
let n = mean(w)*length(w)
let cs = cos(2*pi*393e6*time)
let sn = sin(2*pi*393e6*time)
let vpin = v(lop) - v(lon)
let vgate = v(gp) - v(gn)
let pin_re = 2*mean(w*vpin*cs)*length(w)/n
let pin_im = 2*mean(w*vpin*sn)*length(w)/n
let gate_re = 2*mean(w*vgate*cs)*length(w)/n
let gate_im = 2*mean(w*vgate*sn)*length(w)/n
let pin_mv = 1e3*sqrt(pin_re^2 + pin_im^2)
let gate_mv = 1e3*sqrt(gate_re^2 + gate_im^2)

* stop without a figure unless the pins carry the LO
if pin_mv < 300
  echo "error: the LO pins carry under 300 mV, no figure printed"
  quit 1
end

let lo_transfer = gate_mv/pin_mv
let gate_dc_v = mean(w*(v(gp) + v(gn))/2)*length(w)/n
print pin_mv gate_mv gate_dc_v lo_transfer
.endc
.end
