v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-stage driver at the middle of the row, below slice 8} -40 -240 0 0 0.25 0.25 {}
T {The first stage, n 6u and p 14.4u, keeps the clk pin light. The second, n 24u
and p 52.8u (doubled for the 96 um pitch, which took the edge at ck1 from 96 to 211 ps at slow_cold), drives the whole spine, about 450 fF of slice inputs and 230 fF of wire.
The p to n ratio is set at slow_cold for equal rise and fall delays, which holds the duty error.
Every slice clock hangs on the spine with no buffer of its own, so device mismatch moves
all fifteen edges together and only the spine resistance separates them.} -40 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1
l=0.13u
w=14.4u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=clk_b}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=clk}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN1
l=0.13u
w=6u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=clk_b}
C {lab_pin.sym} 20 130 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l7 lab=clk}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP2
l=0.13u
w=52.8u
ng=24
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 320 30 0 1 {name=l10 lab=ck8}
C {lab_pin.sym} 280 0 0 0 {name=l11 lab=clk_b}
C {lab_pin.sym} 320 0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MN2
l=0.13u
w=24u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 70 0 1 {name=l13 lab=ck8}
C {lab_pin.sym} 320 130 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 280 100 0 0 {name=l15 lab=clk_b}
C {lab_pin.sym} 320 100 0 1 {name=l16 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 300 0 0 {name=CCLK model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 270 0 1 {name=l17 lab=clk}
C {lab_pin.sym} 0 330 0 1 {name=l18 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 300 0 0 {name=CB model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 300 270 0 1 {name=l19 lab=clk_b}
C {lab_pin.sym} 300 330 0 1 {name=l20 lab=vss}
T {50 um from the macro pin} 60 290 0 0 0.15 0.15 {}
T {Spine along the row, 96 um, the drawn slice pitch, fed at slice 8} 760 -240 0 0 0.25 0.25 {}
T {Each segment is about 2 um wide Metal3, widened to hold the skew at the 96 um pitch: 48 squares at about 0.1 ohm each, 4.8 ohm, and 14.4 fF.
A 10 um stub to the slice pin adds 1 fF at each node. The kit has no wire resistor, so the
segment resistance is a plain resistor.} 760 -210 0 0 0.15 0.15 {}
C {res.sym} 800 0 0 0 {name=RS1
value=4.8
footprint=1206
device=resistor
m=1}
C {lab_pin.sym} 800 -30 0 1 {name=l21 lab=ck1}
C {lab_pin.sym} 800 30 0 1 {name=l22 lab=ck2}
C {res.sym} 920 0 0 0 {name=RS2
value=4.8
footprint=1206
device=resistor
m=1}
C {lab_pin.sym} 920 -30 0 1 {name=l23 lab=ck2}
C {lab_pin.sym} 920 30 0 1 {name=l24 lab=ck3}
C {res.sym} 1040 0 0 0 {name=RS3
value=4.8
footprint=1206
device=resistor
m=1}
C {lab_pin.sym} 1040 -30 0 1 {name=l25 lab=ck3}
C {lab_pin.sym} 1040 30 0 1 {name=l26 lab=ck4}
C {res.sym} 1160 0 0 0 {name=RS4
value=4.8
footprint=1206
device=resistor
m=1}
C {lab_pin.sym} 1160 -30 0 1 {name=l27 lab=ck4}
C {lab_pin.sym} 1160 30 0 1 {name=l28 lab=ck5}
C {res.sym} 1280 0 0 0 {name=RS5
value=4.8
footprint=1206
device=resistor
m=1}
C {lab_pin.sym} 1280 -30 0 1 {name=l29 lab=ck5}
C {lab_pin.sym} 1280 30 0 1 {name=l30 lab=ck6}
C {res.sym} 1400 0 0 0 {name=RS6
value=4.8
footprint=1206
device=resistor
m=1}
C {lab_pin.sym} 1400 -30 0 1 {name=l31 lab=ck6}
C {lab_pin.sym} 1400 30 0 1 {name=l32 lab=ck7}
C {res.sym} 1520 0 0 0 {name=RS7
value=4.8
footprint=1206
device=resistor
m=1}
C {lab_pin.sym} 1520 -30 0 1 {name=l33 lab=ck7}
C {lab_pin.sym} 1520 30 0 1 {name=l34 lab=ck8}
C {res.sym} 1640 0 0 0 {name=RS8
value=4.8
footprint=1206
device=resistor
m=1}
C {lab_pin.sym} 1640 -30 0 1 {name=l35 lab=ck8}
C {lab_pin.sym} 1640 30 0 1 {name=l36 lab=ck9}
C {res.sym} 1760 0 0 0 {name=RS9
value=4.8
footprint=1206
device=resistor
m=1}
C {lab_pin.sym} 1760 -30 0 1 {name=l37 lab=ck9}
C {lab_pin.sym} 1760 30 0 1 {name=l38 lab=ck10}
C {res.sym} 1880 0 0 0 {name=RS10
value=4.8
footprint=1206
device=resistor
m=1}
C {lab_pin.sym} 1880 -30 0 1 {name=l39 lab=ck10}
C {lab_pin.sym} 1880 30 0 1 {name=l40 lab=ck11}
C {res.sym} 2000 0 0 0 {name=RS11
value=4.8
footprint=1206
device=resistor
m=1}
C {lab_pin.sym} 2000 -30 0 1 {name=l41 lab=ck11}
C {lab_pin.sym} 2000 30 0 1 {name=l42 lab=ck12}
C {res.sym} 2120 0 0 0 {name=RS12
value=4.8
footprint=1206
device=resistor
m=1}
C {lab_pin.sym} 2120 -30 0 1 {name=l43 lab=ck12}
C {lab_pin.sym} 2120 30 0 1 {name=l44 lab=ck13}
C {res.sym} 2240 0 0 0 {name=RS13
value=4.8
footprint=1206
device=resistor
m=1}
C {lab_pin.sym} 2240 -30 0 1 {name=l45 lab=ck13}
C {lab_pin.sym} 2240 30 0 1 {name=l46 lab=ck14}
C {res.sym} 2360 0 0 0 {name=RS14
value=4.8
footprint=1206
device=resistor
m=1}
C {lab_pin.sym} 2360 -30 0 1 {name=l47 lab=ck14}
C {lab_pin.sym} 2360 30 0 1 {name=l48 lab=ck15}
C {sg13g2_pr/cap_cpara.sym} 800 200 0 0 {name=CS1 model=cparasitic C=15.4f spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l49 lab=ck1}
C {lab_pin.sym} 800 230 0 1 {name=l50 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 920 200 0 0 {name=CS2 model=cparasitic C=15.4f spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l51 lab=ck2}
C {lab_pin.sym} 920 230 0 1 {name=l52 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 200 0 0 {name=CS3 model=cparasitic C=15.4f spiceprefix=X}
C {lab_pin.sym} 1040 170 0 1 {name=l53 lab=ck3}
C {lab_pin.sym} 1040 230 0 1 {name=l54 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1160 200 0 0 {name=CS4 model=cparasitic C=15.4f spiceprefix=X}
C {lab_pin.sym} 1160 170 0 1 {name=l55 lab=ck4}
C {lab_pin.sym} 1160 230 0 1 {name=l56 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 200 0 0 {name=CS5 model=cparasitic C=15.4f spiceprefix=X}
C {lab_pin.sym} 1280 170 0 1 {name=l57 lab=ck5}
C {lab_pin.sym} 1280 230 0 1 {name=l58 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 200 0 0 {name=CS6 model=cparasitic C=15.4f spiceprefix=X}
C {lab_pin.sym} 1400 170 0 1 {name=l59 lab=ck6}
C {lab_pin.sym} 1400 230 0 1 {name=l60 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1520 200 0 0 {name=CS7 model=cparasitic C=15.4f spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l61 lab=ck7}
C {lab_pin.sym} 1520 230 0 1 {name=l62 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1640 200 0 0 {name=CS8 model=cparasitic C=15.4f spiceprefix=X}
C {lab_pin.sym} 1640 170 0 1 {name=l63 lab=ck8}
C {lab_pin.sym} 1640 230 0 1 {name=l64 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1760 200 0 0 {name=CS9 model=cparasitic C=15.4f spiceprefix=X}
C {lab_pin.sym} 1760 170 0 1 {name=l65 lab=ck9}
C {lab_pin.sym} 1760 230 0 1 {name=l66 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1880 200 0 0 {name=CS10 model=cparasitic C=15.4f spiceprefix=X}
C {lab_pin.sym} 1880 170 0 1 {name=l67 lab=ck10}
C {lab_pin.sym} 1880 230 0 1 {name=l68 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 200 0 0 {name=CS11 model=cparasitic C=15.4f spiceprefix=X}
C {lab_pin.sym} 2000 170 0 1 {name=l69 lab=ck11}
C {lab_pin.sym} 2000 230 0 1 {name=l70 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2120 200 0 0 {name=CS12 model=cparasitic C=15.4f spiceprefix=X}
C {lab_pin.sym} 2120 170 0 1 {name=l71 lab=ck12}
C {lab_pin.sym} 2120 230 0 1 {name=l72 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2240 200 0 0 {name=CS13 model=cparasitic C=15.4f spiceprefix=X}
C {lab_pin.sym} 2240 170 0 1 {name=l73 lab=ck13}
C {lab_pin.sym} 2240 230 0 1 {name=l74 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2360 200 0 0 {name=CS14 model=cparasitic C=15.4f spiceprefix=X}
C {lab_pin.sym} 2360 170 0 1 {name=l75 lab=ck14}
C {lab_pin.sym} 2360 230 0 1 {name=l76 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2480 200 0 0 {name=CS15 model=cparasitic C=15.4f spiceprefix=X}
C {lab_pin.sym} 2480 170 0 1 {name=l77 lab=ck15}
C {lab_pin.sym} 2480 230 0 1 {name=l78 lab=vss}
C {iopin.sym} -300 500 0 0 {name=p_clk lab=clk}
C {iopin.sym} -300 520 0 0 {name=p_ck1 lab=ck1}
C {iopin.sym} -300 540 0 0 {name=p_ck2 lab=ck2}
C {iopin.sym} -300 560 0 0 {name=p_ck3 lab=ck3}
C {iopin.sym} -300 580 0 0 {name=p_ck4 lab=ck4}
C {iopin.sym} -300 600 0 0 {name=p_ck5 lab=ck5}
C {iopin.sym} -300 620 0 0 {name=p_ck6 lab=ck6}
C {iopin.sym} -300 640 0 0 {name=p_ck7 lab=ck7}
C {iopin.sym} -300 660 0 0 {name=p_ck8 lab=ck8}
C {iopin.sym} -300 680 0 0 {name=p_ck9 lab=ck9}
C {iopin.sym} -300 700 0 0 {name=p_ck10 lab=ck10}
C {iopin.sym} -300 720 0 0 {name=p_ck11 lab=ck11}
C {iopin.sym} -300 740 0 0 {name=p_ck12 lab=ck12}
C {iopin.sym} -300 760 0 0 {name=p_ck13 lab=ck13}
C {iopin.sym} -300 780 0 0 {name=p_ck14 lab=ck14}
C {iopin.sym} -300 800 0 0 {name=p_ck15 lab=ck15}
C {iopin.sym} -300 820 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -300 840 0 0 {name=p_vss lab=vss}
