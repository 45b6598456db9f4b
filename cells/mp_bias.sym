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
L 4 -110 -10 -90 -10 {}
L 4 -110 10 -90 10 {}
L 4 90 -30 110 -30 {}
L 4 90 -10 110 -10 {}
L 4 90 10 110 10 {}
L 4 90 30 110 30 {}
B 5 -112.5 -32.5 -107.5 -27.5 {name=VDD dir=inout}
B 5 -112.5 -12.5 -107.5 -7.5 {name=VSS dir=inout}
B 5 -112.5 7.5 -107.5 12.5 {name=IBIAS dir=in}
B 5 107.5 -32.5 112.5 -27.5 {name=VBN dir=out}
B 5 107.5 -12.5 112.5 -7.5 {name=VBNC dir=out}
B 5 107.5 7.5 112.5 12.5 {name=VBP dir=out}
B 5 107.5 27.5 112.5 32.5 {name=VBPC dir=out}
T {@symname} -60 -80 0 0 0.3 0.3 {}
T {@name} 95 -70 0 0 0.2 0.2 {}
T {VDD} -85 -35 0 0 0.2 0.2 {}
T {VSS} -85 -15 0 0 0.2 0.2 {}
T {IBIAS} -85 5 0 0 0.2 0.2 {}
T {VBN} 85 -35 0 1 0.2 0.2 {}
T {VBNC} 85 -15 0 1 0.2 0.2 {}
T {VBP} 85 5 0 1 0.2 0.2 {}
T {VBPC} 85 25 0 1 0.2 0.2 {}
