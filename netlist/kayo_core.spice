* kayo converter core

.subckt kayo_core vin vreft vrefb clk cal trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim2_0 trim2_1
+ trim2_2 trim2_3 trim2_4 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim4_0 trim4_1 trim4_2 trim4_3
+ trim4_4 trim5_0 trim5_1 trim5_2 trim5_3 trim5_4 trim6_0 trim6_1 trim6_2 trim6_3 trim6_4 trim7_0
+ trim7_1 trim7_2 trim7_3 trim7_4 trim8_0 trim8_1 trim8_2 trim8_3 trim8_4 trim9_0 trim9_1 trim9_2
+ trim9_3 trim9_4 trim10_0 trim10_1 trim10_2 trim10_3 trim10_4 trim11_0 trim11_1 trim11_2 trim11_3
+ trim11_4 trim12_0 trim12_1 trim12_2 trim12_3 trim12_4 trim13_0 trim13_1 trim13_2 trim13_3 trim13_4
+ trim14_0 trim14_1 trim14_2 trim14_3 trim14_4 trim15_0 trim15_1 trim15_2 trim15_3 trim15_4 trimb1_0
+ trimb1_1 trimb1_2 trimb1_3 trimb1_4 trimb2_0 trimb2_1 trimb2_2 trimb2_3 trimb2_4 trimb3_0 trimb3_1
+ trimb3_2 trimb3_3 trimb3_4 trimb4_0 trimb4_1 trimb4_2 trimb4_3 trimb4_4 trimb5_0 trimb5_1 trimb5_2
+ trimb5_3 trimb5_4 trimb6_0 trimb6_1 trimb6_2 trimb6_3 trimb6_4 trimb7_0 trimb7_1 trimb7_2 trimb7_3
+ trimb7_4 trimb8_0 trimb8_1 trimb8_2 trimb8_3 trimb8_4 trimb9_0 trimb9_1 trimb9_2 trimb9_3 trimb9_4
+ trimb10_0 trimb10_1 trimb10_2 trimb10_3 trimb10_4 trimb11_0 trimb11_1 trimb11_2 trimb11_3
+ trimb11_4 trimb12_0 trimb12_1 trimb12_2 trimb12_3 trimb12_4 trimb13_0 trimb13_1 trimb13_2
+ trimb13_3 trimb13_4 trimb14_0 trimb14_1 trimb14_2 trimb14_3 trimb14_4 trimb15_0 trimb15_1
+ trimb15_2 trimb15_3 trimb15_4 i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11 i12 i13 i14 i15 d0 d1 d2 d3 vdd
+ vss

* Reference ladder
xladder vreft vrefb tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vss kayo_ladder

* Clock tree
xclocktree clk ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ck11 ck12 ck13 ck14 ck15 vdd vss kayo_clktree

* Comparator slices, slice k on tap k
xslice1 vin1 tap1 cal1 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trimb1_0 trimb1_1 trimb1_2 trimb1_3 trimb1_4 ck1 i1 vdd vss kayo_slice
xslice2 vin2 tap2 cal2 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trimb2_0 trimb2_1 trimb2_2 trimb2_3 trimb2_4 ck2 i2 vdd vss kayo_slice
xslice3 vin3 tap3 cal3 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trimb3_0 trimb3_1 trimb3_2 trimb3_3 trimb3_4 ck3 i3 vdd vss kayo_slice
xslice4 vin4 tap4 cal4 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 trimb4_0 trimb4_1 trimb4_2 trimb4_3 trimb4_4 ck4 i4 vdd vss kayo_slice
xslice5 vin5 tap5 cal5 trim5_0 trim5_1 trim5_2 trim5_3 trim5_4 trimb5_0 trimb5_1 trimb5_2 trimb5_3 trimb5_4 ck5 i5 vdd vss kayo_slice
xslice6 vin6 tap6 cal6 trim6_0 trim6_1 trim6_2 trim6_3 trim6_4 trimb6_0 trimb6_1 trimb6_2 trimb6_3 trimb6_4 ck6 i6 vdd vss kayo_slice
xslice7 vin7 tap7 cal7 trim7_0 trim7_1 trim7_2 trim7_3 trim7_4 trimb7_0 trimb7_1 trimb7_2 trimb7_3 trimb7_4 ck7 i7 vdd vss kayo_slice
xslice8 vin8 tap8 cal8 trim8_0 trim8_1 trim8_2 trim8_3 trim8_4 trimb8_0 trimb8_1 trimb8_2 trimb8_3 trimb8_4 ck8 i8 vdd vss kayo_slice
xslice9 vin9 tap9 cal9 trim9_0 trim9_1 trim9_2 trim9_3 trim9_4 trimb9_0 trimb9_1 trimb9_2 trimb9_3 trimb9_4 ck9 i9 vdd vss kayo_slice
xslice10 vin10 tap10 cal10 trim10_0 trim10_1 trim10_2 trim10_3 trim10_4 trimb10_0 trimb10_1 trimb10_2 trimb10_3 trimb10_4 ck10 i10 vdd vss kayo_slice
xslice11 vin11 tap11 cal11 trim11_0 trim11_1 trim11_2 trim11_3 trim11_4 trimb11_0 trimb11_1 trimb11_2 trimb11_3 trimb11_4 ck11 i11 vdd vss kayo_slice
xslice12 vin12 tap12 cal12 trim12_0 trim12_1 trim12_2 trim12_3 trim12_4 trimb12_0 trimb12_1 trimb12_2 trimb12_3 trimb12_4 ck12 i12 vdd vss kayo_slice
xslice13 vin13 tap13 cal13 trim13_0 trim13_1 trim13_2 trim13_3 trim13_4 trimb13_0 trimb13_1 trimb13_2 trimb13_3 trimb13_4 ck13 i13 vdd vss kayo_slice
xslice14 vin14 tap14 cal14 trim14_0 trim14_1 trim14_2 trim14_3 trim14_4 trimb14_0 trimb14_1 trimb14_2 trimb14_3 trimb14_4 ck14 i14 vdd vss kayo_slice
xslice15 vin15 tap15 cal15 trim15_0 trim15_1 trim15_2 trim15_3 trim15_4 trimb15_0 trimb15_1 trimb15_2 trimb15_3 trimb15_4 ck15 i15 vdd vss kayo_slice

* Encoder
xencoder i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11 i12 i13 i14 i15 d0 d1 d2 d3 vdd vss kayo_encoder

* Row wires along the fifteen slices, from the slice pitch (netlist/kayo_wires.spice)
xwire_vin vin vin1 vin2 vin3 vin4 vin5 vin6 vin7 vin8 vin9 vin10 vin11 vin12 vin13 vin14 vin15 vss kayo_row_rc
xwire_cal cal cal1 cal2 cal3 cal4 cal5 cal6 cal7 cal8 cal9 cal10 cal11 cal12 cal13 cal14 cal15 vss kayo_row_rc
xwire_trim trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim3_0
+ trim3_1 trim3_2 trim3_3 trim3_4 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 trim5_0 trim5_1 trim5_2
+ trim5_3 trim5_4 trim6_0 trim6_1 trim6_2 trim6_3 trim6_4 trim7_0 trim7_1 trim7_2 trim7_3 trim7_4
+ trim8_0 trim8_1 trim8_2 trim8_3 trim8_4 trim9_0 trim9_1 trim9_2 trim9_3 trim9_4 trim10_0 trim10_1
+ trim10_2 trim10_3 trim10_4 trim11_0 trim11_1 trim11_2 trim11_3 trim11_4 trim12_0 trim12_1 trim12_2
+ trim12_3 trim12_4 trim13_0 trim13_1 trim13_2 trim13_3 trim13_4 trim14_0 trim14_1 trim14_2 trim14_3
+ trim14_4 trim15_0 trim15_1 trim15_2 trim15_3 trim15_4 trimb1_0 trimb1_1 trimb1_2 trimb1_3 trimb1_4
+ trimb2_0 trimb2_1 trimb2_2 trimb2_3 trimb2_4 trimb3_0 trimb3_1 trimb3_2 trimb3_3 trimb3_4 trimb4_0
+ trimb4_1 trimb4_2 trimb4_3 trimb4_4 trimb5_0 trimb5_1 trimb5_2 trimb5_3 trimb5_4 trimb6_0 trimb6_1
+ trimb6_2 trimb6_3 trimb6_4 trimb7_0 trimb7_1 trimb7_2 trimb7_3 trimb7_4 trimb8_0 trimb8_1 trimb8_2
+ trimb8_3 trimb8_4 trimb9_0 trimb9_1 trimb9_2 trimb9_3 trimb9_4 trimb10_0 trimb10_1 trimb10_2
+ trimb10_3 trimb10_4 trimb11_0 trimb11_1 trimb11_2 trimb11_3 trimb11_4 trimb12_0 trimb12_1
+ trimb12_2 trimb12_3 trimb12_4 trimb13_0 trimb13_1 trimb13_2 trimb13_3 trimb13_4 trimb14_0
+ trimb14_1 trimb14_2 trimb14_3 trimb14_4 trimb15_0 trimb15_1 trimb15_2 trimb15_3 trimb15_4 vss
+ kayo_trim_wires
.ends kayo_core
