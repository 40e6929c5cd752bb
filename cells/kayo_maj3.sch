v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Mirror majority, yb = not maj(a, b, c)} -40 -90 0 0 0.25 0.25 {}
T {Every path is a stack of two, so n 0.42u and p 0.84u give a stage near 2x a minimum
inverter, enough for the one or two gates each output feeds, while a and b
each load the slice's flip-flop with about 2.5 fF of gate.} -40 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=yb}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=a}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN2
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=n1}
C {lab_pin.sym} 20 130 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l7 lab=b}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN3
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 1 {name=l9 lab=yb}
C {lab_pin.sym} 20 230 0 1 {name=l10 lab=n2}
C {lab_pin.sym} -20 200 0 0 {name=l11 lab=c}
C {lab_pin.sym} 20 200 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN4
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 270 0 1 {name=l13 lab=n2}
C {lab_pin.sym} 20 330 0 1 {name=l14 lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l15 lab=a}
C {lab_pin.sym} 20 300 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MN5
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 1 {name=l17 lab=n2}
C {lab_pin.sym} 20 430 0 1 {name=l18 lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l19 lab=b}
C {lab_pin.sym} 20 400 0 1 {name=l20 lab=vss}
T {} 460 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MP1
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 520 30 0 1 {name=l22 lab=p1}
C {lab_pin.sym} 480 0 0 0 {name=l23 lab=a}
C {lab_pin.sym} 520 0 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 100 0 0 {name=MP2
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 70 0 1 {name=l25 lab=p1}
C {lab_pin.sym} 520 130 0 1 {name=l26 lab=yb}
C {lab_pin.sym} 480 100 0 0 {name=l27 lab=b}
C {lab_pin.sym} 520 100 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 200 0 0 {name=MP3
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 170 0 1 {name=l29 lab=p2}
C {lab_pin.sym} 520 230 0 1 {name=l30 lab=yb}
C {lab_pin.sym} 480 200 0 0 {name=l31 lab=c}
C {lab_pin.sym} 520 200 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 300 0 0 {name=MP4
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 270 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 520 330 0 1 {name=l34 lab=p2}
C {lab_pin.sym} 480 300 0 0 {name=l35 lab=a}
C {lab_pin.sym} 520 300 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 400 0 0 {name=MP5
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 370 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 520 430 0 1 {name=l38 lab=p2}
C {lab_pin.sym} 480 400 0 0 {name=l39 lab=b}
C {lab_pin.sym} 520 400 0 1 {name=l40 lab=vdd}
C {iopin.sym} 900 0 0 0 {name=p_a lab=a}
C {iopin.sym} 900 20 0 0 {name=p_b lab=b}
C {iopin.sym} 900 40 0 0 {name=p_c lab=c}
C {iopin.sym} 900 60 0 0 {name=p_yb lab=yb}
C {iopin.sym} 900 80 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} 900 100 0 0 {name=p_vss lab=vss}
