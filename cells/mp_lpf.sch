v {xschem version=3.0.0 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {2 kohm + 20 pF zero near 4 MHz, 2 pF shunt pole near 44 MHz} 40 -420 0 0 0.3 0.3 {}
C {iopin.sym} 40 -300 2 0 {name=p1 lab=VCTRL}
C {iopin.sym} 40 -100 2 0 {name=p2 lab=VSS}
C {sg13g2_pr/rppd.sym} 200 -240 0 0 {name=R1
w=1e-6
l=7.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 -270 0 0 {name=p3 lab=VCTRL}
C {lab_pin.sym} 200 -210 0 0 {name=p4 lab=NZ}
C {sg13g2_pr/cap_cmim.sym} 200 -140 0 0 {name=C1
model=cap_cmim
w=115e-6
l=115e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 200 -170 0 0 {name=p5 lab=NZ}
C {lab_pin.sym} 200 -110 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 360 -240 0 0 {name=C2
model=cap_cmim
w=36.5e-6
l=36.5e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 360 -270 0 0 {name=p7 lab=VCTRL}
C {lab_pin.sym} 360 -210 0 0 {name=p8 lab=VSS}
