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
B 5 -82.5 -142.5 -77.5 -137.5 {name=i1 dir=inout}
L 4 -80 -140 -60 -140 {}
T {i1} -55 -145 0 0 0.15 0.15 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=i2 dir=inout}
L 4 -80 -120 -60 -120 {}
T {i2} -55 -125 0 0 0.15 0.15 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=i3 dir=inout}
L 4 -80 -100 -60 -100 {}
T {i3} -55 -105 0 0 0.15 0.15 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=i4 dir=inout}
L 4 -80 -80 -60 -80 {}
T {i4} -55 -85 0 0 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=i5 dir=inout}
L 4 -80 -60 -60 -60 {}
T {i5} -55 -65 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=i6 dir=inout}
L 4 -80 -40 -60 -40 {}
T {i6} -55 -45 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=i7 dir=inout}
L 4 -80 -20 -60 -20 {}
T {i7} -55 -25 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=i8 dir=inout}
L 4 -80 0 -60 0 {}
T {i8} -55 -5 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=i9 dir=inout}
L 4 -80 20 -60 20 {}
T {i9} -55 15 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=i10 dir=inout}
L 4 -80 40 -60 40 {}
T {i10} -55 35 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=i11 dir=inout}
L 4 -80 60 -60 60 {}
T {i11} -55 55 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=i12 dir=inout}
L 4 -80 80 -60 80 {}
T {i12} -55 75 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=i13 dir=inout}
L 4 -80 100 -60 100 {}
T {i13} -55 95 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=i14 dir=inout}
L 4 -80 120 -60 120 {}
T {i14} -55 115 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=i15 dir=inout}
L 4 -80 140 -60 140 {}
T {i15} -55 135 0 0 0.15 0.15 {}
B 5 77.5 -142.5 82.5 -137.5 {name=d0 dir=inout}
L 4 60 -140 80 -140 {}
T {d0} 55 -145 0 1 0.15 0.15 {}
B 5 77.5 -122.5 82.5 -117.5 {name=d1 dir=inout}
L 4 60 -120 80 -120 {}
T {d1} 55 -125 0 1 0.15 0.15 {}
B 5 77.5 -102.5 82.5 -97.5 {name=d2 dir=inout}
L 4 60 -100 80 -100 {}
T {d2} 55 -105 0 1 0.15 0.15 {}
B 5 77.5 -82.5 82.5 -77.5 {name=d3 dir=inout}
L 4 60 -80 80 -80 {}
T {d3} 55 -85 0 1 0.15 0.15 {}
B 5 -2.5 -182.5 2.5 -177.5 {name=vdd dir=inout}
L 4 0 -180 0 -160 {}
T {vdd} 5 -158 0 0 0.15 0.15 {}
B 5 -2.5 177.5 2.5 182.5 {name=vss dir=inout}
L 4 0 160 0 180 {}
T {vss} 5 145 0 0 0.15 0.15 {}
