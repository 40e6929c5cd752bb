v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Transmission-gate master-slave flip-flop, captures on the falling edge of clk} 0 -260 0 0 0.35 0.35 {}
T {Master transparent while clk is high, slave while clk is low. Feedback devices are minimum width so that
the forward gates overwrite them. Sizes: forward n 0.3/0.13 p 0.6/0.13, output n 0.5 p 1 for the encoder and logic load.} 0 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MCKN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l1 lab=ckb}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 130 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MCKP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l5 lab=ckb}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 20 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vdd}
T {clock inverter} 0 150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 100 0 0 {name=MMIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 70 0 0 {name=l9 lab=d}
C {lab_pin.sym} 230 100 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 270 130 0 0 {name=l11 lab=m}
C {lab_pin.sym} 270 100 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 0 0 0 {name=MMIP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 30 0 0 {name=l13 lab=d}
C {lab_pin.sym} 230 0 0 0 {name=l14 lab=ckb}
C {lab_pin.sym} 270 -30 0 0 {name=l15 lab=m}
C {lab_pin.sym} 270 0 0 0 {name=l16 lab=vdd}
T {master input gate} 250 150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=MMAN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 0 {name=l17 lab=mb}
C {lab_pin.sym} 480 100 0 0 {name=l18 lab=m}
C {lab_pin.sym} 520 130 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 520 100 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MMAP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 0 {name=l21 lab=mb}
C {lab_pin.sym} 480 0 0 0 {name=l22 lab=m}
C {lab_pin.sym} 520 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 520 0 0 0 {name=l24 lab=vdd}
T {master inverter} 500 150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 100 0 0 {name=MMFN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 70 0 0 {name=l25 lab=mf}
C {lab_pin.sym} 730 100 0 0 {name=l26 lab=mb}
C {lab_pin.sym} 770 130 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 770 100 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 0 0 0 {name=MMFP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 30 0 0 {name=l29 lab=mf}
C {lab_pin.sym} 730 0 0 0 {name=l30 lab=mb}
C {lab_pin.sym} 770 -30 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 770 0 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MMGN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l33 lab=mf}
C {lab_pin.sym} 980 100 0 0 {name=l34 lab=ckb}
C {lab_pin.sym} 1020 130 0 0 {name=l35 lab=m}
C {lab_pin.sym} 1020 100 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MMGP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l37 lab=mf}
C {lab_pin.sym} 980 0 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 1020 -30 0 0 {name=l39 lab=m}
C {lab_pin.sym} 1020 0 0 0 {name=l40 lab=vdd}
T {master keeper, minimum size} 750 150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 400 0 0 {name=MSIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 370 0 0 {name=l41 lab=mb}
C {lab_pin.sym} 230 400 0 0 {name=l42 lab=ckb}
C {lab_pin.sym} 270 430 0 0 {name=l43 lab=s}
C {lab_pin.sym} 270 400 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 300 0 0 {name=MSIP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 330 0 0 {name=l45 lab=mb}
C {lab_pin.sym} 230 300 0 0 {name=l46 lab=clk}
C {lab_pin.sym} 270 270 0 0 {name=l47 lab=s}
C {lab_pin.sym} 270 300 0 0 {name=l48 lab=vdd}
T {slave input gate} 250 450 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=MSAN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=l49 lab=q}
C {lab_pin.sym} 480 400 0 0 {name=l50 lab=s}
C {lab_pin.sym} 520 430 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 520 400 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 300 0 0 {name=MSAP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 330 0 0 {name=l53 lab=q}
C {lab_pin.sym} 480 300 0 0 {name=l54 lab=s}
C {lab_pin.sym} 520 270 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 520 300 0 0 {name=l56 lab=vdd}
T {output inverter} 500 450 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 400 0 0 {name=MSFN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 370 0 0 {name=l57 lab=sf}
C {lab_pin.sym} 730 400 0 0 {name=l58 lab=q}
C {lab_pin.sym} 770 430 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 770 400 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 300 0 0 {name=MSFP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 330 0 0 {name=l61 lab=sf}
C {lab_pin.sym} 730 300 0 0 {name=l62 lab=q}
C {lab_pin.sym} 770 270 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 770 300 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MSGN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l65 lab=sf}
C {lab_pin.sym} 980 400 0 0 {name=l66 lab=clk}
C {lab_pin.sym} 1020 430 0 0 {name=l67 lab=s}
C {lab_pin.sym} 1020 400 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=MSGP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 330 0 0 {name=l69 lab=sf}
C {lab_pin.sym} 980 300 0 0 {name=l70 lab=ckb}
C {lab_pin.sym} 1020 270 0 0 {name=l71 lab=s}
C {lab_pin.sym} 1020 300 0 0 {name=l72 lab=vdd}
T {slave keeper, minimum size} 750 450 0 0 0.25 0.25 {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=d}
C {ipin.sym} -300 20 0 0 {name=p1 lab=clk}
C {opin.sym} -300 40 0 0 {name=p2 lab=q}
C {iopin.sym} -300 60 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 80 0 0 {name=p4 lab=vss}
