Comparator slice
================

kayo_slice is the cell that is placed fifteen times along the ladder, and the one that will be drawn. It contains the comparator kayo_comp, the flip-flop kayo_dff and a two-inverter buffer of the slice clock. Its subcircuit order is ``vin tap cal trim0 trim1 trim2 trim3 trim4 clk q vdd vss``.

Circuit
-------

The comparator is an NMOS-input double-tail latch with a track-and-hold on both inputs.

* The input switch connects the positive input to vin while cal is low and to the tap while cal is high. The negative input reaches the tap through an always-on copy of the same transmission gate, so both inputs see the same resistance.
* Both inputs are tracked on 5 µm square MIM capacitors (about 38 fF) while clk is low and held while it is high. The pair therefore sees one sampling instant at every tap, and the kickback of the pair lands on two equal hold capacitors, where it is common to both inputs.
* The first stage is a pair of two 8/0.5 µm devices a side on a 1/0.5 µm tail in triode. The long channel keeps the kit's fixed length and width mismatch small. Its nodes dp and dn precharge high while the local clock is low.
* The second stage is a cross-coupled latch whose outputs reset low while clk is low. The reset lags clk by two inverters, so that the flip-flop captures the decision first.
* The trim array hangs on dp: bit b switches 2^b minimum MIM units (1.14 µm square, about 2 fF) to ground through an NMOS switch scaled with the bit. Sixteen fixed units on dn centre the trim at code 16. While cal is high, dn carries a rounding capacitor half a unit larger than its counterpart on dp, so that the search rounds instead of truncating.

The reason for each size is written beside the device in the schematic.

Measured figures
----------------

All figures are from the schematic with junction areas and the estimated wire loads in the schematic.

=============================================  =========================  =======================================================
Figure                                         Value                      Run
=============================================  =========================  =======================================================
Decision delay, 12.5 mV overdrive, taps 1, 15  1.109 ns (0 C), 1.305 ns   ``signoff sim signoff/kayo.toml decision --corner slow_cold``
                                               (100 C); limit 2.0 ns
Trim step near the centre, slow_cold           3.0 to 3.4 mV per unit     ``signoff sim signoff/kayo.toml trim --corner slow_cold``
                                               (codes 9 to 15)
Trim step near code 9, fast_hot                4.9 to 6.3 mV per unit     ``signoff sim signoff/kayo.toml trim --corner fast_hot``
Sampling spread, taps 1, 8, 15                 0 ps at 10 ps resolution   ``signoff sim signoff/kayo.toml trim --corner slow_cold``
                                               (slow_cold and fast_hot)   and ``--corner fast_hot``
Trip point at code 0, slow_cold                −42, −63, −66 mV (taps     ``signoff sim signoff/kayo.toml trim --corner slow_cold``
                                               1, 8, 15)
Trip point at code 0, fast_hot                 −78, −90, −98 mV (taps     ``signoff sim signoff/kayo.toml trim --corner fast_hot``
                                               1, 8, 15)
=============================================  =========================  =======================================================

The trim steps come from runs that stopped at the bench's 30-minute limit, slow_cold after code 15 and fast_hot after code 10, so the upper half of the trim range and the figures that the bench prints at its end (step ratio, range either side) were not reached. The sampling spread comes from later runs of the bench, which now runs its sampling probe first and was stopped once the probe had printed. The bench also prints the sampling instant itself (2.19 ns at slow_cold, 2.24 ns at fast_hot, on a scale where the clock crosses half supply at 2.5 ns). That absolute figure is not used here, because the probe's two levels sit near the untrimmed trip point at code 16.

The trim step is two to four times the budget of the design review (0.65 to 1.6 mV, DR1), and it shrinks as the code rises, because each unit is a smaller share of the growing capacitance on dp. Rounding leaves a residual of up to half a step, up to about 3 mV at fast_hot, against the 4 mV limit of the offset after trim. A larger fixed capacitance on both first-stage nodes would reduce the step in proportion, at the cost of decision delay, and is the next change to the cell. The step stands in the open items until then.

Testbenches
-----------

============================  ========================================================================================
Bench                         What it does
============================  ========================================================================================
benches/decision.sp           Slices on the ladder at taps 1 and 15 through 200 ohm. Bisects each trip point first,
                              then applies 12.5 mV above and below it and prints delay_ns
benches/offset.sp             One slice on the ladder (tap 8, or the tap given by ``--at tap=1,15``) through 200 ohm,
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
