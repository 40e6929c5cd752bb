v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -30 60 -30 {}
L 4 60 -30 60 30 {}
L 4 60 30 -60 30 {}
L 4 -60 30 -60 -30 {}
T {@symname} -55 -48 0 0 0.2 0.2 {}
T {@name} -55 52 0 0 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=d dir=in}
L 4 -80 -10 -60 -10 {}
T {d} -55 -15 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=clk dir=in}
L 4 -80 10 -60 10 {}
T {clk} -55 5 0 0 0.15 0.15 {}
B 5 77.5 -12.5 82.5 -7.5 {name=q dir=out}
L 4 60 -10 80 -10 {}
T {q} 55 -15 0 1 0.15 0.15 {}
B 5 -22.5 47.5 -17.5 52.5 {name=vdd dir=inout}
L 4 -20 30 -20 50 {}
T {vdd} -28 15 0 0 0.15 0.15 {}
B 5 17.5 47.5 22.5 52.5 {name=vss dir=inout}
L 4 20 30 20 50 {}
T {vss} 12 15 0 0 0.15 0.15 {}
