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
     - 143.6
     - 8.964
     - -1.8
     - +0.13%
   * - slow_hot
     - high
     - 128.0
     - 8.088
     - -2.5
     - -1.08%
   * - tt
     - high
     - 139.4
     - 8.366
     - -0.3
     - +4.12%
   * - fast_hot
     - low
     - 56.3
     - 3.383
     - -0.9
     - +3.93%
   * - slow_hot
     - low
     - 51.6
     - 3.145
     - -1.3
     - +2.46%
   * - tt
     - low
     - 54.8
     - 3.234
     - -0.1
     - +5.90%

The high range holds the pair within 3% of 16 replicas at fast_hot and
slow_hot, the case of the design review's second finding. The gate offsets
stay under 2.5 mV, so the feeds no longer pull the pair below the replica.
The rest of the error comes from drain voltage: the pair's drains ride above
the replica's cascoded drain over the LO cycle. The low range at fast_hot
(3.9%) and tt in both ranges miss 3%, and the low-range miss is listed in
``signoff/pending``.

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
     - 48.9
     - 47.7
     - 47.2
     - 49.3
   * - Pair flicker
     - 18.5
     - 16.0
     - 14.2
     - 19.8
   * - Source (200 ohm)
     - 17.7
     - 15.4
     - 13.8
     - 18.7
   * - Loads
     - 4.3
     - 5.1
     - 5.9
     - 4.0
   * - Followers
     - 4.5
     - 6.5
     - 8.2
     - 3.7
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
     - 5.9
     - 9.1
     - 10.6
     - 4.3
   * - DSB estimate (dB)
     - 8.56
     - 9.66
     - 10.17
     - 7.98

The held quad acts as a cascode, so its noise during the LO transitions is not
counted. The pair's flicker noise is counted at 10 MHz, although the
commutation moves it away from the IF, which makes that share pessimistic.
