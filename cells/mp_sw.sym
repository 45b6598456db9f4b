v {xschem version=3.0.0 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -90 -50 90 -50 {}
L 4 -90 50 90 50 {}
L 4 -90 -50 -90 50 {}
L 4 90 -50 90 50 {}
L 4 -110 -30 -90 -30 {}
B 5 -112.5 -32.5 -107.5 -27.5 {name=VDD dir=inout}
T {VDD} -85 -36 0 0 0.15 0.15 {}
L 4 -110 -10 -90 -10 {}
B 5 -112.5 -12.5 -107.5 -7.5 {name=VSS dir=inout}
T {VSS} -85 -16 0 0 0.15 0.15 {}
L 4 -110 10 -90 10 {}
B 5 -112.5 7.5 -107.5 12.5 {name=IUPR dir=in}
T {IUPR} -85 4 0 0 0.15 0.15 {}
L 4 -110 30 -90 30 {}
B 5 -112.5 27.5 -107.5 32.5 {name=IDNR dir=in}
T {IDNR} -85 24 0 0 0.15 0.15 {}
L 4 90 -30 110 -30 {}
B 5 107.5 -32.5 112.5 -27.5 {name=SN dir=inout}
T {SN} 85 -36 0 1 0.15 0.15 {}
L 4 90 -10 110 -10 {}
B 5 107.5 -12.5 112.5 -7.5 {name=OUT dir=inout}
T {OUT} 85 -16 0 1 0.15 0.15 {}
L 4 90 10 110 10 {}
B 5 107.5 7.5 112.5 12.5 {name=X dir=inout}
T {X} 85 4 0 1 0.15 0.15 {}
L 4 90 30 110 30 {}
B 5 107.5 27.5 112.5 32.5 {name=REP dir=inout}
T {REP} 85 24 0 1 0.15 0.15 {}
T {@symname} -40 -70 0 0 0.2 0.2 {}
T {@name} -40 55 0 0 0.2 0.2 {}
