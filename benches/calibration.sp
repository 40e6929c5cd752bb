kayo calibration: offsets of the fifteen comparators before and after trim
.include netlist/kayo_logic.spice
.include netlist/kayo_wires.spice

* Supplies and host references
vvdd vdd 0 {vdd}
vvreft vreft 0 {vreft}
vvrefb vrefb 0 {vrefb}
vvdd_logic vdd_logic 0 {vdd}

* Clock, 200 MHz with 100 ps edges through 50 ohm
vclock clock_source 0 pulse(0 {vdd} 2.5n 100p 100p 2.4n 5n)
rclock clock_source clk 50

* Reset, released after the untrimmed sweep
vreset rst_n 0 pwl(0 0 61.2n 0 61.3n {vdd})

* Input offset about each tap: 4 mV a cycle over 16 mV each side before reset is released,
* then 0.5 mV a cycle over 4.5 mV each side from two cycles after ready. The comparators
* sample it at the clock edges, so each slice sees a staircase. The untrimmed sweep feeds a
* printed figure alone, so it takes the coarser step.
voffset offset 0 pwl(0 -16m 12.55n -16m 52.55n 16m 57.5n 0 332.55n -4.5m 422.55n 4.5m)

* Each slice's vin through 3 kohm, the resistance of the shared 200 ohm input seen by one of fifteen
vnominal1 nominal1 offset {vrefb + 1*(vreft - vrefb)/16}
rsource1 nominal1 vin1 3k
vnominal2 nominal2 offset {vrefb + 2*(vreft - vrefb)/16}
rsource2 nominal2 vin2 3k
vnominal3 nominal3 offset {vrefb + 3*(vreft - vrefb)/16}
rsource3 nominal3 vin3 3k
vnominal4 nominal4 offset {vrefb + 4*(vreft - vrefb)/16}
rsource4 nominal4 vin4 3k
vnominal5 nominal5 offset {vrefb + 5*(vreft - vrefb)/16}
rsource5 nominal5 vin5 3k
vnominal6 nominal6 offset {vrefb + 6*(vreft - vrefb)/16}
rsource6 nominal6 vin6 3k
vnominal7 nominal7 offset {vrefb + 7*(vreft - vrefb)/16}
rsource7 nominal7 vin7 3k
vnominal8 nominal8 offset {vrefb + 8*(vreft - vrefb)/16}
rsource8 nominal8 vin8 3k
vnominal9 nominal9 offset {vrefb + 9*(vreft - vrefb)/16}
rsource9 nominal9 vin9 3k
vnominal10 nominal10 offset {vrefb + 10*(vreft - vrefb)/16}
rsource10 nominal10 vin10 3k
vnominal11 nominal11 offset {vrefb + 11*(vreft - vrefb)/16}
rsource11 nominal11 vin11 3k
vnominal12 nominal12 offset {vrefb + 12*(vreft - vrefb)/16}
rsource12 nominal12 vin12 3k
vnominal13 nominal13 offset {vrefb + 13*(vreft - vrefb)/16}
rsource13 nominal13 vin13 3k
vnominal14 nominal14 offset {vrefb + 14*(vreft - vrefb)/16}
rsource14 nominal14 vin14 3k
vnominal15 nominal15 offset {vrefb + 15*(vreft - vrefb)/16}
rsource15 nominal15 vin15 3k

* Share of the vin wire, one slice pitch of it (netlist/kayo_wires.spice)
xwire_vin1 vin1 0 cparasitic c=9.6f
xwire_vin2 vin2 0 cparasitic c=9.6f
xwire_vin3 vin3 0 cparasitic c=9.6f
xwire_vin4 vin4 0 cparasitic c=9.6f
xwire_vin5 vin5 0 cparasitic c=9.6f
xwire_vin6 vin6 0 cparasitic c=9.6f
xwire_vin7 vin7 0 cparasitic c=9.6f
xwire_vin8 vin8 0 cparasitic c=9.6f
xwire_vin9 vin9 0 cparasitic c=9.6f
xwire_vin10 vin10 0 cparasitic c=9.6f
xwire_vin11 vin11 0 cparasitic c=9.6f
xwire_vin12 vin12 0 cparasitic c=9.6f
xwire_vin13 vin13 0 cparasitic c=9.6f
xwire_vin14 vin14 0 cparasitic c=9.6f
xwire_vin15 vin15 0 cparasitic c=9.6f

* Ladder, clock tree, slices and logic
xladder vreft vrefb tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 0 kayo_ladder
xclocktree clk ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ck11 ck12 ck13 ck14 ck15 vdd 0 kayo_clktree
xslice1 vin1 tap1 cal1 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trimb1_0 trimb1_1 trimb1_2 trimb1_3 trimb1_4 ck1 i1 vdd 0 kayo_slice
xslice2 vin2 tap2 cal2 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trimb2_0 trimb2_1 trimb2_2 trimb2_3 trimb2_4 ck2 i2 vdd 0 kayo_slice
xslice3 vin3 tap3 cal3 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trimb3_0 trimb3_1 trimb3_2 trimb3_3 trimb3_4 ck3 i3 vdd 0 kayo_slice
xslice4 vin4 tap4 cal4 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 trimb4_0 trimb4_1 trimb4_2 trimb4_3 trimb4_4 ck4 i4 vdd 0 kayo_slice
xslice5 vin5 tap5 cal5 trim5_0 trim5_1 trim5_2 trim5_3 trim5_4 trimb5_0 trimb5_1 trimb5_2 trimb5_3 trimb5_4 ck5 i5 vdd 0 kayo_slice
xslice6 vin6 tap6 cal6 trim6_0 trim6_1 trim6_2 trim6_3 trim6_4 trimb6_0 trimb6_1 trimb6_2 trimb6_3 trimb6_4 ck6 i6 vdd 0 kayo_slice
xslice7 vin7 tap7 cal7 trim7_0 trim7_1 trim7_2 trim7_3 trim7_4 trimb7_0 trimb7_1 trimb7_2 trimb7_3 trimb7_4 ck7 i7 vdd 0 kayo_slice
xslice8 vin8 tap8 cal8 trim8_0 trim8_1 trim8_2 trim8_3 trim8_4 trimb8_0 trimb8_1 trimb8_2 trimb8_3 trimb8_4 ck8 i8 vdd 0 kayo_slice
xslice9 vin9 tap9 cal9 trim9_0 trim9_1 trim9_2 trim9_3 trim9_4 trimb9_0 trimb9_1 trimb9_2 trimb9_3 trimb9_4 ck9 i9 vdd 0 kayo_slice
xslice10 vin10 tap10 cal10 trim10_0 trim10_1 trim10_2 trim10_3 trim10_4 trimb10_0 trimb10_1 trimb10_2 trimb10_3 trimb10_4 ck10 i10 vdd 0 kayo_slice
xslice11 vin11 tap11 cal11 trim11_0 trim11_1 trim11_2 trim11_3 trim11_4 trimb11_0 trimb11_1 trimb11_2 trimb11_3 trimb11_4 ck11 i11 vdd 0 kayo_slice
xslice12 vin12 tap12 cal12 trim12_0 trim12_1 trim12_2 trim12_3 trim12_4 trimb12_0 trimb12_1 trimb12_2 trimb12_3 trimb12_4 ck12 i12 vdd 0 kayo_slice
xslice13 vin13 tap13 cal13 trim13_0 trim13_1 trim13_2 trim13_3 trim13_4 trimb13_0 trimb13_1 trimb13_2 trimb13_3 trimb13_4 ck13 i13 vdd 0 kayo_slice
xslice14 vin14 tap14 cal14 trim14_0 trim14_1 trim14_2 trim14_3 trim14_4 trimb14_0 trimb14_1 trimb14_2 trimb14_3 trimb14_4 ck14 i14 vdd 0 kayo_slice
xslice15 vin15 tap15 cal15 trim15_0 trim15_1 trim15_2 trim15_3 trim15_4 trimb15_0 trimb15_1 trimb15_2 trimb15_3 trimb15_4 ck15 i15 vdd 0 kayo_slice
xlogic clk rst_n i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11 i12 i13 i14 i15 cal trim1_0 trim1_1 trim1_2
+ trim1_3 trim1_4 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4
+ trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 trim5_0 trim5_1 trim5_2 trim5_3 trim5_4 trim6_0 trim6_1
+ trim6_2 trim6_3 trim6_4 trim7_0 trim7_1 trim7_2 trim7_3 trim7_4 trim8_0 trim8_1 trim8_2 trim8_3
+ trim8_4 trim9_0 trim9_1 trim9_2 trim9_3 trim9_4 trim10_0 trim10_1 trim10_2 trim10_3 trim10_4
+ trim11_0 trim11_1 trim11_2 trim11_3 trim11_4 trim12_0 trim12_1 trim12_2 trim12_3 trim12_4 trim13_0
+ trim13_1 trim13_2 trim13_3 trim13_4 trim14_0 trim14_1 trim14_2 trim14_3 trim14_4 trim15_0 trim15_1
+ trim15_2 trim15_3 trim15_4 trimb1_0 trimb1_1 trimb1_2 trimb1_3 trimb1_4 trimb2_0 trimb2_1 trimb2_2
+ trimb2_3 trimb2_4 trimb3_0 trimb3_1 trimb3_2 trimb3_3 trimb3_4 trimb4_0 trimb4_1 trimb4_2 trimb4_3
+ trimb4_4 trimb5_0 trimb5_1 trimb5_2 trimb5_3 trimb5_4 trimb6_0 trimb6_1 trimb6_2 trimb6_3 trimb6_4
+ trimb7_0 trimb7_1 trimb7_2 trimb7_3 trimb7_4 trimb8_0 trimb8_1 trimb8_2 trimb8_3 trimb8_4 trimb9_0
+ trimb9_1 trimb9_2 trimb9_3 trimb9_4 trimb10_0 trimb10_1 trimb10_2 trimb10_3 trimb10_4 trimb11_0
+ trimb11_1 trimb11_2 trimb11_3 trimb11_4 trimb12_0 trimb12_1 trimb12_2 trimb12_3 trimb12_4
+ trimb13_0 trimb13_1 trimb13_2 trimb13_3 trimb13_4 trimb14_0 trimb14_1 trimb14_2 trimb14_3
+ trimb14_4 trimb15_0 trimb15_1 trimb15_2 trimb15_3 trimb15_4 ready vdd_logic 0 kayo_logic
.model kayo_cal_rtl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/kayo_cal_cosim.vvp"] delay=50p)
xwire_cal cal cal1 cal2 cal3 cal4 cal5 cal6 cal7 cal8 cal9 cal10 cal11 cal12 cal13 cal14 cal15 0 kayo_row_rc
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
+ trimb14_1 trimb14_2 trimb14_3 trimb14_4 trimb15_0 trimb15_1 trimb15_2 trimb15_3 trimb15_4 0
+ kayo_trim_wires
xload_ready ready 0 cparasitic c=20f

* Nodes that the measurements read
.save v(offset) v(clk) v(rst_n) v(ready) v(i1) v(i2) v(i3) v(i4) v(i5) v(i6) v(i7) v(i8) v(i9) v(i10) v(i11) v(i12) v(i13) v(i14) v(i15)
+ v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10) v(tap11) v(tap12)
+ v(tap13) v(tap14) v(tap15)
+ v(trim1_0) v(trim1_1) v(trim1_2) v(trim1_3) v(trim1_4) v(trim2_0) v(trim2_1) v(trim2_2) v(trim2_3)
+ v(trim2_4) v(trim3_0) v(trim3_1) v(trim3_2) v(trim3_3) v(trim3_4) v(trim4_0) v(trim4_1) v(trim4_2)
+ v(trim4_3) v(trim4_4) v(trim5_0) v(trim5_1) v(trim5_2) v(trim5_3) v(trim5_4) v(trim6_0) v(trim6_1)
+ v(trim6_2) v(trim6_3) v(trim6_4) v(trim7_0) v(trim7_1) v(trim7_2) v(trim7_3) v(trim7_4) v(trim8_0)
+ v(trim8_1) v(trim8_2) v(trim8_3) v(trim8_4) v(trim9_0) v(trim9_1) v(trim9_2) v(trim9_3) v(trim9_4)
+ v(trim10_0) v(trim10_1) v(trim10_2) v(trim10_3) v(trim10_4) v(trim11_0) v(trim11_1) v(trim11_2)
+ v(trim11_3) v(trim11_4) v(trim12_0) v(trim12_1) v(trim12_2) v(trim12_3) v(trim12_4) v(trim13_0)
+ v(trim13_1) v(trim13_2) v(trim13_3) v(trim13_4) v(trim14_0) v(trim14_1) v(trim14_2) v(trim14_3)
+ v(trim14_4) v(trim15_0) v(trim15_1) v(trim15_2) v(trim15_3) v(trim15_4)

* Run at the converter's reltol of 2e-3 with steps of at most 200 ps. Against reltol 1e-3 a
* 200 ns run changed 2 of 585 decisions, and the largest offset after trim keeps 1.2 mV of
* margin to its 4 mV row at every corner (sign-off run, three seeds).
.options reltol=2e-3
.tran 50p 428n 0 200p

.control
set wr_singlescale
set wr_vecnames
run

* Mean tap voltages over each sweep, one line a slice
echo "" > taps.txt
foreach slice 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran before_mean avg v(tap{$slice}) from=12.55n to=57.55n
  meas tran after_mean avg v(tap{$slice}) from=332.55n to=427.55n
  echo "$slice $&before_mean $&after_mean" >> taps.txt
  unlet before_mean after_mean
end

* Trim words at the end of the run, one line a slice, bit 0 first
let last = length(time) - 1
echo "" > trims.txt
foreach slice 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level0 = v(trim{$slice}_0)[last]
  let level1 = v(trim{$slice}_1)[last]
  let level2 = v(trim{$slice}_2)[last]
  let level3 = v(trim{$slice}_3)[last]
  let level4 = v(trim{$slice}_4)[last]
  echo "$slice $&level0 $&level1 $&level2 $&level3 $&level4" >> trims.txt
end

* Waveforms that the measurements sample, on a 50 ps grid
linearize v(offset) v(clk) v(rst_n) v(ready) v(i1) v(i2) v(i3) v(i4) v(i5) v(i6) v(i7) v(i8) v(i9) v(i10) v(i11) v(i12) v(i13) v(i14) v(i15)
wrdata wave.txt v(offset) v(clk) v(rst_n) v(ready) v(i1) v(i2) v(i3) v(i4) v(i5) v(i6) v(i7) v(i8) v(i9) v(i10) v(i11) v(i12) v(i13) v(i14) v(i15)

* Run time
rusage time
rusage tranpoints rejected traniter
.endc
.end
