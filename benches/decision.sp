kayo comparator decision delay at 12.5 mV overdrive about the trip point, taps 1 and 15

.param lsb={(vreft-vrefb)/16}
.param od=12.5m
.param tap1={vrefb+lsb}
.param tap15={vrefb+15*lsb}
.param period=5n

* Supplies and ladder
Vdd vdd 0 {vdd}
Vreft vreft 0 {vreft}
Vrefb vrefb 0 {vrefb}
Xladder vreft vrefb tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 0 kayo_ladder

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
let swing1 = 0
let swing15 = 0

* Take the nominal taps and the supply from the operating point
op
let const.half = v(vdd)/2
let const.nominal1 = v(trip1)
let const.nominal15 = v(trip15)
setplot const
destroy all

* Bisect both trip points over +-64 mV to 0.25 mV, a short transient at a DC level a step.
* The second decision is read, because the kickback of the first moves the trip point by
* up to 2 mV.
save xdut1.outp xdut1.outn xdut15.outp xdut15.outn
let low1 = -64e-3
let high1 = 64e-3
let low15 = -64e-3
let high15 = 64e-3
let seen_high1 = 0
let seen_low1 = 0
let seen_high15 = 0
let seen_low15 = 0
while high1 - low1 gt 0.25e-3
  let middle1 = (low1 + high1)/2
  let middle15 = (low15 + high15)/2
  let level1 = nominal1 + middle1
  let level15 = nominal15 + middle15
  alter vtrip1 dc = $&level1
  alter vtrip15 dc = $&level15
  tran 20p 9.9n
  let outp1 = 0
  let outn1 = 0
  let outp15 = 0
  let outn15 = 0
  meas tran outp1 find v(xdut1.outp) at=9.8n
  meas tran outn1 find v(xdut1.outn) at=9.8n
  meas tran outp15 find v(xdut15.outp) at=9.8n
  meas tran outn15 find v(xdut15.outn) at=9.8n
  let const.swing1 = outp1 - outn1
  let const.swing15 = outp15 - outn15
  setplot const
  destroy all
  if swing1 gt 0
    let high1 = middle1
    let seen_high1 = 1
  else
    let low1 = middle1
    let seen_low1 = 1
  end
  if swing15 gt 0
    let high15 = middle15
    let seen_high15 = 1
  else
    let low15 = middle15
    let seen_low15 = 1
  end
end
let failures = 0
if seen_high1 & seen_low1 & seen_high15 & seen_low15
  let trip1_mv = (low1 + high1)/2*1e3
  let trip15_mv = (low15 + high15)/2*1e3
  echo trip points against the nominal taps: tap 1 $&trip1_mv mV, tap 15 $&trip15_mv mV
  let level1 = nominal1 + (low1 + high1)/2
  let level15 = nominal15 + (low15 + high15)/2
  alter vtrip1 dc = $&level1
  alter vtrip15 dc = $&level15
else
  echo trip point search failed: a trip point lies outside +-64 mV of its tap
  let failures = 1
end

* Apply the pattern about the trip points
alter vdrive dc = 1
save clk q1 q15 xdut1.outp xdut1.outn xdut15.outp xdut15.outn
tran 2p 23n
let worst = 0

* Judge cycle 3 (above the trip point, outp rises) and cycle 4 (below it, outn rises) at each tap
foreach tap 1 15
  foreach cycle 3 4
    if $cycle = 3
      set rising = outp
      set other = outn
    else
      set rising = outn
      set other = outp
    end
    let tclk = -1
    let tdec = -1
    let wrong = 9
    let qlate = -1
    meas tran tclk when v(clk)=$&half rise=$cycle
    let tend = tclk + 2.4e-9
    let tq = tclk + 4.8e-9
    meas tran tdec when v(xdut{$tap}.$rising)=$&half rise=1 td=$&tclk
    meas tran wrong max v(xdut{$tap}.$other) from=$&tclk to=$&tend
    meas tran qlate find v(q$tap) at=$&tq
    let delay = tdec - tclk
    if $cycle = 3
      let qright = qlate gt half
    else
      let qright = qlate lt half
    end
    if tclk gt 0 & delay gt 1e-11 & delay lt 2.4e-9 & wrong lt half & qright
      echo tap $tap cycle $cycle: $&delay s
      let worst = max(worst, delay)
    else
      echo decision wrong or missing at tap $tap cycle $cycle
      let failures = failures + 1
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

.end
