* IF load resistors and shunt capacitors

.subckt load OUTP OUTN VDD VSS
* About 2.7 kOhm drops 0.36 V at tt, which holds the IF follower outputs at
* 0.2 V or more at slow_cold with the LO running. The first cut's l 15 um
* gave 3.7 kOhm and put them under 0.1 V.
* Each side is drawn as two interleaved units in series, and every unit
* carries a head of about 221 ohm. The bodies are therefore 4.645 um, not
* 5.25 um, which holds RL within 0.1% of one 10.5 um unit at every corner.
xrp1 VDD linkp VSS sky130_fd_pr__res_high_po w=1.41 l=4.645
xrp2 linkp OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=4.645
xrn1 VDD linkn VSS sky130_fd_pr__res_high_po w=1.41 l=4.645
xrn2 linkn OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=4.645

* 1.2 pF puts the IF pole near 49 MHz at tt, well under the LO. Bottom
* plate on VDD, so its substrate capacitance sits on a quiet node.
xcp OUTP VDD sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
xcn OUTN VDD sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
.ends load
