v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
T {@symname} -50 -55 0 0 0.2 0.2 {}
T {@name} -50 65 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=a dir=inout}
L 4 -80 -20 -60 -20 {}
T {a} -55 -25 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=b dir=inout}
L 4 -80 0 -60 0 {}
T {b} -55 -5 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=c dir=inout}
L 4 -80 20 -60 20 {}
T {c} -55 15 0 0 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=yb dir=inout}
L 4 60 -20 80 -20 {}
T {yb} 55 -25 0 1 0.15 0.15 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
L 4 0 -60 0 -40 {}
T {vdd} 5 -38 0 0 0.15 0.15 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
L 4 0 40 0 60 {}
T {vss} 5 25 0 0 0.15 0.15 {}
