* Mixer bias: mirror bank, gate feeds, LO and sink bias

.subckt bias IREF RANGE GP GN LOBIAS SINKBIAS SINKHIGH FEED GATEFEED VDD VSS
* IREF diode
* Same size as each half of a follower sink, which it mirrors 1:1.
xiref IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4
+ ad=2.9 as=4.35 pd=21.16 ps=31.74
* The sink gates see the IF swing through their overlap capacitance, so a
* 20 kOhm unit keeps it off the IREF node.
xsinkfeed IREF SINKBIAS VSS sky130_fd_pr__res_high_po w=0.35 l=21.3

* Sink halves for the high range, switched at the gate
* The pass gate only carries the gates' charge, so it adds no mirror error.
* The nfet alone sees under 0.5 V of gate drive at slow_cold and took 0.9 ms
* to charge the sink gates, so a low-threshold pfet conducts beside it.
xsinkpass SINKBIAS RANGE SINKHIGH VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkpassp SINKBIAS rangeb SINKHIGH VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkoff SINKHIGH rangeb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* Feed leg, 2.5 uA into the PMOS diode
xleg pbias IREF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58

* PMOS mirror bank, 0.625 uA per 8 um unit
* Low-threshold devices, because the standard pfet needs over 1 V of gate at
* long L and this current. W/L of 4 per unit keeps them in weak inversion,
* saturated from about 0.1 V, for the LO bias output near VDD. The bank sees
* more drain voltage than the diode, and even at L 2 um FEED carries 0.97 to
* 1.10 times its share (bias_feed's mirror ratio), the most at fast_hot. The diode holds 4 units, the fixed bank 5 and the
* switched bank 8, so FEED carries 3.125 uA in the low range and 8.125 uA
* in the high range to the replica (1/16 of 50 and 130 uA).
* Each unit is drawn as two 4 um fingers on its own drain strip, so the units
* can be interleaved about the diode in one row; the row's end dummies are
* tied off and carry no current. Shared source strips count half to each side.
xpdiode pbias pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=8
+ ad=4.64 as=4.64 pd=34.32 ps=34.32
xbank FEED pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=10
+ ad=5.8 as=5.8 pd=42.9 ps=42.9
xbankhigh FEED hgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=16
+ ad=9.28 as=9.28 pd=68.64 ps=68.64

* Range switch on the switched bank's gate
* Switching the gate rather than the drain keeps the switch out of the
* current path, so it adds no mirror error. The transmission gate passes
* pbias in the high range, the pull-up turns the bank off in the low range.
xpassn pbias RANGE hgate VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xpassp pbias rangeb hgate VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xpullup hgate RANGE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* Range inverter
xinvp rangeb RANGE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn rangeb RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* Pair gate feeds, 20 kOhm each
xfeedp GATEFEED GP VSS sky130_fd_pr__res_high_po w=0.35 l=21.3
xfeedn GATEFEED GN VSS sky130_fd_pr__res_high_po w=0.35 l=21.3

* Native follower between the loop node and every gate feed
* The pair gates' junction currents, over 1 uA each when hot, come from the
* follower instead of out of the replica's current. Its gate-source drop
* (-0.11 to +0.02 V) sits inside the replica loop, so it leaves no error.
xfollower VDD FEED GATEFEED VSS sky130_fd_pr__nfet_03v3_nvt w=5 l=0.6 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
xfollowersink GATEFEED IREF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58

* Loop node bypass, 13 pF behind 5 kOhm
* The capacitor sets the replica loop's dominant pole. The resistor's zero,
* near 2.3 MHz, cancels the second pole, which moves with the RF network: the
* replica gate's (360 kOhm on about 0.1 pF) with the pins at AC ground, the
* follower's output on the pair gates through their feeds with the pins open.
xfeedzero FEED feedcap VSS sky130_fd_pr__res_high_po w=0.35 l=4.4
xcfeed1 feedcap VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xcfeed2 feedcap VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xcfeed3 feedcap VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xcfeed4 feedcap VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* LO bias, 1.875 uA into a quad-density diode plus 140 kOhm
* The 0.26 V across the resistors holds the quad sources above 0.2 V at the
* LO zero crossing.
xlobank LOBIAS pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=6
+ ad=3.48 as=3.48 pd=25.74 ps=25.74
xlr1 LOBIAS lr1 VSS sky130_fd_pr__res_high_po w=0.35 l=21.3
xlr2 lr1 lr2 VSS sky130_fd_pr__res_high_po w=0.35 l=21.3
xlr3 lr2 lr3 VSS sky130_fd_pr__res_high_po w=0.35 l=21.3
xlr4 lr3 lr4 VSS sky130_fd_pr__res_high_po w=0.35 l=21.3
xlr5 lr4 lr5 VSS sky130_fd_pr__res_high_po w=0.35 l=21.3
xlr6 lr5 lr6 VSS sky130_fd_pr__res_high_po w=0.35 l=21.3
xlr7 lr6 lodiode VSS sky130_fd_pr__res_high_po w=0.35 l=21.3
xlodiode lodiode lodiode VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xclo1 LOBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends bias
