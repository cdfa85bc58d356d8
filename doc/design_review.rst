Design review
=============

The plan was reviewed before any design work by reading it against the
specification and the kit's model cards, with hand calculation and no
simulation. Findings 1 to 8 come from that first round. After the first cut
converted, its netlists, benches and figures were read again together with the
updated plan (replica loop, layout, block rows, model), and findings 9 to 19
came from that second round. The third round read the drawn core, the model
and the datasheet, ran corners outside the lock and new mismatch draws, and
gave findings 20 to 33. Findings 34 to 39 came from reading the drawing plan
for bias and replica against the as-built circuits and the kit's junction
cards. Finding 40 came from reading the macro's row against the low range's
sensitivity to capacitance at the quad sources. Each finding below was fixed
in the plan. The last column names the row, pytest case or recorded run that
covers it. Rows run in every ``signoff run``, and recorded runs are make
targets whose results are in ``recorded_runs.rst``.

.. list-table::
   :header-rows: 1
   :widths: 4 22 24 8 24 18

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The dtmos bench would read gate current, not body current.
     - Fast_hot, low range, -30 dBm. The gate carries about 18 uA peak of
       displacement current at 403 MHz and 40 uA at 786 MHz, against a
       junction current near 0.08 uA, so a peak or rms reading fails a
       healthy device 40 times over.
     - serious
     - Body current is the mean current into each gate, through its feed
       resistor and its bench coupling capacitor, over 0.5 us of settling and
       a 1 us window that holds whole periods of every tone. Drain current
       comes from the separate VSSRF return.
     - ``tests/test_measure.py::test_mean_finds_small_dc_under_large_ripple``
       (50 nA under 20 uA at 403 MHz and 40 uA at 786 MHz, read within 5%).
       Rows dtmos_body_current and dtmos_vbs at fast_hot in both ranges.
   * - 2
     - Body current through the feeds lowers the pair's bias below the
       replica's.
     - Fast_hot, high range. Each gate draws 0.14 uA or more of junction
       current, so it sits 7 to 20 mV under the replica, which costs 1.2 to
       3.5 dB of gain.
     - serious
     - Feeds of 20 kOhm, and 16 units of the same resistor between the
       replica's drain node and its gate, so both drop alike. The first cut
       also buffers every feed with a native follower, because the junction
       currents otherwise came out of the replica's own current.
     - ``make bias-track`` (pair drain current against 16 replicas at
       fast_hot and slow_hot, within 3%). Rows gain_high and gain_low at every
       corner.
   * - 3
     - The noise budget used a long-channel noise factor and left out flicker
       noise.
     - Fast_hot, high range, W 105 um. With the cards' channel noise factor
       near 1.35 and the pair's flicker noise near its thermal noise at
       10 MHz, the estimate comes to 11.8 dB against 13 dB.
     - serious
     - Pair width doubled or more at the same current. The pair is now
       W 320 um at L 0.3 um.
     - Row nf_dsb_high at every corner. The noise bench's log lists each
       contributor's share (pair thermal and flicker, loads, followers, quad,
       bias, source), recorded at tt.
   * - 4
     - The DTMOS gate sits about 0.1 V above the planned 0.36 V.
     - Fast_hot. The ff card needs about 0.47 V of gate for 130 uA at the
       first-estimate size, so Vbs with the -30 dBm tone peaks near 0.49 V
       against the 0.5 V limit.
     - serious
     - W and L chosen by a DC sweep at fast_hot and slow_cold before anything
       else, so that the fast_hot gate sits at or under 0.44 V.
     - ``make dtmos-sweep``, recorded. Rows dtmos_vbs and dtmos_body_current at
       fast_hot.
   * - 5
     - The locked corners left out the lowest-gain corner.
     - Slow devices at 70 C with low resistors give about 1 dB less gain than
       fast_hot.
     - moderate
     - slow_hot (ss, 1.14 V, 70 C, res and cap low) is a locked corner.
     - Every row that holds at every corner runs at slow_hot.
   * - 6
     - The floor of 12 um2 per pair device was too small for the LO tone.
     - At 12 um2 the pair's offset sigma is 3.2 mV, and the worst of 30
       samples reaches 1.9 mV rms at tt and about 2.6 mV cold with cap low.
     - moderate
     - Floor of 31 um2 per device. The pair has 96 um2.
     - Row lo_feedthrough, 30 fixed seeds in both ranges. The crossing run of
       lo_leak cold with cap low on 5 seeds (``make crossings``, recorded).
   * - 7
     - A RANGE change steps the IF outputs outside the port range and settles
       slowly.
     - Low range, fast_hot. The followers sit near 0.75 V, outside the first
       port range, and the gates move through the feeds into the bench's 1 nF
       with a 50 us time constant.
     - moderate
     - Port range 0.2 to 0.8 V and feeds of 20 kOhm, for a time constant near
       20 us.
     - ``make range-toggle``, recorded (gate and IF settling after both
       edges at tt and fast_hot, plus slow_cold).
   * - 8
     - The isolated p-well's junction to the deep n-well was in no model.
     - The MOS card and capacitance extraction both leave out the junction
       that loads each DTMOS gate and forms the collector-base junction of
       the parasitic NPN.
     - moderate
     - ``circuits/rf_gate_loads.spice`` carries the kit's p-well to deep n-well
       diode on each RF gate, sized to the drawn p-wells less the area
       capacitance that the extraction holds (finding 19).
     - Read in ``circuits/rf_gate_loads.spice``. The conversion, dtmos, lo_leak and
       noise benches all include it.
   * - 9
     - The replica loop is a feedback loop with no stability figure.
     - FEED (13 pF), the native follower, the replica gate (a pole near
       5 MHz) and the cascode form one loop, loaded at GATEFEED by the pair
       feeds that the RF coupling capacitors return to ground.
     - serious
     - Row bias_loop_stable, phase margin at least 45 degrees at every corner
       in both ranges. The replica moved into its own block, so the loop
       opens at a port.
     - Row bias_loop_stable (``benches/loop.sp``). ``make loop-networks``
       records the margin with the RF pins open and with 2 pF and 10 pF from
       50 ohm.
   * - 10
     - Current injection alone cannot measure this loop.
     - High range, tt. GATEFEED looks back into about 5 kOhm and forward into
       at least 320 kOhm, so the current ratio never falls under 64.
     - moderate
     - A Tian probe with both injections, two .ac runs combined by Tian's
       formula.
     - ``tests/test_loop.py`` (a two-pole loop read within 1 degree, the
       current-only ratio flooring at 72 with the 18-unit chain, both injections required, garbled
       and mismatched tables refused). Row bias_loop_stable.
   * - 11
     - With the replica split out, any simulation of bias alone has no loop.
     - FEED has no DC sink and charges to VDD, the pair gates settle near
       0.65 V and the pair runs at milliamperes.
     - serious
     - bias and replica always go together. mixer_core holds both, the loop
       bench instantiates both, and the probes of bias_track and range_toggle
       moved to the replica's nodes.
     - ``make bias-track`` and ``make range-toggle``, rerun and recorded.
       The model bench's operating point runs bias and replica together, and
       rows model_gain_high and model_gain_low rest on it at every corner.
   * - 12
     - The quad's block row with equal source currents reads zero.
     - Any corner. With 130 uA into both sources the differential output
       cancels.
     - serious
     - Sources fed 143 uA and 117 uA. The efficiency is the 393 MHz
       differential current over (4/pi)(I_SP - I_SN).
     - Row commutation_efficiency in ``signoff/quad.toml``.
       ``tests/test_commutation.py``.
   * - 13
     - The model misses the 403 MHz current division at the quad sources.
     - Low range, slow_hot. About 220 fF on each DTMOS drain against the
       quad's 0.8 mS loses 1.3 dB that a DC gm never sees.
     - serious
     - The model takes eta times gm from one run of rf_pair and quad together
       at 403 MHz. rf_pair's own row bounds its drain capacitance at 300 fF.
     - Row drain_capacitance in ``signoff/rf_pair.toml``. Rows
       model_gain_high and model_gain_low at every corner. The bench also
       takes the switching quad's output admittance at the IF, without which
       the model read 1.0 dB high.
   * - 14
     - The DTMOS-body fault in rf_pair can no longer be caught once rf_pair
       is drawn.
     - Every row simulates the extraction, which a schematic patch does not
       touch.
     - serious
     - The fault ties the replica's body to its source. The replica stays a
       schematic, and the loop passes its extra gate voltage to the pair.
     - ``tests/faults/replica_body_to_source.patch`` on converts_tt (the
       patched mixer reads -57 dB at tt).
   * - 15
     - The IIP3 referral reads 6 dB low.
     - At gm/ID 22 the differential IIP3 amplitude is ``2 sqrt(4/3 |g1/g3|)``,
       about -13.8 dBm, where the first formula gave -19.8 dBm.
     - moderate
     - The formula with its factor of 2, referred through the pins'
       impedance at 403 MHz.
     - ``tests/test_model.py`` (a pure cubic of either sign against a
       numerical two-tone record, within 0.1 dB). The recorded two-tone run
       on the transistors, ``make two-tone``.
   * - 16
     - Segmented load resistors raise RL unseen.
     - Each res_high_po unit carries about 221 ohm of head, so four segments
       read 3.47 kOhm against 2.64 kOhm.
     - moderate
     - Each side is drawn as two units of 4.645 um, whose series sum with
       the heads equals the first cut's 10.5 um unit. The schematic lists the
       two units.
     - The load bench prints RL at 1 MHz at every corner, extracted against
       schematic in ``recorded_runs.rst``.
   * - 17
     - Low-range power has almost no margin under mismatch.
     - tt, low range, 30 fixed seeds: 189 to 219 uW with the follower sinks
       at 20 uA in both ranges.
     - moderate
     - Half of each follower sink is switched off at its gate in the low
       range, which saves 24 uW.
     - ``make mismatch`` (30 seeds at tt, both ranges, low-range power held
       to 210 uW), recorded.
   * - 18
     - The first rf_pair block row could not see the layout.
     - A gate voltage at 130 uA is a DC figure, which a capacitance-only
       extraction never changes.
     - moderate
     - The row bounds the drain capacitance at 403 MHz instead.
     - Row drain_capacitance in ``signoff/rf_pair.toml``.
   * - 19
     - The p-well to deep n-well capacitance would be counted twice after
       drawing.
     - The extraction holds the area term, about 35 fF on each gate, and the
       diode carried all 117 fF.
     - moderate
     - The diodes in ``circuits/rf_gate_loads.spice`` carry only what the
       extraction leaves out, from the drawn wells (79.9 fF on RFP and
       70.3 fF on RFN at 0.75 V).
     - Read in ``circuits/rf_gate_loads.spice`` against the drawn wells' areas and
       edges.
   * - 20
     - The model's gain agreed with the transistors by construction.
     - Every corner. eta times gm was read from a transient of rf_pair and
       quad with the real LO, as the IF current over the RF at the pins, so
       the model restated the transistors' own conversion current and could
       not fail on commutation, drain loss or extraction.
     - serious
     - The gain is composed from block figures alone:
       ``(2/pi) |y21(f_RF)| |Y_s/(Y_s + j w C_d)| eps |Z_L || 1/Y_q| A_f``.
       The joint run stays as a printed diagnostic that no figure uses. eps
       is taken at the RF from the quad's own run, because the block row's
       DC efficiency left the low range 1.07 dB out.
     - Rows model_gain_high and model_gain_low at every corner in both
       ranges. ``tests/test_model.py`` composes the gain from known factors.
       The model bench's log prints every factor and the diagnostic.
   * - 21
     - The noise estimate referred the source through the pins at the IF.
     - tt and slow_hot, high range. The bench ran .noise at 10 MHz, where the
       pins pass 0.99 of the source, and counted the pair's flicker noise at
       the IF.
     - serious
     - The input side (source and pair) is taken at 403 MHz with the pair's
       drains held at the mean quad-source level of an LO-running run, the
       output side at 10 MHz, and the pair's flicker noise at the IF is not
       counted. Still an estimate with the quad held, labelled so.
     - Row nf_dsb_high at every corner (10.24 dB at worst, against 10.41 dB
       before). ``tests/test_noise.py`` (an amplifier behind a known divider
       at both frequencies, a missing frequency). Old and new figures side
       by side in ``recorded_runs.rst``, with the reason the hand estimate's
       rise did not appear.
   * - 22
     - The DTMOS junction's worst corner is slow and hot, where no locked row
       reads it.
     - slow_hot, high range, -30 dBm: body current 1.745%, Vbs 0.483 V,
       against 0.86% at fast_hot.
     - serious
     - A project row holds the body current at every corner in both ranges,
       at most 2%. The design's aim of 1% was not reached: three attempts at
       the pair's geometry gave 1.25% at best, each needing rf_pair redrawn,
       and the aim stays in ``signoff/pending``.
     - Row dtmos_body_current_corners in ``signoff/mixer.toml`` (1.74% at
       slow_hot). The attempts are recorded in ``recorded_runs.rst``.
   * - 23
     - The bias loop's margin is thin when the RF pins are not held at AC
       ground.
     - slow_cold, high range: 48.6 degrees with the pins open, 48.8 degrees
       with 2 pF from 50 ohm.
     - moderate
     - A project row holds the margin with the pins open at every corner in
       both ranges. FEED's capacitor now sits behind a resistor whose zero
       cancels the second pole: 84.6 degrees at least with the pins open,
       74.8 with any network of ``make loop-networks``.
     - Row bias_loop_stable_open_pins in ``signoff/mixer.toml``.
       ``make loop-networks``, recorded.
   * - 24
     - lo_leak's figure rested on ngspice's default tolerance.
     - Tones of 0.001 to 0.21 mV rms, where a 0.1 mV two-tone product once
       read 4.8 dB high at the default reltol.
     - moderate
     - The worst sample was run at reltol 1e-3, 1e-4 and 1e-5. It moves by
       0.03%, so the default stands.
     - ``make lo-tolerance``, recorded.
   * - 25
     - Compression was recorded at tt only.
     - slow_cold, high range: a 1 dB point near -24.8 dBm against -22.1 dBm
       at tt.
     - moderate
     - Compression at every corner, the datasheet's input range from the
       worst. The model's 1 dB point takes the rectified mean current (g2).
     - ``make compression`` at the four corners, recorded beside the model.
   * - 26
     - Drawing if_buffer or replica drops their p-well junctions, and a
       macro whose LVS reference holds junction models or estimated wires
       fails LVS.
     - Magic extracts the p-well's area capacitance but no junction.
     - serious
     - Junction models and estimated wires live in levels that the benches
       add, never in a drawn cell's reference.
     - LVS of every drawn leaf: the follower junctions moved to
       ``circuits/if_pin_loads.spice`` and the gate junctions stay in
       ``circuits/rf_gate_loads.spice``, both added by the decks. The replica
       body fault is one slip in ``circuits/replica.spice`` and
       ``layout/replica.py``, built by ``make layout`` and caught by
       converts_tt. The macro's LVS reference is ``circuits/mixer.spice``
       with the leaves' files, with no capacitor in it, and matches (CI run,
       ``signoff/macro.toml``). The bias-net fault is one slip in
       ``circuits/mixer.spice`` and ``layout/mixer.py``, built by ``make
       layout`` and caught by model_gain_high. On a scratch copy the whole
       patch leaves the macro clean in DRC and LVS, and its layout half
       alone fails the macro's LVS (recorded runs, The macro).
   * - 27
     - y21 and the input-side noise would be read with the pair's drains at
       the loads' level.
     - At 0.84 to 1.1 V the pair carries 16 to 27% more current than in the
       mixer, so y21 reads 1.3 to 2.1 dB high.
     - serious
     - The noise bench holds the drains at the mean quad-source level of an
       LO-running run, and the model's RF run where the pair's DC current
       equals its mean current under that run's source ripple. The model
       bench flags a pair current more than 2% from half the whole mixer's.
     - Row model_pair_current (within 2%) at every corner in both ranges,
       -0.74% at worst now that the RF run holds the drains where the pair
       carries its mean current under the quad's source ripple (-2.11% at
       slow_cold at the mean level, once the estimated wires left). The
       noise bench refuses an input-side current more than 2% from its LO
       run's, and still holds the mean level (-1.27% at slow_cold in the
       high range, CI run).
   * - 28
     - A body-current row at every corner would fail a healthy design cold.
     - slow_cold: -0.007%, a residue of either sign, fails a lone maximum.
     - serious
     - The row holds at least -0.1% as well as at most 2%.
     - Row dtmos_body_current_corners at slow_cold.
   * - 29
     - Three planned block rows could not fail on anything drawn.
     - A capacitance-only extraction changes no DC figure.
     - serious
     - Rows that the drawing moves, each run once on the schematic and once
       extracted.
     - Rows feed_capacitance (bias), replica_junction_match (replica) and
       input_capacitance (if_buffer), each run once on the schematic and once
       extracted at tt (recorded runs, Drawn blocks): bias and if_buffer move
       by 5% and 12%. The replica's row is covered by finding 39.
   * - 30
     - The replica drawn like the pair's units would double its source
       junction, unseen by LVS.
     - The pair's units end in sources, and netgen drops junction areas.
     - serious
     - The replica is drawn drain-source-drain around one inner source strip.
     - Row replica_junction_match; the source-drain-source variant fails it
       at 1.79 to 1.80. ``make bias-track`` with 18 and 21 units (recorded
       runs, Pair current against the replica).
   * - 31
     - The noise, loop and junction benches cannot run on a flat macro.
     - They reach the quad gates, GATEFEED and the gate feeds inside it.
     - moderate
     - signoff/mixer.toml keeps the extracted leaves, and the macro's own row
       judges the wires between blocks.
     - signoff/mixer.toml lists all seven leaves with their layouts, so
       the noise, loop and dtmos benches run on extracted leaves. The
       estimated wires left mixer_core, the two benches that join the blocks
       and rf_gate_loads. Rows macro_gain_high and macro_gain_low in
       ``signoff/macro.toml`` run the conversion on the whole macro's flat
       extraction at every corner, and the gain on the macro against the
       leaves is recorded (recorded runs, The macro).
   * - 32
     - The output-side noise referred through the 10 MHz static gain is
       underweighted.
     - The static gain passes none of the 403 MHz drain loss, so it overstates
       the signal path by about 1 dB.
     - moderate
     - The output side is referred through
       ``|y21(f_RF)| |Y_s/(Y_s + j w C_d)| |Z_L || 1/Y_q| A_f``.
     - Row nf_dsb_high. ``tests/test_noise.py`` (the divider case and its
       slips). The model's estimate refers the output side through the
       drain division times eps, the switching quad's counterpart of the
       held quad's division (recorded runs, The Python model).
   * - 33
     - CI time with every block drawn is near the aim.
     - About 100 core-minutes by hand once the macro is drawn.
     - moderate
     - A timed clean-clone run decides.
     - The clean-clone time of each CI run is in the README, now with the
       macro drawn and its rows run.
   * - 34
     - The bias row would read FEED's capacitance where the loop's zero
       biases it.
     - At 1 MHz the 5.3 kOhm zero resistor in series with the 13 pF reads
       10.2 to 10.9 pF, under the 11 pF floor.
     - serious
     - FEED's capacitance is read at 100 kHz.
     - Row feed_capacitance at every corner in both ranges, 12.16 to
       15.61 pF extracted; schematic against extraction at tt in the recorded
       runs (Drawn blocks).
   * - 35
     - The replica's junction is about 1/20.8 of a pair device's, not 1/18.
     - The kit counts source edges away from the gate, which only the pair's
       outer strips have. The 18-unit chain leaves the pair's gate 2.8 mV
       low at slow_hot.
     - serious
     - The row reads N times the replica's junction current over a pair
       device's. The chain has 21 units.
     - Row replica_junction_match (1.004 at the hot corners with 21 units,
       0.92 with 18). ``make bias-track`` with both chains, recorded.
   * - 36
     - The noise bench repeated mixer_core's estimated wire loads.
     - When those loads leave mixer_core, NF would be judged on another
       circuit than the gain.
     - moderate
     - The noise bench's loads follow mixer_core's.
     - ``tests/test_decks.py`` compares the blocks and joins of
       ``benches/noise.sp`` and ``benches/bias_track.sp`` with mixer_core's,
       and fails if a capacitor comes back into mixer_core or onto its nets
       in either bench, now that the estimated loads have left all three.
   * - 37
     - The model's whole-gain agreement in the high range is two errors of
       opposite sign.
     - The pair and quad product reads 0.20 to 0.41 dB under the joint run
       in the high range, the IF side 0.23 to 0.35 dB over the chain run.
     - moderate
     - Each interface becomes a project row within 0.25 dB, with ε from the
       current measured into the quad.
     - Rows model_pair_quad (-0.028 to +0.102 dB) and model_if_side
       (-0.123 to +0.067 dB) at every corner in both ranges, and
       model_commutation_bound (0.87 to 0.94); the pytest case
       ``test_entering_readings_of_a_known_time_varying_division``; recorded
       runs (The Python model) for the runs that decided both interfaces.
   * - 38
     - The bias row would read the replica loop's transconductance, not
       FEED's capacitance.
     - With the loop closed, the lag of about 74 uS of loop gm takes some
       2.7 pF off Im(Y)/omega at 100 kHz.
     - serious
     - The bench breaks the loop at GATEFEED for AC only, with a bench
       inductor and capacitor, and refuses a lossy reading. The plan's guard
       at a tenth of omega C failed the correct drawing (0.18 at tt, high
       range), so the guard sits at half of omega C (design failures, Bias
       row's loss guard).
     - Row feed_capacitance. A closed loop, made in a scratch copy, reads
       3.6 to 22.4 of omega C and prints no capacitance (recorded runs,
       Drawn blocks).
   * - 39
     - The replica row's blindness test would call a working row blind.
     - Its schematic carries the drawn strips' areas and its figure is DC,
       so extraction and schematic agree to four digits (1.00623 against
       1.00639 at tt).
     - moderate
     - Sensitivity is shown by the source-drain-source variant on a scratch
       copy.
     - That run, recorded: 1.785 at fast_hot and 1.802 at slow_hot, which
       fails the row.
   * - 40
     - The macro's row would read the high range only.
     - The same capacitance at the quad sources costs the low range about
       2.7 times the dB, and gain_low runs on leaves without any wire
       between blocks.
     - moderate
     - The macro's rows read both ranges: at least 6 dB high and at least
       -2 dB low at every corner.
     - Rows macro_gain_high and macro_gain_low in ``signoff/macro.toml``.
       The drawn jog from the pair's drains to the quad adds 1.8 fF a side
       (``make wire-loads``).
