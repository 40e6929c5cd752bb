Calibration: offset after trim above 4 mV at slow_cold
======================================================

The first full sign-off run of the calibration bench met the offset row at typical (2.42 to 3.50 mV over three mismatch samples) and at fast_hot (2.90 to 3.79 mV), but not at slow_cold: 4.85 and 4.68 mV in samples 1 and 3 (3.78 mV in sample 2). In sample 1 the two worst slices are 14 and 15, both at −4.8 mV after trim. The trim bench gives about 3.4 mV a step near the centre at slow_cold, so with rounding the residual should stay within 1.7 mV. The search has therefore ended one code away from the best one at these slices, which means that the trip point that the logic sees under cal (both inputs on the tap) and the one measured in conversion (vin through 3 kohm) differ by a few millivolts at 1.08 V near the top of the ladder.

The cause is not found yet. The row stands in the open items with these figures. The checks to make next are the trip point of one slice at tap 15, slow_cold, with cal high and with cal low at the same trim code, and the settling of the hold capacitors through the input switches, whose NMOS half is off at a 0.975 V input on a 1.08 V supply.
