Return-link mixer DSB noise estimate, quad held in each switching state
.include ../circuits/mixer.spice
.param vdd=1.2
.param high_range=1
* LO peak at the LOP and LON pins, which lo_coupling passes to the quad gates
* less some 7% (hand estimate)
.param alo_gate=0.316

* ngspice has no periodic noise analysis, so the quad is held static and the
* DSB figure is an estimate made from the two held states.

* mixer core, lo_coupling left out
xdut rfp rfn lop_g lon_g lobias ifp ifn iref range vdd 0 vssrf mixer_core

* quad gates held at the LO peaks around LOBIAS, state A
vholdp lop_g lobias dc {alo_gate}
vholdn lon_g lobias dc {-alo_gate}

* supply, reference and range
vvdd vdd 0 {vdd}
iiref vdd iref 10u
vrange range_src 0 {high_range*vdd}
rrange range_src range 1k
vssrf vssrf 0 0

* RF source, 200 ohm differential, AC-coupled
* vrfp is only the input reference that .noise asks for.
vrfp rf_srcp 0 dc 0 ac 1
vrfn rf_srcn 0 dc 0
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

* simulation temperature, for the 290 K reference
btemper temper_node 0 v=temper

.control
set num_threads=1

* Densities are kept in V^2/Hz, so that the contributions add up.
set sqrnoise

* hold state A
op
let temper_c = v(temper_node)
let hold_p = v(lop_g) - v(lobias)
let hold_n = v(lon_g) - v(lobias)
let lo_bias = v(lobias)
let pair_current = i(vssrf)
print temper_c hold_p hold_n lo_bias pair_current > op_a.txt
noise v(ifp, ifn) vrfp lin 1 10meg 10meg 1
print all > noise_a.txt

* swap the gates for state B
let swing = @vholdp[dc]
alter vholdp dc = -swing
alter vholdn dc = swing
op
let temper_c = v(temper_node)
let hold_p = v(lop_g) - v(lobias)
let hold_n = v(lon_g) - v(lobias)
let lo_bias = v(lobias)
let pair_current = i(vssrf)
print temper_c hold_p hold_n lo_bias pair_current > op_b.txt
noise v(ifp, ifn) vrfp lin 1 10meg 10meg 1
print all > noise_b.txt
.endc
.end
