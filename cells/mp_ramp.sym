v {xschem version=3.0.0 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 80 0 100 0 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VDD dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VSS dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VBP dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=RESET_B dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=INP dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=INM dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=PARK dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
T {@symname} -40 -96 0 0 0.3 0.3 {}
T {@name} 85 -95 0 0 0.2 0.2 {}
T {VDD} -75 -65 0 0 0.2 0.2 {}
T {VSS} -75 -45 0 0 0.2 0.2 {}
T {VBP} -75 -25 0 0 0.2 0.2 {}
T {RESET_B} -75 -5 0 0 0.2 0.2 {}
T {INP} -75 15 0 0 0.2 0.2 {}
T {INM} -75 35 0 0 0.2 0.2 {}
T {PARK} -75 55 0 0 0.2 0.2 {}
T {OUT} 45 -5 0 0 0.2 0.2 {}
