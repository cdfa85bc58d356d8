* IF source-follower buffers

.subckt if_buffer OUTP OUTN IFP IFN SINKBIAS SINKHIGH VDD VSS
* Low-threshold followers, wide and short, each in its own p-well on deep
* n-well with the body on the source. With the body at VSS the gate-source
* drop reached 0.57 V at slow_cold and left the outputs at 0.165 V.
xfp VDD OUTP IFP IFP sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16
+ ad=11.6 as=13.05 pd=84.64 ps=95.22
xfn VDD OUTN IFN IFN sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16
+ ad=11.6 as=13.05 pd=84.64 ps=95.22

* Sinks of 10 uA in each range, plus 10 uA more in the high range
* Each half equals the IREF diode. W/L of 20 keeps them in weak inversion,
* saturated from about 0.1 V. The low range's smaller IF swing needs only
* half the current, and the 24 uW saved is its power margin under mismatch.
* The halves share one row's source strips, and only xsp owns the row's two
* outer ones, so the others carry less source area.
xsp IFP SINKBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4
+ ad=2.9 as=4.35 pd=21.16 ps=31.74
xsn IFN SINKBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4
+ ad=2.9 as=2.9 pd=21.16 ps=21.16
xsph IFP SINKHIGH VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4
+ ad=2.9 as=2.9 pd=21.16 ps=21.16
xsnh IFN SINKHIGH VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4
+ ad=2.9 as=2.9 pd=21.16 ps=21.16
.ends if_buffer
