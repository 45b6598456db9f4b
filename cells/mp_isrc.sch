v {xschem version=3.0.0 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -1300 0 0 {name=p1 lab=VDD}
C {iopin.sym} 40 -1260 0 0 {name=p2 lab=VSS}
C {ipin.sym} 40 -1220 0 0 {name=p3 lab=VBN}
C {ipin.sym} 40 -1180 0 0 {name=p4 lab=VBNC}
C {ipin.sym} 40 -1140 0 0 {name=p5 lab=VBP}
C {ipin.sym} 40 -1100 0 0 {name=p6 lab=VBPC}
C {ipin.sym} 40 -1060 0 0 {name=p7 lab=VGP}
C {ipin.sym} 40 -1020 0 0 {name=p8 lab=RANGE}
C {opin.sym} 40 -980 0 0 {name=p9 lab=IUP}
C {opin.sym} 40 -940 0 0 {name=p10 lab=IDN}
C {opin.sym} 40 -900 0 0 {name=p11 lab=IUPR}
C {opin.sym} 40 -860 0 0 {name=p12 lab=IDNR}
T {Up and down sources, 25 uA units: main 1 + 1 + 2, replica 4} 40 -1420 0 0 0.30 0.30 {}
T {Every unit is its own instance so that it draws its own mismatch.} 40 -1380 0 0 0.22 0.22 {}
T {RANGE complement} 40 -700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -600 0 0 {name=M1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 100 -570 2 0 {name=l1 lab=RANGEB}
C {lab_pin.sym} 60 -600 0 0 {name=l2 lab=RANGE}
C {lab_pin.sym} 100 -630 2 0 {name=l3 lab=VDD}
C {lab_pin.sym} 100 -600 2 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -480 0 0 {name=M2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 100 -510 2 0 {name=l5 lab=RANGEB}
C {lab_pin.sym} 60 -480 0 0 {name=l6 lab=RANGE}
C {lab_pin.sym} 100 -450 2 0 {name=l7 lab=VSS}
C {lab_pin.sym} 100 -480 2 0 {name=l8 lab=VSS}
T {switched cascode gates (units 2 to 4)} 40 -380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -300 0 0 {name=M3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 100 -330 2 0 {name=l9 lab=NCS}
C {lab_pin.sym} 60 -300 0 0 {name=l10 lab=RANGE}
C {lab_pin.sym} 100 -270 2 0 {name=l11 lab=VBNC}
C {lab_pin.sym} 100 -300 2 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -180 0 0 {name=M4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 100 -150 2 0 {name=l13 lab=NCS}
C {lab_pin.sym} 60 -180 0 0 {name=l14 lab=RANGEB}
C {lab_pin.sym} 100 -210 2 0 {name=l15 lab=VBNC}
C {lab_pin.sym} 100 -180 2 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -60 0 0 {name=M5
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 100 -90 2 0 {name=l17 lab=NCS}
C {lab_pin.sym} 60 -60 0 0 {name=l18 lab=RANGEB}
C {lab_pin.sym} 100 -30 2 0 {name=l19 lab=VSS}
C {lab_pin.sym} 100 -60 2 0 {name=l20 lab=VSS}
T {off: cascode gate to VSS} 150 -72 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 60 0 0 {name=M6
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 100 30 2 0 {name=l21 lab=PCS}
C {lab_pin.sym} 60 60 0 0 {name=l22 lab=RANGE}
C {lab_pin.sym} 100 90 2 0 {name=l23 lab=VBPC}
C {lab_pin.sym} 100 60 2 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 180 0 0 {name=M7
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 100 210 2 0 {name=l25 lab=PCS}
C {lab_pin.sym} 60 180 0 0 {name=l26 lab=RANGEB}
C {lab_pin.sym} 100 150 2 0 {name=l27 lab=VBPC}
C {lab_pin.sym} 100 180 2 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 300 0 0 {name=M8
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 100 330 2 0 {name=l29 lab=PCS}
C {lab_pin.sym} 60 300 0 0 {name=l30 lab=RANGE}
C {lab_pin.sym} 100 270 2 0 {name=l31 lab=VDD}
C {lab_pin.sym} 100 300 2 0 {name=l32 lab=VDD}
T {off: cascode gate to VDD} 150 288 0 0 0.20 0.20 {}
T {unit 1: main, always on} 560 -1060 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -960 0 0 {name=M9
l=2u
w=15u
ng=5
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -930 2 0 {name=l33 lab=PU1}
C {lab_pin.sym} 580 -960 0 0 {name=l34 lab=VBP}
C {lab_pin.sym} 620 -990 2 0 {name=l35 lab=VDD}
C {lab_pin.sym} 620 -960 2 0 {name=l36 lab=VDD}
T {fixed 75 %: 7.5 x 2u/2u} 670 -972 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -960 0 0 {name=M10
l=2u
w=5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -930 2 0 {name=l37 lab=PU1}
C {lab_pin.sym} 780 -960 0 0 {name=l38 lab=VGP}
C {lab_pin.sym} 820 -990 2 0 {name=l39 lab=VDD}
C {lab_pin.sym} 820 -960 2 0 {name=l40 lab=VDD}
T {trim 25 %: 2.5 x 2u/2u} 870 -972 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -800 0 0 {name=M11
l=0.5u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -770 2 0 {name=l41 lab=IUP}
C {lab_pin.sym} 580 -800 0 0 {name=l42 lab=VBPC}
C {lab_pin.sym} 620 -830 2 0 {name=l43 lab=PU1}
C {lab_pin.sym} 620 -800 2 0 {name=l44 lab=VDD}
T {cascode, weak inversion} 670 -812 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -520 0 0 {name=M12
l=0.5u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -550 2 0 {name=l45 lab=IDN}
C {lab_pin.sym} 580 -520 0 0 {name=l46 lab=VBNC}
C {lab_pin.sym} 620 -490 2 0 {name=l47 lab=ND1}
C {lab_pin.sym} 620 -520 2 0 {name=l48 lab=VSS}
T {cascode, weak inversion} 670 -532 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -380 0 0 {name=M13
l=2.5u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -410 2 0 {name=l49 lab=ND1}
C {lab_pin.sym} 580 -380 0 0 {name=l50 lab=VBN}
C {lab_pin.sym} 620 -350 2 0 {name=l51 lab=VSS}
C {lab_pin.sym} 620 -380 2 0 {name=l52 lab=VSS}
T {WL 50 um2: 0.7 % per unit} 670 -392 0 0 0.20 0.20 {}
T {unit 2: main, RANGE} 980 -1060 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -960 0 0 {name=M14
l=2u
w=15u
ng=5
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1040 -930 2 0 {name=l53 lab=PU2}
C {lab_pin.sym} 1000 -960 0 0 {name=l54 lab=VBP}
C {lab_pin.sym} 1040 -990 2 0 {name=l55 lab=VDD}
C {lab_pin.sym} 1040 -960 2 0 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -960 0 0 {name=M15
l=2u
w=5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1240 -930 2 0 {name=l57 lab=PU2}
C {lab_pin.sym} 1200 -960 0 0 {name=l58 lab=VGP}
C {lab_pin.sym} 1240 -990 2 0 {name=l59 lab=VDD}
C {lab_pin.sym} 1240 -960 2 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -800 0 0 {name=M16
l=0.5u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1040 -770 2 0 {name=l61 lab=IUP}
C {lab_pin.sym} 1000 -800 0 0 {name=l62 lab=PCS}
C {lab_pin.sym} 1040 -830 2 0 {name=l63 lab=PU2}
C {lab_pin.sym} 1040 -800 2 0 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 -520 0 0 {name=M17
l=0.5u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1040 -550 2 0 {name=l65 lab=IDN}
C {lab_pin.sym} 1000 -520 0 0 {name=l66 lab=NCS}
C {lab_pin.sym} 1040 -490 2 0 {name=l67 lab=ND2}
C {lab_pin.sym} 1040 -520 2 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 -380 0 0 {name=M18
l=2.5u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1040 -410 2 0 {name=l69 lab=ND2}
C {lab_pin.sym} 1000 -380 0 0 {name=l70 lab=VBN}
C {lab_pin.sym} 1040 -350 2 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1040 -380 2 0 {name=l72 lab=VSS}
T {unit 3: main, RANGE} 1400 -1060 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -960 0 0 {name=M19
l=2u
w=15u
ng=5
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1460 -930 2 0 {name=l73 lab=PU3}
C {lab_pin.sym} 1420 -960 0 0 {name=l74 lab=VBP}
C {lab_pin.sym} 1460 -990 2 0 {name=l75 lab=VDD}
C {lab_pin.sym} 1460 -960 2 0 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -960 0 0 {name=M20
l=2u
w=5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1660 -930 2 0 {name=l77 lab=PU3}
C {lab_pin.sym} 1620 -960 0 0 {name=l78 lab=VGP}
C {lab_pin.sym} 1660 -990 2 0 {name=l79 lab=VDD}
C {lab_pin.sym} 1660 -960 2 0 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -800 0 0 {name=M21
l=0.5u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1460 -770 2 0 {name=l81 lab=IUP}
C {lab_pin.sym} 1420 -800 0 0 {name=l82 lab=PCS}
C {lab_pin.sym} 1460 -830 2 0 {name=l83 lab=PU3}
C {lab_pin.sym} 1460 -800 2 0 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -520 0 0 {name=M22
l=0.5u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1460 -550 2 0 {name=l85 lab=IDN}
C {lab_pin.sym} 1420 -520 0 0 {name=l86 lab=NCS}
C {lab_pin.sym} 1460 -490 2 0 {name=l87 lab=ND3}
C {lab_pin.sym} 1460 -520 2 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -380 0 0 {name=M23
l=2.5u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1460 -410 2 0 {name=l89 lab=ND3}
C {lab_pin.sym} 1420 -380 0 0 {name=l90 lab=VBN}
C {lab_pin.sym} 1460 -350 2 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1460 -380 2 0 {name=l92 lab=VSS}
T {unit 4: main, RANGE} 1820 -1060 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 -960 0 0 {name=M24
l=2u
w=15u
ng=5
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1880 -930 2 0 {name=l93 lab=PU4}
C {lab_pin.sym} 1840 -960 0 0 {name=l94 lab=VBP}
C {lab_pin.sym} 1880 -990 2 0 {name=l95 lab=VDD}
C {lab_pin.sym} 1880 -960 2 0 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 -960 0 0 {name=M25
l=2u
w=5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2080 -930 2 0 {name=l97 lab=PU4}
C {lab_pin.sym} 2040 -960 0 0 {name=l98 lab=VGP}
C {lab_pin.sym} 2080 -990 2 0 {name=l99 lab=VDD}
C {lab_pin.sym} 2080 -960 2 0 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 -800 0 0 {name=M26
l=0.5u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1880 -770 2 0 {name=l101 lab=IUP}
C {lab_pin.sym} 1840 -800 0 0 {name=l102 lab=PCS}
C {lab_pin.sym} 1880 -830 2 0 {name=l103 lab=PU4}
C {lab_pin.sym} 1880 -800 2 0 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 -520 0 0 {name=M27
l=0.5u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1880 -550 2 0 {name=l105 lab=IDN}
C {lab_pin.sym} 1840 -520 0 0 {name=l106 lab=NCS}
C {lab_pin.sym} 1880 -490 2 0 {name=l107 lab=ND4}
C {lab_pin.sym} 1880 -520 2 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 -380 0 0 {name=M28
l=2.5u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1880 -410 2 0 {name=l109 lab=ND4}
C {lab_pin.sym} 1840 -380 0 0 {name=l110 lab=VBN}
C {lab_pin.sym} 1880 -350 2 0 {name=l111 lab=VSS}
C {lab_pin.sym} 1880 -380 2 0 {name=l112 lab=VSS}
T {unit R1: replica} 2240 -1060 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 -960 0 0 {name=M29
l=2u
w=15u
ng=5
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2300 -930 2 0 {name=l113 lab=PUR1}
C {lab_pin.sym} 2260 -960 0 0 {name=l114 lab=VBP}
C {lab_pin.sym} 2300 -990 2 0 {name=l115 lab=VDD}
C {lab_pin.sym} 2300 -960 2 0 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 -960 0 0 {name=M30
l=2u
w=5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2500 -930 2 0 {name=l117 lab=PUR1}
C {lab_pin.sym} 2460 -960 0 0 {name=l118 lab=VGP}
C {lab_pin.sym} 2500 -990 2 0 {name=l119 lab=VDD}
C {lab_pin.sym} 2500 -960 2 0 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 -800 0 0 {name=M31
l=0.5u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2300 -770 2 0 {name=l121 lab=IUPR}
C {lab_pin.sym} 2260 -800 0 0 {name=l122 lab=VBPC}
C {lab_pin.sym} 2300 -830 2 0 {name=l123 lab=PUR1}
C {lab_pin.sym} 2300 -800 2 0 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 -520 0 0 {name=M32
l=0.5u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2300 -550 2 0 {name=l125 lab=IDNR}
C {lab_pin.sym} 2260 -520 0 0 {name=l126 lab=VBNC}
C {lab_pin.sym} 2300 -490 2 0 {name=l127 lab=NDR1}
C {lab_pin.sym} 2300 -520 2 0 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 -380 0 0 {name=M33
l=2.5u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2300 -410 2 0 {name=l129 lab=NDR1}
C {lab_pin.sym} 2260 -380 0 0 {name=l130 lab=VBN}
C {lab_pin.sym} 2300 -350 2 0 {name=l131 lab=VSS}
C {lab_pin.sym} 2300 -380 2 0 {name=l132 lab=VSS}
T {unit R2: replica} 2660 -1060 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -960 0 0 {name=M34
l=2u
w=15u
ng=5
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2720 -930 2 0 {name=l133 lab=PUR2}
C {lab_pin.sym} 2680 -960 0 0 {name=l134 lab=VBP}
C {lab_pin.sym} 2720 -990 2 0 {name=l135 lab=VDD}
C {lab_pin.sym} 2720 -960 2 0 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -960 0 0 {name=M35
l=2u
w=5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2920 -930 2 0 {name=l137 lab=PUR2}
C {lab_pin.sym} 2880 -960 0 0 {name=l138 lab=VGP}
C {lab_pin.sym} 2920 -990 2 0 {name=l139 lab=VDD}
C {lab_pin.sym} 2920 -960 2 0 {name=l140 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -800 0 0 {name=M36
l=0.5u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2720 -770 2 0 {name=l141 lab=IUPR}
C {lab_pin.sym} 2680 -800 0 0 {name=l142 lab=VBPC}
C {lab_pin.sym} 2720 -830 2 0 {name=l143 lab=PUR2}
C {lab_pin.sym} 2720 -800 2 0 {name=l144 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -520 0 0 {name=M37
l=0.5u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2720 -550 2 0 {name=l145 lab=IDNR}
C {lab_pin.sym} 2680 -520 0 0 {name=l146 lab=VBNC}
C {lab_pin.sym} 2720 -490 2 0 {name=l147 lab=NDR2}
C {lab_pin.sym} 2720 -520 2 0 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -380 0 0 {name=M38
l=2.5u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2720 -410 2 0 {name=l149 lab=NDR2}
C {lab_pin.sym} 2680 -380 0 0 {name=l150 lab=VBN}
C {lab_pin.sym} 2720 -350 2 0 {name=l151 lab=VSS}
C {lab_pin.sym} 2720 -380 2 0 {name=l152 lab=VSS}
T {unit R3: replica} 3080 -1060 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 -960 0 0 {name=M39
l=2u
w=15u
ng=5
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3140 -930 2 0 {name=l153 lab=PUR3}
C {lab_pin.sym} 3100 -960 0 0 {name=l154 lab=VBP}
C {lab_pin.sym} 3140 -990 2 0 {name=l155 lab=VDD}
C {lab_pin.sym} 3140 -960 2 0 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3320 -960 0 0 {name=M40
l=2u
w=5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3340 -930 2 0 {name=l157 lab=PUR3}
C {lab_pin.sym} 3300 -960 0 0 {name=l158 lab=VGP}
C {lab_pin.sym} 3340 -990 2 0 {name=l159 lab=VDD}
C {lab_pin.sym} 3340 -960 2 0 {name=l160 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 -800 0 0 {name=M41
l=0.5u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3140 -770 2 0 {name=l161 lab=IUPR}
C {lab_pin.sym} 3100 -800 0 0 {name=l162 lab=VBPC}
C {lab_pin.sym} 3140 -830 2 0 {name=l163 lab=PUR3}
C {lab_pin.sym} 3140 -800 2 0 {name=l164 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 -520 0 0 {name=M42
l=0.5u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3140 -550 2 0 {name=l165 lab=IDNR}
C {lab_pin.sym} 3100 -520 0 0 {name=l166 lab=VBNC}
C {lab_pin.sym} 3140 -490 2 0 {name=l167 lab=NDR3}
C {lab_pin.sym} 3140 -520 2 0 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 -380 0 0 {name=M43
l=2.5u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3140 -410 2 0 {name=l169 lab=NDR3}
C {lab_pin.sym} 3100 -380 0 0 {name=l170 lab=VBN}
C {lab_pin.sym} 3140 -350 2 0 {name=l171 lab=VSS}
C {lab_pin.sym} 3140 -380 2 0 {name=l172 lab=VSS}
T {unit R4: replica} 3500 -1060 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3540 -960 0 0 {name=M44
l=2u
w=15u
ng=5
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3560 -930 2 0 {name=l173 lab=PUR4}
C {lab_pin.sym} 3520 -960 0 0 {name=l174 lab=VBP}
C {lab_pin.sym} 3560 -990 2 0 {name=l175 lab=VDD}
C {lab_pin.sym} 3560 -960 2 0 {name=l176 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3740 -960 0 0 {name=M45
l=2u
w=5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3760 -930 2 0 {name=l177 lab=PUR4}
C {lab_pin.sym} 3720 -960 0 0 {name=l178 lab=VGP}
C {lab_pin.sym} 3760 -990 2 0 {name=l179 lab=VDD}
C {lab_pin.sym} 3760 -960 2 0 {name=l180 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3540 -800 0 0 {name=M46
l=0.5u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3560 -770 2 0 {name=l181 lab=IUPR}
C {lab_pin.sym} 3520 -800 0 0 {name=l182 lab=VBPC}
C {lab_pin.sym} 3560 -830 2 0 {name=l183 lab=PUR4}
C {lab_pin.sym} 3560 -800 2 0 {name=l184 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3540 -520 0 0 {name=M47
l=0.5u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3560 -550 2 0 {name=l185 lab=IDNR}
C {lab_pin.sym} 3520 -520 0 0 {name=l186 lab=VBNC}
C {lab_pin.sym} 3560 -490 2 0 {name=l187 lab=NDR4}
C {lab_pin.sym} 3560 -520 2 0 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3540 -380 0 0 {name=M48
l=2.5u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3560 -410 2 0 {name=l189 lab=NDR4}
C {lab_pin.sym} 3520 -380 0 0 {name=l190 lab=VBN}
C {lab_pin.sym} 3560 -350 2 0 {name=l191 lab=VSS}
C {lab_pin.sym} 3560 -380 2 0 {name=l192 lab=VSS}
T {idle-unit dumps (25 uA range)} 2440 -300 0 0 0.25 0.25 {}
T {An idle unit keeps its current in a dump switch, so its cascode sits reverse-biased and leaks nothing into IUP or IDN at ff, 85 C.} 2440 -270 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 -160 0 0 {name=M49
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2500 -190 2 0 {name=l193 lab=PU2}
C {lab_pin.sym} 2460 -160 0 0 {name=l194 lab=RANGEB}
C {lab_pin.sym} 2500 -130 2 0 {name=l195 lab=VSS}
C {lab_pin.sym} 2500 -160 2 0 {name=l196 lab=VSS}
T {long: little leakage when off} 2550 -172 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 -20 0 0 {name=M50
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2500 10 2 0 {name=l197 lab=ND2}
C {lab_pin.sym} 2460 -20 0 0 {name=l198 lab=RANGE}
C {lab_pin.sym} 2500 -50 2 0 {name=l199 lab=VDD}
C {lab_pin.sym} 2500 -20 2 0 {name=l200 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -160 0 0 {name=M51
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2920 -190 2 0 {name=l201 lab=PU3}
C {lab_pin.sym} 2880 -160 0 0 {name=l202 lab=RANGEB}
C {lab_pin.sym} 2920 -130 2 0 {name=l203 lab=VSS}
C {lab_pin.sym} 2920 -160 2 0 {name=l204 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -20 0 0 {name=M52
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2920 10 2 0 {name=l205 lab=ND3}
C {lab_pin.sym} 2880 -20 0 0 {name=l206 lab=RANGE}
C {lab_pin.sym} 2920 -50 2 0 {name=l207 lab=VDD}
C {lab_pin.sym} 2920 -20 2 0 {name=l208 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3320 -160 0 0 {name=M53
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3340 -190 2 0 {name=l209 lab=PU4}
C {lab_pin.sym} 3300 -160 0 0 {name=l210 lab=RANGEB}
C {lab_pin.sym} 3340 -130 2 0 {name=l211 lab=VSS}
C {lab_pin.sym} 3340 -160 2 0 {name=l212 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3320 -20 0 0 {name=M54
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3340 10 2 0 {name=l213 lab=ND4}
C {lab_pin.sym} 3300 -20 0 0 {name=l214 lab=RANGE}
C {lab_pin.sym} 3340 -50 2 0 {name=l215 lab=VDD}
C {lab_pin.sym} 3340 -20 2 0 {name=l216 lab=VDD}
T {wire loads} 600 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 640 -100 0 0 {name=C1
model=cparasitic
C=30f
spiceprefix=X
}
C {lab_pin.sym} 640 -130 2 0 {name=l217 lab=VBN}
C {lab_pin.sym} 640 -70 2 0 {name=l218 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 780 -100 0 0 {name=C2
model=cparasitic
C=20f
spiceprefix=X
}
C {lab_pin.sym} 780 -130 2 0 {name=l219 lab=VBNC}
C {lab_pin.sym} 780 -70 2 0 {name=l220 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 920 -100 0 0 {name=C3
model=cparasitic
C=30f
spiceprefix=X
}
C {lab_pin.sym} 920 -130 2 0 {name=l221 lab=VBP}
C {lab_pin.sym} 920 -70 2 0 {name=l222 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 1060 -100 0 0 {name=C4
model=cparasitic
C=20f
spiceprefix=X
}
C {lab_pin.sym} 1060 -130 2 0 {name=l223 lab=VBPC}
C {lab_pin.sym} 1060 -70 2 0 {name=l224 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 1200 -100 0 0 {name=C5
model=cparasitic
C=20f
spiceprefix=X
}
C {lab_pin.sym} 1200 -130 2 0 {name=l225 lab=VGP}
C {lab_pin.sym} 1200 -70 2 0 {name=l226 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 1340 -100 0 0 {name=C6
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 1340 -130 2 0 {name=l227 lab=RANGE}
C {lab_pin.sym} 1340 -70 2 0 {name=l228 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1480 -100 0 0 {name=C7
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 1480 -130 2 0 {name=l229 lab=RANGEB}
C {lab_pin.sym} 1480 -70 2 0 {name=l230 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1620 -100 0 0 {name=C8
model=cparasitic
C=10f
spiceprefix=X
}
C {lab_pin.sym} 1620 -130 2 0 {name=l231 lab=NCS}
C {lab_pin.sym} 1620 -70 2 0 {name=l232 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1760 -100 0 0 {name=C9
model=cparasitic
C=10f
spiceprefix=X
}
C {lab_pin.sym} 1760 -130 2 0 {name=l233 lab=PCS}
C {lab_pin.sym} 1760 -70 2 0 {name=l234 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 1900 -100 0 0 {name=C10
model=cparasitic
C=10f
spiceprefix=X
}
C {lab_pin.sym} 1900 -130 2 0 {name=l235 lab=IUP}
C {lab_pin.sym} 1900 -70 2 0 {name=l236 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 640 40 0 0 {name=C11
model=cparasitic
C=10f
spiceprefix=X
}
C {lab_pin.sym} 640 10 2 0 {name=l237 lab=IDN}
C {lab_pin.sym} 640 70 2 0 {name=l238 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 780 40 0 0 {name=C12
model=cparasitic
C=10f
spiceprefix=X
}
C {lab_pin.sym} 780 10 2 0 {name=l239 lab=IUPR}
C {lab_pin.sym} 780 70 2 0 {name=l240 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 920 40 0 0 {name=C13
model=cparasitic
C=10f
spiceprefix=X
}
C {lab_pin.sym} 920 10 2 0 {name=l241 lab=IDNR}
C {lab_pin.sym} 920 70 2 0 {name=l242 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1060 40 0 0 {name=C14
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 1060 10 2 0 {name=l243 lab=PU1}
C {lab_pin.sym} 1060 70 2 0 {name=l244 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 1200 40 0 0 {name=C15
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 1200 10 2 0 {name=l245 lab=PU2}
C {lab_pin.sym} 1200 70 2 0 {name=l246 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 1340 40 0 0 {name=C16
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 1340 10 2 0 {name=l247 lab=PU3}
C {lab_pin.sym} 1340 70 2 0 {name=l248 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 1480 40 0 0 {name=C17
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 1480 10 2 0 {name=l249 lab=PU4}
C {lab_pin.sym} 1480 70 2 0 {name=l250 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 1620 40 0 0 {name=C18
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 1620 10 2 0 {name=l251 lab=PUR1}
C {lab_pin.sym} 1620 70 2 0 {name=l252 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 1760 40 0 0 {name=C19
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 1760 10 2 0 {name=l253 lab=PUR2}
C {lab_pin.sym} 1760 70 2 0 {name=l254 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 1900 40 0 0 {name=C20
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 1900 10 2 0 {name=l255 lab=PUR3}
C {lab_pin.sym} 1900 70 2 0 {name=l256 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 640 180 0 0 {name=C21
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 640 150 2 0 {name=l257 lab=PUR4}
C {lab_pin.sym} 640 210 2 0 {name=l258 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 780 180 0 0 {name=C22
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 780 150 2 0 {name=l259 lab=ND1}
C {lab_pin.sym} 780 210 2 0 {name=l260 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 920 180 0 0 {name=C23
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 920 150 2 0 {name=l261 lab=ND2}
C {lab_pin.sym} 920 210 2 0 {name=l262 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1060 180 0 0 {name=C24
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 1060 150 2 0 {name=l263 lab=ND3}
C {lab_pin.sym} 1060 210 2 0 {name=l264 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 180 0 0 {name=C25
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 1200 150 2 0 {name=l265 lab=ND4}
C {lab_pin.sym} 1200 210 2 0 {name=l266 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1340 180 0 0 {name=C26
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 1340 150 2 0 {name=l267 lab=NDR1}
C {lab_pin.sym} 1340 210 2 0 {name=l268 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1480 180 0 0 {name=C27
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 1480 150 2 0 {name=l269 lab=NDR2}
C {lab_pin.sym} 1480 210 2 0 {name=l270 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1620 180 0 0 {name=C28
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 1620 150 2 0 {name=l271 lab=NDR3}
C {lab_pin.sym} 1620 210 2 0 {name=l272 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1760 180 0 0 {name=C29
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 1760 150 2 0 {name=l273 lab=NDR4}
C {lab_pin.sym} 1760 210 2 0 {name=l274 lab=VSS}
