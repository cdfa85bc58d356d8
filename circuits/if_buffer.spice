* IF source-follower buffers

.subckt if_buffer OUTP OUTN IFP IFN SINKBIAS VDD VSS
* Low-threshold followers, wide and short, to keep their gate-source drop
* near 0.53 V at 20 uA with the body at VSS. That leaves the sinks about
* 0.15 V at slow_cold.
xfp VDD OUTP IFP VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8
+ ad=5.8 as=7.25 pd=42.32 ps=52.9
xfn VDD OUTN IFN VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8
+ ad=5.8 as=7.25 pd=42.32 ps=52.9

* Sinks of 20 uA, twice the IREF diode. W/L of 40 keeps them in weak
* inversion, saturated from about 0.1 V.
xsp IFP SINKBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8
+ ad=5.8 as=7.25 pd=42.32 ps=52.9
xsn IFN SINKBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8
+ ad=5.8 as=7.25 pd=42.32 ps=52.9
.ends if_buffer
