DTMOS gate voltage at 130 uA against device size
.param vdd=1.2
vdrain drain 0 0.3
vgate gate 0 0.45

* candidate devices, body on gate, 10 um fingers as in rf_pair
.subckt dtmos_candidate d g w=320 l=0.3 nf=32
xm d g 0 g sky130_fd_pr__nfet_01v8 w={w} l={l} nf={nf}
+ ad={floor((nf+1)/2)*w/nf*0.29} as={floor((nf+2)/2)*w/nf*0.29}
+ pd={2*floor((nf+1)/2)*(w/nf+0.29)} ps={2*floor((nf+2)/2)*(w/nf+0.29)}
.ends dtmos_candidate

vi210 drain d210 0
x210 d210 gate dtmos_candidate w=210 l=0.3 nf=21
vi280 drain d280 0
x280 d280 gate dtmos_candidate w=280 l=0.3 nf=28
vi320 drain d320 0
x320 d320 gate dtmos_candidate w=320 l=0.3 nf=32
vi360 drain d360 0
x360 d360 gate dtmos_candidate w=360 l=0.3 nf=36
vi300s drain d300s 0
x300s d300s gate dtmos_candidate w=300 l=0.25 nf=30
vi420l drain d420l 0
x420l d420l gate dtmos_candidate w=420 l=0.4 nf=42

.control
set num_threads=1
dc vgate 0.3 0.65 0.0005

* find each gate voltage at 130 uA
meas dc vgate_w210_l030 find v(gate) when i(vi210)=130u
meas dc vgate_w280_l030 find v(gate) when i(vi280)=130u
meas dc vgate_w320_l030 find v(gate) when i(vi320)=130u
meas dc vgate_w360_l030 find v(gate) when i(vi360)=130u
meas dc vgate_w300_l025 find v(gate) when i(vi300s)=130u
meas dc vgate_w420_l040 find v(gate) when i(vi420l)=130u
.endc
.end
