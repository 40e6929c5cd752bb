Calibration: offset after trim above 4 mV at slow_cold
======================================================

The first full sign-off run of the calibration bench met the offset row at typical (2.42 to 3.50 mV over three mismatch samples) and at fast_hot (2.90 to 3.79 mV), but not at slow_cold: 4.85 and 4.68 mV in samples 1 and 3 (3.78 mV in sample 2). In sample 1 the two worst slices are 14 and 15, both at −4.8 mV after trim. The trim bench gives about 3.4 mV a step near the centre at slow_cold, so with rounding the residual should stay within 1.7 mV. The search has therefore ended one code away from the best one at these slices, which means that the trip point that the logic sees under cal (both inputs on the tap) and the one measured in conversion (vin through 3 kohm) differ by a few millivolts at 1.08 V near the top of the ladder.

The cause is not found yet. The row stands in the open items with these figures. The checks to make next are the trip point of one slice at tap 15, slow_cold, with cal high and with cal low at the same trim code, and the settling of the hold capacitors through the input switches, whose NMOS half is off at a 0.975 V input on a 1.08 V supply.

Second attempt
--------------

The front end was reworked (one PMOS switch a side, equal source impedance on both inputs, divided trim units, a longer second stage). The one-slice trip deck now puts the calibration trip point within 0.2 and 0.6 mV of the conversion one at taps 1 and 15, slow_cold. The fifteen-slice calibration bench (``signoff sim signoff/kayo.toml calibration --samples 3`` at each corner) gives 1.75 to 3.65 mV at typical, 1.84 to 4.17 mV at fast_hot and 4.96 to 5.10 mV at slow_cold. At slow_cold every slice ends positive, with a mean residual of +3.6 to +4.0 mV (about three trim steps of 1.1 mV), and one slice trips above the +5 mV end of the sweep. The search therefore still stops about three codes short in that bench, although the one-slice deck says it should not. What differs between the two (fifteen slices kicking the ladder together, the clock tree, cal and trim driven by kit buffers from the logic) is not yet separated by a run.

A check run since then separates the first of these. The offset deck at tap 8, slow_cold, gives +2.39 mV with the slice alone on the ladder and +4.55 mV with the fourteen other slices on their taps, each through its own 3 kohm (a scratch copy of benches/offset.sp with the other slices added, not committed). The neighbours therefore move the conversion trip point by about 2.2 mV through the shared ladder, and calibration cannot see it, because under cal both inputs take the same disturbed tap. A likely mechanism, not yet checked by a run, is the first-stage tail node, which floats while the inputs track and rises slowly from its evaluation level, pulling charge through every input path until the sampling edge: on vin each slice has its own source, but on the taps fifteen slices share the ladder's impedance. The next attempt is to settle that node early in the tracking phase (a tail reset cost about 0.3 ns of decision delay in a first try) or to give the taps a lower impedance, and to repeat this fifteen-slice offset check.

Third attempt
-------------

The shift that the neighbours cause was traced to the ladder. All fifteen slices push their switch and kickback charge into the taps at the same instants. Tap k of a ladder of sixteen equal segments R sees the sum of those currents through a summed transfer impedance of R k (16 − k) / 2, which is 3.2 kohm at tap 8 and 0.75 kohm at taps 1 and 15 with R of 100 ohm. That impedance adds to the 3 kohm of each tap path. The shared vin, by contrast, gives each slice the 3 kohm share of its 200 ohm source and nothing more. Under cal both inputs take the tap and see the same extra impedance, so calibration trims the comparator as if it were absent, and in conversion only the negative input carries it.

Scratch decks outside the project's tree (all fifteen slices on one vin through 200 ohm, tap 8, slow_cold, trim code 16, schematic without mismatch) tested the mechanism. With the trip point read from the second decision, the offset was +2.39 mV for the slice alone and +4.70 mV with its neighbours, +3.77 mV with half the segment resistance and +2.92 mV with a quarter. Read from the sixth decision, with the fifteen slices in their steady state, it was +7.23 mV with the landed ladder against +5.20 mV for the slice alone, +3.36 mV with a quarter of the resistance, and +1.70 mV with a 1 pF MIM on each tap (+4.70 mV alone). The tap capacitors also move the trip point under cal, so these conversion figures do not give the residual by themselves, and the calibration bench below does. A precharge of the first-stage tail to vdd during tracking was tried as well, because the tail node floats and creeps up while the inputs track. With the tail device widened from 2 to 3 µm to keep the decision delay (1.59 and 1.72 ns at slow_cold, against 1.81 and 1.99 ns at 2 µm), it made the shift worse (+5.98 mV with the neighbours against +3.05 mV alone, second decision), so it was not kept.

The calibration bench settled the choice (``signoff sim`` of the calibration bench at slow_cold, two mismatch samples, scratch copies of the ladder):

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Ladder
     - Offset after trim
     - Mean residual
   * - 100 ohm segments, as landed
     - 4.55 and 4.59 mV
     - +3.51 and +3.76 mV
   * - 25 ohm segments, 1 mA from the references
     - 2.74 and 3.72 mV
     - +1.21 and +1.73 mV
   * - 100 ohm segments and a 1 pF MIM on each tap
     - 1.87 and 2.22 mV
     - +0.07 and +0.38 mV

The ladder now carries a 26 µm MIM (about 1 pF) on every tap. The charge that a slice kicks into its tap then lands on that tap's capacitor and not across the ladder, while the reference current stays at 0.25 mA, within the 0.3 mA that the references allow. Segments of a quarter of the resistance would have needed 1 mA.

With the decoupled ladder the clean-clone sign-off run of f42ac13 (three seeds at each corner) gives a largest offset after trim of 1.81 to 2.32 mV at typical, 1.78 to 2.28 mV at slow_cold and 2.28 to 2.81 mV at fast_hot, so the row is met at every corner. The mean residual is now −0.36 to −0.02 mV at typical, +0.14 to +0.58 mV at slow_cold and −1.03 to −0.23 mV at fast_hot. At fast_hot it leans negative by up to about half a step, which the open items list as residual_centre. The one-slice figures of the comparator page (trip point under cal, systematic offset, trim step) moved by less than 0.1 mV with the tap capacitors, because one slice alone barely disturbs the ladder.
