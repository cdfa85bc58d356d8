* DTMOS RF transconductance pair

.subckt rf_pair DP DN GP GN VSSRF VDD
* VDD only ties the deep n-well, which the MOS card does not model.
* W 320 um at L 0.3 um puts the fast_hot gate at 0.436 V for 130 uA (DC sweep)
* and gives 96 um2 against the 31 um2 mismatch floor. 32 fingers of 10 um,
* drawn as two units of 16 with sources on both outer ends of each, so 18
* source strips and 16 drain strips.
xmp DP GP VSSRF GP sky130_fd_pr__nfet_01v8 w=320 l=0.3 nf=32
+ ad=46.4 as=52.2 pd=329.28 ps=370.44
xmn DN GN VSSRF GN sky130_fd_pr__nfet_01v8 w=320 l=0.3 nf=32
+ ad=46.4 as=52.2 pd=329.28 ps=370.44
.ends rf_pair
