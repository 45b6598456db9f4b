v {xschem version=3.0.0 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -900 0 0 {name=p1 lab=VDD}
C {iopin.sym} 40 -860 0 0 {name=p2 lab=VSS}
C {ipin.sym} 40 -820 0 0 {name=p3 lab=IUP}
C {ipin.sym} 40 -780 0 0 {name=p4 lab=IDN}
C {ipin.sym} 40 -740 0 0 {name=p5 lab=IUPR}
C {ipin.sym} 40 -700 0 0 {name=p6 lab=IDNR}
C {ipin.sym} 40 -660 0 0 {name=p7 lab=UP}
C {ipin.sym} 40 -620 0 0 {name=p8 lab=UPB}
C {ipin.sym} 40 -580 0 0 {name=p9 lab=DN}
C {ipin.sym} 40 -540 0 0 {name=p10 lab=DNB}
C {iopin.sym} 40 -500 0 0 {name=p11 lab=OUT}
C {iopin.sym} 40 -460 0 0 {name=p12 lab=X}
C {iopin.sym} 40 -420 0 0 {name=p13 lab=REP}
T {NMOS steering pairs and their always-on replica copies} 40 -1000 0 0 0.30 0.30 {}
T {up pair} 300 -760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -640 0 0 {name=M1
l=0.13u
w=24u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 360 -670 2 0 {name=l1 lab=IUP}
C {lab_pin.sym} 320 -640 0 0 {name=l2 lab=UP}
C {lab_pin.sym} 360 -610 2 0 {name=l3 lab=OUT}
C {lab_pin.sym} 360 -640 2 0 {name=l4 lab=VSS}
T {gate at VDD, source at 0.50 V: 24u in wide fingers keeps Vds near 30 mV at ss, 0 C} 410 -652 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -480 0 0 {name=M2
l=0.13u
w=24u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 360 -510 2 0 {name=l5 lab=IUP}
C {lab_pin.sym} 320 -480 0 0 {name=l6 lab=UPB}
C {lab_pin.sym} 360 -450 2 0 {name=l7 lab=X}
C {lab_pin.sym} 360 -480 2 0 {name=l8 lab=VSS}
T {down pair} 300 -360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -240 0 0 {name=M3
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 360 -270 2 0 {name=l9 lab=OUT}
C {lab_pin.sym} 320 -240 0 0 {name=l10 lab=DN}
C {lab_pin.sym} 360 -210 2 0 {name=l11 lab=IDN}
C {lab_pin.sym} 360 -240 2 0 {name=l12 lab=VSS}
T {source near 0.27 V: 6u keeps Vds at 30 mV or less} 410 -252 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -80 0 0 {name=M4
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 360 -110 2 0 {name=l13 lab=X}
C {lab_pin.sym} 320 -80 0 0 {name=l14 lab=DNB}
C {lab_pin.sym} 360 -50 2 0 {name=l15 lab=IDN}
C {lab_pin.sym} 360 -80 2 0 {name=l16 lab=VSS}
T {replica copies of the on switches} 900 -760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -640 0 0 {name=M5
l=0.13u
w=24u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 960 -670 2 0 {name=l17 lab=IUPR}
C {lab_pin.sym} 920 -640 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 960 -610 2 0 {name=l19 lab=REP}
C {lab_pin.sym} 960 -640 2 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -240 0 0 {name=M6
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 960 -270 2 0 {name=l21 lab=REP}
C {lab_pin.sym} 920 -240 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 960 -210 2 0 {name=l23 lab=IDNR}
C {lab_pin.sym} 960 -240 2 0 {name=l24 lab=VSS}
T {wire loads} 1400 -760 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1440 -640 0 0 {name=C1
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 1440 -670 2 0 {name=l25 lab=IUP}
C {lab_pin.sym} 1440 -610 2 0 {name=l26 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1560 -640 0 0 {name=C2
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 1560 -670 2 0 {name=l27 lab=IDN}
C {lab_pin.sym} 1560 -610 2 0 {name=l28 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1680 -640 0 0 {name=C3
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 1680 -670 2 0 {name=l29 lab=IUPR}
C {lab_pin.sym} 1680 -610 2 0 {name=l30 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1800 -640 0 0 {name=C4
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 1800 -670 2 0 {name=l31 lab=IDNR}
C {lab_pin.sym} 1800 -610 2 0 {name=l32 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1920 -640 0 0 {name=C5
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 1920 -670 2 0 {name=l33 lab=UP}
C {lab_pin.sym} 1920 -610 2 0 {name=l34 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2040 -640 0 0 {name=C6
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 2040 -670 2 0 {name=l35 lab=UPB}
C {lab_pin.sym} 2040 -610 2 0 {name=l36 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1440 -500 0 0 {name=C7
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 1440 -530 2 0 {name=l37 lab=DN}
C {lab_pin.sym} 1440 -470 2 0 {name=l38 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1560 -500 0 0 {name=C8
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 1560 -530 2 0 {name=l39 lab=DNB}
C {lab_pin.sym} 1560 -470 2 0 {name=l40 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1680 -500 0 0 {name=C9
model=cparasitic
C=10f
spiceprefix=X
}
C {lab_pin.sym} 1680 -530 2 0 {name=l41 lab=OUT}
C {lab_pin.sym} 1680 -470 2 0 {name=l42 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1800 -500 0 0 {name=C10
model=cparasitic
C=10f
spiceprefix=X
}
C {lab_pin.sym} 1800 -530 2 0 {name=l43 lab=X}
C {lab_pin.sym} 1800 -470 2 0 {name=l44 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1920 -500 0 0 {name=C11
model=cparasitic
C=10f
spiceprefix=X
}
C {lab_pin.sym} 1920 -530 2 0 {name=l45 lab=REP}
C {lab_pin.sym} 1920 -470 2 0 {name=l46 lab=VSS}
