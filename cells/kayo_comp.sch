v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NMOS-input double-tail latched comparator with input track-and-hold and 5-bit capacitor trim} 0 -460 0 0 0.35 0.35 {}
T {outp rises when vin is above tap. The inputs track while clk is low and are held from its rising edge. The first stage evaluates
while ckd is high, dp and dn precharge high and outp and outn reset low while it is low. ckd lags clk by four inverters, so the
hold switches open before the tail turns on and the flip-flop captures before the reset.} 0 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MCALP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=calb}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -20 0 0 1 {name=l3 lab=cal}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MCALN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=calb}
C {lab_pin.sym} 20 130 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -20 100 0 1 {name=l7 lab=cal}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
T {cal inverter, minimum} 0 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 0 0 0 {name=MI1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 30 0 0 {name=l9 lab=ckb}
C {lab_pin.sym} 270 -30 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 230 0 0 1 {name=l11 lab=clk}
C {lab_pin.sym} 270 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 100 0 0 {name=MI1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 70 0 0 {name=l13 lab=ckb}
C {lab_pin.sym} 270 130 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 230 100 0 1 {name=l15 lab=clk}
C {lab_pin.sym} 270 100 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 0 0 0 {name=MI2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 30 0 0 {name=l17 lab=ck2}
C {lab_pin.sym} 470 -30 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 430 0 0 1 {name=l19 lab=ckb}
C {lab_pin.sym} 470 0 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 100 0 0 {name=MI2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 70 0 0 {name=l21 lab=ck2}
C {lab_pin.sym} 470 130 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 430 100 0 1 {name=l23 lab=ckb}
C {lab_pin.sym} 470 100 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 0 0 0 {name=MI3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 670 30 0 0 {name=l25 lab=ck3}
C {lab_pin.sym} 670 -30 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 630 0 0 1 {name=l27 lab=ck2}
C {lab_pin.sym} 670 0 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 100 0 0 {name=MI3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 670 70 0 0 {name=l29 lab=ck3}
C {lab_pin.sym} 670 130 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 630 100 0 1 {name=l31 lab=ck2}
C {lab_pin.sym} 670 100 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 0 0 0 {name=MI4P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 30 0 0 {name=l33 lab=ckd}
C {lab_pin.sym} 870 -30 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 830 0 0 1 {name=l35 lab=ck3}
C {lab_pin.sym} 870 0 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 100 0 0 {name=MI4N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 70 0 0 {name=l37 lab=ckd}
C {lab_pin.sym} 870 130 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 830 100 0 1 {name=l39 lab=ck3}
C {lab_pin.sym} 870 100 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 0 0 0 {name=MI5P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 30 0 0 {name=l41 lab=ckdb}
C {lab_pin.sym} 1070 -30 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 1030 0 0 1 {name=l43 lab=ckd}
C {lab_pin.sym} 1070 0 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 100 0 0 {name=MI5N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 70 0 0 {name=l45 lab=ckdb}
C {lab_pin.sym} 1070 130 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1030 100 0 1 {name=l47 lab=ckd}
C {lab_pin.sym} 1070 100 0 0 {name=l48 lab=vss}
T {local clock chain: ckd, four inverters after clk, drives the tail and the precharge devices and rises after the hold
switches have opened; ckdb turns the latch tail on} 250 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MTRP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 30 0 0 {name=l49 lab=trk}
C {lab_pin.sym} 1320 -30 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 1280 0 0 1 {name=l51 lab=clk}
C {lab_pin.sym} 1320 0 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=MTRN l=0.13u w=5.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 70 0 0 {name=l53 lab=trk}
C {lab_pin.sym} 1320 130 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1280 100 0 1 {name=l55 lab=clk}
C {lab_pin.sym} 1320 100 0 0 {name=l56 lab=vss}
T {trk, high while clk is low: n 5.2 for a fast fall at the sampling edge, because its threshold mismatch was the largest
term of the sampling-instant spread between slices; p 1, as the rise only starts tracking} 1300 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 0 0 0 {name=MGVP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1570 30 0 0 {name=l57 lab=gv}
C {lab_pin.sym} 1570 -30 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 1530 0 0 1 {name=l59 lab=trk}
C {lab_pin.sym} 1570 0 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 100 0 0 {name=MGVN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1570 70 0 0 {name=l65 lab=gv}
C {lab_pin.sym} 1570 130 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 1530 100 0 1 {name=l67 lab=trk}
C {lab_pin.sym} 1570 100 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2350 0 0 0 {name=MGNP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2370 30 0 0 {name=l89 lab=gn}
C {lab_pin.sym} 2370 -30 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 2330 0 0 1 {name=l91 lab=trk}
C {lab_pin.sym} 2370 0 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2350 100 0 0 {name=MGNN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2370 70 0 0 {name=l97 lab=gn}
C {lab_pin.sym} 2370 130 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 2330 100 0 1 {name=l99 lab=trk}
C {lab_pin.sym} 2370 100 0 0 {name=l100 lab=vss}
T {switch gates, inverters on trk: gv drives the positive input's sampling switch and gn the negative one's, in conversion
and in calibration alike, so that both inputs open on matched drivers. p 4 so that the 5 um switch turns off within about 100 ps} 1550 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MDGP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 30 0 0 {name=l105 lab=gd}
C {lab_pin.sym} 2820 -30 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 2780 0 0 1 {name=l107 lab=gn}
C {lab_pin.sym} 2820 0 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 100 0 0 {name=MDGN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 70 0 0 {name=l109 lab=gd}
C {lab_pin.sym} 2820 130 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 2780 100 0 1 {name=l111 lab=gn}
C {lab_pin.sym} 2820 100 0 0 {name=l112 lab=vss}
T {gd, low while holding, drives the dummies} 2800 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 350 0 0 {name=MXV l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 380 0 0 {name=l301 lab=sp}
C {lab_pin.sym} 20 320 0 0 {name=l302 lab=vin}
C {lab_pin.sym} -20 350 0 1 {name=l303 lab=cal}
C {lab_pin.sym} 20 350 0 0 {name=l304 lab=sp}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 350 0 0 {name=MXT l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 380 0 0 {name=l305 lab=sp}
C {lab_pin.sym} 270 320 0 0 {name=l306 lab=trc}
C {lab_pin.sym} 230 350 0 1 {name=l307 lab=calb}
C {lab_pin.sym} 270 350 0 0 {name=l308 lab=sp}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 350 0 0 {name=MXN l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 380 0 0 {name=l309 lab=sn}
C {lab_pin.sym} 520 320 0 0 {name=l310 lab=trn}
C {lab_pin.sym} 480 350 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 520 350 0 0 {name=l312 lab=sn}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 350 0 0 {name=MXD l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 380 0 0 {name=l313 lab=sn}
C {lab_pin.sym} 770 320 0 0 {name=l314 lab=trn}
C {lab_pin.sym} 730 350 0 1 {name=l315 lab=vdd}
C {lab_pin.sym} 770 350 0 0 {name=l316 lab=sn}
T {static selectors ahead of the sampling switches: MXV passes vin while cal is low, MXT the tap path while cal is high.
Their gates stay still during a conversion, so they carry no sampling charge, and MSP samples in both modes with the same driver,
so the trim removes the charge and feedthrough that conversion carries. MXN is always on and gives the negative input the same
series device, and MXD, off, matches MXT's junction on sn. n-wells on the selected nodes, as for the switches.
10 um: the selector's resistance and junctions add to the track path, and 10 to 14 um gave the least 93.75 MHz loss at tap 1,
slow_cold (track-mode AC, 0.70 dB against 0.44 dB without selector; 5 um 0.89 dB, 20 um 0.86 dB). With 46 fF hold capacitors the slice
loaded vin with 127 fF at tap 1, slow_cold, against 107 fF before the selectors} 0 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MSP l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l113 lab=hp}
C {lab_pin.sym} 20 470 0 0 {name=l114 lab=sp}
C {lab_pin.sym} -20 500 0 1 {name=l115 lab=gv}
C {lab_pin.sym} 20 500 0 0 {name=l116 lab=hp}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 500 0 0 {name=MSN l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 530 0 0 {name=l121 lab=hn}
C {lab_pin.sym} 520 470 0 0 {name=l122 lab=sn}
C {lab_pin.sym} 480 500 0 1 {name=l123 lab=gn}
C {lab_pin.sym} 520 500 0 0 {name=l124 lab=hn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 500 0 0 {name=MDP l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 530 0 0 {name=l129 lab=hp}
C {lab_pin.sym} 1020 470 0 0 {name=l130 lab=hp}
C {lab_pin.sym} 980 500 0 1 {name=l131 lab=gd}
C {lab_pin.sym} 1020 500 0 0 {name=l132 lab=hp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 500 0 0 {name=MDN l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 530 0 0 {name=l133 lab=hn}
C {lab_pin.sym} 1270 470 0 0 {name=l134 lab=hn}
C {lab_pin.sym} 1230 500 0 1 {name=l135 lab=gd}
C {lab_pin.sym} 1270 500 0 0 {name=l136 lab=hn}
T {one clocked PMOS switch per input, its n-well on the held node so that no body effect raises its threshold. NMOS halves were
left out: at slow_cold they stay off over the whole input range. 5 um: 7.5 and 10 um cut the sampling-instant spread (108 and 97 ps
before the selectors) but raised the ideal-source pedestal at tap 15 to 10.7 and 17.6 mV. MDP and MDN, half width, turn on as the switches open and take back their channel charge} 0 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1550 500 0 0 {name=RC w=1e-6 l=11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1550 470 0 0 {name=l137 lab=tap}
C {lab_pin.sym} 1550 530 0 0 {name=l138 lab=trc}
C {sg13g2_pr/rppd.sym} 1750 500 0 0 {name=RN w=1e-6 l=11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1750 470 0 0 {name=l139 lab=tap}
C {lab_pin.sym} 1750 530 0 0 {name=l140 lab=trn}
C {sg13g2_pr/cap_cmim.sym} 1550 800 0 0 {name=CFV model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1550 770 0 0 {name=l141 lab=vin}
C {lab_pin.sym} 1550 830 0 0 {name=l142 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1700 800 0 0 {name=CFC model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 770 0 0 {name=l143 lab=trc}
C {lab_pin.sym} 1700 830 0 0 {name=l144 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1850 800 0 0 {name=CFN model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1850 770 0 0 {name=l145 lab=trn}
C {lab_pin.sym} 1850 830 0 0 {name=l146 lab=vss}
T {about 3 kohm on each tap path (w 1 um for matching), the share of the 200 ohm source that one of fifteen slices sees on vin,
so that both inputs see the same source at the sampling edge and the switches' charge lands alike in conversion and in calibration} 1550 570 0 0 0.2 0.2 {}
T {3 um MIM, about 14 fF, on vin and both tap paths: holds each source node while its switch opens, so that the charge split
follows the resistor's corner less. 4.25 um brought the trip point under cal against conversion at tap 15, fast_hot, from 2.1 to
0.3 mV, but the 93.75 MHz attenuation at tap 1, slow_cold, rose from 0.49 to 0.60 dB} 1550 870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2050 500 0 0 {name=CHP model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2050 470 0 0 {name=l147 lab=hp}
C {lab_pin.sym} 2050 530 0 0 {name=l148 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2250 500 0 0 {name=CHN model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2250 470 0 0 {name=l149 lab=hn}
C {lab_pin.sym} 2250 530 0 0 {name=l150 lab=vss}
T {hold MIM 4.5 um square, about 30 fF, to shorten the track time constant at tap 1, slow_cold: sampling spread 202 ps and
93.75 MHz loss 0.58 dB through 3 kohm, against 255 ps and 0.77 dB at 5.5 um. The pair's gates take more of the held difference
as the tail turns on (13.6 mV held fell to 5.3 mV 0.84 ns after ckd rose, 5.9 mV at 5.5 um), and kT/C is about 0.37 mV rms
a side at 27 C (estimate)} 2050 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M1A l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l151 lab=dp}
C {lab_pin.sym} 20 930 0 0 {name=l152 lab=tail}
C {lab_pin.sym} -20 900 0 1 {name=l153 lab=hp}
C {lab_pin.sym} 20 900 0 0 {name=l154 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 900 0 0 {name=M1B l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 870 0 0 {name=l155 lab=dp}
C {lab_pin.sym} 270 930 0 0 {name=l156 lab=tail}
C {lab_pin.sym} 230 900 0 1 {name=l157 lab=hp}
C {lab_pin.sym} 270 900 0 0 {name=l158 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 900 0 0 {name=M2A l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 870 0 0 {name=l159 lab=dn}
C {lab_pin.sym} 520 930 0 0 {name=l160 lab=tail}
C {lab_pin.sym} 480 900 0 1 {name=l161 lab=hn}
C {lab_pin.sym} 520 900 0 0 {name=l162 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 900 0 0 {name=M2B l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 870 0 0 {name=l163 lab=dn}
C {lab_pin.sym} 770 930 0 0 {name=l164 lab=tail}
C {lab_pin.sym} 730 900 0 1 {name=l165 lab=hn}
C {lab_pin.sym} 770 900 0 0 {name=l166 lab=vss}
T {pair, two 8/0.5 per side for the common-centroid quad: sigma of the pair alone about 1.2 mV (target), L 0.5 keeps the kit's
fixed length and width mismatch small} 0 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 900 0 0 {name=MT l=0.35u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 870 0 0 {name=l167 lab=tail}
C {lab_pin.sym} 1120 930 0 0 {name=l168 lab=vss}
C {lab_pin.sym} 1080 900 0 1 {name=l169 lab=ckd}
C {lab_pin.sym} 1120 900 0 0 {name=l170 lab=vss}
T {tail 3.0/0.35 in triode, works as a resistor. Against the former 4/0.5 it carries 0.99 to 0.93 of the current at typical, 1.02 to 0.98 at fast_hot and 0.98 to 0.90 at slow_cold (0.1 to 0.5 V across it) with 0.53 of the gate area, which ckd charges every cycle, about 3.7 uW a slice (scratch bench, one slice toggling, typical). Extracted slice: decision 1.88 ns at slow_cold, 100 C (1.91 ns with 4/0.5), sampling spread 214 ps at slow_cold (199 ps), systematic offset at taps 8 and 15 within 7 % of 4/0.5's at typical and fast_hot. 2.35/0.25, 0.29 of the area, took the sampling spread to 237 ps; 3.4/0.4 gave 202 ps and 0.9 uW less saving. 4/0.5 over 2/0.5 had brought the decision within 2.0 ns at slow_cold; 6/0.5 raised the systematic offset at tap 15 to 16 mV} 1100 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 900 0 0 {name=MPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 930 0 0 {name=l171 lab=dp}
C {lab_pin.sym} 1370 870 0 0 {name=l172 lab=vdd}
C {lab_pin.sym} 1330 900 0 1 {name=l173 lab=ckd}
C {lab_pin.sym} 1370 900 0 0 {name=l174 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=MPN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 930 0 0 {name=l175 lab=dn}
C {lab_pin.sym} 1620 870 0 0 {name=l176 lab=vdd}
C {lab_pin.sym} 1580 900 0 1 {name=l177 lab=ckd}
C {lab_pin.sym} 1620 900 0 0 {name=l178 lab=vdd}
T {precharge 1/0.13} 1350 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MLT l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 0 {name=l179 lab=lt}
C {lab_pin.sym} 20 1270 0 0 {name=l180 lab=vdd}
C {lab_pin.sym} -20 1300 0 1 {name=l181 lab=ckdb}
C {lab_pin.sym} 20 1300 0 0 {name=l182 lab=vdd}
T {latch tail 2/0.13} 0 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1300 0 0 {name=MLPP l=0.3u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 1330 0 0 {name=l183 lab=outp}
C {lab_pin.sym} 270 1270 0 0 {name=l184 lab=lt}
C {lab_pin.sym} 230 1300 0 1 {name=l185 lab=outn}
C {lab_pin.sym} 270 1300 0 0 {name=l186 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1300 0 0 {name=MLPN l=0.3u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1330 0 0 {name=l187 lab=outn}
C {lab_pin.sym} 520 1270 0 0 {name=l188 lab=lt}
C {lab_pin.sym} 480 1300 0 1 {name=l189 lab=outp}
C {lab_pin.sym} 520 1300 0 0 {name=l190 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1300 0 0 {name=MLNP l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 1270 0 0 {name=l191 lab=outp}
C {lab_pin.sym} 770 1330 0 0 {name=l192 lab=vss}
C {lab_pin.sym} 730 1300 0 1 {name=l193 lab=outn}
C {lab_pin.sym} 770 1300 0 0 {name=l194 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1300 0 0 {name=MLNN l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1270 0 0 {name=l195 lab=outn}
C {lab_pin.sym} 1020 1330 0 0 {name=l196 lab=vss}
C {lab_pin.sym} 980 1300 0 1 {name=l197 lab=outp}
C {lab_pin.sym} 1020 1300 0 0 {name=l198 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 1300 0 0 {name=MRP l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 1270 0 0 {name=l199 lab=outp}
C {lab_pin.sym} 1270 1330 0 0 {name=l200 lab=vss}
C {lab_pin.sym} 1230 1300 0 1 {name=l201 lab=dp}
C {lab_pin.sym} 1270 1300 0 0 {name=l202 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1300 0 0 {name=MRN l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1270 0 0 {name=l203 lab=outn}
C {lab_pin.sym} 1520 1330 0 0 {name=l204 lab=vss}
C {lab_pin.sym} 1480 1300 0 1 {name=l205 lab=dn}
C {lab_pin.sym} 1520 1300 0 0 {name=l206 lab=vss}
T {second stage and latch at L 0.3: at minimum length they gave most of the offset (sigma 6.7 mV in all);
the decision takes 1.78 ns at slow_cold, 100 C (decision bench, 2.0 ns allowed)} 250 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1700 0 0 {name=CT0 model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1670 0 0 {name=l207 lab=dp}
C {lab_pin.sym} 0 1730 0 0 {name=l208 lab=tb0}
C {sg13g2_pr/cap_cmim.sym} 100 1800 0 0 {name=CD0 model=cap_cmim w=1.15e-6 l=1.15e-6 m=3 spiceprefix=X}
C {lab_pin.sym} 100 1770 0 0 {name=l209 lab=tb0}
C {lab_pin.sym} 100 1830 0 0 {name=l210 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1900 0 0 {name=MS0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1870 0 0 {name=l211 lab=tb0}
C {lab_pin.sym} 20 1930 0 0 {name=l212 lab=vss}
C {lab_pin.sym} -20 1900 0 1 {name=l213 lab=trim0}
C {lab_pin.sym} 20 1900 0 0 {name=l214 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 1700 0 0 {name=CT1 model=cap_cmim w=1.15e-6 l=1.15e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 300 1670 0 0 {name=l215 lab=dp}
C {lab_pin.sym} 300 1730 0 0 {name=l216 lab=tb1}
C {sg13g2_pr/cap_cmim.sym} 400 1800 0 0 {name=CD1 model=cap_cmim w=1.15e-6 l=1.15e-6 m=6 spiceprefix=X}
C {lab_pin.sym} 400 1770 0 0 {name=l217 lab=tb1}
C {lab_pin.sym} 400 1830 0 0 {name=l218 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1900 0 0 {name=MS1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1870 0 0 {name=l219 lab=tb1}
C {lab_pin.sym} 320 1930 0 0 {name=l220 lab=vss}
C {lab_pin.sym} 280 1900 0 1 {name=l221 lab=trim1}
C {lab_pin.sym} 320 1900 0 0 {name=l222 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 1700 0 0 {name=CT2 model=cap_cmim w=1.15e-6 l=1.15e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 600 1670 0 0 {name=l223 lab=dp}
C {lab_pin.sym} 600 1730 0 0 {name=l224 lab=tb2}
C {sg13g2_pr/cap_cmim.sym} 700 1800 0 0 {name=CD2 model=cap_cmim w=1.15e-6 l=1.15e-6 m=12 spiceprefix=X}
C {lab_pin.sym} 700 1770 0 0 {name=l225 lab=tb2}
C {lab_pin.sym} 700 1830 0 0 {name=l226 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1900 0 0 {name=MS2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1870 0 0 {name=l227 lab=tb2}
C {lab_pin.sym} 620 1930 0 0 {name=l228 lab=vss}
C {lab_pin.sym} 580 1900 0 1 {name=l229 lab=trim2}
C {lab_pin.sym} 620 1900 0 0 {name=l230 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 1700 0 0 {name=CT3 model=cap_cmim w=1.15e-6 l=1.15e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 900 1670 0 0 {name=l231 lab=dp}
C {lab_pin.sym} 900 1730 0 0 {name=l232 lab=tb3}
C {sg13g2_pr/cap_cmim.sym} 1000 1800 0 0 {name=CD3 model=cap_cmim w=1.15e-6 l=1.15e-6 m=24 spiceprefix=X}
C {lab_pin.sym} 1000 1770 0 0 {name=l233 lab=tb3}
C {lab_pin.sym} 1000 1830 0 0 {name=l234 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1900 0 0 {name=MS3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1870 0 0 {name=l235 lab=tb3}
C {lab_pin.sym} 920 1930 0 0 {name=l236 lab=vss}
C {lab_pin.sym} 880 1900 0 1 {name=l237 lab=trim3}
C {lab_pin.sym} 920 1900 0 0 {name=l238 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 1700 0 0 {name=CT4 model=cap_cmim w=1.15e-6 l=1.15e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 1200 1670 0 0 {name=l239 lab=dp}
C {lab_pin.sym} 1200 1730 0 0 {name=l240 lab=tb4}
C {sg13g2_pr/cap_cmim.sym} 1300 1800 0 0 {name=CD4 model=cap_cmim w=1.15e-6 l=1.15e-6 m=48 spiceprefix=X}
C {lab_pin.sym} 1300 1770 0 0 {name=l241 lab=tb4}
C {lab_pin.sym} 1300 1830 0 0 {name=l242 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1900 0 0 {name=MS4 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1870 0 0 {name=l243 lab=tb4}
C {lab_pin.sym} 1220 1930 0 0 {name=l244 lab=vss}
C {lab_pin.sym} 1180 1900 0 1 {name=l245 lab=trim4}
C {lab_pin.sym} 1220 1900 0 0 {name=l246 lab=vss}
T {trim on dp: bit b switches 2^b MIM units of 1.15 um square (1.14 um falls short of the 1.3 um2 that MIM.f asks of a device), each over a divider of three units, so that
switching it moves dp by a quarter unit. Switch width scaled with the bit} 0 1970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2300 1700 0 0 {name=CRP model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2300 1670 0 0 {name=l257 lab=dp}
C {lab_pin.sym} 2300 1730 0 0 {name=l258 lab=rp}
C {sg13g2_pr/cap_cmim.sym} 2400 1800 0 0 {name=CRPD model=cap_cmim w=1.15e-6 l=1.15e-6 m=3 spiceprefix=X}
C {lab_pin.sym} 2400 1770 0 0 {name=l259 lab=rp}
C {lab_pin.sym} 2400 1830 0 0 {name=l260 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1900 0 0 {name=MRDP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1870 0 0 {name=l261 lab=rp}
C {lab_pin.sym} 2320 1930 0 0 {name=l262 lab=vss}
C {lab_pin.sym} 2280 1900 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 2320 1900 0 0 {name=l264 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2600 1700 0 0 {name=CRN model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2600 1670 0 0 {name=l265 lab=dn}
C {lab_pin.sym} 2600 1730 0 0 {name=l266 lab=rn}
C {sg13g2_pr/cap_cmim.sym} 2700 1800 0 0 {name=CRND model=cap_cmim w=1.15e-6 l=1.15e-6 m=3 spiceprefix=X}
C {lab_pin.sym} 2700 1770 0 0 {name=l267 lab=rn}
C {lab_pin.sym} 2700 1830 0 0 {name=l268 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1900 0 0 {name=MRDN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1870 0 0 {name=l269 lab=rn}
C {lab_pin.sym} 2620 1930 0 0 {name=l270 lab=vss}
C {lab_pin.sym} 2580 1900 0 1 {name=l271 lab=cal}
C {lab_pin.sym} 2620 1900 0 0 {name=l272 lab=vss}
T {rounding: while cal is high a unit over a divider of three switches onto dn, half a trim step, which lowers the trip point
by half a step so the search rounds instead of truncating; its copy on dp stays off} 2300 1970 0 0 0.2 0.2 {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=vin}
C {ipin.sym} -300 20 0 0 {name=p1 lab=tap}
C {ipin.sym} -300 40 0 0 {name=p2 lab=cal}
C {ipin.sym} -300 60 0 0 {name=p3 lab=trim0}
C {ipin.sym} -300 80 0 0 {name=p4 lab=trim1}
C {ipin.sym} -300 100 0 0 {name=p5 lab=trim2}
C {ipin.sym} -300 120 0 0 {name=p6 lab=trim3}
C {ipin.sym} -300 140 0 0 {name=p7 lab=trim4}
C {ipin.sym} -300 160 0 0 {name=p8 lab=clk}
C {ipin.sym} -300 300 0 0 {name=p13 lab=trimb0}
C {ipin.sym} -300 320 0 0 {name=p14 lab=trimb1}
C {ipin.sym} -300 340 0 0 {name=p15 lab=trimb2}
C {ipin.sym} -300 360 0 0 {name=p16 lab=trimb3}
C {ipin.sym} -300 380 0 0 {name=p17 lab=trimb4}
C {opin.sym} -300 180 0 0 {name=p9 lab=outp}
C {opin.sym} -300 200 0 0 {name=p10 lab=outn}
C {iopin.sym} -300 220 0 0 {name=p11 lab=vdd}
C {iopin.sym} -300 240 0 0 {name=p12 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 2200 0 0 {name=CU0 model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2170 0 0 {name=l601 lab=dn}
C {lab_pin.sym} 0 2230 0 0 {name=l602 lab=ub0}
C {sg13g2_pr/cap_cmim.sym} 100 2300 0 0 {name=CUD0 model=cap_cmim w=1.15e-6 l=1.15e-6 m=3 spiceprefix=X}
C {lab_pin.sym} 100 2270 0 0 {name=l603 lab=ub0}
C {lab_pin.sym} 100 2330 0 0 {name=l604 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MU0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l605 lab=ub0}
C {lab_pin.sym} 20 2430 0 0 {name=l606 lab=vss}
C {lab_pin.sym} -20 2400 0 1 {name=l607 lab=trimb0}
C {lab_pin.sym} 20 2400 0 0 {name=l608 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 2200 0 0 {name=CU1 model=cap_cmim w=1.15e-6 l=1.15e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 300 2170 0 0 {name=l609 lab=dn}
C {lab_pin.sym} 300 2230 0 0 {name=l610 lab=ub1}
C {sg13g2_pr/cap_cmim.sym} 400 2300 0 0 {name=CUD1 model=cap_cmim w=1.15e-6 l=1.15e-6 m=6 spiceprefix=X}
C {lab_pin.sym} 400 2270 0 0 {name=l611 lab=ub1}
C {lab_pin.sym} 400 2330 0 0 {name=l612 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2400 0 0 {name=MU1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2370 0 0 {name=l613 lab=ub1}
C {lab_pin.sym} 320 2430 0 0 {name=l614 lab=vss}
C {lab_pin.sym} 280 2400 0 1 {name=l615 lab=trimb1}
C {lab_pin.sym} 320 2400 0 0 {name=l616 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 2200 0 0 {name=CU2 model=cap_cmim w=1.15e-6 l=1.15e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 600 2170 0 0 {name=l617 lab=dn}
C {lab_pin.sym} 600 2230 0 0 {name=l618 lab=ub2}
C {sg13g2_pr/cap_cmim.sym} 700 2300 0 0 {name=CUD2 model=cap_cmim w=1.15e-6 l=1.15e-6 m=12 spiceprefix=X}
C {lab_pin.sym} 700 2270 0 0 {name=l619 lab=ub2}
C {lab_pin.sym} 700 2330 0 0 {name=l620 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2400 0 0 {name=MU2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2370 0 0 {name=l621 lab=ub2}
C {lab_pin.sym} 620 2430 0 0 {name=l622 lab=vss}
C {lab_pin.sym} 580 2400 0 1 {name=l623 lab=trimb2}
C {lab_pin.sym} 620 2400 0 0 {name=l624 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 2200 0 0 {name=CU3 model=cap_cmim w=1.15e-6 l=1.15e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 900 2170 0 0 {name=l625 lab=dn}
C {lab_pin.sym} 900 2230 0 0 {name=l626 lab=ub3}
C {sg13g2_pr/cap_cmim.sym} 1000 2300 0 0 {name=CUD3 model=cap_cmim w=1.15e-6 l=1.15e-6 m=24 spiceprefix=X}
C {lab_pin.sym} 1000 2270 0 0 {name=l627 lab=ub3}
C {lab_pin.sym} 1000 2330 0 0 {name=l628 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2400 0 0 {name=MU3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2370 0 0 {name=l629 lab=ub3}
C {lab_pin.sym} 920 2430 0 0 {name=l630 lab=vss}
C {lab_pin.sym} 880 2400 0 1 {name=l631 lab=trimb3}
C {lab_pin.sym} 920 2400 0 0 {name=l632 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 2200 0 0 {name=CU4 model=cap_cmim w=1.15e-6 l=1.15e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 1200 2170 0 0 {name=l633 lab=dn}
C {lab_pin.sym} 1200 2230 0 0 {name=l634 lab=ub4}
C {sg13g2_pr/cap_cmim.sym} 1300 2300 0 0 {name=CUD4 model=cap_cmim w=1.15e-6 l=1.15e-6 m=48 spiceprefix=X}
C {lab_pin.sym} 1300 2270 0 0 {name=l635 lab=ub4}
C {lab_pin.sym} 1300 2330 0 0 {name=l636 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2400 0 0 {name=MU4 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 0 {name=l637 lab=ub4}
C {lab_pin.sym} 1220 2430 0 0 {name=l638 lab=vss}
C {lab_pin.sym} 1180 2400 0 1 {name=l639 lab=trimb4}
C {lab_pin.sym} 1220 2400 0 0 {name=l640 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 2200 0 0 {name=CQP model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 2170 0 0 {name=l700 lab=dp}
C {lab_pin.sym} 1600 2230 0 0 {name=l701 lab=qp}
C {sg13g2_pr/cap_cmim.sym} 1700 2300 0 0 {name=CQPD model=cap_cmim w=1.15e-6 l=1.15e-6 m=3 spiceprefix=X}
C {lab_pin.sym} 1700 2270 0 0 {name=l702 lab=qp}
C {lab_pin.sym} 1700 2330 0 0 {name=l703 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2400 0 0 {name=MQP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 0 {name=l706 lab=qp}
C {lab_pin.sym} 1620 2430 0 0 {name=l707 lab=vss}
C {lab_pin.sym} 1580 2400 0 1 {name=l708 lab=vss}
C {lab_pin.sym} 1620 2400 0 0 {name=l709 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1900 2200 0 0 {name=CQN model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 2170 0 0 {name=l704 lab=dn}
C {lab_pin.sym} 1900 2230 0 0 {name=l705 lab=vss}
T {complementary trim on dn: the same units and switches, driven by the complementary trim lines, so that a code moves
capacitance from one node to the other and dp and dn together keep the same capacitance. A single-sided array made the step
fall from 1.35 to 0.85 mV over the 32 codes at tap 1, slow_cold, because dp's own capacitance grew with the code. The logic
drives both polarities, because five inverters a slice took about an eighth of a calibration run's simulation time, and
PMOS switches to vdd in their place left the operating point unsolvable at slow_cold} 0 2470 0 0 0.2 0.2 {}
T {centring: at code 16 the two arrays leave dp a quarter unit (half a step) heavier, so dn takes one unit straight to vss
against one unit over three on dp, whose off switch gives the middle node its DC path} 1600 2470 0 0 0.2 0.2 {}
