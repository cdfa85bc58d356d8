* Return-link mixer, top level

.subckt mixer RFP RFN LOP LON IFP IFN IREF RANGE VDD VSS VSSRF
xcore RFP RFN lop_g lon_g lobias IFP IFN IREF RANGE VDD VSS VSSRF mixer_core
xlo LOP LON lop_g lon_g lobias VSS lo_coupling
.ends mixer

* Mixer without its LO coupling, quad gates as ports
.subckt mixer_core RFP RFN GLOP GLON LOBIAS IFP IFN IREF RANGE VDD VSS VSSRF
xpair sp sn RFP RFN VSSRF VDD rf_pair
xquad outp outn sp sn GLOP GLON VSS quad
xload outp outn VDD VSS load
xbuf outp outn IFP IFN sinkbias sinkhigh VDD VSS if_buffer
xbias IREF RANGE RFP RFN LOBIAS sinkbias sinkhigh feed gatefeed VDD VSS bias
xreplica feed gatefeed LOBIAS VDD VSS replica
.ends mixer_core

