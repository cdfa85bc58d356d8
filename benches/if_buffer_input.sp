IF follower input capacitance at 10 MHz
.include ../circuits/if_pin_loads.spice
.param vdd=1.2
.param high_range=1

xdut outp outn ifp ifn sinkbias sinkhigh vdd 0 if_buffer
xifpins ifp ifn vdd 0 if_pin_loads

* supply
vvdd vdd 0 {vdd}

* follower gates at their DC level in the mixer, each the AC drive of its own run
* The mixer's schematic puts the gates near 0.84 V in the high range and at
* 1.07 to 1.1 V in the low range at tt, so each range takes one fixed level,
* 0.84 V and 1.08 V.
vgp outp 0 dc {1.08 - 0.24*high_range} ac 1
vgn outn 0 dc {1.08 - 0.24*high_range} ac 0

* sink bias from a copy of the IREF diode and its 20 kOhm feed
iiref vdd iref 10u
xiref iref iref 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4
+ ad=2.9 as=4.35 pd=21.16 ps=31.74
rsinkfeed iref sinkbias 20k

* high range joins SINKHIGH to SINKBIAS, low range pulls it to VSS
rpass sinkbias sinkhigh {1 + 1e12*(1 - high_range)}
rpull sinkhigh 0 {1 + 1e12*high_range}

* rated load on each IF pin
cloadp ifp 0 1p
cloadn ifn 0 1p
ccoupp ifp ifp_ac 1n
ccoupn ifn ifn_ac 1n
rloadp ifp_ac 0 20k
rloadn ifn_ac 0 20k

* follower current that the operating point must show, 10 uA per sink half
.csparam expected_ua = {20 + 20*high_range}

.control
set num_threads=1

* check the operating point before any figure
op
let if_p_v = v(ifp)
let if_n_v = v(ifn)
let supply_ua = -1e6*i(vvdd) - 10
print if_p_v if_n_v supply_ua
if abs(supply_ua/expected_ua - 1) > 0.3 or if_p_v < 0.05 or if_n_v < 0.05
  echo "error: followers off their bias, no input capacitance printed"
  quit 1
end

* drive the P gate alone, then the N gate alone
ac lin 1 10meg 10meg
let cap_p = -1e15*imag(i(vgp))/(2*pi*real(frequency))
let gain_p = mag(v(ifp))
set cap_p_ff = "$&cap_p"
set gain_p_10 = "$&gain_p"
ac lin 1 393meg 393meg
let gain_p = mag(v(ifp))
set gain_p_393 = "$&gain_p"

alter vgp acmag = 0
alter vgn acmag = 1
ac lin 1 10meg 10meg
let cap_n = -1e15*imag(i(vgn))/(2*pi*real(frequency))
let gain_n = mag(v(ifn))
set cap_n_ff = "$&cap_n"
set gain_n_10 = "$&gain_n"
ac lin 1 393meg 393meg
let gain_n = mag(v(ifn))
set gain_n_393 = "$&gain_n"

* report both sides and the worse one
let cap_worse = $cap_n_ff
if $cap_p_ff > $cap_n_ff
  let cap_worse = $cap_p_ff
end
echo "cap_p_ff = $cap_p_ff"
echo "cap_n_ff = $cap_n_ff"
echo "gain_p_10mhz = $gain_p_10"
echo "gain_n_10mhz = $gain_n_10"
echo "gain_p_393mhz = $gain_p_393"
echo "gain_n_393mhz = $gain_n_393"
echo "input_cap_ff = $&cap_worse"
.endc
.end
