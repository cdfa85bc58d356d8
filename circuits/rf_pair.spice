* DTMOS RF transconductance pair

.subckt rf_pair DP DN GP GN VSSRF VDD
* VDD only ties the deep n-well, which the MOS card does not model.
* W 320 um at L 0.3 um puts the fast_hot gate at 0.436 V for 130 uA (DC sweep)
* and gives 96 um2 against the 31 um2 mismatch floor. 32 fingers of 10 um,
* sources on both outer ends.
xmp DP GP VSSRF GP sky130_fd_pr__nfet_01v8 w=320 l=0.3 nf=32
+ ad=46.4 as=49.3 pd=329.28 ps=349.86
xmn DN GN VSSRF GN sky130_fd_pr__nfet_01v8 w=320 l=0.3 nf=32
+ ad=46.4 as=49.3 pd=329.28 ps=349.86
.ends rf_pair
