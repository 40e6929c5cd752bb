kayo comparator sampling instant, taps 1, 8 and 15

.param lsb={(vreft-vrefb)/16}
.param tap1={vrefb+lsb}
.param tap8={vrefb+8*lsb}
.param tap15={vrefb+15*lsb}
.param period=5n

* Supplies and ladder
Vdd vdd 0 {vdd}
Vreft vreft 0 {vreft}
Vrefb vrefb 0 {vrefb}
Xladder vreft vrefb tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 0 kayo_ladder

* Clock, 100 ps edges through a kit buffer, rising at 0.5 ns and 5.5 ns
Vck cksrc 0 pulse(0 {vdd} 0.5n 100p 100p {period/2-100p} {period})
Xckbuf clk cksrc vdd 0 sg13g2_buf_4

* Inputs through 3 kohm, the share of the 200 ohm source that one of fifteen slices sees.
* The search rewrites each pulse: a DC level, then a 20 ps step across the trip point.
Vprobe1 probe1 0 pulse({tap1} {tap1} 20n 20p 20p 10n 20n)
Vprobe8 probe8 0 pulse({tap8} {tap8} 20n 20p 20p 10n 20n)
Vprobe15 probe15 0 pulse({tap15} {tap15} 20n 20p 20p 10n 20n)
Rin1 probe1 vin1 3k
Rin8 probe8 vin8 3k
Rin15 probe15 vin15 3k

* Trim at code 16, conversion mode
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

* Slices, q loaded by a kit inverter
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
let edge = 0
let nominal1 = 0
let nominal8 = 0
let nominal15 = 0
let swing1 = 0
let swing8 = 0
let swing15 = 0

* Take the nominal taps and the supply from the operating point
op
let const.half = v(vdd)/2
let const.nominal1 = v(probe1)
let const.nominal8 = v(probe8)
let const.nominal15 = v(probe15)
setplot const
destroy all
save clk xdut1.outp xdut1.outn xdut8.outp xdut8.outn xdut15.outp xdut15.outn

* Bisect each trip point over +-64 mV to 0.25 mV at a DC level, reading the second decision
foreach tap 1 8 15
  let low$tap = -64e-3
  let high$tap = 64e-3
end
let found = 1
while high1 - low1 gt 0.25e-3
  foreach tap 1 8 15
    let level = nominal$tap + (low$tap + high$tap)/2
    alter @vprobe{$tap}[pulse] = [ $&level $&level 20n 20p 20p 10n 20n ]
  end
  tran 20p 7.9n
  let clock = 0
  meas tran clock when v(clk)=$&half rise=2
  let const.edge = clock
  foreach tap 1 8 15
    let outp = 0
    let outn = 0
    meas tran outp find v(xdut{$tap}.outp) at=7.8n
    meas tran outn find v(xdut{$tap}.outn) at=7.8n
    let const.swing$tap = outp - outn
  end
  setplot const
  destroy all
  foreach tap 1 8 15
    if swing$tap gt 0
      let high$tap = (low$tap + high$tap)/2
    else
      let low$tap = (low$tap + high$tap)/2
    end
  end
end
foreach tap 1 8 15
  if low$tap lt -63e-3 or high$tap gt 63e-3
    echo tap $tap: trip point outside +-64 mV of the tap
    let found = 0
  end
  let trip$tap = nominal$tap + (low$tap + high$tap)/2
end

* Step each input from 30 mV below its trip point to 30 mV above it, the step's middle swept
* from 2 ns before the clock edge to 1 ns after it. The earliest step must decide high and
* the latest low, or the probe saw no change in its window.
let early = edge - 2e-9
let late = edge + 1e-9
foreach tap 1 8 15
  let before$tap = early
  let after$tap = late
  let high_at_early$tap = 0
  let low_at_late$tap = 0
end
let probes = 0
while probes lt 12 & found
  foreach tap 1 8 15
    if probes = 0
      let when = early
    else
      if probes = 1
        let when = late
      else
        let when = (before$tap + after$tap)/2
      end
    end
    let start = when - 10e-12
    let below = trip$tap - 30e-3
    let above = trip$tap + 30e-3
    alter @vprobe{$tap}[pulse] = [ $&below $&above $&start 20p 20p 10n 20n ]
    let when$tap = when
  end
  tran 20p 7.9n
  foreach tap 1 8 15
    let outp = 0
    let outn = 0
    meas tran outp find v(xdut{$tap}.outp) at=7.8n
    meas tran outn find v(xdut{$tap}.outn) at=7.8n
    let const.swing$tap = outp - outn
  end
  setplot const
  destroy all
  foreach tap 1 8 15
    if probes = 0
      let high_at_early$tap = swing$tap gt 0
    end
    if probes = 1
      let low_at_late$tap = swing$tap lt 0
    end
    if probes gt 1
      if swing$tap gt 0
        let before$tap = when$tap
      else
        let after$tap = when$tap
      end
    end
  end
  let probes = probes + 1
end

* Print the instants only when every tap flipped inside the window
let flipped = found
foreach tap 1 8 15
  if high_at_early$tap & low_at_late$tap
    echo tap $tap: decision changes between 2 ns before and 1 ns after the clock edge
  else
    echo tap $tap: no decision change seen inside the probe window
    let flipped = 0
  end
end
if flipped
  let latest = -1
  let earliest = 1
  foreach tap 1 8 15
    let instant = ((before$tap + after$tap)/2 - edge)*1e9
    echo sampling_instant_ns_tap$tap = $&instant
    if instant gt latest
      let latest = instant
    end
    if instant lt earliest
      let earliest = instant
    end
  end
  let sampling_spread_ps = (latest - earliest)*1e3
  let resolution_ps = (after1 - before1)*1e12
  echo sampling_spread_ps = $&sampling_spread_ps
  echo probe resolution $&resolution_ps ps
else
  echo no sampling instant: the probe failed
end
rusage totalcputime
.endc

.end
