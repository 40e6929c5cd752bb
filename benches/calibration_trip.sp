kayo comparator trip point in calibration against conversion, taps 1 and 15

.param lsb={(vreft-vrefb)/16}
.param tap1={vrefb+lsb}
.param tap15={vrefb+15*lsb}
.param period=5n

* Supplies and two ladders, one for the slices through 3 kohm and one for those through 100 ohm
Vdd vdd 0 {vdd}
Vreft vreft 0 {vreft}
Vrefb vrefb 0 {vrefb}
Xladder_source vreft vrefb sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9 sa10 sa11 sa12 sa13 sa14 sa15 0 kayo_ladder
Xladder_matched vreft vrefb ma1 ma2 ma3 ma4 ma5 ma6 ma7 ma8 ma9 ma10 ma11 ma12 ma13 ma14 ma15 0 kayo_ladder

* Clock, 100 ps edges through a kit buffer, rising at 0.5, 5.5 and 10.5 ns
Vck cksrc 0 pulse(0 {vdd} 0.5n 100p 100p {period/2-100p} {period})
Xckbuf clk cksrc vdd 0 sg13g2_buf_4

* Inputs at DC levels that the search sets, through 3 kohm (the share of the 200 ohm source
* that one of fifteen slices sees) and through 100 ohm (about the ladder's own impedance at
* taps 1 and 15)
Vin1 vin1s 0 dc {tap1}
Vin15 vin15s 0 dc {tap15}
Rsource1 vin1s vs1 3k
Rsource15 vin15s vs15 3k
Rmatched1 vin1s vm1 100
Rmatched15 vin15s vm15 100

* Cal and each tap's trim bits from DC sources
Vcal cal 0 0
Vt1_0 t1_0 0 0
Vt1_1 t1_1 0 0
Vt1_2 t1_2 0 0
Vt1_3 t1_3 0 0
Vt1_4 t1_4 0 {vdd}
Vt15_0 t15_0 0 0
Vt15_1 t15_1 0 0
Vt15_2 t15_2 0 0
Vt15_3 t15_3 0 0
Vt15_4 t15_4 0 {vdd}

* Complementary trim lines, following the trim sources
Etb1_0 tb1_0 0 vdd t1_0 1
Etb1_1 tb1_1 0 vdd t1_1 1
Etb1_2 tb1_2 0 vdd t1_2 1
Etb1_3 tb1_3 0 vdd t1_3 1
Etb1_4 tb1_4 0 vdd t1_4 1
Etb15_0 tb15_0 0 vdd t15_0 1
Etb15_1 tb15_1 0 vdd t15_1 1
Etb15_2 tb15_2 0 vdd t15_2 1
Etb15_3 tb15_3 0 vdd t15_3 1
Etb15_4 tb15_4 0 vdd t15_4 1

* Slices, q loaded by a kit inverter
Xsource1 vs1 sa1 cal t1_0 t1_1 t1_2 t1_3 t1_4 tb1_0 tb1_1 tb1_2 tb1_3 tb1_4 clk qs1 vdd 0 kayo_slice
Xsource15 vs15 sa15 cal t15_0 t15_1 t15_2 t15_3 t15_4 tb15_0 tb15_1 tb15_2 tb15_3 tb15_4 clk qs15 vdd 0 kayo_slice
Xmatched1 vm1 ma1 cal t1_0 t1_1 t1_2 t1_3 t1_4 tb1_0 tb1_1 tb1_2 tb1_3 tb1_4 clk qm1 vdd 0 kayo_slice
Xmatched15 vm15 ma15 cal t15_0 t15_1 t15_2 t15_3 t15_4 tb15_0 tb15_1 tb15_2 tb15_3 tb15_4 clk qm15 vdd 0 kayo_slice
Xloads1 qsb1 qs1 vdd 0 sg13g2_inv_1
Xloads15 qsb15 qs15 vdd 0 sg13g2_inv_1
Xloadm1 qmb1 qm1 vdd 0 sg13g2_inv_1
Xloadm15 qmb15 qm15 vdd 0 sg13g2_inv_1

.control
* Keep the search state in the const plot, which outlives every analysis
setplot const
let half = 0
let vhigh = 0
foreach tap 1 15
  let nominal$tap = 0
  let code$tap = 16
  let swing_source$tap = 0
  let swing_matched$tap = 0
end

* Take the nominal taps and the supply from the operating point
op
let const.half = v(vdd)/2
let const.vhigh = v(vdd)
let const.nominal1 = v(vin1s)
let const.nominal15 = v(vin15s)
setplot const
destroy all
save xsource1.outp xsource1.outn xsource15.outp xsource15.outn xmatched1.outp xmatched1.outn xmatched15.outp xmatched15.outn

* Every decision below is the third after the operating point, so that two earlier
* kickbacks have recovered through each input's own source as in a run of conversions.

* Calibration mode: find the first code that decides low with both inputs on the tap.
* Codes 0 and 31 are tried first and must decide high and low, then the codes are bisected.
alter vcal dc = $&vhigh
foreach tap 1 15
  let below$tap = 0
  let above$tap = 31
  let end_high$tap = 0
  let end_low$tap = 0
end
let trials = 0
while trials lt 7
  foreach tap 1 15
    if trials = 0
      let code$tap = 0
    else
      if trials = 1
        let code$tap = 31
      else
        let code$tap = floor((below$tap + above$tap)/2)
      end
    end
    let code = code$tap
    let v0 = vhigh*(code - 2*floor(code/2))
    let v1 = vhigh*(floor(code/2) - 2*floor(code/4))
    let v2 = vhigh*(floor(code/4) - 2*floor(code/8))
    let v3 = vhigh*(floor(code/8) - 2*floor(code/16))
    let v4 = vhigh*floor(code/16)
    alter vt{$tap}_0 dc = $&v0
    alter vt{$tap}_1 dc = $&v1
    alter vt{$tap}_2 dc = $&v2
    alter vt{$tap}_3 dc = $&v3
    alter vt{$tap}_4 dc = $&v4
  end
  tran 20p 12.9n
  foreach tap 1 15
    let outp = 0
    let outn = 0
    meas tran outp find v(xsource{$tap}.outp) at=12.8n
    meas tran outn find v(xsource{$tap}.outn) at=12.8n
    let const.swing_source$tap = outp - outn
  end
  setplot const
  destroy all
  foreach tap 1 15
    if trials = 0
      let end_high$tap = swing_source$tap gt 0
    end
    if trials = 1
      let end_low$tap = swing_source$tap lt 0
    end
    if trials gt 1 & (above$tap - below$tap gt 1)
      if swing_source$tap gt 0
        let below$tap = code$tap
      else
        let above$tap = code$tap
      end
    end
  end
  let trials = trials + 1
end
alter vcal dc = 0
let found = 1
foreach tap 1 15
  if end_high$tap & end_low$tap & (above$tap - below$tap = 1)
    let kept_code = below$tap
    let flip_code = above$tap
    echo tap $tap: with cal high, code $&kept_code decides high and code $&flip_code decides low
  else
    echo tap $tap: the cal-high decision does not change once between codes 0 and 31
    let found = 0
  end
end

* Conversion mode: bisect the trip point of both slices of each tap over +-16 mV to 0.05 mV,
* at the last code that decided high with cal high and at the first that decided low
let kept = 0
while kept lt 2 & found
  foreach tap 1 15
    let code = below$tap + kept
    let v0 = vhigh*(code - 2*floor(code/2))
    let v1 = vhigh*(floor(code/2) - 2*floor(code/4))
    let v2 = vhigh*(floor(code/4) - 2*floor(code/8))
    let v3 = vhigh*(floor(code/8) - 2*floor(code/16))
    let v4 = vhigh*floor(code/16)
    alter vt{$tap}_0 dc = $&v0
    alter vt{$tap}_1 dc = $&v1
    alter vt{$tap}_2 dc = $&v2
    alter vt{$tap}_3 dc = $&v3
    alter vt{$tap}_4 dc = $&v4
  end
  foreach slice source matched
    foreach tap 1 15
      let low_$slice$tap = -16e-3
      let high_$slice$tap = 16e-3
      let seen_low_$slice$tap = 0
      let seen_high_$slice$tap = 0
    end
  end

  * The two slices of a tap share its input source, so they take turns
  foreach slice source matched
    let span = 32e-3
    while span gt 0.05e-3
      foreach tap 1 15
        let level = nominal$tap + (low_$slice$tap + high_$slice$tap)/2
        alter vin$tap dc = $&level
      end
      tran 20p 12.9n
      foreach tap 1 15
        let outp = 0
        let outn = 0
        meas tran outp find v(x{$slice}{$tap}.outp) at=12.8n
        meas tran outn find v(x{$slice}{$tap}.outn) at=12.8n
        let const.swing_$slice$tap = outp - outn
      end
      setplot const
      destroy all
      let span = span/2
      foreach tap 1 15
        if swing_$slice$tap gt 0
          let high_$slice$tap = (low_$slice$tap + high_$slice$tap)/2
          let seen_high_$slice$tap = 1
        else
          let low_$slice$tap = (low_$slice$tap + high_$slice$tap)/2
          let seen_low_$slice$tap = 1
        end
      end
    end
  end
  foreach tap 1 15
    foreach slice source matched
      if seen_low_$slice$tap & seen_high_$slice$tap
        let trip = (low_$slice$tap + high_$slice$tap)/2*1e3
        if kept = 0
          let trip_kept_$slice$tap = trip
        else
          let trip_flip_$slice$tap = trip
        end
      else
        echo tap $tap $slice slice: conversion trip point outside +-16 mV
        let found = 0
      end
    end
  end
  let kept = kept + 1
end

* Print the figures. While cal is high the rounding capacitor on dn moves the trip point by
* about half a step down, so the cal-high flip between codes k and k+1 places the calibration
* trip point, less the conversion one, within half a step of s/2 - (T(k) + T(k+1))/2, where
* T is the conversion trip point through 3 kohm and s = T(k+1) - T(k).
if found
  let worst_disagreement = 0
  let worst_conversion = 0
  foreach tap 1 15
    let flip_code = above$tap
    let t_low = trip_kept_source$tap
    let t_high = trip_flip_source$tap
    let m_low = trip_kept_matched$tap
    let m_high = trip_flip_matched$tap
    echo tap $tap conversion trip points, mV: $&t_low and $&t_high through 3 kohm, $&m_low and $&m_high through 100 ohm
    let step = t_high - t_low
    let disagreement = step/2 - (t_low + t_high)/2
    let resolution = abs(step)/2
    let conversion = t_low - m_low
    echo calibration_flip_code_tap$tap = $&flip_code
    echo calibration_disagreement_mv_tap$tap = $&disagreement
    echo calibration_resolution_mv_tap$tap = $&resolution
    echo conversion_error_mv_tap$tap = $&conversion
    if abs(disagreement) gt worst_disagreement
      let worst_disagreement = abs(disagreement)
    end
    if abs(conversion) gt worst_conversion
      let worst_conversion = abs(conversion)
    end
  end
  echo calibration_disagreement_mv = $&worst_disagreement
  echo conversion_error_mv = $&worst_conversion
else
  echo no calibration trip figures: a search failed
end
rusage totalcputime
.endc

.end
