* kayo clock tree testbench

* Supply, the tree on its own source for its power
Vtree vtree 0 {vdd}
.csparam supply={vdd}

* 200 MHz clock with 100 ps edges through 50 ohm, 2.5 ns high at the 50 % points
Vclk source 0 pulse(0 {vdd} 0.5n 100p 100p 2.4n 5n)
Rsource source clk 50

* Tree and the slices' clock inputs
* Each slice clock input is taken as 30 fF: 19.9 fF of wiring on the extracted slice and about
* 9 fF of gates (layout page)
Xtree clk ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ck11 ck12 ck13 ck14 ck15 vtree 0 kayo_clktree
XL1 ck1 0 cparasitic C=30f
XL2 ck2 0 cparasitic C=30f
XL3 ck3 0 cparasitic C=30f
XL4 ck4 0 cparasitic C=30f
XL5 ck5 0 cparasitic C=30f
XL6 ck6 0 cparasitic C=30f
XL7 ck7 0 cparasitic C=30f
XL8 ck8 0 cparasitic C=30f
XL9 ck9 0 cparasitic C=30f
XL10 ck10 0 cparasitic C=30f
XL11 ck11 0 cparasitic C=30f
XL12 ck12 0 cparasitic C=30f
XL13 ck13 0 cparasitic C=30f
XL14 ck14 0 cparasitic C=30f
XL15 ck15 0 cparasitic C=30f

.control
save clk ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ck11 ck12 ck13 ck14 ck15 vtree#branch
tran 1p 16n 0 2p
let half = supply / 2

* time the third period's edges at the source and at every slice clock
meas tran source_rise when v(clk)=$&half rise=3
meas tran source_fall when v(clk)=$&half fall=3
let rises = vector(15) * 0 - 1
let falls = vector(15) * 0 - 1
let k = 1
while k le 15
  meas tran up$&k when v(ck$&k)=$&half rise=3
  meas tran down$&k when v(ck$&k)=$&half fall=3
  let rises[k - 1] = up$&k
  let falls[k - 1] = down$&k
  let k = k + 1
end

* time the 20 to 80 % edges at the far end of the spine
let low = supply * 0.2
let high = supply * 0.8
meas tran edge_up trig v(ck1) val=$&low rise=3 targ v(ck1) val=$&high rise=3
meas tran edge_down trig v(ck1) val=$&high fall=3 targ v(ck1) val=$&low fall=3

* average supply power over two whole periods
meas tran tree_current avg i(vtree) from=5n to=15n

* report only what every measure found
let source_high = -1
let source_high = source_fall - source_rise
let tree_power = -1
let tree_power = -tree_current * supply
let edge_rise = -1
let edge_rise = edge_up
let edge_fall = -1
let edge_fall = edge_down
if (vecmin(rises) gt 0) and (vecmin(falls) gt 0) and (source_high gt 0) and (tree_power gt 0) and (edge_rise gt 0) and (edge_fall gt 0)
  let skew = vecmax(rises) - vecmin(rises)
  if vecmax(falls) - vecmin(falls) gt skew
    let skew = vecmax(falls) - vecmin(falls)
  end
  let highs = falls - rises
  let duty = abs(vecmax(highs) - source_high)
  if abs(vecmin(highs) - source_high) gt duty
    let duty = abs(vecmin(highs) - source_high)
  end
  let skew_ps = skew * 1e12
  let duty_error_ps = duty * 1e12
  let delay_ps = (vecmax(rises) - source_rise) * 1e12
  let power_uw = tree_power * 1e6
  let edge_ps = edge_rise * 1e12
  if edge_fall gt edge_rise
    let edge_ps = edge_fall * 1e12
  end
  echo skew_ps = $&skew_ps
  echo duty_error_ps = $&duty_error_ps
  echo delay_ps = $&delay_ps
  echo power_uw = $&power_uw
  echo edge_ps = $&edge_ps
else
  echo a clock edge or the supply current was not found so no figures
end
.endc

.end
