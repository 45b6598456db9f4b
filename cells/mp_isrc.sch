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
C {opin.sym} 40 -1020 0 0 {name=p8 lab=IUP1}
C {opin.sym} 40 -980 0 0 {name=p9 lab=IUP2}
C {opin.sym} 40 -940 0 0 {name=p10 lab=IUP3}
C {opin.sym} 40 -900 0 0 {name=p11 lab=IUP4}
C {opin.sym} 40 -860 0 0 {name=p12 lab=IDN1}
C {opin.sym} 40 -820 0 0 {name=p13 lab=IDN2}
C {opin.sym} 40 -780 0 0 {name=p14 lab=IDN3}
C {opin.sym} 40 -740 0 0 {name=p15 lab=IDN4}
C {opin.sym} 40 -700 0 0 {name=p16 lab=IUPR}
C {opin.sym} 40 -660 0 0 {name=p17 lab=IDNR}
T {Up and down sources, 25 uA units: four main units, one a slice, and four replica units} 40 -1420 0 0 0.30 0.30 {}
T {Every unit is its own instance so that it draws its own mismatch. Every unit is always on: the} 40 -1385 0 0 0.18 0.18 {}
T {range is chosen by the slices' gate drivers, and an idle slice steers both of its currents into X.} 40 -1363 0 0 0.18 0.18 {}
T {main unit 1} 560 -1220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -1100 0 0 {name=MUF1
l=2u
w=16u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -1130 2 0 {name=l_MUF1_s lab=VDD}
C {lab_pin.sym} 580 -1100 0 0 {name=l_MUF1_g lab=VBP}
C {lab_pin.sym} 620 -1070 2 0 {name=l_MUF1_d lab=PU1}
C {lab_pin.sym} 620 -1100 2 0 {name=l_MUF1_b lab=VDD}
T {fixed 80 %: 2u fingers as in the VBP diode} 670 -1112 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -940 0 0 {name=MUT1
l=2u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -970 2 0 {name=l_MUT1_s lab=VDD}
C {lab_pin.sym} 580 -940 0 0 {name=l_MUT1_g lab=VGP}
C {lab_pin.sym} 620 -910 2 0 {name=l_MUT1_d lab=PU1}
C {lab_pin.sym} 620 -940 2 0 {name=l_MUT1_b lab=VDD}
T {trim 20 %, servoed by VGP} 670 -952 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -780 0 0 {name=MUC1
l=0.5u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -810 2 0 {name=l_MUC1_s lab=PU1}
C {lab_pin.sym} 580 -780 0 0 {name=l_MUC1_g lab=VBPC}
C {lab_pin.sym} 620 -750 2 0 {name=l_MUC1_d lab=IUP1}
C {lab_pin.sym} 620 -780 2 0 {name=l_MUC1_b lab=VDD}
T {cascode, weak inversion} 670 -792 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -620 0 0 {name=MDC1
l=0.5u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -650 2 0 {name=l_MDC1_d lab=IDN1}
C {lab_pin.sym} 580 -620 0 0 {name=l_MDC1_g lab=VBNC}
C {lab_pin.sym} 620 -590 2 0 {name=l_MDC1_s lab=ND1}
C {lab_pin.sym} 620 -620 2 0 {name=l_MDC1_b lab=VSS}
T {cascode, weak inversion} 670 -632 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -460 0 0 {name=MDS1
l=2.5u
w=20u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -490 2 0 {name=l_MDS1_d lab=ND1}
C {lab_pin.sym} 580 -460 0 0 {name=l_MDS1_g lab=VBN}
C {lab_pin.sym} 620 -430 2 0 {name=l_MDS1_s lab=VSS}
C {lab_pin.sym} 620 -460 2 0 {name=l_MDS1_b lab=VSS}
T {4u fingers as in the 10 uA reference: 2.5 x its current} 670 -472 0 0 0.20 0.20 {}
T {main unit 2} 980 -1220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -1100 0 0 {name=MUF2
l=2u
w=16u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1040 -1130 2 0 {name=l_MUF2_s lab=VDD}
C {lab_pin.sym} 1000 -1100 0 0 {name=l_MUF2_g lab=VBP}
C {lab_pin.sym} 1040 -1070 2 0 {name=l_MUF2_d lab=PU2}
C {lab_pin.sym} 1040 -1100 2 0 {name=l_MUF2_b lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -940 0 0 {name=MUT2
l=2u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1040 -970 2 0 {name=l_MUT2_s lab=VDD}
C {lab_pin.sym} 1000 -940 0 0 {name=l_MUT2_g lab=VGP}
C {lab_pin.sym} 1040 -910 2 0 {name=l_MUT2_d lab=PU2}
C {lab_pin.sym} 1040 -940 2 0 {name=l_MUT2_b lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -780 0 0 {name=MUC2
l=0.5u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1040 -810 2 0 {name=l_MUC2_s lab=PU2}
C {lab_pin.sym} 1000 -780 0 0 {name=l_MUC2_g lab=VBPC}
C {lab_pin.sym} 1040 -750 2 0 {name=l_MUC2_d lab=IUP2}
C {lab_pin.sym} 1040 -780 2 0 {name=l_MUC2_b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 -620 0 0 {name=MDC2
l=0.5u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1040 -650 2 0 {name=l_MDC2_d lab=IDN2}
C {lab_pin.sym} 1000 -620 0 0 {name=l_MDC2_g lab=VBNC}
C {lab_pin.sym} 1040 -590 2 0 {name=l_MDC2_s lab=ND2}
C {lab_pin.sym} 1040 -620 2 0 {name=l_MDC2_b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 -460 0 0 {name=MDS2
l=2.5u
w=20u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1040 -490 2 0 {name=l_MDS2_d lab=ND2}
C {lab_pin.sym} 1000 -460 0 0 {name=l_MDS2_g lab=VBN}
C {lab_pin.sym} 1040 -430 2 0 {name=l_MDS2_s lab=VSS}
C {lab_pin.sym} 1040 -460 2 0 {name=l_MDS2_b lab=VSS}
T {main unit 3} 1400 -1220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -1100 0 0 {name=MUF3
l=2u
w=16u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1460 -1130 2 0 {name=l_MUF3_s lab=VDD}
C {lab_pin.sym} 1420 -1100 0 0 {name=l_MUF3_g lab=VBP}
C {lab_pin.sym} 1460 -1070 2 0 {name=l_MUF3_d lab=PU3}
C {lab_pin.sym} 1460 -1100 2 0 {name=l_MUF3_b lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -940 0 0 {name=MUT3
l=2u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1460 -970 2 0 {name=l_MUT3_s lab=VDD}
C {lab_pin.sym} 1420 -940 0 0 {name=l_MUT3_g lab=VGP}
C {lab_pin.sym} 1460 -910 2 0 {name=l_MUT3_d lab=PU3}
C {lab_pin.sym} 1460 -940 2 0 {name=l_MUT3_b lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -780 0 0 {name=MUC3
l=0.5u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1460 -810 2 0 {name=l_MUC3_s lab=PU3}
C {lab_pin.sym} 1420 -780 0 0 {name=l_MUC3_g lab=VBPC}
C {lab_pin.sym} 1460 -750 2 0 {name=l_MUC3_d lab=IUP3}
C {lab_pin.sym} 1460 -780 2 0 {name=l_MUC3_b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -620 0 0 {name=MDC3
l=0.5u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1460 -650 2 0 {name=l_MDC3_d lab=IDN3}
C {lab_pin.sym} 1420 -620 0 0 {name=l_MDC3_g lab=VBNC}
C {lab_pin.sym} 1460 -590 2 0 {name=l_MDC3_s lab=ND3}
C {lab_pin.sym} 1460 -620 2 0 {name=l_MDC3_b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -460 0 0 {name=MDS3
l=2.5u
w=20u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1460 -490 2 0 {name=l_MDS3_d lab=ND3}
C {lab_pin.sym} 1420 -460 0 0 {name=l_MDS3_g lab=VBN}
C {lab_pin.sym} 1460 -430 2 0 {name=l_MDS3_s lab=VSS}
C {lab_pin.sym} 1460 -460 2 0 {name=l_MDS3_b lab=VSS}
T {main unit 4} 1820 -1220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 -1100 0 0 {name=MUF4
l=2u
w=16u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1880 -1130 2 0 {name=l_MUF4_s lab=VDD}
C {lab_pin.sym} 1840 -1100 0 0 {name=l_MUF4_g lab=VBP}
C {lab_pin.sym} 1880 -1070 2 0 {name=l_MUF4_d lab=PU4}
C {lab_pin.sym} 1880 -1100 2 0 {name=l_MUF4_b lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 -940 0 0 {name=MUT4
l=2u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1880 -970 2 0 {name=l_MUT4_s lab=VDD}
C {lab_pin.sym} 1840 -940 0 0 {name=l_MUT4_g lab=VGP}
C {lab_pin.sym} 1880 -910 2 0 {name=l_MUT4_d lab=PU4}
C {lab_pin.sym} 1880 -940 2 0 {name=l_MUT4_b lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 -780 0 0 {name=MUC4
l=0.5u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1880 -810 2 0 {name=l_MUC4_s lab=PU4}
C {lab_pin.sym} 1840 -780 0 0 {name=l_MUC4_g lab=VBPC}
C {lab_pin.sym} 1880 -750 2 0 {name=l_MUC4_d lab=IUP4}
C {lab_pin.sym} 1880 -780 2 0 {name=l_MUC4_b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 -620 0 0 {name=MDC4
l=0.5u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1880 -650 2 0 {name=l_MDC4_d lab=IDN4}
C {lab_pin.sym} 1840 -620 0 0 {name=l_MDC4_g lab=VBNC}
C {lab_pin.sym} 1880 -590 2 0 {name=l_MDC4_s lab=ND4}
C {lab_pin.sym} 1880 -620 2 0 {name=l_MDC4_b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 -460 0 0 {name=MDS4
l=2.5u
w=20u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1880 -490 2 0 {name=l_MDS4_d lab=ND4}
C {lab_pin.sym} 1840 -460 0 0 {name=l_MDS4_g lab=VBN}
C {lab_pin.sym} 1880 -430 2 0 {name=l_MDS4_s lab=VSS}
C {lab_pin.sym} 1880 -460 2 0 {name=l_MDS4_b lab=VSS}
T {replica unit 1} 2240 -1220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 -1100 0 0 {name=MUFR1
l=2u
w=16u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2300 -1130 2 0 {name=l_MUFR1_s lab=VDD}
C {lab_pin.sym} 2260 -1100 0 0 {name=l_MUFR1_g lab=VBP}
C {lab_pin.sym} 2300 -1070 2 0 {name=l_MUFR1_d lab=PUR1}
C {lab_pin.sym} 2300 -1100 2 0 {name=l_MUFR1_b lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 -940 0 0 {name=MUTR1
l=2u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2300 -970 2 0 {name=l_MUTR1_s lab=VDD}
C {lab_pin.sym} 2260 -940 0 0 {name=l_MUTR1_g lab=VGP}
C {lab_pin.sym} 2300 -910 2 0 {name=l_MUTR1_d lab=PUR1}
C {lab_pin.sym} 2300 -940 2 0 {name=l_MUTR1_b lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 -780 0 0 {name=MUCR1
l=0.5u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2300 -810 2 0 {name=l_MUCR1_s lab=PUR1}
C {lab_pin.sym} 2260 -780 0 0 {name=l_MUCR1_g lab=VBPC}
C {lab_pin.sym} 2300 -750 2 0 {name=l_MUCR1_d lab=IUPR}
C {lab_pin.sym} 2300 -780 2 0 {name=l_MUCR1_b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 -620 0 0 {name=MDCR1
l=0.5u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2300 -650 2 0 {name=l_MDCR1_d lab=IDNR}
C {lab_pin.sym} 2260 -620 0 0 {name=l_MDCR1_g lab=VBNC}
C {lab_pin.sym} 2300 -590 2 0 {name=l_MDCR1_s lab=NDR1}
C {lab_pin.sym} 2300 -620 2 0 {name=l_MDCR1_b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 -460 0 0 {name=MDSR1
l=2.5u
w=20u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2300 -490 2 0 {name=l_MDSR1_d lab=NDR1}
C {lab_pin.sym} 2260 -460 0 0 {name=l_MDSR1_g lab=VBN}
C {lab_pin.sym} 2300 -430 2 0 {name=l_MDSR1_s lab=VSS}
C {lab_pin.sym} 2300 -460 2 0 {name=l_MDSR1_b lab=VSS}
T {replica unit 2} 2660 -1220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -1100 0 0 {name=MUFR2
l=2u
w=16u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2720 -1130 2 0 {name=l_MUFR2_s lab=VDD}
C {lab_pin.sym} 2680 -1100 0 0 {name=l_MUFR2_g lab=VBP}
C {lab_pin.sym} 2720 -1070 2 0 {name=l_MUFR2_d lab=PUR2}
C {lab_pin.sym} 2720 -1100 2 0 {name=l_MUFR2_b lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -940 0 0 {name=MUTR2
l=2u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2720 -970 2 0 {name=l_MUTR2_s lab=VDD}
C {lab_pin.sym} 2680 -940 0 0 {name=l_MUTR2_g lab=VGP}
C {lab_pin.sym} 2720 -910 2 0 {name=l_MUTR2_d lab=PUR2}
C {lab_pin.sym} 2720 -940 2 0 {name=l_MUTR2_b lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -780 0 0 {name=MUCR2
l=0.5u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2720 -810 2 0 {name=l_MUCR2_s lab=PUR2}
C {lab_pin.sym} 2680 -780 0 0 {name=l_MUCR2_g lab=VBPC}
C {lab_pin.sym} 2720 -750 2 0 {name=l_MUCR2_d lab=IUPR}
C {lab_pin.sym} 2720 -780 2 0 {name=l_MUCR2_b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -620 0 0 {name=MDCR2
l=0.5u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2720 -650 2 0 {name=l_MDCR2_d lab=IDNR}
C {lab_pin.sym} 2680 -620 0 0 {name=l_MDCR2_g lab=VBNC}
C {lab_pin.sym} 2720 -590 2 0 {name=l_MDCR2_s lab=NDR2}
C {lab_pin.sym} 2720 -620 2 0 {name=l_MDCR2_b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -460 0 0 {name=MDSR2
l=2.5u
w=20u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2720 -490 2 0 {name=l_MDSR2_d lab=NDR2}
C {lab_pin.sym} 2680 -460 0 0 {name=l_MDSR2_g lab=VBN}
C {lab_pin.sym} 2720 -430 2 0 {name=l_MDSR2_s lab=VSS}
C {lab_pin.sym} 2720 -460 2 0 {name=l_MDSR2_b lab=VSS}
T {replica unit 3} 3080 -1220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 -1100 0 0 {name=MUFR3
l=2u
w=16u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3140 -1130 2 0 {name=l_MUFR3_s lab=VDD}
C {lab_pin.sym} 3100 -1100 0 0 {name=l_MUFR3_g lab=VBP}
C {lab_pin.sym} 3140 -1070 2 0 {name=l_MUFR3_d lab=PUR3}
C {lab_pin.sym} 3140 -1100 2 0 {name=l_MUFR3_b lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 -940 0 0 {name=MUTR3
l=2u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3140 -970 2 0 {name=l_MUTR3_s lab=VDD}
C {lab_pin.sym} 3100 -940 0 0 {name=l_MUTR3_g lab=VGP}
C {lab_pin.sym} 3140 -910 2 0 {name=l_MUTR3_d lab=PUR3}
C {lab_pin.sym} 3140 -940 2 0 {name=l_MUTR3_b lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 -780 0 0 {name=MUCR3
l=0.5u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3140 -810 2 0 {name=l_MUCR3_s lab=PUR3}
C {lab_pin.sym} 3100 -780 0 0 {name=l_MUCR3_g lab=VBPC}
C {lab_pin.sym} 3140 -750 2 0 {name=l_MUCR3_d lab=IUPR}
C {lab_pin.sym} 3140 -780 2 0 {name=l_MUCR3_b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 -620 0 0 {name=MDCR3
l=0.5u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3140 -650 2 0 {name=l_MDCR3_d lab=IDNR}
C {lab_pin.sym} 3100 -620 0 0 {name=l_MDCR3_g lab=VBNC}
C {lab_pin.sym} 3140 -590 2 0 {name=l_MDCR3_s lab=NDR3}
C {lab_pin.sym} 3140 -620 2 0 {name=l_MDCR3_b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 -460 0 0 {name=MDSR3
l=2.5u
w=20u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3140 -490 2 0 {name=l_MDSR3_d lab=NDR3}
C {lab_pin.sym} 3100 -460 0 0 {name=l_MDSR3_g lab=VBN}
C {lab_pin.sym} 3140 -430 2 0 {name=l_MDSR3_s lab=VSS}
C {lab_pin.sym} 3140 -460 2 0 {name=l_MDSR3_b lab=VSS}
T {replica unit 4} 3500 -1220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3540 -1100 0 0 {name=MUFR4
l=2u
w=16u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3560 -1130 2 0 {name=l_MUFR4_s lab=VDD}
C {lab_pin.sym} 3520 -1100 0 0 {name=l_MUFR4_g lab=VBP}
C {lab_pin.sym} 3560 -1070 2 0 {name=l_MUFR4_d lab=PUR4}
C {lab_pin.sym} 3560 -1100 2 0 {name=l_MUFR4_b lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3540 -940 0 0 {name=MUTR4
l=2u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3560 -970 2 0 {name=l_MUTR4_s lab=VDD}
C {lab_pin.sym} 3520 -940 0 0 {name=l_MUTR4_g lab=VGP}
C {lab_pin.sym} 3560 -910 2 0 {name=l_MUTR4_d lab=PUR4}
C {lab_pin.sym} 3560 -940 2 0 {name=l_MUTR4_b lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3540 -780 0 0 {name=MUCR4
l=0.5u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3560 -810 2 0 {name=l_MUCR4_s lab=PUR4}
C {lab_pin.sym} 3520 -780 0 0 {name=l_MUCR4_g lab=VBPC}
C {lab_pin.sym} 3560 -750 2 0 {name=l_MUCR4_d lab=IUPR}
C {lab_pin.sym} 3560 -780 2 0 {name=l_MUCR4_b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3540 -620 0 0 {name=MDCR4
l=0.5u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3560 -650 2 0 {name=l_MDCR4_d lab=IDNR}
C {lab_pin.sym} 3520 -620 0 0 {name=l_MDCR4_g lab=VBNC}
C {lab_pin.sym} 3560 -590 2 0 {name=l_MDCR4_s lab=NDR4}
C {lab_pin.sym} 3560 -620 2 0 {name=l_MDCR4_b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3540 -460 0 0 {name=MDSR4
l=2.5u
w=20u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3560 -490 2 0 {name=l_MDSR4_d lab=NDR4}
C {lab_pin.sym} 3520 -460 0 0 {name=l_MDSR4_g lab=VBN}
C {lab_pin.sym} 3560 -430 2 0 {name=l_MDSR4_s lab=VSS}
C {lab_pin.sym} 3560 -460 2 0 {name=l_MDSR4_b lab=VSS}
