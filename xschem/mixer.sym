v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -120 -160 120 -160 {}
L 4 120 -160 120 160 {}
L 4 120 160 -120 160 {}
L 4 -120 160 -120 -160 {}
L 4 -140 -120 -120 -120 {}
L 4 -140 -80 -120 -80 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 20 -120 20 {}
L 4 120 -20 140 -20 {}
L 4 120 20 140 20 {}
L 4 -140 80 -120 80 {}
L 4 -140 120 -120 120 {}
L 4 0 -180 0 -160 {}
L 4 -40 160 -40 180 {}
L 4 40 160 40 180 {}
B 5 -142.5 -122.5 -137.5 -117.5 {name=RFP dir=in}
B 5 -142.5 -82.5 -137.5 -77.5 {name=RFN dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=LOP dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=LON dir=in}
B 5 137.5 -22.5 142.5 -17.5 {name=IFP dir=out}
B 5 137.5 17.5 142.5 22.5 {name=IFN dir=out}
B 5 -142.5 77.5 -137.5 82.5 {name=IREF dir=in}
B 5 -142.5 117.5 -137.5 122.5 {name=RANGE dir=in}
B 5 -2.5 -182.5 2.5 -177.5 {name=VDD dir=inout}
B 5 -42.5 177.5 -37.5 182.5 {name=VSS dir=inout}
B 5 37.5 177.5 42.5 182.5 {name=VSSRF dir=inout}
T {RFP} -115 -127 0 0 0.2 0.2 {}
T {RFN} -115 -87 0 0 0.2 0.2 {}
T {LOP} -115 -27 0 0 0.2 0.2 {}
T {LON} -115 13 0 0 0.2 0.2 {}
T {IFP} 115 -27 0 1 0.2 0.2 {}
T {IFN} 115 13 0 1 0.2 0.2 {}
T {IREF} -115 73 0 0 0.2 0.2 {}
T {RANGE} -115 113 0 0 0.2 0.2 {}
T {VDD} -15 -155 0 0 0.2 0.2 {}
T {VSS} -55 135 0 0 0.2 0.2 {}
T {VSSRF} 20 135 0 0 0.2 0.2 {}
T {@symname} -40 -40 0 0 0.3 0.3 {}
T {@name} 125 -185 0 0 0.2 0.2 {}
