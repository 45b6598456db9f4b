v {xschem version=3.0.0 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -900 0 0 {name=p1 lab=VDD}
C {iopin.sym} 40 -860 0 0 {name=p2 lab=VSS}
C {ipin.sym} 40 -820 0 0 {name=p3 lab=IBIAS}
C {opin.sym} 40 -780 0 0 {name=p4 lab=VBN}
C {opin.sym} 40 -740 0 0 {name=p5 lab=VBNC}
C {opin.sym} 40 -700 0 0 {name=p6 lab=VBP}
C {opin.sym} 40 -660 0 0 {name=p7 lab=VBPC}
T {Cascoded mirror bias: 10 uA reference plus 10 + 5 + 5 uA branches} 40 -1000 0 0 0.30 0.30 {}
T {NMOS reference, 10 uA} 200 -620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -400 0 0 {name=M1
l=2.5u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 260 -430 2 0 {name=l1 lab=NR1}
C {lab_pin.sym} 220 -400 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 260 -370 2 0 {name=l3 lab=VSS}
C {lab_pin.sym} 260 -400 2 0 {name=l4 lab=VSS}
T {unit density: 20u/2.5u at 25 uA} 310 -412 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -520 0 0 {name=M2
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 260 -550 2 0 {name=l5 lab=IBIAS}
C {lab_pin.sym} 220 -520 0 0 {name=l6 lab=VBNC}
C {lab_pin.sym} 260 -490 2 0 {name=l7 lab=NR1}
C {lab_pin.sym} 260 -520 2 0 {name=l8 lab=VSS}
T {cascode, unit density} 310 -532 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 240 -720 0 0 {name=R1
w=0.5u
l=20u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 240 -750 2 0 {name=l9 lab=IBIAS}
C {lab_pin.sym} 240 -690 2 0 {name=l10 lab=VBN}
T {10 k, no DC current; isolates the diode loop from the VBN gate load} 260 -728 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -200 0 0 {name=M3
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 260 -230 2 0 {name=l11 lab=IBIAS}
C {lab_pin.sym} 220 -200 0 0 {name=l12 lab=IBIAS}
C {lab_pin.sym} 260 -170 2 0 {name=l13 lab=VBNC}
C {lab_pin.sym} 260 -200 2 0 {name=l14 lab=VSS}
T {start-up: clamps IBIAS into VBNC; off in operation, IBIAS below VBNC} 310 -212 0 0 0.20 0.20 {}
T {VBP reference, 10 uA} 760 -620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -560 0 0 {name=M4
l=2u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -530 2 0 {name=l15 lab=PR1}
C {lab_pin.sym} 780 -560 0 0 {name=l16 lab=VBP}
C {lab_pin.sym} 820 -590 2 0 {name=l17 lab=VDD}
C {lab_pin.sym} 820 -560 2 0 {name=l18 lab=VDD}
T {4 x 2u/2u at 2.5 uA each} 870 -572 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -440 0 0 {name=M5
l=0.5u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -410 2 0 {name=l19 lab=VBP}
C {lab_pin.sym} 780 -440 0 0 {name=l20 lab=VBPC}
C {lab_pin.sym} 820 -470 2 0 {name=l21 lab=PR1}
C {lab_pin.sym} 820 -440 2 0 {name=l22 lab=VDD}
T {cascode, unit density} 870 -452 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=M6
l=2.5u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -230 2 0 {name=l23 lab=NR2}
C {lab_pin.sym} 780 -200 0 0 {name=l24 lab=VBN}
C {lab_pin.sym} 820 -170 2 0 {name=l25 lab=VSS}
C {lab_pin.sym} 820 -200 2 0 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -320 0 0 {name=M7
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -350 2 0 {name=l27 lab=VBP}
C {lab_pin.sym} 780 -320 0 0 {name=l28 lab=VBNC}
C {lab_pin.sym} 820 -290 2 0 {name=l29 lab=NR2}
C {lab_pin.sym} 820 -320 2 0 {name=l30 lab=VSS}
T {VBNC, 5 uA} 1320 -620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -560 0 0 {name=M8
l=2u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1380 -530 2 0 {name=l31 lab=PR3}
C {lab_pin.sym} 1340 -560 0 0 {name=l32 lab=VBP}
C {lab_pin.sym} 1380 -590 2 0 {name=l33 lab=VDD}
C {lab_pin.sym} 1380 -560 2 0 {name=l34 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -440 0 0 {name=M9
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1380 -410 2 0 {name=l35 lab=VBNC}
C {lab_pin.sym} 1340 -440 0 0 {name=l36 lab=VBPC}
C {lab_pin.sym} 1380 -470 2 0 {name=l37 lab=PR3}
C {lab_pin.sym} 1380 -440 2 0 {name=l38 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 -260 0 0 {name=M10
l=3.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1380 -290 2 0 {name=l39 lab=VBNC}
C {lab_pin.sym} 1340 -260 0 0 {name=l40 lab=VBNC}
C {lab_pin.sym} 1380 -230 2 0 {name=l41 lab=VSS}
C {lab_pin.sym} 1380 -260 2 0 {name=l42 lab=VSS}
T {sets unit source drains at 0.15 to 0.2 V} 1430 -272 0 0 0.20 0.20 {}
T {VBPC, 5 uA} 1880 -620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -560 0 0 {name=M11
l=2.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1940 -530 2 0 {name=l43 lab=VBPC}
C {lab_pin.sym} 1900 -560 0 0 {name=l44 lab=VBPC}
C {lab_pin.sym} 1940 -590 2 0 {name=l45 lab=VDD}
C {lab_pin.sym} 1940 -560 2 0 {name=l46 lab=VDD}
T {sets up source drains near VDD - 0.33 V} 1990 -572 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -320 0 0 {name=M12
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1940 -350 2 0 {name=l47 lab=VBPC}
C {lab_pin.sym} 1900 -320 0 0 {name=l48 lab=VBNC}
C {lab_pin.sym} 1940 -290 2 0 {name=l49 lab=NR4}
C {lab_pin.sym} 1940 -320 2 0 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -200 0 0 {name=M13
l=2.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1940 -230 2 0 {name=l51 lab=NR4}
C {lab_pin.sym} 1900 -200 0 0 {name=l52 lab=VBN}
C {lab_pin.sym} 1940 -170 2 0 {name=l53 lab=VSS}
C {lab_pin.sym} 1940 -200 2 0 {name=l54 lab=VSS}
