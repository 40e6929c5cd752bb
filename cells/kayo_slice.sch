v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Comparator slice: comparator and flip-flop} 0 -300 0 0 0.35 0.35 {}
T {The tree's clock drives the comparator and the flip-flop directly, so that no local buffer's mismatch moves one slice's
sampling instant against another's (21 to 28 ps of spread over fifteen slices at slow_cold with a two-inverter buffer in
that path). The clock pin then loads the tree with about 17.5 fF.} 0 -260 0 0 0.2 0.2 {}
C {cells/kayo_comp.sym} 700 100 0 0 {name=x1}
C {lab_pin.sym} 620 20 0 0 {name=l17 lab=vin}
C {lab_pin.sym} 620 40 0 0 {name=l18 lab=tap}
C {lab_pin.sym} 620 60 0 0 {name=l19 lab=cal}
C {lab_pin.sym} 620 80 0 0 {name=l20 lab=trim0}
C {lab_pin.sym} 620 100 0 0 {name=l21 lab=trim1}
C {lab_pin.sym} 620 120 0 0 {name=l22 lab=trim2}
C {lab_pin.sym} 620 140 0 0 {name=l23 lab=trim3}
C {lab_pin.sym} 620 160 0 0 {name=l24 lab=trim4}
C {lab_pin.sym} 620 180 0 0 {name=l25 lab=clk}
C {lab_pin.sym} 780 20 0 0 {name=l26 lab=outp}
C {lab_pin.sym} 780 40 0 0 {name=l27 lab=outn}
C {lab_pin.sym} 780 80 0 0 {name=l60 lab=trimb0}
C {lab_pin.sym} 780 100 0 0 {name=l61 lab=trimb1}
C {lab_pin.sym} 780 120 0 0 {name=l62 lab=trimb2}
C {lab_pin.sym} 780 140 0 0 {name=l63 lab=trimb3}
C {lab_pin.sym} 780 160 0 0 {name=l64 lab=trimb4}
C {lab_pin.sym} 680 220 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 720 220 0 0 {name=l29 lab=vss}
C {cells/kayo_dff.sym} 1100 100 0 0 {name=x2}
C {lab_pin.sym} 1020 90 0 0 {name=l30 lab=outp}
C {lab_pin.sym} 1020 110 0 0 {name=l31 lab=clk}
C {lab_pin.sym} 1180 90 0 0 {name=l32 lab=q}
C {lab_pin.sym} 1080 150 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1120 150 0 0 {name=l34 lab=vss}
T {The flip-flop reads outp, and its input gate loads outp during evaluation, so outn carries a copy of that load:
the flip-flop's input transmission gate (held on, as the real one is while the latch regenerates) and its master
inverter. Without a balance the latch favoured outn: systematic offset +1.0, +2.0 and +3.4 mV at taps 1, 8 and 15
(typical, offset deck). Two equal inverters on the outputs did as well but cost about a tenth of a calibration run's
simulation time, and a wire-load capacitor would vanish from the drawn slice.} 700 -260 0 0 0.2 0.2 {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=vin}
C {ipin.sym} -300 20 0 0 {name=p1 lab=tap}
C {ipin.sym} -300 40 0 0 {name=p2 lab=cal}
C {ipin.sym} -300 60 0 0 {name=p3 lab=trim0}
C {ipin.sym} -300 80 0 0 {name=p4 lab=trim1}
C {ipin.sym} -300 100 0 0 {name=p5 lab=trim2}
C {ipin.sym} -300 120 0 0 {name=p6 lab=trim3}
C {ipin.sym} -300 140 0 0 {name=p7 lab=trim4}
C {ipin.sym} -300 160 0 0 {name=p8 lab=trimb0}
C {ipin.sym} -300 180 0 0 {name=p9 lab=trimb1}
C {ipin.sym} -300 200 0 0 {name=p10 lab=trimb2}
C {ipin.sym} -300 220 0 0 {name=p11 lab=trimb3}
C {ipin.sym} -300 240 0 0 {name=p12 lab=trimb4}
C {ipin.sym} -300 260 0 0 {name=p13 lab=clk}
C {opin.sym} -300 280 0 0 {name=p14 lab=q}
C {iopin.sym} -300 300 0 0 {name=p15 lab=vdd}
C {iopin.sym} -300 320 0 0 {name=p16 lab=vss}
T {flip-flop input load copy on outn} 900 460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MBTN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l70 lab=outn}
C {lab_pin.sym} 880 400 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 920 430 0 0 {name=l72 lab=bm}
C {lab_pin.sym} 920 400 0 0 {name=l73 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=MBTP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 330 0 0 {name=l74 lab=outn}
C {lab_pin.sym} 880 300 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 920 270 0 0 {name=l76 lab=bm}
C {lab_pin.sym} 920 300 0 0 {name=l77 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 400 0 0 {name=MBAN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 370 0 0 {name=l78 lab=bmb}
C {lab_pin.sym} 1130 400 0 0 {name=l79 lab=bm}
C {lab_pin.sym} 1170 430 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 1170 400 0 0 {name=l81 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 300 0 0 {name=MBAP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1170 330 0 0 {name=l82 lab=bmb}
C {lab_pin.sym} 1130 300 0 0 {name=l83 lab=bm}
C {lab_pin.sym} 1170 270 0 0 {name=l84 lab=vdd}
C {lab_pin.sym} 1170 300 0 0 {name=l85 lab=vdd}
