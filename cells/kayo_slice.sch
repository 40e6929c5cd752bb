v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Comparator slice: comparator, flip-flop and local clock buffer} 0 -300 0 0 0.35 0.35 {}
T {The tree's clock goes straight to the comparator's trk inverter, which times the sampling edge, so that no local
buffer's mismatch moves one slice's sampling instant against another's (9 to 28 ps of spread over fifteen slices at slow_cold
with a buffer in that path, 6 to 8 ps without). The buffer drives only ckl, for the comparator's evaluation chain and the
flip-flop, and its delay puts the hold edge further ahead of the tail.} 0 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MB1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l1 lab=ckb}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 130 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MB1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l5 lab=ckb}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 20 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 100 0 0 {name=MB2N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 70 0 0 {name=l9 lab=ckl}
C {lab_pin.sym} 230 100 0 0 {name=l10 lab=ckb}
C {lab_pin.sym} 270 130 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 270 100 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 0 0 0 {name=MB2P l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 30 0 0 {name=l13 lab=ckl}
C {lab_pin.sym} 230 0 0 0 {name=l14 lab=ckb}
C {lab_pin.sym} 270 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 270 0 0 0 {name=l16 lab=vdd}
T {clock buffer n 0.3/0.6 p 0.6/1.2, ckl only} 0 150 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 780 100 0 1 {name=l56 lab=ckl}
C {lab_pin.sym} 780 20 0 0 {name=l26 lab=outp}
C {lab_pin.sym} 780 40 0 0 {name=l27 lab=outn}
C {lab_pin.sym} 680 220 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 720 220 0 0 {name=l29 lab=vss}
C {cells/kayo_dff.sym} 1100 100 0 0 {name=x2}
C {lab_pin.sym} 1020 90 0 0 {name=l30 lab=outnb}
C {lab_pin.sym} 1020 110 0 0 {name=l31 lab=ckl}
C {lab_pin.sym} 1180 90 0 0 {name=l32 lab=q}
C {lab_pin.sym} 1080 150 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1120 150 0 0 {name=l34 lab=vss}
T {Equal inverters on both latch outputs: each output sees the same load, and the flip-flop reads outnb
(high when outp wins). With the flip-flop's input gate on outp alone the latch favoured outn: systematic
offset +1.0, +2.0 and +3.4 mV at taps 1, 8 and 15 (typical, offset deck), -0.5, -0.8 and -1.0 mV with
the two inverters.} 700 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MOPN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l40 lab=outpb}
C {lab_pin.sym} 880 400 0 0 {name=l41 lab=outp}
C {lab_pin.sym} 920 430 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 920 400 0 0 {name=l43 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=MOPP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 330 0 0 {name=l44 lab=outpb}
C {lab_pin.sym} 880 300 0 0 {name=l45 lab=outp}
C {lab_pin.sym} 920 270 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 920 300 0 0 {name=l47 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 400 0 0 {name=MONN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 370 0 0 {name=l48 lab=outnb}
C {lab_pin.sym} 1080 400 0 0 {name=l49 lab=outn}
C {lab_pin.sym} 1120 430 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 1120 400 0 0 {name=l51 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 300 0 0 {name=MONP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 330 0 0 {name=l52 lab=outnb}
C {lab_pin.sym} 1080 300 0 0 {name=l53 lab=outn}
C {lab_pin.sym} 1120 270 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 1120 300 0 0 {name=l55 lab=vdd}
T {output inverters n 0.3 p 0.6, one on each latch output; outpb is a load only} 900 460 0 0 0.2 0.2 {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=vin}
C {ipin.sym} -300 20 0 0 {name=p1 lab=tap}
C {ipin.sym} -300 40 0 0 {name=p2 lab=cal}
C {ipin.sym} -300 60 0 0 {name=p3 lab=trim0}
C {ipin.sym} -300 80 0 0 {name=p4 lab=trim1}
C {ipin.sym} -300 100 0 0 {name=p5 lab=trim2}
C {ipin.sym} -300 120 0 0 {name=p6 lab=trim3}
C {ipin.sym} -300 140 0 0 {name=p7 lab=trim4}
C {ipin.sym} -300 160 0 0 {name=p8 lab=clk}
C {opin.sym} -300 180 0 0 {name=p9 lab=q}
C {iopin.sym} -300 200 0 0 {name=p10 lab=vdd}
C {iopin.sym} -300 220 0 0 {name=p11 lab=vss}
