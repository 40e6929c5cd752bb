Comparator slice
================

kayo_slice is the cell that is placed fifteen times along the ladder, and the one that will be drawn. It contains the comparator kayo_comp, the flip-flop kayo_dff and a two-inverter buffer of the slice clock. Its subcircuit order is ``vin tap cal trim0 trim1 trim2 trim3 trim4 clk q vdd vss``.

Circuit
-------

The comparator is an NMOS-input double-tail latch with a track-and-hold on both inputs.

* Each input has one PMOS switch in series, with its n-well on the held node so that no body effect raises its threshold. The positive input has two such switches, one from vin and one from the tap, and cal chooses which of them is clocked. The negative input has one switch from the tap and an idle copy that matches the positive input's second switch. NMOS halves are left out, because at slow_cold they do not conduct anywhere in the 0.6 to 1.0 V range.
* Both inputs track while clk is low and are held from its rising edge on 5.5 µm square MIM capacitors (about 46 fF). Half-width dummy switches on both held nodes turn on as the switches open and take back their channel charge.
* Each tap path runs through about 3 kohm of rppd, and vin and both tap paths carry a 3 µm MIM capacitor (about 14 fF). Both inputs therefore see the same source when their switches open: vin sees the specified 200 ohm source shared by fifteen slices, 3 kohm for each slice when all kick together. The switches' charge then lands alike on both held nodes, in conversion and in calibration.
* The first stage is a pair of two 8/0.5 µm devices a side on a 2/0.5 µm tail in triode. Its nodes dp and dn precharge high while the local clock ckd is low. ckd lags clk by four inverters, so the hold switches open 90 to 170 ps before the tail turns on.
* The second stage and the latch use L = 0.3 µm (input devices 4 µm, latch NMOS 1.5 µm, PMOS 3 µm), because at minimum length they set most of the offset.
* The trim array hangs on dp. Bit b switches 2^b minimum MIM units (1.14 µm square), each over an equal divider unit, so that one unit moves dp by about half a unit of capacitance. dn carries a copy of the whole array held at code 16, so that both nodes match over every corner at the centre code. While cal is high, dn carries half a trim step more, so that the search rounds instead of truncating.

The reason for each size is written beside the device in the schematic. The design failures met on the way are in doc/notes (switch charge split by unequal source impedances, input switches off at 1.08 V).

Measured figures
----------------

All figures come from the schematic with junction areas and the estimated wire loads, without mismatch unless a row says otherwise. The runs are ``signoff sim signoff/kayo.toml BENCH --corner C`` on the committed cells with the decoupled ladder, 2026-12-23. The budgets are those of the comparator plan.

.. list-table::
   :header-rows: 1
   :widths: 40 30 12 18

   * - Figure
     - slow_cold / typical / fast_hot
     - Budget
     - Bench
   * - Decision delay, 12.5 mV about the trip point, 0 and 100 C
     - 1.42 and 1.68 ns at slow_cold
     - 2.0 ns
     - decision
   * - Held error after a full-scale step, vin through 3 kohm, worst tap
     - 8.87 / 3.27 / 2.44 mV
     - printed
     - tracking
   * - Held error with an ideal source, worst tap (tap 15, mostly the static pedestal)
     - 7.82 / 7.06 / 9.95 mV
     - 1 mV
     - tracking
   * - Held error with an ideal source, tap 1
     - 2.19 / 0.29 / 0.75 mV
     - 1 mV
     - tracking
   * - Attenuation of a 93.75 MHz sine through 3 kohm, worst tap
     - 0.42 / 0.17 / 0.06 dB
     - 0.5 dB
     - tracking
   * - Sampling-instant spread, taps 1, 8, 15
     - 155 / 76 / 41 ps
     - 100 ps
     - sampling
   * - Trip point under cal against conversion, taps 1 and 15
     - 0.27 and −0.55 / 0.23 and 1.58 / 0.61 and 1.05 mV
     - 0.5 mV
     - calibration_trip
   * - Systematic offset at code 16, taps 1, 8 and 15
     - +0.77, +2.08, +3.39 / +1.02, +2.05, +3.39 / +0.92, +1.77, +2.98 mV
     - ±2 mV
     - offset
   * - Offset sigma, tap 8, 30 seeds (mismatch)
     - 2.48 mV at typical (mean +1.88 mV)
     - 2.5 mV
     - offset
   * - Trim step, taps 1, 8, 15
     - 0.85 to 1.75 / 0.95 to 2.05 / 1.30 to 2.35 mV
     - 0.8 to 2.0 mV
     - trim
   * - Trim range below and above code 16, worst tap
     - −18.2 and +14.0 / −21.3 and +17.1 / −25.8 and +20.8 mV
     - ±13.3 mV
     - trim
   * - Trim monotonic over 32 codes
     - yes / yes / yes
     - 
     - trim

The systematic offset at code 16 rises with the tap, to +3.4 mV at tap 15 at slow_cold and typical and +3.0 mV at fast_hot, and stays within about 1 mV at tap 1. The 30-seed offset run (``signoff sim signoff/kayo.toml offset --corner typical --samples 30``) gives a sigma of 2.48 mV at tap 8, with a mean of +1.88 mV and a spread from −2.4 to +7.0 mV. The smallest range, 14.0 mV above code 16 at tap 1, slow_cold, therefore covers 4 sigma plus the largest systematic offset (13.3 mV).

The trip point under cal against conversion is the figure that the calibration relies on. The one-slice trip deck gives 0.2 to 1.6 mV, against 0.5 mV, with a resolution of its own of 0.5 to 1.0 mV. In the fifteen-slice calibration bench the slices also kick the ladder together, and without tap capacitors that left every slice about 3.6 mV positive after trim at slow_cold, because only the negative input sees the ladder's summed impedance in conversion (note on the offset after trim at slow_cold). With a 1 pF MIM on every tap the mean residual after trim is within 1 mV at every corner (README results). The open items list every budget above that is missed.

With an ideal source on vin the positive input's switch sees a stiff source while the negative one sees 3 kohm, so its charge splits unequally and leaves the static pedestal of the table. That case is the unbalanced one by design, because the converter's input is the specified 200 ohm source.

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

The pair of 20 µm a side loaded the held node so much that the 93.75 MHz attenuation reached 0.60 dB at slow_cold, so the cell keeps 16 µm. Runs with mismatch switched off for every group but one (12 seeds, the first variant) gave 2.2 mV for the pair, 2.5 mV for the second stage's input devices, 1.5 mV for the latch, 1.3 mV for the switches and 0.9 mV for the rest (the ladder, the MIM units, the precharge and clock devices), which left the second stage as the largest share. The same split on the final cell was started and not finished.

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
============================  ========================================================================================
