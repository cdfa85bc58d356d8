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
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=RFP dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=RFN dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {RFP} -55 -27 0 0 0.2 0.2 {}
T {RFN} -55 13 0 0 0.2 0.2 {}
T {VDD} 5 -37 0 0 0.2 0.2 {}
T {VSS} 5 23 0 0 0.2 0.2 {}
T {@symname} -55 -65 0 0 0.2 0.2 {}
T {@name} 65 -20 0 0 0.2 0.2 {}
