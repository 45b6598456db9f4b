v {xschem version=3.0.0 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VCTRL dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=VSS dir=inout}
T {@symname} -40 -6 0 0 0.3 0.3 {}
T {@name} 65 -55 0 0 0.2 0.2 {}
T {VCTRL} -55 -25 0 0 0.2 0.2 {}
T {VSS} -55 15 0 0 0.2 0.2 {}
