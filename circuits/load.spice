* IF load resistors and shunt capacitors

.subckt load OUTP OUTN VDD VSS
* About 2.7 kOhm drops 0.36 V at tt, which holds the IF follower outputs at
* 0.2 V or more at slow_cold with the LO running. The first cut's l 15 um
* gave 3.7 kOhm and put them under 0.1 V.
xrp VDD OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=10.5
xrn VDD OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=10.5

* 1.2 pF puts the IF pole near 45 MHz, well under the LO. Bottom plate on
* VDD, so its substrate capacitance sits on a quiet node.
xcp OUTP VDD sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
xcn OUTN VDD sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
.ends load
