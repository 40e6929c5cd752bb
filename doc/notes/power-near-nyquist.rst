Converter: power with a near-Nyquist input
==========================================

The power row ("Power from the supply and the references is at most 3 mW at 1.2 V, 27 C and 200 MS/s", specification) was met at 2.99 mW, but the converter bench averaged its power over 255 samples of a slow ramp and 34 of a 93.75 MHz sine, so the ramp set the figure. A slow ramp changes the code about once in sixteen samples; a full-scale sine near Nyquist changes it on almost every sample, and the flip-flops, the encoder and the 20 fF loads on d then switch on almost every cycle. The converter bench now ends with two lead-in samples and 32 samples of a full-scale sine at 127/256 of the sample rate (99.21875 MHz, the SNDR row's input), prints the power over the 256 ramp cycles (``power_ramp_mw``) and over the 32 sine cycles (``power_sine_mw``), and the row reads the larger (``power_mw``). On the committed design the row is missed, and it stands in the open items with its figure.

Figures
-------

In run T (README) the converter bench gives 3.103 mW over the sine at typical (vdd 3.003, vreft 0.249, vrefb −0.149 mW) against 2.978 mW over the ramp, and 2.435 and 4.019 mW over the sine at slow_cold and fast_hot, which the row does not judge. Scratch copies of the bench that go from calibration straight to the sine (calibration at 0.59 V as in the bench, then two lead-in samples and twelve sine samples, the power over those twelve cycles; ``signoff sim`` at typical, no mismatch) show what the simulator's settings do to the figure:

.. list-table::
   :header-rows: 1

   * - Settings
     - vdd, vreft, vrefb (mW)
     - Power (mW)
     - Time points
   * - reltol 2e-3, SPARSE, trtol 1 (the bench before)
     - 3.0289, 0.2488, −0.1492
     - 3.1285
     - 14279
   * - reltol 2e-3, KLU, xtrtol 3 (the bench now)
     - 3.0263, 0.2488, −0.1492
     - 3.1258
     - 9293
   * - reltol 1e-4, SPARSE, trtol 1
     - 3.0393, 0.2489, −0.1492
     - 3.1389
     - 40672

The bench's settings read the power 0.42 % (13 µW) below reltol 1e-4, a tenth of the miss; the former settings read it 0.33 % below.

Cause
-----

The macro sits at its limit with no room for input activity: the sine draws 0.125 mW more than the ramp at typical (run T), all of it from vdd. The power is in the switched capacitance of the fifteen slices, most of it wiring of the drawn slice beyond the layout plan's node budgets (layout page; node_budgets in the open items): dp and dn carry 46.4 and 46.5 fF of wiring against 12 fF, trk 30.3, clk 19.9 and ckd 11.2 fF against 10 fF. Each of these swings the full supply once a cycle, so the wiring over the budgets, about 34 + 34 + 20 + 10 + 1 fF a slice, stands for about 99 fF × (1.2 V)² × 200 MHz × 15 ≈ 0.43 mW by arithmetic (not simulated), several times the miss. The trim array adds its own top units on dp and dn, three quarters of whose capacitance stays on the node whatever the word, because an open switch leaves each top unit in series with three units to ground.

Attempts
--------

Three changes outside the drawn slice were tried on scratch copies of the schematic netlists (the extracted slice unchanged), each with the whole converter bench at typical (``signoff sim`` of a scratch configuration, three at once, 2026-12-26). None is in the committed cells.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Change
     - Power over the sine, over the ramp (mW)
     - Other figures
   * - None (run T)
     - 3.103, 2.978
     - transition error 3.718 mV, DNL 0.071 LSB
   * - Ladder segments of twice the length (rppd 10/7.2 µm, about 200 ohm each)
     - 3.055, 2.930: the references' share over the ramp falls from 0.099 to 0.051 mW
     - transition error 3.935 mV against 4 mV; DNL 0.071 LSB; decision delay 1.72 and 1.95 ns (decision bench with this ladder)
   * - Clock driver of half the width (first stage n 3, p 7.2 µm; second n 12, p 26.4 µm)
     - 3.071, 2.943
     - transition error 3.718 mV; at slow_cold the clocktree bench gives a 211 ps edge at ck1 against 115 ps, a skew of 6.75 ps and a duty error of 6.2 ps
   * - Both
     - 3.021, 2.895
     - transition error 3.933 mV

Even both together leave the sine's power over 3 mW and take the transition error within 0.07 mV of its row. The miss is in the drawn slice's wiring (Cause above), which none of these touches; the row stays open.
