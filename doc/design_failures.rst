Design failures
===============

Each entry is a failure seen while the mixer was brought up and drawn, with
its cause and the fix now in the circuits, benches or layout. Figures come
from operating points, ``signoff sim`` runs and ``signoff run`` of the drawn
blocks, on the schematic unless an entry says extracted.

P-well diode loading the RF gates
---------------------------------

*Failed.* With the kit's p-well to deep n-well diode on each RF gate
(``area=300 perim=100``), the gates sat 70 to 100 mV under the feed node,
as if 90 kOhm went to ground, although the diode reported picoamperes.

*Cause.* ngspice divides the diode's series resistance by the area before the
scale factor is applied, so the internal resistance is a few picohms. The
matrix then carries a false conductance near 11 uS on the node. Removing the
series resistance in a scratch copy of the model cleared it.

*Fix.* The junction is given as an equal sidewall on a vanishing area
(``area=1e-6 perim=384``), which gives the same 117 fF at 0.75 V of reverse
bias and no false current.

Standard PMOS mirror starved
----------------------------

*Failed.* The first PMOS bank used pfet_01v8 at L 2 um. Its diode needed
1.11 V of gate at 0.6 uA, the NMOS leg fell into triode and the replica got
a fraction of its current.

*Cause.* The kit's pfet_01v8 threshold rises to about 1 V at long channel.

*Fix.* pfet_01v8_lvt units, W 8 um at L 2 um, which need 0.5 to 0.65 V.

Range switch in the drain path
------------------------------

*Failed.* A pfet switch between the switched bank and the feed node had only
0.5 V of gate drive, since its source sits at the DTMOS gate voltage. It
dropped 0.33 V in the first operating point and starved its bank.

*Fix.* The switch moved to the bank's gate: a transmission gate passes the
mirror's gate voltage in the high range and a pull-up turns the bank off in
the low range. No switch is in the current path.

IF followers out of headroom
----------------------------

*Failed.* The IF outputs sat at 0.15 V at tt (0.09 V at slow_cold), and the
sinks fell out of saturation at 18 uA.

*Cause.* The nfet_01v8_lvt follower at W 10 um, L 0.5 um needs 0.59 V of gate
with its body at VSS, and the loads were 3.73 kOhm instead of 3.3 kOhm.

*Fix.* Followers of W 80 um at L 0.15 um, each in its own p-well on deep
n-well with the body on the source, and sinks of W/L 40 in weak inversion.
The load resistors were shortened from 15 to 10.5 um (about 2.7 kOhm). A
wider follower with its body at VSS still left 0.165 V at slow_cold, because
the body effect alone cost some 25 mV there. Note that with the LO running
the outputs sit about 25 mV under their operating point, since the pair's
mean current rises with its drain swing, so the operating point alone is
not the figure to hold to the port range.

Replica starved by the pair's junction current
----------------------------------------------

*Failed.* At slow_hot the pair carried 85.5 uA per device instead of 130 uA
and the high-range gain fell to 8.5 dB. At fast_hot it was 109 uA.

*Cause.* Each pair gate draws 1 to 1.5 uA of body-source junction current when
hot. Both gate feeds hung on the replica's own drain node, so their current
came out of the 8.1 uA meant for the replica. The pair still tracked 16 times
the replica within 3%, but the replica itself was short by a third.

*Fix.* A native nfet_03v3_nvt follower now drives the gate feeds and the
replica's own 16-unit feed from the loop node. The junction currents come
through the follower, and its gate-source drop sits inside the loop. The
loop node's bypass grew to 13 pF to hold the phase margin with the follower
in the loop.

Replica drain below the pair's drains
-------------------------------------

*Failed.* With the replica's cascode at the quad's current density
(W 2 um), the pair read 3.2% over 16 replicas at fast_hot in the high range.

*Cause.* The cascode held the replica's drain where the pair's drains sit at
the LO zero crossing, but the pair's drains ride higher over the LO cycle,
and 50 mV of drain voltage moves the current by 2.3% at L 0.3 um.

*Fix.* The cascode is three times wider (W 6 um), which lifts the replica's
drain. The pair is now within 1% at fast_hot and slow_hot in the high range.
The misses that remain at tt and in the low range are listed in
``signoff/pending``.

LO bias source out of saturation
--------------------------------

*Failed.* With PMOS units of W/L 1 the LO bias branch delivered 1.3 uA
instead of 1.9 uA, and the quad sources fell to 0.19 V at tt.

*Cause.* The LO bias node sits near 1 V, leaving its PMOS source 0.2 to 0.3 V,
under that unit's saturation voltage.

*Fix.* Units of W/L 4, which stay in weak inversion and saturate from about
0.1 V.

Quad replica on the replica's drain, tried and reverted
-------------------------------------------------------

*Failed.* To make the replica's drain follow the pair's drains over the LO
cycle, the fixed cascode was replaced by 1/16 of one quad side driven from
the quad gates, with an nfet_01v8_lvt follower to lift the loop node. At
slow_hot the replica fell to 5.5 uA and the pair to 86 uA, and the pair
still read 5.4% over 16 replicas at tt.

*Cause.* The lvt follower put the loop node near 1 V, which left the PMOS
bank too little drain voltage at 1.14 V.

*Fix.* None yet. The fixed cascode, three times the quad's density, stays,
and the remaining tracking error at tt and in the low range is listed in
``signoff/pending``.

Quad end dummies counted as devices
-----------------------------------

*Failed.* LVS of the quad found six nfet_01v8 in the layout against four in
the schematic, with two extra source and drain terminals on SP and gates on
VSS.

*Cause.* The first end dummies shared the row's diffusion, so each became a
device from SP to SP with its gate on VSS, which netgen does not drop as a
shorted dummy.

*Fix.* The end dummies are poly stripes on field, 0.1 um from the diffusion
edge, tied to the guard ring on VSS.

Split load resistor against a one-unit schematic
------------------------------------------------

*Failed.* LVS of the load reported the merged resistor as L 9.29 um in the
layout against L 10.5 um in the schematic, on each side.

*Cause.* Each side is drawn as two units of 4.645 um, shorter than half of
10.5 um so that the extra head keeps RL. LVS compares the merged length.

*Fix.* ``circuits/load.spice`` lists the two units that are drawn. RL is
within 0.03% of the first cut's at every corner (schematic runs of the load
bench).

DTMOS pair separator taps
-------------------------

*Failed.* The first Magic DRC of rf_pair gave 16 licon spacing, 8 licon
width and 4 licon shape errors where the n-tap strips between the p-wells met
the n-tap ring, and 4 mcon enclosure errors on the VDD pads.

*Fix.* The strip contacts stop at the ring's inner edge, and the pad metal
extends 0.06 um past its contacts.

Drain metal along the whole DTMOS finger
----------------------------------------

*Failed.* With metal 1 over the full length of each drain strip, the
extraction put 43.7 fF between each drain and VSSRF.

*Fix.* Metal 1 covers the top three contacts of each drain strip, and local
interconnect carries the current along the finger. The coupling fell to
24.8 fF.

DTMOS drain capacitance bench with the gate behind 100 ohm
----------------------------------------------------------

*Failed.* The first drain capacitance bench returned each gate-body node to
ground through the RF source network (1 nF and 100 ohm), and read 337 fF at
tt extracted and 295 fF on the schematic, against the 300 fF bound and the
227 fF that the budget was set from.

*Cause.* Behind 100 ohm the gate-body node follows the drain through the
drain junction and Cgd, and the pair's gm turns that into drain current
that is no capacitance of the drain. The 227 fF figure holds the gate-body
node at AC ground.

*Fix.* The bench holds each gate-body node at AC ground with 1 nF, so it
reads the drain's own capacitance, the quantity that diverts the pair's
403 MHz current from the quad. The row's 300 fF bound is unchanged. The two
readings are given in ``recorded_runs.rst``.

Replica junction against the drawn pair
---------------------------------------

*Failed.* With rf_pair extracted, the pair ran 2.5% under 16 replicas at
fast_hot in the high range, with its gates 3.7 mV under the replica's.

*Cause.* The pair is drawn as two units of 16 fingers, so each device has
18 source strips where the schematic had given 17. The replica's one shared
strip is then 1/18 of a pair device's junction, and 16 feed units dropped
its gate less than each pair gate dropped through its own feed.

*Fix.* The replica's gate feed has 18 units, and the schematic's source
areas and edges are those drawn (52.2 um2 and 370.44 um), which the
extraction gives too. A residual offset of 2 to 3 mV remains when hot, put
down to the gate ripple that the quad's common sources couple into the pair
and not into the static replica.

Model load read at half its impedance
-------------------------------------

*Failed.* The first model fit read 8.1 dB at tt in the high range, 5.0 dB
under the transistors, and put RL at 1348 ohm.

*Cause.* The load bench drives the two sides with plus and minus half an
ampere, so the differential voltage is already one side's impedance. The
reader halved it again.

*Fix.* Each side's impedance is the differential voltage itself. RL reads
2695 ohm, as the load's own bench gives.

Model gain with the quad drains held
------------------------------------

*Failed.* With the load read correctly, the model still sat 1.0 dB above
the whole mixer at tt in the high range, 14.16 against 13.15 dB. A probe of
the mixer's quad drains put 0.85 dB of it in the core and 0.17 dB in the
followers.

*Cause.* The block run holds the quad drains at a fixed voltage, so it gives
the short-circuit IF current. In the mixer, the quad's output conductance
shunts each load. While both devices of a side conduct near the LO zero
crossing, their shared source couples the two drains, and averaged over the
LO cycle each side sees about 37 uS (27 kOhm) at tt against its 2.7 kOhm
load.

*Fix.* The drain sources of the block run carry a 5 mV tone at 11 MHz, and
the model takes the quad's mean output admittance from it and puts it in
parallel with the load. The model now reads 0.20 to 0.28 dB above the
transistors at every corner in both ranges. The rest is mostly the
followers, which pass 0.17 dB less with the LO ripple on their gates than in
their own small-signal bench.

Slow sink switch at slow_cold
-----------------------------

*Failed.* At power-up at slow_cold in the high range, the gate of the
followers' switched sink halves (SINKHIGH) took 916 us to settle within
1 mV, and the IF outputs 671 us, where every other node settled within
200 us.

*Cause.* An nfet of W 1 um, L 0.15 um alone passed SINKBIAS to SINKHIGH. Its
gate sits at the supply and its source near 0.65 V, so at ss, 1.14 V and
0 C it had under 0.5 V of gate drive and conducted in weak inversion. The
off pulldown's leakage also held SINKHIGH a little under SINKBIAS.

*Fix.* A pfet_01v8_lvt of W 1 um, L 0.35 um, driven from the range
inverter's output, conducts beside the nfet. SINKHIGH now settles in about
1 us at slow_cold.

Bias loop margin with the RF pins open
--------------------------------------

*Failed.* With the RF pins open or coupled through 2 pF from 50 ohm, the
replica loop kept only 48.6 and 48.8 degrees of phase margin at slow_cold in
the high range, against 75.5 degrees with the benches' 1 nF network.

*Cause.* Without a large coupling capacitor the pair gates are not held at
AC ground, and the native follower (about 2.5 uA) drives their capacitance
through the 20 kOhm feeds, a second pole in the MHz range. Two more FEED
units gave 57 degrees and a doubled follower sink 53 degrees, both short of
the 60-degree aim.

*Fix.* FEED's 13 pF sits behind a res_high_po of about 5.3 kOhm, whose zero
near 2.3 MHz cancels the second pole, whichever network sets it. Every
network now keeps 74.8 degrees or more at every corner in both ranges. Seen
from FEED through the resistor, the capacitance at 1 MHz now reads about
10.9 pF at tt and 10.2 pF at fast_hot, under the 11 pF that a block row of
bias reading it there would expect, so such a row must read it lower in
frequency or on the capacitor's own node.

Loop margin read at the first crossover only
--------------------------------------------

*Failed.* ``returnlink/loop.py`` read the phase margin where the loop gain
first fell through unity. With a lead zero the gain can stay near unity and
fall through it again at a worse phase, which the reading would miss.

*Cause.* The reader stopped at the first fall.

*Fix.* Every fall through unity is judged and the worst margin is reported,
with a note when there is more than one. A test lifts the gain back above
unity with a resonance and reads the second crossover within 0.03 degrees.

Replica junction against the pair's outer strips
------------------------------------------------

*Failed.* With both gates at 0.46 V, a pair device drew 20.85 times the
replica's body-source junction current at slow_hot and fast_hot, where the
18-unit chain assumes 18. bias_track showed the pair's gate 2.8 mV under the
replica's at slow_hot.

*Cause.* The kit's junction model counts only the source edge away from the
gate. The replica's one source strip is inner, while each pair device has
four outer strips with 10 um of such edge each.

*Fix.* None in the circuit yet. A 21-unit chain matched the gates within
0.23 mV, but the pair then read 4.0 to 6.7% over 16 replicas against -3.0 to
+4.2% with 18 units, because the 18-unit chain partly cancels a separate
error of about 5% from the drain levels. The chain stays at 18 units, its
comment gives the ratio, and the pending bias_track item carries both
errors. A replica row that expects 18 (0.95 to 1.05) would read about 0.86.

DTMOS body current at slow_hot over the design aim
--------------------------------------------------

*Failed.* With a -30 dBm tone the body current reads 1.745% at slow_hot in
the high range and 1.590% in the low range, against the design aim of 1%.
The row (at most 2%) holds.

*Cause.* The junction's current rises by e every 38 mV of gate at 70 C, and
the DTMOS drain current by e every 42 mV, so the ratio follows the gate
voltage that the slow corner needs at 130 uA and hardly moves with width or
current.

*Fix.* None taken. Three attempts are recorded in ``recorded_runs.rst``
(DTMOS junction at every corner), the best 1.25%, each needing rf_pair
redrawn and leaving its drain capacitance within 2 fF of the 300 fF limit.
The aim stays in ``signoff/pending``.

Model's quad admittance read at half
------------------------------------

*Failed.* The first quad run for the model, its sources fed from ideal
current sinks, gave the quad's mean output admittance as 16.6 uS at tt in
the high range, against about 37 uS in the joint run of pair and quad, and
the composed gain read 0.4 to 0.6 dB high.

*Cause.* The pair's drain capacitance and output conductance shunt the
quad's shared sources at the IF.

*Fix.* The quad run's sources carry the pair's output conductance through a
DC block and C_d. It now reads 30.8 uS at tt.

Model's commutation efficiency from the block row
-------------------------------------------------

*Failed.* With eps taken as the quad's block row defines it, from a 10% DC
imbalance of the source currents, the composed gain read 1.07 dB under the
transistors at slow_cold and 1.06 dB at slow_hot in the low range. With the
pair's drain loading the sources, the same reading rose above 1 (1.027 at
tt).

*Cause.* The quad's source admittance swings strongly over the LO cycle,
and the RF current enters mostly while one switch is fully on, which a mean
admittance times a DC efficiency misses. Under the loading, LO-rate current
through it was counted as commutated.

*Fix.* The model takes eps at the RF, the 10 MHz output current over
(2/pi) times the 403 MHz current entering the quad, from the quad's own run
with the pair's drain on its sources. The block row's eps comes from its own
unloaded deck and is printed only. The low range now reads 0.48 to 0.60 dB
above the transistors.

Model's pair current against the mixer's
----------------------------------------

*Failed.* The model bench's 2% check of the pair's current against half the
whole mixer's mean VSSRF current failed at the hot corners (-2.84% at
slow_hot, -2.14% at fast_hot).

*Cause.* It compared the pair's drain current with a VSSRF current that
also carries the gates' body-source junction currents.

*Fix.* It compares the VSSRF return of the pair's own run. The rest, 0.7 to
1.95%, is the pair rectifying the LO ripple on its drains and gates.

Model's pins' impedance with the drains held
--------------------------------------------

*Failed.* With the pair's drains held, the pins' impedance read
13 - 684j ohm at tt, against about 104 - 528j ohm in the mixer, so the IIP3
and the 1 dB point were referred through the wrong division.

*Cause.* Holding the drains removes the drain-to-gate feedback.

*Fix.* The pins' division is built from the pair's drain-drive run,
a / (1 + b y21 / (Y_s + y22)), for the IIP3, the 1 dB point and the output
side of the noise estimate.

Model's 1 dB point from the bias shift alone
--------------------------------------------

*Failed.* The rectified mean current alone did not compress the blocks: at
tt, loads lowered by up to 167 mV moved their gain by no more than 0.05 dB.

*Cause.* The compression comes from the IF swing at the quad drains and
followers on top of the shift.

*Fix.* The model runs the quad, loads and followers at six RF current levels
with the shifted mean current. The low range still reads expansion where the
transistors compress, which ``recorded_runs.rst`` records.

Noise bench output names and window
-----------------------------------

*Failed.* The split noise deck wrote no per-state files, and its LO run did
not cover the averaging window.

*Cause.* ngspice read ``op_$state.txt`` as a variable named ``state.txt``,
and with the transient stored from 300 ns the first point fell at
300.0056 ns.

*Fix.* The names are written ``op_{$state}.txt``, and the transient is
stored from 290 ns.

Noise weight of the pins' division
----------------------------------

*Failed.* The plan expected the split noise estimate to rise by about 1 dB
(9.6 dB at tt, 11.5 dB at slow_hot), because at 403 MHz the pins pass only
0.87 to 0.90 of the source with the quad on the drains. The split bench gave
8.16 and 10.24 dB.

*Cause.* The quad's loading divides the signal current and the pair's noise
current alike, so the division that weighs the pair against the source is
the one with the drains held, 0.95 at tt. A .noise of the held quad's own
source current at 403 MHz gave the pair's noise over the source's as 2.815,
against 2.866 at the input side's sense, not 13% more. Leaving out the
pair's flicker noise at the IF (18% of the old output noise at tt) then
outweighs the rest.

*Fix.* None needed. The row nf_dsb_high holds with 2.8 dB of margin at
slow_hot, and the figure is recorded beside the old one.

Planted bias-net fault voided the model's runs
----------------------------------------------

*Failed.* With LOBIAS and the sink bias exchanged in mixer_core, the model
bench stopped on its 2% check of the pair's current (-51.8% at tt), so
model_gain_high had no figure at any corner and signoff did not count the
fault as caught.

*Cause.* The bench exited non-zero on the check, which voids the run and
every figure that it prints.

*Fix.* The bench prints the check as a figure, pair_current_error_pct, which
the row model_pair_current holds within 2% in both ranges. Under the fault
the model now reads 32.7 dB from the transistors at tt, and both rows miss.

Bias row's loss guard at a tenth of omega C
-------------------------------------------

*Failed.* The bias bench was first to refuse its FEED capacitance whenever
Re(Y) at FEED exceeded a tenth of omega C, so that a loop left closed could
not pass. With the loop opened at GATEFEED for AC, the extracted bias reads
Re(Y) at 0.098 (low range) and 0.178 (high range) of omega C at tt, so a
correct drawing would have failed.

*Cause.* With the loop open, FEED still sees the mirror bank's output
conductance (about 1.1 uS in the high range) and the 5.3 kOhm zero resistor
in series with the 13 pF, whose loss at 100 kHz is omega squared C squared R
(about 0.36 uS). Against omega C of 8.2 uS these are 0.09 to 0.20 of it.

*Fix.* The guard sits at half of omega C. With the loop closed (the break
inductor and capacitor made 1 pH and 1 aF in a scratch copy of the bench,
schematic at tt, slow_hot and fast_hot in both ranges) the ratio reads 3.6
to 22.4, so a closed loop still prints no capacitance.

Benches lost their device vectors
---------------------------------

*Failed.* The dtmos, overdrive and bias_track benches read the gate feeds'
currents and the replica's drain current as device vectors
(``@r.xdut.xcore.xbias.xfeedp.rbody[i]``, ``@m...xreplica...[id]``). In the
extracted bias and replica the devices are renumbered, so the vectors vanish.

*Cause.* Magic names extracted devices by position, not by the schematic's
instance names.

*Fix.* dtmos and overdrive copy the feed voltage and both gate voltages onto
bench copies of the feed unit with an ammeter each, and a pytest case checks
that the copies match bias's feed units. bias_track joins the leaves itself,
as mixer_core does, with ammeters between bias and each pair gate and
between bias and the replica, and a pytest case checks that its joins match
mixer_core's. Before the switch, at fast_hot on the schematic, both readings
gave the same body currents (1299.69 and 1299.76 nA high, 468.93 and
468.90 nA low) and the same figures (0.863% high, 0.788% low).

Replica chain of 18 units
-------------------------

*Failed.* With the replica drawn drain-source-drain around one inner source
strip, the 18-unit feed chain dropped 0.921 times the pair feed's drop at
slow_hot and 0.922 at fast_hot (replica_junction, extracted), under the
row's 0.95.

*Cause.* The kit's junction model counts each source strip's edge away from
the gate as well as its area. Only the pair's four outer source strips have
such edges, so a pair device draws about 20.8 times the replica's junction
current, not the 18 times of the strips' areas alone.

*Fix.* The chain has 21 units, which drop 1.004 times the pair feed's drop at
slow_hot and fast_hot. The source-drain-source variant, a patch applied to a
scratch copy (``sweeps/replica_source_drain_source.patch``), reads 1.79 to
1.80 and fails the row, so the row sees the strip arrangement.

Pair over its replica with the LO running
-----------------------------------------

*Failed.* With bias and replica drawn and 21 feed units, ``make bias-track``
reads the pair at +4.8 to +7.1% over 16 replicas, against the 3% aim, though
the two gates agree within 0.25 mV at tt, slow_hot and fast_hot.

*Cause.* The LO's ripple at the pair's drains (the quad's common sources)
raises the pair's mean current, and the replica's drain sits at DC behind
its cascode. With the LO at 1 mV instead of 0 dBm, at tt in the high range,
the same deck reads -1.1%.

*Fix.* None yet. The 18-unit chain reads a smaller worst case (5.9%), only
because its 2.8 mV gate offset at slow_hot cancels part of the LO's excess
at the hot corners, and it fails the replica row, so the 21-unit chain
stays. Every gain row holds with these currents, and bias_track stays in
``signoff/pending``.

Drawing runs of bias, replica and if_buffer
-------------------------------------------

*Not recorded.* The first drawings of bias, replica and if_buffer were made
in sessions that were stopped before they reported, so the DRC, LVS or
extraction failures met in them, if any, are not known. The first runs
recorded here, ``signoff run`` of each block's configuration on the modules
as they were left, gave zero DRC errors and an LVS match for all three.
lo_coupling was clean in Magic DRC and netgen LVS on its first run.

Comments that the drawn blocks' benches contradicted
----------------------------------------------------

*Failed.* Read against the new block benches, two comments in the circuits
claimed more than the runs show. bias.spice said that L 2 um holds the PMOS
bank's copies within a few percent, but bias_feed's DC mirror ratio (FEED's
current over its share of the reference) reads 0.973 at slow_cold and 1.096
at fast_hot in the high range. lo_coupling.spice gave its bias resistors as
50 kOhm, where three 18.3 um units are about 57 kOhm.

*Cause.* Both comments were hand estimates from the first cut, never held
against a run. The bank's drain sits 0.4 to 0.8 V from VDD while the diode's
sits at its own gate voltage.

*Fix.* The comments now give the measured ratio and the drawn resistance.
The bank's ratio is not changed. The pair's current follows it, and every
gain and power row holds with it.

LO coupling bench without the pair on the quad's sources
--------------------------------------------------------

*Failed.* The first lo_coupling bench fed the quad's sources from ideal
current sources with nothing else on them, where in the mixer each source
carries the pair's drain capacitance (244 to 286 fF) and 15 fF of
estimated wire.

*Cause.* The bench was written from the quad's commutation bench, which
leaves the pair out on purpose.

*Fix.* The bench puts 280 fF on each quad source. The LO transfer moved by
0.0002 at every corner (0.9552 to 0.9657 extracted).

Macro's first floorplan a third empty
-------------------------------------

*Failed.* The first drawing of the macro placed bias flat (132 by 88.6 um)
beside the upper half of the column of symmetric blocks. It was clean in
DRC and LVS, but the lower right of the macro held nothing: 221 by 177 um,
39,117 um2.

*Cause.* bias is wider than it is tall, and its gate feeds and its other
pins sit at opposite corners. Laid flat, it can sit beside the column's
upper or lower half, never both.

*Fix.* bias is turned on its side (mirrored about the diagonal), with its
gate feeds low on its left edge, next to the channel under rf_pair, and its
reference, range, supply and bias pins high on its right edge. The macro is
185 by 177 um, 32,745 um2, and was clean in DRC and LVS on its first run.

Macro's met3 landing under its minimum area
-------------------------------------------

*Failed.* The first DRC of the macro gave one KLayout error (m3.6) and three
Magic errors (met3.6, minimum area 0.24 um2) at one place: the via stack
from bias's VDD pin up to the VDD ring.

*Cause.* The stacks were drawn with 0.4 um square landings, 0.16 um2 on
met3, where the stack only passes through.

*Fix.* Every stack's landing is 0.6 um square (0.36 um2).

Macro's LVS reference without its leaves
----------------------------------------

*Failed.* The first LVS of the macro stopped before comparing: the
schematic of mixer has no ``.subckt rf_pair``, which mixer_core uses.

*Cause.* The macro's configuration named only ``circuits/mixer.spice``,
which instantiates the leaves but holds none of them.

*Fix.* ``signoff/macro.toml`` gives the macro's schematic as the top
level and the seven leaves' files. The match was unique, with 58 devices and
29 nets after parallel devices and series resistors are merged.

Estimated wires counted twice
-----------------------------

*Failed.* With the macro drawn, the RF pins' estimated wire (25 fF a side in
``circuits/rf_gate_loads.spice``) would have been added on top of the drawn
wires that the macro's extraction holds, because the conversion bench adds
that level on the whole macro as well as on the leaves. mixer_core's eight
estimated capacitors would also have failed the macro's LVS.

*Cause.* The estimates stood for wires that no drawn cell held. The
macro now holds all of them.

*Fix.* The estimates left mixer_core, the noise and bias_track benches
(which join the blocks themselves), and rf_gate_loads, which now holds only
the DTMOS gates' junctions. A pytest case fails if a capacitor comes back
into mixer_core or onto its nets in those two benches. The LO coupling
bench's load on each quad source is now 290 fF, the pair's highest drain
capacitance and the macro's drawn jog from the drains to the quad. The
bias-net fault patch, whose context still held the removed lines, applied
only with fuzz, and was written again as one slip in both views.

Symbol testbench netlisted without the macro
--------------------------------------------

*Failed.* xschem, netlisting ``xschem/mixer_tb.sch`` in batch, wrote an
empty ``.subckt mixer`` when the symbol lacked ``spice_primitive``, exited 0
with a symbol missing, and failed or crashed without a writable HOME.

*Cause.* xschem treats a symbol without a schematic as a hierarchy to
descend into, reports a missing symbol only inside the netlist, and keeps
its recent-files list under HOME.

*Fix.* The symbol is a primitive, ``make symbol-testbench`` points HOME
into ``build/xschem`` and fails when the netlist reports a missing symbol
or holds no ``xdut`` line for the macro.

Model's pair current off its row once the wires left
----------------------------------------------------

*Failed.* With the estimated wires gone from mixer_core, model_pair_current
read -2.11% at slow_cold in the high range, against 2% either way: 131.72 uA
per device in the model's RF run against 134.56 uA, half the whole mixer's
mean VSSRF current (``signoff sim signoff/mixer.toml model --corner
slow_cold``). With the wires it had read -1.97%.

*Cause.* The model's RF run held the pair's drains at the quad run's mean
source level with no ripple. In the mixer the quad's sources carry about
77 mV of ripple at twice the LO there, and under that ripple the pair
carries about 1.7% more than at DC at the same mean level (133.85 against
about 131.6 uA at slow_cold), most likely because the ripple reaches the
DTMOS gates through each drain's capacitance and is rectified there. Without
the 15 fF on each quad source the ripple grew, and the row lost what margin
it had.

*Fix.* The model bench now runs the pair on bias and replica with its
drains driven by the quad run's mean level and its LO and 2 LO ripple
(``benches/model/pair_ripple.sp``), and holds the RF run's drains where the
pair's DC current equals that mean current, 0.412 V instead of the mean
0.367 V at slow_cold in the high range. The ripple comes from the quad's own
block run, never from the whole mixer. The row then read -0.55% there in the
CI run, and the model's gain error fell from 0.185 to 0.085 dB.

Claims of the macro change that its runs did not bear out
---------------------------------------------------------

*Failed.* A review of the change, reading the docs and comments against the
CI run and the sweep logs, found statements that the runs did not support:
the supply stacks described as 0.5 um landings where they are 0.6 um, the
pair's excess under the ripple quoted as 3% from the settle loop's first
pass (an unloaded quad with 104 mV of ripple) where the settled excess is
about 1.7%, the fault patch's claim that the macro's LVS still matches with
no recorded run, the noise bench described as holding the pair where the
model does, and nine benches still naming wires in the junction levels.

*Cause.* The docs were written from the first runs of each part, before the
model's operating point changed and before the loop's passes were read
one by one.

*Fix.* Each statement now gives what the runs show. The settle loop skips
the ripple run while the quad is still unloaded, the LVS of the fault
patch's two halves is recorded (recorded runs, The macro), and the noise
bench is written down as still holding the mean level.

Commutation efficiency over 1 in the low range
----------------------------------------------

*Failed.* The model's eps read 1.09 to 1.16 in the low range, where the
quad's block row reads 0.97, and the pair and quad product stood 0.19 to
0.30 dB over the joint run's eta times gm.

*Cause.* eps was the IF current over 2/pi times a 403 MHz current computed
from the mean source admittance's division. Ammeters between the pair's load
and the quad's sources showed a 383 MHz current entering as well, 27 to 33%
of the 403 MHz one in the low range and 9 to 13% in the high range, which the
quad's time-varying source admittance makes and which folds to the IF too.
The division also left out the pair's output conductance while eps's
computed current held it, about 0.1 dB.

*Fix.* The quad's run reads both tones from bench ammeters. eps is taken
against the measured 403 MHz current and still exceeds 1, and the row
model_commutation_bound holds the IF current over 2/pi times the sum of both
at or under 1 (0.87 to 0.94).

Quad run's DC block held the idle LO's source level
---------------------------------------------------

*Failed.* The quad's run and the chain carried 2.8 to 6.7 uA a side more
than the pair's current, and the chain's drains sat 9 mV low at slow_hot in
the low range.

*Cause.* The lumped pair load ended on a 1 uF capacitor, which the operating
point charged to the sources' level with the LO idle (0.26 V at slow_hot,
low range). The LO lifts the sources by some 0.15 V, and the load's
conductance fed the difference into the quad for the whole run.

*Fix.* The chain's lumped load ends on a source at the quad run's mean
source level, and the quad's own run has the idle pair on its sources.

Lumped pair load missed the pair's gates at 383 MHz
---------------------------------------------------

*Failed.* In the high range the quad's run gave eps 0.95 to 0.97 against
1.00 to 1.03 in the joint run, and the pair and quad product read 0.20 to
0.33 dB under eta times gm.

*Cause.* Each pair drain reaches its gate-body node through about 0.41 pF.
With the gates on the 200 ohm network the drain's admittance at the RF is
168 uS and 340 fF at tt in the high range, against 50 uS and 268 fF with the
gates held. The 403 MHz current is referred to the gates' voltage, for which
the held figure is right, but the 383 MHz tone has no gate voltage of its
own and sees the drain as the network leaves it.

*Fix.* The quad's run has the idle pair itself on its sources, its gates on
the idle network and its gate feeds as bias has them. The 403 MHz share is
read against the current drawn beside the pair plus y21 times the voltage
fed back to its gates.

Pair's own 383 MHz current
--------------------------

*Failed.* With the idle pair on the quad's sources the low range's product
rose to 0.37 dB over eta times gm at slow_hot.

*Cause.* The 2 LO ripple on the pair's drains reaches its gates and moves
its transconductance at 2 LO. With the RF on its gates the pair puts 4.5 to
10% of its 403 MHz current out at 383 MHz, and the idle pair cannot.

*Fix.* ``benches/model/pair_ripple.sp`` now runs the pair under the quad's
ripple with the RF on its gates, and the quad's second run draws that
383 MHz tone beside the 403 MHz one. The product then read -0.026 dB there,
and -0.028 to +0.102 dB at every corner.

Followers' gain under the drains' ripple
----------------------------------------

*Failed.* The IF side, ``|Z_L || 1/Y_q| A_f``, read 0.24 to 0.35 dB over the
chain run.

*Cause.* In place, the followers pass 1.5% less than their .ac at slow_hot in
the low range. They mix the drains' 2 LO common-mode ripple (about 10 mV)
with the IF's images at 2 LO +- IF back into the IF. The rest was the
division's missing output conductance above.

*Fix.* A_f comes from ``benches/model/if_side.sp``, the loads and followers
fed the held quad's drain currents (mean, IF, 2 LO and 2 LO +- IF). The row
model_if_side reads -0.123 to +0.067 dB. The runs that decided it are in
recorded runs (The IF side under commutation).

IF side bench starved the followers
-----------------------------------

*Failed.* The first IF side run gave the followers 0.61 at slow_hot in the
low range, against 0.73 in place.

*Cause.* Its drain currents were SIN sources, so the operating point took
their sum at time zero, about 55 uA under the mean, and put the drains at
1.144 V. They then fell 0.13 V within nanoseconds, and the IF pins' 1 nF and
20 kOhm, which take 20 us to recover, drew some 6.5 uA of the low range's
10 uA follower sink for the whole window. ngspice also refused ``pi`` in a
``.param`` expression (Undefined parameter [pi]), though it knows it in a
B source.

*Fix.* The drain currents are B sources whose tones start after time zero,
so the operating point holds only the mean current, and the phases are
turned to radians by a numeric constant.

Chain with the idle pair doubled the model's time
-------------------------------------------------

*Failed.* With the idle pair, on bias and replica, in the quad's, the pair's
ripple and the six chain runs, the model bench took 10 min 43 s at slow_hot
in the low range, against 5 min 27 s before, which the CI time could not
take. Fed from a source at the operating point's gate feed instead, as the
joint run is, one chain run still took 44 s against 24 s with a lumped load.

*Cause.* rf_pair's extraction holds some 60 devices, and the chain runs six
times a corner.

*Fix.* The chain keeps a lumped pair load, now ending on the mean source
level and fed the pair's 383 MHz tone, and the IF side's row compares its
output with the same quad's held IF current (``benches/model/chain_held.sp``),
so the lumped load cancels. The bench took 5 min 48 s at slow_hot in the low
range.
