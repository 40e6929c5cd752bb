kayo comparator trip point at every trim code, taps 1, 8 and 15

.param lsb={(vreft-vrefb)/16}
.param period=5n

* Supplies and ladder
Vdd vdd 0 {vdd}
Vreft vreft 0 {vreft}
Vrefb vrefb 0 {vrefb}
Xladder vreft vrefb tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 0 kayo_ladder

* Clock, 100 ps edges through a kit buffer, rising at 0.5 ns and 5.5 ns
Vck cksrc 0 pulse(0 {vdd} 0.5n 100p 100p {period/2-100p} {period})
Xckbuf clk cksrc vdd 0 sg13g2_buf_4

* Inputs through 200 ohm, DC levels that the search sets
Vin1 vin1s 0 dc {vrefb+lsb}
Vin8 vin8s 0 dc {vrefb+8*lsb}
Vin15 vin15s 0 dc {vrefb+15*lsb}
Rin1 vin1s vin1 200
Rin8 vin8s vin8 200
Rin15 vin15s vin15 200

* Trim bits from DC sources, conversion mode
Vcal cal 0 0
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 0
Vt3 trim3 0 0
Vt4 trim4 0 0

* Complementary trim lines, following the trim sources
Etrimb0 trimb0 0 vdd trim0 1
Etrimb1 trimb1 0 vdd trim1 1
Etrimb2 trimb2 0 vdd trim2 1
Etrimb3 trimb3 0 vdd trim3 1
Etrimb4 trimb4 0 vdd trim4 1

* Slices at taps 1, 8 and 15, q loaded by a kit inverter
Xdut1 vin1 tap1 cal trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 clk q1 vdd 0 kayo_slice
Xdut8 vin8 tap8 cal trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 clk q8 vdd 0 kayo_slice
Xdut15 vin15 tap15 cal trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 clk q15 vdd 0 kayo_slice
Xload1 qb1 q1 vdd 0 sg13g2_inv_1
Xload8 qb8 q8 vdd 0 sg13g2_inv_1
Xload15 qb15 q15 vdd 0 sg13g2_inv_1

.control
* Keep the search state in the const plot, which outlives every analysis
setplot const
let half = 0
let vhigh = 0
let decision = 0
let capture_time = 0
foreach tap 1 8 15
  let nominal$tap = 0
  let decision_$tap = 0
end

* Take the nominal taps and the supply from the operating point
op
let const.half = v(vdd)/2
let const.vhigh = v(vdd)
let const.nominal1 = v(vin1s)
let const.nominal8 = v(vin8s)
let const.nominal15 = v(vin15s)
setplot const
destroy all
save clk xdut1.outp xdut1.outn xdut8.outp xdut8.outn xdut15.outp xdut15.outn
set capture = 2

* Per tap results
foreach tap 1 8 15
  let previous$tap = 0
  let step$tap = 0
  let step_low$tap = 1
  let step_high$tap = -1
  let first$tap = 0
  let middle$tap = 0
  let last$tap = 0
  let failed$tap = 0
end
let resolution = 0.1001e-3
let transients = 0
let code = 0
let failed = 0

* Bisect each code's trip point to 0.1 mV, a short transient at a DC level a step, reading the
* second decision at its capture. Code 0 is searched over +-128 mV, code 1 from 3.2 mV below
* code 0 to 9.6 mV above it, and each later code over +-0.8 mV about the step of the code
* before. A window that the trip point misses is moved by its width and searched again. A tap
* whose decisions are not resolved at the capture over a band as wide as the resolution is
* searched no further.
while code lt 32 & transients lt 600 & (failed1 & failed8 & failed15) eq 0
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
  let shift = 0
  if code = 0
    let width = 256e-3
  else
    if code = 1
      let width = 12.8e-3
      let shift = 3.2e-3
    else
      let width = 1.6e-3
    end
  end
  foreach tap 1 8 15
    set search = $tap
    let guess = previous$tap + step$tap + shift
    let low_$tap = guess - width/2
    let high_$tap = guess + width/2
    let resolution_$tap = resolution
    let grid_$tap = 0
    source $ROOT/benches/bracket_start.ngspice
    if failed$tap
      let searching_$tap = 0
    end
  end
  while (searching_1 | searching_8 | searching_15) & transients lt 600
    foreach tap 1 8 15
      let level = nominal$tap + probe_$tap
      alter vin$tap dc = $&level
    end
    tran 20p 8.4n
    foreach tap 1 8 15
      set slice = xdut$tap
      source $ROOT/benches/capture.ngspice
      let const.decision_$tap = const.decision
    end
    setplot const
    destroy all
    let transients = transients + 1
    foreach tap 1 8 15
      if searching_$tap
        set search = $tap
        let decision = decision_$tap
        source $ROOT/benches/bracket_step.ngspice

        * Move a missed window by its width and search it again
        if (searching_$tap = 0) & (found_$tap = 0)
          if band_$tap | (trials_$tap ge 64)
            let band_low_mv = band_low_$tap*1e3
            let band_high_mv = band_high_$tap*1e3
            echo tap $tap code $&code: decisions from $&band_low_mv to $&band_high_mv mV were not resolved at the capture
            let failed$tap = 1
          else
            if seen_low_$tap = 0
              let high_$tap = low_$tap + resolution
              let low_$tap = low_$tap - width
            else
              let low_$tap = high_$tap - resolution
              let high_$tap = high_$tap + width
            end
            source $ROOT/benches/bracket_start.ngspice
          end
        end
      end
    end
  end

  * Record the trip points and the steps
  foreach tap 1 8 15
    if searching_$tap
      let failed$tap = 1
    end
  end
  foreach tap 1 8 15
    if failed$tap = 0
      let trip = (low_$tap + high_$tap)/2
      if code gt 0
        let step$tap = trip - previous$tap
        if step$tap lt step_low$tap
          let step_low$tap = step$tap
        end
        if step$tap gt step_high$tap
          let step_high$tap = step$tap
        end
      end
      if code = 0
        let first$tap = trip
      end
      if code = 16
        let middle$tap = trip
      end
      if code = 31
        let last$tap = trip
      end
      let previous$tap = trip
      let trip_mv = trip*1e3
      echo tap $tap code $&code: trip point $&trip_mv mV against the tap
    end
  end
  let code = code + 1
end

* Print a tap's figures only when every one of its codes was found, and the figures over all
* taps only when every tap's were. Steps are taken in the direction from code 0 to code 31,
* and the trim is monotonic when every step in that direction is positive.
let smallest = 1e9
let largest = -1e9
let range_low = 1e9
let range_high = 1e9
let monotonic = 1
let complete = code eq 32
foreach tap 1 8 15
  if (code = 32) & (failed$tap = 0)
    if last$tap gt first$tap
      let step_min = step_low$tap*1e3
      let step_max = step_high$tap*1e3
    else
      let step_min = -step_high$tap*1e3
      let step_max = -step_low$tap*1e3
    end
    let below = abs(middle$tap - first$tap)*1e3
    let above = abs(last$tap - middle$tap)*1e3
    let rising = step_min gt 0
    echo trim_step_min_mv_tap$tap = $&step_min
    echo trim_step_max_mv_tap$tap = $&step_max
    echo trim_range_low_mv_tap$tap = $&below
    echo trim_range_high_mv_tap$tap = $&above
    echo trim_monotonic_tap$tap = $&rising
    let smallest = min(smallest, step_min)
    let largest = max(largest, step_max)
    let range_low = min(range_low, below)
    let range_high = min(range_high, above)
    let monotonic = monotonic & rising
  else
    echo tap $tap: trim search failed
    let complete = 0
  end
end
if complete
  echo trim_step_min_mv = $&smallest
  echo trim_step_max_mv = $&largest
  echo trim_range_low_mv = $&range_low
  echo trim_range_high_mv = $&range_high
  echo trim_monotonic = $&monotonic
  if monotonic
    let ratio = largest/smallest
    echo trim_step_ratio = $&ratio
  else
    echo no step ratio: the trim is not monotonic
  end
else
  echo no trim figures over all taps: stopped at code $&code after $&transients transients
end
echo $&transients transients
rusage totalcputime
.endc

.end
