Comparator slice
================

kayo_slice is the cell that is placed fifteen times along the ladder, and the one that will be drawn. It contains the comparator kayo_comp and the flip-flop kayo_dff, both clocked straight from the tree. Its subcircuit order is ``vin tap cal trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 clk q vdd vss``, where trimb0 to trimb4 are the complements of the trim bits, which the calibration logic drives from the same registers.

Circuit
-------

The comparator is an NMOS-input double-tail latch with a track-and-hold on both inputs.

* Each input has one PMOS switch in series, with its n-well on the held node so that no body effect raises its threshold. The positive input has two such switches, one from vin and one from the tap, and cal chooses which of them is clocked. The negative input has one switch from the tap and an idle copy that matches the positive input's second switch. NMOS halves are left out, because at slow_cold they do not conduct anywhere in the 0.6 to 1.0 V range.
* Both inputs track while clk is low and are held from its rising edge on 5.5 µm square MIM capacitors (about 46 fF). The tree's clock reaches the switch gates through the comparator's trk inverter and one gate driver, with no buffer in the slice, so that local mismatch moves the sampling edge as little as possible. Half-width dummy switches on both held nodes turn on as the switches open and take back their channel charge.
* Each tap path runs through about 3 kohm of rppd, and vin and both tap paths carry a 3 µm MIM capacitor (about 14 fF). Both inputs therefore see the same source when their switches open: vin sees the specified 200 ohm source shared by fifteen slices, 3 kohm for each slice when all kick together. The switches' charge then lands alike on both held nodes, in conversion and in calibration.
* The first stage is a pair of two 8/0.5 µm devices a side on a 2/0.5 µm tail in triode. Its nodes dp and dn precharge high while the local clock ckd is low. ckd lags clk by four inverters, so the hold switches open before the tail turns on.
* The second stage and the latch use L = 0.3 µm (input devices 4 µm, latch NMOS 1.5 µm, PMOS 3 µm), because at minimum length they set most of the offset. The flip-flop reads outp, and 3 fF on outn matches its load, so that the latch sees the same load on either side.
* The trim is split over dp and dn. On dp, bit b grounds 2^b minimum MIM units (1.14 µm square) through an NMOS while the bit is high. On dn, the same units are grounded through the same NMOS switches while the bit is low, driven by the complementary trim lines. Each unit sits over a divider of three units, so that switching it moves its node by a quarter unit. A code therefore moves capacitance from one node to the other, and dp and dn together keep the same capacitance at every code, which keeps the step even over the 32 codes. A quarter unit more on dn centres code 16. While cal is high, dn carries half a trim step more, so that the search rounds instead of truncating.

The reason for each size is written beside the device in the schematic. The design failures met on the way are in doc/notes (switch charge split by unequal source impedances, input switches off at 1.08 V, the flip-flop on one latch output, the trim step falling with the code, the sampling-edge skew from the slice clock buffer).

Measured figures
----------------

All figures come from the schematic with junction areas and the estimated wire loads, without mismatch unless a row says otherwise. The runs are ``signoff sim signoff/kayo.toml BENCH --corner C`` on the committed cells, 2026-12-23. The budgets are those of the comparator plan.

.. list-table::
   :header-rows: 1
   :widths: 40 30 12 18

   * - Figure
     - slow_cold / typical / fast_hot
     - Budget
     - Bench
   * - Decision delay, 12.5 mV about the trip point, 0 and 100 C
     - 1.41 and 1.69 ns at slow_cold
     - 2.0 ns
     - decision
   * - Held error after a full-scale step, vin through 3 kohm, worst tap
     - 9.58 / 2.87 / 1.32 mV
     - printed
     - tracking
   * - Held error with an ideal source, tap 15 (mostly the static pedestal)
     - 7.22 / 5.80 / 8.51 mV
     - 1 mV
     - tracking
   * - Held error with an ideal source, tap 1
     - 2.21 / 0.36 / 0.95 mV
     - 1 mV
     - tracking
   * - Attenuation of a 93.75 MHz sine through 3 kohm, worst tap
     - 0.46 / 0.20 / 0.09 dB
     - 0.5 dB
     - tracking
   * - Sampling-instant spread, taps 1, 8, 15
     - 149 / 70 / 38 ps
     - 100 ps
     - sampling
   * - Sampling-edge spread over fifteen slices on the tree, three seeds (mismatch)
     - 4.9 to 8.1 ps at slow_cold
     - 10 ps
     - skew
   * - Trip point under cal against conversion, taps 1 and 15
     - −0.23 and +0.39 mV at slow_cold, +0.27 and +1.55 mV at fast_hot (deck resolution 0.42 to 0.92 mV)
     - 0.5 mV
     - calibration_trip
   * - Systematic offset at code 16, taps 1, 8 and 15
     - −0.45, −0.39, −0.36 / −0.14, −0.14, +0.14 / −0.08, +0.11, +0.45 mV
     - ±2 mV
     - offset
   * - Offset sigma, tap 8, 30 seeds (mismatch)
     - 2.86 mV at typical
     - 2.5 mV
     - offset
   * - Trim step, taps 1, 8, 15
     - 0.80 to 1.30 / 0.95 to 1.65 / 1.25 to 1.90 mV
     - 0.8 to 2.0 mV
     - trim
   * - Trim range below and above code 16, worst tap
     - −14.1 and +13.4 / −17.5 and +16.7 / −21.5 and +20.6 mV
     - ±(4 sigma + systematic)
     - trim
   * - Trim monotonic over 32 codes
     - yes / yes / yes
     - 
     - trim

The systematic offset at code 16 is within 0.5 mV at every tap and corner, since both latch outputs carry the same load. The 30-seed offset run (``signoff sim signoff/kayo.toml offset --corner typical --samples 30``) gives a sigma of 2.86 mV at tap 8, with a mean of −0.16 mV and a spread from −7.1 to +5.7 mV, over the 2.5 mV budget, and the next section gives the shares and the spread between sample sets. The smallest range, 13.4 mV above code 16 at slow_cold, covers 4 sigma plus the largest systematic offset (11.9 mV) at 2.86 mV, and would cover it up to a sigma of 3.2 mV. The trim step ratio over all taps and corners is 2.38 against 2.5, with the smallest step exactly at the 0.8 mV budget at tap 1, slow_cold.

The trip point under cal against conversion is the figure that the calibration relies on. The one-slice trip deck places it only to within half a trim step, so its figures meet the 0.5 mV budget as estimated but cannot show it. In the fifteen-slice calibration bench the slices also kick the ladder together, and without tap capacitors that left every slice about 3.6 mV positive after trim at slow_cold, because only the negative input sees the ladder's summed impedance in conversion (note on the offset after trim at slow_cold). With a 1 pF MIM on every tap the mean residual after trim is within about 1 mV at every corner (README results). The open items list every budget above that is missed or not shown.

With an ideal source on vin the positive input's switch sees a stiff source while the negative one sees 3 kohm, so its charge splits unequally and leaves the static pedestal of the table. That case is the unbalanced one by design, because the converter's input is the specified 200 ohm source. The sampling-instant spread comes from the PMOS switch's resistance at tap 1, which at 0.6 V on 1.08 V is about three times what it is at 1.0 V. Stronger switch-gate drivers alone gave 152 ps, 7.5 µm switches 108 ps, and 10 µm switches 97 ps, the last at the cost of 17.6 mV of ideal-source pedestal at tap 15 and about 0.3 mV more offset sigma on the same seeds, so the cell keeps 5 µm (sampling and tracking decks at slow_cold on scratch copies of the slice netlist, before the final trim and clock changes).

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

The same split was run on the cell with the complementary trim array (30 seeds each at typical, tap 8, every other device with its mismatch off through the kit's ``mm_ok`` switch): 1.91 mV for the pair, 1.38 mV for the second stage's input devices, 0.99 mV for the latch and its tail, 1.25 mV for the hold, idle and dummy switches and 0.04 mV for the switch-gate drivers. These add in quadrature to 2.84 mV against 3.15 mV for the whole cell on the same seeds, which leaves about 1.4 mV for the rest (the trim array and its switches, the ladder, the precharge devices and the flip-flop). Note that the kit draws the samples in netlist order, so two cells that differ by a device see different samples for the same seeds, and a 30-seed sigma then moves by about 13 % (one standard error) from sampling alone. Cells that differed only by the output inverters, the trim switches or the slice clock path gave 2.90, 3.15 and 3.48 mV, a later version 2.32 mV, and the committed cell gives 2.86 mV. Where only sizes or connections changed, the seeds drew the same samples: feeding the flip-flop from outp again shifted every seed's offset by +2.50 mV (spread of the difference 0.05 mV) and left the sigma at 3.50 against 3.48 mV, and taking the sampling edge from the slice buffer again left it at 3.47 mV. A pair of L 0.7 µm and second-stage input devices of L 0.45 µm took 3.15 to 2.98 mV on the same seeds, but the decision delay to 1.70 and 2.02 ns at slow_cold, so it was not kept.

Testbenches
-----------

============================  ========================================================================================
Bench                         What it does
============================  ========================================================================================
benches/decision.sp           Slices on the ladder at taps 1 and 15 through 3 kohm. Bisects each trip point first,
                              then applies 12.5 mV above and below it and prints delay_ns
benches/offset.sp             One slice on the ladder (tap 8, or the tap given by ``--at tap=1,15``) through 3 kohm,
                              trim code 16. Bisects the trip point to 0.05 mV and prints offset_mv. Run it with
                              ``--samples 30`` for the spread, and without samples for the systematic offset
benches/tracking.sp           Slices at taps 1, 8 and 15, on an ideal source and through 3 kohm. Prints the held error
                              after a step from each reference (track_error_mv_ideal, track_error_mv_source) and the
                              attenuation of a 93.75 MHz full-scale sine over 32 samples (attenuation_db), through
                              tools/tracking_post.tcl
benches/sampling.sp           Slices at taps 1, 8 and 15 through 3 kohm. Steps the input 60 mV across each trip point
                              at times swept from 2 ns before the clock edge to 1 ns after it, and prints
                              sampling_instant_ns_tapK and sampling_spread_ps, or nothing when a decision does not
                              change inside that window
benches/trim.sp               Slices at taps 1, 8 and 15 through 200 ohm. Bisects the trip point of every trim code to
                              0.1 mV and prints the smallest and largest step, the range either side of code 16,
                              monotonicity and the step ratio
benches/calibration_trip.sp   Slices at taps 1 and 15 through 3 kohm and through 100 ohm. Finds the code at which the
                              decision flips with cal high, the conversion trip points at the codes either side of it,
                              and the trip point through 3 kohm against 100 ohm at the same code
benches/skew.sp               Fifteen slices on the clock tree, inputs half an LSB above their taps through 3 kohm.
                              Times the rise of each slice's vin switch gate and prints skew_gv_ps, the spread over
                              the fifteen, with the clock pin charge (clk_pin_ff) and the slice and tree power. Run it
                              with ``--samples 3``
============================  ========================================================================================
