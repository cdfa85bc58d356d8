Return-link mixer DTMOS pair drain capacitance at 403 MHz
.include ../circuits/rf_pair.spice
.param vdd=1.2

xdut dp dn gp gn vssrf vdd rf_pair

* supply and source return
vvdd vdd 0 {vdd}
vvssrf vssrf 0 0

* drains held at 0.4 V, each the AC drive of its own run
vdp dp 0 dc 0.4 ac 1
vdn dn 0 dc 0.4 ac 0

* gate feeds, the pair's own 20 kOhm units from one bias source
* The trim source lets the N side take its own gate voltage.
vfeed feed 0 0.45
vtrimp feed feedp 0
vtrimn feed feedn 0
xfeedp feedp gp 0 sky130_fd_pr__res_high_po w=0.35 l=21.3
xfeedn feedn gn 0 sky130_fd_pr__res_high_po w=0.35 l=21.3

* gate-body nodes held at AC ground by 1 nF each
* The figure is the drain's own capacitance, to its gate-body node and to
* ground. Behind the RF source's 100 ohm the gate would follow the drain, and
* the pair's gm would add some 70 fF that is no capacitance of the drain.
ccgp gp 0 1n
ccgn gn 0 1n

.control
set num_threads=1

* find the feed voltage for the drain current on each side
dc vfeed 0.3 0.7 0.5m
meas dc feed_p find v(feed) when i(vdp)=-130u
meas dc feed_n find v(feed) when i(vdn)=-130u

* bias each side at its own voltage
alter vfeed dc = $&feed_p
alter vtrimn dc = $&feed_p - $&feed_n
op
let drain_p_ua = -1e6*i(vdp)
let drain_n_ua = -1e6*i(vdn)
let gate_p_v = v(gp)
let gate_n_v = v(gn)
print drain_p_ua drain_n_ua gate_p_v gate_n_v

* stop without a figure unless both sides carry 130 uA within 1%
let bias_error = abs(drain_p_ua/130 - 1) + abs(drain_n_ua/130 - 1)
if bias_error > 0.01
  echo "error: pair bias missed 130 uA, no drain capacitance printed"
  quit 1
end

* drive the P drain alone, then the N drain alone
ac lin 1 403meg 403meg
let cap_p = -1e15*imag(i(vdp))/(2*pi*real(frequency))
set drain_p = "$&cap_p"
alter vdp acmag = 0
alter vdn acmag = 1
ac lin 1 403meg 403meg
let cap_n = -1e15*imag(i(vdn))/(2*pi*real(frequency))
set drain_n = "$&cap_n"

* report both drains and the worse one
let cap_worse = cap_n
if $drain_p > cap_n
  let cap_worse = $drain_p
end
echo "drain_p_ff = $drain_p"
echo "drain_n_ff = $drain_n"
echo "drain_cap_ff = $&cap_worse"
.endc
.end
