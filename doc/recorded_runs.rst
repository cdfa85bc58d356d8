Recorded runs
=============

These runs are make targets outside CI, except the tables of the drawn
blocks, the macro's gain and the noise contributors, which come from the CI
run. Each section
names the run that made its figures and which leaves were extracted. Run the target again after any change to the circuits it names.

A pfet was put beside the nfet that switches the followers' sink halves
(see Power-up) after most of these runs. It carries no current once the sink
gates are charged. Across that change the CI rows moved by at most 0.033 dB
of gain (slow_cold, high range) and 0.13 uW of power, so the runs made
before it are quoted as they were made. The power-up, the RANGE toggle at tt
and slow_cold, the mismatch spread, gain and power over temperature and the
model's figures were run again after it. Every other section's figures come from before it. The change
adds one device to the mismatch draws, so the 30 seeds' samples differ from
those of the earlier runs.

A resistor was later put in series with FEED's capacitor (see Bias loop with
other RF networks). It carries no DC, and conversion gain and supply power
moved by under 0.001 dB and 0.01 uW at tt in both ranges and at slow_hot in
the high range. The LO tone against the tolerance, the DTMOS junction at
every corner, the loop networks, the noise contributors, RF compression and
the Python model were run after it, and the RANGE toggle and power-up at tt
were repeated on it. Every other section's figures come from before it.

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
body-source peak is 0.463 V in the high range and the body current 0.86% of
the drain current, with rf_pair, quad and load extracted (CI run of
2026-12-25, rows dtmos_vbs and dtmos_body_current).

Pair current against the replica
--------------------------------

``make bias-track`` runs ``benches/bias_track.sp``, which joins the mixer's
leaves as mixer_core does, with bench ammeters between bias and each pair
gate and between bias and the replica, all seven leaves extracted. The LO
runs and the RF source is idle. Over 100 LO periods after 0.4 us it averages
the VSSRF return less both gates' junction currents (through the feeds and
the bench coupling capacitors), which gives each pair device's drain
current, and the replica's drain current at FEED. It prints the pair's
excess over 16 replicas and the pair gate's offset from the replica gate.

The figures below are from two runs of 2026-12-25 on the drawn bias and
replica, the bench at fast_hot, slow_hot and tt in both ranges, once with
the replica's feed chain of 21 units, as committed, and once with 18 units in
a scratch copy whose ``circuits/replica.spice`` and ``layout/replica.py``
both held 18.

.. list-table:: Feed chain of 21 units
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
     - 150.94
     - 1.30
     - 8.910
     - +0.23
     - +5.88%
   * - slow_hot
     - high
     - 137.43
     - 2.40
     - 8.199
     - +0.24
     - +4.77%
   * - tt
     - high
     - 141.84
     - 0.14
     - 8.403
     - +0.11
     - +5.50%
   * - fast_hot
     - low
     - 57.76
     - 0.45
     - 3.369
     - +0.10
     - +7.13%
   * - slow_hot
     - low
     - 53.83
     - 0.86
     - 3.192
     - +0.13
     - +5.41%
   * - tt
     - low
     - 55.29
     - 0.05
     - 3.247
     - +0.06
     - +6.42%

.. list-table:: Feed chain of 18 units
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
     - 143.23
     - 1.22
     - 8.914
     - -2.06
     - +0.42%
   * - slow_hot
     - high
     - 128.24
     - 2.22
     - 8.208
     - -2.81
     - -2.35%
   * - tt
     - high
     - 139.98
     - 0.14
     - 8.404
     - -0.40
     - +4.11%
   * - fast_hot
     - low
     - 56.26
     - 0.44
     - 3.370
     - -0.99
     - +4.33%
   * - slow_hot
     - low
     - 51.73
     - 0.82
     - 3.193
     - -1.52
     - +1.26%
   * - tt
     - low
     - 55.00
     - 0.05
     - 3.247
     - -0.13
     - +5.86%

With 21 units the two gates agree within 0.25 mV at each corner run, as the
replica row predicts (the chain drops 1.004 times the pair feed's drop at
the hot corners), and the pair runs 4.8 to 7.1% over 16 replicas. With 18
units the pair's gate sits up to 2.8 mV under the replica's when hot, which
takes some of that excess away at the hot corners only: the worst case is
5.9% at tt in the low range, where the junction draws nothing. The 21-unit
chain is kept, because the 18-unit chain fails the replica row (0.92) and
its better figures come from one error cancelling another at two corners.

The excess is the LO's. The same deck at tt in the high range with the LO at
1 mV peak instead of 0 dBm reads the pair at 132.88 uA against 16 replicas of
8.401 uA, -1.1%. With the LO running, the quad's common sources, which are
the pair's drains, ride over the LO cycle above the replica's cascoded
drain, and they couple a ripple into the pair's gate-body nodes that the
exponential device rectifies. A static replica sees neither. Before bias and
replica were drawn, the bench of that time (which read device vectors) with
18 units read +4.19% and +5.88% at
tt, +1.13% and +5.11% at fast_hot and -2.98% and +0.57% at slow_hot (high and
low range). The gain rows hold at every corner with these currents, and
bias_track stays in ``signoff/pending``.

Once the macro was drawn and the estimated wires left the mixer, ``make
bias-track`` was run again with 21 units. The pair reads +6.01% and +7.25%
at fast_hot, +4.91% and +5.53% at slow_hot and +5.64% and +6.54% at tt (high
and low range), with the gates within 0.24 mV. Against the run above, the
quad sources lost 15 fF each and the ripple grew, so the excess rose by 0.1
to 0.2 points at every corner.

DTMOS junction at every corner
------------------------------

The row dtmos_body_current_corners holds the body current at every corner in
both ranges, because slow devices need the most gate for the same current
and the gate forward-biases the junction. The design aims at 1% or less.
The figures below are from ``signoff sim signoff/mixer.toml dtmos`` at the
four corners in both ranges on 2026-12-25, rf_pair, quad and load extracted,
-30 dBm at 403 MHz.

.. list-table:: Body current (% of drain current) and peak Vbs (V), worse device
   :header-rows: 1

   * - Corner
     - High range
     - Low range
   * - slow_hot
     - 1.745, 0.483
     - 1.590, 0.443
   * - fast_hot
     - 0.863, 0.463
     - 0.786, 0.422
   * - tt
     - 0.093, 0.499
     - 0.079, 0.462
   * - slow_cold
     - -0.004, 0.524
     - -0.008, 0.489

Only slow_hot is over the 1% aim. DC sweeps of one pair device at 0.4 V of
drain, in the kit's models, show what sets the ratio:

- The junction's ideality is 1.29, so at 70 C its current rises by e every
  38 mV of gate. The DTMOS drain current at 130 uA rises by e every 42 mV.
  The two slopes are nearly equal, so width and current barely move the
  ratio (it goes as W^-0.10 from 240 to 400 um, and as I^+0.07 from 50 to
  130 uA).
- What moves it is the gate voltage for a given current and junction. At
  70 C and 130 uA the gate sits at 0.460 V (ss), 0.447 V (tt) and 0.435 V
  (ff), which gives 1.72%, 1.23% and 0.89% in DC. At ss the ratio is 0.03%
  at 0 C, 0.18% at 27 C, 0.64% at 50 C and 1.72% at 70 C.
- The source junction current is 83% area and 17% edge, since the kit's
  model counts only the edge away from the gate. The pair's four outer
  source strips carry 40 um of such edge, 14% of the total.
- L 0.15 um buys only 2.5 mV of gate, because the halo cancels the shorter
  channel, and L 0.18, 0.25 and 0.5 um are worse than 0.3 um. Another 0.1 V
  on the drain buys 1.3 mV, and LOBIAS cannot rise to give it, because the
  LO-bias pfet bank has only about 0.1 V across it at slow_cold.

Reaching 1% at slow_hot needs the gate about 11 mV lower at 130 uA, which no
nfet_01v8 size or drain level found here gives. Three attempts were
simulated on scratch copies with rf_pair as a schematic (``--schematic``).
The drain capacitance after extraction is estimated as the extracted
286.5 fF plus the schematic's change.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Body current, slow_hot high / slow_hot low / fast_hot high (%)
     - Drain capacitance, schematic (extracted, estimated) (fF)
     - Gain at slow_hot, high / low (dB)
     - Power at tt, high / low (uW)
   * - As built
     - 1.730 / 1.558 / 0.882
     - 247.4 (286.5)
     - 10.35 / 2.65
     - 410.8 / 179.5
   * - 1: every source strip inside, each unit drawn drain first, replica
       chain of 16 units
     - 1.331 / 1.188 / 0.674
     - 258.8 (about 298)
     - 10.87 / 2.90
     - 415.2 / 180.2
   * - 2: attempt 1 with L 0.15 um in the pair and replica
     - 1.291 / 1.194 / 0.496
     - 258.6 (about 298)
     - 11.50 / 3.06
     - 450.4 / 200.1
   * - 3: attempt 2 with 16 fingers of 20 um
     - 1.252 / 1.155 / 0.483
     - 258.3 (about 297)
     - 11.67 / 3.19
     - 454.1 / 201.7

None of the three reaches 1%, and each leaves the drain capacitance within
about 2 fF of its 300 fF limit. Attempt 2 also runs the pair 15 to 23% over
16 replicas and spends 21 uW more in the low range. The design is kept as
built, the row (at most 2%) holds with 13% margin at slow_hot, and the aim
stays in ``signoff/pending`` with its best figure, 1.25%. Attempt 1 is the
one worth taking if the margin is ever wanted, at the cost of redrawing
rf_pair.

Bias loop with other RF networks
--------------------------------

The row bias_loop_stable measures the replica loop's phase margin with the
RF pins on the benches' network (1 nF of coupling from 100 ohm per side),
and the row bias_loop_stable_open_pins with the pins open (1 aF).
``make loop-networks`` runs the same loop bench (``benches/loop.sp``, a Tian
probe at GATEFEED between bias and replica, rf_pair, quad and load
extracted) with the pins open, and with 2 pF and 10 pF of coupling from
50 ohm. The figures are from the run of 2026-12-25 after the FEED resistor
went in. The benches' network comes from the same bench at the same corners
(``signoff sim signoff/mixer.toml loop``).

.. list-table:: Phase margin (degrees), high / low range
   :header-rows: 1

   * - RF network
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - Benches' network, 1 nF from 100 ohm
     - 99.6 / 94.2
     - 100.2 / 94.8
     - 97.7 / 92.8
     - 100.0 / 94.1
   * - Pins open
     - 88.6 / 88.3
     - 84.6 / 87.9
     - 98.3 / 92.6
     - 100.4 / 93.1
   * - 2 pF from 50 ohm
     - 84.0 / 80.1
     - 82.1 / 80.1
     - 97.1 / 89.9
     - 97.2 / 88.2
   * - 10 pF from 50 ohm
     - 86.5 / 74.8
     - 87.1 / 75.7
     - 93.5 / 83.0
     - 92.4 / 80.2

Every network keeps 74.8 degrees or more at every corner, in both ranges,
against the design aim of 60. The gain margin is 42.2 dB at its lowest
(slow_cold, high range, pins open, at 149 MHz), and the crossover lies
between 0.29 and 1.8 MHz.

Before the change the open pins gave 48.6 degrees at slow_cold in the high
range (56.3 at tt), and 2 pF from 50 ohm 48.8 degrees. Without a large
coupling capacitor the pair gates are no longer held at AC ground, and the
native follower, at about 2.5 uA, drives their capacitance through the
20 kOhm feeds, a second pole in the MHz range. With the pins held, the
second pole is the replica gate's. FEED's 13 pF now sits behind a
res_high_po of about 5.3 kOhm (4.8 to 5.8 kOhm over corners), whose zero
near 2.3 MHz cancels whichever of the two poles is present. Lengths of 3,
4.4 and 6 um gave a lowest margin of 71.5, 74.8 and 78.6 degrees over all
32 cases, and 4.4 um was kept. The loop gain then falls at about
20 dB a decade from 0.1 to 30 MHz and never returns above unity, which
``returnlink/loop.py`` now checks by judging every fall through unity.
Conversion gain and supply power at tt in both ranges, and at slow_hot in
the high range, moved by under 0.001 dB and 0.01 uW, since the resistor
carries no DC. The RANGE toggle and the power-up at tt repeat their records,
except the loop node's undershoot after the RANGE fall, 141.9 mV against
146 mV.

Two changes tried earlier on a scratch copy and not taken: two more 3.2 pF
units on FEED raised the open-pin margin to 57 degrees, and a follower sink
of twice the current to 53 degrees.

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

Mismatch spread
---------------

``make mismatch`` runs the conversion bench on 30 fixed mismatch seeds at tt
in each range, from ``sweeps/mismatch.toml``, with rf_pair, quad and load
extracted. Its rows repeat the gain and power rows on every sample, and hold
the low range's power to 210 uW, 10 uW under the specification's limit, so
that a datasheet maximum can rest on it. The figures are from the run of
2026-12-25 after the sink switch change, which also changed the samples'
draws.

.. list-table::
   :header-rows: 1

   * - Figure, 30 samples at tt
     - High range
     - Low range
   * - Gain, lowest to highest (dB)
     - 12.48 to 14.16
     - 4.47 to 5.98
   * - Supply power, lowest to highest (uW)
     - 383.9 to 457.5
     - 168.2 to 198.7

With the follower sinks at 20 uA in both ranges, the first cut's low range
spanned 189 to 219 uW on the schematic. Half of each sink is now switched
off in the low range, and the worst sample sits at 198.7 uW. The spread
comes mostly from the pair current, which follows the replica's small area
(6 um2 against the pair's 96 um2).

LO tone against the transient tolerance
---------------------------------------

The LO tone at the IF is 1 to 210 uV on outputs near 0.5 V, far under
ngspice's default reltol of 1e-3, so ``make lo-tolerance`` runs the lo_leak
bench at reltol 1e-3, 1e-4 and 1e-5 (the deck's ``lo_reltol``) on the first
ten mismatch samples at tt in the high range. They hold the worst of the 60
samples that the lo_feedthrough row runs, sample 10 of the high range
(0.2129 mV in a run of all 60 at the default before the FEED resistor went
in). The same command with ``--at high_range=0`` ran the low range, whose
worst sample is also sample 10. The figures are from runs of 2026-12-25 with
rf_pair, quad and load extracted and the FEED resistor in place.

.. list-table::
   :header-rows: 1

   * - Sample, tt
     - reltol 1e-3 (mV rms)
     - reltol 1e-4 (mV rms)
     - reltol 1e-5 (mV rms)
     - Change, 1e-3 to 1e-4
   * - 10, high range (worst of 60)
     - 0.20868
     - 0.20863
     - 0.20861
     - -0.03%
   * - 9, high range (smallest of ten)
     - 0.006004
     - 0.005961
     - 0.005948
     - -0.73%
   * - 10, low range (worst of 30)
     - 0.05555
     - 0.05551
     - 0.05550
     - -0.06%

Across the ten high-range samples no figure moves by more than 0.73% when
the tolerance is tightened tenfold, against the 10% that the design review
set, so lo_leak keeps the default of 1e-3. The deck's maximum step of
20 ps, 127 points a period of the LO, is the likely reason. The step was not
varied. The low-range run's summary
line reads "not measured", because signoff takes a figure 36 times under its
limit for one printed without its unit's prefix. The figures themselves are
in its log.

Drawn blocks
------------

Each drawn block has its own configuration in ``signoff/``, which
``signoff run`` checks for DRC (Magic's full rules and the kit's KLayout
deck), LVS (Magic extraction and netgen) and one row of its own, simulated on
the C-only extraction. The figures of rf_pair, quad and load are from the CI
run of 2026-12-25 before the other four leaves were drawn. Those of bias,
replica, if_buffer and lo_coupling are from ``signoff sim`` of each block's
bench at the four corners on 2026-12-25, extracted, after ``signoff run`` of
each configuration had ended in SIGNOFF PASS. Where a row runs both ranges
or both tail currents, both figures are given, low range first.

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Row and limit
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - rf_pair
     - 52.43 x 16.48
     - Drain capacitance, at most 300 fF
     - 265.9
     - 286.2
     - 286.5
     - 243.7
   * - quad
     - 6.67 x 13.87
     - Commutation efficiency, at least 0.7 (worst of four bias cases)
     - 0.980
     - 0.982
     - 0.976
     - 0.977
   * - load
     - 54.21 x 39.81
     - IF pole, 25 to 80 MHz (both sides)
     - 47.0
     - 37.7
     - 61.1
     - 60.2
   * - bias
     - 132.00 x 88.57
     - FEED capacitance at 100 kHz, loop open for AC, 11 to 16 pF
     - 13.65 / 13.76
     - 15.18 / 15.61
     - 12.16 / 12.22
     - 12.20 / 12.25
   * - replica
     - 41.86 x 22.36
     - Chain drop over pair feed drop, 0.95 to 1.05 at slow_hot and fast_hot
     - 1.0062
     - 1.0070
     - 1.0044
     - 1.0038
   * - if_buffer
     - 24.80 x 23.27
     - Input capacitance at 10 MHz, at most 120 fF
     - 39.61 / 33.48
     - 38.15 / 32.34
     - 40.78 / 33.83
     - 41.71 / 35.08
   * - lo_coupling
     - 62.11 x 30.46
     - LO at the quad gates over the pins, at least 0.85 (tail 50 / 130 uA)
     - 0.9615 / 0.9603
     - 0.9657 / 0.9645
     - 0.9568 / 0.9554
     - 0.9565 / 0.9552

Each new block's bench was run once on the schematic and once extracted at
tt, to show that its row reads the drawing.

.. list-table:: Schematic against extraction at tt
   :header-rows: 1

   * - Block
     - Schematic
     - Extracted
     - Change
   * - bias (pF, low / high range)
     - 12.98 / 13.06
     - 13.65 / 13.76
     - +0.67 / +0.71
   * - if_buffer (fF, low / high range)
     - 35.57 / 29.93
     - 39.61 / 33.48
     - +4.04 / +3.55
   * - lo_coupling (tail 50 / 130 uA)
     - 0.9701 / 0.9688
     - 0.9615 / 0.9603
     - -0.0086 / -0.0085
   * - replica
     - 1.00639
     - 1.00623
     - -0.00016

The replica's schematic carries the drawn strips' junction areas and
perimeters, and its row is a DC figure, so a faithful drawing agrees with it
to four digits. Its sensitivity was shown by one run of the
source-drain-source variant, ``sweeps/replica_source_drain_source.patch``
applied to a scratch copy and drawn by ``make layout``: ``signoff run`` of
``signoff/replica.toml`` read 1.785 at fast_hot and 1.802 at slow_hot and
failed the row, against the plan's hand estimate of about 3.4.

The lo_coupling bench drives the extracted quad's gates through the drawn
coupling, with the drains held at the loads' level and each source fed its
tail current and loaded with 280 fF for the pair's drain and its wire. The
first cut of the bench had no capacitance on the sources, and the 280 fF
moved the figure by 0.0002 at every corner. Once the estimated wires left
and the macro was drawn, the load became 290 fF, the pair's highest drain
capacitance and the drawn 1.8 fF jog, and the figures in the CI run agree
with those above to three decimals.

The bias bench opens the replica loop at GATEFEED for AC with a 1 H bench
inductor and a 1 uF bench capacitor and refuses a reading whose Re(Y) at FEED
exceeds half of omega C. The open loop reads 0.10 (low range) and 0.18 (high
range) of omega C at tt. With the break made 1 pH and 1 aF in a scratch copy,
so that the loop stays closed, the schematic read 3.6 to 22.4 at tt,
slow_hot and fast_hot, and no capacitance was printed. The bench's DC mirror
ratio, FEED's current over the reference's share, reads 0.973 (slow_cold,
high range) to 1.096 (fast_hot, high range). It is a diagnostic, since a
capacitance-only extraction cannot move it.

The follower wells' junctions on IFP and IFN are not in the extraction,
which holds only their area capacitance. They sit in
``circuits/if_pin_loads.spice``, sized from the drawn wells (68.0 um2 and
33.2 um of edge each), and the benches add that level as they add
``circuits/rf_gate_loads.spice``. The replica's well sits on its gate, an
inner node. Its area capacitance is extracted, and what is left out, a few
femtofarads of junction sidewall on the replica gate and a reverse leakage
that the kit's p-well to deep n-well card puts far under a nanoampere, is
not modelled.

The rf_pair drain bench holds each gate-body node at AC ground. On the
schematic the same bench reads 226.9, 247.7, 247.4 and 204.4 fF, so the
layout adds about 39 fF to each drain, mostly local-interconnect coupling to
VSSRF inside the finger array. With the gate-body node behind the RF source's
100 ohm instead, the imaginary part of the drain admittance reads 337 fF at
tt extracted, because the gate follows the drain and the pair's gm adds
current. That reading is not the drain's capacitance and is not the row.

The quad bench feeds SP with 143 uA and SN with 117 uA from bench sinks, with
no pair capacitance on the sources, and runs each corner at LO bias 0.93 and
1.05 V and at load drops of 0.28 and 0.37 V, which bracket the mixer's
operating points. Its extraction costs 0.0015 of efficiency at tt.

The load is drawn as two res_high_po units of 4.645 um per side, so that the
series sum with the heads equals the first cut's one unit of 10.5 um. The
load bench prints RL at 1 MHz.

.. list-table:: RL at 1 MHz (ohm)
   :header-rows: 1

   * - Netlist
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - First cut, one unit of 10.5 um (schematic)
     - 2695.6
     - 3006.1
     - 2335.4
     - 2371.8
   * - Two units of 4.645 um, extracted
     - 2694.7
     - 3005.6
     - 2335.3
     - 2371.4

Magic extracts the met4 top plate of each MIM capacitor as about 48 fF to
VDD on top of the capacitor itself, which looks like a double count, because
the top plate lies between met4 and met3. If so, the extracted IF pole reads
some 4% low, on the safe side of the 25 MHz bound. This was seen in a scratch
extraction and has not been settled.

Gain with every leaf drawn
--------------------------

The CI run of 2026-12-25 with all seven leaves extracted is set here against
the CI run before bias, replica, if_buffer and lo_coupling were drawn.

.. list-table:: Conversion gain (dB)
   :header-rows: 1

   * - Range
     - Leaves extracted
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - high
     - rf_pair, quad, load
     - 13.15
     - 14.13
     - 10.02
     - 11.20
   * - high
     - all seven
     - 13.29
     - 14.38
     - 10.75
     - 11.52
   * - low
     - rf_pair, quad, load
     - 5.07
     - 6.16
     - 2.36
     - 3.05
   * - low
     - all seven
     - 5.12
     - 6.36
     - 2.76
     - 3.14

To see what moved, the conversion bench was run at slow_hot in both ranges
with configurations that differ from ``signoff/mixer.toml`` only in which
leaves are simulated from their schematics (scratch copies of the
configuration, ``signoff sim ... conversion --corner slow_hot``), and once
in a scratch copy whose replica chain held 18 units.

.. list-table:: Conversion gain at slow_hot (dB)
   :header-rows: 1

   * - Netlist
     - High range
     - Low range
   * - All seven leaves extracted, 21 feed units
     - 10.745
     - 2.756
   * - bias from its schematic, the rest extracted
     - 10.645
     - 2.654
   * - replica from its schematic, the rest extracted
     - 10.687
     - 2.706
   * - if_buffer from its schematic, the rest extracted
     - 10.768
     - 2.806
   * - lo_coupling from its schematic, the rest extracted
     - 10.748
     - 2.759
   * - bias, replica, if_buffer and lo_coupling from their schematics
     - 10.612
     - 2.658
   * - All seven leaves extracted, 18 feed units
     - 10.196
     - 2.495

The 21-unit chain gives 0.55 dB (high) and 0.26 dB (low) of the rise at
slow_hot, because the pair's gate no longer sits up to 2.8 mV under the
replica's (see Pair current against the replica). The rest, 0.18 and
0.13 dB, is the extraction of the four new leaves (0.13 and 0.10 dB against
their schematics, with 21 units) and the schematic changes made for the
drawing (the bias bank's fingers, the LO coupling's resistor units and plate
orientation), which were not split further.

The macro
---------

``layout/mixer.py`` places the seven leaves in the cell ``mixer``, 185 by
177 um (32,745 um2). lo_coupling, quad, rf_pair, load and if_buffer stand
in one column on the vertical axis, quad and rf_pair turned a quarter so
that their two sides mirror about it, and if_buffer mirrored so that its P
side faces the load's. The LO enters at the top edge onto lo_coupling's
bottom plates, and each top plate drops onto the quad's gate track beside
the axis. The pair's drains rise 1.8 fF of met2 jog to the quad's source
tracks. The quad's outputs leave it sideways on met3 and run down past
rf_pair on met4, so that they land on the load's top plates from above and
drop through them to the followers' gates. Under rf_pair a channel carries
the bias's two gate feeds and the RF runs, which turn down beside the load
and the followers to the RF pins at the bottom edge. VSSRF leaves the pair's
bottom source bar on met5 down the axis to its pin between the IF pins. The
replica stands beside rf_pair, turned the same way, with its deep n-well
6.8 um from the pair's. bias stands on its side at the right: its gate
feeds rise from its left edge into the channel, and its other pins leave its
right edge, where IREF and RANGE go straight to the right edge and the bias
nets run over the bias and down beside the replica. A VDD ring on met4 runs
along every edge with a VSS ring on met3 inside it.

In the CI run ``signoff/macro.toml`` ended in SIGNOFF PASS: zero DRC errors
in Magic and KLayout, a unique LVS match (58 devices and 29 nets after
merging), the LEF check (each pin on its own net's metal, all other metal
under obstruction) and the committed abstract equal to the one built. No
extraction failure was met. The first floorplan, its DRC error and its LVS
stop are in the design failures.

The bias-net fault (``tests/faults/bias_nets_swapped.patch``) exchanges the
LO bias and the sink bias in both ``circuits/mixer.spice`` and
``layout/mixer.py``. CI plants it in ``signoff/mixer.toml``, where
model_gain_high catches it, and that configuration never reads the macro's
layout. On a scratch copy of the tree with the whole patch applied and
``make layout`` run, ``signoff run signoff/macro.toml --only drc,lvs`` gave
zero DRC errors and an LVS match, so the two halves agree. With the
schematic half taken back out, the same LVS failed on the two exchanged
nets, so the layout half changes the drawing.

Wires between blocks
~~~~~~~~~~~~~~~~~~~~

``make wire-loads`` extracts the macro and the seven leaves with ``signoff
extract`` and sums, for each net between blocks, the capacitance on it in
the macro's flat extraction and in each leaf's own. The difference is what
the drawn wires add, coupling to neighbouring blocks included. It is set
beside the capacitors that mixer_core and rf_gate_loads held as estimates
until the macro was drawn.

.. list-table:: Capacitance on the nets between blocks (fF), extraction C only
   :header-rows: 1

   * - Net
     - Macro
     - Leaves
     - Drawn wires
     - Estimate that left
   * - quad sources (sp, sn)
     - 51.62, 51.41
     - 49.85, 49.69
     - 1.77, 1.73
     - 15
   * - quad gates (lop_g, lon_g)
     - 52.57, 52.58
     - 51.45, 51.45
     - 1.12, 1.13
     - 15
   * - load outputs (outp, outn)
     - 89.41, 89.86
     - 78.21, 78.94
     - 11.20, 10.92
     - 20
   * - IF pins (IFP, IFN)
     - 45.88, 45.02
     - 42.66, 42.13
     - 3.22, 2.89
     - 30
   * - RF pins (RFP, RFN)
     - 99.14, 97.13
     - 80.24, 76.93
     - 18.90, 20.20
     - 25
   * - LO pins (LOP, LON)
     - 54.77, 54.77
     - 53.13, 53.13
     - 1.64, 1.64
     - none
   * - VSSRF
     - 114.80
     - 100.95
     - 13.85
     - none
   * - LO bias
     - 169.27
     - 146.12
     - 23.15
     - none
   * - FEED, GATEFEED
     - 94.53, 67.07
     - 72.35, 41.73
     - 22.18, 25.34
     - none
   * - sink bias, sink high
     - 73.89, 70.25
     - 38.33, 31.31
     - 35.56, 38.94
     - none

Every drawn wire on a signal path is under its estimate, and the two sides
of each differential net agree within 0.4 fF, except the RF pins. RFN's
gate feed runs 11 um further than RFP's, from bias on the right across the
axis, and rf_pair's own outer p-wells are on RFP, so the drawn wires differ
by 1.3 fF and the nets' totals by 2.0 fF of about 98. The quad's outputs
leave from stripes 1 um apart inside the quad, which its cross-coupling
sets, and still agree within 0.3 fF. You can repeat these figures with
``make wire-loads`` after any change to the drawing.

Gain on the macro against the leaves
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The CI run of 2026-12-25 runs the conversion bench at every corner in both
ranges on the whole macro (``signoff/macro.toml``) and on the seven leaves
joined by the schematic top level (``signoff/mixer.toml``). Beside them
stand the CI run before the macro, whose leaves carried mixer_core's eight
estimated capacitors and rf_gate_loads' 25 fF on each RF pin, and runs of
``signoff sim signoff/mixer.toml conversion`` with only mixer_core's
estimates removed, made in a scratch clone of the commit before the macro.

.. list-table:: Conversion gain (dB)
   :header-rows: 1

   * - Range
     - Netlist
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - high
     - leaves, every estimate
     - 13.287
     - 14.38
     - 10.75
     - 11.52
   * - high
     - leaves, rf_gate_loads' estimate only
     - 13.405
     - 14.491
     - 10.853
     - 11.645
   * - high
     - leaves, no estimate
     - 13.410
     - 14.496
     - 10.858
     - 11.649
   * - high
     - macro
     - 13.391
     - 14.477
     - 10.842
     - 11.631
   * - low
     - leaves, every estimate
     - 5.117
     - 6.36
     - 2.76
     - 3.14
   * - low
     - leaves, rf_gate_loads' estimate only
     - 5.244
     - 6.487
     - 2.893
     - 3.273
   * - low
     - leaves, no estimate
     - 5.247
     - 6.490
     - 2.896
     - 3.277
   * - low
     - macro
     - 5.229
     - 6.470
     - 2.878
     - 3.259

The CI run before the macro is quoted to two decimals where only its
tables were kept (tt to three, from a rerun of that commit). The drawn wires
cost 0.016 to 0.020 dB in both ranges, against 0.11 to 0.14 dB for the
estimates they replace, of which rf_gate_loads' 25 fF on each RF pin is
0.003 to 0.005 dB. The low range loses no more than the high range to the
drawn wires, because the quad sources, where the low range is most
sensitive, gained only 1.8 fF each. Supply power at tt is 417.39 uW (high)
and 180.83 uW (low) on the leaves with no estimate, against 417.0 and
180.7 uW with every estimate.

RANGE toggle
------------

``make range-toggle`` runs ``benches/range_toggle.sp``, the whole mixer with
the LO running and the RF source idle, rf_pair, quad and load extracted,
210 us at steps of at most 100 ps. RANGE falls at 10 us and rises again at
110 us, with 2 ns edges through 1 kOhm. The run prints the mean RF gate and
IF common-mode voltages over 1 us windows before each edge and 20 and 50 us
after it, and the extremes of the bias loop node (FEED, between bias and
replica) in the 4 us after each edge. The figures are from the run of
2026-12-25 on the commit that feeds the replica gate through 18 units, at
fast_hot and tt by the target and at slow_cold by
``signoff sim signoff/mixer.toml range_toggle --corner slow_cold``. After a
pfet was put beside the sink switch's nfet, tt and slow_cold were run again
the same way. Every figure at tt repeats, and at slow_cold only the
high range's IF common mode moves, by 1 mV, to 215 mV, which the table
gives.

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
     - 474.3 / 440.1
     - 62 / 91
     - 62 / 92
     - 352 / 589
     - 69
     - 146 / 35
   * - fast_hot
     - 438.8 / 399.9
     - 73 / 96
     - 78 / 98
     - 521 / 743
     - 77
     - 101 / 32
   * - slow_cold
     - 499.8 / 468.2
     - 57 / 89
     - 57 / 89
     - 215 / 458
     - 66
     - 100 / 31

The gates settle in both directions with a time constant of 16 to 24 us,
set by the 20 kOhm feeds and the bench's 1 nF coupling capacitors, and the
IF follows them. The IF common mode stays within 0.215 to 0.743 V. The low
range sits some 30 mV higher than before the follower sinks were halved in
that range. On the falling edge the bias loop node dips 100 to 150 mV under
its final value for some microseconds and recovers without ringing. The
gates must discharge through the native follower between the loop node and
the feeds, whose 2.5 uA sink limits the rate, so the loop node runs low until
the gates have followed. On the rising edge the follower sources the charge
and the node overshoots by about 33 mV.

Noise contributors
------------------

The noise bench (``make bench BENCH=noise CORNER=tt``) estimates the DSB
noise figure from .noise runs, because ngspice has no periodic noise
analysis. One deck holds three circuits that share only the supply and the
RANGE pin:

- the whole mixer with the LO running, whose pair drains give their mean
  level over 40 LO periods after 0.3 us;
- the input side (the 200 ohm source network, rf_gate_loads, rf_pair, bias
  and replica) with the pair's drains held at that level, for a .noise and an
  .ac at 403 MHz of the pair's differential drain current;
- the core with its blocks joined as in mixer_core and the quad held in each
  switching state, for a .noise of the IF at 10 MHz, and .ac runs of the
  loads, the followers and the share of the pair's 403 MHz current that the
  held quad takes (bench ammeters at its sources).

The source's and the pair's noise are counted at 403 MHz, so the pair's
flicker noise at the IF is not. The loads', followers' and quad's noise at
the IF are referred to the pins through ``|y21(403 MHz)|``, the drain
division ``|Y_s/(Y_s + Y_d)|`` at 403 MHz, and ``|Z_L || 1/Y_q| A_f`` at
10 MHz, with the held quad standing in for the switching one in Y_s and
Y_q. The estimate is the mean static noise factor of the two states times
pi^2/8. The figures below are from the CI run of 2026-12-25, with rf_pair, quad and load extracted.
Both states give the same shares without mismatch.

.. list-table:: Share of the noise referred to the pins, high range, quad held (%)
   :header-rows: 1

   * - Contributor
     - tt
     - fast_hot
     - slow_hot
     - slow_cold
   * - Pair
     - 55.9
     - 52.5
     - 47.7
     - 56.7
   * - Source (200 ohm)
     - 18.8
     - 14.1
     - 11.7
     - 21.7
   * - Followers and their sinks
     - 18.1
     - 25.4
     - 31.2
     - 14.6
   * - Loads
     - 7.0
     - 7.8
     - 9.1
     - 6.7
   * - Quad
     - 0.2
     - 0.2
     - 0.2
     - 0.2
   * - Bias and replica
     - 0.1
     - 0.1
     - 0.1
     - 0.1
   * - Pins' division at 403 MHz, drains held / on the held quad
     - 0.955 / 0.897
     - 0.957 / 0.905
     - 0.946 / 0.883
     - 0.951 / 0.885
   * - Pins' division at 10 MHz
     - 0.993
     - 0.990
     - 0.987
     - 0.994
   * - Referral gain against the 10 MHz static gain (dB)
     - -0.94
     - -0.88
     - -0.95
     - -1.03
   * - DSB estimate (dB)
     - 8.16
     - 9.43
     - 10.24
     - 7.55
   * - DSB estimate of the earlier bench (dB)
     - 8.64
     - 9.76
     - 10.41
     - 8.09

The earlier bench ran the whole estimate at 10 MHz on mixer_core with the
quad held, referred the source through the pins' division at 10 MHz, and
counted the pair's flicker noise (13 to 19% of its output noise) at the IF.
Its figures in the last line are from the CI run before the split, and a
run of the committed earlier deck on the same day gave the same four
figures. The split lowers the estimate by 0.17 to 0.54 dB, where the design
review's hand estimate expected a rise to about 9.6 dB at tt and 11.5 dB at
slow_hot. Leaving out the pair's flicker noise outweighs the rest. The
division that weighs the pair against the source is the one with the drains
held (0.95), because the quad's loading divides the signal current and the
pair's noise current alike: a .noise of the held quad's own source current
at 403 MHz at tt gave the pair's noise over the source's as 2.815, against
2.866 at the input side's sense. The held quad acts as a cascode, so its
noise during the LO transitions is not counted.

The low range has no noise limit, and ``make noise-low`` runs the same bench
there at the four corners (``sweeps/noise.toml`` names it ``noise_range``,
since ``signoff sim`` of ``noise`` would judge the low range against the high
range's 13 dB). It writes ``build/sweeps/noise_low.csv`` and
``noise_shares_low.csv``. The figures are from its run of 2026-12-25 on the
extracted leaves. Both held states give the same shares.

.. list-table:: Share of the noise referred to the pins, low range, quad held (%)
   :header-rows: 1

   * - Contributor
     - tt
     - fast_hot
     - slow_hot
     - slow_cold
   * - Followers and their sinks
     - 54.5
     - 63.5
     - 68.3
     - 48.6
   * - Pair
     - 28.3
     - 22.4
     - 17.9
     - 31.7
   * - Loads
     - 11.3
     - 10.4
     - 10.6
     - 12.0
   * - Source (200 ohm)
     - 5.8
     - 3.6
     - 3.0
     - 7.5
   * - Quad, bias and replica
     - 0.1
     - 0.1
     - 0.1
     - 0.2
   * - Pins' division at 403 MHz, drains held / on the held quad
     - 0.961 / 0.900
     - 0.964 / 0.909
     - 0.955 / 0.890
     - 0.957 / 0.890
   * - DSB estimate (dB)
     - 13.31
     - 15.32
     - 16.08
     - 12.14

These lie 0.15 to 0.52 dB under the figures that an earlier run of the bench
at ``--at high_range=0`` gave (13.46, 12.39, 16.60 and 15.53 dB), made before
the last leaves were drawn and the estimated wires left. In the low range the
followers are the largest contributor at every corner, where the pair is in
the high range.

Two-tone intercept
------------------

``make two-tone`` runs ``benches/two_tone.sp``, the whole mixer with
rf_pair, quad and load extracted, in the high range at tt and slow_hot. Two
equal tones at 403.0 and 403.2 MHz come from the 200 ohm source, and the LO
runs at 0 dBm. Each run settles for 0.5 us and is read over a 5 us window at
steps of 20 ps (275,000 steps), which holds a whole number of periods of
every tone. The IF tones at 10.0 and 10.2 MHz and the third-order products at
9.8 and 10.4 MHz are read by a discrete Fourier transform of the differential
IF. The fundamental is the mean of the two IF tones' amplitudes, the IM3 is
the larger product, and each level gives IIP3 = P + (F - I) / 2, with P the
power per tone available from the source and F and I in dBV. The quoted IIP3
is the mean over the longest run of adjacent levels whose steps keep the IM3
slope within 2.7 to 3.3 dB/dB and the fundamental slope within 0.9 to
1.1 dB/dB. The figures are from the run of 2026-12-25, and the CSV is
``build/sweeps/two_tone.csv``.

.. list-table:: Differential IF peaks (dBV) and IIP3 at each level (dBm), high range
   :header-rows: 1

   * - Power per tone (dBm)
     - tt, fundamental
     - tt, IM3
     - tt, IIP3
     - slow_hot, fundamental
     - slow_hot, IM3
     - slow_hot, IIP3
   * - -40
     - -26.07
     - -79.28
     - -13.40
     - -29.31
     - -84.85
     - -12.23
   * - -37.5
     - -23.58
     - -72.73
     - -12.92
     - -26.81
     - -77.50
     - -12.16
   * - -35
     - -21.10
     - -66.05
     - -12.52
     - -24.33
     - -70.24
     - -12.05
   * - -32.5
     - -18.64
     - -59.32
     - -12.16
     - -21.86
     - -63.13
     - -11.87
   * - -30
     - -16.28
     - -51.78
     - -12.25
     - -19.42
     - -56.29
     - -11.57
   * - -27.5
     - -14.29
     - -40.88
     - -14.20
     - -17.07
     - -49.73
     - -11.17
   * - -25
     - -13.26
     - -30.63
     - -16.32
     - -14.97
     - -42.53
     - -11.22

.. list-table:: Quoted IIP3, high range
   :header-rows: 1

   * - Corner
     - IIP3 (dBm)
     - Levels (dBm)
     - IM3 slope over them
     - Spread of the levels (dB)
   * - tt
     - -12.21
     - -32.5 and -30
     - 3.02
     - 0.09
   * - slow_hot
     - -11.97
     - -40 to -30
     - 2.86
     - 0.66

At slow_hot the products follow the third-order law from -40 to -30 dBm, and
the intercept is -12.0 dBm. At tt only the step from -32.5 to -30 dBm
passes, so the quoted -12.2 dBm rests on two levels. Below them the IM3
slope is 2.62 to 2.69, because the product at 10.4 MHz lies 2.0 dB over the
one at 9.8 MHz at -40 dBm and 0.3 dB over it at -32.5 dBm, and the levels
there read 0.3 to 1.2 dB lower (-13.4 dBm at -40 dBm). The 9.8 MHz product
alone rises by 2.83 to 2.96 dB/dB over the same levels. At slow_hot the 9.8
MHz product is the larger, by 0.8 to 1.3 dB. The cause of the asymmetry was
not examined. The fundamental compresses from about -30 dBm at tt and the
extrapolation no longer holds there, while at slow_hot the IM3 slope stays
under 3 up to -25 dBm. Every IM3 lies 34 dB or more above the reading at 7
MHz, where only products of very high order fall.

The bench tightens reltol from the default 1e-3 to 1e-5. A first run of the
target at the default and scratch copies of the deck at other settings, at
tt and -40 dBm per tone, read the IM3 at -74.53 dBV with reltol 1e-3, -77.97
dBV at 1e-4, -79.28 dBV at 1e-5 and -79.27 dBV at 1e-6, and -79.27 dBV at
1e-5 with a 10 ps step. At -35 dBm the same reltol steps read -63.98,
-65.71, -66.05 and -66.05 dBV. The default left the upper product 4.8 dB
high at -40 dBm, and with 1e-5 the asymmetry above does not move with reltol
or step.

RF compression
--------------

``make compression`` runs ``benches/sweep_conversion.sp`` at the four
corners in both ranges, with one tone at 403 MHz from -40 to -5 dBm, in
steps of 2.5 dB from -30 dBm up. The deck is the conversion bench with the
RF power, the LO drive and the RF frequency set by parameters, which it
writes into its table, and rf_pair, quad and load are extracted. Gain is the
differential IF tone at the IF pins over the differential RF tone at the RF
pins, each read over the 1 us window after 0.5 us. The input 1 dB
compression point is interpolated in dB against dBm where the gain falls
1 dB under its value at -40 dBm. The figures are from the run of 2026-12-25
with the FEED resistor in place, and the CSV is
``build/sweeps/compression.csv``, which also holds the supply power.

.. list-table:: Gain (dB), high range
   :header-rows: 1

   * - RF power (dBm)
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - -40
     - 13.15
     - 14.13
     - 10.02
     - 11.20
   * - -35
     - 13.14
     - 14.11
     - 10.02
     - 11.20
   * - -30
     - 13.11
     - 14.02
     - 10.00
     - 11.17
   * - -27.5
     - 13.07
     - 13.85
     - 9.98
     - 11.15
   * - -25
     - 12.93
     - 13.20
     - 9.93
     - 11.09
   * - -22.5
     - 12.45
     - 11.38
     - 9.82
     - 10.94
   * - -20
     - 10.91
     - 8.00
     - 9.46
     - 10.42
   * - -17.5
     - 7.24
     - -0.28
     - 8.18
     - 8.80
   * - -15
     - -1.59
     - -23.48
     - 5.12
     - 5.03
   * - -12.5
     - -12.49
     - -39.66
     - -0.08
     - -0.44
   * - -10
     - -23.95
     - -44.97
     - -4.98
     - -5.21
   * - -7.5
     - -31.33
     - -48.63
     - -8.94
     - -8.89
   * - -5
     - -33.57
     - -50.73
     - -12.28
     - -11.78

.. list-table:: Gain (dB), low range
   :header-rows: 1

   * - RF power (dBm)
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - -40
     - 5.07
     - 6.16
     - 2.36
     - 3.05
   * - -35
     - 5.06
     - 6.16
     - 2.36
     - 3.05
   * - -30
     - 5.05
     - 6.14
     - 2.35
     - 3.03
   * - -27.5
     - 5.02
     - 6.11
     - 2.34
     - 3.02
   * - -25
     - 4.96
     - 6.02
     - 2.31
     - 2.97
   * - -22.5
     - 4.77
     - 5.72
     - 2.25
     - 2.88
   * - -20
     - 4.15
     - 4.67
     - 2.04
     - 2.62
   * - -17.5
     - 2.24
     - 1.95
     - 1.39
     - 1.76
   * - -15
     - -2.05
     - -4.68
     - -0.57
     - -0.72
   * - -12.5
     - -18.40
     - -24.38
     - -4.98
     - -6.02
   * - -10
     - -27.15
     - -30.40
     - -15.70
     - -20.14
   * - -7.5
     - -31.88
     - -35.32
     - -25.85
     - -26.58
   * - -5
     - -35.14
     - -38.62
     - -30.14
     - -29.66

.. list-table:: Input 1 dB point (dBm), transistors against the model (the model run of The Python model)
   :header-rows: 1

   * - Range
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - High, transistors
     - -22.01
     - -24.91
     - -19.15
     - -19.66
   * - High, model (compression)
     - -20.45
     - -25.09
     - -18.05
     - -17.32
   * - Low, transistors
     - -19.89
     - -21.17
     - -17.46
     - -18.35
   * - Low, model (expansion)
     - -21.03
     - -21.23
     - -20.44
     - -20.39

The worst corner is slow_cold in the high range, which compresses by 1 dB at
-24.9 dBm, and by 0.11 dB already at -30 dBm. The datasheet's input range
rests on it. At tt the points lie at -22.0 dBm (high) and -19.9 dBm (low),
against -22.1 and -19.9 dBm in the earlier record at tt alone. Every corner's gain falls steadily from
-40 dBm, with no expansion first, and collapses past the knee, most steeply
at slow_cold (-23.5 dB at -15 dBm in the high range), while the supply
power rises with the RF level (1057 uW at fast_hot, high range, at -5 dBm),
so the block draws far more current under a large tone. The figures at
-40 dBm equal the rows of the conversion bench. The model's 1 dB point
(see The Python model) lies 0.18 dB low at slow_cold in the high range and
reads 1.1 to 2.3 dB high at the other corners, and in the low range it reads
expansion where the transistors compress.

LO drive
--------

``make lo-drive`` runs the same deck at tt in both ranges with the RF at
-40 dBm and the LO from -6 to +6 dBm available per side from 50 ohm, in steps
of 2 dB, with rf_pair, quad and load extracted. The figures are from the run
of 2026-12-25, and the CSV is ``build/sweeps/lo_drive.csv``.

.. list-table::
   :header-rows: 1

   * - LO drive (dBm)
     - Gain, high range (dB)
     - Supply, high range (uW)
     - Gain, low range (dB)
     - Supply, low range (uW)
   * - -6
     - 12.20
     - 398.9
     - 4.24
     - 174.9
   * - -4
     - 12.66
     - 402.0
     - 4.56
     - 176.0
   * - -2
     - 12.94
     - 405.9
     - 4.84
     - 177.5
   * - 0
     - 13.15
     - 410.9
     - 5.07
     - 179.5
   * - 2
     - 13.33
     - 417.1
     - 5.24
     - 181.9
   * - 4
     - 13.43
     - 424.6
     - 5.38
     - 184.9
   * - 6
     - 12.71
     - 432.5
     - 5.49
     - 188.7

From 0 dBm, 6 dB less LO drive costs 0.95 dB of gain in the high range and
0.83 dB in the low range, so at tt both gain rows still hold at -6 dBm. In
the high range the gain peaks at +4 dBm and falls by 0.72 dB at +6 dBm, while
the low range still rises there. The fall was not examined.

IF response
-----------

``make if-response`` runs the same deck at tt in both ranges with the LO
fixed at 393 MHz and the RF at -40 dBm moved from 394 to 423 MHz, for IFs of
1, 2, 5, 10, 15, 20, 25 and 30 MHz, each a whole number of periods in the
1 us window. rf_pair, quad and load are extracted. The figures are from the
run of 2026-12-25, and the CSV is ``build/sweeps/if_response.csv``.

.. list-table::
   :header-rows: 1

   * - IF (MHz)
     - Gain, high range (dB)
     - Gain, low range (dB)
   * - 1
     - 13.46
     - 5.60
   * - 2
     - 13.45
     - 5.58
   * - 5
     - 13.37
     - 5.45
   * - 10
     - 13.15
     - 5.07
   * - 15
     - 12.79
     - 4.48
   * - 20
     - 12.33
     - 3.74
   * - 25
     - 11.77
     - 2.86
   * - 30
     - 11.13
     - 1.89

Over the IFs of the MICS band, 9 to 12 MHz, the gain moves by a few tenths
of a dB, judged from the 5, 10 and 15 MHz points. At 30 MHz the high range
is 2.33 dB under its 1 MHz gain and the low range 3.71 dB, so the low
range's 3 dB point lies near 26 MHz (interpolated between 25 and 30 MHz) and
the high range's above 30 MHz. Why the low range rolls off sooner was not
examined.

Gain and power over temperature
-------------------------------

``make temperature`` runs the same deck with the RF at -40 dBm and the LO at
0 dBm in both ranges, at the four corners of the specification and at three
corners of ``sweeps/linearity.toml`` that hold tt devices at 1.2 V with the
passives typical: tt_0c, tt_27c and tt_70c at 0, 27 and 70 C. rf_pair, quad
and load are extracted. The figures are from the run of 2026-12-25 after the
sink switch change, and the CSV is ``build/sweeps/temperature.csv``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - Gain, high range (dB)
     - Gain, low range (dB)
     - Supply, high range (uW)
     - Supply, low range (uW)
   * - tt
     - 27
     - 13.15
     - 5.07
     - 411.0
     - 179.5
   * - slow_cold
     - 0
     - 14.13
     - 6.16
     - 364.0
     - 159.0
   * - slow_hot
     - 70
     - 10.02
     - 2.36
     - 363.0
     - 162.3
   * - fast_hot
     - 70
     - 11.20
     - 3.05
     - 451.2
     - 195.9
   * - tt_0c
     - 0
     - 13.88
     - 5.72
     - 409.3
     - 177.9
   * - tt_27c
     - 27
     - 13.15
     - 5.07
     - 411.0
     - 179.5
   * - tt_70c
     - 70
     - 11.72
     - 3.91
     - 401.6
     - 178.8

With tt devices the gain falls by 2.16 dB in the high range and 1.81 dB in
the low range from 0 to 70 C, while the supply power moves by 2.3% at most.
tt_27c repeats tt exactly, and the four locked corners repeat the gain rows
and the tt power rows of the CI run.

The Python model
----------------

``model/mixer_model.py`` holds the model's equations and ``model/bench.py``
fits them at one corner and range. The model bench is one command bench of
``signoff/mixer.toml`` (bench ``model``), so CI runs it at every corner in
both ranges. Each factor comes from a block simulation of its own, run
through the run's header and netlist with every leaf extracted, so that its
agreement with the whole mixer tests the physics. The conversion gain from
the RF pins to the IF pins is

``G = (2/pi) |y21(403 MHz)| |Y_s / (Y_s + j w C_d)| eps |Z_L || 1/Y_q|(10 MHz) A_f(10 MHz)``

where each factor is read as follows:

- y21 is the pair's transadmittance at 403 MHz, from an .ac of rf_pair on
  bias and replica with its drains held where it carries, at DC, its mean
  current under the quad's ripple (``benches/model/pair_rf.sp``).
- ``|Y_s / (Y_s + j w C_d)|``, the drain division, is the share of the
  pair's 403 MHz current at the pins' voltage that enters the quad. It is
  read in the quad's run from bench ammeters between the pair and the quad's
  sources, as the 403 MHz current entering the quad over the current drawn
  beside the pair plus y21 times the voltage that the drains feed back to
  the pair's gates. The mean-admittance formula, with Y_s read from the same
  ammeters and C_d from rf_pair's drain bench, is printed beside it.
- eps is the quad's 10 MHz output current over 2/pi times the 403 MHz
  current entering it. The quad's time-varying source admittance also puts a
  383 MHz (2 LO less RF) current into its sources, which folds to the IF as
  well, so eps may exceed 1. A switching function bounded by +-1 passes at
  most 2/pi of each tone, and the row model_commutation_bound holds the IF
  current over 2/pi times the sum of both entering tones at or under 1.
- Z_L is the load's impedance at 10 MHz from an .ac, and Y_q the quad's mean
  output admittance at 10 MHz from a 5 mV, 11 MHz tone on its held drains.
- A_f is the followers' gain at 10 MHz with the loads and followers fed the
  held quad's drain currents: the mean, the IF, the 2 LO ripple and the tones
  at 2 LO +- IF (``benches/model/if_side.sp``). The .ac gain is printed
  beside it.

The block runs, in order:

1. An operating point of bias, replica and the pair, with the quad, the LO
   coupling and the loads above it and the LO idle.
2. The quad (``benches/model/quad.sp``) with the LO at 0 dBm through
   lo_coupling, its drains held at the loads' level and its sources on the
   idle pair, whose gates sit on the 200 ohm network and are fed from the
   operating point's gate feed through the kit's 20 kOhm resistors, as bias
   feeds them. 10 uA a side at 403 MHz is drawn beside the pair. The run
   gives the pair's mean current and the quad's mean source level and ripple
   under the LO, and every factor of the quad.
3. The pair alone with its gates on the 200 ohm source at -40 dBm and its
   drains driven with that mean level and the quad run's LO and 2 LO ripple
   (``benches/model/pair_ripple.sp``). Its 383 MHz current over the
   conjugate of its 403 MHz current is the 383 MHz tone that the pair's own
   gates add under the ripple. It is run once, on the first pass's ripple,
   though the second pass moves the drains by 5 to 27 mV.
4. The quad again, with that 383 MHz tone drawn beside the 403 MHz one and
   its drains held where the loads put them at the pair's mean current
   (repeated until they move by less than 1 mV, twice at every corner).
5. rf_pair on bias and replica (``benches/model/pair_rf.sp``) with its
   drains held where its DC current equals the quad run's mean current, in
   one or two passes. It gives y21, the pins' division at 403 MHz, the
   pair's output admittance and a .noise at 403 MHz.
6. rf_pair's drain bench (``benches/rf_pair_drain.sp``) at this current and
   the mean source level for C_d, and the quad's own block deck
   (``benches/quad_commutation.sp``) for the block row's eps, both printed
   only.
7. A DC sweep of one DTMOS device at the RF run's drain level, whose
   fifth-order fit over 40 mV gives g1, g2 and g3.
8. An .ac and a .noise of the load, and of the followers with their bench
   load, then the IF side of the first list.
9. The quad, loads and followers with the pair's drain as a lumped load
   (output conductance to the mean source level, C_d) fed the pair's mean
   current, its RF current and its 383 MHz tone at six levels
   (``benches/model/chain.sp``), for the 1 dB point, and at the first level
   the same quad with its drains held (``benches/model/chain_held.sp``).

The bench then runs the conversion bench's own deck on the whole mixer and
prints the difference. Two runs are diagnostics that no model figure uses:
rf_pair and quad together with the RF on the gates and the LO, whose eta
times gm is set against ``|y21| |Y_s/(Y_s + j w C_d)| eps`` in the row
model_pair_quad, and the chain's IF output over the held quad's IF current at
the first level, set against ``|Z_L || 1/Y_q| A_f`` in the row model_if_side.
Both rows hold each interface within 0.25 dB at every corner in both ranges,
so that the whole gain cannot agree on two errors of opposite sign. The row
model_pair_current holds the pair's current in its RF run within 2% of half
the whole mixer's mean VSSRF current.

``make model-corners`` runs the bench at the four corners in both ranges
and writes ``build/sweeps/model.csv`` and ``model_factors.csv``. The new
figures below are from the clean-clone CI run of 2026-12-26, and a run of
the same bench at the four corners in both ranges (``signoff sim
signoff/mixer.toml model``), made on 2026-12-25 with the same decks before
they were committed, gave every figure to the last digit. The old figures
are from the CI run before these runs came in (the macro's last CI run).
Both take the whole mixer's gain from the same extracted leaves, which the
change did not touch.

.. list-table:: Model against the transistors, old / new
   :header-rows: 1

   * - Corner
     - Range
     - Gain, transistors (dB)
     - Gain, model (dB)
     - Difference (dB)
     - Pair and quad against the joint run (dB)
     - IF side against the chain (dB)
     - IF current over 2/pi times 403 + 383 MHz entering
   * - tt
     - high
     - 13.41
     - 13.29 / 13.49
     - 0.118 / 0.082
     - -0.328 / +0.102
     - +0.332 / -0.113
     - new 0.932
   * - slow_cold
     - high
     - 14.50
     - 14.41 / 14.60
     - 0.085 / 0.099
     - -0.312 / +0.094
     - +0.350 / -0.099
     - new 0.927
   * - slow_hot
     - high
     - 10.86
     - 10.85 / 10.94
     - 0.011 / 0.084
     - -0.204 / +0.077
     - +0.349 / -0.043
     - new 0.919
   * - fast_hot
     - high
     - 11.65
     - 11.59 / 11.72
     - 0.062 / 0.073
     - -0.272 / +0.099
     - +0.339 / -0.123
     - new 0.936
   * - tt
     - low
     - 5.25
     - 5.65 / 5.31
     - 0.400 / 0.062
     - +0.236 / -0.019
     - +0.263 / +0.058
     - new 0.874
   * - slow_cold
     - low
     - 6.49
     - 6.95 / 6.56
     - 0.460 / 0.068
     - +0.302 / -0.024
     - +0.245 / +0.067
     - new 0.875
   * - slow_hot
     - low
     - 2.90
     - 3.34 / 2.94
     - 0.447 / 0.042
     - +0.304 / -0.026
     - +0.240 / +0.064
     - new 0.875
   * - fast_hot
     - low
     - 3.28
     - 3.64 / 3.32
     - 0.359 / 0.045
     - +0.190 / -0.028
     - +0.279 / +0.054
     - new 0.871

The old interface figures are the old log's diagnostics with the sign taken
as the model over the joint run or the chain. The old chain diagnostic also
held the quad run's drain division and eps. The low range's whole-gain error
falls from 0.36 to 0.46 dB (0.48 to 0.60 dB before the estimated wires left)
to 0.042 to 0.068 dB. In the high range it reads 0.073 to 0.099 dB, where the
old 0.011 to 0.118 dB was the sum of the two interface errors above, of
opposite sign.

.. list-table:: The pair and quad's factors, old / new
   :header-rows: 1

   * - Corner, range
     - abs(y21) (mS), .ac / under the ripple
     - Drain division, old formula / from the entering current (new formula)
     - 383 MHz over 403 MHz entering, new
     - Pair's own 383 MHz tone, new
     - eps, old / new (block row's)
     - eta gm, joint run / composed, old / new (mS)
   * - tt, high
     - 3.966 / 3.974
     - 0.931 / 0.905 (0.922)
     - 0.112
     - 0.092
     - 0.957 / 1.036 (0.980)
     - 3.676 / 3.540 / 3.719
   * - slow_cold, high
     - 4.055 / 4.064
     - 0.915 / 0.889 (0.904)
     - 0.132
     - 0.101
     - 0.971 / 1.049 (0.982)
     - 3.741 / 3.609 / 3.782
   * - slow_hot, high
     - 3.450 / 3.457
     - 0.906 / 0.880 (0.898)
     - 0.116
     - 0.082
     - 0.963 / 1.026 (0.976)
     - 3.088 / 3.016 / 3.115
   * - fast_hot, high
     - 3.747 / 3.754
     - 0.943 / 0.916 (0.936)
     - 0.091
     - 0.080
     - 0.949 / 1.021 (0.977)
     - 3.463 / 3.356 / 3.503
   * - tt, low
     - 1.846 / 1.851
     - 0.767 / 0.740 (0.751)
     - 0.298
     - 0.054
     - 1.127 / 1.134 (0.972)
     - 1.553 / 1.595 / 1.549
   * - slow_cold, low
     - 1.905 / 1.911
     - 0.742 / 0.713 (0.722)
     - 0.333
     - 0.057
     - 1.164 / 1.166 (0.971)
     - 1.588 / 1.644 / 1.584
   * - slow_hot, low
     - 1.689 / 1.695
     - 0.726 / 0.700 (0.710)
     - 0.315
     - 0.045
     - 1.151 / 1.150 (0.965)
     - 1.364 / 1.413 / 1.360
   * - fast_hot, low
     - 1.712 / 1.719
     - 0.784 / 0.760 (0.772)
     - 0.266
     - 0.048
     - 1.094 / 1.103 (0.971)
     - 1.440 / 1.472 / 1.435

.. list-table:: The IF side's factors, old / new
   :header-rows: 1

   * - Corner, range
     - abs(Y_q) (uS), old / new
     - abs(Z_L || 1/Y_q) (ohm), old / new
     - A_f, .ac / under the drains' ripple
     - Chain from the held quad's IF current (ohm), new
     - abs(Z_L || 1/Y_q) A_f (ohm), new
   * - tt, high
     - 31.2 / 38.5
     - 2437 / 2395
     - 0.841 / 0.833
     - 2022
     - 1996
   * - slow_cold, high
     - 26.9 / 33.8
     - 2698 / 2650
     - 0.848 / 0.841
     - 2255
     - 2229
   * - slow_hot, high
     - 24.5 / 29.1
     - 2182 / 2161
     - 0.832 / 0.822
     - 1786
     - 1777
   * - fast_hot, high
     - 37.6 / 45.7
     - 2151 / 2115
     - 0.826 / 0.818
     - 1754
     - 1729
   * - tt, low
     - 23.9 / 25.1
     - 2481 / 2474
     - 0.760 / 0.755
     - 1856
     - 1868
   * - slow_cold, low
     - 20.6 / 21.4
     - 2744 / 2738
     - 0.775 / 0.771
     - 2094
     - 2110
   * - slow_hot, low
     - 19.5 / 19.9
     - 2206 / 2204
     - 0.741 / 0.735
     - 1607
     - 1619
   * - fast_hot, low
     - 26.6 / 28.2
     - 2203 / 2195
     - 0.736 / 0.731
     - 1594
     - 1604

Y_q grows by a fifth to a quarter in the high range and by 2 to 6% in the
low range, now that the idle pair, with its gates on the RF network, loads
the quad's sources in place of a lumped load.
The followers under the drains' ripple pass 0.5 to 1.2% less than the .ac.

Commutation from the entering current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The old eps was the IF current over 2/pi times a current computed from the
mean source admittance's division, and it read 1.09 to 1.16 in the low range.
Bench ammeters between the lumped pair load and the quad's sources, added on
scratch copies of the CI run's block decks at slow_hot in the low range,
read 14.34 uA entering at 403 MHz of 20 uA drawn (0.7173, against 0.7177 from
the mean-admittance formula with the pair's output conductance) and
4.92 uA at 383 MHz. eps is still 1.151 against the measured 403 MHz current,
as it must be, since the 383 MHz current folds to the IF too, and the IF
current over 2/pi times the sum of both is 0.857. The old formula's
division left out the pair's output conductance while eps's computed current
held it, so their product stood about 0.1 dB over the current that entered.

The joint run, with the same ammeters between the pair's drains and the
quad, gave eps 1.141 and 0.309 of 383 over 403 MHz at slow_hot in the low
range, and 1.018 at tt in the high range, where the quad's run gave 0.957.
Runs of the tt, high range quad decided why, each on a scratch copy:

- with the lumped load's DC block replaced by a source at the running mean
  source level (the 1 uF block held the idle LO's level and fed the quad
  6.7 uA more than the pair), eps 0.961;
- with the lumped load set to the pair's drain admittance with its gates on
  the 200 ohm network (168 uS and 340 fF against 50 uS and 268 fF with the
  gates held), eps 0.998;
- with the idle pair itself on the sources and its gates on the network,
  eps 1.002 and 0.151 of 383 over 403 MHz.

The 383 MHz tone has no gate voltage of its own, so it sees the pair's drain
as the network leaves it. In the low range the idle pair alone made it
worse: at slow_hot the product read +0.37 dB over the joint run, with eps
1.185 and 0.356 of 383 over 403 MHz. Under the 39 to 70 mV of 2 LO ripple on
its drains the pair's transconductance moves at 2 LO, and with the RF on its
gates it puts out 4.5 to 10% of its 403 MHz current at 383 MHz itself (run 3
above). Drawn beside the 403 MHz tone in the quad's run, that tone brought
eps to 1.150 and the product to -0.026 dB of the joint run.

The pytest case ``test_entering_readings_of_a_known_time_varying_division``
drives the measurement code with a division that varies at 2 LO and a square
switching function, and reads the division, the 383 MHz current, eps (up to
1.10) and the bound within 0.2% of their values worked by hand.

The IF side under commutation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The old IF side read 0.24 to 0.35 dB over the chain run. Scratch copies of
the CI run's decks at slow_hot in the low range, with ammeters between the
quad's drains and the loads, decided it. The runs, in the order made:

- The loads with the followers on them, seen from the drains in the chain:
  2306.7 ohm a side against 2304.9 ohm from the loads' .ac. Neither the
  followers' input nor the loads' MIM as the drains see it moves Z_L.
- The quad's IF current into the loads: 0.9555 of the held quad's for the
  same RF current, against 0.957 from ``|Z_L || 1/Y_q| / |Z_L|``. The held
  drain tone reads Y_q within 0.013 dB of the IF swing.
- The followers in place: 0.7292 against 0.7406 from the .ac, -0.13 dB. This
  is the factor.
- The followers' .ac at the chain's drain level (1.0078 V, 9 mV under the
  bench's, because of the DC block above): 0.7400, no change.
- A transient of the followers with 10.7 mV of common-mode ripple at 786 MHz
  on their inputs: 0.7400, and with the 0.87 mV differential tone at 796 MHz
  alone: 0.7398.
- With both: 0.7301, and with the 776 MHz tone as well: 0.7306. Driven with
  the chain's drain waveforms themselves: 0.7293.

The followers mix the 2 LO ripple on their gates with the IF's images at
2 LO +- IF, which come from the quad's conversion, back into the IF. The
rest of the old 0.24 dB was the drain division's missing output conductance
(about 0.1 dB), which the chain diagnostic also multiplied in. A_f now comes
from the followers fed those tones, and the chain is judged from the held
quad's IF current, so the row model_if_side reads -0.123 to +0.067 dB.

The IIP3 is the differential amplitude ``2 sqrt(4/3 |g1/g3|)`` at the pins,
referred to available power from 200 ohm through the pins' impedance with
the drain-to-gate feedback of the loaded pair. The pair alone expands, as an
exponential device without a tail does, while the mixer compresses. The 1 dB
point is where the cubic's change, ``20 log10 |1 + (3/16)(g3/g1) v^2|``,
and the chain's change under the rectified mean current ``g2 v^2 / 8`` per
device and the RF current add to -1 dB. The chain, not the bias shift alone,
compresses: loads lowered by up to 167 mV moved the blocks' gain by no more
than 0.05 dB, so the compression comes from the IF swing at the quad drains
and followers on top of the shift. Against the transistors (RF compression
above, on the extracted core) the model run above gives the 1 dB point at
-20.45, -25.09, -18.05 and -17.32 dBm at tt, slow_cold, slow_hot and
fast_hot in the high range: 0.18 dB low at slow_cold, 1.56 dB high at tt and
1.10 to 2.34 dB high at the hot corners (the old run: -20.78, -26.16, -18.43
and -17.47 dBm). In the low range it reads expansion, because the pair's cubic (+2 dB at 110 mV)
outweighs the chain's -0.8 dB, while the transistors compress. A transient
of the pair alone with its drains held expands by 1.8 dB at -20 dBm at tt, so
the missing term lies in how pair and quad interact at large signal, not in
the pair's static curve. The datasheet gives the transistors' compression.

The DSB noise estimate splits its sources as the noise bench does. The
source's and the pair's noise are taken at 403 MHz against the division with
the drains held, and the loads' and followers' at 10 MHz, referred through
abs(y21), the drain division, eps, abs(Z_L || 1/Y_q) and A_f against the
division with the quad on the drains. The drain division times eps is the
share of the pair's current that the switching quad passes to the IF, where
the noise bench's held quad passes its own division. The held quad's own
noise is left out. The figures below are from the model run above and, for
the bench, from the CI run (high range) and ``make noise-low`` (low range)
on the same day.

.. list-table:: DSB noise figure estimate (dB), model / noise bench
   :header-rows: 1

   * - Range
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - High
     - 8.25 / 8.08
     - 7.55 / 7.42
     - 10.15 / 9.81
     - 9.50 / 9.24
   * - Low
     - 13.90 / 13.31
     - 12.60 / 12.14
     - 16.65 / 16.08
     - 16.08 / 15.32

The model reads 0.13 to 0.34 dB over the bench in the high range and 0.46
to 0.76 dB over it in the low range. Before, with the mean division alone
and no eps, it read 14.40, 13.21, 17.32 and 16.44 dB in the low range, 1.07
to 1.24 dB over the bench. eps is 1.10 to 1.17 there, so leaving it out
weighed the loads' and followers' noise against too little signal, and the
followers give half to two thirds of the noise in the low range. No row
bounds the low range.

The LO tone is ``(4/pi) g1 dV |Z_L(393 MHz)| A_f(393 MHz)``, where dV is one
sigma of the pair's threshold difference from the kit's nfet_01v8 mismatch
slope (3.356 mV um with the card's length and width scaling, 0.564 mV at
W 320 um, L 0.3 um). At tt it gives 0.098 mV (high) and 0.024 mV (low) at
one sigma, against 0.083 and 0.023 mV rms over the 30 samples of the
lo_feedthrough row. The quad's own mismatch and the drawn asymmetry add to
the transistors' tone, and the LO's finite slope at the quad takes from it.

The model's follower bench also explains the IF response above. In the low
range the followers pass 0.761 at 10 MHz against 0.842 in the high range,
because half of each sink is off and the followers' gm into their 1 pF loads
is halved, which puts their pole near the load's and rolls the low range off
sooner.

Pair under the quad's source ripple
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The quad's sources carry 39 to 70 mV of ripple at twice the LO, and under
it the pair carries more than at DC at the same mean level, most likely
because the ripple reaches the DTMOS gates through the drains' capacitance
and is rectified there. The quad's run with the idle pair on its sources
gives that mean current directly, and the RF run holds the pair's drains
where its DC current equals it. Before, a separate run drove the pair's
drains with the quad run's ripple for the same purpose (design failures,
Model's pair current off its row once the wires left). The figures below are
from the model run above.

.. list-table:: Pair under the quad's source ripple
   :header-rows: 1

   * - Corner
     - Range
     - 2 LO ripple (mV)
     - Mean source level (V)
     - RF run's drain level (V)
     - Pair current (uA)
     - Pair against the mixer (%)
   * - tt
     - high
     - 67.7
     - 0.3822
     - 0.4094
     - 141.73
     - -0.80
   * - slow_cold
     - high
     - 64.2
     - 0.3712
     - 0.4035
     - 133.38
     - -0.85
   * - slow_hot
     - high
     - 62.7
     - 0.3460
     - 0.3635
     - 137.28
     - -0.61
   * - fast_hot
     - high
     - 70.2
     - 0.3757
     - 0.3940
     - 150.76
     - -0.66
   * - tt
     - low
     - 43.4
     - 0.4586
     - 0.4729
     - 55.31
     - -0.65
   * - slow_cold
     - low
     - 39.8
     - 0.4433
     - 0.4597
     - 51.99
     - -0.72
   * - slow_hot
     - low
     - 38.8
     - 0.4194
     - 0.4194
     - 53.66
     - -0.85
   * - fast_hot
     - low
     - 46.3
     - 0.4518
     - 0.4518
     - 57.56
     - -0.90

The row model_pair_current reads -0.61 to -0.90%, against -0.37 to -0.74%
with the lumped load and the separate ripple run. The ripple is 8 to 17%
smaller than the lumped load gave (80.2 mV against 67.7 mV at tt in the high
range), because the idle pair's drain, with its gates on the network, damps
the quad's sources more than the lumped load did. At slow_hot and fast_hot in
the low range the RF run's first pass at the mean level already lay within
0.5% of the mean current, so its drains stayed there.


Power-up
--------

``make power-up`` runs ``benches/power_up.sp`` from ``sweeps/events.toml`` at
tt, slow_cold and fast_hot in each range, with rf_pair, quad and load
extracted. The supply, IREF and RANGE ramp together from zero over 1 us, with
RANGE tied to the supply or to ground through the bench's 1 kOhm. The LO
sources stay at zero until 1.5 ms, so the quad gates sit at LOBIAS and the
steps can grow to 10 ns. The LO then runs for 2 us at steps near 22 ps, held
there by an idle bench pulse whose breakpoints ngspice must land on. Each run
takes about 239,000 steps and 2.5 to 3 minutes on one core. Before the
transient, the deck solves a plain operating point at the full supply with
the LO off.

``returnlink/events.py`` takes each settled value as the mean over 1.4 to
1.5 ms and refuses it if it moves by more than a tenth of its band between
the two halves of that window. The settling time is when the quantity last
enters its band, which is 1% for the pair current from VSSRF and 1 mV for
every voltage, counted from the start of the ramp. The figures are from the
run of 2026-12-25 (``make power-up``) on the commit that puts a pfet beside
the sink switch's nfet.

.. list-table:: Settled values, LO off
   :header-rows: 1

   * - Corner
     - Range
     - Pair current (uA)
     - FEED (mV)
     - GATEFEED (mV)
     - Pair gates (mV)
     - LOBIAS (mV)
     - SINKHIGH (mV)
     - IF outputs (mV)
   * - tt
     - high
     - 261.48
     - 515.5
     - 478.2
     - 474.3
     - 1003.3
     - 618.2
     - 370.9
   * - tt
     - low
     - 102.77
     - 466.5
     - 441.2
     - 439.8
     - 1003.2
     - 0.0
     - 599.6
   * - slow_cold
     - high
     - 240.81
     - 599.3
     - 500.8
     - 499.8
     - 1041.0
     - 650.9
     - 236.8
   * - slow_cold
     - low
     - 93.98
     - 558.4
     - 468.1
     - 467.7
     - 1041.0
     - 0.0
     - 471.0
   * - fast_hot
     - high
     - 275.67
     - 452.9
     - 464.4
     - 438.8
     - 931.4
     - 576.7
     - 536.3
   * - fast_hot
     - low
     - 107.99
     - 364.1
     - 409.1
     - 399.9
     - 921.8
     - 0.0
     - 751.5

Both gates, and both IF outputs, settle to the same value within 0.01 mV.
The plain operating point agrees with every settled value in every run. The
pair current agrees within 0.0002 uA and every voltage within 0.001 mV. The
bias therefore comes
up from zero to the one operating point that ``.op`` finds, in both ranges
and at the three corners, and latches nowhere on the way. ngspice needed
gmin stepping for the operating point in the low range at slow_cold and
fast_hot, and it completed. The transient does not rest on it.

.. list-table:: Settling time from the start of the ramp (us)
   :header-rows: 1

   * - Corner
     - Range
     - Pair current
     - FEED
     - GATEFEED
     - Pair gates
     - LOBIAS
     - SINKHIGH
     - IF outputs
   * - tt
     - high
     - 149.0
     - 136.9
     - 2.4
     - 129.7
     - 6.0
     - 1.0
     - 184.0
   * - tt
     - low
     - 155.6
     - 143.1
     - 3.9
     - 133.9
     - 5.9
     - 0.6
     - 176.1
   * - slow_cold
     - high
     - 174.3
     - 157.7
     - 2.8
     - 149.7
     - 6.0
     - 1.0
     - 211.6
   * - slow_cold
     - low
     - 176.5
     - 158.9
     - 4.8
     - 150.2
     - 5.9
     - 0.7
     - 196.6
   * - fast_hot
     - high
     - 98.4
     - 88.9
     - 6.0
     - 88.2
     - 5.1
     - 1.0
     - 131.9
   * - fast_hot
     - low
     - 120.1
     - 111.6
     - 3.3
     - 105.6
     - 5.1
     - 0.5
     - 137.1

GATEFEED, held by the native follower, and LOBIAS settle within 6 us. The
pair gates follow in 88 to 150 us, because each charges the bench's 1 nF
coupling capacitor through its 20 kOhm feed, and FEED and the pair current
follow the gates. The IF outputs settle last in most runs. They follow the
pair current through the loads, and the bench's 1 nF output capacitors charge
through 20 kOhm.

SINKHIGH, the gate of the switched half of each follower sink, settles in
about 1 us in every run. A first run of this target, with the nfet alone
between SINKBIAS and SINKHIGH, took 916 us for SINKHIGH and 671 us for the IF
outputs at slow_cold in the high range, because that nfet had under 0.5 V of
gate drive there. A low-threshold pfet now conducts beside it
(``doc/design_failures.rst``), and the tables above come from the run after
that change. A still earlier run that ended at 300 us read the IF outputs
4.6 mV above the operating point at slow_cold, which is why the bench runs to
1.5 ms and the post checks for drift.

With the LO running, the IF outputs read as follows, over 1 to 2 us after the
LO starts. No CI bench prints the IF DC, so the comparison is with the RANGE
toggle run above, whose windows lie 9 to 10 us after the LO starts in the
high range and 99 to 100 us after the fall of RANGE in the low range. The pair
gates move by less than 0.1 mV when the LO starts.

.. list-table:: IF output DC with the LO running (mV), high / low range
   :header-rows: 1

   * - Corner
     - Power-up, LO off
     - Power-up, LO running
     - RANGE toggle run
   * - tt
     - 370.9 / 599.6
     - 351.8 / 592.7
     - 352 / 589
   * - slow_cold
     - 236.8 / 471.0
     - 215.0 / 463.2
     - 215 / 458
   * - fast_hot
     - 536.3 / 751.5
     - 520.8 / 745.8
     - 521 / 743

The high range agrees within 1 mV. In the low range the power-up reads 3 to
5 mV higher. The RANGE toggle run takes that value 99 us after the fall of
RANGE rather than from a settled state, which may leave part of its step, but
the difference was not traced. The LO lowers the IF DC by 15 to 22 mV in the
high range and by 6 to 8 mV in the low range.

RF overdrive
------------

``make overdrive`` runs ``benches/overdrive.sp`` from ``sweeps/events.toml``
at fast_hot in each range, with rf_pair, quad and load extracted and the LO at
0 dBm throughout. A behavioural bench source multiplies a 403 MHz sine by a
PWL envelope, behind the usual 100 ohm and 1 nF on each side. The tone is
-40 dBm until 30 us, -10 dBm from 30 to 40 us (0.4 V open-circuit
differential peak, 40 times the power of the DTMOS row), with 1 ns edges, and
-40 dBm again until 150 us. Each run takes 1.5 million steps of at most 100 ps
and about 17.5 minutes on one core.

The post reads the body current and the body-source peak as the DTMOS bench
does, from the mean current into each gate through its feed resistor and the
bench's coupling capacitor, the drain current from VSSRF less both body
currents, and the peak gate voltage over VSSRF. It reads them over 30.5 to
31.5 us, which is the DTMOS bench's window relative to the tone's start, and
over the tone's last microsecond. It follows each pair gate's and IF output's
DC as a running mean over 1 us, which holds whole periods of RF, LO and IF,
and gives the time after the tone stops at which that mean last enters 1 mV
of its mean over 29 to 30 us. The gain is read at -40 dBm over 29 to 30 us and
over 149 to 150 us. The figures are from the run of 2026-12-25
(``make overdrive``, fast_hot, commit 41829d3). The largest excursion after
the tone was added to the post afterwards and read by running the post again
on that run's tables (commit ec7e305).

The specification bounds the body current at 2% and the body-source peak at
0.5 V only at -30 dBm. At -10 dBm these figures are recorded, not judged
against a limit.

.. list-table::
   :header-rows: 1

   * - Figure, fast_hot
     - High range
     - Low range
   * - Body current, worse device, 30.5 to 31.5 us (% of drain)
     - 3.99 (xmn, 15.3 of 384 uA)
     - 2.02 (xmn, 6.7 of 334 uA)
   * - Body current, worse device, 39 to 40 us (% of drain)
     - 1.68
     - 1.31
   * - Body-source peak, 30.5 to 31.5 us (V)
     - 0.593
     - 0.562
   * - Body-source peak, 39 to 40 us (V)
     - 0.554
     - 0.540
   * - Body-source peak over the whole tone (V)
     - 0.602
     - 0.569
   * - Pair gates before the tone (mV)
     - 438.7
     - 399.8
   * - Pair gates at the tone's end, from before, larger of two (mV)
     - -54.5
     - -31.9
   * - IF outputs before the tone (mV)
     - 520.5 / 520.2
     - 744.8 / 744.5
   * - IF outputs at the tone's end, from before, larger of two (mV)
     - -243.6
     - -190.2
   * - IF outputs, largest excursion after the tone, larger of two (mV)
     - +202.5
     - +46.5
   * - Pair gates back within 1 mV, later of two (us after the tone)
     - 51.6
     - 57.6
   * - IF outputs back within 1 mV, later of two (us after the tone)
     - 84.0
     - 76.7
   * - Gain at -40 dBm, before / after (dB)
     - 11.224 / 11.223
     - 3.128 / 3.128

The tone rectifies in the pair, and the mean pair current rises from 292 to
822 uA in the high range and from 115 to 694 uA in the low range. The
junction current is drawn through each coupling capacitor, so the gates fall,
by 54 mV in the high range, and the body current and the body-source peak
fall with them during the tone. The highest gate, 0.602 V, comes in the first
cycles. The larger load current pulls the IF outputs down to 223 mV in the
high range. When the tone stops the gates sit low, the pair current drops to
82 uA in the high range and 53 uA in the low range, and the IF outputs
overshoot to 723 mV and 791 mV. The second is above the top of the IF range
that the Ports table of *Return-link mixer* gives with the LO running,
0.743 V. Both return within 1 mV as the gates recharge through the 20 kOhm
feeds, the IF outputs last, 84 us after the tone in the high range. The gain
after recovery equals the gain before within 0.002 dB. The pair currents and
the IF extremes in this paragraph were read from the same tables with the
post's running mean, in a separate Python session.

The gates drift by 0.02 mV and the IF outputs by 0.1 to 0.2 mV over the 10 us
before the tone, well inside the 1 mV band. The gains read 0.02 dB (high) and
0.08 dB (low) above the CI rows at fast_hot. Steps of 100 ps, against 20 ps
there, read the 403 MHz tone about 0.5% low, which accounts for 0.05 dB, and
the window lies 29 us after the start rather than 0.5 us. The rest of the
difference was not traced.
