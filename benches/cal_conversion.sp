kayo comparator trip point in conversion at the code that calibration keeps, one tap

.param tap=8
.param lsb={(vreft-vrefb)/16}
.param nominal={vrefb+tap*lsb}
.param period=5n

* Supplies and ladder
Vdd vdd 0 {vdd}
Vreft vreft 0 {vreft}
Vrefb vrefb 0 {vrefb}
Xladder vreft vrefb tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 0 kayo_ladder

* Clock, 100 ps edges through a kit buffer, rising at 0.5 and 5.5 ns
Vck cksrc 0 pulse(0 {vdd} 0.5n 100p 100p {period/2-100p} {period})
Xckbuf clk cksrc vdd 0 sg13g2_buf_4

* Input through 3 kohm, the share of the 200 ohm source that one of fifteen slices sees,
* at the tap under cal and at a level that the search sets in conversion
Vin vins 0 dc {nominal}
Rin vins vin 3k

* Cal and trim bits from DC sources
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

* Slice on the chosen tap, q loaded by a kit inverter, and a copy of its tap
.if (tap == 1)
Xdut vin tap1 cal trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 clk q vdd 0 kayo_slice
Etap tapref 0 tap1 0 1
.elseif (tap == 8)
Xdut vin tap8 cal trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 clk q vdd 0 kayo_slice
Etap tapref 0 tap8 0 1
.elseif (tap == 15)
Xdut vin tap15 cal trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 clk q vdd 0 kayo_slice
Etap tapref 0 tap15 0 1
.endif
Xload qb q vdd 0 sg13g2_inv_1

.control
* Keep the search state in the const plot, which outlives every analysis
setplot const
let nominal = 0
let vhigh = 0
let half = 0
let decision = 0
let capture_time = 0
let code = 16
let below = 0
let above = 31
let trip_kept = 0
let trip_flip = 0
let found = 1

* Take the slice's own tap and the supply from the operating point.
* Conversion levels are set about the tap as the ladder gives it, because calibration
* trims against that tap and the ladder's mismatch moves it from the ideal level.
op
let const.nominal = v(tapref)
let const.vhigh = v(vdd)
let const.half = v(vdd)/2
setplot const
destroy all
save clk xdut.outp xdut.outn
set slice = xdut
set capture = 2

* Every decision below is the second after the operating point, read at its capture, so that
* the kickback of the first one is present as in a run of conversions.

* Calibration mode: find the code at which the decision flips with the input on the tap.
* A higher code decides low, so the search takes the decision's sign the other way round.
* Its window runs from code -1 to 32, so that codes 0 and 31 are tried before they bound the flip.
alter vcal dc = $&vhigh
set search = code
let low_code = -1
let high_code = 32
let resolution_code = 1
let grid_code = 1
source $ROOT/benches/bracket_start.ngspice
while searching_code
  let code = probe_code
  let v0 = vhigh*(code - 2*floor(code/2))
  let v1 = vhigh*(floor(code/2) - 2*floor(code/4))
  let v2 = vhigh*(floor(code/4) - 2*floor(code/8))
  let v3 = vhigh*(floor(code/8) - 2*floor(code/16))
  let v4 = vhigh*floor(code/16)
  alter vt0 dc = $&v0
  alter vt1 dc = $&v1
  alter vt2 dc = $&v2
  alter vt3 dc = $&v3
  alter vt4 dc = $&v4
  tran 20p 8.4n
  source $ROOT/benches/capture.ngspice
  setplot const
  destroy all
  let decision = -decision
  source $ROOT/benches/bracket_step.ngspice
end
alter vcal dc = 0
if found_code
  let below = low_code
  let above = high_code
  echo with cal high, code $&below decides high and code $&above decides low
else
  if band_code
    echo the decision under cal is not resolved at the capture at codes $&band_low_code to $&band_high_code
  else
    echo the cal-high decision does not change once between codes 0 and 31
  end
  let found = 0
end

* Conversion mode: bisect the trip point over +-16 mV to 0.1 mV at the last code
* that decided high with cal high and at the first that decided low
set search = level
let kept = 0
while kept lt 2 & found
  let code = below + kept
  let v0 = vhigh*(code - 2*floor(code/2))
  let v1 = vhigh*(floor(code/2) - 2*floor(code/4))
  let v2 = vhigh*(floor(code/4) - 2*floor(code/8))
  let v3 = vhigh*(floor(code/8) - 2*floor(code/16))
  let v4 = vhigh*floor(code/16)
  alter vt0 dc = $&v0
  alter vt1 dc = $&v1
  alter vt2 dc = $&v2
  alter vt3 dc = $&v3
  alter vt4 dc = $&v4
  let low_level = -16e-3
  let high_level = 16e-3
  let resolution_level = 0.1e-3
  let grid_level = 0
  source $ROOT/benches/bracket_start.ngspice
  while searching_level
    let level = nominal + probe_level
    alter vin dc = $&level
    tran 20p 8.4n
    source $ROOT/benches/capture.ngspice
    setplot const
    destroy all
    source $ROOT/benches/bracket_step.ngspice
  end
  if found_level
    if kept = 0
      let trip_kept = (low_level + high_level)/2*1e3
    else
      let trip_flip = (low_level + high_level)/2*1e3
    end
  else
    if band_level
      let band_low_mv = band_low_level*1e3
      let band_high_mv = band_high_level*1e3
      echo conversion decisions at code $&code from $&band_low_mv to $&band_high_mv mV were not resolved at the capture
    else
      echo conversion trip point at code $&code outside +-16 mV
    end
    let found = 0
  end
  let kept = kept + 1
end

* Print the figures. The search keeps code k, the last code that decides high under cal.
* The cal-high flip between codes k and k+1 places the calibration trip point at the conversion
* trip point midway between them, to within half a step. While cal is high the rounding unit on
* dn lowers the trip point by half a step, so that midpoint less half a step is the conversion
* trip point where calibration puts zero, and it reads zero when both modes agree. It equals the
* conversion trip point at code k, with a quantisation error uniform over one step.
if found
  let step = trip_flip - trip_kept
  let midway = (trip_kept + trip_flip)/2 - step/2
  echo conversion trip points, mV: $&trip_kept at code $&below, $&trip_flip at code $&above
  echo cal_conversion_code = $&below
  echo cal_conversion_step_mv = $&step
  echo cal_conversion_mv = $&midway
else
  echo no cal_conversion figures: a search failed
end
rusage totalcputime
.endc

.end
