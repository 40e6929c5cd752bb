kayo converter: calibration, 256-sample ramp and a near-Nyquist sine (2 lead-in and 32 samples) at 200 MS/s
.include netlist/kayo_core.spice
.include netlist/kayo_wires.spice
.include netlist/kayo_logic.spice

* Supplies and host references
* The core's supply net is vdda, because ngspice cut a net named vdd on the 101-node core
* call off from its source (it became a node of its own, {vdd}).
vvdd vdda 0 {vdd}
vvreft vreft 0 {vreft}
vvrefb vrefb 0 {vrefb}

* Logic supply, kept apart because the logic is not in the transistor power row
vvdd_logic vdd_logic 0 {vdd}

* Clock, 200 MHz with 100 ps edges through 50 ohm
vclock clock_source 0 pulse(0 {vdd} 2.5n 100p 100p 2.4n 5n)
rclock clock_source clk 50

* Reset, released between clock edges
vreset rst_n 0 pwl(0 0 11.25n 0 11.35n {vdd})

* Input: held at 0.59 V through calibration, then the ramp, then the sine, through 200 ohm.
* The sine is full scale (0.6 to 1.0 V) at 127/256 of the sample rate, the SNDR row's near-Nyquist
* input, so that the code changes on almost every sample.
vramp ramp 0 pwl(0 0.59 282.55n 0.59 1557.55n 1.01 1562.55n 0.8)
vsine vin_source ramp sin(0 0.2 99.21875meg 1570n)
rsource vin_source vin 200

* Converter core and calibration logic
xcore vin vreft vrefb clk cal trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim2_0 trim2_1 trim2_2
+ trim2_3 trim2_4 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4
+ trim5_0 trim5_1 trim5_2 trim5_3 trim5_4 trim6_0 trim6_1 trim6_2 trim6_3 trim6_4 trim7_0 trim7_1
+ trim7_2 trim7_3 trim7_4 trim8_0 trim8_1 trim8_2 trim8_3 trim8_4 trim9_0 trim9_1 trim9_2 trim9_3
+ trim9_4 trim10_0 trim10_1 trim10_2 trim10_3 trim10_4 trim11_0 trim11_1 trim11_2 trim11_3 trim11_4
+ trim12_0 trim12_1 trim12_2 trim12_3 trim12_4 trim13_0 trim13_1 trim13_2 trim13_3 trim13_4 trim14_0
+ trim14_1 trim14_2 trim14_3 trim14_4 trim15_0 trim15_1 trim15_2 trim15_3 trim15_4 trimb1_0 trimb1_1
+ trimb1_2 trimb1_3 trimb1_4 trimb2_0 trimb2_1 trimb2_2 trimb2_3 trimb2_4 trimb3_0 trimb3_1 trimb3_2
+ trimb3_3 trimb3_4 trimb4_0 trimb4_1 trimb4_2 trimb4_3 trimb4_4 trimb5_0 trimb5_1 trimb5_2 trimb5_3
+ trimb5_4 trimb6_0 trimb6_1 trimb6_2 trimb6_3 trimb6_4 trimb7_0 trimb7_1 trimb7_2 trimb7_3 trimb7_4
+ trimb8_0 trimb8_1 trimb8_2 trimb8_3 trimb8_4 trimb9_0 trimb9_1 trimb9_2 trimb9_3 trimb9_4
+ trimb10_0 trimb10_1 trimb10_2 trimb10_3 trimb10_4 trimb11_0 trimb11_1 trimb11_2 trimb11_3
+ trimb11_4 trimb12_0 trimb12_1 trimb12_2 trimb12_3 trimb12_4 trimb13_0 trimb13_1 trimb13_2
+ trimb13_3 trimb13_4 trimb14_0 trimb14_1 trimb14_2 trimb14_3 trimb14_4 trimb15_0 trimb15_1
+ trimb15_2 trimb15_3 trimb15_4 i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11 i12 i13 i14 i15 d0 d1 d2 d3 vdda
+ 0 kayo_core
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

* Host loads, 20 fF on each output
xload_d0 d0 0 cparasitic c=20f
xload_d1 d1 0 cparasitic c=20f
xload_d2 d2 0 cparasitic c=20f
xload_d3 d3 0 cparasitic c=20f
xload_ready ready 0 cparasitic c=20f

* Nodes that the measurements read
.save v(vin_source) v(clk) v(rst_n) v(ready) v(d0) v(d1) v(d2) v(d3) i(vvdd) i(vvreft) i(vvrefb)
+ v(trim1_0) v(trim1_1) v(trim1_2) v(trim1_3) v(trim1_4) v(trim2_0) v(trim2_1) v(trim2_2) v(trim2_3)
+ v(trim2_4) v(trim3_0) v(trim3_1) v(trim3_2) v(trim3_3) v(trim3_4) v(trim4_0) v(trim4_1) v(trim4_2)
+ v(trim4_3) v(trim4_4) v(trim5_0) v(trim5_1) v(trim5_2) v(trim5_3) v(trim5_4) v(trim6_0) v(trim6_1)
+ v(trim6_2) v(trim6_3) v(trim6_4) v(trim7_0) v(trim7_1) v(trim7_2) v(trim7_3) v(trim7_4) v(trim8_0)
+ v(trim8_1) v(trim8_2) v(trim8_3) v(trim8_4) v(trim9_0) v(trim9_1) v(trim9_2) v(trim9_3) v(trim9_4)
+ v(trim10_0) v(trim10_1) v(trim10_2) v(trim10_3) v(trim10_4) v(trim11_0) v(trim11_1) v(trim11_2)
+ v(trim11_3) v(trim11_4) v(trim12_0) v(trim12_1) v(trim12_2) v(trim12_3) v(trim12_4) v(trim13_0)
+ v(trim13_1) v(trim13_2) v(trim13_3) v(trim13_4) v(trim14_0) v(trim14_1) v(trim14_2) v(trim14_3)
+ v(trim14_4) v(trim15_0) v(trim15_1) v(trim15_2) v(trim15_3) v(trim15_4)
+ v(xcore.tap1) v(xcore.tap2) v(xcore.tap3) v(xcore.tap4) v(xcore.tap5) v(xcore.tap6) v(xcore.tap7)
+ v(xcore.tap8) v(xcore.tap9) v(xcore.tap10) v(xcore.tap11) v(xcore.tap12) v(xcore.tap13)
+ v(xcore.tap14) v(xcore.tap15)

* Run this long transient at reltol 2e-3 with steps of at most 200 ps; with the former solver
* settings and a 93.75 MHz sine, every ramp and sine code, the trim words and the DNL agreed with
* reltol 1e-3 and 50 ps. KLU solves the matrix, and xtrtol sets the truncation-error factor to 3,
* where ngspice otherwise lowers its default of 7 to 1 because the logic's bridges are A devices
* (note on simulation time). The note on power with a near-Nyquist input gives the power's change
* against reltol 1e-4.
.options reltol=2e-3 klu
.tran 50p 1745n 0 200p

.control
set wr_singlescale
set wr_vecnames
set xtrtol=3
run

* Mean currents over the 256 ramp cycles, and over the 32 sine cycles after its two lead-in samples
let from_ramp = 282.55n
let to_ramp = 1562.55n
let from_sine = 1582.55n
let to_sine = 1742.55n
foreach record ramp sine
  let from_time = from_{$record}
  let to_time = to_{$record}
  meas tran supply_current avg i(vvdd) from=$&from_time to=$&to_time
  meas tran top_current avg i(vvreft) from=$&from_time to=$&to_time
  meas tran bottom_current avg i(vvrefb) from=$&from_time to=$&to_time
  let supply_delivered = -supply_current
  let top_delivered = -top_current
  let bottom_delivered = -bottom_current
  echo "vdd $&supply_delivered" > supplies_{$record}.txt
  echo "vreft $&top_delivered" >> supplies_{$record}.txt
  echo "vrefb $&bottom_delivered" >> supplies_{$record}.txt
  unlet supply_current top_current bottom_current
end

* Mean tap voltages over the ramp, one line a tap
echo "" > taps.txt
foreach tap 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran tap_mean avg v(xcore.tap{$tap}) from=282.55n to=1557.55n
  echo "$tap $&tap_mean" >> taps.txt
  unlet tap_mean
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
linearize v(vin_source) v(clk) v(rst_n) v(ready) v(d0) v(d1) v(d2) v(d3)
wrdata wave.txt v(vin_source) v(clk) v(rst_n) v(ready) v(d0) v(d1) v(d2) v(d3)

* Run time
rusage time
rusage tranpoints rejected traniter
.endc
.end
