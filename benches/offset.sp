kayo comparator offset at one tap by bisection

.param tap=8
.param lsb={(vreft-vrefb)/16}
.param nominal={vrefb+tap*lsb}
.param period=5n

* Supplies and ladder
Vdd vdd 0 {vdd}
Vreft vreft 0 {vreft}
Vrefb vrefb 0 {vrefb}
Xladder vreft vrefb tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 0 kayo_ladder

* Clock, 100 ps edges through a kit buffer, first rise 0.5 ns after the operating point
Vck cksrc 0 pulse(0 {vdd} 0.5n 100p 100p {period/2-100p} {period})
Xckbuf clk cksrc vdd 0 sg13g2_buf_4

* Input through 3 kohm, the share of the 200 ohm source that one of fifteen slices sees,
* at a DC level that the search sets
Vin vins 0 dc {nominal}
Rin vins vin 3k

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

* Slice on the chosen tap, q loaded by a kit inverter
.if (tap == 1)
Xdut vin tap1 cal trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 clk q vdd 0 kayo_slice
.elseif (tap == 8)
Xdut vin tap8 cal trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 clk q vdd 0 kayo_slice
.elseif (tap == 15)
Xdut vin tap15 cal trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 clk q vdd 0 kayo_slice
.endif
Xload qb q vdd 0 sg13g2_inv_1

.control
* Keep the search state in the const plot, which outlives every analysis
setplot const
let nominal = 0
let half = 0
let ladder1 = 0
let ladder15 = 0
let decision = 0
let capture_time = 0

* Take the nominal tap and the supply from the operating point
op
let const.nominal = v(vins)
let const.half = v(vdd)/2
let const.ladder1 = v(tap1) - v(vrefb) - (v(vreft) - v(vrefb))/16
let const.ladder15 = v(tap15) - v(vrefb) - 15*(v(vreft) - v(vrefb))/16
setplot const
destroy all
echo ladder taps 1 and 15 against nominal: $&ladder1 V, $&ladder15 V
save clk xdut.outp xdut.outn

* Bisect the trip point over +-64 mV to 0.1 mV, one short transient a step.
* Each transient starts at the level and reads the second decision at its capture, so that
* the kickback of the first one is present as in conversion.
set slice = xdut
set capture = 2
set search = dut
let low_dut = -64e-3
let high_dut = 64e-3
let resolution_dut = 0.1e-3
let grid_dut = 0
source $ROOT/benches/bracket_start.ngspice
while searching_dut
  let level = nominal + probe_dut
  alter vin dc = $&level
  tran 20p 8.4n
  source $ROOT/benches/capture.ngspice
  setplot const
  destroy all
  source $ROOT/benches/bracket_step.ngspice
end

* Print the offset only when resolved decisions of both signs bracket it
if found_dut
  let offset_mv = (low_dut + high_dut)/2*1e3
  let resolution_mv = (high_dut - low_dut)*1e3
  echo offset_mv = $&offset_mv
  echo bracket $&resolution_mv mV wide with $&unresolved_dut of $&trials_dut decisions not resolved at the capture
else
  if band_dut
    let band_low_mv = band_low_dut*1e3
    let band_high_mv = band_high_dut*1e3
    echo no offset: decisions from $&band_low_mv to $&band_high_mv mV about the tap were not resolved at the capture

  else
    echo no offset: the trip point lies outside +-64 mV of the tap
  end
end
rusage totalcputime
.endc

.end
