v {xschem version=3.0.0 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -1300 0 0 {name=p1 lab=VDD}
C {iopin.sym} 40 -1260 0 0 {name=p2 lab=VSS}
C {ipin.sym} 40 -1220 0 0 {name=p3 lab=IUP}
C {ipin.sym} 40 -1180 0 0 {name=p4 lab=IDN}
C {ipin.sym} 40 -1140 0 0 {name=p5 lab=UP}
C {ipin.sym} 40 -1100 0 0 {name=p6 lab=UPB}
C {ipin.sym} 40 -1060 0 0 {name=p7 lab=DN}
C {ipin.sym} 40 -1020 0 0 {name=p8 lab=DNB}
C {ipin.sym} 40 -980 0 0 {name=p9 lab=EN}
C {iopin.sym} 40 -940 0 0 {name=p10 lab=SN}
C {iopin.sym} 40 -900 0 0 {name=p11 lab=X}
T {One range slice: gate drivers and the up and down steering pairs of one 25 uA unit} 40 -1464 0 0 0.30 0.30 {}
T {EN low holds the slice idle with both currents on X, so only active slices switch charge.} 40 -1429 0 0 0.18 0.18 {}
T {Each pair's gates come from UP or DN alone through a cross-coupled NAND pair, so the switch that} 40 -1407 0 0 0.18 0.18 {}
T {turns on always leads the one that turns off by one NAND delay, whatever the PFD's complementary} 40 -1385 0 0 0.18 0.18 {}
T {outputs do. The PFD's mismatch then reaches the pump only as pulse width, not as switched charge.} 40 -1363 0 0 0.18 0.18 {}
T {The devices that start a pulse are wide and those that end it narrow. A node still settling when} 40 -1319 0 0 0.18 0.18 {}
T {a short pulse ended made the end's delay, and so the charge per cycle, grow with the pulse width.} 40 -1297 0 0 0.18 0.18 {}
T {GUP and GUB from UP} 560 -1220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -1100 0 0 {name=MU1
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -1130 2 0 {name=l_MU1_d lab=NU}
C {lab_pin.sym} 580 -1100 0 0 {name=l_MU1_g lab=UP}
C {lab_pin.sym} 620 -1070 2 0 {name=l_MU1_s lab=SU1}
C {lab_pin.sym} 620 -1100 2 0 {name=l_MU1_b lab=VSS}
T {NAND with EN: idle slice holds N high} 670 -1112 0 0 0.20 0.20 {}
T {MU1, MU2 3u: N settles low within the shortest pulse} 670 -1090 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -940 0 0 {name=MU2
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -970 2 0 {name=l_MU2_d lab=SU1}
C {lab_pin.sym} 580 -940 0 0 {name=l_MU2_g lab=EN}
C {lab_pin.sym} 620 -910 2 0 {name=l_MU2_s lab=VSS}
C {lab_pin.sym} 620 -940 2 0 {name=l_MU2_b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -780 0 0 {name=MU3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -810 2 0 {name=l_MU3_s lab=VDD}
C {lab_pin.sym} 580 -780 0 0 {name=l_MU3_g lab=UP}
C {lab_pin.sym} 620 -750 2 0 {name=l_MU3_d lab=NU}
C {lab_pin.sym} 620 -780 2 0 {name=l_MU3_b lab=VDD}
T {MU3, MU4 1u: light load on UP; only the end waits on them} 670 -792 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -620 0 0 {name=MU4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -650 2 0 {name=l_MU4_s lab=VDD}
C {lab_pin.sym} 580 -620 0 0 {name=l_MU4_g lab=EN}
C {lab_pin.sym} 620 -590 2 0 {name=l_MU4_d lab=NU}
C {lab_pin.sym} 620 -620 2 0 {name=l_MU4_b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -460 0 0 {name=MU5
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -490 2 0 {name=l_MU5_d lab=AU}
C {lab_pin.sym} 580 -460 0 0 {name=l_MU5_g lab=NU}
C {lab_pin.sym} 620 -430 2 0 {name=l_MU5_s lab=VSS}
C {lab_pin.sym} 620 -460 2 0 {name=l_MU5_b lab=VSS}
T {A: in phase with the input} 670 -472 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MU6
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -330 2 0 {name=l_MU6_s lab=VDD}
C {lab_pin.sym} 580 -300 0 0 {name=l_MU6_g lab=NU}
C {lab_pin.sym} 620 -270 2 0 {name=l_MU6_d lab=AU}
C {lab_pin.sym} 620 -300 2 0 {name=l_MU6_b lab=VDD}
T {6u: A settles high within the shortest pulse} 670 -312 0 0 0.20 0.20 {}
T {cross-coupled NAND pair} 960 -1220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -1100 0 0 {name=MU7
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -1130 2 0 {name=l_MU7_d lab=GUP}
C {lab_pin.sym} 980 -1100 0 0 {name=l_MU7_g lab=NU}
C {lab_pin.sym} 1020 -1070 2 0 {name=l_MU7_s lab=SU2}
C {lab_pin.sym} 1020 -1100 2 0 {name=l_MU7_b lab=VSS}
T {GUP = nand(N, GUB): rises first} 1070 -1112 0 0 0.20 0.20 {}
T {MU7, MU8 3u: their break delay at the end sets the offset} 1070 -1090 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -940 0 0 {name=MU8
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -970 2 0 {name=l_MU8_d lab=SU2}
C {lab_pin.sym} 980 -940 0 0 {name=l_MU8_g lab=GUB}
C {lab_pin.sym} 1020 -910 2 0 {name=l_MU8_s lab=VSS}
C {lab_pin.sym} 1020 -940 2 0 {name=l_MU8_b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -780 0 0 {name=MU9
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -810 2 0 {name=l_MU9_s lab=VDD}
C {lab_pin.sym} 980 -780 0 0 {name=l_MU9_g lab=NU}
C {lab_pin.sym} 1020 -750 2 0 {name=l_MU9_d lab=GUP}
C {lab_pin.sym} 1020 -780 2 0 {name=l_MU9_b lab=VDD}
T {6u: GUP settles high within the shortest pulse} 1070 -792 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -620 0 0 {name=MU10
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -650 2 0 {name=l_MU10_s lab=VDD}
C {lab_pin.sym} 980 -620 0 0 {name=l_MU10_g lab=GUB}
C {lab_pin.sym} 1020 -590 2 0 {name=l_MU10_d lab=GUP}
C {lab_pin.sym} 1020 -620 2 0 {name=l_MU10_b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -460 0 0 {name=MU11
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -490 2 0 {name=l_MU11_d lab=GUB}
C {lab_pin.sym} 980 -460 0 0 {name=l_MU11_g lab=AU}
C {lab_pin.sym} 1020 -430 2 0 {name=l_MU11_s lab=SU3}
C {lab_pin.sym} 1020 -460 2 0 {name=l_MU11_b lab=VSS}
T {GUB = nand(A, GUP): falls after GUP rises} 1070 -472 0 0 0.20 0.20 {}
T {MU11, MU12 6u: GUB settles low within the shortest pulse} 1070 -450 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -300 0 0 {name=MU12
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -330 2 0 {name=l_MU12_d lab=SU3}
C {lab_pin.sym} 980 -300 0 0 {name=l_MU12_g lab=GUP}
C {lab_pin.sym} 1020 -270 2 0 {name=l_MU12_s lab=VSS}
C {lab_pin.sym} 1020 -300 2 0 {name=l_MU12_b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -140 0 0 {name=MU13
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -170 2 0 {name=l_MU13_s lab=VDD}
C {lab_pin.sym} 980 -140 0 0 {name=l_MU13_g lab=AU}
C {lab_pin.sym} 1020 -110 2 0 {name=l_MU13_d lab=GUB}
C {lab_pin.sym} 1020 -140 2 0 {name=l_MU13_b lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 20 0 0 {name=MU14
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -10 2 0 {name=l_MU14_s lab=VDD}
C {lab_pin.sym} 980 20 0 0 {name=l_MU14_g lab=GUP}
C {lab_pin.sym} 1020 50 2 0 {name=l_MU14_d lab=GUB}
C {lab_pin.sym} 1020 20 2 0 {name=l_MU14_b lab=VDD}
T {GDN and GDB from DN} 1460 -1220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -1100 0 0 {name=MD1
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -1130 2 0 {name=l_MD1_d lab=ND}
C {lab_pin.sym} 1480 -1100 0 0 {name=l_MD1_g lab=DN}
C {lab_pin.sym} 1520 -1070 2 0 {name=l_MD1_s lab=SD1}
C {lab_pin.sym} 1520 -1100 2 0 {name=l_MD1_b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -940 0 0 {name=MD2
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -970 2 0 {name=l_MD2_d lab=SD1}
C {lab_pin.sym} 1480 -940 0 0 {name=l_MD2_g lab=EN}
C {lab_pin.sym} 1520 -910 2 0 {name=l_MD2_s lab=VSS}
C {lab_pin.sym} 1520 -940 2 0 {name=l_MD2_b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -780 0 0 {name=MD3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -810 2 0 {name=l_MD3_s lab=VDD}
C {lab_pin.sym} 1480 -780 0 0 {name=l_MD3_g lab=DN}
C {lab_pin.sym} 1520 -750 2 0 {name=l_MD3_d lab=ND}
C {lab_pin.sym} 1520 -780 2 0 {name=l_MD3_b lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -620 0 0 {name=MD4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -650 2 0 {name=l_MD4_s lab=VDD}
C {lab_pin.sym} 1480 -620 0 0 {name=l_MD4_g lab=EN}
C {lab_pin.sym} 1520 -590 2 0 {name=l_MD4_d lab=ND}
C {lab_pin.sym} 1520 -620 2 0 {name=l_MD4_b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -460 0 0 {name=MD5
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -490 2 0 {name=l_MD5_d lab=AD}
C {lab_pin.sym} 1480 -460 0 0 {name=l_MD5_g lab=ND}
C {lab_pin.sym} 1520 -430 2 0 {name=l_MD5_s lab=VSS}
C {lab_pin.sym} 1520 -460 2 0 {name=l_MD5_b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -300 0 0 {name=MD6
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -330 2 0 {name=l_MD6_s lab=VDD}
C {lab_pin.sym} 1480 -300 0 0 {name=l_MD6_g lab=ND}
C {lab_pin.sym} 1520 -270 2 0 {name=l_MD6_d lab=AD}
C {lab_pin.sym} 1520 -300 2 0 {name=l_MD6_b lab=VDD}
T {cross-coupled NAND pair} 1860 -1220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -1100 0 0 {name=MD7
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1920 -1130 2 0 {name=l_MD7_d lab=GDN}
C {lab_pin.sym} 1880 -1100 0 0 {name=l_MD7_g lab=ND}
C {lab_pin.sym} 1920 -1070 2 0 {name=l_MD7_s lab=SD2}
C {lab_pin.sym} 1920 -1100 2 0 {name=l_MD7_b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -940 0 0 {name=MD8
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1920 -970 2 0 {name=l_MD8_d lab=SD2}
C {lab_pin.sym} 1880 -940 0 0 {name=l_MD8_g lab=GDB}
C {lab_pin.sym} 1920 -910 2 0 {name=l_MD8_s lab=VSS}
C {lab_pin.sym} 1920 -940 2 0 {name=l_MD8_b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -780 0 0 {name=MD9
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1920 -810 2 0 {name=l_MD9_s lab=VDD}
C {lab_pin.sym} 1880 -780 0 0 {name=l_MD9_g lab=ND}
C {lab_pin.sym} 1920 -750 2 0 {name=l_MD9_d lab=GDN}
C {lab_pin.sym} 1920 -780 2 0 {name=l_MD9_b lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -620 0 0 {name=MD10
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1920 -650 2 0 {name=l_MD10_s lab=VDD}
C {lab_pin.sym} 1880 -620 0 0 {name=l_MD10_g lab=GDB}
C {lab_pin.sym} 1920 -590 2 0 {name=l_MD10_d lab=GDN}
C {lab_pin.sym} 1920 -620 2 0 {name=l_MD10_b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -460 0 0 {name=MD11
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1920 -490 2 0 {name=l_MD11_d lab=GDB}
C {lab_pin.sym} 1880 -460 0 0 {name=l_MD11_g lab=AD}
C {lab_pin.sym} 1920 -430 2 0 {name=l_MD11_s lab=SD3}
C {lab_pin.sym} 1920 -460 2 0 {name=l_MD11_b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -300 0 0 {name=MD12
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1920 -330 2 0 {name=l_MD12_d lab=SD3}
C {lab_pin.sym} 1880 -300 0 0 {name=l_MD12_g lab=GDN}
C {lab_pin.sym} 1920 -270 2 0 {name=l_MD12_s lab=VSS}
C {lab_pin.sym} 1920 -300 2 0 {name=l_MD12_b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -140 0 0 {name=MD13
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1920 -170 2 0 {name=l_MD13_s lab=VDD}
C {lab_pin.sym} 1880 -140 0 0 {name=l_MD13_g lab=AD}
C {lab_pin.sym} 1920 -110 2 0 {name=l_MD13_d lab=GDB}
C {lab_pin.sym} 1920 -140 2 0 {name=l_MD13_b lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 20 0 0 {name=MD14
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1920 -10 2 0 {name=l_MD14_s lab=VDD}
C {lab_pin.sym} 1880 20 0 0 {name=l_MD14_g lab=GDN}
C {lab_pin.sym} 1920 50 2 0 {name=l_MD14_d lab=GDB}
C {lab_pin.sym} 1920 20 2 0 {name=l_MD14_b lab=VDD}
T {steering pairs} 2360 -1220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -1100 0 0 {name=MSA
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 -1130 2 0 {name=l_MSA_d lab=IUP}
C {lab_pin.sym} 2380 -1100 0 0 {name=l_MSA_g lab=GUP}
C {lab_pin.sym} 2420 -1070 2 0 {name=l_MSA_s lab=SN}
C {lab_pin.sym} 2420 -1100 2 0 {name=l_MSA_b lab=VSS}
T {one 6u finger: 4u left REP 17 mV high after reset at ss, 0 C; 8u raised ripple to 4.9 mV} 2470 -1112 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -940 0 0 {name=MSB
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 -970 2 0 {name=l_MSB_d lab=IUP}
C {lab_pin.sym} 2380 -940 0 0 {name=l_MSB_g lab=GUB}
C {lab_pin.sym} 2420 -910 2 0 {name=l_MSB_s lab=X}
C {lab_pin.sym} 2420 -940 2 0 {name=l_MSB_b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -780 0 0 {name=MSC
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 -810 2 0 {name=l_MSC_d lab=SN}
C {lab_pin.sym} 2380 -780 0 0 {name=l_MSC_g lab=GDN}
C {lab_pin.sym} 2420 -750 2 0 {name=l_MSC_s lab=IDN}
C {lab_pin.sym} 2420 -780 2 0 {name=l_MSC_b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -620 0 0 {name=MSD
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 -650 2 0 {name=l_MSD_d lab=X}
C {lab_pin.sym} 2380 -620 0 0 {name=l_MSD_g lab=GDB}
C {lab_pin.sym} 2420 -590 2 0 {name=l_MSD_s lab=IDN}
C {lab_pin.sym} 2420 -620 2 0 {name=l_MSD_b lab=VSS}
T {dummies, gates one stage ahead in antiphase: 2u on SN and on X} 2960 -1220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -1100 0 0 {name=MKA
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3020 -1130 2 0 {name=l_MKA_d lab=SN}
C {lab_pin.sym} 2980 -1100 0 0 {name=l_MKA_g lab=NU}
C {lab_pin.sym} 3020 -1070 2 0 {name=l_MKA_s lab=SN}
C {lab_pin.sym} 3020 -1100 2 0 {name=l_MKA_b lab=VSS}
T {takes back part of MSA's charge; 4u on SN led GUP's fall by three stages and lifted SN 11 mV at a pulse's end} 3070 -1112 0 0 0.20 0.20 {}
T {equal to the SN dummy: a 4u X dummy left 0.3 mV at 160 MHz on VCTRL} 3070 -952 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -940 0 0 {name=MKB
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3020 -970 2 0 {name=l_MKB_d lab=X}
C {lab_pin.sym} 2980 -940 0 0 {name=l_MKB_g lab=AU}
C {lab_pin.sym} 3020 -910 2 0 {name=l_MKB_s lab=X}
C {lab_pin.sym} 3020 -940 2 0 {name=l_MKB_b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -780 0 0 {name=MKC
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3020 -810 2 0 {name=l_MKC_d lab=SN}
C {lab_pin.sym} 2980 -780 0 0 {name=l_MKC_g lab=ND}
C {lab_pin.sym} 3020 -750 2 0 {name=l_MKC_s lab=SN}
C {lab_pin.sym} 3020 -780 2 0 {name=l_MKC_b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -620 0 0 {name=MKD
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3020 -650 2 0 {name=l_MKD_d lab=X}
C {lab_pin.sym} 2980 -620 0 0 {name=l_MKD_g lab=AD}
C {lab_pin.sym} 3020 -590 2 0 {name=l_MKD_s lab=X}
C {lab_pin.sym} 3020 -620 2 0 {name=l_MKD_b lab=VSS}
T {gate loads on UPB and DNB} 3460 -1220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -1100 0 0 {name=MLU1
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3520 -1130 2 0 {name=l_MLU1_d lab=VSS}
C {lab_pin.sym} 3480 -1100 0 0 {name=l_MLU1_g lab=UPB}
C {lab_pin.sym} 3520 -1070 2 0 {name=l_MLU1_s lab=VSS}
C {lab_pin.sym} 3520 -1100 2 0 {name=l_MLU1_b lab=VSS}
T {the PFD sees equal loads on its four outputs} 3570 -1112 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -940 0 0 {name=MLU2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3520 -970 2 0 {name=l_MLU2_s lab=VDD}
C {lab_pin.sym} 3480 -940 0 0 {name=l_MLU2_g lab=UPB}
C {lab_pin.sym} 3520 -910 2 0 {name=l_MLU2_d lab=VDD}
C {lab_pin.sym} 3520 -940 2 0 {name=l_MLU2_b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -780 0 0 {name=MLD1
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3520 -810 2 0 {name=l_MLD1_d lab=VSS}
C {lab_pin.sym} 3480 -780 0 0 {name=l_MLD1_g lab=DNB}
C {lab_pin.sym} 3520 -750 2 0 {name=l_MLD1_s lab=VSS}
C {lab_pin.sym} 3520 -780 2 0 {name=l_MLD1_b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -620 0 0 {name=MLD2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3520 -650 2 0 {name=l_MLD2_s lab=VDD}
C {lab_pin.sym} 3480 -620 0 0 {name=l_MLD2_g lab=DNB}
C {lab_pin.sym} 3520 -590 2 0 {name=l_MLD2_d lab=VDD}
C {lab_pin.sym} 3520 -620 2 0 {name=l_MLD2_b lab=VDD}
