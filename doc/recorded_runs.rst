Recorded runs
=============

These runs are make targets outside CI. Each table gives the figures that
the run printed on the schematic at the commit that added this page,
2026-12-25. Run the target again after any change to the circuits it names.

DTMOS device size
-----------------

``make dtmos-sweep`` runs ``benches/dtmos_dc.sp``, a DC sweep of single DTMOS
nfet_01v8 devices with the body on the gate, junction areas given, 10 um
fingers and 0.3 V on the drain. It prints the gate voltage at 130 uA. The
pair must sit at or under 0.44 V at fast_hot, so that the -30 dBm tone
leaves margin to the 0.5 V body-source limit, with at least 31 um2 per
device for the LO feedthrough.

.. list-table:: Gate voltage at 130 uA (V)
   :header-rows: 1

   * - W (um)
     - L (um)
     - W·L (um2)
     - fast_hot
     - tt
     - slow_cold
   * - 210
     - 0.30
     - 63
     - 0.454
     - 0.489
     - 0.516
   * - 280
     - 0.30
     - 84
     - 0.442
     - 0.478
     - 0.505
   * - 320
     - 0.30
     - 96
     - 0.436
     - 0.473
     - 0.501
   * - 360
     - 0.30
     - 108
     - 0.432
     - 0.469
     - 0.497
   * - 300
     - 0.25
     - 75
     - 0.443
     - 0.483
     - 0.513
   * - 420
     - 0.40
     - 168
     - 0.428
     - 0.465
     - 0.493

The pair uses W 320 um at L 0.3 um (32 fingers), the smallest width at
L 0.3 um with 4 mV of margin under 0.44 V. The planned W 210 um misses by
14 mV. The whole mixer confirms it: with the -30 dBm tone at fast_hot the
body-source peak is 0.463 V in the high range and the body current 0.78% of
the drain current (``signoff run``, rows dtmos_vbs and dtmos_body_current).

Pair current against the replica
--------------------------------

``make bias-track`` runs ``benches/bias_track.sp``, the whole mixer with the
LO running and the RF source idle, rf_pair, quad and load extracted. Over 100
LO periods after 0.4 us it averages the VSSRF return less both gates'
junction currents (feed resistors and bench coupling capacitors), which
gives each pair device's drain current, and the replica's drain current. It
prints the pair's excess over 16 replicas and the pair gate's offset from the
replica gate. The figures below are from the run of 2026-12-25 on the commit
that feeds the replica gate through 18 units.

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - Pair device (uA)
     - Junction current per gate (uA)
     - Replica (uA)
     - Gate offset (mV)
     - Pair over 16 replicas
   * - fast_hot
     - high
     - 144.95
     - 1.24
     - 8.959
     - -2.1
     - +1.13%
   * - slow_hot
     - high
     - 125.44
     - 2.16
     - 8.081
     - -2.8
     - -2.98%
   * - tt
     - high
     - 139.46
     - 0.12
     - 8.366
     - -0.4
     - +4.19%
   * - fast_hot
     - low
     - 56.87
     - 0.45
     - 3.382
     - -1.0
     - +5.11%
   * - slow_hot
     - low
     - 50.58
     - 0.80
     - 3.143
     - -1.5
     - +0.57%
   * - tt
     - low
     - 54.78
     - 0.05
     - 3.234
     - -0.1
     - +5.88%

The high range holds the pair within 3% of 16 replicas at fast_hot and
slow_hot, the case of the design review's second finding, although slow_hot
sits at the edge. The replica's feed has 18 units because the drawn pair has
18 source strips per device, and with 16 units the pair read 2.5% low at
fast_hot. The gate offsets stay under 3 mV. What remains is put down to
two effects that the static replica does not see: the pair's drains ride
above the replica's cascoded drain over the LO cycle (50 mV more drain
voltage raises the current by 2.3% at L 0.3 um, a DC check outside the
benches), and the quad's common sources couple a ripple into the pair gates
that raises their mean junction current when hot. The tt corner in both
ranges and the low range at fast_hot miss 3%. The gain rows hold at every
corner with these currents, and the misses are listed in
``signoff/pending``.

Bias loop with other RF networks
--------------------------------

The row bias_loop_stable measures the replica loop's phase margin with the
RF pins on the benches' network (1 nF of coupling from 100 ohm per side).
``make loop-networks`` runs the same loop bench (``benches/loop.sp``, a Tian
probe at GATEFEED between bias and replica, rf_pair, quad and load
extracted) with the pins open (1 aF), and with 2 pF and 10 pF of coupling
from 50 ohm. The figures are from the run of 2026-12-25.

.. list-table:: Phase margin (degrees), high / low range
   :header-rows: 1

   * - RF network
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - Pins open
     - 56.3 / 69.8
     - 48.6 / 67.0
     - 85.0 / 83.9
     - 80.2 / 81.1
   * - 2 pF from 50 ohm
     - 54.4 / 63.4
     - 48.8 / 61.2
     - 83.8 / 81.4
     - 77.5 / 76.7
   * - 10 pF from 50 ohm
     - 61.8 / 61.9
     - 58.9 / 61.0
     - 80.8 / 75.3
     - 74.7 / 70.4

Every network keeps 45 degrees, but an application that leaves the RF pins
open or couples them through a few picofarads has under 50 degrees at
slow_cold in the high range, against 77 degrees with the benches' network.
Without a large coupling capacitor the pair gates are no longer held at AC
ground, and the native follower, which runs at about 2.5 uA, drives their
capacitance through the 20 kOhm feeds, a second pole in the MHz range. Two
changes were simulated on a scratch copy at slow_cold and tt and not taken
into the design: two more 3.2 pF units on FEED raise the open-pin margin to
57 degrees, and a follower sink of twice the current to 53 degrees, while
lowering the margin with the benches' network to 72 degrees.

Crossings
---------

``make crossings`` runs every row's bench once at the crossings that the
specification's ranges allow, from ``sweeps/crossings.toml``, which adds four
corners to the mixer's configuration: slow and cold with the passives low
(ss, 1.14 V, 0 C), fast and hot at the low supply with the passives low and
high (ff, 1.14 V, 70 C), and fast transistors with high passives (ff,
1.26 V, 70 C). rf_pair, quad and load are extracted. lo_leak runs on 5 fixed
mismatch seeds in each range, the others without mismatch. The figures are
from the run of 2026-12-25.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss 1.14 V 0 C, low
     - ff 1.14 V 70 C, low
     - ff 1.14 V 70 C, high
     - ff 1.26 V 70 C, high
   * - Gain, high range (dB)
     - 12.07
     - 10.85
     - 12.52
     - 12.94
   * - Gain, low range (dB)
     - 4.02
     - 2.76
     - 4.71
     - 5.04
   * - Power, high / low range (uW)
     - 365.7 / 159.7
     - 398.4 / 173.2
     - 391.7 / 171.9
     - 443.9 / 194.8
   * - DSB noise estimate, high range (dB)
     - 8.40
     - 9.87
     - 9.53
     - 9.44
   * - DTMOS body current, high / low (%)
     - -0.007 / -0.006
     - 0.87 / 0.79
     - 0.85 / 0.77
     - 0.84 / 0.77
   * - DTMOS body-source peak, high / low (V)
     - 0.524 / 0.490
     - 0.462 / 0.421
     - 0.460 / 0.420
     - 0.461 / 0.421
   * - Loop phase margin, high / low (degrees)
     - 78.4 / 85.0
     - 85.1 / 87.2
     - 85.2 / 87.5
     - 85.1 / 88.0
   * - LO tone, worst of 5 seeds, high / low (mV rms)
     - 0.103 / 0.027
     - 0.086 / 0.023
     - 0.070 / 0.019
     - 0.073 / 0.019

Every row holds at every crossing but one. Slow and cold with the passives
low, the high range puts the DTMOS gate near 0.50 V, and the -30 dBm tone
takes the body-source peak to 0.524 V, over the 0.5 V that the
specification sets at fast, 1.26 V and 70 C. The junction is cold there, and
its mean current reads -0.007% of the drain current, which is zero within
the reading's resolution, so the parasitic NPN draws no base current. The
case is listed in ``signoff/pending``. The LO tone cold with cap low, the
design review's sixth finding, stays under 0.11 mV rms.

RANGE toggle
------------

``make range-toggle`` runs ``benches/range_toggle.sp``, the whole mixer with
the LO running and the RF source idle, 210 us at steps of at most 100 ps.
RANGE falls at 10 us and rises again at 110 us, with 2 ns edges through
1 kOhm. The figures below come from ``signoff sim signoff/mixer.toml range_toggle``
at each corner, which is what the target runs. The run prints the mean RF
gate and IF common-mode voltages over
1 us windows before each edge and 20 and 50 us after it, and the extremes of
the bias loop node in the 4 us after each edge. The table adds slow_cold,
run once with ``make bench BENCH=range_toggle CORNER=slow_cold``.

.. list-table::
   :header-rows: 1

   * - Corner
     - RF gates, high / low (mV)
     - Gates settled after the fall, 20 / 50 us (%)
     - Gates settled after the rise, 20 / 50 us (%)
     - IF common mode, high / low (mV)
     - IF settled 20 us after the fall (%)
     - Loop node under / over its final value (mV)
   * - tt
     - 474.4 / 440.3
     - 62 / 91
     - 62 / 92
     - 351 / 561
     - 68
     - 150 / 35
   * - fast_hot
     - 439.1 / 400.2
     - 72 / 96
     - 76 / 98
     - 523 / 713
     - 76
     - 111 / 33
   * - slow_cold
     - 499.9 / 468.6
     - 58 / 89
     - 57 / 89
     - 208 / 429
     - 65
     - 100 / 31

The gates settle in both directions with a time constant of 16 to 24 us,
set by the 20 kOhm feeds and the bench's 1 nF coupling capacitors, and the
IF follows them. The IF common mode stays within 0.21 to 0.71 V. On the
falling edge the bias loop node dips 100 to 150 mV under its final value
for some microseconds. A finer trace of the falling edge at fast_hot (an
11 us scratch run of the same deck) showed a single dip to 0.25 V at 4 us
and a slow recovery, with no ringing. The gates must discharge through the
follower between the loop node and the feeds, whose 2.5 uA sink limits the
rate, so the loop node runs low until the gates have followed. On the
rising edge the follower sources the charge and the node overshoots by
about 33 mV.

Noise contributors
------------------

The noise bench (``make bench BENCH=noise CORNER=tt``) prints each
contributor's share of the output noise at 10 MHz with the quad held. Both
states give the same shares without mismatch. The figures are from the
``signoff run`` of this commit.

.. list-table:: Share of output noise, high range, quad held (%)
   :header-rows: 1

   * - Contributor
     - tt
     - fast_hot
     - slow_hot
     - slow_cold
   * - Pair thermal
     - 47.9
     - 46.4
     - 45.5
     - 48.5
   * - Pair flicker
     - 18.1
     - 15.6
     - 13.7
     - 19.5
   * - Source (200 ohm)
     - 17.3
     - 15.0
     - 13.3
     - 18.4
   * - Loads
     - 4.6
     - 5.4
     - 6.2
     - 4.2
   * - Followers
     - 5.2
     - 7.3
     - 9.2
     - 4.2
   * - Quad
     - 0.1
     - 0.1
     - 0.1
     - 0.1
   * - Bias
     - 0.1
     - 0.1
     - 0.1
     - 0.1
   * - Rest (mostly follower sinks)
     - 6.7
     - 10.2
     - 11.9
     - 5.0
   * - DSB estimate (dB)
     - 8.65
     - 9.79
     - 10.32
     - 8.05

The held quad acts as a cascode, so its noise during the LO transitions is not
counted. The pair's flicker noise is counted at 10 MHz, although the
commutation moves it away from the IF, which makes that share pessimistic.
