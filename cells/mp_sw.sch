v {xschem version=3.0.0 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -1300 0 0 {name=p1 lab=VDD}
C {iopin.sym} 40 -1260 0 0 {name=p2 lab=VSS}
C {ipin.sym} 40 -1220 0 0 {name=p3 lab=IUPR}
C {ipin.sym} 40 -1180 0 0 {name=p4 lab=IDNR}
C {iopin.sym} 40 -1140 0 0 {name=p5 lab=SN}
C {iopin.sym} 40 -1100 0 0 {name=p6 lab=OUT}
C {iopin.sym} 40 -1060 0 0 {name=p7 lab=X}
C {iopin.sym} 40 -1020 0 0 {name=p8 lab=REP}
T {Replica switches and the spike filter of the slices' switch node SN} 40 -1420 0 0 0.30 0.30 {}
T {The replica's always-on switches are four copies of the slice switch on each side, so each} 40 -1385 0 0 0.18 0.18 {}
T {carries one unit's current at the slice's current density in both ranges.} 40 -1363 0 0 0.18 0.18 {}
T {replica up switches} 560 -1220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -1100 0 0 {name=MRU1
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -1130 2 0 {name=l_MRU1_d lab=IUPR}
C {lab_pin.sym} 580 -1100 0 0 {name=l_MRU1_g lab=VDD}
C {lab_pin.sym} 620 -1070 2 0 {name=l_MRU1_s lab=REP}
C {lab_pin.sym} 620 -1100 2 0 {name=l_MRU1_b lab=VSS}
T {copy of MSA} 670 -1112 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -940 0 0 {name=MRU2
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -970 2 0 {name=l_MRU2_d lab=IUPR}
C {lab_pin.sym} 580 -940 0 0 {name=l_MRU2_g lab=VDD}
C {lab_pin.sym} 620 -910 2 0 {name=l_MRU2_s lab=REP}
C {lab_pin.sym} 620 -940 2 0 {name=l_MRU2_b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -780 0 0 {name=MRU3
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -810 2 0 {name=l_MRU3_d lab=IUPR}
C {lab_pin.sym} 580 -780 0 0 {name=l_MRU3_g lab=VDD}
C {lab_pin.sym} 620 -750 2 0 {name=l_MRU3_s lab=REP}
C {lab_pin.sym} 620 -780 2 0 {name=l_MRU3_b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -620 0 0 {name=MRU4
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -650 2 0 {name=l_MRU4_d lab=IUPR}
C {lab_pin.sym} 580 -620 0 0 {name=l_MRU4_g lab=VDD}
C {lab_pin.sym} 620 -590 2 0 {name=l_MRU4_s lab=REP}
C {lab_pin.sym} 620 -620 2 0 {name=l_MRU4_b lab=VSS}
T {replica down switches} 960 -1220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -1100 0 0 {name=MRD1
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -1130 2 0 {name=l_MRD1_d lab=REP}
C {lab_pin.sym} 980 -1100 0 0 {name=l_MRD1_g lab=VDD}
C {lab_pin.sym} 1020 -1070 2 0 {name=l_MRD1_s lab=IDNR}
C {lab_pin.sym} 1020 -1100 2 0 {name=l_MRD1_b lab=VSS}
T {copy of MSC} 1070 -1112 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -940 0 0 {name=MRD2
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -970 2 0 {name=l_MRD2_d lab=REP}
C {lab_pin.sym} 980 -940 0 0 {name=l_MRD2_g lab=VDD}
C {lab_pin.sym} 1020 -910 2 0 {name=l_MRD2_s lab=IDNR}
C {lab_pin.sym} 1020 -940 2 0 {name=l_MRD2_b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -780 0 0 {name=MRD3
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -810 2 0 {name=l_MRD3_d lab=REP}
C {lab_pin.sym} 980 -780 0 0 {name=l_MRD3_g lab=VDD}
C {lab_pin.sym} 1020 -750 2 0 {name=l_MRD3_s lab=IDNR}
C {lab_pin.sym} 1020 -780 2 0 {name=l_MRD3_b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -620 0 0 {name=MRD4
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -650 2 0 {name=l_MRD4_d lab=REP}
C {lab_pin.sym} 980 -620 0 0 {name=l_MRD4_g lab=VDD}
C {lab_pin.sym} 1020 -590 2 0 {name=l_MRD4_s lab=IDNR}
C {lab_pin.sym} 1020 -620 2 0 {name=l_MRD4_b lab=VSS}
T {spike filter} 1360 -1220 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1400 -1100 0 0 {name=R1
w=8e-6
l=6e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1400 -1130 0 0 {name=l_R1_p lab=SN}
C {lab_pin.sym} 1400 -1070 0 0 {name=l_R1_m lab=OUT}
T {222 ohm (8u x 6u): holds the switching edges on SN, ripple 2.8 mV at ff_hot} 1430 -1112 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -940 0 0 {name=C12
model=cap_cmim
w=52e-6
l=52e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1400 -970 0 0 {name=l_C12_p lab=SN}
C {lab_pin.sym} 1400 -910 0 0 {name=l_C12_m lab=X}
T {4 pF, 0.9 ns with R1; it returns to X, which follows VCTRL} 1430 -952 0 0 0.20 0.20 {}
