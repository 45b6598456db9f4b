v {xschem version=3.0.0 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -90 -100 90 -100 {}
L 4 -90 100 90 100 {}
L 4 -90 -100 -90 100 {}
L 4 90 -100 90 100 {}
L 4 -110 -80 -90 -80 {}
B 5 -112.5 -82.5 -107.5 -77.5 {name=VDD dir=inout}
T {VDD} -85 -86 0 0 0.15 0.15 {}
L 4 -110 -60 -90 -60 {}
B 5 -112.5 -62.5 -107.5 -57.5 {name=VSS dir=inout}
T {VSS} -85 -66 0 0 0.15 0.15 {}
L 4 -110 -40 -90 -40 {}
B 5 -112.5 -42.5 -107.5 -37.5 {name=VBN dir=in}
T {VBN} -85 -46 0 0 0.15 0.15 {}
L 4 -110 -20 -90 -20 {}
B 5 -112.5 -22.5 -107.5 -17.5 {name=VBNC dir=in}
T {VBNC} -85 -26 0 0 0.15 0.15 {}
L 4 -110 0 -90 0 {}
B 5 -112.5 -2.5 -107.5 2.5 {name=VBP dir=in}
T {VBP} -85 -6 0 0 0.15 0.15 {}
L 4 -110 20 -90 20 {}
B 5 -112.5 17.5 -107.5 22.5 {name=VBPC dir=in}
T {VBPC} -85 14 0 0 0.15 0.15 {}
L 4 -110 40 -90 40 {}
B 5 -112.5 37.5 -107.5 42.5 {name=VGP dir=in}
T {VGP} -85 34 0 0 0.15 0.15 {}
L 4 -110 60 -90 60 {}
B 5 -112.5 57.5 -107.5 62.5 {name=IUP1 dir=out}
T {IUP1} -85 54 0 0 0.15 0.15 {}
L 4 -110 80 -90 80 {}
B 5 -112.5 77.5 -107.5 82.5 {name=IUP2 dir=out}
T {IUP2} -85 74 0 0 0.15 0.15 {}
L 4 90 -80 110 -80 {}
B 5 107.5 -82.5 112.5 -77.5 {name=IUP3 dir=out}
T {IUP3} 85 -86 0 1 0.15 0.15 {}
L 4 90 -60 110 -60 {}
B 5 107.5 -62.5 112.5 -57.5 {name=IUP4 dir=out}
T {IUP4} 85 -66 0 1 0.15 0.15 {}
L 4 90 -40 110 -40 {}
B 5 107.5 -42.5 112.5 -37.5 {name=IDN1 dir=out}
T {IDN1} 85 -46 0 1 0.15 0.15 {}
L 4 90 -20 110 -20 {}
B 5 107.5 -22.5 112.5 -17.5 {name=IDN2 dir=out}
T {IDN2} 85 -26 0 1 0.15 0.15 {}
L 4 90 0 110 0 {}
B 5 107.5 -2.5 112.5 2.5 {name=IDN3 dir=out}
T {IDN3} 85 -6 0 1 0.15 0.15 {}
L 4 90 20 110 20 {}
B 5 107.5 17.5 112.5 22.5 {name=IDN4 dir=out}
T {IDN4} 85 14 0 1 0.15 0.15 {}
L 4 90 40 110 40 {}
B 5 107.5 37.5 112.5 42.5 {name=IUPR dir=out}
T {IUPR} 85 34 0 1 0.15 0.15 {}
L 4 90 60 110 60 {}
B 5 107.5 57.5 112.5 62.5 {name=IDNR dir=out}
T {IDNR} 85 54 0 1 0.15 0.15 {}
T {@symname} -40 -120 0 0 0.2 0.2 {}
T {@name} -40 105 0 0 0.2 0.2 {}
