* LO switching quad

.subckt quad OUTP OUTN SP SN LOP LON VSS
* 16 um at L 0.15 um: 70 uA each at the LO zero crossing stays in moderate
* inversion, and the small gate keeps the LO load light.
xm1 OUTP LOP SP VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74
xm2 OUTN LON SP VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74
xm3 OUTP LON SN VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74
xm4 OUTN LOP SN VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74
.ends quad
