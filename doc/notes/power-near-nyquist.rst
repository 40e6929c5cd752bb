Converter: power with a near-Nyquist input
==========================================

The power row ("Power from the supply and the references is at most 3 mW at 1.2 V, 27 C and 200 MS/s", specification) was met at 2.99 mW, but the converter bench averaged its power over 255 samples of a slow ramp and 34 of a 93.75 MHz sine, so the ramp set the figure. A slow ramp changes the code about once in sixteen samples; a full-scale sine near Nyquist changes it on almost every sample, and the flip-flops, the encoder and the 20 fF loads on d then switch on almost every cycle. The converter bench now ends with two lead-in samples and 32 samples of a full-scale sine at 127/256 of the sample rate (99.21875 MHz, the SNDR row's input), prints the power over the 256 ramp cycles (``power_ramp_mw``) and over the 32 sine cycles (``power_sine_mw``), and the row reads the larger (``power_mw``). On the slice of 8253a80 the row was missed.

Figures before the mend
-----------------------

In run T (README, the slice of 8a586eb) the converter bench gave 3.103 mW over the sine at typical (vdd 3.003, vreft 0.249, vrefb −0.149 mW) against 2.978 mW over the ramp, and 2.435 and 4.019 mW over the sine at slow_cold and fast_hot, which the row does not judge. Scratch copies of the bench that go from calibration straight to the sine (calibration at 0.59 V as in the bench, then two lead-in samples and twelve sine samples, the power over those twelve cycles; ``signoff sim`` at typical, no mismatch) show what the simulator's settings do to the figure:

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

The macro sat at its limit with no room for input activity: the sine drew 0.125 mW more than the ramp at typical (run T), all of it from vdd. All of the slice's power is switched charge: a scratch bench of one extracted slice (200 MHz clock from its own supply, input 3 kohm from 0.75 to 0.85 V around a 0.8 V tap so that the decision flips every sample, word 16, 40 fF on q, ``signoff sim`` at typical) drew 184.5 µW from vdd, 177.4 µW with the input held above the tap, and 0.004 µW with the clock stopped. With the extracted couplings of one group of nets taken out of a copy of the netlist, the same bench drew 27.4 µW less without those of dp and dn (93 fF), 14.0 µW less without the divider nodes', about 12 µW less without the local clock chain's and the same without the flip-flop's, and 7.7 µW less without trk's (30 fF). The wiring of the drawn slice beyond the layout plan's node budgets is therefore the cause, dp and dn first, where every femtofarad costs about 0.29 µW a slice, 4.4 µW for the fifteen.

Two parts of it were not in the wire lengths. clk ran beside f_ckb (4.5 fF) and trk (2.8 fF) in the channel under the flip-flop row, and both fall as clk rises; taking those two couplings out of the copy saved 3.6 µW a slice, and moving them to ground saved 1.5 µW, so a coupling between lines that switch against each other costs about twice its capacitance. And the first-stage tail MT (4/0.5 µm) carried 2 µm² of gate that ckd charges every cycle; a copy of the netlist with a 2.7/0.25 µm tail drew 6.2 µW less on the same bench.

Mend
----

Three changes in the slice (2cb2704, and the tail as kept in 2d06e1c), each measured on the same scratch bench (one slice toggling, typical) with the netlist that ``make extracted`` wrote in a working folder of the change:

.. list-table::
   :header-rows: 1
   :widths: 52 16 32

   * - Change
     - Slice power (µW)
     - Wiring and other figures
   * - None (8253a80)
     - 184.5
     - dp and dn 46.4 and 46.5 fF, clk 19.9 fF
   * - clk two tracks above trk and f_ckb in channel 1, and f_ckb to the flip-flop's input stage two tracks above clk's in channel 2
     - 181.9
     - clk 15.3 fF; clk to f_ckb 1.58 fF, to trk 0.07 fF
   * - D1 of every trim bit cell 4.0 µm from T (2.6 µm from D2), so the dividers' TopMetal1 keeps 2.36 µm from dp's and dn's straps, and each column of T units on its own strap
     - 179.5
     - dp and dn 42.5 and 42.6 fF, the divider nodes 3.25 to 3.82 fF a cell against 3.45 to 4.01; decision 1.68 and 1.91 ns at slow_cold, 0 and 100 C (1.72 and 1.95 ns before)
   * - The tail MT 3.0/0.35 µm, within 0.90 to 1.02 of the former current over the corners and 0.1 to 0.5 V across it, with 0.53 of the gate area
     - 175.9
     - decision 1.67 and 1.88 ns

The divider units moved without changing the trim's design: the couplings between dp and its own divider nodes, which lie in parallel with the top units, fell from 20.7 to 17.3 fF over the 33 cells (0.10 fF a cell), and each divider node lost about 0.2 fF to vss.

The tail was chosen on the offset deck (no mismatch, ``--at tap=8,15``, typical and fast_hot), the sampling deck at slow_cold and the decision bench of signoff/kayo_slice.toml, each in a working folder of the variant, against the systematic offset and the sampling-instant spread that stand in signoff/pending and the decision delay:

.. list-table::
   :header-rows: 1

   * - Tail (µm)
     - Slice power (µW)
     - Systematic offset, taps 8 and 15, typical; fast_hot (mV)
     - Sampling spread, slow_cold (ps)
     - Decision at slow_cold, 0 and 100 C (ns)
   * - 4/0.5 (with the wiring changes)
     - 179.5
     - 3.53, 5.47; 3.53, 5.03
     - 199
     - 1.68, 1.91
   * - 2.8/0.25
     - 172.9
     - 4.09, 6.34; 4.09, 5.97
     - not run
     - 1.62, 1.79
   * - 2.5/0.25
     - 173.9
     - 3.78, 5.78; 3.91, 5.59
     - not run
     - 1.66, 1.84
   * - 2.35/0.25 (committed in 2cb2704)
     - 174.6
     - 3.66, 5.47; 3.78, 5.41
     - 237
     - 1.68, 1.87
   * - 2.35/0.25 with ckd's driver MI4 at n 0.6, p 1.2 µm or n 0.5, p 1.0 µm
     - not run
     - not run
     - 231, 231
     - 1.71, 1.90; 1.73, 1.92
   * - 2.2/0.25
     - 175.3
     - 3.47, 5.16; 3.66, 5.22
     - 252
     - 1.71, 1.91
   * - 3.0/0.35 (kept, 2d06e1c)
     - 175.9
     - 3.66, 5.59; 3.66, 5.34
     - 214
     - 1.67, 1.88
   * - 3.4/0.4
     - 176.8
     - 3.66, 5.72; 3.66, 5.28
     - 202
     - 1.66, 1.88

The short tails at L 0.25 µm moved tap 15's sampling instant 55 to 64 ps later at slow_cold, so the spread, a figure already missed (206 ps in run P), grew by more than a tenth; a weaker driver for ckd (MI4 of n 0.6, p 1.2 µm or n 0.5, p 1.0 µm), to give back the slower ckd edge that the larger gate had made, did not bring it back. 2.8 and 2.5 µm at L 0.25 µm also raised the systematic offset at fast_hot by more than a tenth. 3.0/0.35 µm keeps both within a tenth (214 against 206 ps; offsets within 7 %) and saves 0.9 µW a slice more than 3.4/0.4 µm. With 3.0/0.35 µm the sampling spread is 70 and 35 ps at typical and fast_hot, as in run P.

Result
------

In run Y (README: ``env HOME= CI=true bash .ci/run`` on a clean clone of 15f8bbf, the slice of 2d06e1c) the converter bench draws 2.933 mW over the sine at typical (vdd 2.833, vreft 0.249, vrefb −0.149 mW) and 2.807 mW over the ramp, 0.170 and 0.171 mW less than in run T, so both power rows are met with 67 µW to spare, five times the 13 µW by which the bench's settings read below reltol 1e-4. Over the sine it draws 2.313 and 3.781 mW at slow_cold and fast_hot (2.435 and 4.019 mW in run T), which the row does not judge. The scratch bench's 8.6 µW a slice accounts for 0.13 mW of the saving; the clock tree also drives 4.6 fF less a slice, about 0.02 mW by arithmetic, and the rest was not split. The converter's other figures hardly move: transition error 3.717 / 3.711 / 3.723 mV (typical / slow_cold / fast_hot) against 3.718 / 3.710 / 3.724 mV in run T, DNL 0.071 / 0.067 / 0.071 LSB, every ramp code within one of the ideal and all sixteen codes hit. The calibration rows over three seeds: 52 cycles in all nine runs; offset after trim on each slice's own source 2.70 to 3.22 / 1.62 to 2.14 / 1.64 to 2.72 mV against 2.23 to 3.24 / 1.65 to 2.25 / 2.64 to 3.31 mV in run T, all within 4 mV; on the shared input 4.25 to 5.73 / 2.22 to 3.22 / 2.29 to 4.23 mV against 4.34 to 5.25 / 2.13 to 3.27 / 3.17 to 4.32 mV, a row still missed, whose largest figure rose by 9 % at typical (seed 2) and fell at fast_hot. The decision takes 1.67 and 1.88 ns at slow_cold, 0 and 100 C, on the ladder and on kit taps alike (1.72 and 1.95 ns in run T).

Attempts before the mend
------------------------

Three changes outside the drawn slice were tried on scratch copies of the schematic netlists (the slice of 8a586eb), each with the whole converter bench at typical (``signoff sim`` of a scratch configuration, three at once, 2026-12-26). None is in the committed cells.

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

Even both together left the sine's power over 3 mW and took the transition error within 0.07 mV of its row, and neither touched the cause, the slice's own wiring.
