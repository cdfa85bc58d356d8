Design review
=============

The plan was reviewed before any design work by reading it against the
specification and the kit's model cards, with hand calculation and no
simulation. Each finding below was fixed in the plan. The last column names
the row, pytest case or recorded run that covers it. Rows run in every
``signoff run``, and recorded runs are make targets whose results are in
``recorded_runs.rst``.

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
       lo_leak cold with cap low is not run yet and is listed in
       ``signoff/pending``.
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
     - ``circuits/mixer.spice`` carries the kit's p-well to deep n-well
       diode on each RF gate, sized to the drawn p-well (117 fF at 0.75 V of
       reverse bias).
     - Read in ``circuits/mixer.spice``. The conversion, dtmos, lo_leak and
       noise benches all include it.
