v {xschem version=3.0.0 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -90 -70 90 -70 {}
L 4 -90 70 90 70 {}
L 4 -90 -70 -90 70 {}
L 4 90 -70 90 70 {}
L 4 -110 -50 -90 -50 {}
B 5 -112.5 -52.5 -107.5 -47.5 {name=VDD dir=inout}
T {VDD} -85 -56 0 0 0.15 0.15 {}
L 4 -110 -30 -90 -30 {}
B 5 -112.5 -32.5 -107.5 -27.5 {name=VSS dir=inout}
T {VSS} -85 -36 0 0 0.15 0.15 {}
L 4 -110 -10 -90 -10 {}
B 5 -112.5 -12.5 -107.5 -7.5 {name=IUP dir=in}
T {IUP} -85 -16 0 0 0.15 0.15 {}
L 4 -110 10 -90 10 {}
B 5 -112.5 7.5 -107.5 12.5 {name=IDN dir=in}
T {IDN} -85 4 0 0 0.15 0.15 {}
L 4 -110 30 -90 30 {}
B 5 -112.5 27.5 -107.5 32.5 {name=UP dir=in}
T {UP} -85 24 0 0 0.15 0.15 {}
L 4 -110 50 -90 50 {}
B 5 -112.5 47.5 -107.5 52.5 {name=UPB dir=in}
T {UPB} -85 44 0 0 0.15 0.15 {}
L 4 90 -50 110 -50 {}
B 5 107.5 -52.5 112.5 -47.5 {name=DN dir=in}
T {DN} 85 -56 0 1 0.15 0.15 {}
L 4 90 -30 110 -30 {}
B 5 107.5 -32.5 112.5 -27.5 {name=DNB dir=in}
T {DNB} 85 -36 0 1 0.15 0.15 {}
L 4 90 -10 110 -10 {}
B 5 107.5 -12.5 112.5 -7.5 {name=EN dir=in}
T {EN} 85 -16 0 1 0.15 0.15 {}
L 4 90 10 110 10 {}
B 5 107.5 7.5 112.5 12.5 {name=SN dir=inout}
T {SN} 85 4 0 1 0.15 0.15 {}
L 4 90 30 110 30 {}
B 5 107.5 27.5 112.5 32.5 {name=X dir=inout}
T {X} 85 24 0 1 0.15 0.15 {}
T {@symname} -40 -90 0 0 0.2 0.2 {}
T {@name} -40 75 0 0 0.2 0.2 {}
