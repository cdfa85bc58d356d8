DTMOS gate voltage at 130 uA against size
.param vdd=1.2
.param ld=0.3
vdrain d 0 0.3
vgate g 0 0.45

* candidate sizes, body on gate, 20 fingers each
.subckt dt d g w=210 l=0.3 nf=20
xm1 d g 0 g sky130_fd_pr__nfet_01v8 w={w} l={l} nf={nf}
+ ad={int((nf+1)/2)*w/nf*0.29} as={int((nf+2)/2)*w/nf*0.29}
+ pd={2*int((nf+1)/2)*(w/nf+0.29)} ps={2*int((nf+2)/2)*(w/nf+0.29)}
.ends
vd1 d d1 0
x1 d1 g dt w=280 l=0.3
vd2 d d2 0
x2 d2 g dt w=320 l=0.3
vd3 d d3 0
x3 d3 g dt w=360 l=0.3
vd4 d d4 0
x4 d4 g dt w=300 l=0.4
vd5 d d5 0
x5 d5 g dt w=360 l=0.4
vd6 d d6 0
x6 d6 g dt w=420 l=0.4
vd7 d d7 0
x7 d7 g dt w=360 l=0.5
vd8 d d8 0
x8 d8 g dt w=420 l=0.5
vd9 d d9 0
x9 d9 g dt w=300 l=0.25
vd10 d d10 0
x10 d10 g dt w=360 l=0.25
.control
set num_threads=1
dc vgate 0.25 0.7 0.001
meas dc vg1 find v(g) when i(vd1)=130u
meas dc vg2 find v(g) when i(vd2)=130u
meas dc vg3 find v(g) when i(vd3)=130u
meas dc vg4 find v(g) when i(vd4)=130u
meas dc vg5 find v(g) when i(vd5)=130u
meas dc vg6 find v(g) when i(vd6)=130u
meas dc vg7 find v(g) when i(vd7)=130u
meas dc vg8 find v(g) when i(vd8)=130u
meas dc vg9 find v(g) when i(vd9)=130u
meas dc vg10 find v(g) when i(vd10)=130u
.endc
.end
