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
