v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Inverted even taps, shared by Bit1 and Bit0} -40 -180 0 0 0.25 0.25 {}
T {n 0.3u, p 0.6u: each drives two or three small gate inputs.} -40 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNI2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=i2_n}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=i2}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPI2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=i2_n}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=i2}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNI4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 70 0 1 {name=l9 lab=i4_n}
C {lab_pin.sym} 20 130 0 1 {name=l10 lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l11 lab=i4}
C {lab_pin.sym} 20 100 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=MPI4
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 70 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 320 130 0 1 {name=l14 lab=i4_n}
C {lab_pin.sym} 280 100 0 0 {name=l15 lab=i4}
C {lab_pin.sym} 320 100 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNI6
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=i6_n}
C {lab_pin.sym} 20 230 0 1 {name=l18 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l19 lab=i6}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MPI6
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 170 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 320 230 0 1 {name=l22 lab=i6_n}
C {lab_pin.sym} 280 200 0 0 {name=l23 lab=i6}
C {lab_pin.sym} 320 200 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNI8
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 270 0 1 {name=l25 lab=i8_n}
C {lab_pin.sym} 20 330 0 1 {name=l26 lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l27 lab=i8}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=MPI8
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 270 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 320 330 0 1 {name=l30 lab=i8_n}
C {lab_pin.sym} 280 300 0 0 {name=l31 lab=i8}
C {lab_pin.sym} 320 300 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNI10
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 1 {name=l33 lab=i10_n}
C {lab_pin.sym} 20 430 0 1 {name=l34 lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l35 lab=i10}
C {lab_pin.sym} 20 400 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=MPI10
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 370 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 320 430 0 1 {name=l38 lab=i10_n}
C {lab_pin.sym} 280 400 0 0 {name=l39 lab=i10}
C {lab_pin.sym} 320 400 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MNI12
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 470 0 1 {name=l41 lab=i12_n}
C {lab_pin.sym} 20 530 0 1 {name=l42 lab=vss}
C {lab_pin.sym} -20 500 0 0 {name=l43 lab=i12}
C {lab_pin.sym} 20 500 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 500 0 0 {name=MPI12
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 470 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 320 530 0 1 {name=l46 lab=i12_n}
C {lab_pin.sym} 280 500 0 0 {name=l47 lab=i12}
C {lab_pin.sym} 320 500 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNI14
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=i14_n}
C {lab_pin.sym} 20 630 0 1 {name=l50 lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l51 lab=i14}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MPI14
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 570 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 320 630 0 1 {name=l54 lab=i14_n}
C {lab_pin.sym} 280 600 0 0 {name=l55 lab=i14}
C {lab_pin.sym} 320 600 0 1 {name=l56 lab=vdd}
T {Bit3 and Bit2 with majority-of-three correction} 660 -180 0 0 0.25 0.25 {}
C {cells/kayo_maj3.sym} 800 0 0 0 {name=XMAJLOW}
C {lab_pin.sym} 720 -20 0 0 {name=l57 lab=i3}
C {lab_pin.sym} 720 0 0 0 {name=l58 lab=i5}
C {lab_pin.sym} 720 20 0 0 {name=l59 lab=i4}
C {lab_pin.sym} 880 -20 0 1 {name=l60 lab=maj_low_n}
C {lab_pin.sym} 800 -60 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 800 60 0 0 {name=l62 lab=vss}
C {cells/kayo_maj3.sym} 800 200 0 0 {name=XMAJMID}
C {lab_pin.sym} 720 180 0 0 {name=l63 lab=i7}
C {lab_pin.sym} 720 200 0 0 {name=l64 lab=i9}
C {lab_pin.sym} 720 220 0 0 {name=l65 lab=i8}
C {lab_pin.sym} 880 180 0 1 {name=l66 lab=maj_mid_n}
C {lab_pin.sym} 800 140 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 800 260 0 0 {name=l68 lab=vss}
C {cells/kayo_maj3.sym} 800 400 0 0 {name=XMAJHIGH}
C {lab_pin.sym} 720 380 0 0 {name=l69 lab=i11}
C {lab_pin.sym} 720 400 0 0 {name=l70 lab=i13}
C {lab_pin.sym} 720 420 0 0 {name=l71 lab=i12}
C {lab_pin.sym} 880 380 0 1 {name=l72 lab=maj_high_n}
C {lab_pin.sym} 800 340 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 800 460 0 0 {name=l74 lab=vss}
T {The middle tap of each triple goes to c, the pin with the lighter load,
because the even taps also drive an inverter.} 660 -150 0 0 0.15 0.15 {}
T {Bit3 driver} 660 710 0 0 0.25 0.25 {}
T {n 0.6u, p 1.2u drive 20 fF plus the Bit2 gate in about 0.15 ns at slow_cold.} 660 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 800 0 0 {name=MN3
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 770 0 1 {name=l75 lab=d3}
C {lab_pin.sym} 720 830 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 680 800 0 0 {name=l77 lab=maj_mid_n}
C {lab_pin.sym} 720 800 0 1 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 900 0 0 {name=MP3
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 870 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 720 930 0 1 {name=l80 lab=d3}
C {lab_pin.sym} 680 900 0 0 {name=l81 lab=maj_mid_n}
C {lab_pin.sym} 720 900 0 1 {name=l82 lab=vdd}
T {Bit2, OAI21: not((maj_low_n + d3) maj_high_n)} 660 1070 0 0 0.25 0.25 {}
T {Stacks of two: n 0.8u, and p 1.6u in series or 0.8u alone, for the 20 fF load.
Bit3 itself is the non-inverted maj(I7, I8, I9) here, which saves an inverter.} 660 1100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1160 0 0 {name=MN2A
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 1130 0 1 {name=l83 lab=d2}
C {lab_pin.sym} 720 1190 0 1 {name=l84 lab=x2}
C {lab_pin.sym} 680 1160 0 0 {name=l85 lab=maj_high_n}
C {lab_pin.sym} 720 1160 0 1 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1260 0 0 {name=MN2B
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 1230 0 1 {name=l87 lab=x2}
C {lab_pin.sym} 720 1290 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 680 1260 0 0 {name=l89 lab=maj_low_n}
C {lab_pin.sym} 720 1260 0 1 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1360 0 0 {name=MN2C
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 1330 0 1 {name=l91 lab=x2}
C {lab_pin.sym} 720 1390 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 680 1360 0 0 {name=l93 lab=d3}
C {lab_pin.sym} 720 1360 0 1 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1460 0 0 {name=MP2A
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 1430 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 720 1490 0 1 {name=l96 lab=d2}
C {lab_pin.sym} 680 1460 0 0 {name=l97 lab=maj_high_n}
C {lab_pin.sym} 720 1460 0 1 {name=l98 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1560 0 0 {name=MP2B
l=0.13u
w=1.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 1530 0 1 {name=l99 lab=y2}
C {lab_pin.sym} 720 1590 0 1 {name=l100 lab=d2}
C {lab_pin.sym} 680 1560 0 0 {name=l101 lab=d3}
C {lab_pin.sym} 720 1560 0 1 {name=l102 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1660 0 0 {name=MP2C
l=0.13u
w=1.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 1630 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 720 1690 0 1 {name=l104 lab=y2}
C {lab_pin.sym} 680 1660 0 0 {name=l105 lab=maj_low_n}
C {lab_pin.sym} 720 1660 0 1 {name=l106 lab=vdd}
T {Bit1 = I2 not I4 + I6 not I8 + I10 not I12 + I14} 1360 -180 0 0 0.25 0.25 {}
T {t1_n = not(I2 not I4 + I6 not I8)} 1360 -90 0 0 0.25 0.25 {}
T {Stacks of two, n 0.42u and p 0.84u, into one gate input nearby.} 1360 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MNT1A
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -30 0 1 {name=l107 lab=t1_n}
C {lab_pin.sym} 1420 30 0 1 {name=l108 lab=t1_na}
C {lab_pin.sym} 1380 0 0 0 {name=l109 lab=i2}
C {lab_pin.sym} 1420 0 0 1 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=MNT1B
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 70 0 1 {name=l111 lab=t1_na}
C {lab_pin.sym} 1420 130 0 1 {name=l112 lab=vss}
C {lab_pin.sym} 1380 100 0 0 {name=l113 lab=i4_n}
C {lab_pin.sym} 1420 100 0 1 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MNT1C
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 170 0 1 {name=l115 lab=t1_n}
C {lab_pin.sym} 1420 230 0 1 {name=l116 lab=t1_nc}
C {lab_pin.sym} 1380 200 0 0 {name=l117 lab=i6}
C {lab_pin.sym} 1420 200 0 1 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=MNT1D
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 270 0 1 {name=l119 lab=t1_nc}
C {lab_pin.sym} 1420 330 0 1 {name=l120 lab=vss}
C {lab_pin.sym} 1380 300 0 0 {name=l121 lab=i8_n}
C {lab_pin.sym} 1420 300 0 1 {name=l122 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=MPT1A
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 370 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1420 430 0 1 {name=l124 lab=t1_p}
C {lab_pin.sym} 1380 400 0 0 {name=l125 lab=i2}
C {lab_pin.sym} 1420 400 0 1 {name=l126 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 500 0 0 {name=MPT1B
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 470 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 1420 530 0 1 {name=l128 lab=t1_p}
C {lab_pin.sym} 1380 500 0 0 {name=l129 lab=i4_n}
C {lab_pin.sym} 1420 500 0 1 {name=l130 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=MPT1C
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 570 0 1 {name=l131 lab=t1_p}
C {lab_pin.sym} 1420 630 0 1 {name=l132 lab=t1_n}
C {lab_pin.sym} 1380 600 0 0 {name=l133 lab=i6}
C {lab_pin.sym} 1420 600 0 1 {name=l134 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 700 0 0 {name=MPT1D
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 670 0 1 {name=l135 lab=t1_p}
C {lab_pin.sym} 1420 730 0 1 {name=l136 lab=t1_n}
C {lab_pin.sym} 1380 700 0 0 {name=l137 lab=i8_n}
C {lab_pin.sym} 1420 700 0 1 {name=l138 lab=vdd}
T {t2_n = not(I10 not I12 + I14)} 1360 870 0 0 0.25 0.25 {}
T {Stacks of two, n 0.42u and p 0.84u, single n 0.3u.} 1360 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 960 0 0 {name=MNT2A
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 930 0 1 {name=l139 lab=t2_n}
C {lab_pin.sym} 1420 990 0 1 {name=l140 lab=t2_na}
C {lab_pin.sym} 1380 960 0 0 {name=l141 lab=i10}
C {lab_pin.sym} 1420 960 0 1 {name=l142 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1060 0 0 {name=MNT2B
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 1030 0 1 {name=l143 lab=t2_na}
C {lab_pin.sym} 1420 1090 0 1 {name=l144 lab=vss}
C {lab_pin.sym} 1380 1060 0 0 {name=l145 lab=i12_n}
C {lab_pin.sym} 1420 1060 0 1 {name=l146 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1160 0 0 {name=MNT2C
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 1130 0 1 {name=l147 lab=t2_n}
C {lab_pin.sym} 1420 1190 0 1 {name=l148 lab=vss}
C {lab_pin.sym} 1380 1160 0 0 {name=l149 lab=i14}
C {lab_pin.sym} 1420 1160 0 1 {name=l150 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1260 0 0 {name=MPT2A
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 1230 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 1420 1290 0 1 {name=l152 lab=t2_p}
C {lab_pin.sym} 1380 1260 0 0 {name=l153 lab=i10}
C {lab_pin.sym} 1420 1260 0 1 {name=l154 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1360 0 0 {name=MPT2B
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 1330 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 1420 1390 0 1 {name=l156 lab=t2_p}
C {lab_pin.sym} 1380 1360 0 0 {name=l157 lab=i12_n}
C {lab_pin.sym} 1420 1360 0 1 {name=l158 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1460 0 0 {name=MPT2C
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 1430 0 1 {name=l159 lab=t2_p}
C {lab_pin.sym} 1420 1490 0 1 {name=l160 lab=t2_n}
C {lab_pin.sym} 1380 1460 0 0 {name=l161 lab=i14}
C {lab_pin.sym} 1420 1460 0 1 {name=l162 lab=vdd}
T {Bit1 driver, NAND2} 1360 1630 0 0 0.25 0.25 {}
T {n 0.8u in a stack of two and p 0.6u alone drive the 20 fF load.} 1360 1660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1720 0 0 {name=MN1A
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 1690 0 1 {name=l163 lab=d1}
C {lab_pin.sym} 1420 1750 0 1 {name=l164 lab=x1}
C {lab_pin.sym} 1380 1720 0 0 {name=l165 lab=t1_n}
C {lab_pin.sym} 1420 1720 0 1 {name=l166 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1820 0 0 {name=MN1B
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 1790 0 1 {name=l167 lab=x1}
C {lab_pin.sym} 1420 1850 0 1 {name=l168 lab=vss}
C {lab_pin.sym} 1380 1820 0 0 {name=l169 lab=t2_n}
C {lab_pin.sym} 1420 1820 0 1 {name=l170 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1920 0 0 {name=MP1A
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 1890 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 1420 1950 0 1 {name=l172 lab=d1}
C {lab_pin.sym} 1380 1920 0 0 {name=l173 lab=t1_n}
C {lab_pin.sym} 1420 1920 0 1 {name=l174 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2020 0 0 {name=MP1B
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 1990 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 1420 2050 0 1 {name=l176 lab=d1}
C {lab_pin.sym} 1380 2020 0 0 {name=l177 lab=t2_n}
C {lab_pin.sym} 1420 2020 0 1 {name=l178 lab=vdd}
T {Bit0 = I1 not I2 + I3 not I4 + ... + I13 not I14 + I15} 2060 -180 0 0 0.25 0.25 {}
T {u1_n = not(I1 not I2 + I3 not I4)} 2060 -90 0 0 0.25 0.25 {}
T {Stacks of two, n 0.42u and p 0.84u, into one gate input nearby.} 2060 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MNU1A
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 -30 0 1 {name=l179 lab=u1_n}
C {lab_pin.sym} 2120 30 0 1 {name=l180 lab=u1_na}
C {lab_pin.sym} 2080 0 0 0 {name=l181 lab=i1}
C {lab_pin.sym} 2120 0 0 1 {name=l182 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 100 0 0 {name=MNU1B
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 70 0 1 {name=l183 lab=u1_na}
C {lab_pin.sym} 2120 130 0 1 {name=l184 lab=vss}
C {lab_pin.sym} 2080 100 0 0 {name=l185 lab=i2_n}
C {lab_pin.sym} 2120 100 0 1 {name=l186 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 200 0 0 {name=MNU1C
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 170 0 1 {name=l187 lab=u1_n}
C {lab_pin.sym} 2120 230 0 1 {name=l188 lab=u1_nc}
C {lab_pin.sym} 2080 200 0 0 {name=l189 lab=i3}
C {lab_pin.sym} 2120 200 0 1 {name=l190 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 300 0 0 {name=MNU1D
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 270 0 1 {name=l191 lab=u1_nc}
C {lab_pin.sym} 2120 330 0 1 {name=l192 lab=vss}
C {lab_pin.sym} 2080 300 0 0 {name=l193 lab=i4_n}
C {lab_pin.sym} 2120 300 0 1 {name=l194 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 400 0 0 {name=MPU1A
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 370 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 2120 430 0 1 {name=l196 lab=u1_p}
C {lab_pin.sym} 2080 400 0 0 {name=l197 lab=i1}
C {lab_pin.sym} 2120 400 0 1 {name=l198 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 500 0 0 {name=MPU1B
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 470 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 2120 530 0 1 {name=l200 lab=u1_p}
C {lab_pin.sym} 2080 500 0 0 {name=l201 lab=i2_n}
C {lab_pin.sym} 2120 500 0 1 {name=l202 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 600 0 0 {name=MPU1C
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 570 0 1 {name=l203 lab=u1_p}
C {lab_pin.sym} 2120 630 0 1 {name=l204 lab=u1_n}
C {lab_pin.sym} 2080 600 0 0 {name=l205 lab=i3}
C {lab_pin.sym} 2120 600 0 1 {name=l206 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 700 0 0 {name=MPU1D
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 670 0 1 {name=l207 lab=u1_p}
C {lab_pin.sym} 2120 730 0 1 {name=l208 lab=u1_n}
C {lab_pin.sym} 2080 700 0 0 {name=l209 lab=i4_n}
C {lab_pin.sym} 2120 700 0 1 {name=l210 lab=vdd}
T {u2_n = not(I5 not I6 + I7 not I8)} 2060 870 0 0 0.25 0.25 {}
T {Stacks of two, n 0.42u and p 0.84u, into one gate input nearby.} 2060 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 960 0 0 {name=MNU2A
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 930 0 1 {name=l211 lab=u2_n}
C {lab_pin.sym} 2120 990 0 1 {name=l212 lab=u2_na}
C {lab_pin.sym} 2080 960 0 0 {name=l213 lab=i5}
C {lab_pin.sym} 2120 960 0 1 {name=l214 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1060 0 0 {name=MNU2B
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 1030 0 1 {name=l215 lab=u2_na}
C {lab_pin.sym} 2120 1090 0 1 {name=l216 lab=vss}
C {lab_pin.sym} 2080 1060 0 0 {name=l217 lab=i6_n}
C {lab_pin.sym} 2120 1060 0 1 {name=l218 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1160 0 0 {name=MNU2C
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 1130 0 1 {name=l219 lab=u2_n}
C {lab_pin.sym} 2120 1190 0 1 {name=l220 lab=u2_nc}
C {lab_pin.sym} 2080 1160 0 0 {name=l221 lab=i7}
C {lab_pin.sym} 2120 1160 0 1 {name=l222 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1260 0 0 {name=MNU2D
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 1230 0 1 {name=l223 lab=u2_nc}
C {lab_pin.sym} 2120 1290 0 1 {name=l224 lab=vss}
C {lab_pin.sym} 2080 1260 0 0 {name=l225 lab=i8_n}
C {lab_pin.sym} 2120 1260 0 1 {name=l226 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1360 0 0 {name=MPU2A
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 1330 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 2120 1390 0 1 {name=l228 lab=u2_p}
C {lab_pin.sym} 2080 1360 0 0 {name=l229 lab=i5}
C {lab_pin.sym} 2120 1360 0 1 {name=l230 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1460 0 0 {name=MPU2B
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 1430 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 2120 1490 0 1 {name=l232 lab=u2_p}
C {lab_pin.sym} 2080 1460 0 0 {name=l233 lab=i6_n}
C {lab_pin.sym} 2120 1460 0 1 {name=l234 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1560 0 0 {name=MPU2C
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 1530 0 1 {name=l235 lab=u2_p}
C {lab_pin.sym} 2120 1590 0 1 {name=l236 lab=u2_n}
C {lab_pin.sym} 2080 1560 0 0 {name=l237 lab=i7}
C {lab_pin.sym} 2120 1560 0 1 {name=l238 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1660 0 0 {name=MPU2D
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 1630 0 1 {name=l239 lab=u2_p}
C {lab_pin.sym} 2120 1690 0 1 {name=l240 lab=u2_n}
C {lab_pin.sym} 2080 1660 0 0 {name=l241 lab=i8_n}
C {lab_pin.sym} 2120 1660 0 1 {name=l242 lab=vdd}
T {u3_n = not(I9 not I10 + I11 not I12)} 2760 -90 0 0 0.25 0.25 {}
T {Stacks of two, n 0.42u and p 0.84u, into one gate input nearby.} 2760 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MNU3A
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2820 -30 0 1 {name=l243 lab=u3_n}
C {lab_pin.sym} 2820 30 0 1 {name=l244 lab=u3_na}
C {lab_pin.sym} 2780 0 0 0 {name=l245 lab=i9}
C {lab_pin.sym} 2820 0 0 1 {name=l246 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 100 0 0 {name=MNU3B
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2820 70 0 1 {name=l247 lab=u3_na}
C {lab_pin.sym} 2820 130 0 1 {name=l248 lab=vss}
C {lab_pin.sym} 2780 100 0 0 {name=l249 lab=i10_n}
C {lab_pin.sym} 2820 100 0 1 {name=l250 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 200 0 0 {name=MNU3C
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2820 170 0 1 {name=l251 lab=u3_n}
C {lab_pin.sym} 2820 230 0 1 {name=l252 lab=u3_nc}
C {lab_pin.sym} 2780 200 0 0 {name=l253 lab=i11}
C {lab_pin.sym} 2820 200 0 1 {name=l254 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 300 0 0 {name=MNU3D
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2820 270 0 1 {name=l255 lab=u3_nc}
C {lab_pin.sym} 2820 330 0 1 {name=l256 lab=vss}
C {lab_pin.sym} 2780 300 0 0 {name=l257 lab=i12_n}
C {lab_pin.sym} 2820 300 0 1 {name=l258 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 400 0 0 {name=MPU3A
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2820 370 0 1 {name=l259 lab=vdd}
C {lab_pin.sym} 2820 430 0 1 {name=l260 lab=u3_p}
C {lab_pin.sym} 2780 400 0 0 {name=l261 lab=i9}
C {lab_pin.sym} 2820 400 0 1 {name=l262 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 500 0 0 {name=MPU3B
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2820 470 0 1 {name=l263 lab=vdd}
C {lab_pin.sym} 2820 530 0 1 {name=l264 lab=u3_p}
C {lab_pin.sym} 2780 500 0 0 {name=l265 lab=i10_n}
C {lab_pin.sym} 2820 500 0 1 {name=l266 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 600 0 0 {name=MPU3C
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2820 570 0 1 {name=l267 lab=u3_p}
C {lab_pin.sym} 2820 630 0 1 {name=l268 lab=u3_n}
C {lab_pin.sym} 2780 600 0 0 {name=l269 lab=i11}
C {lab_pin.sym} 2820 600 0 1 {name=l270 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 700 0 0 {name=MPU3D
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2820 670 0 1 {name=l271 lab=u3_p}
C {lab_pin.sym} 2820 730 0 1 {name=l272 lab=u3_n}
C {lab_pin.sym} 2780 700 0 0 {name=l273 lab=i12_n}
C {lab_pin.sym} 2820 700 0 1 {name=l274 lab=vdd}
T {u4_n = not(I13 not I14 + I15)} 2760 870 0 0 0.25 0.25 {}
T {Stacks of two, n 0.42u and p 0.84u, single n 0.3u.} 2760 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 960 0 0 {name=MNU4A
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2820 930 0 1 {name=l275 lab=u4_n}
C {lab_pin.sym} 2820 990 0 1 {name=l276 lab=u4_na}
C {lab_pin.sym} 2780 960 0 0 {name=l277 lab=i13}
C {lab_pin.sym} 2820 960 0 1 {name=l278 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1060 0 0 {name=MNU4B
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2820 1030 0 1 {name=l279 lab=u4_na}
C {lab_pin.sym} 2820 1090 0 1 {name=l280 lab=vss}
C {lab_pin.sym} 2780 1060 0 0 {name=l281 lab=i14_n}
C {lab_pin.sym} 2820 1060 0 1 {name=l282 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1160 0 0 {name=MNU4C
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2820 1130 0 1 {name=l283 lab=u4_n}
C {lab_pin.sym} 2820 1190 0 1 {name=l284 lab=vss}
C {lab_pin.sym} 2780 1160 0 0 {name=l285 lab=i15}
C {lab_pin.sym} 2820 1160 0 1 {name=l286 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1260 0 0 {name=MPU4A
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2820 1230 0 1 {name=l287 lab=vdd}
C {lab_pin.sym} 2820 1290 0 1 {name=l288 lab=u4_p}
C {lab_pin.sym} 2780 1260 0 0 {name=l289 lab=i13}
C {lab_pin.sym} 2820 1260 0 1 {name=l290 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1360 0 0 {name=MPU4B
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2820 1330 0 1 {name=l291 lab=vdd}
C {lab_pin.sym} 2820 1390 0 1 {name=l292 lab=u4_p}
C {lab_pin.sym} 2780 1360 0 0 {name=l293 lab=i14_n}
C {lab_pin.sym} 2820 1360 0 1 {name=l294 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1460 0 0 {name=MPU4C
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2820 1430 0 1 {name=l295 lab=u4_p}
C {lab_pin.sym} 2820 1490 0 1 {name=l296 lab=u4_n}
C {lab_pin.sym} 2780 1460 0 0 {name=l297 lab=i15}
C {lab_pin.sym} 2820 1460 0 1 {name=l298 lab=vdd}
T {Bit0 driver, NAND4} 2760 1630 0 0 0.25 0.25 {}
T {n 1.2u in a stack of four and p 0.6u alone drive the 20 fF load.} 2760 1660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1720 0 0 {name=MN0A
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2820 1690 0 1 {name=l299 lab=d0}
C {lab_pin.sym} 2820 1750 0 1 {name=l300 lab=x0a}
C {lab_pin.sym} 2780 1720 0 0 {name=l301 lab=u1_n}
C {lab_pin.sym} 2820 1720 0 1 {name=l302 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1820 0 0 {name=MN0B
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2820 1790 0 1 {name=l303 lab=x0a}
C {lab_pin.sym} 2820 1850 0 1 {name=l304 lab=x0b}
C {lab_pin.sym} 2780 1820 0 0 {name=l305 lab=u2_n}
C {lab_pin.sym} 2820 1820 0 1 {name=l306 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1920 0 0 {name=MN0C
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2820 1890 0 1 {name=l307 lab=x0b}
C {lab_pin.sym} 2820 1950 0 1 {name=l308 lab=x0c}
C {lab_pin.sym} 2780 1920 0 0 {name=l309 lab=u3_n}
C {lab_pin.sym} 2820 1920 0 1 {name=l310 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2020 0 0 {name=MN0D
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2820 1990 0 1 {name=l311 lab=x0c}
C {lab_pin.sym} 2820 2050 0 1 {name=l312 lab=vss}
C {lab_pin.sym} 2780 2020 0 0 {name=l313 lab=u4_n}
C {lab_pin.sym} 2820 2020 0 1 {name=l314 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2120 0 0 {name=MP0A
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2820 2090 0 1 {name=l315 lab=vdd}
C {lab_pin.sym} 2820 2150 0 1 {name=l316 lab=d0}
C {lab_pin.sym} 2780 2120 0 0 {name=l317 lab=u1_n}
C {lab_pin.sym} 2820 2120 0 1 {name=l318 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2220 0 0 {name=MP0B
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2820 2190 0 1 {name=l319 lab=vdd}
C {lab_pin.sym} 2820 2250 0 1 {name=l320 lab=d0}
C {lab_pin.sym} 2780 2220 0 0 {name=l321 lab=u2_n}
C {lab_pin.sym} 2820 2220 0 1 {name=l322 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2320 0 0 {name=MP0C
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2820 2290 0 1 {name=l323 lab=vdd}
C {lab_pin.sym} 2820 2350 0 1 {name=l324 lab=d0}
C {lab_pin.sym} 2780 2320 0 0 {name=l325 lab=u3_n}
C {lab_pin.sym} 2820 2320 0 1 {name=l326 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2420 0 0 {name=MP0D
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2820 2390 0 1 {name=l327 lab=vdd}
C {lab_pin.sym} 2820 2450 0 1 {name=l328 lab=d0}
C {lab_pin.sym} 2780 2420 0 0 {name=l329 lab=u4_n}
C {lab_pin.sym} 2820 2420 0 1 {name=l330 lab=vdd}
T {Estimated wire loads, 0.1 fF/um} 3460 -180 0 0 0.25 0.25 {}
T {The encoder sits below slice 8 of the row of fifteen slices at the drawn 96 um pitch, so the route
from slice k is about 30 um + 96 um |k - 8|. Internal nets get 1 fF and each output 2 fF
to its pin, besides the 20 fF external load.} 3460 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3500 0 0 0 {name=CI1 model=cparasitic C=70.2f spiceprefix=X}
C {lab_pin.sym} 3500 -30 0 1 {name=l331 lab=i1}
C {lab_pin.sym} 3500 30 0 1 {name=l332 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3500 100 0 0 {name=CI2 model=cparasitic C=60.6f spiceprefix=X}
C {lab_pin.sym} 3500 70 0 1 {name=l333 lab=i2}
C {lab_pin.sym} 3500 130 0 1 {name=l334 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3500 200 0 0 {name=CI3 model=cparasitic C=51.0f spiceprefix=X}
C {lab_pin.sym} 3500 170 0 1 {name=l335 lab=i3}
C {lab_pin.sym} 3500 230 0 1 {name=l336 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3500 300 0 0 {name=CI4 model=cparasitic C=41.4f spiceprefix=X}
C {lab_pin.sym} 3500 270 0 1 {name=l337 lab=i4}
C {lab_pin.sym} 3500 330 0 1 {name=l338 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3500 400 0 0 {name=CI5 model=cparasitic C=31.8f spiceprefix=X}
C {lab_pin.sym} 3500 370 0 1 {name=l339 lab=i5}
C {lab_pin.sym} 3500 430 0 1 {name=l340 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3500 500 0 0 {name=CI6 model=cparasitic C=22.2f spiceprefix=X}
C {lab_pin.sym} 3500 470 0 1 {name=l341 lab=i6}
C {lab_pin.sym} 3500 530 0 1 {name=l342 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3500 600 0 0 {name=CI7 model=cparasitic C=12.6f spiceprefix=X}
C {lab_pin.sym} 3500 570 0 1 {name=l343 lab=i7}
C {lab_pin.sym} 3500 630 0 1 {name=l344 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3500 700 0 0 {name=CI8 model=cparasitic C=3.0f spiceprefix=X}
C {lab_pin.sym} 3500 670 0 1 {name=l345 lab=i8}
C {lab_pin.sym} 3500 730 0 1 {name=l346 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3500 800 0 0 {name=CI9 model=cparasitic C=12.6f spiceprefix=X}
C {lab_pin.sym} 3500 770 0 1 {name=l347 lab=i9}
C {lab_pin.sym} 3500 830 0 1 {name=l348 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3500 900 0 0 {name=CI10 model=cparasitic C=22.2f spiceprefix=X}
C {lab_pin.sym} 3500 870 0 1 {name=l349 lab=i10}
C {lab_pin.sym} 3500 930 0 1 {name=l350 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3500 1000 0 0 {name=CI11 model=cparasitic C=31.8f spiceprefix=X}
C {lab_pin.sym} 3500 970 0 1 {name=l351 lab=i11}
C {lab_pin.sym} 3500 1030 0 1 {name=l352 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3500 1100 0 0 {name=CI12 model=cparasitic C=41.4f spiceprefix=X}
C {lab_pin.sym} 3500 1070 0 1 {name=l353 lab=i12}
C {lab_pin.sym} 3500 1130 0 1 {name=l354 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3500 1200 0 0 {name=CI13 model=cparasitic C=51.0f spiceprefix=X}
C {lab_pin.sym} 3500 1170 0 1 {name=l355 lab=i13}
C {lab_pin.sym} 3500 1230 0 1 {name=l356 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3500 1300 0 0 {name=CI14 model=cparasitic C=60.6f spiceprefix=X}
C {lab_pin.sym} 3500 1270 0 1 {name=l357 lab=i14}
C {lab_pin.sym} 3500 1330 0 1 {name=l358 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3500 1400 0 0 {name=CI15 model=cparasitic C=70.2f spiceprefix=X}
C {lab_pin.sym} 3500 1370 0 1 {name=l359 lab=i15}
C {lab_pin.sym} 3500 1430 0 1 {name=l360 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3800 0 0 0 {name=CW_i2_n model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3800 -30 0 1 {name=l361 lab=i2_n}
C {lab_pin.sym} 3800 30 0 1 {name=l362 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3800 100 0 0 {name=CW_i4_n model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3800 70 0 1 {name=l363 lab=i4_n}
C {lab_pin.sym} 3800 130 0 1 {name=l364 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3800 200 0 0 {name=CW_i6_n model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3800 170 0 1 {name=l365 lab=i6_n}
C {lab_pin.sym} 3800 230 0 1 {name=l366 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3800 300 0 0 {name=CW_i8_n model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3800 270 0 1 {name=l367 lab=i8_n}
C {lab_pin.sym} 3800 330 0 1 {name=l368 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3800 400 0 0 {name=CW_i10_n model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3800 370 0 1 {name=l369 lab=i10_n}
C {lab_pin.sym} 3800 430 0 1 {name=l370 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3800 500 0 0 {name=CW_i12_n model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3800 470 0 1 {name=l371 lab=i12_n}
C {lab_pin.sym} 3800 530 0 1 {name=l372 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3800 600 0 0 {name=CW_i14_n model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3800 570 0 1 {name=l373 lab=i14_n}
C {lab_pin.sym} 3800 630 0 1 {name=l374 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3800 700 0 0 {name=CW_maj_low_n model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3800 670 0 1 {name=l375 lab=maj_low_n}
C {lab_pin.sym} 3800 730 0 1 {name=l376 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3800 800 0 0 {name=CW_maj_mid_n model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3800 770 0 1 {name=l377 lab=maj_mid_n}
C {lab_pin.sym} 3800 830 0 1 {name=l378 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3800 900 0 0 {name=CW_maj_high_n model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3800 870 0 1 {name=l379 lab=maj_high_n}
C {lab_pin.sym} 3800 930 0 1 {name=l380 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3800 1000 0 0 {name=CW_t1_n model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3800 970 0 1 {name=l381 lab=t1_n}
C {lab_pin.sym} 3800 1030 0 1 {name=l382 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3800 1100 0 0 {name=CW_t2_n model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3800 1070 0 1 {name=l383 lab=t2_n}
C {lab_pin.sym} 3800 1130 0 1 {name=l384 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3800 1200 0 0 {name=CW_u1_n model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3800 1170 0 1 {name=l385 lab=u1_n}
C {lab_pin.sym} 3800 1230 0 1 {name=l386 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3800 1300 0 0 {name=CW_u2_n model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3800 1270 0 1 {name=l387 lab=u2_n}
C {lab_pin.sym} 3800 1330 0 1 {name=l388 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3800 1400 0 0 {name=CW_u3_n model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3800 1370 0 1 {name=l389 lab=u3_n}
C {lab_pin.sym} 3800 1430 0 1 {name=l390 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3800 1500 0 0 {name=CW_u4_n model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3800 1470 0 1 {name=l391 lab=u4_n}
C {lab_pin.sym} 3800 1530 0 1 {name=l392 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4100 0 0 0 {name=CD0 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4100 -30 0 1 {name=l393 lab=d0}
C {lab_pin.sym} 4100 30 0 1 {name=l394 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4100 100 0 0 {name=CD1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4100 70 0 1 {name=l395 lab=d1}
C {lab_pin.sym} 4100 130 0 1 {name=l396 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4100 200 0 0 {name=CD2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4100 170 0 1 {name=l397 lab=d2}
C {lab_pin.sym} 4100 230 0 1 {name=l398 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4100 300 0 0 {name=CD3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4100 270 0 1 {name=l399 lab=d3}
C {lab_pin.sym} 4100 330 0 1 {name=l400 lab=vss}
C {iopin.sym} 4500 0 0 0 {name=p_i1 lab=i1}
C {iopin.sym} 4500 20 0 0 {name=p_i2 lab=i2}
C {iopin.sym} 4500 40 0 0 {name=p_i3 lab=i3}
C {iopin.sym} 4500 60 0 0 {name=p_i4 lab=i4}
C {iopin.sym} 4500 80 0 0 {name=p_i5 lab=i5}
C {iopin.sym} 4500 100 0 0 {name=p_i6 lab=i6}
C {iopin.sym} 4500 120 0 0 {name=p_i7 lab=i7}
C {iopin.sym} 4500 140 0 0 {name=p_i8 lab=i8}
C {iopin.sym} 4500 160 0 0 {name=p_i9 lab=i9}
C {iopin.sym} 4500 180 0 0 {name=p_i10 lab=i10}
C {iopin.sym} 4500 200 0 0 {name=p_i11 lab=i11}
C {iopin.sym} 4500 220 0 0 {name=p_i12 lab=i12}
C {iopin.sym} 4500 240 0 0 {name=p_i13 lab=i13}
C {iopin.sym} 4500 260 0 0 {name=p_i14 lab=i14}
C {iopin.sym} 4500 280 0 0 {name=p_i15 lab=i15}
C {iopin.sym} 4500 300 0 0 {name=p_d0 lab=d0}
C {iopin.sym} 4500 320 0 0 {name=p_d1 lab=d1}
C {iopin.sym} 4500 340 0 0 {name=p_d2 lab=d2}
C {iopin.sym} 4500 360 0 0 {name=p_d3 lab=d3}
C {iopin.sym} 4500 380 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} 4500 400 0 0 {name=p_vss lab=vss}
