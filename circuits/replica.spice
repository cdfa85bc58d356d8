* DTMOS replica loop devices

.subckt replica FEED GATEFEED LOBIAS VDD VSS
* Replica, 1/16 of one pair device
* Two 10 um fingers like the pair's, drawn drain-source-drain around one
* inner source strip of 0.29 um.
xreplica rdrain rgate VSS rgate sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=2
+ ad=5.8 as=2.9 pd=41.16 ps=20.58

* The replica's p-well sits on deep n-well on VDD. Extraction gives its
* area capacitance; it leaves out a few fF of junction sidewall on rgate and
* a reverse leakage that the kit's pw2dn card puts far under a nanoampere.

* Cascode on the LO bias
* At the quad's current density it would hold the replica's drain where the
* pair's drains sit at the LO zero crossing, but they ride higher over the LO
* cycle and the pair read 3.2% over 16 replicas at fast_hot, so it is three
* times wider.
xcascode FEED LOBIAS rdrain VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2
+ ad=0.87 as=1.74 pd=6.58 ps=13.16

* Replica gate feed, 21 units of the pair's feed in series
* The replica's one inner source strip is 1/18 of a pair device's 18 strips
* in area. The kit's junction model also counts each strip's edge away from
* the gate, and only the pair has such edges (10 um on each of its four outer
* strips), so a pair device draws about 20.8 times the replica's junction
* current. Drawn and extracted, 21 units drop 1.004 times the pair feed's drop
* at slow_hot and fast_hot (replica_junction), where 18 units drop 0.92 times.
* In the whole mixer (make bias-track) 21 units hold the two gates within
* 0.25 mV at tt, slow_hot and fast_hot, where 18 units leave the pair's gate
* up to 2.8 mV low at slow_hot.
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
xrf18 rf17 rf18 VSS sky130_fd_pr__res_high_po w=0.35 l=21.3
xrf19 rf18 rf19 VSS sky130_fd_pr__res_high_po w=0.35 l=21.3
xrf20 rf19 rf20 VSS sky130_fd_pr__res_high_po w=0.35 l=21.3
xrf21 rf20 rgate VSS sky130_fd_pr__res_high_po w=0.35 l=21.3
.ends replica
