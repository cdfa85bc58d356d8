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
LO running and the RF source idle. It averages each pair device's drain
current and the DTMOS replica's over 100 LO periods after 0.4 us, and prints
the pair's excess over 16 replicas (``track_p``, ``track_n``) and the pair
gate's offset from the replica gate.

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - Pair device (uA)
     - Replica (uA)
     - Gate offset (mV)
     - Pair over 16 replicas
   * - fast_hot
     - high
     - 143.9
     - 8.964
     - -1.8
     - +0.35%
   * - slow_hot
     - high
     - 128.2
     - 8.088
     - -2.5
     - -0.98%
   * - tt
     - high
     - 139.6
     - 8.366
     - -0.3
     - +4.31%
   * - fast_hot
     - low
     - 56.3
     - 3.383
     - -0.9
     - +4.00%
   * - slow_hot
     - low
     - 51.6
     - 3.145
     - -1.3
     - +2.50%
   * - tt
     - low
     - 54.8
     - 3.234
     - -0.1
     - +5.96%

The high range holds the pair within 3% of 16 replicas at fast_hot and
slow_hot, the case of the design review's second finding. The gate offsets
stay under 2.5 mV, so the feeds no longer pull the pair below the replica.
At equal gate and drain voltages one pair device carries exactly 16 times
the replica's current at tt (a DC check outside the benches), and 50 mV more
drain voltage raises it by 2.3%. The rest of the error is therefore put down
to drain voltage, since the pair's drains ride above the replica's cascoded
drain over the LO cycle. The low range at fast_hot
(4.0%) and tt in both ranges miss 3%, and these misses are listed in
``signoff/pending``.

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
