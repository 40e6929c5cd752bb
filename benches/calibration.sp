kayo calibration: offsets of the fifteen comparators before and after trim on their own sources, and after trim in the converter as connected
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

* Sweeps on each slice's own source through 3 kohm, the share of the 200 ohm source that one
* of fifteen slices sees: 4 mV a cycle over 16 mV each side of its tap before reset is
* released, then 0.5 mV a cycle over 4.5 mV each side from two cycles after ready. The
* comparators sample it at the clock edges, so each slice sees a staircase. The untrimmed
* sweep feeds a printed figure alone, so it takes the coarser step.
voffset offset 0 pwl(0 -16m 12.55n -16m 52.55n 16m 57.5n 0 332.55n -4.5m 422.55n 4.5m)
vnominal1 nominal1 offset {vrefb + 1*(vreft - vrefb)/16}
rsource1 nominal1 own1 3k
vnominal2 nominal2 offset {vrefb + 2*(vreft - vrefb)/16}
rsource2 nominal2 own2 3k
vnominal3 nominal3 offset {vrefb + 3*(vreft - vrefb)/16}
rsource3 nominal3 own3 3k
vnominal4 nominal4 offset {vrefb + 4*(vreft - vrefb)/16}
rsource4 nominal4 own4 3k
vnominal5 nominal5 offset {vrefb + 5*(vreft - vrefb)/16}
rsource5 nominal5 own5 3k
vnominal6 nominal6 offset {vrefb + 6*(vreft - vrefb)/16}
rsource6 nominal6 own6 3k
vnominal7 nominal7 offset {vrefb + 7*(vreft - vrefb)/16}
rsource7 nominal7 own7 3k
vnominal8 nominal8 offset {vrefb + 8*(vreft - vrefb)/16}
rsource8 nominal8 own8 3k
vnominal9 nominal9 offset {vrefb + 9*(vreft - vrefb)/16}
rsource9 nominal9 own9 3k
vnominal10 nominal10 offset {vrefb + 10*(vreft - vrefb)/16}
rsource10 nominal10 own10 3k
vnominal11 nominal11 offset {vrefb + 11*(vreft - vrefb)/16}
rsource11 nominal11 own11 3k
vnominal12 nominal12 offset {vrefb + 12*(vreft - vrefb)/16}
rsource12 nominal12 own12 3k
vnominal13 nominal13 offset {vrefb + 13*(vreft - vrefb)/16}
rsource13 nominal13 own13 3k
vnominal14 nominal14 offset {vrefb + 14*(vreft - vrefb)/16}
rsource14 nominal14 own14 3k
vnominal15 nominal15 offset {vrefb + 15*(vreft - vrefb)/16}
rsource15 nominal15 own15 3k

* Share of the vin wire, one slice pitch of it (netlist/kayo_wires.spice)
xwire_own1 own1 0 cparasitic c=9.6f
xwire_own2 own2 0 cparasitic c=9.6f
xwire_own3 own3 0 cparasitic c=9.6f
xwire_own4 own4 0 cparasitic c=9.6f
xwire_own5 own5 0 cparasitic c=9.6f
xwire_own6 own6 0 cparasitic c=9.6f
xwire_own7 own7 0 cparasitic c=9.6f
xwire_own8 own8 0 cparasitic c=9.6f
xwire_own9 own9 0 cparasitic c=9.6f
xwire_own10 own10 0 cparasitic c=9.6f
xwire_own11 own11 0 cparasitic c=9.6f
xwire_own12 own12 0 cparasitic c=9.6f
xwire_own13 own13 0 cparasitic c=9.6f
xwire_own14 own14 0 cparasitic c=9.6f
xwire_own15 own15 0 cparasitic c=9.6f

* Host input: one source through 200 ohm into the vin row wire, as the top level connects it.
* It holds 0.7125 V while the logic calibrates, and the walk below sets its level after the
* trimmed sweep.
vhost host 0 dc 0.7125
rhost host vin 200
xwire_vin vin row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15 0 kayo_row_rc

* Each slice is on the row wire from 58 ns, before reset is released, until the trimmed sweep
* and again from 425 ns for the walk, and on its own source otherwise
vapart apart 0 pwl(0 {vdd} 58n {vdd} 58.2n 0 320n 0 320.2n {vdd} 425n {vdd} 425.2n 0)
vjoined joined 0 pwl(0 0 58n 0 58.2n {vdd} 320n {vdd} 320.2n 0 425n 0 425.2n {vdd})
.model kayo_relay sw vt={vdd/2} vh=0 ron=0.1 roff=1e12
sapart1 own1 vin1 apart 0 kayo_relay
sjoined1 row1 vin1 joined 0 kayo_relay
sapart2 own2 vin2 apart 0 kayo_relay
sjoined2 row2 vin2 joined 0 kayo_relay
sapart3 own3 vin3 apart 0 kayo_relay
sjoined3 row3 vin3 joined 0 kayo_relay
sapart4 own4 vin4 apart 0 kayo_relay
sjoined4 row4 vin4 joined 0 kayo_relay
sapart5 own5 vin5 apart 0 kayo_relay
sjoined5 row5 vin5 joined 0 kayo_relay
sapart6 own6 vin6 apart 0 kayo_relay
sjoined6 row6 vin6 joined 0 kayo_relay
sapart7 own7 vin7 apart 0 kayo_relay
sjoined7 row7 vin7 joined 0 kayo_relay
sapart8 own8 vin8 apart 0 kayo_relay
sjoined8 row8 vin8 joined 0 kayo_relay
sapart9 own9 vin9 apart 0 kayo_relay
sjoined9 row9 vin9 joined 0 kayo_relay
sapart10 own10 vin10 apart 0 kayo_relay
sjoined10 row10 vin10 joined 0 kayo_relay
sapart11 own11 vin11 apart 0 kayo_relay
sjoined11 row11 vin11 joined 0 kayo_relay
sapart12 own12 vin12 apart 0 kayo_relay
sjoined12 row12 vin12 joined 0 kayo_relay
sapart13 own13 vin13 apart 0 kayo_relay
sjoined13 row13 vin13 joined 0 kayo_relay
sapart14 own14 vin14 apart 0 kayo_relay
sjoined14 row14 vin14 joined 0 kayo_relay
sapart15 own15 vin15 apart 0 kayo_relay
sjoined15 row15 vin15 joined 0 kayo_relay

* Nominal tap and step of the walk, read by the control section
vlsb lsb 0 {(vreft - vrefb)/16}
vbottom bottom 0 {vrefb}

* Ladder, clock tree, slices, encoder and logic, connected as in kayo_core
xladder vreft vrefb tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ 0 kayo_ladder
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
xencoder i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11 i12 i13 i14 i15 d0 d1 d2 d3 vdd 0 kayo_encoder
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
xwire_cal cal cal1 cal2 cal3 cal4 cal5 cal6 cal7 cal8 cal9 cal10 cal11 cal12 cal13 cal14 cal15 0
+ kayo_row_rc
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

* Host loads, 20 fF on each output
xload_d0 d0 0 cparasitic c=20f
xload_d1 d1 0 cparasitic c=20f
xload_d2 d2 0 cparasitic c=20f
xload_d3 d3 0 cparasitic c=20f
xload_ready ready 0 cparasitic c=20f

* Nodes that the measurements read
.save v(offset) v(host) v(vdd) v(clk) v(rst_n) v(ready) v(lsb) v(bottom) v(i1) v(i2) v(i3) v(i4) v(i5)
+ v(i6) v(i7) v(i8) v(i9) v(i10) v(i11) v(i12) v(i13) v(i14) v(i15) v(tap1) v(tap2) v(tap3) v(tap4)
+ v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15)
+ v(trim1_0) v(trim1_1) v(trim1_2) v(trim1_3) v(trim1_4) v(trim2_0) v(trim2_1) v(trim2_2) v(trim2_3)
+ v(trim2_4) v(trim3_0) v(trim3_1) v(trim3_2) v(trim3_3) v(trim3_4) v(trim4_0) v(trim4_1) v(trim4_2)
+ v(trim4_3) v(trim4_4) v(trim5_0) v(trim5_1) v(trim5_2) v(trim5_3) v(trim5_4) v(trim6_0) v(trim6_1)
+ v(trim6_2) v(trim6_3) v(trim6_4) v(trim7_0) v(trim7_1) v(trim7_2) v(trim7_3) v(trim7_4) v(trim8_0)
+ v(trim8_1) v(trim8_2) v(trim8_3) v(trim8_4) v(trim9_0) v(trim9_1) v(trim9_2) v(trim9_3) v(trim9_4)
+ v(trim10_0) v(trim10_1) v(trim10_2) v(trim10_3) v(trim10_4) v(trim11_0) v(trim11_1) v(trim11_2)
+ v(trim11_3) v(trim11_4) v(trim12_0) v(trim12_1) v(trim12_2) v(trim12_3) v(trim12_4) v(trim13_0)
+ v(trim13_1) v(trim13_2) v(trim13_3) v(trim13_4) v(trim14_0) v(trim14_1) v(trim14_2) v(trim14_3)
+ v(trim14_4) v(trim15_0) v(trim15_1) v(trim15_2) v(trim15_3) v(trim15_4)

* Run at reltol 2e-3 with steps of at most 200 ps. Against reltol 1e-3 a 200 ns run changed 2 of
* 585 decisions. The walk stops the transient once every slice is placed, well before its end time.
* The deck keeps the default solver and the truncation-error factor of 1 that ngspice sets for a
* deck with A devices: KLU with a factor of 3, which cut a 300 ns window's time points by a third, moved
* the calibration's search to a lower word on two slices of one seed (note on simulation time).
.options reltol=2e-3

.control
set wr_singlescale
set wr_vecnames

* Walk timing: the clock source rises at 2.5 ns + 5 ns m, and each stop falls 3.5 ns after
* such an edge, 1 ns after the falling edge at which the slices' flip-flops capture. A level
* set at a stop is sampled at the next rising edge, 1.5 ns later. The first stop follows the
* trimmed sweep.
let period = 5n
let stop_at = 2.5n + 85*period + 3.5n
let step = 0.5m
let limit = 32
stop when time = $&stop_at
tran 50p 2900n 0 200p

* Note the levels that the walk works from
let last = length(time) - 1
let half = v(vdd)[last]/2
let bottom_level = v(bottom)[last]
let lsb_level = v(lsb)[last]
let ready_level = v(ready)[last]
echo "ready $&ready_level" > walk.txt

* Walk each slice's trip point from below, 0.5 mV a sample. A walk starts at the level of the
* last 0 of the slice before, with one sample to settle after the 25 mV move. While the
* slice decides 1 the level steps down, and once it has decided 0 the level steps up until
* it decides 1: that last 0 and first 1 bracket the trip point.
let start = -1
foreach slice 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let n = start
  let samples = 0
  let zero_seen = 0
  let walking = 1
  let settling = 1
  let first_stop = stop_at
  while walking
    let level = bottom_level + {$slice}*lsb_level + n*step
    alter vhost dc = $&level
    let stop_at = stop_at + period
    delete all
    stop when time = $&stop_at
    resume
    let last = length(time) - 1
    let decision_level = v(i{$slice})[last]
    let decision = decision_level gt half
    if settling
      echo "$slice settle $&n $&decision_level" >> walk.txt
      let settling = 0
    else
      echo "$slice step $&n $&decision_level" >> walk.txt
      let samples = samples + 1
      if zero_seen
        if decision
          let walking = 0
          let start = n - 1
        else
          let n = n + 1
        end
      else
        if decision
          let n = n - 1
        else
          let zero_seen = 1
          let n = n + 1
        end
      end
      if samples ge limit
        echo "$slice unfinished" >> walk.txt
        let walking = 0
      end
    end
  end
  let window_{$slice} = first_stop
  let window_end_{$slice} = stop_at
end
echo "walk done" >> walk.txt

* Mean tap voltages over each sweep and over each slice's own walk
echo "" > taps.txt
foreach slice 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let from_time = window_{$slice}
  let to_time = window_end_{$slice}
  meas tran before_mean avg v(tap{$slice}) from=12.55n to=57.55n
  meas tran after_mean avg v(tap{$slice}) from=332.55n to=422.55n
  meas tran walk_mean avg v(tap{$slice}) from=$&from_time to=$&to_time
  echo "$slice $&before_mean $&after_mean $&walk_mean" >> taps.txt
  unlet before_mean after_mean walk_mean
end

* Trim words at the end of the walk, one line a slice, bit 0 first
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

* Waveforms that the measurements sample, at the simulator's own time points

wrdata wave.txt v(offset) v(clk) v(rst_n) v(ready) v(i1) v(i2) v(i3) v(i4) v(i5) v(i6) v(i7) v(i8)
+ v(i9) v(i10) v(i11) v(i12) v(i13) v(i14) v(i15)

* Run time
rusage time
rusage tranpoints rejected traniter
.endc
.end
