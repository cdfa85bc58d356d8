* DTMOS replica loop devices

.subckt replica FEED GATEFEED LOBIAS VDD VSS
* Replica, 1/16 of one pair device
* Two 10 um fingers like the pair's, source strip shared in the middle.
xreplica rdrain rgate VSS rgate sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=2
+ ad=5.8 as=2.9 pd=41.16 ps=20.58

* P-well to deep n-well junction, a tenth of one pair device's
* Given as sidewall on a vanishing area, as in rf_gate_loads.
xrdnw rgate VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=38

* Cascode on the LO bias
* At the quad's current density it would hold the replica's drain where the
* pair's drains sit at the LO zero crossing, but they ride higher over the LO
* cycle and the pair read 3.2% over 16 replicas at fast_hot, so it is three
* times wider.
xcascode FEED LOBIAS rdrain VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2
+ ad=0.87 as=1.74 pd=6.58 ps=13.16

* Replica gate feed, 18 units of the pair's feed in series
* The replica's one shared source strip is 1/18 of a pair device's 18 strips
* in area. The kit's junction model also counts each strip's edge away from
* the gate, and only the pair has such edges (10 um on each of its four outer
* strips), so a pair device draws 20.8 times the replica's junction current
* and its gate sits 2.8 mV under the replica's at slow_hot. With 16 units the
* drawn pair ran 2.5% under 16 replicas at fast_hot.
xrf1 GATEFEED rf1 VSS sky130_fd_pr__res_high_po w=0.35 l=21.3
xrf2 rf1 rf2 VSS sky130_fd_pr__res_high_po w=0.35 l=21.3
xrf3 rf2 rf3 VSS sky130_fd_pr__res_high_po w=0.35 l=21.3
xrf4 rf3 rf4 VSS sky130_fd_pr__res_high_po w=0.35 l=21.3
xrf5 rf4 rf5 VSS sky130_fd_pr__res_high_po w=0.35 l=21.3
xrf6 rf5 rf6 VSS sky130_fd_pr__res_high_po w=0.35 l=21.3
xrf7 rf6 rf7 VSS sky130_fd_pr__res_high_po w=0.35 l=21.3
xrf8 rf7 rf8 VSS sky130_fd_pr__res_high_po w=0.35 l=21.3
xrf9 rf8 rf9 VSS sky130_fd_pr__res_high_po w=0.35 l=21.3
xrf10 rf9 rf10 VSS sky130_fd_pr__res_high_po w=0.35 l=21.3
xrf11 rf10 rf11 VSS sky130_fd_pr__res_high_po w=0.35 l=21.3
xrf12 rf11 rf12 VSS sky130_fd_pr__res_high_po w=0.35 l=21.3
xrf13 rf12 rf13 VSS sky130_fd_pr__res_high_po w=0.35 l=21.3
xrf14 rf13 rf14 VSS sky130_fd_pr__res_high_po w=0.35 l=21.3
xrf15 rf14 rf15 VSS sky130_fd_pr__res_high_po w=0.35 l=21.3
xrf16 rf15 rf16 VSS sky130_fd_pr__res_high_po w=0.35 l=21.3
xrf17 rf16 rf17 VSS sky130_fd_pr__res_high_po w=0.35 l=21.3
xrf18 rf17 rgate VSS sky130_fd_pr__res_high_po w=0.35 l=21.3
.ends replica
