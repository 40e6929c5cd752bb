v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sixteen equal rppd segments, w = 10 um and l = 3.6 um, about 100 ohm each at typical.
The area keeps the segments' mismatch under the 0.5 mV tap error (at w = 4 um it gave up to 1.04 mV),
and 1.6 kohm in all draws 0.25 mA from a 0.4 V reference span.
Each tap carries about 4 fF of estimated wire load to its slice.
Each tap is decoupled by a 26 um MIM (about 1 pF), so that the charge that fifteen slices kick
into the ladder at once lands on their own taps. Without it the middle taps saw up to 3.2 kohm
of summed ladder impedance in conversion, which left every offset after trim about 3.6 mV
positive at slow_cold (calibration bench, two seeds: +0.07 to +0.38 mV with it).} 0 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 120 0 0 0 {name=R1 w=10e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 -30 0 0 {name=lp1 lab=tap1}
C {lab_pin.sym} 120 30 0 0 {name=lm1 lab=vrefb}
C {sg13g2_pr/cap_cpara.sym} 120 120 0 0 {name=C1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 120 90 0 0 {name=lc1 lab=tap1}
C {lab_pin.sym} 120 150 0 0 {name=lg1 lab=vss}
C {sg13g2_pr/rppd.sym} 240 0 0 0 {name=R2 w=10e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 -30 0 0 {name=lp2 lab=tap2}
C {lab_pin.sym} 240 30 0 0 {name=lm2 lab=tap1}
C {sg13g2_pr/cap_cpara.sym} 240 120 0 0 {name=C2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 240 90 0 0 {name=lc2 lab=tap2}
C {lab_pin.sym} 240 150 0 0 {name=lg2 lab=vss}
C {sg13g2_pr/rppd.sym} 360 0 0 0 {name=R3 w=10e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 -30 0 0 {name=lp3 lab=tap3}
C {lab_pin.sym} 360 30 0 0 {name=lm3 lab=tap2}
C {sg13g2_pr/cap_cpara.sym} 360 120 0 0 {name=C3 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 360 90 0 0 {name=lc3 lab=tap3}
C {lab_pin.sym} 360 150 0 0 {name=lg3 lab=vss}
C {sg13g2_pr/rppd.sym} 480 0 0 0 {name=R4 w=10e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -30 0 0 {name=lp4 lab=tap4}
C {lab_pin.sym} 480 30 0 0 {name=lm4 lab=tap3}
C {sg13g2_pr/cap_cpara.sym} 480 120 0 0 {name=C4 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 480 90 0 0 {name=lc4 lab=tap4}
C {lab_pin.sym} 480 150 0 0 {name=lg4 lab=vss}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R5 w=10e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=lp5 lab=tap5}
C {lab_pin.sym} 600 30 0 0 {name=lm5 lab=tap4}
C {sg13g2_pr/cap_cpara.sym} 600 120 0 0 {name=C5 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 600 90 0 0 {name=lc5 lab=tap5}
C {lab_pin.sym} 600 150 0 0 {name=lg5 lab=vss}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=R6 w=10e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -30 0 0 {name=lp6 lab=tap6}
C {lab_pin.sym} 720 30 0 0 {name=lm6 lab=tap5}
C {sg13g2_pr/cap_cpara.sym} 720 120 0 0 {name=C6 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 720 90 0 0 {name=lc6 lab=tap6}
C {lab_pin.sym} 720 150 0 0 {name=lg6 lab=vss}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=R7 w=10e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -30 0 0 {name=lp7 lab=tap7}
C {lab_pin.sym} 840 30 0 0 {name=lm7 lab=tap6}
C {sg13g2_pr/cap_cpara.sym} 840 120 0 0 {name=C7 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 840 90 0 0 {name=lc7 lab=tap7}
C {lab_pin.sym} 840 150 0 0 {name=lg7 lab=vss}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=R8 w=10e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -30 0 0 {name=lp8 lab=tap8}
C {lab_pin.sym} 960 30 0 0 {name=lm8 lab=tap7}
C {sg13g2_pr/cap_cpara.sym} 960 120 0 0 {name=C8 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 960 90 0 0 {name=lc8 lab=tap8}
C {lab_pin.sym} 960 150 0 0 {name=lg8 lab=vss}
C {sg13g2_pr/rppd.sym} 1080 0 0 0 {name=R9 w=10e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 -30 0 0 {name=lp9 lab=tap9}
C {lab_pin.sym} 1080 30 0 0 {name=lm9 lab=tap8}
C {sg13g2_pr/cap_cpara.sym} 1080 120 0 0 {name=C9 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1080 90 0 0 {name=lc9 lab=tap9}
C {lab_pin.sym} 1080 150 0 0 {name=lg9 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R10 w=10e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=lp10 lab=tap10}
C {lab_pin.sym} 1200 30 0 0 {name=lm10 lab=tap9}
C {sg13g2_pr/cap_cpara.sym} 1200 120 0 0 {name=C10 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1200 90 0 0 {name=lc10 lab=tap10}
C {lab_pin.sym} 1200 150 0 0 {name=lg10 lab=vss}
C {sg13g2_pr/rppd.sym} 1320 0 0 0 {name=R11 w=10e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 -30 0 0 {name=lp11 lab=tap11}
C {lab_pin.sym} 1320 30 0 0 {name=lm11 lab=tap10}
C {sg13g2_pr/cap_cpara.sym} 1320 120 0 0 {name=C11 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1320 90 0 0 {name=lc11 lab=tap11}
C {lab_pin.sym} 1320 150 0 0 {name=lg11 lab=vss}
C {sg13g2_pr/rppd.sym} 1440 0 0 0 {name=R12 w=10e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 -30 0 0 {name=lp12 lab=tap12}
C {lab_pin.sym} 1440 30 0 0 {name=lm12 lab=tap11}
C {sg13g2_pr/cap_cpara.sym} 1440 120 0 0 {name=C12 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1440 90 0 0 {name=lc12 lab=tap12}
C {lab_pin.sym} 1440 150 0 0 {name=lg12 lab=vss}
C {sg13g2_pr/rppd.sym} 1560 0 0 0 {name=R13 w=10e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 -30 0 0 {name=lp13 lab=tap13}
C {lab_pin.sym} 1560 30 0 0 {name=lm13 lab=tap12}
C {sg13g2_pr/cap_cpara.sym} 1560 120 0 0 {name=C13 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1560 90 0 0 {name=lc13 lab=tap13}
C {lab_pin.sym} 1560 150 0 0 {name=lg13 lab=vss}
C {sg13g2_pr/rppd.sym} 1680 0 0 0 {name=R14 w=10e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 -30 0 0 {name=lp14 lab=tap14}
C {lab_pin.sym} 1680 30 0 0 {name=lm14 lab=tap13}
C {sg13g2_pr/cap_cpara.sym} 1680 120 0 0 {name=C14 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1680 90 0 0 {name=lc14 lab=tap14}
C {lab_pin.sym} 1680 150 0 0 {name=lg14 lab=vss}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=R15 w=10e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=lp15 lab=tap15}
C {lab_pin.sym} 1800 30 0 0 {name=lm15 lab=tap14}
C {sg13g2_pr/cap_cpara.sym} 1800 120 0 0 {name=C15 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1800 90 0 0 {name=lc15 lab=tap15}
C {lab_pin.sym} 1800 150 0 0 {name=lg15 lab=vss}
C {sg13g2_pr/rppd.sym} 1920 0 0 0 {name=R16 w=10e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 -30 0 0 {name=lp16 lab=vreft}
C {lab_pin.sym} 1920 30 0 0 {name=lm16 lab=tap15}
C {iopin.sym} 2200 -400 0 0 {name=p_vreft lab=vreft}
C {iopin.sym} 2200 -380 0 0 {name=p_vrefb lab=vrefb}
C {iopin.sym} 2200 -360 0 0 {name=p_tap1 lab=tap1}
C {iopin.sym} 2200 -340 0 0 {name=p_tap2 lab=tap2}
C {iopin.sym} 2200 -320 0 0 {name=p_tap3 lab=tap3}
C {iopin.sym} 2200 -300 0 0 {name=p_tap4 lab=tap4}
C {iopin.sym} 2200 -280 0 0 {name=p_tap5 lab=tap5}
C {iopin.sym} 2200 -260 0 0 {name=p_tap6 lab=tap6}
C {iopin.sym} 2200 -240 0 0 {name=p_tap7 lab=tap7}
C {iopin.sym} 2200 -220 0 0 {name=p_tap8 lab=tap8}
C {iopin.sym} 2200 -200 0 0 {name=p_tap9 lab=tap9}
C {iopin.sym} 2200 -180 0 0 {name=p_tap10 lab=tap10}
C {iopin.sym} 2200 -160 0 0 {name=p_tap11 lab=tap11}
C {iopin.sym} 2200 -140 0 0 {name=p_tap12 lab=tap12}
C {iopin.sym} 2200 -120 0 0 {name=p_tap13 lab=tap13}
C {iopin.sym} 2200 -100 0 0 {name=p_tap14 lab=tap14}
C {iopin.sym} 2200 -80 0 0 {name=p_tap15 lab=tap15}
C {iopin.sym} 2200 -60 0 0 {name=p_vss lab=vss}
C {sg13g2_pr/cap_cmim.sym} 120 240 0 0 {name=CD1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 210 0 0 {name=ld1 lab=tap1}
C {lab_pin.sym} 120 270 0 0 {name=lgd1 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 240 240 0 0 {name=CD2 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 210 0 0 {name=ld2 lab=tap2}
C {lab_pin.sym} 240 270 0 0 {name=lgd2 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 240 0 0 {name=CD3 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 210 0 0 {name=ld3 lab=tap3}
C {lab_pin.sym} 360 270 0 0 {name=lgd3 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 240 0 0 {name=CD4 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 210 0 0 {name=ld4 lab=tap4}
C {lab_pin.sym} 480 270 0 0 {name=lgd4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 240 0 0 {name=CD5 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 210 0 0 {name=ld5 lab=tap5}
C {lab_pin.sym} 600 270 0 0 {name=lgd5 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 240 0 0 {name=CD6 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 210 0 0 {name=ld6 lab=tap6}
C {lab_pin.sym} 720 270 0 0 {name=lgd6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 840 240 0 0 {name=CD7 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 210 0 0 {name=ld7 lab=tap7}
C {lab_pin.sym} 840 270 0 0 {name=lgd7 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 960 240 0 0 {name=CD8 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 210 0 0 {name=ld8 lab=tap8}
C {lab_pin.sym} 960 270 0 0 {name=lgd8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1080 240 0 0 {name=CD9 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 210 0 0 {name=ld9 lab=tap9}
C {lab_pin.sym} 1080 270 0 0 {name=lgd9 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 240 0 0 {name=CD10 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 210 0 0 {name=ld10 lab=tap10}
C {lab_pin.sym} 1200 270 0 0 {name=lgd10 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1320 240 0 0 {name=CD11 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 210 0 0 {name=ld11 lab=tap11}
C {lab_pin.sym} 1320 270 0 0 {name=lgd11 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1440 240 0 0 {name=CD12 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 210 0 0 {name=ld12 lab=tap12}
C {lab_pin.sym} 1440 270 0 0 {name=lgd12 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1560 240 0 0 {name=CD13 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 210 0 0 {name=ld13 lab=tap13}
C {lab_pin.sym} 1560 270 0 0 {name=lgd13 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1680 240 0 0 {name=CD14 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1680 210 0 0 {name=ld14 lab=tap14}
C {lab_pin.sym} 1680 270 0 0 {name=lgd14 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 240 0 0 {name=CD15 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 210 0 0 {name=ld15 lab=tap15}
C {lab_pin.sym} 1800 270 0 0 {name=lgd15 lab=vss}
