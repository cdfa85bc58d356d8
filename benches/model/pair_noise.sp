Return-link mixer model, noise of the DTMOS pair
.include header.spice
.include cells.spice
.include point.spice

* pair with its drains held, the difference of their currents as a voltage
xpair sp sn gp gn vssrf vdd rf_pair
xgates gp gn vdd 0 rf_gate_loads
vdp sp 0 {drain_p}
vdn sn 0 {drain_n}
hdiffp diff mid vdp 1
hdiffn mid 0 vdn -1

* bias from the operating point through the kit's feeds
vgatefeed gatefeed 0 {gate_feed}
xfeedp gatefeed gp 0 sky130_fd_pr__res_high_po w=0.35 l=21.3
xfeedn gatefeed gn 0 sky130_fd_pr__res_high_po w=0.35 l=21.3
vvdd vdd 0 {vdd}
vssrf vssrf 0 0

* RF source, 200 ohm differential, noiseless so that only the pair counts
vrfp rf_srcp 0 dc 0 ac 0.5
vrfn rf_srcn 0 dc 0 ac -0.5
rrfp rf_srcp rf_cp 100 noisy=0
rrfn rf_srcn rf_cn 100 noisy=0
ccrfp rf_cp gp 1n
ccrfn rf_cn gn 1n

.control
set num_threads=1
set sqrnoise

* transconductance and the source's division at the IF
ac lin 1 10meg 10meg
let gm_real = real(v(diff)/(v(gp) - v(gn)))
let gm_imag = imag(v(diff)/(v(gp) - v(gn)))
let division = abs(v(gp) - v(gn))
print gm_real gm_imag division > pair_ac.txt

* differential drain current noise, A^2/Hz
noise v(diff) vrfp lin 1 10meg 10meg 1
let density = onoise_spectrum
print density > pair_noise.txt
.endc
.end
