kayo ladder tap error and reference current

* Host references
Vreft vreft 0 {vreft}
Vrefb vrefb 0 {vrefb}
Vdd vdd 0 {vdd}

* Ladder
Xladder vreft vrefb tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 0 kayo_ladder

* Input at mid-scale through 200 ohm
Vin vins 0 {(vreft+vrefb)/2}
Rin vins vin 200

* Clock held low through a kit buffer, so every slice tracks
Vck cksrc 0 0
Xckbuf clk cksrc vdd 0 sg13g2_buf_4

* Trim at the centre code, conversion mode
Vcal cal 0 0
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 0
Vt3 trim3 0 0
Vt4 trim4 0 {vdd}

* Complementary trim lines, following the trim sources
Etrimb0 trimb0 0 vdd trim0 1
Etrimb1 trimb1 0 vdd trim1 1
Etrimb2 trimb2 0 vdd trim2 1
Etrimb3 trimb3 0 vdd trim3 1
Etrimb4 trimb4 0 vdd trim4 1

* Fifteen slices on the taps
* The taps see only switches onto hold capacitors and gates, so the static taps under this load
* are those of the clocked converter averaged over a period.
Xs1 vin tap1 cal trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 clk q1 vdd 0 kayo_slice
Xs2 vin tap2 cal trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 clk q2 vdd 0 kayo_slice
Xs3 vin tap3 cal trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 clk q3 vdd 0 kayo_slice
Xs4 vin tap4 cal trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 clk q4 vdd 0 kayo_slice
Xs5 vin tap5 cal trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 clk q5 vdd 0 kayo_slice
Xs6 vin tap6 cal trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 clk q6 vdd 0 kayo_slice
Xs7 vin tap7 cal trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 clk q7 vdd 0 kayo_slice
Xs8 vin tap8 cal trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 clk q8 vdd 0 kayo_slice
Xs9 vin tap9 cal trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 clk q9 vdd 0 kayo_slice
Xs10 vin tap10 cal trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 clk q10 vdd 0 kayo_slice
Xs11 vin tap11 cal trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 clk q11 vdd 0 kayo_slice
Xs12 vin tap12 cal trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 clk q12 vdd 0 kayo_slice
Xs13 vin tap13 cal trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 clk q13 vdd 0 kayo_slice
Xs14 vin tap14 cal trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 clk q14 vdd 0 kayo_slice
Xs15 vin tap15 cal trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 clk q15 vdd 0 kayo_slice

.control
save vreft vrefb tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vreft#branch
op

* Compare each tap with its ideal place between the references at the pins
let top = v(vreft)
let bottom = v(vrefb)
let worst = -1
let k = 1
while k le 15
  let ideal = bottom + k * (top - bottom) / 16
  let error = abs(v(tap$&k) - ideal)
  echo tap $&k: $&error V
  if error gt worst
    let worst = error
  end
  let k = k + 1
end

* Take the current into the ladder from the top reference
let current = -i(vreft)

* Print only a complete set of taps and a current out of the top reference
if (worst ge 0) and (current gt 0) and (top gt bottom)
  let tap_error_mv = worst * 1e3
  let reference_ma = current * 1e3
  echo tap_error_mv = $&tap_error_mv
  echo reference_ma = $&reference_ma
else
  echo ladder taps or reference current not found so no figures
end
.endc

.end
