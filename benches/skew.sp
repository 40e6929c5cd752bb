kayo sampling-edge skew, fifteen slices on the clock tree

.param lsb={(vreft-vrefb)/16}

* Supplies and ladder
Vdd vdd 0 {vdd}
Vtree vtree 0 {vdd}
Vreft vreft 0 {vreft}
Vrefb vrefb 0 {vrefb}
.csparam supply={vdd}
Xladder vreft vrefb tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 0 kayo_ladder

* Clock as in the tree testbench, 50 ohm source
Vclk source 0 pulse(0 {vdd} 0.5n 100p 100p 2.4n 5n)
Rsource source clk 50
Xtree clk ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ck11 ck12 ck13 ck14 ck15 vtree 0 kayo_clktree

* Sense slice 8's clock pin current
Vpin8 ck8 clk8 0

* Hold every input half an LSB above its tap
Vin1 drive1 0 {vrefb+1.5*lsb}
Rin1 drive1 vin1 3k
Vin2 drive2 0 {vrefb+2.5*lsb}
Rin2 drive2 vin2 3k
Vin3 drive3 0 {vrefb+3.5*lsb}
Rin3 drive3 vin3 3k
Vin4 drive4 0 {vrefb+4.5*lsb}
Rin4 drive4 vin4 3k
Vin5 drive5 0 {vrefb+5.5*lsb}
Rin5 drive5 vin5 3k
Vin6 drive6 0 {vrefb+6.5*lsb}
Rin6 drive6 vin6 3k
Vin7 drive7 0 {vrefb+7.5*lsb}
Rin7 drive7 vin7 3k
Vin8 drive8 0 {vrefb+8.5*lsb}
Rin8 drive8 vin8 3k
Vin9 drive9 0 {vrefb+9.5*lsb}
Rin9 drive9 vin9 3k
Vin10 drive10 0 {vrefb+10.5*lsb}
Rin10 drive10 vin10 3k
Vin11 drive11 0 {vrefb+11.5*lsb}
Rin11 drive11 vin11 3k
Vin12 drive12 0 {vrefb+12.5*lsb}
Rin12 drive12 vin12 3k
Vin13 drive13 0 {vrefb+13.5*lsb}
Rin13 drive13 vin13 3k
Vin14 drive14 0 {vrefb+14.5*lsb}
Rin14 drive14 vin14 3k
Vin15 drive15 0 {vrefb+15.5*lsb}
Rin15 drive15 vin15 3k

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
Xs1 vin1 tap1 cal trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 ck1 q1 vdd 0 kayo_slice
Xs2 vin2 tap2 cal trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 ck2 q2 vdd 0 kayo_slice
Xs3 vin3 tap3 cal trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 ck3 q3 vdd 0 kayo_slice
Xs4 vin4 tap4 cal trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 ck4 q4 vdd 0 kayo_slice
Xs5 vin5 tap5 cal trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 ck5 q5 vdd 0 kayo_slice
Xs6 vin6 tap6 cal trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 ck6 q6 vdd 0 kayo_slice
Xs7 vin7 tap7 cal trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 ck7 q7 vdd 0 kayo_slice
Xs8 vin8 tap8 cal trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 clk8 q8 vdd 0 kayo_slice
Xs9 vin9 tap9 cal trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 ck9 q9 vdd 0 kayo_slice
Xs10 vin10 tap10 cal trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 ck10 q10 vdd 0 kayo_slice
Xs11 vin11 tap11 cal trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 ck11 q11 vdd 0 kayo_slice
Xs12 vin12 tap12 cal trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 ck12 q12 vdd 0 kayo_slice
Xs13 vin13 tap13 cal trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 ck13 q13 vdd 0 kayo_slice
Xs14 vin14 tap14 cal trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 ck14 q14 vdd 0 kayo_slice
Xs15 vin15 tap15 cal trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 ck15 q15 vdd 0 kayo_slice
Xload1 qb1 q1 vdd 0 sg13g2_inv_1
Xload2 qb2 q2 vdd 0 sg13g2_inv_1
Xload3 qb3 q3 vdd 0 sg13g2_inv_1
Xload4 qb4 q4 vdd 0 sg13g2_inv_1
Xload5 qb5 q5 vdd 0 sg13g2_inv_1
Xload6 qb6 q6 vdd 0 sg13g2_inv_1
Xload7 qb7 q7 vdd 0 sg13g2_inv_1
Xload8 qb8 q8 vdd 0 sg13g2_inv_1
Xload9 qb9 q9 vdd 0 sg13g2_inv_1
Xload10 qb10 q10 vdd 0 sg13g2_inv_1
Xload11 qb11 q11 vdd 0 sg13g2_inv_1
Xload12 qb12 q12 vdd 0 sg13g2_inv_1
Xload13 qb13 q13 vdd 0 sg13g2_inv_1
Xload14 qb14 q14 vdd 0 sg13g2_inv_1
Xload15 qb15 q15 vdd 0 sg13g2_inv_1

.control
save clk xs1.x1.gv xs2.x1.gv xs3.x1.gv xs4.x1.gv xs5.x1.gv xs6.x1.gv xs7.x1.gv xs8.x1.gv xs9.x1.gv xs10.x1.gv xs11.x1.gv xs12.x1.gv xs13.x1.gv xs14.x1.gv xs15.x1.gv vpin8#branch vdd#branch vtree#branch
tran 1p 16n 0 2p
let half = supply / 2

* Time the third rising edge at the source and at each slice's vin switch gate
meas tran source_rise when v(clk)=$&half rise=3
let gv_rise = vector(15) * 0 - 1
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran gv_at{$k} when v(xs{$k}.x1.gv)=$&half rise=3
  let gv_rise[{$k} - 1] = gv_at{$k}
end

* Take the clock pin charge of slice 8 over the third rising edge
meas tran pin_charge integ i(vpin8) from=10.4n to=12.9n

* Average the slice and tree supply power over two periods
meas tran slice_current avg i(vdd) from=5n to=15n
meas tran tree_current avg i(vtree) from=5n to=15n

* Report only when every edge was found
if (vecmin(gv_rise) gt 0) and (source_rise gt 0)
  let skew_gv_ps = (vecmax(gv_rise) - vecmin(gv_rise)) * 1e12
  let gv_delay_ps = (mean(gv_rise) - source_rise) * 1e12
  let clk_pin_ff = pin_charge / supply * 1e15
  let slice_power_uw = -slice_current * supply * 1e6 / 15
  let tree_power_uw = -tree_current * supply * 1e6
  echo skew_gv_ps = $&skew_gv_ps
  echo gv_delay_ps = $&gv_delay_ps
  echo clk_pin_ff = $&clk_pin_ff
  echo slice_power_uw = $&slice_power_uw
  echo tree_power_uw = $&tree_power_uw
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let gv_ps = (gv_at{$k} - source_rise) * 1e12
    echo slice {$k} sampling edge $&gv_ps ps after the source
  end
else
  echo no skew figures: a sampling edge was not found
end
.endc

.end
