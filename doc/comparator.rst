Comparator slice
================

kayo_slice is the cell that is placed fifteen times along the ladder, and the one that is drawn (layout page). It contains the comparator kayo_comp and the flip-flop kayo_dff, both clocked straight from the tree. Its subcircuit order is ``vin tap cal trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 clk q vdd vss``, where trimb0 to trimb4 are the complements of the trim bits, which the calibration logic drives from the same registers.

Circuit
-------

The comparator is an NMOS-input double-tail latch with a track-and-hold on both inputs.

* Each input has one clocked PMOS switch, which samples in conversion and in calibration alike, so that the trim removes the very charge injection and feedthrough that conversion carries. Ahead of it a static PMOS selector chooses the source: on the positive input vin while cal is low and the tap path while cal is high, on the negative input the tap path through a matched selector that is always on. The selectors' gates do not move during a conversion, so they carry no sampling charge. Every switch and selector has its n-well on the node that it drives, so that no body effect raises its threshold. NMOS halves are left out, because at slow_cold they do not conduct anywhere in the 0.6 to 1.0 V range.
* Both inputs track while clk is low and are held from its rising edge on 4.5 µm square MIM capacitors (about 30 fF). The tree's clock reaches the switch gates through the comparator's trk inverter and one gate driver, with no buffer in the slice, so that local mismatch moves the sampling edge as little as possible. Half-width dummy switches on both held nodes turn on as the switches open and take back their channel charge.
* Each tap path runs through about 3 kohm of rppd, and vin and both tap paths carry a 3 µm MIM capacitor (about 14 fF). Both inputs therefore see about the same source when their switches open: vin sees the specified 200 ohm source shared by fifteen slices, 3 kohm for each slice when all kick together.
* The first stage is a pair of two 8/0.5 µm devices a side on a 2/0.5 µm tail in triode. Its nodes dp and dn precharge high while the local clock ckd is low. ckd lags clk by four inverters, so the hold switches open before the tail turns on.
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

The slice is drawn (layout page) and passes the kit's DRC and LVS, and its extracted netlist replaces the schematic in every bench of signoff/kayo.toml. Two things changed in the schematic with the drawing. The six wire-load capacitors on dp, dn, hp, hn, outp and outn are gone, because LVS cannot match an ideal element, and the trim units grew from 1.14 to 1.15 µm square, because 1.14 µm gives 1.2996 µm² and MIM.f asks 1.30 µm² of every device. Every unit scales alike, so the trim step grows by about 2 % and its ratios stay. The figures in the sections above come from the schematic before these two changes (runs D and W) and have not been rerun on it.

The benches simulate build/extracted/kayo_slice_merged.spice, which ``make extracted`` writes from signoff's C-only extraction with tools/merge_units.tcl. That step merges the MIM units that join the same two nets into one instance with m and drops the 81 dummy units whose plates are both on vss, and keeps every wiring capacitor. The kit's cap_cmim is a subcircuit with an inner node and a 55 mΩ series resistor, so the 347 units of a slice add 347 nodes and stiff branches. On a 150 ns window of the converter deck at typical, four such runs at once took 356 s with Magic's netlist and 286 s with the merged one, against 275 s for the schematic two at once (run J, in the note on simulation time). A whole converter run still takes about 45 % more CPU time than on the schematic (README, CPU time). Signoff checks the merged netlist against the schematic and against Magic's capacitance in its pex check.

The table compares the wiring that the extraction finds with the schematic's former estimate (``signoff extract signoff/kayo_slice.toml kayo_slice``, the sum of the C-only elements on each net, without the devices' own capacitance), before and after the lanes of the two sides were mirrored.

.. list-table::
   :header-rows: 1

   * - Node
     - Former schematic wire load
     - Extracted, 2b5e40f
     - Extracted, ae9fae2 (mirrored lanes)
     - Largest neighbours, ae9fae2
   * - dp / dn
     - 3 fF / 3 fF
     - 50.4 fF / 51.3 fF
     - 52.7 fF / 48.3 fF
     - dp: tb4 7.8 fF; dn: ub4 5.6 fF
   * - hp / hn
     - 2 fF / 2 fF
     - 23.2 fF / 25.0 fF
     - 23.1 fF / 23.4 fF
     - sp 4.0 / sn 3.6 fF, dp 2.2 / dn 2.2 fF, trc 1.2 / trn 1.2 fF
   * - outp / outn
     - 2 fF / 2 fF
     - 32.9 fF / 30.0 fF
     - 32.9 fF / 29.8 fF
     - outp: trim0 3.6 fF; both: lt 2.4 / 2.9 fF
   * - tb0 to tb4
     - none
     - 38.8, 51.9, 43.4, 63.1, 85.1 fF
     - 36 to 80 fF
     - vss, and one another
   * - ub0 to ub4
     - none
     - 42.8, 39.6, 50.7, 69.2, 86.1 fF
     - 37 to 85 fF
     - vss, and one another

On 2b5e40f the lane of hn ran 1.6 µm from dp's and 1.1 µm from tb3's for about 68 µm, so that when dp and dn fell together in a decision only hn was pulled down (2.6 fF from dp, 4.1 fF from tb3). That put the systematic offset at −22.0 mV at tap 8, typical, beyond the trim's range. The script now places the lanes of every pair of the two sides (dp and dn, hp and hn, each bit's two divider nodes, trc and trn, gv and gn, outp and outn) as mirror images about the array's centre line, and keeps 2.5 µm between the lanes of dp, dn, hp, hn, outp and outn and any other lane. The hold nodes now see the same neighbours at the same distance. dp still carries 4.4 fF more than dn, because dp's outer row of units lies next to the first row of dividers, which holds tb4.

The extracted slice moves these figures (no mismatch unless stated):

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted, ae9fae2
     - Run of the extracted figure
   * - Systematic offset at code 16, tap 8, typical
     - within 0.6 mV at every tap and corner (run D)
     - +6.5 mV
     - run K, offset
   * - Trip points at taps 1 and 15 in the decision bench, slow_cold, 0 C
     - within 0.6 mV (run D, offset deck)
     - +3.4 and +9.4 mV
     - run K, decision (kayo_slice)
   * - Decision delay at slow_cold, 0 C and 100 C
     - 1.47 and 1.75 ns (run H)
     - 1.80 to 2.31 ns at 0 C with tap 1, cycle 3 missing; at 100 C three of four decisions missing; no figure
     - run K, decision (kayo_slice)
   * - Trim step, taps 1, 8, 15, typical
     - 0.85 to 2.05 mV over all corners, monotonic (run D)
     - up to 2.70, 3.44 and 4.07 mV, with steps down to −0.59 mV, so not monotonic
     - run K, trim
   * - Trim range below and above code 16, typical
     - −18.0 and +17.3 mV at tap 8, the least over the three corners (run D)
     - 12.6 and 9.3 mV at tap 8 (10.4 and 7.8 mV at tap 1)
     - run K, trim
   * - Largest offset after trim, typical, three seeds (mismatch)
     - 0.83 to 1.26 mV (run H, seeds 2 and 3)
     - 2.22 to 4.33 mV, mean residual −1.86 to −1.46 mV
     - run K, calibration

Run K is ``signoff sim`` in the working folder, not a clean clone, with the design files of ae9fae2 (``signoff/kayo.toml offset``, ``trim`` and ``calibration --samples 3`` at typical, and ``signoff/kayo_slice.toml decision`` at slow_cold), up to eight runs at once. Run M, the clean-clone ``.ci/run`` of 9ef3b4e (the same design), gave the same trip points and decisions in both decision benches. The converter's sign-off figures on the extracted slice are in the README.

Two faults of the drawing remain, and both come from long first-stage and divider nodes. The decision is about 0.5 ns slower than on the schematic because dp and dn carry about 50 fF of wiring and outp and outn about 30 fF. The divider nodes carry 36 to 85 fF each, so each bit's step, C_T² / (C_T + C_D + C_wire), is no longer binary (bit 0 keeps about a fifth of its step and bit 4 about three fifths), the 32 codes are not monotonic and the range shrinks to about 8 to 14 mV a side. The tracking, sampling and skew benches were not run on the extracted slice, and tracking and skew read nodes inside the slice by their schematic names, so they run with ``--schematic``. The note on the slice layout's first cut gives every state of the wiring that was tried and the floorplan that would shorten those nodes.

Layout review
~~~~~~~~~~~~~

The script and the picture of ae9fae2 were read for the points below, and the extraction was read for the capacitances above.

- Input quad: the halves of M1 and M2 sit on the diagonals of a 2 × 2 array with dummies at the row ends, so both devices share a centroid. The right-hand devices are not turned over, so each device's drain is on its left and the drain wiring of dp and dn is not mirrored.
- Trim array: the units on dp and dn share one column pattern in the rows dp, dn, dn, dp, and the dummy ring surrounds the array. Bit 0, the rounding unit and the balance unit sit in the end columns, where dp and dn are one row apart.
- dp and dn: their lanes are mirror images, 36 µm apart, but their tracks are not, because the devices are not turned over and the array's dp rows border the dividers. dp carries 4.4 fF more than dn, most of it 2.2 fF more to tb4 than dn has to ub4.
- Hold nodes: the two hold capacitors sit side by side, and hp and hn now have the same neighbours within 0.4 fF (their switch nodes, their own first-stage nodes and their tap paths), 23.1 and 23.4 fF in all.
- Substrate and wells: every MOS has its own guard ring, each switch well sits on its own node 2 µm from the next, and the kit's latch-up rules pass.
- Clock beside the held nodes: the largest couplings of hp and hn are to their own switch nodes (sp 4.0 fF, sn 3.6 fF). Of the clock and switch-drive nets (clk, ckd, ckdb, gv, gn, gd, trk) only gv, gn and gd reach them, with 0.40 to 0.49 fF, alike on both sides.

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
