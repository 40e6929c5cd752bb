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
let decision = 0
let capture_time = 0
foreach tap 1 8 15
  let decision_$tap = 0
end

* Take the nominal taps and the supply from the operating point
op
let const.half = v(vdd)/2
let const.nominal1 = v(probe1)
let const.nominal8 = v(probe8)
let const.nominal15 = v(probe15)
setplot const
destroy all
save clk xdut1.outp xdut1.outn xdut8.outp xdut8.outn xdut15.outp xdut15.outn
set capture = 2

* Bisect each trip point over +-64 mV to 2 mV at a DC level, reading the second decision at its
* capture. The trip point only centres the 60 mV step below, and at tap 1, typical, levels
* within about 0.6 mV of it leave the latch unresolved at the capture.
foreach tap 1 8 15
  set search = trip$tap
  let low_trip$tap = -64e-3
  let high_trip$tap = 64e-3
  let resolution_trip$tap = 2e-3
  let grid_trip$tap = 0
  source $ROOT/benches/bracket_start.ngspice
end
while searching_trip1 | searching_trip8 | searching_trip15
  foreach tap 1 8 15
    let level = nominal$tap + probe_trip$tap
    alter @vprobe{$tap}[pulse] = [ $&level $&level 20n 20p 20p 10n 20n ]
  end
  tran 20p 8.4n
  let clock = 0
  meas tran clock when v(clk)=$&half rise=2
  let const.edge = clock
  foreach tap 1 8 15
    set slice = xdut$tap
    source $ROOT/benches/capture.ngspice
    let const.decision_$tap = const.decision
  end
  setplot const
  destroy all
  foreach tap 1 8 15
    if searching_trip$tap
      set search = trip$tap
      let decision = decision_$tap
      source $ROOT/benches/bracket_step.ngspice
    end
  end
end
foreach tap 1 8 15
  if found_trip$tap = 0
    if band_trip$tap
      let band_low_mv = band_low_trip$tap*1e3
      let band_high_mv = band_high_trip$tap*1e3
      echo tap $tap: decisions from $&band_low_mv to $&band_high_mv mV about the tap were not resolved at the capture
    else
      echo tap $tap: trip point outside +-64 mV of the tap
    end
  end
  let trip$tap = nominal$tap + (low_trip$tap + high_trip$tap)/2
end

* Step each input from 30 mV below its trip point to 30 mV above it, the step's middle swept
* from 2 ns before the clock edge to 1 ns after it, and bisect the instant to 20 ps.
* An early step decides high, so the search takes the decision's sign the other way round.
foreach tap 1 8 15
  set search = instant$tap
  let low_instant$tap = edge - 2e-9
  let high_instant$tap = edge + 1e-9
  let resolution_instant$tap = 20e-12
  let grid_instant$tap = 0
  source $ROOT/benches/bracket_start.ngspice
  if found_trip$tap = 0
    let searching_instant$tap = 0
  end
end
while searching_instant1 | searching_instant8 | searching_instant15
  foreach tap 1 8 15
    let start = probe_instant$tap - 10e-12
    let below = trip$tap - 30e-3
    let above = trip$tap + 30e-3
    alter @vprobe{$tap}[pulse] = [ $&below $&above $&start 20p 20p 10n 20n ]
  end
  tran 20p 8.4n
  foreach tap 1 8 15
    set slice = xdut$tap
    source $ROOT/benches/capture.ngspice
    let const.decision_$tap = -const.decision
  end
  setplot const
  destroy all
  foreach tap 1 8 15
    if searching_instant$tap
      set search = instant$tap
      let decision = decision_$tap
      source $ROOT/benches/bracket_step.ngspice
    end
  end
end

* Print each tap's instant when resolved decisions bracket it, and the spread only when every
* tap's does
let flipped = 1
let latest = -1
let earliest = 1
let widest = 0
foreach tap 1 8 15
  if found_instant$tap
    let instant = ((low_instant$tap + high_instant$tap)/2 - edge)*1e9
    echo sampling_instant_ns_tap$tap = $&instant
    let latest = max(latest, instant)
    let earliest = min(earliest, instant)
    let widest = max(widest, high_instant$tap - low_instant$tap)
  else
    if found_trip$tap = 0
      echo tap $tap: no instant without a trip point
    end
    if found_trip$tap & band_instant$tap
      let band_low_ns = (band_low_instant$tap - edge)*1e9
      let band_high_ns = (band_high_instant$tap - edge)*1e9
      echo tap $tap: steps from $&band_low_ns to $&band_high_ns ns about the clock edge left the latch unresolved at the capture
    end
    if found_trip$tap & (band_instant$tap = 0)
      echo tap $tap: no decision change seen inside the probe window
    end
    let flipped = 0
  end
end
if flipped
  let sampling_spread_ps = (latest - earliest)*1e3
  let resolution_ps = widest*1e12
  echo sampling_spread_ps = $&sampling_spread_ps
  echo probe resolution $&resolution_ps ps
else
  echo no sampling spread: the probe failed at a tap
end
rusage totalcputime
.endc

.end
