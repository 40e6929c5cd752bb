v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 60 -100 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -100 {}
T {@symname} -55 -118 0 0 0.2 0.2 {}
T {@name} -55 122 0 0 0.2 0.2 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=vin dir=in}
L 4 -80 -80 -60 -80 {}
T {vin} -55 -85 0 0 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=tap dir=in}
L 4 -80 -60 -60 -60 {}
T {tap} -55 -65 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=cal dir=in}
L 4 -80 -40 -60 -40 {}
T {cal} -55 -45 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=trim0 dir=in}
L 4 -80 -20 -60 -20 {}
T {trim0} -55 -25 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=trim1 dir=in}
L 4 -80 0 -60 0 {}
T {trim1} -55 -5 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=trim2 dir=in}
L 4 -80 20 -60 20 {}
T {trim2} -55 15 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=trim3 dir=in}
L 4 -80 40 -60 40 {}
T {trim3} -55 35 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=trim4 dir=in}
L 4 -80 60 -60 60 {}
T {trim4} -55 55 0 0 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=trimb0 dir=in}
L 4 60 -20 80 -20 {}
T {trimb0} 55 -25 0 1 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=trimb1 dir=in}
L 4 60 0 80 0 {}
T {trimb1} 55 -5 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=trimb2 dir=in}
L 4 60 20 80 20 {}
T {trimb2} 55 15 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=trimb3 dir=in}
L 4 60 40 80 40 {}
T {trimb3} 55 35 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=trimb4 dir=in}
L 4 60 60 80 60 {}
T {trimb4} 55 55 0 1 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=clk dir=in}
L 4 -80 80 -60 80 {}
T {clk} -55 75 0 0 0.15 0.15 {}
B 5 77.5 -82.5 82.5 -77.5 {name=outp dir=out}
L 4 60 -80 80 -80 {}
T {outp} 55 -85 0 1 0.15 0.15 {}
B 5 77.5 -62.5 82.5 -57.5 {name=outn dir=out}
L 4 60 -60 80 -60 {}
T {outn} 55 -65 0 1 0.15 0.15 {}
B 5 -22.5 117.5 -17.5 122.5 {name=vdd dir=inout}
L 4 -20 100 -20 120 {}
T {vdd} -28 85 0 0 0.15 0.15 {}
B 5 17.5 117.5 22.5 122.5 {name=vss dir=inout}
L 4 20 100 20 120 {}
T {vss} 12 85 0 0 0.15 0.15 {}
