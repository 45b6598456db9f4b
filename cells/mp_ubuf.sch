v {xschem version=3.0.0 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Unity-gain buffer for the idle switch node, with its hold capacitor} 40 -900 0 0 0.4 0.4 {}
T {Class-A output: 250 uA source; with UP alone the parked down sources draw up to 100 uA from X} 40 -860 0 0 0.25 0.25 {}
T {4.7 k with 2.2 pF puts the Miller zero on the output pole of the 8.2 pF load} 40 -830 0 0 0.25 0.25 {}
C {iopin.sym} 40 -760 2 0 {name=p1 lab=VDD}
C {iopin.sym} 40 -730 2 0 {name=p2 lab=VSS}
C {ipin.sym} 40 -700 0 0 {name=p3 lab=VBP}
C {ipin.sym} 40 -670 0 0 {name=p4 lab=INP}
C {ipin.sym} 40 -640 0 0 {name=p5 lab=INM}
C {opin.sym} 40 -610 0 0 {name=p6 lab=OUT}
T {tail, 20 VBP units} 160 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -520 0 0 {name=MT
l=2u
w=40u
ng=20
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -550 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 280 -520 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 320 -490 0 1 {name=l3 lab=S}
C {lab_pin.sym} 320 -520 0 1 {name=l4 lab=VDD}
T {input pair, body on source, 80 um2 each for offset} 160 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -380 0 0 {name=M1
l=0.5u
w=160u
ng=32
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -410 0 1 {name=l5 lab=S}
C {lab_pin.sym} 180 -380 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 220 -350 0 1 {name=l7 lab=D1}
C {lab_pin.sym} 220 -380 0 1 {name=l8 lab=S}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -380 0 0 {name=M2
l=0.5u
w=160u
ng=32
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -410 0 1 {name=l9 lab=S}
C {lab_pin.sym} 380 -380 0 0 {name=l10 lab=INM}
C {lab_pin.sym} 420 -350 0 1 {name=l11 lab=D2}
C {lab_pin.sym} 420 -380 0 1 {name=l12 lab=S}
T {mirror, diode on the INM side, 72 um2: X offset costs 5 ps per mV} 160 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -220 0 0 {name=M4
l=3u
w=24u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -250 0 1 {name=l13 lab=D1}
C {lab_pin.sym} 180 -220 0 0 {name=l14 lab=D2}
C {lab_pin.sym} 220 -190 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 -220 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -220 0 0 {name=M3
l=3u
w=24u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -250 0 1 {name=l17 lab=D2}
C {lab_pin.sym} 380 -220 0 0 {name=l18 lab=D2}
C {lab_pin.sym} 420 -190 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 420 -220 0 1 {name=l20 lab=VSS}
T {output stage, 250 uA (100 VBP units), so that M5 keeps 150 uA with UP alone; M5 width sets zero offset} 560 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -520 0 0 {name=M6
l=2u
w=200u
ng=100
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -550 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 580 -520 0 0 {name=l22 lab=VBP}
C {lab_pin.sym} 620 -490 0 1 {name=l23 lab=OUT}
C {lab_pin.sym} 620 -520 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -220 0 0 {name=M5
l=0.5u
w=100u
ng=25
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -250 0 1 {name=l25 lab=OUT}
C {lab_pin.sym} 580 -220 0 0 {name=l26 lab=D1}
C {lab_pin.sym} 620 -190 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 620 -220 0 1 {name=l28 lab=VSS}
T {Miller, 2.2 pF over 4.7 k} 760 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -380 0 0 {name=RC
w=1e-6
l=18e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 -410 0 0 {name=l29 lab=D1}
C {lab_pin.sym} 800 -350 0 0 {name=l30 lab=NC}
C {sg13g2_pr/cap_cmim.sym} 800 -240 0 0 {name=CC
model=cap_cmim
w=38e-6
l=38e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 800 -270 0 0 {name=l31 lab=NC}
C {lab_pin.sym} 800 -210 0 0 {name=l32 lab=OUT}
T {C_X, 8.2 pF: holds X against charge sharing and the pulse-end kick through C12} 960 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -380 0 0 {name=CX
model=cap_cmim
w=74e-6
l=74e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1000 -410 0 0 {name=l33 lab=OUT}
C {lab_pin.sym} 1000 -350 0 0 {name=l34 lab=VSS}
T {wire loads} 960 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 -220 0 0 {name=CP1
model=cparasitic
C=5f
spiceprefix=X}
C {lab_pin.sym} 1000 -250 0 0 {name=l35 lab=D1}
C {lab_pin.sym} 1000 -190 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 -220 0 0 {name=CP2
model=cparasitic
C=5f
spiceprefix=X}
C {lab_pin.sym} 1100 -250 0 0 {name=l37 lab=D2}
C {lab_pin.sym} 1100 -190 0 0 {name=l38 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 -220 0 0 {name=CP3
model=cparasitic
C=5f
spiceprefix=X}
C {lab_pin.sym} 1200 -250 0 0 {name=l39 lab=S}
C {lab_pin.sym} 1200 -190 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 -220 0 0 {name=CP4
model=cparasitic
C=10f
spiceprefix=X}
C {lab_pin.sym} 1300 -250 0 0 {name=l41 lab=OUT}
C {lab_pin.sym} 1300 -190 0 0 {name=l42 lab=VSS}
