kayo comparator trim staircase and sampling instant, taps 1, 8 and 15

.param lsb={(vreft-vrefb)/16}
.param period=5n

* Supplies and ladder
Vdd vdd 0 {vdd}
Vreft vreft 0 {vreft}
Vrefb vrefb 0 {vrefb}
Xladder vreft vrefb tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 0 kayo_ladder

* Clock, 100 ps edges through a kit buffer, rising at period/2 of every cycle
Vck cksrc 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
Xckbuf clk cksrc vdd 0 sg13g2_buf_4

* Staircase, one step of 0.1 mV times the tap's gain per cycle, above the tap's base offset.
* The first cycle repeats the first level, because the first decision after the operating point is not read.
Vgain1 gain1 0 1
Vgain8 gain8 0 1
Vgain15 gain15 0 1
Vbase1 base1 0 0
Vbase8 base8 0 0
Vbase15 base15 0 0
Bstair stair 0 v=1e-4*max(floor(time/{period})-1, 0)

* Sampling-instant pulse, +20 mV for 2 ns with its edge 10 ps later against the clock every cycle
Vprobe probe 0 pulse(0 20m {period/2-150p} 20p 20p 2n {period+10p})
Vmode mode 0 0

* Inputs through 200 ohm, either the staircase (mode 0) or the sampling pulse (mode 1)
Bin1 vin1s 0 v={vrefb+lsb}+v(mode)*(v(probe)-10m)+(1-v(mode))*(v(base1)+v(gain1)*v(stair))
Bin8 vin8s 0 v={vrefb+8*lsb}+v(mode)*(v(probe)-10m)+(1-v(mode))*(v(base8)+v(gain8)*v(stair))
Bin15 vin15s 0 v={vrefb+15*lsb}+v(mode)*(v(probe)-10m)+(1-v(mode))*(v(base15)+v(gain15)*v(stair))
Rin1 vin1s vin1 200
Rin8 vin8s vin8 200
Rin15 vin15s vin15 200

* Trim bits and cal from DC sources
Vcal cal 0 0
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 0
Vt3 trim3 0 0
Vt4 trim4 0 0

* Slices at taps 1, 8 and 15, q loaded by a kit inverter
Xdut1 vin1 tap1 cal trim0 trim1 trim2 trim3 trim4 clk q1 vdd 0 kayo_slice
Xdut8 vin8 tap8 cal trim0 trim1 trim2 trim3 trim4 clk q8 vdd 0 kayo_slice
Xdut15 vin15 tap15 cal trim0 trim1 trim2 trim3 trim4 clk q15 vdd 0 kayo_slice
Xload1 q1b q1 vdd 0 sg13g2_inv_1
Xload8 q8b q8 vdd 0 sg13g2_inv_1
Xload15 q15b q15 vdd 0 sg13g2_inv_1

.control
save clk vdd q1 q8 q15

* Keep the search state in the const plot, where it outlives every transient
setplot const
let vhigh = 0
let runs = 0
let zeros1 = 0
let zeros8 = 0
let zeros15 = 0
let flips1 = 0
let flips8 = 0
let flips15 = 0
let instant1 = -1
let instant8 = -1
let instant15 = -1
op
let const.vhigh = v(vdd)
setplot const
let half = vhigh/2
let period = 5e-9
let levels = 14
let stoptime = (levels+3)*period

* Sampling instant at code 16: the latest vin step that still decides high
alter vmode dc = 1
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
let v4 = vhigh
alter vt4 dc = $&v4
let probes = 50
let probestop = (probes+1)*period
tran 10p $&probestop
let tclk = 0
meas tran tclk when v(clk)=$&half rise=1
let edge = tclk - period/2
let const.instant1 = -1
let i = 0
while i < probes
  let tq = (i+1)*period + 4e-9
  let qi = 0
  meas tran qi find v(q1) at=$&tq
  if qi < half & instant1 < 0
    let const.instant1 = (period/2 - 150e-12 + 10e-12 + (i - 0.5)*10e-12 - edge)*1e9
  end
  let i = i + 1
end
let const.instant8 = -1
let i = 0
while i < probes
  let tq = (i+1)*period + 4e-9
  let qi = 0
  meas tran qi find v(q8) at=$&tq
  if qi < half & instant8 < 0
    let const.instant8 = (period/2 - 150e-12 + 10e-12 + (i - 0.5)*10e-12 - edge)*1e9
  end
  let i = i + 1
end
let const.instant15 = -1
let i = 0
while i < probes
  let tq = (i+1)*period + 4e-9
  let qi = 0
  meas tran qi find v(q15) at=$&tq
  if qi < half & instant15 < 0
    let const.instant15 = (period/2 - 150e-12 + 10e-12 + (i - 0.5)*10e-12 - edge)*1e9
  end
  let i = i + 1
end


* Print the sampling instants
setplot const
if instant1 > -1 & instant8 > -1 & instant15 > -1
  echo sampling_instant_ns_tap1 = $&instant1
  echo sampling_instant_ns_tap8 = $&instant8
  echo sampling_instant_ns_tap15 = $&instant15
  let latest = instant1
  let earliest = instant1
  if instant8 > latest
    let latest = instant8
  end
  if instant15 > latest
    let latest = instant15
  end
  if instant8 < earliest
    let earliest = instant8
  end
  if instant15 < earliest
    let earliest = instant15
  end
  let spread = (latest - earliest)*1e3
  echo sampling_spread_ps = $&spread
else
  echo sampling instant not found in the probe window
end
alter vmode dc = 0

* Per tap search state
let gain1 = 30
let base1 = -0.045
let done1 = 0
let trip1 = 0
let stepmin1 = 1
let stepmax1 = 0
let low1 = 0
let high1 = 0
let centre1 = 0
let gain8 = 30
let base8 = -0.045
let done8 = 0
let trip8 = 0
let stepmin8 = 1
let stepmax8 = 0
let low8 = 0
let high8 = 0
let centre8 = 0
let gain15 = 30
let base15 = -0.045
let done15 = 0
let trip15 = 0
let stepmin15 = 1
let stepmax15 = 0
let low15 = 0
let high15 = 0
let centre15 = 0
let errors = 0
let code = 0

* Find the trip point of every code, refining each tap from 3 mV to 0.1 mV levels
while code < 32 & runs < 120
  alter vgain1 dc = $&gain1
  alter vgain8 dc = $&gain8
  alter vgain15 dc = $&gain15
  alter vbase1 dc = $&base1
  alter vbase8 dc = $&base8
  alter vbase15 dc = $&base15
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b4 = floor(code/16)
  let v0 = b0*vhigh
  let v1 = b1*vhigh
  let v2 = b2*vhigh
  let v3 = b3*vhigh
  let v4 = b4*vhigh
  alter vt0 dc = $&v0
  alter vt1 dc = $&v1
  alter vt2 dc = $&v2
  alter vt3 dc = $&v3
  alter vt4 dc = $&v4
  tran 10p $&stoptime
  let const.runs = runs + 1

  let ones = 0
  let flips = 0
  let last = 0
  let i = 0
  while i < levels
    let tq = (i+2)*period + 4e-9
    let qi = 0
    meas tran qi find v(q1) at=$&tq
    let bit = qi gt half
    let ones = ones + bit
    let flips = flips + abs(bit - last)
    let last = bit
    let i = i + 1
  end
  let const.zeros1 = levels - ones
  let const.flips1 = flips
  let ones = 0
  let flips = 0
  let last = 0
  let i = 0
  while i < levels
    let tq = (i+2)*period + 4e-9
    let qi = 0
    meas tran qi find v(q8) at=$&tq
    let bit = qi gt half
    let ones = ones + bit
    let flips = flips + abs(bit - last)
    let last = bit
    let i = i + 1
  end
  let const.zeros8 = levels - ones
  let const.flips8 = flips
  let ones = 0
  let flips = 0
  let last = 0
  let i = 0
  while i < levels
    let tq = (i+2)*period + 4e-9
    let qi = 0
    meas tran qi find v(q15) at=$&tq
    let bit = qi gt half
    let ones = ones + bit
    let flips = flips + abs(bit - last)
    let last = bit
    let i = i + 1
  end
  let const.zeros15 = levels - ones
  let const.flips15 = flips
  setplot const
  destroy all

  if done1 = 0
    let zeros = zeros1
    if flips1 > 1
      echo tap 1 code $&code: decisions not monotonic in the staircase ($&flips1 changes)
      let errors = errors + 1
      let done1 = 1
      let base1 = base1 - 2e-3
    else
      if zeros = 0
        let base1 = base1 - (levels-1)*1e-4*gain1
      else
      if zeros = levels
        let base1 = base1 + (levels-1)*1e-4*gain1
      else
        let lowlevel = base1 + (zeros-1)*1e-4*gain1
        if gain1 > 1
          let base1 = lowlevel
          if gain1 > 2
            let gain1 = 2
          else
            let gain1 = 1
          end
        else
          let point = lowlevel + 0.5e-4
          if code > 0
            let delta = point - trip1
            if delta < stepmin1
              let stepmin1 = delta
            end
            if delta > stepmax1
              let stepmax1 = delta
            end
          end
          if code = 0
            let low1 = point
          end
          if code = 16
            let centre1 = point
          end
          if code = 31
            let high1 = point
          end
          let trip1 = point
          let done1 = 1
          let base1 = lowlevel
          echo tap 1 code $&code trip $&point V against the tap
        end
      end
      end
    end
  end
  if done8 = 0
    let zeros = zeros8
    if flips8 > 1
      echo tap 8 code $&code: decisions not monotonic in the staircase ($&flips8 changes)
      let errors = errors + 1
      let done8 = 1
      let base8 = base8 - 2e-3
    else
      if zeros = 0
        let base8 = base8 - (levels-1)*1e-4*gain8
      else
      if zeros = levels
        let base8 = base8 + (levels-1)*1e-4*gain8
      else
        let lowlevel = base8 + (zeros-1)*1e-4*gain8
        if gain8 > 1
          let base8 = lowlevel
          if gain8 > 2
            let gain8 = 2
          else
            let gain8 = 1
          end
        else
          let point = lowlevel + 0.5e-4
          if code > 0
            let delta = point - trip8
            if delta < stepmin8
              let stepmin8 = delta
            end
            if delta > stepmax8
              let stepmax8 = delta
            end
          end
          if code = 0
            let low8 = point
          end
          if code = 16
            let centre8 = point
          end
          if code = 31
            let high8 = point
          end
          let trip8 = point
          let done8 = 1
          let base8 = lowlevel
          echo tap 8 code $&code trip $&point V against the tap
        end
      end
      end
    end
  end
  if done15 = 0
    let zeros = zeros15
    if flips15 > 1
      echo tap 15 code $&code: decisions not monotonic in the staircase ($&flips15 changes)
      let errors = errors + 1
      let done15 = 1
      let base15 = base15 - 2e-3
    else
      if zeros = 0
        let base15 = base15 - (levels-1)*1e-4*gain15
      else
      if zeros = levels
        let base15 = base15 + (levels-1)*1e-4*gain15
      else
        let lowlevel = base15 + (zeros-1)*1e-4*gain15
        if gain15 > 1
          let base15 = lowlevel
          if gain15 > 2
            let gain15 = 2
          else
            let gain15 = 1
          end
        else
          let point = lowlevel + 0.5e-4
          if code > 0
            let delta = point - trip15
            if delta < stepmin15
              let stepmin15 = delta
            end
            if delta > stepmax15
              let stepmax15 = delta
            end
          end
          if code = 0
            let low15 = point
          end
          if code = 16
            let centre15 = point
          end
          if code = 31
            let high15 = point
          end
          let trip15 = point
          let done15 = 1
          let base15 = lowlevel
          echo tap 15 code $&code trip $&point V against the tap
        end
      end
      end
    end
  end

  if done1 & done8 & done15
    let code = code + 1
    let done1 = 0
    let done8 = 0
    let done15 = 0
  end
end

* Print the figures only when every code was found in order
setplot const
if errors = 0 & code = 32
  let trim_step_min_mv_tap1 = stepmin1*1e3
  let trim_step_max_mv_tap1 = stepmax1*1e3
  let trim_range_below_mv_tap1 = (centre1 - low1)*1e3
  let trim_range_above_mv_tap1 = (high1 - centre1)*1e3
  let trim_centre_mv_tap1 = centre1*1e3
  echo trim_step_min_mv_tap1 = $&trim_step_min_mv_tap1
  echo trim_step_max_mv_tap1 = $&trim_step_max_mv_tap1
  echo trim_range_below_mv_tap1 = $&trim_range_below_mv_tap1
  echo trim_range_above_mv_tap1 = $&trim_range_above_mv_tap1
  echo trim_centre_mv_tap1 = $&trim_centre_mv_tap1
  let trim_step_min_mv_tap8 = stepmin8*1e3
  let trim_step_max_mv_tap8 = stepmax8*1e3
  let trim_range_below_mv_tap8 = (centre8 - low8)*1e3
  let trim_range_above_mv_tap8 = (high8 - centre8)*1e3
  let trim_centre_mv_tap8 = centre8*1e3
  echo trim_step_min_mv_tap8 = $&trim_step_min_mv_tap8
  echo trim_step_max_mv_tap8 = $&trim_step_max_mv_tap8
  echo trim_range_below_mv_tap8 = $&trim_range_below_mv_tap8
  echo trim_range_above_mv_tap8 = $&trim_range_above_mv_tap8
  echo trim_centre_mv_tap8 = $&trim_centre_mv_tap8
  let trim_step_min_mv_tap15 = stepmin15*1e3
  let trim_step_max_mv_tap15 = stepmax15*1e3
  let trim_range_below_mv_tap15 = (centre15 - low15)*1e3
  let trim_range_above_mv_tap15 = (high15 - centre15)*1e3
  let trim_centre_mv_tap15 = centre15*1e3
  echo trim_step_min_mv_tap15 = $&trim_step_min_mv_tap15
  echo trim_step_max_mv_tap15 = $&trim_step_max_mv_tap15
  echo trim_range_below_mv_tap15 = $&trim_range_below_mv_tap15
  echo trim_range_above_mv_tap15 = $&trim_range_above_mv_tap15
  echo trim_centre_mv_tap15 = $&trim_centre_mv_tap15
  let largest = trim_step_max_mv_tap1
  let smallest = trim_step_min_mv_tap1
  foreach tap tap8 tap15
    let stepmax = trim_step_max_mv_$tap
    let stepmin = trim_step_min_mv_$tap
    if stepmax > largest
      let largest = stepmax
    end
    if stepmin < smallest
      let smallest = stepmin
    end
  end
  let gain_ratio = largest/smallest
  echo trim_step_ratio = $&gain_ratio
else
  echo trim search failed: $&errors errors, stopped at code $&code
end
.endc

.end
