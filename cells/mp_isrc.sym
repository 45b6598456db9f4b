v {xschem version=3.0.0 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}

L 4 -100 -90 100 -90 {}
L 4 -100 90 100 90 {}
L 4 -100 -90 -100 90 {}
L 4 100 -90 100 90 {}
L 4 -120 -70 -100 -70 {}
L 4 -120 -50 -100 -50 {}
L 4 -120 -30 -100 -30 {}
L 4 -120 -10 -100 -10 {}
L 4 -120 10 -100 10 {}
L 4 -120 30 -100 30 {}
L 4 -120 50 -100 50 {}
L 4 -120 70 -100 70 {}
L 4 100 -70 120 -70 {}
L 4 100 -50 120 -50 {}
L 4 100 -30 120 -30 {}
L 4 100 -10 120 -10 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=VDD dir=inout}
B 5 -122.5 -52.5 -117.5 -47.5 {name=VSS dir=inout}
B 5 -122.5 -32.5 -117.5 -27.5 {name=VBN dir=in}
B 5 -122.5 -12.5 -117.5 -7.5 {name=VBNC dir=in}
B 5 -122.5 7.5 -117.5 12.5 {name=VBP dir=in}
B 5 -122.5 27.5 -117.5 32.5 {name=VBPC dir=in}
B 5 -122.5 47.5 -117.5 52.5 {name=VGP dir=in}
B 5 -122.5 67.5 -117.5 72.5 {name=RANGE dir=in}
B 5 117.5 -72.5 122.5 -67.5 {name=IUP dir=out}
B 5 117.5 -52.5 122.5 -47.5 {name=IDN dir=out}
B 5 117.5 -32.5 122.5 -27.5 {name=IUPR dir=out}
B 5 117.5 -12.5 122.5 -7.5 {name=IDNR dir=out}
T {@symname} -70 -120 0 0 0.3 0.3 {}
T {@name} 105 -110 0 0 0.2 0.2 {}
T {VDD} -95 -75 0 0 0.2 0.2 {}
T {VSS} -95 -55 0 0 0.2 0.2 {}
T {VBN} -95 -35 0 0 0.2 0.2 {}
T {VBNC} -95 -15 0 0 0.2 0.2 {}
T {VBP} -95 5 0 0 0.2 0.2 {}
T {VBPC} -95 25 0 0 0.2 0.2 {}
T {VGP} -95 45 0 0 0.2 0.2 {}
T {RANGE} -95 65 0 0 0.2 0.2 {}
T {IUP} 95 -75 0 1 0.2 0.2 {}
T {IDN} 95 -55 0 1 0.2 0.2 {}
T {IUPR} 95 -35 0 1 0.2 0.2 {}
T {IDNR} 95 -15 0 1 0.2 0.2 {}
