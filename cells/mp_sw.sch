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
T {Every PFD output drives 16u of switch and 2.5u of dummy gate.} 40 -960 0 0 0.22 0.22 {}
T {up pair} 300 -760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -640 0 0 {name=M1
l=0.13u
w=16u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 360 -670 2 0 {name=l_M1_d lab=IUP}
C {lab_pin.sym} 320 -640 0 0 {name=l_M1_g lab=UP}
C {lab_pin.sym} 360 -610 2 0 {name=l_M1_s lab=SN}
C {lab_pin.sym} 360 -640 2 0 {name=l_M1_b lab=VSS}
T {16u: up current within 1 % to 0.53 V at ss, 0 C, 100 uA} 410 -652 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -480 0 0 {name=M2
l=0.13u
w=16u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 360 -510 2 0 {name=l_M2_d lab=IUP}
C {lab_pin.sym} 320 -480 0 0 {name=l_M2_g lab=UPB}
C {lab_pin.sym} 360 -450 2 0 {name=l_M2_s lab=X}
C {lab_pin.sym} 360 -480 2 0 {name=l_M2_b lab=VSS}
T {down pair: same size, so the gate loads match} 300 -360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -240 0 0 {name=M3
l=0.13u
w=16u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 360 -270 2 0 {name=l_M3_d lab=SN}
C {lab_pin.sym} 320 -240 0 0 {name=l_M3_g lab=DN}
C {lab_pin.sym} 360 -210 2 0 {name=l_M3_s lab=IDN}
C {lab_pin.sym} 360 -240 2 0 {name=l_M3_b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -80 0 0 {name=M4
l=0.13u
w=16u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 360 -110 2 0 {name=l_M4_d lab=X}
C {lab_pin.sym} 320 -80 0 0 {name=l_M4_g lab=DNB}
C {lab_pin.sym} 360 -50 2 0 {name=l_M4_s lab=IDN}
C {lab_pin.sym} 360 -80 2 0 {name=l_M4_b lab=VSS}
T {replica copies of the on switches} 900 -760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -640 0 0 {name=M5
l=0.13u
w=16u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 960 -670 2 0 {name=l_M5_d lab=IUPR}
C {lab_pin.sym} 920 -640 0 0 {name=l_M5_g lab=VDD}
C {lab_pin.sym} 960 -610 2 0 {name=l_M5_s lab=REP}
C {lab_pin.sym} 960 -640 2 0 {name=l_M5_b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -240 0 0 {name=M6
l=0.13u
w=16u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 960 -270 2 0 {name=l_M6_d lab=REP}
C {lab_pin.sym} 920 -240 0 0 {name=l_M6_g lab=VDD}
C {lab_pin.sym} 960 -210 2 0 {name=l_M6_s lab=IDNR}
C {lab_pin.sym} 960 -240 2 0 {name=l_M6_b lab=VSS}
T {feedthrough} 900 -120 0 0 0.25 0.25 {}
T {UP and DN edges come about 70 ps before the opposite UPB and DNB edges (make-before-break),} 900 -90 0 0 0.18 0.18 {}
T {so no dummy can cancel them in time. R1 and C12 hold the doublet on SN and pass its average to OUT.} 900 -65 0 0 0.18 0.18 {}
T {C12 returns to X, which follows VCTRL, so the loop filter is unchanged at loop frequencies.} 900 -40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 40 0 0 {name=MD1
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 960 10 2 0 {name=l_MD1_d lab=SN}
C {lab_pin.sym} 920 40 0 0 {name=l_MD1_g lab=UPB}
C {lab_pin.sym} 960 70 2 0 {name=l_MD1_s lab=SN}
C {lab_pin.sym} 960 40 2 0 {name=l_MD1_b lab=VSS}
T {2.5u: SN flat during the pulse} 1000 28 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 200 0 0 {name=MD2
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 960 170 2 0 {name=l_MD2_d lab=SN}
C {lab_pin.sym} 920 200 0 0 {name=l_MD2_g lab=DNB}
C {lab_pin.sym} 960 230 2 0 {name=l_MD2_s lab=SN}
C {lab_pin.sym} 960 200 2 0 {name=l_MD2_b lab=VSS}
T {load dummies, UP and DN} 1240 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 40 0 0 {name=MD3
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1260 10 2 0 {name=l_MD3_d lab=VSS}
C {lab_pin.sym} 1220 40 0 0 {name=l_MD3_g lab=UP}
C {lab_pin.sym} 1260 70 2 0 {name=l_MD3_s lab=VSS}
C {lab_pin.sym} 1260 40 2 0 {name=l_MD3_b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 200 0 0 {name=MD4
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1260 170 2 0 {name=l_MD4_d lab=VSS}
C {lab_pin.sym} 1220 200 0 0 {name=l_MD4_g lab=DN}
C {lab_pin.sym} 1260 230 2 0 {name=l_MD4_s lab=VSS}
C {lab_pin.sym} 1260 200 2 0 {name=l_MD4_b lab=VSS}
T {spike filter} 1540 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1580 40 0 0 {name=R1
w=8e-6
l=2e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1580 10 0 0 {name=l_R1_p lab=SN}
C {lab_pin.sym} 1580 70 0 0 {name=l_R1_m lab=OUT}
T {74 ohm: 7 mV at 100 uA} 1610 28 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 1580 200 0 0 {name=C12
model=cap_cmim
w=52e-6
l=52e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1580 170 0 0 {name=l_C12_p lab=SN}
C {lab_pin.sym} 1580 230 0 0 {name=l_C12_m lab=X}
T {4 pF, 300 ps with R1. Hazard: a smaller C12 lets SN lift} 1610 188 0 0 0.20 0.20 {}
T {during the overlaps and steers up current into X (offset +14 ps at ff_hot with 2 pF).} 1610 208 0 0 0.20 0.20 {}
T {wire loads} 1400 -760 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1440 -640 0 0 {name=C1
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 1440 -670 2 0 {name=l_C1_p lab=IUP}
C {lab_pin.sym} 1440 -610 2 0 {name=l_C1_m lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1560 -640 0 0 {name=C2
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 1560 -670 2 0 {name=l_C2_p lab=IDN}
C {lab_pin.sym} 1560 -610 2 0 {name=l_C2_m lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1680 -640 0 0 {name=C3
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 1680 -670 2 0 {name=l_C3_p lab=IUPR}
C {lab_pin.sym} 1680 -610 2 0 {name=l_C3_m lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1800 -640 0 0 {name=C4
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 1800 -670 2 0 {name=l_C4_p lab=IDNR}
C {lab_pin.sym} 1800 -610 2 0 {name=l_C4_m lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1920 -640 0 0 {name=C5
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 1920 -670 2 0 {name=l_C5_p lab=UP}
C {lab_pin.sym} 1920 -610 2 0 {name=l_C5_m lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2040 -640 0 0 {name=C6
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 2040 -670 2 0 {name=l_C6_p lab=UPB}
C {lab_pin.sym} 2040 -610 2 0 {name=l_C6_m lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1440 -500 0 0 {name=C7
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 1440 -530 2 0 {name=l_C7_p lab=DN}
C {lab_pin.sym} 1440 -470 2 0 {name=l_C7_m lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1560 -500 0 0 {name=C8
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 1560 -530 2 0 {name=l_C8_p lab=DNB}
C {lab_pin.sym} 1560 -470 2 0 {name=l_C8_m lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1680 -500 0 0 {name=C9
model=cparasitic
C=10f
spiceprefix=X
}
C {lab_pin.sym} 1680 -530 2 0 {name=l_C9_p lab=OUT}
C {lab_pin.sym} 1680 -470 2 0 {name=l_C9_m lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1800 -500 0 0 {name=C10
model=cparasitic
C=10f
spiceprefix=X
}
C {lab_pin.sym} 1800 -530 2 0 {name=l_C10_p lab=X}
C {lab_pin.sym} 1800 -470 2 0 {name=l_C10_m lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1920 -500 0 0 {name=C11
model=cparasitic
C=10f
spiceprefix=X
}
C {lab_pin.sym} 1920 -530 2 0 {name=l_C11_p lab=REP}
C {lab_pin.sym} 1920 -470 2 0 {name=l_C11_m lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2040 -500 0 0 {name=C13
model=cparasitic
C=10f
spiceprefix=X
}
C {lab_pin.sym} 2040 -530 2 0 {name=l_C13_p lab=SN}
C {lab_pin.sym} 2040 -470 2 0 {name=l_C13_m lab=VSS}
