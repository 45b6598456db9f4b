v {xschem version=3.0.0 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Replica amplifier with the replica-node compensation} 40 -1260 0 0 0.4 0.4 {}
T {Degenerated PMOS pair: gm near 25 uS keeps the Miller unity gain near 200 kHz with 20 pF} 40 -1220 0 0 0.25 0.25 {}
T {Rz-Cz at INP: zero near 350 kHz, loop crossover near 1 MHz} 40 -1190 0 0 0.25 0.25 {}
T {RESET_B low: M7 diode-connected so OUT settles near VBP without loading it,
first-stage outputs shorted and INP held at PARK so the release gives no kick} 40 -1160 0 0 0.25 0.25 {}
C {iopin.sym} 40 -1080 2 0 {name=p1 lab=VDD}
C {iopin.sym} 40 -1050 2 0 {name=p2 lab=VSS}
C {ipin.sym} 40 -1020 0 0 {name=p3 lab=VBP}
C {ipin.sym} 40 -990 0 0 {name=p4 lab=RESET_B}
C {ipin.sym} 40 -960 0 0 {name=p5 lab=INP}
C {ipin.sym} 40 -930 0 0 {name=p6 lab=INM}
C {ipin.sym} 40 -900 0 0 {name=p8 lab=PARK}
C {opin.sym} 40 -870 0 0 {name=p7 lab=OUT}
T {tails, one VBP unit each} 160 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -800 0 0 {name=MT1
l=2u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -830 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 180 -800 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 220 -770 0 1 {name=l3 lab=S1}
C {lab_pin.sym} 220 -800 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -800 0 0 {name=MT2
l=2u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -830 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 380 -800 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} 420 -770 0 1 {name=l7 lab=S2}
C {lab_pin.sym} 420 -800 0 1 {name=l8 lab=VDD}
T {degeneration, 59 k} 560 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -800 0 0 {name=RD
w=0.5e-6
l=113e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 -830 0 0 {name=l9 lab=S1}
C {lab_pin.sym} 600 -770 0 0 {name=l10 lab=S2}
T {input pair, own wells, weak inversion for headroom} 160 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -640 0 0 {name=M1
l=2u
w=40u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -670 0 1 {name=l11 lab=S1}
C {lab_pin.sym} 180 -640 0 0 {name=l12 lab=INP}
C {lab_pin.sym} 220 -610 0 1 {name=l13 lab=D1}
C {lab_pin.sym} 220 -640 0 1 {name=l14 lab=S1}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -640 0 0 {name=M2
l=2u
w=40u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -670 0 1 {name=l15 lab=S2}
C {lab_pin.sym} 380 -640 0 0 {name=l16 lab=INM}
C {lab_pin.sym} 420 -610 0 1 {name=l17 lab=D2}
C {lab_pin.sym} 420 -640 0 1 {name=l18 lab=S2}
T {mirror, diode on the INM side} 160 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -480 0 0 {name=M4
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -510 0 1 {name=l19 lab=D1}
C {lab_pin.sym} 180 -480 0 0 {name=l20 lab=D2}
C {lab_pin.sym} 220 -450 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 220 -480 0 1 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -480 0 0 {name=M3
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -510 0 1 {name=l23 lab=D2}
C {lab_pin.sym} 380 -480 0 0 {name=l24 lab=D2}
C {lab_pin.sym} 420 -450 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 420 -480 0 1 {name=l26 lab=VSS}
T {second stage, 15 uA} 760 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -800 0 0 {name=M7
l=2u
w=12u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -830 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 780 -800 0 0 {name=l28 lab=G7}
C {lab_pin.sym} 820 -770 0 1 {name=l29 lab=OUT}
C {lab_pin.sym} 820 -800 0 1 {name=l30 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -480 0 0 {name=M5
l=1u
w=24u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -510 0 1 {name=l31 lab=OUT}
C {lab_pin.sym} 780 -480 0 0 {name=l32 lab=D1}
C {lab_pin.sym} 820 -450 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 820 -480 0 1 {name=l34 lab=VSS}
T {Miller, 6.3 k over 1/gm2 for a left-half-plane zero} 960 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 -640 0 0 {name=RC
w=1e-6
l=24e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 -670 0 0 {name=l35 lab=OUT}
C {lab_pin.sym} 1000 -610 0 0 {name=l36 lab=NC}
C {sg13g2_pr/cap_cmim.sym} 1000 -500 0 0 {name=CC
model=cap_cmim
w=115e-6
l=115e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1000 -530 0 0 {name=l37 lab=NC}
C {lab_pin.sym} 1000 -470 0 0 {name=l38 lab=D1}
T {replica node network, 45 k and 10 pF} 1160 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -640 0 0 {name=RZ
w=1e-6
l=173e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 -670 0 0 {name=l39 lab=INP}
C {lab_pin.sym} 1200 -610 0 0 {name=l40 lab=NZ}
C {sg13g2_pr/cap_cmim.sym} 1200 -500 0 0 {name=CZ
model=cap_cmim
w=81.5e-6
l=81.5e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1200 -530 0 0 {name=l41 lab=NZ}
C {lab_pin.sym} 1200 -470 0 0 {name=l42 lab=VSS}
T {reset inverter} 160 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -320 0 0 {name=M12
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -350 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 180 -320 0 0 {name=l44 lab=RESET_B}
C {lab_pin.sym} 220 -290 0 1 {name=l45 lab=RST}
C {lab_pin.sym} 220 -320 0 1 {name=l46 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=M13
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -230 0 1 {name=l47 lab=RST}
C {lab_pin.sym} 180 -200 0 0 {name=l48 lab=RESET_B}
C {lab_pin.sym} 220 -170 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 220 -200 0 1 {name=l50 lab=VSS}
T {M7 gate: VBP in operation, its own drain in reset} 360 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=M8
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -230 0 1 {name=l51 lab=G7}
C {lab_pin.sym} 380 -200 0 0 {name=l52 lab=RESET_B}
C {lab_pin.sym} 420 -170 0 1 {name=l53 lab=VBP}
C {lab_pin.sym} 420 -200 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -320 0 0 {name=M9
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -350 0 1 {name=l55 lab=VBP}
C {lab_pin.sym} 380 -320 0 0 {name=l56 lab=RST}
C {lab_pin.sym} 420 -290 0 1 {name=l57 lab=G7}
C {lab_pin.sym} 420 -320 0 1 {name=l58 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=M10
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -230 0 1 {name=l59 lab=G7}
C {lab_pin.sym} 580 -200 0 0 {name=l60 lab=RST}
C {lab_pin.sym} 620 -170 0 1 {name=l61 lab=OUT}
C {lab_pin.sym} 620 -200 0 1 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -320 0 0 {name=M11
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -350 0 1 {name=l63 lab=OUT}
C {lab_pin.sym} 580 -320 0 0 {name=l64 lab=RESET_B}
C {lab_pin.sym} 620 -290 0 1 {name=l65 lab=G7}
C {lab_pin.sym} 620 -320 0 1 {name=l66 lab=VDD}
T {reset: first-stage outputs shorted, INP held at PARK} 760 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=M14
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -230 0 1 {name=l67 lab=D1}
C {lab_pin.sym} 780 -200 0 0 {name=l68 lab=RST}
C {lab_pin.sym} 820 -170 0 1 {name=l69 lab=D2}
C {lab_pin.sym} 820 -200 0 1 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -200 0 0 {name=M15
l=0.13u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -230 0 1 {name=l71 lab=INP}
C {lab_pin.sym} 980 -200 0 0 {name=l72 lab=RST}
C {lab_pin.sym} 1020 -170 0 1 {name=l73 lab=PARK}
C {lab_pin.sym} 1020 -200 0 1 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -320 0 0 {name=M16
l=0.13u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -350 0 1 {name=l75 lab=PARK}
C {lab_pin.sym} 980 -320 0 0 {name=l76 lab=RESET_B}
C {lab_pin.sym} 1020 -290 0 1 {name=l77 lab=INP}
C {lab_pin.sym} 1020 -320 0 1 {name=l78 lab=VDD}
T {16u in 4 fingers: INP within 1 mV of PARK with the replica's 1.4 to 8.9 uA
at 0.30 to 0.50 V, every corner. Equal widths, so the gate edges' overlap charge cancels.} 960 -140 0 0 0.2 0.2 {}
T {wire loads} 1160 -380 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 -350 0 0 {name=l79 lab=D1}
C {lab_pin.sym} 1200 -290 0 0 {name=l80 lab=VSS}
C {lab_pin.sym} 1300 -350 0 0 {name=l81 lab=D2}
C {lab_pin.sym} 1300 -290 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 1400 -350 0 0 {name=l83 lab=OUT}
C {lab_pin.sym} 1400 -290 0 0 {name=l84 lab=VSS}
C {lab_pin.sym} 1200 -230 0 0 {name=l85 lab=INP}
C {lab_pin.sym} 1200 -170 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 1300 -230 0 0 {name=l87 lab=S1}
C {lab_pin.sym} 1300 -170 0 0 {name=l88 lab=VSS}
C {lab_pin.sym} 1400 -230 0 0 {name=l89 lab=S2}
C {lab_pin.sym} 1400 -170 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 1500 -230 0 0 {name=l91 lab=G7}
C {lab_pin.sym} 1500 -170 0 0 {name=l92 lab=VSS}
