Comparator slice
================

kayo_slice is the cell that is placed fifteen times along the ladder, and the one that is drawn (layout page). It contains the comparator kayo_comp and the flip-flop kayo_dff, both clocked straight from the tree. Its subcircuit order is ``vin tap cal trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 clk q vdd vss``, where trimb0 to trimb4 are the complements of the trim bits, which the calibration logic drives from the same registers.

Circuit
-------

The comparator is an NMOS-input double-tail latch with a track-and-hold on both inputs.

* Each input has one clocked PMOS switch, which samples in conversion and in calibration alike, so that the trim removes the very charge injection and feedthrough that conversion carries. Ahead of it a static PMOS selector chooses the source: on the positive input vin while cal is low and the tap path while cal is high, on the negative input the tap path through a matched selector that is always on. The selectors' gates do not move during a conversion, so they carry no sampling charge. Every switch and selector has its n-well on the node that it drives, so that no body effect raises its threshold. NMOS halves are left out, because at slow_cold they do not conduct anywhere in the 0.6 to 1.0 V range.
* Both inputs track while clk is low and are held from its rising edge on 4.5 µm square MIM capacitors (about 30 fF). The tree's clock reaches the switch gates through the comparator's trk inverter and one gate driver, with no buffer in the slice, so that local mismatch moves the sampling edge as little as possible. Half-width dummy switches on both held nodes turn on as the switches open and take back their channel charge.
* Each tap path runs through about 3 kohm of rppd, and vin and both tap paths carry a 3 µm MIM capacitor (about 14 fF). Both inputs therefore see about the same source when their switches open: vin sees the specified 200 ohm source shared by fifteen slices, 3 kohm for each slice when all kick together.
* The first stage is a pair of two 8/0.5 µm devices a side on a 3.0/0.35 µm tail in triode (2/0.5 µm before the hand-drawn slice and 4/0.5 µm on the hand-drawn slice before the power mend, Drawn slice). Its nodes dp and dn precharge high while the local clock ckd is low. ckd lags clk by four inverters, so the hold switches open before the tail turns on.
* The second stage and the latch use L = 0.3 µm (input devices 4 µm, latch NMOS 1.5 µm, PMOS 3 µm), because at minimum length they set most of the offset. The flip-flop reads outp, and a copy of its input load (a transmission gate held on, into an inverter) sits on outn, so that the latch sees the same load on either side.
* The trim is split over dp and dn. On dp, bit b grounds 2^b minimum MIM units (1.14 µm square) through an NMOS while the bit is high. On dn, the same units are grounded through the same NMOS switches while the bit is low, driven by the complementary trim lines. Each unit sits over a divider of three units, so that switching it moves its node by a quarter unit. A code therefore moves capacitance from one node to the other, and dp and dn together keep the same capacitance at every code, which keeps the step even over the 32 codes. A quarter unit more on dn centres code 16. While cal is high, dn carries half a trim step more, so that the search rounds instead of truncating.

The reason for each size is written beside the device in the schematic. The design failures met on the way are in doc/notes (switch charge split by unequal source impedances, input switches off at 1.08 V, the flip-flop on one latch output, the trim step falling with the code, the sampling-edge skew from the slice clock buffer, the track time that the selectors cost).

Measured figures
----------------

All figures come from the schematic with junction areas and the estimated wire loads, without mismatch unless a row says otherwise. They are run D: ``signoff sim signoff/kayo.toml BENCH`` at every corner (with ``--at`` and ``--samples`` where a row names taps or seeds) in a clean clone of b40c128 (the design as committed in c6713b3), on cores 2 to 7 of an eight-core machine (``taskset -c 2-7``), at most six simulations at once, 2026-12-24, beside a first two-core sign-off run of the same commit on cores 0 and 1, which was stopped and not used; the bench figures do not depend on the load, and every one equals, to the last digit, the figure that the same deck gave on the same cells in an earlier run that day. The decision delay is run W's, the two-core sign-off run of the same commit that the README names. The budgets are those of the comparator plan.

.. list-table::
   :header-rows: 1
   :widths: 40 30 12 18

   * - Figure
     - slow_cold / typical / fast_hot
     - Budget
     - Bench
   * - Decision delay, 12.5 mV about the trip point, 0 and 100 C
     - 1.50 and 1.78 ns at slow_cold
     - 2.0 ns
     - decision
   * - Held error after a full-scale step, vin through 3 kohm, worst tap
     - 10.06 / 2.82 / 1.35 mV
     - printed
     - tracking
   * - Held error with an ideal source, tap 15 (mostly the static pedestal)
     - 5.64 / 2.96 / 3.45 mV
     - 1 mV
     - tracking
   * - Held error with an ideal source, tap 1
     - 4.46 / 2.03 / 1.54 mV
     - 1 mV
     - tracking
   * - Attenuation of a 93.75 MHz sine through 3 kohm, worst tap
     - 0.58 / 0.31 / 0.22 dB
     - 0.5 dB
     - tracking
   * - Sampling-instant spread, taps 1, 8, 15
     - 202 / 91 / 53 ps
     - 100 ps
     - sampling
   * - Sampling-edge spread over fifteen slices on the tree, three seeds (mismatch)
     - 4.4 to 7.1 ps at slow_cold (4.9 to 8.1 ps before the selectors)
     - 10 ps
     - skew
   * - Conversion less calibration trip point, mean over seeds (mismatch), taps 1 and 15, each to within about a third of a step (the next section gives it without quantisation)
     - −0.12 and +1.54 mV at slow_cold, −0.72 and +0.83 mV at fast_hot, three seeds, −0.05 mV at tap 8, typical, 30 seeds
     - 0.5 mV
     - cal_conversion
   * - Systematic offset at code 16, taps 1, 8 and 15
     - +0.23, +0.30, +0.33 / +0.17, −0.05, −0.05 / −0.14, −0.33, −0.55 mV
     - ±2 mV
     - offset
   * - Offset sigma, tap 8, 30 seeds (mismatch)
     - 3.34 mV at typical
     - 2.5 mV
     - offset
   * - Trim step, taps 1, 8, 15
     - 0.85 to 1.40 / 1.05 to 1.70 / 1.30 to 2.05 mV
     - 0.8 to 2.0 mV
     - trim
   * - Trim range below and above code 16, worst tap
     - −14.8 and +14.1 / −18.0 and +17.3 / −22.2 and +21.3 mV
     - ±(4 sigma + systematic)
     - trim
   * - Trim monotonic over 32 codes
     - yes / yes / yes
     - 
     - trim

The systematic offset at code 16 is within 0.6 mV at every tap and corner, since both latch outputs carry the same load. The 30-seed offset run (``signoff sim signoff/kayo.toml offset --corner typical --at tap=8 --samples 30``) gives a sigma of 3.34 mV at tap 8, with a mean of +1.55 mV and a spread from −5.0 to +7.6 mV, over the 2.5 mV budget. It gave 3.14 mV with 46 fF hold capacitors, where the same switch charge mismatch makes less voltage, and 2.86 mV, with a mean of −0.16 mV, on the cell before the selectors, but the kit draws its samples in netlist order, so the two cells do not see the same device samples, and the next section gives the shares and the spread between sample sets. The smallest range, 14.1 mV above code 16 at slow_cold, covers 4 sigma plus the largest systematic offset (13.9 mV) at 3.34 mV. The trim step ratio over all taps and corners is 2.41 against 2.5, and the largest step, 2.05 mV at tap 15, fast_hot, is over the 2.0 mV budget by half the deck's 0.1 mV resolution. The steps grew by up to 0.1 mV with the 30 fF hold capacitors (0.80 to 1.95 mV with 46 fF), because the held nodes now give up more of their difference to the pair's gates during integration.

The trip point under cal against conversion is the figure that the calibration relies on. The cal_conversion deck places it only to within a trim step for each seed, so three seeds pin the mean to about a third of a step. At tap 15 it reads +1.54 and +0.83 mV at slow_cold and fast_hot, which agrees with the difference that the next section finds there without quantisation, and at tap 1, fast_hot, −0.72 mV, where the quantisation-free copy gives −0.19 mV. In the fifteen-slice calibration bench the slices also kick the ladder together, and without tap capacitors that left every slice about 3.6 mV positive after trim at slow_cold, because only the negative input sees the ladder's summed impedance in conversion (note on the offset after trim at slow_cold). With a 1 pF MIM on every tap the mean residual after trim is within about 1 mV at every corner (README results). The open items list every budget above that is missed or not shown.

With an ideal source on vin the positive input's selector sees a stiff source while the negative one sees 3 kohm, so the switch's charge splits unequally and leaves the static pedestal of the table. That case is the unbalanced one by design, because the converter's input is the specified 200 ohm source. The sampling-instant spread comes from the resistance of the selector and the switch in series at tap 1, which at 0.6 V on 1.08 V is about three times what it is at 1.0 V. Before the selectors were added, with the switch alone, stronger switch-gate drivers gave 152 ps, 7.5 µm switches 108 ps, and 10 µm switches 97 ps, the last at the cost of 17.6 mV of ideal-source pedestal at tap 15 and about 0.3 mV more offset sigma on the same seeds, so the cell keeps 5 µm (sampling and tracking decks at slow_cold on scratch copies of the slice netlist, before the final trim and clock changes).

Calibration against conversion
------------------------------

Calibration can only remove an error that it sees. The cal_conversion deck measures how far the two modes differ for one slice on one tap: it finds the code k at which the decision under cal flips, then bisects the conversion trip point, against the tap as the ladder gives it, at codes k and k + 1. The search keeps k. Because the rounding unit on dn lowers the trip point under cal by half a step, the conversion trip point at k is the figure (``cal_conversion_mv``). It reads zero when both modes agree, with a quantisation error spread evenly over one step (``cal_conversion_step_mv``). tools/cal_conversion.tcl reads a sim's run folders and gives, per corner and tap, the mean over seeds and the sigma with one step's quantisation taken out (the sigma squared less the mean square step over 12, clamped at zero). Run it as ``tclsh tools/cal_conversion.tcl build/signoff/kayo.sim.cal_conversion``.

Before the change the positive input had a second switch with its own driver for calibration, so the trim removed that switch's charge and feedthrough while conversion carried the first's. Each input now has one clocked switch behind a static selector. The table gives both cells on the same runs (``signoff sim signoff/kayo.toml cal_conversion --corner C --at tap=T --samples N``, schematic, with mismatch): before on the cell before the selectors (with the drawn latch balance), after on the first selector cell (10 µm selectors, 46 fF hold capacitors); both are states of the cell that were run as they stood and not committed. Figures are in mV, and the aim is 0.5 mV for the mean and for the sigma.

.. list-table::
   :header-rows: 1
   :widths: 22 10 34 34

   * - Corner, tap
     - Seeds
     - Before: mean, sigma, sigma less quantisation, step
     - After: mean, sigma, sigma less quantisation, step
   * - typical, 8
     - 30
     - −0.20, 0.91, 0.83, 1.31
     - −0.09, 0.40, 0.11, 1.33
   * - slow_cold, 1
     - 3
     - −0.35, 0.71, 0.66, 0.89
     - +0.04, 0.20, 0 (clamped), 0.84
   * - slow_cold, 15
     - 3
     - +0.54, 0.73, 0.66, 1.09
     - +1.60, 0.20, 0 (clamped), 1.20
   * - fast_hot, 1
     - 3
     - −1.33, 1.40, 1.35, 1.38
     - −0.10, 0.22, 0 (clamped), 1.37
   * - fast_hot, 15
     - 3
     - −0.39, 0.88, 0.71, 1.79
     - +0.02, 0.42, 0 (clamped), 1.97

The random part is gone: after the change every spread is within one step's quantisation except at typical, where 30 seeds leave 0.11 mV. Three seeds place the mean only to within about a third of a step, so a copy of the deck outside the project's tree finds both trip points without quantisation: at code 16, with the rounding unit off and a voltage source in series with the positive tap path, it bisects the conversion trip point and the shift of the tap path at which the decision under cal flips. On the cell after the change, seeds 1 to 3 of the runs above give, as conversion less calibration:

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Corner, tap
     - Seeds 1, 2, 3
     - Mean
   * - typical, 8
     - −0.03, 0.00, −0.03 mV
     - −0.02 mV
   * - slow_cold, 1
     - −0.16, −0.13, −0.09 mV
     - −0.12 mV
   * - slow_cold, 15
     - +1.03, +1.09, +0.91 mV
     - +1.01 mV
   * - fast_hot, 1
     - −0.22, −0.22, −0.19 mV
     - −0.21 mV
   * - fast_hot, 15
     - +0.66, +0.59, +0.59 mV
     - +0.62 mV

The after columns are the cell with 46 fF hold capacitors. With the committed 30 fF ones the same deck in run D gives a mean of −0.05 mV and a sigma less quantisation of 0.03 mV at typical, tap 8, over 30 seeds, and means of −0.12 and +1.54 mV at taps 1 and 15, slow_cold, and −0.72 and +0.83 mV at fast_hot over three seeds, where the sigma less quantisation reads 0.40 and 0.81 mV at slow_cold tap 1 and fast_hot tap 15 and zero elsewhere, a spread that three quantised seeds cannot place. The quantisation-free copy described below, on an uncommitted state of the cell with the committed devices, gives +1.06 and +0.86 mV at tap 15, slow_cold and fast_hot, and −0.06 and −0.19 mV at tap 1 (seeds 1 to 3). The sigma meets its aim everywhere, and the mean misses it at tap 15, slow_cold and fast_hot. That difference was there before the change, hidden by the random part: seed 1 at tap 15, slow_cold, gives 1.31 mV on the cell before the change, and 0.53 mV on the cell after with twice the track time (a 10 ns clock period). About half of it is therefore the previous decision's kickback, which has not settled by the sampling edge and recovers through rppd from the tap under cal but through the host's source in conversion. It stands in the open items (note on the sampling path's selectors).

Cost of the selectors
---------------------

The selectors add their resistance and junctions to the track path, and the cost is largest at tap 1, slow_cold, where the PMOS devices have 0.6 V of gate drive on 1.08 V. Before are the cell's figures of 2026-12-23, which the tracking deck reproduced to within 0.01 mV and 0.01 dB at typical and fast_hot when run again on the cell before the change (deck and netlist of the signoff run folders, run by hand), and after are ``signoff sim signoff/kayo.toml BENCH --corner C`` on the uncommitted first selector cell for the 46 fF column and run D for the kept 30 fF column (schematic, without mismatch). The decision delay of the kept cell is run W's.

.. list-table::
   :header-rows: 1
   :widths: 34 18 18 18 12

   * - Figure, slow_cold / typical / fast_hot
     - Before
     - After, 46 fF hold
     - After, 30 fF hold (kept, run D)
     - Budget
   * - Held error after a full-scale step, vin through 3 kohm, worst tap
     - 9.58 / 2.87 / 1.32 mV
     - 14.63 / 5.15 / 2.42 mV
     - 10.06 / 2.82 / 1.35 mV
     - printed
   * - Held error with an ideal source, tap 15
     - 7.22 / 5.80 / 8.51 mV
     - 7.40 / 3.44 / 3.38 mV
     - 5.64 / 2.96 / 3.45 mV
     - 1 mV
   * - Held error with an ideal source, tap 1
     - 2.21 / 0.36 / 0.95 mV
     - 4.63 / 2.43 / 1.64 mV
     - 4.46 / 2.03 / 1.54 mV
     - 1 mV
   * - Attenuation of a 93.75 MHz sine through 3 kohm, worst tap
     - 0.46 / 0.20 / 0.09 dB
     - 0.77 / 0.43 / 0.29 dB
     - 0.58 / 0.31 / 0.22 dB
     - 0.5 dB
   * - Sampling-instant spread, taps 1, 8, 15
     - 149 / 70 / 38 ps
     - 255 / 108 / 59 ps
     - 202 / 91 / 53 ps
     - 100 ps
   * - Decision delay at slow_cold, 0 and 100 C
     - 1.41 and 1.69 ns
     - 1.42 and 1.70 ns
     - 1.50 and 1.78 ns
     - 2.0 ns

The selectors cost the attenuation and sampling-spread budgets at slow_cold, which all three attempts on sizes missed (note on the sampling path's selectors). Wider selectors with 7.5 µm switches won back part of it (179 ps, 0.71 dB) but moved tap 15, fast_hot to +1.87 mV between the modes. Hold capacitors of 4.5 µm square (about 30 fF) won back more (202 ps, 0.58 dB) and kept the decision delay at 1.50 and 1.78 ns, and they are kept. By the plan's arithmetic (an ideal quantizer with a linear spread of sampling instants, less the attenuation) the SNDR at slow_cold comes to about 23.7 dB with them and 22.8 dB with 46 fF, against the row's 23 dB, while the difference between the modes at tap 15, fast_hot, grows from +0.62 to +0.86 mV and the offset sigma from 3.14 to 3.34 mV, which the offset after trim carries inside its 4 mV row. The ideal-source pedestal at tap 15 fell at typical and fast_hot because the vin switch no longer sees a stiff source.

The hold capacitor was weighed against the pair's gates (the design review, DR35). At tap 1, slow_cold, a 13.8 mV held difference falls to 6.2 mV within 0.8 ns of the tail turning on, because the two 8/0.5 µm devices a side take charge from the 46 fF hold node. Hold capacitors of 7 and 8 µm square keep 7.3 and 8.0 mV, but raise the 93.75 MHz loss at the held node from 0.70 to 1.15 and 1.56 dB (track-mode AC through 3 kohm, scratch decks on the slice with 10 µm selectors). The slice loads vin with 127 fF while tracking at tap 1, slow_cold (107 fF before the change), within the plan's 190 fF. The attenuation budget, not the load budget, keeps the capacitor from growing, and the SNDR row at slow_cold took it down to 30 fF, where the held difference at tap 1, slow_cold, falls to 5.3 mV in place of 5.9 mV and the decision delay rises by 0.08 ns. With 30 fF the slice's vin load is about 16 fF less than the 127 fF measured with 46 fF, an estimate from the capacitor alone.

The fifteen-slice calibration bench at slow_cold (``signoff sim signoff/kayo.toml calibration --corner slow_cold --samples 3``, schematic, with mismatch, on the uncommitted first selector cell with 46 fF hold capacitors) gives a largest offset after trim of 2.31, 2.29 and 1.77 mV over the three seeds, with mean residuals of +0.51 to +0.65 mV. The 4 mV row is met, and the 2 mV stretch is missed in two seeds. The largest residuals are at slices 12 to 15, at +1.7 to +2.3 mV, where the difference between the modes at the top taps adds to half a step of quantisation and the staircase's 0.5 mV. The design review, DR29, gave 3.36 to 3.37 mV as the worst over 45 comparators a corner on the cell before. With 30 fF hold capacitors two seeds at slow_cold gave 2.27 and 2.28 mV (an uncommitted state of the cell with the committed devices). The README gives the committed cell's figures at every corner and seed from the sign-off run.

The slice has 77 MOSFETs against 83 before: the four selectors replace the second switch, its idle copy on the negative input, the second gate driver and the enable inputs of the two remaining drivers.

Offset sizing
-------------

The offset sigma was brought down by sizing runs of the offset deck (30 seeds at typical, tap 8) on variants of the slice netlist made outside the project's tree, so the figures here cannot be rerun from the committed cells. The variants drove vin through 200 ohm and had no 3 kohm on the tap paths, so their figures are not directly comparable with the final cell's 2.48 mV through 3 kohm. The same deck gave 3.09 mV before the ladder's taps were decoupled. The tap capacitors are drawn from the same seeds, so the two runs do not see the same device samples, and the difference is not all the ladder's.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Variant
     - Sigma
     - Decision at 100 C
   * - Pair 12/0.5 a side, second stage 2 µm and latch NMOS 1 µm at L 0.26
     - 3.09 mV
     - 1.45 ns
   * - The same with second-stage input devices of 4 µm
     - 2.83 mV
     - 1.67 ns
   * - The same with the pair 16/0.5 a side
     - 2.57 mV
     - 1.65 ns
   * - Second stage and latch at L 0.3, latch 1.5 µm and 3 µm
     - 2.50 mV
     - 1.68 ns
   * - Pair 20/0.5 a side
     - 2.33 mV
     - 1.68 ns

The pair of 20 µm a side loaded the held node so much that the 93.75 MHz attenuation reached 0.60 dB at slow_cold, so the cell keeps 16 µm. Runs with mismatch switched off for every group but one (12 seeds, the first variant) gave 2.2 mV for the pair, 2.5 mV for the second stage's input devices, 1.5 mV for the latch, 1.3 mV for the switches and 0.9 mV for the rest (the ladder, the MIM units, the precharge and clock devices), which left the second stage as the largest share.

The same split was run on the cell with the complementary trim array (30 seeds each at typical, tap 8, every other device with its mismatch off through the kit's ``mm_ok`` switch): 1.91 mV for the pair, 1.38 mV for the second stage's input devices, 0.99 mV for the latch and its tail, 1.25 mV for the hold, idle and dummy switches and 0.04 mV for the switch-gate drivers. These add in quadrature to 2.84 mV against 3.15 mV for the whole cell on the same seeds, which leaves about 1.4 mV for the rest (the trim array and its switches, the ladder, the precharge devices and the flip-flop). Note that the kit draws the samples in netlist order, so two cells that differ by a device see different samples for the same seeds, and a 30-seed sigma then moves by about 13 % (one standard error) from sampling alone. Cells that differed only by the output inverters, the trim switches or the slice clock path gave 2.90, 3.15 and 3.48 mV, a later version 2.32 mV, the cell just before the selectors 2.86 mV, and the committed cell with its selectors 3.34 mV (run D). Where only sizes or connections changed, the seeds drew the same samples: feeding the flip-flop from outp again shifted every seed's offset by +2.50 mV (spread of the difference 0.05 mV) and left the sigma at 3.50 against 3.48 mV, and taking the sampling edge from the slice buffer again left it at 3.47 mV. A pair of L 0.7 µm and second-stage input devices of L 0.45 µm took 3.15 to 2.98 mV on the same seeds, but the decision delay to 1.70 and 2.02 ns at slow_cold, so it was not kept.

Drawn slice
-----------

The slice is now drawn by hand in Magic as one column, 96.0 by 170.25 µm, mirrored about its centre line (layout page). The input quad has its right-hand devices mirrored, the trim array is built from one bit cell drawn alike in every place, and the switch drivers stand in a row of their own at the top of the front end. With the drawing the tail device MT was widened from 2/0.5 to 4/0.5 µm, so that the extracted slice decides within 2.0 ns at slow_cold. The wider tail raises the systematic offset, which is left to the calibration (note on the hand-drawn slice's offset). For the power row the tail became 3.0/0.35 µm: about the same current in triode with 0.53 of the gate area that ckd charges every cycle (note on power with a near-Nyquist input). Every bench of signoff/kayo.toml simulates the extracted slice that ``make extracted`` writes, with the parallel MIM units merged and the couplings under 0.1 fF between nets that are not sensitive moved to ground. As on the first drawing, the schematic has no wire-load capacitors and its trim units are 1.15 µm square.

The table compares the design decks' figures on three states of the cell. The schematic column repeats the figures of the sections above (run D, the schematic of b40c128 with its wire loads and 2 µm tail). The first drawing is run K on ae9fae2, where it has a figure. The hand-drawn slice is run P, ``signoff sim signoff/kayo.toml BENCH --corner C --out build/dr/NAME`` in a clean clone of c4f0028 (offset and cal_conversion with ``--at tap=1,8,15``, tracking with ``--schematic``, trim at slow_cold and fast_hot as one command with ``-j 2``), on cores 2 to 7 (``taskset -c 2-7``), at most two simulations at once, beside a sign-off run, 2026-12-25. For about half a minute a second trim run at slow_cold, in its own output folder, ran beside the two-corner trim command, so three simulations ran at once, and it printed the same lines as that command's slow_cold run. No figure of the table includes mismatch, except where a schematic cell names its seeds. Every run P figure is on the extracted slice except tracking, which reads the slice's inner nodes by their schematic names and therefore runs on the schematic of c4f0028. Runs D and K come from the decks that read each decision at a fixed time, while run P counts only decisions that are resolved at the capture (Testbenches). Where a deck printed no figure, its cell gives the reason that the deck printed. Each figure is marked against the budget of the comparator plan that its first column gives.

.. list-table::
   :header-rows: 1
   :widths: 28 24 20 28

   * - Figure, corner (budget)
     - Schematic (run D)
     - First drawing, ae9fae2 (run K)
     - Hand-drawn slice, c4f0028 (run P)
   * - Systematic offset at code 16, taps 1, 8, 15, slow_cold (±2 mV)
     - +0.23, +0.30, +0.33 mV, met
     - not run
     - tap 1: "no offset: decisions from 2.28125 to 2.40625 mV about the tap were not resolved at the capture"; taps 8, 15: +4.53, +7.78 mV; missed
   * - Systematic offset at code 16, taps 1, 8, 15, typical (±2 mV)
     - +0.17, −0.05, −0.05 mV, met
     - +6.5 mV at tap 8, missed
     - +2.16, +3.53, +5.47 mV, missed
   * - Systematic offset at code 16, taps 1, 8, 15, fast_hot (±2 mV)
     - −0.14, −0.33, −0.55 mV, met
     - not run
     - +2.22, +3.53, +5.03 mV, missed
   * - Trim step, taps 1, 8, 15, slow_cold (0.8 to 2.0 mV)
     - 0.85 to 1.40 mV, met
     - not run
     - no figure: at code 0 "decisions from -7 to -6.5 mV were not resolved at the capture" (tap 1), from -3.625 to -3.5 mV (tap 8) and from 4.625 to 4.75 mV (tap 15), then "no trim figures over all taps: stopped at code 1 after 12 transients"; missed
   * - Trim step, taps 1, 8, 15, typical (0.8 to 2.0 mV)
     - 1.05 to 1.70 mV, met
     - up to 2.70, 3.44 and 4.07 mV, down to −0.59 mV, missed
     - no figure: "tap 1: trim search failed" (and taps 8 and 15), "no trim figures over all taps: stopped at code 21 after 600 transients"; missed
   * - Trim step, taps 1, 8, 15, fast_hot (0.8 to 2.0 mV)
     - 1.30 to 2.05 mV, missed by 0.05 mV
     - not run
     - no figure: "tap 1: trim search failed" (and taps 8 and 15), "no trim figures over all taps: stopped at code 30 after 600 transients"; missed
   * - Trim monotonic over 32 codes, slow_cold
     - yes, met
     - not run
     - no figure (trim step row), missed
   * - Trim monotonic over 32 codes, typical
     - yes, met
     - no, missed
     - no figure (trim step row), missed
   * - Trim monotonic over 32 codes, fast_hot
     - yes, met
     - not run
     - no figure (trim step row), missed
   * - Trim range below and above code 16, worst tap, slow_cold (4 sigma and the systematic offset)
     - −14.8 and +14.1 mV
     - not run
     - no figure (trim step row)
   * - Trim range below and above code 16, worst tap, typical (4 sigma and the systematic offset)
     - −18.0 and +17.3 mV
     - 10.4 and 7.8 mV at tap 1, 12.6 and 9.3 mV at tap 8
     - no figure (trim step row)
   * - Trim range below and above code 16, worst tap, fast_hot (4 sigma and the systematic offset)
     - −22.2 and +21.3 mV
     - not run
     - no figure (trim step row)
   * - Conversion less calibration trip point, taps 1, 8, 15, slow_cold, each to within a trim step (0.5 mV)
     - −0.12 and +1.54 mV at taps 1 and 15, mean of three seeds (mismatch), missed
     - not run
     - tap 1: "the decision under cal is not resolved at the capture at codes 14 to 14"; tap 8: "conversion decisions at code 12 from -0.820313 to -0.71875 mV were not resolved at the capture"; tap 15: −0.95 mV (step 1.19 mV); missed
   * - Conversion less calibration trip point, taps 1, 8, 15, typical, each to within a trim step (0.5 mV)
     - −0.05 mV at tap 8, mean of 30 seeds (mismatch), met
     - not run
     - −0.91, −2.16, −2.47 mV (steps 1.00, 1.75, 1.44 mV), missed
   * - Conversion less calibration trip point, taps 1, 8, 15, fast_hot, each to within a trim step (0.5 mV)
     - −0.72 and +0.83 mV at taps 1 and 15, mean of three seeds (mismatch), missed
     - not run
     - −1.78, −1.34, −3.09 mV (steps 1.25, 1.50, 2.44 mV), missed
   * - Sampling-instant spread, taps 1, 8, 15, slow_cold (100 ps)
     - 202 ps, missed
     - not run
     - 206 ps, missed
   * - Sampling-instant spread, taps 1, 8, 15, typical (100 ps)
     - 91 ps, met
     - not run
     - 70 ps, met
   * - Sampling-instant spread, taps 1, 8, 15, fast_hot (100 ps)
     - 53 ps, met
     - not run
     - 35 ps, met
   * - Held error with an ideal source, tap 15, slow_cold (1 mV), schematic in run P
     - 5.64 mV, missed
     - not run
     - 6.20 mV, missed
   * - Held error with an ideal source, tap 15, typical (1 mV), schematic in run P
     - 2.96 mV, missed
     - not run
     - 3.03 mV, missed
   * - Held error with an ideal source, tap 15, fast_hot (1 mV), schematic in run P
     - 3.45 mV, missed
     - not run
     - 3.44 mV, missed
   * - Held error with an ideal source, tap 1, slow_cold (1 mV), schematic in run P
     - 4.46 mV, missed
     - not run
     - 5.07 mV, missed
   * - Held error with an ideal source, tap 1, typical (1 mV), schematic in run P
     - 2.03 mV, missed
     - not run
     - 2.10 mV, missed
   * - Held error with an ideal source, tap 1, fast_hot (1 mV), schematic in run P
     - 1.54 mV, missed
     - not run
     - 1.51 mV, missed
   * - Attenuation of a 93.75 MHz sine through 3 kohm, worst tap, slow_cold (0.5 dB), schematic in run P
     - 0.58 dB, missed
     - not run
     - 0.56 dB at tap 1, missed
   * - Attenuation of a 93.75 MHz sine through 3 kohm, worst tap, typical (0.5 dB), schematic in run P
     - 0.31 dB, met
     - not run
     - 0.29 dB at tap 1, met
   * - Attenuation of a 93.75 MHz sine through 3 kohm, worst tap, fast_hot (0.5 dB), schematic in run P
     - 0.22 dB, met
     - not run
     - 0.21 dB at tap 15, met
   * - Held error after a full-scale step through 3 kohm, worst tap, slow_cold (printed, no budget), schematic in run P
     - 10.06 mV
     - not run
     - 9.71 mV at tap 1
   * - Held error after a full-scale step through 3 kohm, worst tap, typical (printed, no budget), schematic in run P
     - 2.82 mV
     - not run
     - 2.76 mV at tap 1
   * - Held error after a full-scale step through 3 kohm, worst tap, fast_hot (printed, no budget), schematic in run P
     - 1.35 mV
     - not run
     - 1.34 mV at tap 1

On the hand-drawn slice the systematic offset misses its budget at every corner and rises with the tap, from +2.2 mV at tap 1 to +5.0 to +7.8 mV at tap 15, where the schematic stayed within 0.6 mV. At slow_cold, tap 1, the offset deck finds a band of unresolved decisions about +2.3 mV and gives no figure. Conversion and calibration differ by −0.91 to −3.09 mV wherever the cal_conversion deck gives a figure, beyond the 0.5 mV budget at every tap and corner, and at tap 15 with the opposite sign to the schematic's means. The trim deck gives no figure at any corner. At slow_cold the search leaves unresolved decisions at code 0 on every tap, and at typical and fast_hot it reaches the deck's limit of 600 transients at codes 21 and 30, so the step, its monotonicity and the range are not shown on this slice.

Run P is on the slice of c4f0028. For the power row the slice's clock wiring, its trim bit cells and its tail changed (2cb2704 and 2d06e1c; note on power with a near-Nyquist input), and three of the decks were run again on it as run X: ``signoff sim signoff/kayo.toml BENCH --corner typical,slow_cold,fast_hot -j 1`` in a clean clone of 2d06e1c (offset and cal_conversion with ``--at tap=1,8,15``), one simulation at a time beside a sign-off run, 2026-12-26, no mismatch. The systematic offset at code 16 is +2.22, +3.66, +5.59 mV at taps 1, 8, 15, typical, +2.28, +3.66, +5.34 mV at fast_hot, and +4.41, +7.34 mV at taps 8 and 15, slow_cold, where tap 1 prints no figure (decisions from 2.25 to 2.375 mV not resolved at the capture). The sampling spread is 214, 70 and 35 ps at slow_cold, typical and fast_hot. Conversion less calibration trip point: −0.84, −1.84, −2.09 mV at typical (steps 1.00, 1.63, 1.38 mV), −1.66, −1.09, −2.59 mV at fast_hot (steps 1.25, 1.44, 2.31 mV), and −0.85, −0.42 mV at taps 8 and 15, slow_cold (steps 0.82, 0.91 mV), where tap 1 prints no figure (the decision under cal not resolved at the capture at code 14). Every one of these still misses its budget. The trim and tracking decks were not run again, so their run P figures are of the slice of c4f0028.

The sampling spread is 206 ps at slow_cold against 202 ps on the schematic, and it meets the budget at typical and fast_hot. The tracking figures, on the schematic of c4f0028 with its 4 µm tail, lie within 0.61 mV and 0.02 dB of run D's, so the held error with an ideal source still misses 1 mV at every corner and the attenuation misses 0.5 dB at slow_cold only. The decision deck was not part of run P, and the slice's decision figures are given in the note on the hand-drawn slice's offset.

Layout review
~~~~~~~~~~~~~

The points below come from reading layout/kayo_slice.tcl of c4f0028 and the layout page. The capacitances are those of the extraction that ``make extracted`` writes, summed by ``tclsh tools/wiring.tcl build/extracted/kayo_slice.spice`` and, for the neighbours, by net pair from the same capacitor lines.

- Input quad: M1A and M2A form the lower row, drawn upside down, and M2B and M1B the upper row, so each device's two halves lie on a diagonal of the 2 × 2 array and share its centroid, with a dummy at each row end. The right-hand devices are mirrored, so both sides' drains face the centre line alike. The gates of both rows meet hp and hn in the channel between the rows, which holds only hp, hn and the dummies' vss wires.
- Tail: its wires run under the lower row and over the upper one and join on two Metal4 lines 4.7 µm either side of the centre line, so dp and dn meet the tail alike (4.02 and 3.81 fF).
- Trim array: six columns of bit cells, three a side and mirrored about the centre line, in eleven rows on a 5 µm pitch. The outer columns hold bits 3, 1 and 0, the middle columns bit 4, and the inner columns the rest of bit 4, bit 2 and the rounding and centring cells. Each divider unit's bottom plate has its own via stack to the row's vss wire. The divider nodes of the two sides agree within 0.2 fF (bit 4: 55.25 and 55.45 fF) but carry 3.45 to 4.01 fF a cell against the 0.5 fF budget.
- dp and dn: each is a TopMetal1 strap over every column of its top units, joined under the bottom row and dropped to the quad at points mirrored about the centre line. They carry 46.40 and 46.48 fF against 12 fF. The largest shares are vss (14.5 and 14.7 fF) and their own bit-4 divider nodes (11.4 fF each), which lies in parallel with the trim units and enlarges the steps.
- Hold nodes: CHP and CHN are mirror images about the centre line, and hp and hn come down to the quad on Metal4 lines 2 µm either side of it with a vss line between them. They carry 19.28 and 19.48 fF against 8 fF, with the same neighbours on both sides: vss (11.3 and 11.7 fF), their own switch nodes (2.53 fF each) and their own first-stage nodes (1.02 and 0.99 fF).
- Latch outputs: outp and outn carry 14.95 and 14.60 fF against 8 fF, of which 2.42 fF is to the flip-flop's master node on outp and the same to its drawn copy on outn.
- Substrate and wells: every MOS is a single finger with its own guard ring, and each sampling switch and selector has its well on its own node (sp, sn, hp, hn), 2 µm from the next. Neither the kit's MOS model nor the extraction carries those wells' junctions, so the held nodes carry more than these figures.
- Clock and logic beside the quiet nodes: trk rises at the right edge to the driver row and vin and tap rise at the left edge between vss lines. hp and hn each carry 0.77 fF to clock and logic nets (0.37 fF to gd), alike, against the 0.04 fF budget. sp carries 1.02 fF (0.48 fF to calb) against 0.09 fF on sn, probably mostly between the tap selector's gate, which calb drives on the positive side only, and its own well on sp. vin carries 0.12 fF (0.09 fF to cal) against 0.04 fF, and tap 0.006 fF.

Offset after trim on the shared input
-------------------------------------

The calibration bench also places each slice's trip point after trim in the converter as the top level connects it. The fifteen slices sit on the vin row wire, fed by one source through 200 ohm, from the release of reset, so the logic calibrates with the input at 0.7125 V. After the trimmed sweep on each slice's own source, the host's level is walked 0.5 mV a sample across each tap in turn, with the other fourteen slices converting, and each offset is the midpoint of the last 0 and the first 1 less the tap's mean over that walk (``offset_connected_mv``, the row offset_after_trim_connected). Run T of the README (a clean clone of 8a586eb, three seeds a corner) gives 4.34 to 5.25 / 2.13 to 3.27 / 3.17 to 4.32 mV at typical / slow_cold / fast_hot against 4 mV, with every corner's mean below the taps (−2.5 to −0.7 mV), while the same trim words on each slice's own source give 2.23 to 3.24 / 1.65 to 2.25 / 2.64 to 3.31 mV.

Calibration trims each comparator with both inputs on its tap path, each through its own 3 kohm, and it cannot see what the shared input adds. While a slice evaluates, its pair's gates take charge from the held nodes, and the switches close on the falling edge before the first stage is reset, so the fifteen slices' reset charge has not settled on the shared vin at the next sample. The row stands open, and the attempts to gate the tracking on the reset are in that note.

Testbenches
-----------

Every deck that reads a decision reads it where the flip-flop captures it, at the falling crossing of clk at half the supply, and counts it only when outp and outn are more than half the supply apart there. The read is benches/capture.ngspice and the trip search is benches/bracket_start.ngspice with benches/bracket_step.ngspice, which the decks run with ngspice's ``source``. An unresolved trial moves neither end of a search's bracket, and a trip point counts only when resolved decisions of both signs bracket it within the deck's resolution. Otherwise the deck prints no figure and an echo line says why, with the outermost unresolved trials. The figures above this section come from the decks before that change, which took the sign of outp − outn at a fixed time (note on decisions read at a fixed time). ``make deck-cases`` plants a slice that never resolves in a copy of each design deck, and a read at the rise of clk in the decision deck, and fails unless each prints no figure. The read at the rise is also a fault of signoff/kayo_slice.toml on its decision row.

============================  ========================================================================================
Bench                         What it does
============================  ========================================================================================
benches/decision.sp           Slices on the ladder at taps 1 and 15 through 3 kohm, the deck of signoff/kayo.toml.
                              Bisects each trip point to 1 mV first, then applies 12.5 mV above and below it, less
                              half the wider bracket, and prints delay_ns when every decision is resolved at its
                              capture. Its stimulus and measurement are benches/decision_body.spice
benches/decision_slice.sp     The same body on taps 1 and 15 built from kit rppd segments and 1 pF cap_cmim in the
                              deck with the ladder's source impedance, the deck of signoff/kayo_slice.toml, whose
                              row is measured only when every cell in the deck is drawn
benches/offset.sp             One slice on the ladder (tap 8, or the tap given by ``--at tap=1,15``) through 3 kohm,
                              trim code 16. Bisects the trip point to 0.1 mV and prints offset_mv. Run it with
                              ``--samples 30`` for the spread, and without samples for the systematic offset
benches/tracking.sp           Slices at taps 1, 8 and 15, on an ideal source and through 3 kohm. Prints the held error
                              after a step from each reference (track_error_mv_ideal, track_error_mv_source) and the
                              attenuation of a 93.75 MHz full-scale sine over 32 samples (attenuation_db), through
                              tools/tracking_post.tcl. It reads the slice's inner nodes by their schematic names, so
                              run it with ``--schematic``
benches/sampling.sp           Slices at taps 1, 8 and 15 through 3 kohm. Bisects each trip point to 2 mV, steps the
                              input 60 mV across it at times swept from 2 ns before the clock edge to 1 ns after it,
                              and bisects the instant to 20 ps. Prints sampling_instant_ns_tapK for each tap that is
                              bracketed and sampling_spread_ps only when all three are
benches/trim.sp               Slices at taps 1, 8 and 15 through 200 ohm. Bisects the trip point of every trim code to
                              0.1 mV and prints, for each tap whose every code is bracketed, the smallest and
                              largest step, the range either side of code 16 and monotonicity, and the figures over
                              all taps with the step ratio only when every tap's are
benches/cal_conversion.sp     One slice on the ladder (tap 8, or the tap given by ``--at tap=1,15``) through 3 kohm.
                              Finds the code that the search keeps under cal and prints the conversion trip point there
                              against the tap, bracketed to 0.1 mV (cal_conversion_mv), the step to the next code and
                              the code. Run it with ``--samples`` and read the run folders with tools/cal_conversion.tcl
benches/skew.sp               Fifteen slices on the clock tree, inputs half an LSB above their taps through 3 kohm.
                              Times the rise of each slice's sampling switch gate and prints skew_gv_ps, the spread over
                              the fifteen, with the clock pin charge (clk_pin_ff) and the slice and tree power. Run it
                              with ``--samples 3`` and ``--schematic``, since it reads the slice's inner nodes by their
                              schematic names
============================  ========================================================================================
