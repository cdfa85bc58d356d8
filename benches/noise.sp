Return-link mixer DSB noise estimate, quad held in each switching state
.include ../circuits/rf_pair.spice
.include ../circuits/quad.spice
.include ../circuits/load.spice
.include ../circuits/if_buffer.spice
.include ../circuits/bias.spice
.param vdd=1.2
.param high_range=1
* LO peak at the LOP and LON pins, which lo_coupling passes to the quad gates
* less some 7% (hand estimate)
.param alo_gate=0.316

* ngspice has no periodic noise analysis, so the quad is held static and the
* DSB figure is an estimate made from the two held states.

* mixer core, nets as in mixer.spice, lo_coupling left out
xpair sp sn rfp rfn vssrf vdd rf_pair
xquad outp outn sp sn lop_g lon_g 0 quad
xload outp outn vdd 0 load
xbuf outp outn ifp ifn sinkbias vdd 0 if_buffer
xbias iref range rfp rfn lobias sinkbias vdd 0 bias

* p-well to deep n-well junctions, copied from mixer.spice
* The junction is given as sidewall on a vanishing area, because ngspice
* divides the diode's series resistance by the unscaled area.
xdwp rfp vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=384
xdwn rfn vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=384

* estimated wire loads, copied from mixer.spice
cwrfp rfp 0 25f
cwrfn rfn 0 25f
cwsp sp 0 15f
cwsn sn 0 15f
cwlop lop_g 0 15f
cwlon lon_g 0 15f
cwoutp outp 0 20f
cwoutn outn 0 20f
cwifp ifp 0 30f
cwifn ifn 0 30f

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
