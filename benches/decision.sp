kayo comparator decision delay at 12.5 mV overdrive, taps 1 and 15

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

* Inputs through 200 ohm, alternating above and below the tap every cycle
Vin1 vin1s 0 pwl(0 {tap1+od} {1*period} {tap1+od} {1*period+0.2n} {tap1-od} {2*period} {tap1-od} {2*period+0.2n} {tap1+od}
+ {3*period} {tap1+od} {3*period+0.2n} {tap1-od})
Rin1 vin1s vin1 200
Vin15 vin15s 0 pwl(0 {tap15+od} {1*period} {tap15+od} {1*period+0.2n} {tap15-od} {2*period} {tap15-od} {2*period+0.2n} {tap15+od}
+ {3*period} {tap15+od} {3*period+0.2n} {tap15-od})
Rin15 vin15s vin15 200

* Trim at the centre code, conversion mode
Vcal cal 0 0
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 0
Vt3 trim3 0 0
Vt4 trim4 0 {vdd}

* Slices at the lowest and highest taps, q loaded by a kit inverter
Xdut1 vin1 tap1 cal trim0 trim1 trim2 trim3 trim4 clk q1 vdd 0 kayo_slice
Xdut15 vin15 tap15 cal trim0 trim1 trim2 trim3 trim4 clk q15 vdd 0 kayo_slice
Xload1 q1b q1 vdd 0 sg13g2_inv_1
Xload15 q15b q15 vdd 0 sg13g2_inv_1

.control
save clk vdd q1 q15 xdut1.outp xdut1.outn xdut15.outp xdut15.outn
tran 2p 23n

let half = mean(v(vdd))/2
let worst = 0
let failures = 0

* Tap 1, cycle 3
let tclk = -1
let tdec = -1
let wrong = 9
let qlate = -1
meas tran tclk when v(clk)=$&half rise=3
let tend = tclk + 2.4e-9
let tq = tclk + 4.8e-9
meas tran tdec when v(xdut1.outp)=$&half rise=1 td=$&tclk
meas tran wrong max v(xdut1.outn) from=$&tclk to=$&tend
meas tran qlate find v(q1) at=$&tq
let delay = tdec - tclk
if tclk > 0 & delay > 1e-11 & delay < 2.4e-9 & wrong < half & qlate > half
  echo tap 1 cycle 3: $&delay s
  let worst = max(worst, delay)
else
  echo decision error at tap 1 cycle 3
  let failures = failures + 1
end

* Tap 1, cycle 4
let tclk = -1
let tdec = -1
let wrong = 9
let qlate = 9
meas tran tclk when v(clk)=$&half rise=4
let tend = tclk + 2.4e-9
let tq = tclk + 4.8e-9
meas tran tdec when v(xdut1.outn)=$&half rise=1 td=$&tclk
meas tran wrong max v(xdut1.outp) from=$&tclk to=$&tend
meas tran qlate find v(q1) at=$&tq
let delay = tdec - tclk
if tclk > 0 & delay > 1e-11 & delay < 2.4e-9 & wrong < half & qlate < half
  echo tap 1 cycle 4: $&delay s
  let worst = max(worst, delay)
else
  echo decision error at tap 1 cycle 4
  let failures = failures + 1
end

* Tap 15, cycle 3
let tclk = -1
let tdec = -1
let wrong = 9
let qlate = -1
meas tran tclk when v(clk)=$&half rise=3
let tend = tclk + 2.4e-9
let tq = tclk + 4.8e-9
meas tran tdec when v(xdut15.outp)=$&half rise=1 td=$&tclk
meas tran wrong max v(xdut15.outn) from=$&tclk to=$&tend
meas tran qlate find v(q15) at=$&tq
let delay = tdec - tclk
if tclk > 0 & delay > 1e-11 & delay < 2.4e-9 & wrong < half & qlate > half
  echo tap 15 cycle 3: $&delay s
  let worst = max(worst, delay)
else
  echo decision error at tap 15 cycle 3
  let failures = failures + 1
end

* Tap 15, cycle 4
let tclk = -1
let tdec = -1
let wrong = 9
let qlate = 9
meas tran tclk when v(clk)=$&half rise=4
let tend = tclk + 2.4e-9
let tq = tclk + 4.8e-9
meas tran tdec when v(xdut15.outn)=$&half rise=1 td=$&tclk
meas tran wrong max v(xdut15.outp) from=$&tclk to=$&tend
meas tran qlate find v(q15) at=$&tq
let delay = tdec - tclk
if tclk > 0 & delay > 1e-11 & delay < 2.4e-9 & wrong < half & qlate < half
  echo tap 15 cycle 4: $&delay s
  let worst = max(worst, delay)
else
  echo decision error at tap 15 cycle 4
  let failures = failures + 1
end

* Print the figure only when every decision was right and measured
if failures = 0
  let delay_ns = worst*1e9
  echo delay_ns = $&delay_ns
end
.endc

.end
