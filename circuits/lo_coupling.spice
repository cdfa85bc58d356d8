* LO coupling to the quad gates

.subckt lo_coupling LOP LON GP GN LOBIAS VSS
* 1 pF against about 70 fF of quad gate capacitance passes some 93% of the
* LO to the gates by hand, 0.955 to 0.966 drawn (lo_coupling_transfer). The
* top plate faces the gate, so the bottom plate's capacitance to the
* substrate loads the 50 ohm LO source instead.
xcp GP LOP sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcn GN LON sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* About 57 kOhm to the LO bias keeps the bias from loading the LO
* Each side is drawn as three 18.3 um units beside its capacitor.
xrp1 LOBIAS rp1 VSS sky130_fd_pr__res_high_po w=0.35 l=18.3
xrp2 rp1 rp2 VSS sky130_fd_pr__res_high_po w=0.35 l=18.3
xrp3 rp2 GP VSS sky130_fd_pr__res_high_po w=0.35 l=18.3
xrn1 LOBIAS rn1 VSS sky130_fd_pr__res_high_po w=0.35 l=18.3
xrn2 rn1 rn2 VSS sky130_fd_pr__res_high_po w=0.35 l=18.3
xrn3 rn2 GN VSS sky130_fd_pr__res_high_po w=0.35 l=18.3
.ends lo_coupling
