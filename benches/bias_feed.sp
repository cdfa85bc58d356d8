Return-link mixer FEED capacitance at 100 kHz, replica loop open for AC
.include ../circuits/replica.spice
.include ../circuits/rf_pair.spice
.include ../circuits/rf_gate_loads.spice
.param vdd=1.2
.param high_range=1
.csparam range_high={high_range}

* Loss allowed at FEED, as a fraction of omega C
* With the loop open the bank's output conductance and the zero resistor
* give 0.09 to 0.20 of omega C, and a closed loop gives 3.6 to 23 at the
* locked corners, so half of omega C tells them apart.
.csparam loss_limit=0.5

* bias and replica, the loop opened between them for AC only
* The inductor closes the loop at DC and the capacitor holds the replica's
* gate at AC ground, so the replica's transconductance stays out of Y(FEED).
xdut iref range rfp rfn lobias sinkbias sinkhigh feed gatefeed vdd 0 bias
xreplica feed_replica gatefeed_replica lobias vdd 0 replica
lbreak gatefeed gatefeed_replica 1
cbreak gatefeed_replica 0 1u
vfeedsense feed feed_replica 0

* pair with its gate loads, drains held at 0.4 V
xpair dp dn rfp rfn 0 vdd rf_pair
xgates rfp rfn vdd 0 rf_gate_loads
vdp dp 0 0.4
vdn dn 0 0.4

* RF source network, 1 nF to 100 ohm on each pin
ccrfp rfp rf_cp 1n
ccrfn rfn rf_cn 1n
rrfp rf_cp 0 100
rrfn rf_cn 0 100

* supply, reference and range
vvdd vdd 0 {vdd}
iiref vdd iref 10u
vrange range_src 0 {high_range*vdd}
rrange range_src range 1k

* test currents, one run each
ifeed 0 feed dc 0 ac 1
igate 0 gatefeed dc 0 ac 0

.control
set num_threads=1

* report the operating point and the mirror ratio
op
let feed_ua = 1e6*i(vfeedsense)
let reference_ua = 2.5*(5 + 8*$&range_high)/4
let mirror_ratio = feed_ua/reference_ua
let feed_v = v(feed)
let gatefeed_v = v(gatefeed)
let lobias_v = v(lobias)
print feed_ua reference_ua mirror_ratio feed_v gatefeed_v lobias_v

* read Y at GATEFEED with the test current there
alter @ifeed[acmag] = 0
alter @igate[acmag] = 1
ac lin 1 100k 100k
let omega = 2*pi*real(frequency)
let gate_y = 1/v(gatefeed)
let gatefeed_cap_pf = 1e12*imag(gate_y)/omega
let gatefeed_conductance_us = 1e6*real(gate_y)
print gatefeed_cap_pf gatefeed_conductance_us

* read Y at FEED
alter @igate[acmag] = 0
alter @ifeed[acmag] = 1
ac lin 1 100k 100k
let omega = 2*pi*real(frequency)
let feed_y = 1/v(feed)
let feed_conductance_us = 1e6*real(feed_y)
let feed_susceptance_us = 1e6*imag(feed_y)
print feed_conductance_us feed_susceptance_us

* print the capacitance only while the loss stays under its limit
* A loop left closed shows as conductance, and then no figure is printed.
let loss_ratio = feed_conductance_us/feed_susceptance_us
print loss_ratio
if feed_susceptance_us > 0 and abs(feed_conductance_us) < $&loss_limit*feed_susceptance_us
  let feed_cap_pf = 1e12*imag(feed_y)/omega
  print feed_cap_pf
else
  echo "bias_feed error: Re(Y) at FEED is over the loss limit of omega C, no capacitance printed"
end
.endc
.end
