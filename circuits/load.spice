* IF load resistors and shunt capacitors

.subckt load OUTP OUTN VDD VSS
* 3.3 kOhm sets the load drop near 0.43 V at 130 uA (3.73 kOhm at l 15 um
* in the first operating point, so the length is scaled down)
xrp VDD OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=13
xrn VDD OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=13

* 1.2 pF puts the IF pole near 40 MHz, well under the LO. Bottom plate on
* VDD, so its substrate capacitance sits on a quiet node.
xcp OUTP VDD sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
xcn OUTN VDD sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
.ends load
