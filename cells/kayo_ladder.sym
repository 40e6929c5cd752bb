v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -200 40 -200 {}
L 4 40 -200 40 200 {}
L 4 40 200 -40 200 {}
L 4 -40 200 -40 -200 {}
T {@symname} -30 -215 0 0 0.2 0.2 {}
T {@name} -30 205 0 0 0.2 0.2 {}
B 5 -62.5 -182.5 -57.5 -177.5 {name=vreft dir=inout}
L 4 -60 -180 -40 -180 {}
T {vreft} -35 -185 0 0 0.15 0.15 {}
B 5 -62.5 -162.5 -57.5 -157.5 {name=vrefb dir=inout}
L 4 -60 -160 -40 -160 {}
T {vrefb} -35 -165 0 0 0.15 0.15 {}
B 5 57.5 -182.5 62.5 -177.5 {name=tap1 dir=inout}
L 4 40 -180 60 -180 {}
T {tap1} 35 -185 0 1 0.15 0.15 {}
B 5 57.5 -162.5 62.5 -157.5 {name=tap2 dir=inout}
L 4 40 -160 60 -160 {}
T {tap2} 35 -165 0 1 0.15 0.15 {}
B 5 57.5 -142.5 62.5 -137.5 {name=tap3 dir=inout}
L 4 40 -140 60 -140 {}
T {tap3} 35 -145 0 1 0.15 0.15 {}
B 5 57.5 -122.5 62.5 -117.5 {name=tap4 dir=inout}
L 4 40 -120 60 -120 {}
T {tap4} 35 -125 0 1 0.15 0.15 {}
B 5 57.5 -102.5 62.5 -97.5 {name=tap5 dir=inout}
L 4 40 -100 60 -100 {}
T {tap5} 35 -105 0 1 0.15 0.15 {}
B 5 57.5 -82.5 62.5 -77.5 {name=tap6 dir=inout}
L 4 40 -80 60 -80 {}
T {tap6} 35 -85 0 1 0.15 0.15 {}
B 5 57.5 -62.5 62.5 -57.5 {name=tap7 dir=inout}
L 4 40 -60 60 -60 {}
T {tap7} 35 -65 0 1 0.15 0.15 {}
B 5 57.5 -42.5 62.5 -37.5 {name=tap8 dir=inout}
L 4 40 -40 60 -40 {}
T {tap8} 35 -45 0 1 0.15 0.15 {}
B 5 57.5 -22.5 62.5 -17.5 {name=tap9 dir=inout}
L 4 40 -20 60 -20 {}
T {tap9} 35 -25 0 1 0.15 0.15 {}
B 5 57.5 -2.5 62.5 2.5 {name=tap10 dir=inout}
L 4 40 0 60 0 {}
T {tap10} 35 -5 0 1 0.15 0.15 {}
B 5 57.5 17.5 62.5 22.5 {name=tap11 dir=inout}
L 4 40 20 60 20 {}
T {tap11} 35 15 0 1 0.15 0.15 {}
B 5 57.5 37.5 62.5 42.5 {name=tap12 dir=inout}
L 4 40 40 60 40 {}
T {tap12} 35 35 0 1 0.15 0.15 {}
B 5 57.5 57.5 62.5 62.5 {name=tap13 dir=inout}
L 4 40 60 60 60 {}
T {tap13} 35 55 0 1 0.15 0.15 {}
B 5 57.5 77.5 62.5 82.5 {name=tap14 dir=inout}
L 4 40 80 60 80 {}
T {tap14} 35 75 0 1 0.15 0.15 {}
B 5 57.5 97.5 62.5 102.5 {name=tap15 dir=inout}
L 4 40 100 60 100 {}
T {tap15} 35 95 0 1 0.15 0.15 {}
B 5 -2.5 217.5 2.5 222.5 {name=vss dir=inout}
L 4 0 200 0 220 {}
