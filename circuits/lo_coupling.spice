* LO coupling to the quad gates

.subckt lo_coupling LOP LON GP GN LOBIAS VSS
* 1 pF against about 70 fF of quad gate capacitance passes some 93% of the
* LO to the gates
xcp LOP GP sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcn LON GN sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* 50 kOhm to the LO bias keeps the bias from loading the LO
xrp LOBIAS GP VSS sky130_fd_pr__res_high_po w=0.35 l=55
xrn LOBIAS GN VSS sky130_fd_pr__res_high_po w=0.35 l=55
.ends lo_coupling
