* DTMOS gate loads
.subckt rf_gate_loads RFP RFN VDD VSS
* P-well to deep n-well junction of each DTMOS device
* The MOS card leaves the junction out, and the extraction of rf_pair holds
* only its area capacitance, 120 aF/um2. The drawn p-wells on RFP (the two
* outer wells) have 296.5 um2 and 97.5 um of edge, 115.5 fF at 0.75 V of
* reverse bias, and the one on RFN has 288.0 um2 and 70.8 um, 104.9 fF.
* Each diode carries what the extraction leaves out, 79.9 and 70.3 fF.
* ngspice divides the diode's series resistance by the unscaled area, and a
* real area leaves a false 11 uS on the gate, so the junction is given as
* sidewall on a vanishing area.
xdwp RFP VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=262
xdwn RFN VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=230
.ends rf_gate_loads
