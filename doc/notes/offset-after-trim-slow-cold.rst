Calibration: offset after trim above 4 mV at slow_cold
======================================================

The first full sign-off run of the calibration bench met the offset row at typical (2.42 to 3.50 mV over three mismatch samples) and at fast_hot (2.90 to 3.79 mV), but not at slow_cold: 4.85 and 4.68 mV in samples 1 and 3 (3.78 mV in sample 2). In sample 1 the two worst slices are 14 and 15, both at −4.8 mV after trim. The trim bench gives about 3.4 mV a step near the centre at slow_cold, so with rounding the residual should stay within 1.7 mV. The search has therefore ended one code away from the best one at these slices, which means that the trip point that the logic sees under cal (both inputs on the tap) and the one measured in conversion (vin through 3 kohm) differ by a few millivolts at 1.08 V near the top of the ladder.

The cause is not found yet. The row stands in the open items with these figures. The checks to make next are the trip point of one slice at tap 15, slow_cold, with cal high and with cal low at the same trim code, and the settling of the hold capacitors through the input switches, whose NMOS half is off at a 0.975 V input on a 1.08 V supply.

Second attempt
--------------

The front end was reworked (one PMOS switch a side, equal source impedance on both inputs, divided trim units, a longer second stage). The one-slice trip deck now puts the calibration trip point within 0.2 and 0.6 mV of the conversion one at taps 1 and 15, slow_cold. The fifteen-slice calibration bench (``signoff sim signoff/kayo.toml calibration --samples 3`` at each corner) gives 1.75 to 3.65 mV at typical, 1.84 to 4.17 mV at fast_hot and 4.96 to 5.10 mV at slow_cold. At slow_cold every slice ends positive, with a mean residual of +3.6 to +4.0 mV (about three trim steps of 1.1 mV), and one slice trips above the +5 mV end of the sweep. The search therefore still stops about three codes short in that bench, although the one-slice deck says it should not. What differs between the two (fifteen slices kicking the ladder together, the clock tree, cal and trim driven by kit buffers from the logic) is not yet separated by a run.

A check run since then separates the first of these. The offset deck at tap 8, slow_cold, gives +2.39 mV with the slice alone on the ladder and +4.55 mV with the fourteen other slices on their taps, each through its own 3 kohm (a scratch copy of benches/offset.sp with the other slices added, not committed). The neighbours therefore move the conversion trip point by about 2.2 mV through the shared ladder, and calibration cannot see it, because under cal both inputs take the same disturbed tap. A likely mechanism, not yet checked by a run, is the first-stage tail node, which floats while the inputs track and rises slowly from its evaluation level, pulling charge through every input path until the sampling edge: on vin each slice has its own source, but on the taps fifteen slices share the ladder's impedance. The next attempt is to settle that node early in the tracking phase (a tail reset cost about 0.3 ns of decision delay in a first try) or to give the taps a lower impedance, and to repeat this fifteen-slice offset check.
