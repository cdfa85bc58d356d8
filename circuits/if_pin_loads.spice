* IF pin loads

.subckt if_pin_loads IFP IFN VDD VSS
* P-well to deep n-well junction of each IF follower
* The follower's body is its source, so its well sits on the IF pin. The MOS
* card leaves the junction out, and the extraction of if_buffer holds only its
* area capacitance, 120 aF/um2. Each drawn p-well has 68.0 um2 and 33.2 um of
* edge, 29.8 fF at 0.75 V of reverse bias, of which the extraction holds
* 8.2 fF, so each diode carries the other 21.6 fF.
* ngspice divides the diode's series resistance by the unscaled area, and a
* real area leaves a false 11 uS on the pin, so the junction is given as
* sidewall on a vanishing area.
xdwp IFP VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=71
xdwn IFN VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=71
.ends if_pin_loads
