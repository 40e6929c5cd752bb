v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -160 60 -160 {}
L 4 60 -160 60 160 {}
L 4 60 160 -60 160 {}
L 4 -60 160 -60 -160 {}
T {@symname} -50 -175 0 0 0.2 0.2 {}
T {@name} -50 185 0 0 0.2 0.2 {}
B 5 -82.5 -142.5 -77.5 -137.5 {name=clk dir=inout}
L 4 -80 -140 -60 -140 {}
T {clk} -55 -145 0 0 0.15 0.15 {}
B 5 77.5 -142.5 82.5 -137.5 {name=ck1 dir=inout}
L 4 60 -140 80 -140 {}
T {ck1} 55 -145 0 1 0.15 0.15 {}
B 5 77.5 -122.5 82.5 -117.5 {name=ck2 dir=inout}
L 4 60 -120 80 -120 {}
T {ck2} 55 -125 0 1 0.15 0.15 {}
B 5 77.5 -102.5 82.5 -97.5 {name=ck3 dir=inout}
L 4 60 -100 80 -100 {}
T {ck3} 55 -105 0 1 0.15 0.15 {}
B 5 77.5 -82.5 82.5 -77.5 {name=ck4 dir=inout}
L 4 60 -80 80 -80 {}
T {ck4} 55 -85 0 1 0.15 0.15 {}
B 5 77.5 -62.5 82.5 -57.5 {name=ck5 dir=inout}
L 4 60 -60 80 -60 {}
T {ck5} 55 -65 0 1 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=ck6 dir=inout}
L 4 60 -40 80 -40 {}
T {ck6} 55 -45 0 1 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=ck7 dir=inout}
L 4 60 -20 80 -20 {}
T {ck7} 55 -25 0 1 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=ck8 dir=inout}
L 4 60 0 80 0 {}
T {ck8} 55 -5 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=ck9 dir=inout}
L 4 60 20 80 20 {}
T {ck9} 55 15 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=ck10 dir=inout}
L 4 60 40 80 40 {}
T {ck10} 55 35 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=ck11 dir=inout}
L 4 60 60 80 60 {}
T {ck11} 55 55 0 1 0.15 0.15 {}
B 5 77.5 77.5 82.5 82.5 {name=ck12 dir=inout}
L 4 60 80 80 80 {}
T {ck12} 55 75 0 1 0.15 0.15 {}
B 5 77.5 97.5 82.5 102.5 {name=ck13 dir=inout}
L 4 60 100 80 100 {}
T {ck13} 55 95 0 1 0.15 0.15 {}
B 5 77.5 117.5 82.5 122.5 {name=ck14 dir=inout}
L 4 60 120 80 120 {}
T {ck14} 55 115 0 1 0.15 0.15 {}
B 5 77.5 137.5 82.5 142.5 {name=ck15 dir=inout}
L 4 60 140 80 140 {}
T {ck15} 55 135 0 1 0.15 0.15 {}
B 5 -2.5 -182.5 2.5 -177.5 {name=vdd dir=inout}
L 4 0 -180 0 -160 {}
T {vdd} 5 -158 0 0 0.15 0.15 {}
B 5 -2.5 177.5 2.5 182.5 {name=vss dir=inout}
L 4 0 160 0 180 {}
T {vss} 5 145 0 0 0.15 0.15 {}
