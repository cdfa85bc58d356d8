* Return-link mixer, top level

.subckt mixer RFP RFN LOP LON IFP IFN IREF RANGE VDD VSS VSSRF
xpair sp sn RFP RFN VSSRF VDD rf_pair
xquad outp outn sp sn lop_g lon_g VSS quad
xload outp outn VDD VSS load
xlo LOP LON lop_g lon_g lobias VSS lo_coupling
xbuf outp outn IFP IFN sinkbias VDD VSS if_buffer
xbias IREF RANGE RFP RFN lobias sinkbias VDD VSS bias

* P-well to deep n-well junction of each DTMOS device
* The MOS card and capacitance extraction both leave it out. The drawn
* p-wells of one device (two units) have 300 um2 and 100 um of edge, 117 fF
* at 0.75 V of reverse bias. ngspice divides the diode's series resistance
* by the unscaled area, and at 300 the near-zero resistance leaves a false
* 11 uS on the gate. The same 117 fF is therefore given as 384 um of
* sidewall on a vanishing area.
xdwp RFP VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=384
xdwn RFN VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=384

* Estimated wire loads
cwrfp RFP VSS 25f
cwrfn RFN VSS 25f
cwsp sp VSS 15f
cwsn sn VSS 15f
cwlop lop_g VSS 15f
cwlon lon_g VSS 15f
cwoutp outp VSS 20f
cwoutn outn VSS 20f
cwifp IFP VSS 30f
cwifn IFN VSS 30f
.ends mixer
