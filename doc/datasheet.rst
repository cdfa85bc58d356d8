Return-link mixer datasheet
===========================

The return-link mixer is a down-conversion Gilbert mixer, hard IP on SKY130
for the 402 to 405 MHz MICS receiver of an implant chip. It converts a
403 MHz carrier to a 10 MHz IF with a 393 MHz LO and runs from 1.14 to
1.26 V between 0 and 70 C. Its RF transconductor is a dynamic-threshold
(DTMOS) nfet_01v8 pair, each device in a p-well isolated by a deep n-well
on VDD, with its body tied to its gate. An nfet_01v8 quad, AC-coupled to the
LO, commutates the pair's current into res_high_po loads shunted by MIM
capacitors, and nfet_01v8_lvt source followers drive the IF off the block.
RANGE selects a high bias range for the link and a low range for listening.

Every figure below names the run that made it and which netlist it was
simulated on. "Macro" means the flat C-only Magic extraction of the whole
macro, every wire between blocks included. "Extracted leaves" means the
seven leaves extracted (C only, Magic) and joined by the schematic top
level, with no wire between blocks. "Extracted core" means rf_pair, quad and
load extracted and bias, replica, if_buffer and lo_coupling simulated as
schematics with junction areas and estimated wire loads, as in the
make-target runs made before those four were drawn. "CI run" is ``.ci/run``
of 2026-12-25 on a clean clone with the macro drawn, which runs ``signoff
run`` on every configuration in ``signoff/``. The other runs are the make
targets named beside each figure, recorded in ``doc/recorded_runs.rst``.

Pins
----

Positions are from the macro's lower left corner, on the edge named. The
subcircuit ``mixer``, the LEF abstract and the symbol list the pins in the
order of this table.

.. list-table::
   :header-rows: 1

   * - Pin
     - Edge, layer, position (um)
     - Direction
     - Function, level and load
   * - RFP, RFN
     - bottom, met2, x 72.0 and 10.0
     - input
     - RF, differential. Biased inside at 0.40 to 0.50 V through 20 kOhm
       feeds, so couple the source in with a capacitor (the benches use
       1 nF per side from 100 ohm)
   * - LOP, LON
     - top, met2, x 54.1 and 27.9
     - input
     - LO, differential, AC-coupled inside through 1 pF. 0 dBm available
       from 50 ohm per side, terminated off the block
   * - IFP, IFN
     - bottom, met2, x 54.6 and 27.4
     - output
     - IF, differential, from source followers. DC 0.214 to 0.746 V at
       tt, slow_cold and fast_hot in both ranges with the LO running
       (``make power-up``). Rated load per side 1 pF, and 20 kOhm through a
       coupling capacitor
   * - IREF
     - right, met2, y 161.2
     - input
     - Bias reference, 10 uA sunk into a diode-connected nfet_01v8
   * - RANGE
     - right, met2, y 160.4
     - input
     - CMOS level. 1 selects the high range, 0 the low range
   * - VDD
     - left and right, met4, y 87 to 97, on a ring along every edge
     - supply
     - 1.14 to 1.26 V. Also ties the deep n-wells of the DTMOS devices, the
       replica and the followers
   * - VSS
     - left and right, met3, y 107 to 111, from a ring inside the VDD ring
     - supply
     - Ground and substrate
   * - VSSRF
     - bottom, met5, x 41.0
     - return
     - Sources of the DTMOS pair. Tie it to VSS next to the block

The RF enters and the IF leaves at the bottom edge, and the LO enters at the
top, so the LO never runs beside the RF gates or the IF outputs inside the
macro. You should keep them apart outside it as well.

Abstract and symbol
~~~~~~~~~~~~~~~~~~~

``layout/mixer.lef`` is the macro's LEF abstract, written from the GDS by
``layout/lef.py`` (``make layout`` writes it to ``build/lef/``, ``make lef``
copies it). It is CLASS BLOCK, 185.000 by 177.000 um with its origin at the
lower left corner, and gives each pin the shapes of the table above. All
other metal, li1 to met5, is under obstruction, shape for shape, so your router
can pass over the macro only where the drawing leaves room. signoff's LEF
check holds each pin to its own net's metal and every piece of metal to a
pin or an obstruction, and its rebuilt check holds the committed abstract
to the one just built (CI run: both pass).

``xschem/mixer.sym`` is the macro's xschem symbol, a primitive whose pins
netlist in the subcircuit's order. ``xschem/mixer_tb.sch`` is a testbench
with the sources and loads of the conversion bench, and ``make
symbol-testbench`` netlists it to ``build/xschem/mixer_tb.spice``. On the
macro's flat extraction it converts at 13.39 dB at tt in the high range
(CI run, row symbol_testbench_converts), the same figure as the conversion
bench there. A pytest case holds the symbol's pins to the subcircuit's and
to the LEF's, in order and direction.

RANGE is a static level into a transistor-level inverter inside the bias
block. The IP holds no clocked logic, so it has no logic bench, no reset
test and no digital flow (OpenROAD). The bias has one operating point and
no start-up circuit.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply
     - 1.14 to 1.26 V
   * - Temperature
     - 0 to 70 C
   * - RF source
     - 200 ohm differential, AC-coupled, 402 to 405 MHz
   * - LO
     - 393 MHz, 0 dBm available from 50 ohm per side (0.32 V peak per side
       at the terminated pin)
   * - IF load
     - 1 pF per side, and 20 kOhm per side through a coupling capacitor
   * - IREF
     - 10 uA
   * - Corners simulated
     - tt (1.2 V, 27 C), slow_cold (ss, 1.14 V, 0 C, res and cap high),
       slow_hot (ss, 1.14 V, 70 C, res and cap low), fast_hot (ff, 1.26 V,
       70 C, res and cap low)

Performance
-----------

The tables give the lowest, typical (tt) and highest figure over the four
corners. The specification's limit stands beside each figure that a row
bounds.

.. list-table:: High range (RANGE = 1)
   :header-rows: 1

   * - Figure
     - Min
     - Typ
     - Max
     - Limit
     - Source
   * - Conversion gain, 403 MHz to 10 MHz (dB)
     - 10.86 (slow_hot)
     - 13.41
     - 14.50 (slow_cold)
     - at least 6
     - CI run, extracted leaves, conversion
   * - Conversion gain on the whole macro (dB)
     - 10.84 (slow_hot)
     - 13.39
     - 14.48 (slow_cold)
     - at least 6
     - CI run, macro, conversion
   * - Supply power, LO drive excluded (uW)
     - 363.0 (slow_hot)
     - 417.4
     - 451.2 (fast_hot)
     - at most 700 at tt
     - CI run (tt, extracted leaves), ``make temperature`` (corners,
       extracted core)
   * - DSB noise figure estimate, 10 MHz (dB)
     - 7.42 (slow_cold)
     - 8.08
     - 9.81 (slow_hot)
     - at most 13
     - CI run, extracted leaves, noise (an estimate, see Noise)
   * - LO tone at the IF, 393 MHz, worst of 30 mismatch samples at tt (mV rms)
     -
     - 0.090 (rms of the samples)
     - 0.226
     - at most 2
     - CI run, extracted leaves, lo_leak
   * - IIP3, tones at 403.0 and 403.2 MHz (dBm per tone)
     - -14.0 (slow_cold)
     - -13.5
     - -12.3 (slow_hot)
     - at least -18 (stretch)
     - CI run, model. Transistors: -12.2 at tt, -12.0 at slow_hot
       (``make two-tone``)
   * - Input 1 dB compression (dBm)
     - -24.9 (slow_cold)
     - -22.0
     - -19.2 (slow_hot)
     -
     - ``make compression``, extracted core
   * - IF response, gain at 30 MHz against 1 MHz (dB)
     -
     - -2.33
     -
     -
     - ``make if-response``, extracted core
   * - Gain against LO drive, -6 / +6 dBm against 0 dBm (dB)
     -
     - -0.95 / -0.44
     -
     -
     - ``make lo-drive``, extracted core

.. list-table:: Low range (RANGE = 0)
   :header-rows: 1

   * - Figure
     - Min
     - Typ
     - Max
     - Limit
     - Source
   * - Conversion gain, 403 MHz to 10 MHz (dB)
     - 2.90 (slow_hot)
     - 5.25
     - 6.49 (slow_cold)
     - at least -2
     - CI run, extracted leaves, conversion
   * - Conversion gain on the whole macro (dB)
     - 2.88 (slow_hot)
     - 5.23
     - 6.47 (slow_cold)
     - at least -2
     - CI run, macro, conversion
   * - Supply power, LO drive excluded (uW)
     - 159.0 (slow_cold)
     - 180.8
     - 195.9 (fast_hot)
     - at most 220 at tt
     - CI run (tt, extracted leaves), ``make temperature`` (corners,
       extracted core)
   * - DSB noise figure estimate, 10 MHz (dB)
     - 12.14 (slow_cold)
     - 13.31
     - 16.08 (slow_hot)
     -
     - ``make noise-low``, extracted leaves (an estimate, see Noise)
   * - LO tone at the IF, 393 MHz, worst of 30 mismatch samples at tt (mV rms)
     -
     - 0.025 (rms of the samples)
     - 0.060
     - at most 2
     - CI run, extracted leaves, lo_leak
   * - IIP3, tones at 403.0 and 403.2 MHz (dBm per tone)
     - -15.0 (slow_cold)
     - -14.4
     - -13.2 (slow_hot)
     -
     - ``make model-corners``, model. No transistor two-tone run in this
       range
   * - Input 1 dB compression (dBm)
     - -21.2 (slow_cold)
     - -19.9
     - -17.5 (slow_hot)
     -
     - ``make compression``, extracted core
   * - IF response, gain at 30 MHz against 1 MHz (dB)
     -
     - -3.71
     -
     -
     - ``make if-response``, extracted core. 3 dB point near 26 MHz
   * - Gain against LO drive, -6 / +6 dBm against 0 dBm (dB)
     -
     - -0.83 / +0.42
     -
     -
     - ``make lo-drive``, extracted core

With tt devices at 1.2 V the gain falls from 13.88 dB at 0 C to 11.72 dB at
70 C in the high range, and from 5.72 to 3.91 dB in the low range
(``make temperature``). Over the MICS band's IFs (9 to 12 MHz) the gain moves
by a few tenths of a dB.

.. image:: plots/gain_corners.png
   :alt: Conversion gain at the corners and over temperature, transistors and model

.. image:: plots/lo_drive.png
   :alt: Conversion gain against LO drive

.. image:: plots/if_response.png
   :alt: Conversion gain against IF frequency

Linearity
---------

The model gives the IIP3 from the pair's Taylor coefficients,
``2 sqrt(4/3 |g1/g3|)`` of differential amplitude at the pins, referred to available power
from 200 ohm through the pins' impedance. It is -13.5 dBm at tt and at worst
-14.1 dBm (slow_cold) in the high range, over the stretch bar of -18 dBm. The
transistors' two-tone run gives -12.2 dBm at tt and -12.0 dBm at slow_hot
where the IM3 slope is 3, and -13.4 dBm at tt from the lowest level.

The transistors compress by 1 dB at -24.9 dBm at slow_cold in the high
range, the worst corner, and at -22.0 dBm (high) and -19.9 dBm (low) at tt
(``make compression``, four corners in both ranges). Past the knee the gain
collapses and the supply current rises with the tone, because the pair's
rectified current raises its mean current while the feeds hold the gates.
Keep the RF input at or under -30 dBm for linear operation: at slow_cold the
gain there is 0.11 dB under its small-signal value, and at -27.5 dBm already
0.29 dB.

.. image:: plots/two_tone.png
   :alt: Two-tone fundamental and IM3 against input power

.. image:: plots/compression.png
   :alt: Conversion gain against RF input power

Noise
-----

ngspice has no periodic noise analysis, so the noise figure is an estimate
from .noise runs with the quad held in each switching state, against a
200 ohm source at 290 K. The source's and the pair's noise are taken at
403 MHz, where the signal enters, with the pair's drains held at their mean
level with the LO running. The loads', followers' and quad's noise is taken
at 10 MHz and referred to the pins through the path that the signal takes
from 403 MHz, which passes 0.9 to 1.0 dB less than the 10 MHz static gain.
The mean static noise factor of the two states is multiplied by pi^2/8, the
factor between a static amplifier and an ideal commutating mixer with both
sidebands counted. The estimate misses the quad's noise during the LO
transitions, and it leaves out the pair's flicker noise at the IF, which the
commutation moves away. In the high range the pair gives 48 to 57% of the
noise referred to the pins, the followers and their sinks 15 to 31%, the
source 12 to 22% and the loads 7 to 9% (``make noise-shares``).

The low range is where a listening receiver spends its time, and its noise
figure is higher. The specification bounds only the high range. The table
gives the noise bench's estimate at every corner in both ranges with the
model's estimate beside it (high range from the CI run, low range from
``make noise-low``, model from the CI run, all on the extracted
leaves).

.. list-table:: DSB noise figure estimate (dB), noise bench / model
   :header-rows: 1

   * - Range
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - High
     - 8.08 / 8.25
     - 7.42 / 7.55
     - 9.81 / 10.15
     - 9.24 / 9.50
   * - Low
     - 13.31 / 13.90
     - 12.14 / 12.60
     - 16.08 / 16.65
     - 15.32 / 16.08

The worst case is slow_hot in the low range, 16.08 dB, where the followers
and their sinks give 68% of the noise referred to the pins, the pair 18%,
the loads 11% and the source 3%. The low range runs the pair at about 55 uA
a device instead of 140 uA and the followers on half their sink current, so
the followers' noise weighs against far less gain. The model reads 0.13 to
0.34 dB over the bench in the high range and 0.46 to 0.76 dB over it in the
low range.

.. image:: plots/noise_shares.png
   :alt: Output noise contributors at each corner, high range

Mismatch
--------

Thirty fixed mismatch seeds at tt (``make mismatch``, extracted core) give:

.. list-table::
   :header-rows: 1

   * - Figure
     - High range
     - Low range
   * - Conversion gain (dB)
     - 12.48 to 14.16
     - 4.47 to 5.98
   * - Supply power (uW)
     - 383.9 to 457.5
     - 168.2 to 198.7
   * - LO tone at the IF, untrimmed (mV rms), CI run, extracted leaves
     - 0.226 worst
     - 0.060 worst

The spread comes mostly from the pair current, which follows the replica's
small area. The LO tone comes mostly from the pair's threshold mismatch. There
is no trim.

Model
-----

``model/mixer_model.py`` is a Python model of gain, noise, compression and
LO feedthrough. ``model/bench.py`` fits it at each corner and range from
separate block simulations and then runs the whole mixer's conversion on the
extracted leaves. CI runs it at every corner in both ranges. The conversion
gain is::

    G = (2/pi) |y21| |Y_s / (Y_s + j w C_d)| eps |Z_L || 1/Y_q| A_f

from the RF pins to the IF pins. y21 is the pair's transadmittance at
403 MHz, from an .ac of rf_pair biased by bias and replica with its drains
held where it carries, at DC, its mean current under the quad's source
ripple. The quad is run with the LO through lo_coupling, its drains held and
the idle pair on its sources, and bench ammeters between them read the
currents that enter it. The drain division is the share of the pair's
403 MHz current at the pins' voltage that enters the quad, and eps is the
10 MHz current leaving the quad over 2/pi times that 403 MHz current. The
quad's time-varying source admittance also draws a 383 MHz current, 9 to 13%
of the 403 MHz one in the high range and 27 to 33% in the low range, which
folds to the IF as well, so eps exceeds 1. The pair's own 383 MHz current
under the ripple comes from a run of the pair with the ripple on its drains
and the RF on its gates, and is drawn beside the quad. Y_q is the quad's
mean output admittance at the IF, Z_L the load at the IF and A_f the
followers' gain at the IF with the loads and followers fed the held quad's
drain currents, whose 2 LO ripple the followers mix with the IF's images.

Each interface is also judged on its own, so that the whole gain cannot
agree on two errors of opposite sign. Rows of the project hold the pair and
quad product, ``|y21| |Y_s / (Y_s + j w C_d)| eps``, within 0.25 dB of eta
times gm from a run of rf_pair and quad together, and the IF side,
``|Z_L || 1/Y_q| A_f``, within 0.25 dB of a run of quad, loads and
followers, at every corner in both ranges. Neither run enters the model's
figures. A third row holds the IF current under 2/pi times the sum of the
403 and 383 MHz currents entering the quad, the most that a switching
function bounded by +-1 can pass of those two tones.

.. list-table:: The model's factors, before / after the currents entering the quad were read (CI runs, extracted leaves)
   :header-rows: 1

   * - Corner, range
     - abs(y21) (mS)
     - Drain division
     - eps
     - abs(Z_L || 1/Y_q) (ohm)
     - A_f
     - Model (dB)
     - Transistors (dB)
   * - tt, high
     - 3.973 / 3.966
     - 0.931 / 0.905
     - 0.957 / 1.036
     - 2437 / 2395
     - 0.841 / 0.833
     - 13.29 / 13.49
     - 13.41
   * - slow_cold, high
     - 4.065 / 4.055
     - 0.915 / 0.889
     - 0.971 / 1.049
     - 2698 / 2650
     - 0.848 / 0.841
     - 14.41 / 14.60
     - 14.50
   * - slow_hot, high
     - 3.456 / 3.450
     - 0.906 / 0.880
     - 0.963 / 1.026
     - 2182 / 2161
     - 0.832 / 0.822
     - 10.85 / 10.94
     - 10.86
   * - fast_hot, high
     - 3.751 / 3.747
     - 0.943 / 0.916
     - 0.949 / 1.021
     - 2151 / 2115
     - 0.826 / 0.818
     - 11.59 / 11.72
     - 11.65
   * - tt, low
     - 1.846 / 1.846
     - 0.767 / 0.740
     - 1.127 / 1.134
     - 2481 / 2474
     - 0.760 / 0.755
     - 5.65 / 5.31
     - 5.25
   * - slow_cold, low
     - 1.905 / 1.905
     - 0.742 / 0.713
     - 1.164 / 1.166
     - 2744 / 2738
     - 0.775 / 0.771
     - 6.95 / 6.56
     - 6.49
   * - slow_hot, low
     - 1.691 / 1.689
     - 0.726 / 0.700
     - 1.151 / 1.150
     - 2206 / 2204
     - 0.741 / 0.735
     - 3.34 / 2.94
     - 2.90
   * - fast_hot, low
     - 1.716 / 1.712
     - 0.784 / 0.760
     - 1.094 / 1.103
     - 2203 / 2195
     - 0.736 / 0.731
     - 3.64 / 3.32
     - 3.28

The "before" figures are the CI run's of the commit before the change, and
they took the division from the mean admittance, eps against the current
that division gave, the quad with a lumped pair load and A_f from an .ac.
The model now lies 0.073 to 0.099 dB from the transistors in the high range
and 0.042 to 0.068 dB in the low range, against 0.011 to 0.118 and 0.36 to
0.46 dB before, all inside the specification's 1 dB. The pair and quad
product reads -0.028 to +0.102 dB from the joint run and the IF side -0.123
to +0.067 dB from the chain, against -0.33 to +0.30 and +0.24 to +0.35 dB
before, and the IF current reads 0.87 to 0.94 of what a switching function
could pass. Every factor and the runs that decided them are in
``doc/recorded_runs.rst`` (The Python model). The model's 1 dB point takes
the rectified mean current as well as the pair's cubic. It lies 0.18 dB
under the transistors' at slow_cold in the high range and 1.1 to 2.3 dB over
it elsewhere, and in the low range it reads expansion, so the compression
figures above are the transistors'.

DTMOS junction
--------------

Each DTMOS device's body-source junction is the base of a vertical NPN into
the deep n-well, which the kit's models omit. The design bounds it through
the body current and the body-source voltage with a -30 dBm tone. The
specification bounds both at fast, 1.26 V and 70 C. The body current is
held to the same 2% at every corner, because slow devices need the most
gate for the same current and the gate forward-biases the junction:

.. list-table:: -30 dBm at 403 MHz, worse device, CI run, extracted leaves
   :header-rows: 1

   * - Corner
     - Body current, high / low range (% of drain current)
     - Body-source peak, high / low range (V)
   * - fast_hot
     - 0.87 / 0.79 (at most 2)
     - 0.465 / 0.422 (at most 0.5)
   * - slow_hot
     - 1.77 / 1.60 (at most 2)
     - 0.487 / 0.446
   * - tt
     - 0.10 / 0.08 (at most 2)
     - 0.499 / 0.462
   * - slow_cold
     - 0.0001 / -0.005 (at most 2, at least -0.1)
     - 0.525 / 0.490

slow_hot draws the most, 1.77% in the high range, over the design's aim of
1% though under the limit. Three attempts at the pair's geometry (in
``doc/recorded_runs.rst``) reached 1.25% at best, each at the cost of
redrawing rf_pair. At slow_cold the junction is cold and its current a
residue of either sign, while the body-source peak reaches 0.525 V. At the
crossing ss, 1.14 V, 0 C with the passives low, the high range reaches
0.526 V of body-source peak, but the junction is cold there and its mean
current reads nil (-0.001%) (``signoff sim sweeps/crossings.toml dtmos``,
extracted leaves). An RF input of -10 dBm at fast_hot draws
far more (``make overdrive``, see Overdrive and power-up). These two cases lie
outside the specification's bound and are written down, not limited.

Bias loop
---------

A replica of one sixteenth of a pair device, in a loop through the bias
block's FEED node (13 pF behind about 5.3 kOhm) and a native follower, sets
the pair's gate. The resistor's zero near 2.3 MHz cancels the loop's second
pole, which moves with the network on the RF pins. The phase margin is 92.3
to 98.3 degrees with the RF pins on the benches' 1 nF from 100 ohm (CI run,
extracted leaves, row bias_loop_stable, at least 45), 81.1 to 98.5 degrees
with the pins open (CI run, row bias_loop_stable_open_pins, at least 45),
and at least 74.8 degrees with 2 pF or 10 pF from 50 ohm (``make
loop-networks``, extracted core), at every corner in both ranges. Any RF coupling network of these kinds keeps the
margin.

Overdrive and power-up
----------------------

A -10 dBm RF tone at fast_hot, 20 dB over the DTMOS rows' level, forward
biases the junction well past the -30 dBm bounds. Its body current reaches
3.99% of the drain current in the high range (2.02% in the low range) in the
first microsecond and 1.68% (1.31%) after 10 us, with a body-source peak of
0.60 V (0.57 V). The gates' mean falls by 54 mV (32 mV) and the IF common
mode by 244 mV (190 mV) while the tone lasts. When it stops, the gates
return within 1 mV in 52 us (58 us) and the IF outputs in 84 us (77 us),
after an excursion of up to 203 mV (47 mV) over their final value, which
takes the low range's IF common mode briefly to 0.79 V. The gain at -40 dBm
afterwards equals the gain before within 0.002 dB (``make overdrive``,
extracted core). Keep the RF input at or under -30 dBm where the junction
bounds must hold.

From a supply ramp of 1 us, the bias comes up to the operating point that a
plain .op gives, in both ranges at tt, slow_cold and fast_hot, and latches
nowhere. Every node is within 1 mV (the pair current within 1%) of its final
value after 212 us at the latest (``make power-up``, extracted core).
A change of RANGE settles with a time constant of 16 to 24 us, set by the
20 kOhm gate feeds and the 1 nF coupling capacitors of the benches
(``make range-toggle``).

Area
----

Area is reported and binds nothing. The macro measures 185.00 by 177.00 um,
32,745 um2 (CI run, figure mixer.area_um2).

.. image:: layout_macro.png
   :alt: The mixer macro, with the column of lo_coupling, quad, rf_pair, load and if_buffer on the left, the replica beside rf_pair and bias on its side at the right

The drawn leaves measure:

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Area (um2)
   * - rf_pair
     - 52.43 x 16.48
     - 864
   * - replica
     - 41.86 x 22.36
     - 936
   * - quad
     - 6.67 x 13.87
     - 93
   * - lo_coupling
     - 62.11 x 30.46
     - 1892
   * - load
     - 54.21 x 39.81
     - 2158
   * - if_buffer
     - 24.80 x 23.27
     - 577
   * - bias
     - 132.00 x 88.57
     - 11691

The leaves add up to about 18,200 um2, 56% of the macro. The rest is the
supply rings, the channel under rf_pair that carries the RF runs and the
gate feeds, the bias routes beside the replica, and the room that the
column's widest blocks (lo_coupling and the load) leave beside the narrow
ones.

.. image:: layout_leaves.png
   :alt: Drawn leaves, left to right rf_pair, replica, quad, lo_coupling, load, if_buffer and bias

What is not checked
-------------------

- The noise figure is an estimate. ngspice has no periodic noise analysis,
  and the estimate misses the quad's noise during the LO transitions. No
  row bounds the low range, whose estimate reaches 16.08 dB at slow_hot.
- The plots were drawn from sweeps made before every leaf was drawn, and
  were not redrawn since. Their model points come from that day's
  ``make model-corners`` and lie 0.4 to 0.8 dB under the model's gain now in
  the high range and 0.02 to 0.27 dB over it in the low range. The tables
  give the current figures.
- The macro and its leaves are extracted with capacitance only (no
  resistance, no inductance). The wires between blocks are judged by the
  macro's own rows, conversion gain at every corner in both ranges. The
  noise, LO tone, DTMOS junction, loop and model rows run on the extracted
  leaves without those wires, because their benches reach nets inside the
  macro (see the recorded runs, The macro, for what the wires cost in gain).
- Density and antenna rules are not run on the macro.
- The parasitic vertical NPN of each DTMOS device is not in the kit's models.
  It is bounded through the body current and the body-source voltage only.
- The pair runs 4.9 to 7.3% over 16 replicas with the LO running, against
  the 3% that the design review set for tracking (``make bias-track``). With
  the LO at 1 mV it read -1.1% at tt, in a run made before the estimated
  wires left. Every gain row holds with these currents.
- At the crossing ss, 1.14 V, 0 C with the passives low, the body-source peak
  reaches 0.526 V with a -30 dBm tone. The specification bounds it at fast,
  1.26 V, 70 C, and the junction draws no current there.
- The two-tone run covers the high range at tt and slow_hot only. At tt the
  two third-order products differ by up to 2 dB at low levels, a cause that
  was not isolated.
- The gain's fall at +6 dBm of LO drive in the high range, and the gain
  collapse with supply current rise above -17.5 dBm of RF, were not probed
  beyond the model's g2.
- The 1 dB compression point is the transistors'. The model's point, from
  the pair's cubic and the blocks' change under the rectified mean current,
  lies within 0.2 dB at slow_cold in the high range only, and reads
  expansion in the low range.
- The DTMOS body current at slow_hot (1.77%) is over the design's aim of
  1%, though under the 2% limit.
- Mismatch runs cover tt only, with 30 fixed seeds.
- There is no logic, so there is no logic bench, reset test or OpenROAD
  flow.
- No ESD, pad or package parasitics are included.
