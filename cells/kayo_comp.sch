v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NMOS-input double-tail latched comparator with input track-and-hold and 5-bit capacitor trim} 0 -420 0 0 0.35 0.35 {}
T {outp rises when vin is above tap. The first stage evaluates while clk is high, its nodes dp and dn precharge high
and outp and outn reset low while clk is low. Local clocks: ckb (hold switches open), ckd (first-stage tail and precharge),
ckdb (latch tail). The reset at the falling edge lags clk by two inverters so that the flip-flop captures first.} 0 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MCALN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l1 lab=calb}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=cal}
C {lab_pin.sym} 20 130 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MCALP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l5 lab=calb}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=cal}
C {lab_pin.sym} 20 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vdd}
T {cal inverter, minimum} 0 150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 100 0 0 {name=MMVN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 70 0 0 {name=l9 lab=vin}
C {lab_pin.sym} 230 100 0 0 {name=l10 lab=calb}
C {lab_pin.sym} 270 130 0 0 {name=l11 lab=inp}
C {lab_pin.sym} 270 100 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 0 0 0 {name=MMVP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 30 0 0 {name=l13 lab=vin}
C {lab_pin.sym} 230 0 0 0 {name=l14 lab=cal}
C {lab_pin.sym} 270 -30 0 0 {name=l15 lab=inp}
C {lab_pin.sym} 270 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=MMTN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 0 {name=l17 lab=tap}
C {lab_pin.sym} 480 100 0 0 {name=l18 lab=cal}
C {lab_pin.sym} 520 130 0 0 {name=l19 lab=inp}
C {lab_pin.sym} 520 100 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MMTP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 0 {name=l21 lab=tap}
C {lab_pin.sym} 480 0 0 0 {name=l22 lab=calb}
C {lab_pin.sym} 520 -30 0 0 {name=l23 lab=inp}
C {lab_pin.sym} 520 0 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 100 0 0 {name=MMNN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 70 0 0 {name=l25 lab=tap}
C {lab_pin.sym} 730 100 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 770 130 0 0 {name=l27 lab=inn}
C {lab_pin.sym} 770 100 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 0 0 0 {name=MMNP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 30 0 0 {name=l29 lab=tap}
C {lab_pin.sym} 730 0 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 770 -30 0 0 {name=l31 lab=inn}
C {lab_pin.sym} 770 0 0 0 {name=l32 lab=vdd}
T {input mux n 1 p 2: a few hundred ohms against the hold capacitor,
inn sees an always-on copy so both inputs match} 250 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 100 0 0 {name=MHPN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 70 0 0 {name=l33 lab=inp}
C {lab_pin.sym} 1030 100 0 0 {name=l34 lab=ckb}
C {lab_pin.sym} 1070 130 0 0 {name=l35 lab=hp}
C {lab_pin.sym} 1070 100 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 0 0 0 {name=MHPP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 30 0 0 {name=l37 lab=inp}
C {lab_pin.sym} 1030 0 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 1070 -30 0 0 {name=l39 lab=hp}
C {lab_pin.sym} 1070 0 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=MHNN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 70 0 0 {name=l41 lab=inn}
C {lab_pin.sym} 1280 100 0 0 {name=l42 lab=ckb}
C {lab_pin.sym} 1320 130 0 0 {name=l43 lab=hn}
C {lab_pin.sym} 1320 100 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MHNP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 30 0 0 {name=l45 lab=inn}
C {lab_pin.sym} 1280 0 0 0 {name=l46 lab=clk}
C {lab_pin.sym} 1320 -30 0 0 {name=l47 lab=hn}
C {lab_pin.sym} 1320 0 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1550 50 0 0 {name=CHP model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1550 20 0 0 {name=l49 lab=hp}
C {lab_pin.sym} 1550 80 0 0 {name=l50 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1650 50 0 0 {name=CHN model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1650 20 0 0 {name=l51 lab=hn}
C {lab_pin.sym} 1650 80 0 0 {name=l52 lab=vss}
T {track-and-hold, tracks while clk is low. Hold MIM 5 um square (about 38 fF)
keeps kickback common to both inputs} 1050 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l53 lab=ckb}
C {lab_pin.sym} -20 500 0 0 {name=l54 lab=clk}
C {lab_pin.sym} 20 530 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 20 500 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l57 lab=ckb}
C {lab_pin.sym} -20 400 0 0 {name=l58 lab=clk}
C {lab_pin.sym} 20 370 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 500 0 0 {name=MI2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 470 0 0 {name=l61 lab=ckd}
C {lab_pin.sym} 230 500 0 0 {name=l62 lab=ckb}
C {lab_pin.sym} 270 530 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 270 500 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 400 0 0 {name=MI2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 430 0 0 {name=l65 lab=ckd}
C {lab_pin.sym} 230 400 0 0 {name=l66 lab=ckb}
C {lab_pin.sym} 270 370 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 270 400 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 500 0 0 {name=MI3N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 470 0 0 {name=l69 lab=ckdb}
C {lab_pin.sym} 480 500 0 0 {name=l70 lab=ckd}
C {lab_pin.sym} 520 530 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 520 500 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 400 0 0 {name=MI3P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 430 0 0 {name=l73 lab=ckdb}
C {lab_pin.sym} 480 400 0 0 {name=l74 lab=ckd}
C {lab_pin.sym} 520 370 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 520 400 0 0 {name=l76 lab=vdd}
T {local clock chain, ckd lags clk by two stages (L 0.13 on the second
stage adds delay so the reset follows the flip-flop's capture)} 0 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=M1A l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 0 {name=l77 lab=dp}
C {lab_pin.sym} 880 500 0 0 {name=l78 lab=hp}
C {lab_pin.sym} 920 530 0 0 {name=l79 lab=tail}
C {lab_pin.sym} 920 500 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 500 0 0 {name=M1B l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 470 0 0 {name=l81 lab=dp}
C {lab_pin.sym} 1130 500 0 0 {name=l82 lab=hp}
C {lab_pin.sym} 1170 530 0 0 {name=l83 lab=tail}
C {lab_pin.sym} 1170 500 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 500 0 0 {name=M2A l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 470 0 0 {name=l85 lab=dn}
C {lab_pin.sym} 1380 500 0 0 {name=l86 lab=hn}
C {lab_pin.sym} 1420 530 0 0 {name=l87 lab=tail}
C {lab_pin.sym} 1420 500 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 500 0 0 {name=M2B l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 470 0 0 {name=l89 lab=dn}
C {lab_pin.sym} 1630 500 0 0 {name=l90 lab=hn}
C {lab_pin.sym} 1670 530 0 0 {name=l91 lab=tail}
C {lab_pin.sym} 1670 500 0 0 {name=l92 lab=vss}
T {pair, two 8/0.5 per side: moderate inversion at every tap, 2.5 mV offset sigma} 900 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 700 0 0 {name=MT l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 670 0 0 {name=l93 lab=tail}
C {lab_pin.sym} 1130 700 0 0 {name=l94 lab=ckd}
C {lab_pin.sym} 1170 730 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1170 700 0 0 {name=l96 lab=vss}
T {tail 1/0.5 in triode, works as a resistor} 1150 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 250 0 0 {name=MPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 280 0 0 {name=l97 lab=dp}
C {lab_pin.sym} 880 250 0 0 {name=l98 lab=ckd}
C {lab_pin.sym} 920 220 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 920 250 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 250 0 0 {name=MPN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 280 0 0 {name=l101 lab=dn}
C {lab_pin.sym} 1380 250 0 0 {name=l102 lab=ckd}
C {lab_pin.sym} 1420 220 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 1420 250 0 0 {name=l104 lab=vdd}
T {precharge 1/0.13} 900 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 750 0 0 {name=MLT l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 780 0 0 {name=l105 lab=lt}
C {lab_pin.sym} 230 750 0 0 {name=l106 lab=ckdb}
C {lab_pin.sym} 270 720 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 270 750 0 0 {name=l108 lab=vdd}
T {latch tail 1/0.13 limits the current before the decision} 250 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MLPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l109 lab=outp}
C {lab_pin.sym} -20 900 0 0 {name=l110 lab=outn}
C {lab_pin.sym} 20 870 0 0 {name=l111 lab=lt}
C {lab_pin.sym} 20 900 0 0 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 900 0 0 {name=MLPN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 930 0 0 {name=l113 lab=outn}
C {lab_pin.sym} 480 900 0 0 {name=l114 lab=outp}
C {lab_pin.sym} 520 870 0 0 {name=l115 lab=lt}
C {lab_pin.sym} 520 900 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1050 0 0 {name=MLNP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1020 0 0 {name=l117 lab=outp}
C {lab_pin.sym} -20 1050 0 0 {name=l118 lab=outn}
C {lab_pin.sym} 20 1080 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 20 1050 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1050 0 0 {name=MLNN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1020 0 0 {name=l121 lab=outn}
C {lab_pin.sym} 480 1050 0 0 {name=l122 lab=outp}
C {lab_pin.sym} 520 1080 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 520 1050 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1050 0 0 {name=MRP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 1020 0 0 {name=l125 lab=outp}
C {lab_pin.sym} 230 1050 0 0 {name=l126 lab=dp}
C {lab_pin.sym} 270 1080 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 270 1050 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1050 0 0 {name=MRN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 1020 0 0 {name=l129 lab=outn}
C {lab_pin.sym} 730 1050 0 0 {name=l130 lab=dn}
C {lab_pin.sym} 770 1080 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 770 1050 0 0 {name=l132 lab=vss}
T {latch n 0.5 p 1, reset and input n 1, minimum length for speed} 0 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 1300 0 0 {name=CT0 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 1270 0 0 {name=l133 lab=dp}
C {lab_pin.sym} 900 1330 0 0 {name=l134 lab=tb0}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1410 0 0 {name=MS0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1380 0 0 {name=l135 lab=tb0}
C {lab_pin.sym} 860 1410 0 0 {name=l136 lab=trim0}
C {lab_pin.sym} 900 1440 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 900 1410 0 0 {name=l138 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1050 1300 0 0 {name=CT1 model=cap_cmim w=1.14e-6 l=1.14e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 1050 1270 0 0 {name=l139 lab=dp}
C {lab_pin.sym} 1050 1330 0 0 {name=l140 lab=tb1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1030 1410 0 0 {name=MS1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1050 1380 0 0 {name=l141 lab=tb1}
C {lab_pin.sym} 1010 1410 0 0 {name=l142 lab=trim1}
C {lab_pin.sym} 1050 1440 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1050 1410 0 0 {name=l144 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 1300 0 0 {name=CT2 model=cap_cmim w=1.14e-6 l=1.14e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1200 1270 0 0 {name=l145 lab=dp}
C {lab_pin.sym} 1200 1330 0 0 {name=l146 lab=tb2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 1410 0 0 {name=MS2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 1380 0 0 {name=l147 lab=tb2}
C {lab_pin.sym} 1160 1410 0 0 {name=l148 lab=trim2}
C {lab_pin.sym} 1200 1440 0 0 {name=l149 lab=vss}
C {lab_pin.sym} 1200 1410 0 0 {name=l150 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1350 1300 0 0 {name=CT3 model=cap_cmim w=1.14e-6 l=1.14e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 1350 1270 0 0 {name=l151 lab=dp}
C {lab_pin.sym} 1350 1330 0 0 {name=l152 lab=tb3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1330 1410 0 0 {name=MS3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1350 1380 0 0 {name=l153 lab=tb3}
C {lab_pin.sym} 1310 1410 0 0 {name=l154 lab=trim3}
C {lab_pin.sym} 1350 1440 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 1350 1410 0 0 {name=l156 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 1300 0 0 {name=CT4 model=cap_cmim w=1.14e-6 l=1.14e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 1500 1270 0 0 {name=l157 lab=dp}
C {lab_pin.sym} 1500 1330 0 0 {name=l158 lab=tb4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1410 0 0 {name=MS4 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 1380 0 0 {name=l159 lab=tb4}
C {lab_pin.sym} 1460 1410 0 0 {name=l160 lab=trim4}
C {lab_pin.sym} 1500 1440 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 1500 1410 0 0 {name=l162 lab=vss}
T {trim: bit b switches 2^b minimum MIM units (1.14 um square) on dp, switch width scaled with the bit} 900 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 1300 0 0 {name=CF model=cap_cmim w=1.14e-6 l=1.14e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 1700 1270 0 0 {name=l163 lab=dn}
C {lab_pin.sym} 1700 1330 0 0 {name=l164 lab=vss}
T {16 fixed units on dn centre the trim at code 16} 1700 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 1550 0 0 {name=CRP model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 1520 0 0 {name=l165 lab=dp}
C {lab_pin.sym} 900 1580 0 0 {name=l166 lab=rp}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1660 0 0 {name=MRDP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1630 0 0 {name=l167 lab=rp}
C {lab_pin.sym} 860 1660 0 0 {name=l168 lab=cal}
C {lab_pin.sym} 900 1690 0 0 {name=l169 lab=vss}
C {lab_pin.sym} 900 1660 0 0 {name=l170 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1100 1550 0 0 {name=CRN model=cap_cmim w=1.4e-6 l=1.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 1520 0 0 {name=l171 lab=dn}
C {lab_pin.sym} 1100 1580 0 0 {name=l172 lab=rn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1660 0 0 {name=MRDN l=0.13u w=0.225u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1630 0 0 {name=l173 lab=rn}
C {lab_pin.sym} 1060 1660 0 0 {name=l174 lab=cal}
C {lab_pin.sym} 1100 1690 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 1100 1660 0 0 {name=l176 lab=vss}
T {rounding: while cal is high dn carries half a unit more (1.4 um against 1.14 um), lowering
the trip point by half a step so the search rounds instead of truncating} 900 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1900 400 0 0 {name=CWP model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1900 370 0 0 {name=l177 lab=dp}
C {lab_pin.sym} 1900 430 0 0 {name=l178 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 400 0 0 {name=CWN model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2000 370 0 0 {name=l179 lab=dn}
C {lab_pin.sym} 2000 430 0 0 {name=l180 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 400 0 0 {name=CWOP model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2100 370 0 0 {name=l181 lab=outp}
C {lab_pin.sym} 2100 430 0 0 {name=l182 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2200 400 0 0 {name=CWON model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2200 370 0 0 {name=l183 lab=outn}
C {lab_pin.sym} 2200 430 0 0 {name=l184 lab=vss}
T {estimated wire loads} 1900 460 0 0 0.2 0.2 {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=vin}
C {ipin.sym} -300 20 0 0 {name=p1 lab=tap}
C {ipin.sym} -300 40 0 0 {name=p2 lab=cal}
C {ipin.sym} -300 60 0 0 {name=p3 lab=trim0}
C {ipin.sym} -300 80 0 0 {name=p4 lab=trim1}
C {ipin.sym} -300 100 0 0 {name=p5 lab=trim2}
C {ipin.sym} -300 120 0 0 {name=p6 lab=trim3}
C {ipin.sym} -300 140 0 0 {name=p7 lab=trim4}
C {ipin.sym} -300 160 0 0 {name=p8 lab=clk}
C {opin.sym} -300 180 0 0 {name=p9 lab=outp}
C {opin.sym} -300 200 0 0 {name=p10 lab=outn}
C {iopin.sym} -300 220 0 0 {name=p11 lab=vdd}
C {iopin.sym} -300 240 0 0 {name=p12 lab=vss}
