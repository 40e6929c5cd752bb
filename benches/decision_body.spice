* kayo comparator decision delay, stimulus and measurement

.param lsb={(vreft-vrefb)/16}
.param od=12.5m
.param tap1={vrefb+lsb}
.param tap15={vrefb+15*lsb}
.param period=5n

* Supplies
Vdd vdd 0 {vdd}
Vreft vreft 0 {vreft}
Vrefb vrefb 0 {vrefb}

* Clock, 100 ps edges through a kit buffer
Vck cksrc 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
Xckbuf clk cksrc vdd 0 sg13g2_buf_4

* Inputs through 3 kohm, the share of the 200 ohm source that one of fifteen slices sees.
* The search holds each input at a DC level (drive at 0), then
* the pattern alternates 12.5 mV above and below the trip point every cycle.
Vtrip1 trip1 0 dc {tap1}
Vtrip15 trip15 0 dc {tap15}
Vdrive drive 0 dc 0
Vpattern pattern 0 pwl(0 {od} {1*period} {od} {1*period+0.2n} {-od} {2*period} {-od} {2*period+0.2n} {od}
+ {3*period} {od} {3*period+0.2n} {-od})
Bin1 vin1s 0 v=v(trip1)+v(drive)*v(pattern)
Rin1 vin1s vin1 3k
Bin15 vin15s 0 v=v(trip15)+v(drive)*v(pattern)
Rin15 vin15s vin15 3k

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

* Slices at the lowest and highest taps, q loaded by a kit inverter
Xdut1 vin1 tap1 cal trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 clk q1 vdd 0 kayo_slice
Xdut15 vin15 tap15 cal trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 clk q15 vdd 0 kayo_slice
Xload1 q1b q1 vdd 0 sg13g2_inv_1
Xload15 q15b q15 vdd 0 sg13g2_inv_1

.control
* Keep the search state in the const plot, which outlives every analysis
setplot const
let half = 0
let nominal1 = 0
let nominal15 = 0
let decision = 0
let capture_time = 0
let decision_1 = 0
let decision_15 = 0

* Take the nominal taps and the supply from the operating point
op
let const.half = v(vdd)/2
let const.nominal1 = v(trip1)
let const.nominal15 = v(trip15)
setplot const
destroy all

* Bisect both trip points over +-64 mV to 1 mV, a short transient at a DC level a step.
* The second decision is read at its capture, because the kickback of the first moves the
* trip point by up to 2 mV.
save clk xdut1.outp xdut1.outn xdut15.outp xdut15.outn
foreach tap 1 15
  set search = $tap
  let low_$tap = -64e-3
  let high_$tap = 64e-3
  let resolution_$tap = 1e-3
  let grid_$tap = 0
  source $ROOT/benches/bracket_start.ngspice
end
while searching_1 | searching_15
  foreach tap 1 15
    let level = nominal$tap + probe_$tap
    alter vtrip$tap dc = $&level
  end
  tran 20p 10.4n
  foreach tap 1 15
    set slice = xdut$tap
    set capture = 2
    source $ROOT/benches/capture.ngspice
    let const.decision_$tap = const.decision
  end
  setplot const
  destroy all
  foreach tap 1 15
    if searching_$tap
      set search = $tap
      let decision = decision_$tap
      source $ROOT/benches/bracket_step.ngspice
    end
  end
end
let failures = 0
if found_1 & found_15
  let trip1_mv = (low_1 + high_1)/2*1e3
  let trip15_mv = (low_15 + high_15)/2*1e3
  echo trip points against the nominal taps: tap 1 $&trip1_mv mV, tap 15 $&trip15_mv mV
  let level1 = nominal1 + (low_1 + high_1)/2
  let level15 = nominal15 + (low_15 + high_15)/2
  alter vtrip1 dc = $&level1
  alter vtrip15 dc = $&level15
  let widest = max(high_1 - low_1, high_15 - low_15)
else
  foreach tap 1 15
    if found_$tap = 0
      if band_$tap
        let band_low_mv = band_low_$tap*1e3
        let band_high_mv = band_high_$tap*1e3
        echo trip point search failed at tap $tap: decisions from $&band_low_mv to $&band_high_mv mV were not resolved at the capture
      else
        echo trip point search failed at tap $tap: the trip point lies outside +-64 mV of its tap
      end
    end
  end
  let failures = 1
end

* Apply the pattern about the trip points, and skip it when a search failed. The pattern is
* shrunk by half the wider bracket, so that neither polarity has more than 12.5 mV of overdrive
* wherever the trip point lies in its bracket.
if failures = 0
  let scale = 1 - widest/(2*12.5e-3)
  alter vdrive dc = $&scale
  save clk q1 q15 xdut1.outp xdut1.outn xdut15.outp xdut15.outn
  tran 2p 23n
  let worst = 0

  * Judge cycle 3 (above the trip point, outp rises) and cycle 4 (below it, outn rises) at each
  * tap. A decision counts when its output crosses half the supply before the capture, the
  * latch is resolved the right way at the capture, and q follows.
  foreach tap 1 15
    foreach cycle 3 4
      if $cycle = 3
        set rising = outp
        set other = outn
        let expected = 1
      else
        set rising = outn
        set other = outp
        let expected = -1
      end
      set slice = xdut$tap
      set capture = $cycle
      source $ROOT/benches/capture.ngspice
      let tclk = -1
      let tdec = -1
      let wrong = 9
      let qlate = -1
      meas tran tclk when v(clk)=$&half rise=$cycle
      let tq = tclk + 4.8e-9
      meas tran tdec when v(xdut{$tap}.$rising)=$&half rise=1 td=$&tclk
      meas tran wrong max v(xdut{$tap}.$other) from=$&tclk to=$&capture_time
      meas tran qlate find v(q$tap) at=$&tq
      let delay = tdec - tclk
      if $cycle = 3
        let qright = qlate gt half
      else
        let qright = qlate lt half
      end
      if tclk gt 0 & delay gt 1e-11 & tdec lt capture_time & decision eq expected & wrong lt half & qright
        echo tap $tap cycle $cycle: $&delay s
        let worst = max(worst, delay)
      else
        echo decision at tap $tap cycle $cycle is wrong or missing or not resolved at the capture
        let failures = failures + 1
      end
    end
  end
end

* Print the figure only when both trip points were found and every decision was right
if failures = 0
  let delay_ns = worst*1e9
  echo delay_ns = $&delay_ns
end
rusage totalcputime
.endc
