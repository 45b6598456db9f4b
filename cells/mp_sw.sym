v {xschem version=3.0.0 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}

L 4 -90 -110 90 -110 {}
L 4 -90 110 90 110 {}
L 4 -90 -110 -90 110 {}
L 4 90 -110 90 110 {}
L 4 -110 -90 -90 -90 {}
L 4 -110 -70 -90 -70 {}
L 4 -110 -50 -90 -50 {}
L 4 -110 -30 -90 -30 {}
L 4 -110 -10 -90 -10 {}
L 4 -110 10 -90 10 {}
L 4 -110 30 -90 30 {}
L 4 -110 50 -90 50 {}
L 4 -110 70 -90 70 {}
L 4 -110 90 -90 90 {}
L 4 90 -90 110 -90 {}
L 4 90 -70 110 -70 {}
L 4 90 -50 110 -50 {}
B 5 -112.5 -92.5 -107.5 -87.5 {name=VDD dir=inout}
B 5 -112.5 -72.5 -107.5 -67.5 {name=VSS dir=inout}
B 5 -112.5 -52.5 -107.5 -47.5 {name=IUP dir=in}
B 5 -112.5 -32.5 -107.5 -27.5 {name=IDN dir=in}
B 5 -112.5 -12.5 -107.5 -7.5 {name=IUPR dir=in}
B 5 -112.5 7.5 -107.5 12.5 {name=IDNR dir=in}
B 5 -112.5 27.5 -107.5 32.5 {name=UP dir=in}
B 5 -112.5 47.5 -107.5 52.5 {name=UPB dir=in}
B 5 -112.5 67.5 -107.5 72.5 {name=DN dir=in}
B 5 -112.5 87.5 -107.5 92.5 {name=DNB dir=in}
B 5 107.5 -92.5 112.5 -87.5 {name=OUT dir=inout}
B 5 107.5 -72.5 112.5 -67.5 {name=X dir=inout}
B 5 107.5 -52.5 112.5 -47.5 {name=REP dir=inout}
T {@symname} -60 -140 0 0 0.3 0.3 {}
T {@name} 95 -130 0 0 0.2 0.2 {}
T {VDD} -85 -95 0 0 0.2 0.2 {}
T {VSS} -85 -75 0 0 0.2 0.2 {}
T {IUP} -85 -55 0 0 0.2 0.2 {}
T {IDN} -85 -35 0 0 0.2 0.2 {}
T {IUPR} -85 -15 0 0 0.2 0.2 {}
T {IDNR} -85 5 0 0 0.2 0.2 {}
T {UP} -85 25 0 0 0.2 0.2 {}
T {UPB} -85 45 0 0 0.2 0.2 {}
T {DN} -85 65 0 0 0.2 0.2 {}
T {DNB} -85 85 0 0 0.2 0.2 {}
T {OUT} 85 -95 0 1 0.2 0.2 {}
T {X} 85 -75 0 1 0.2 0.2 {}
T {REP} 85 -55 0 1 0.2 0.2 {}
