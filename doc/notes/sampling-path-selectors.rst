Comparator: one sampling path behind static selectors
======================================================

Calibration trimmed a different path from the one that converts. In conversion the positive held node was sampled by the vin switch with its own gate driver, and under cal by a second switch with a second driver from the tap path, so the trim removed the second switch's charge injection and feedthrough while conversion carried the first's. The cal_conversion deck on the cell before the change (``signoff sim signoff/kayo.toml cal_conversion --corner typical --at tap=8 --samples 30``, schematic, with mismatch, on the cell before the change with the drawn latch balance, run as it stood and not committed) gave a difference between the two modes with a sigma of 0.83 mV once one step's quantisation is taken out, against 0.5 mV.

Each input now has one clocked switch that samples in both modes. A static PMOS selector ahead of it passes vin while cal is low and the tap path while cal is high, and the negative input has a matched selector that is always on. The gates of the selectors do not move during a conversion, so they carry no sampling charge. With the selectors the same deck gives a sigma of 0.07 to 0.11 mV after quantisation at typical, tap 8, and the three-seed runs at slow_cold and fast_hot stay within one step's quantisation.

First attempt
-------------

Selectors of 10 µm with the 5 µm switches and the 46 fF hold capacitors of the cell before (runs on that cell as it stood, not committed). The difference between the modes met its aim at typical (mean −0.09 mV, sigma 0.11 mV after quantisation, 30 seeds) and at tap 1 at slow_cold and fast_hot, but the selectors cost track time at tap 1, slow_cold, where the PMOS devices have the least gate drive:

* the sampling-instant spread over taps 1, 8 and 15 grew from 149 to 255 ps at slow_cold (108 ps typical, 59 ps fast_hot), against 100 ps
* the attenuation of a 93.75 MHz sine through 3 kohm grew from 0.46 to 0.77 dB at slow_cold (0.43 dB typical, 0.29 dB fast_hot), against 0.5 dB
* the held error after a full-scale step through 3 kohm at tap 1 grew from 9.6 to 14.6 mV at slow_cold

A track-mode AC deck outside the project's tree (one slice at tap 1, slow_cold, vin through 3 kohm, loss at the held node at 93.75 MHz) compared selector widths: 0.44 dB without selectors, and with 5 µm switches 1.21, 0.89, 0.77, 0.70, 0.69, 0.71 and 0.86 dB at selector widths of 3, 5, 7, 10, 12, 16 and 20 µm, because beyond about 12 µm the selectors' junctions add more than their resistance saves. 7.5 µm switches took 10 µm selectors to 0.63 dB and 14 µm selectors to 0.62 dB.

Second attempt
--------------

Selectors of 14 µm, switches of 7.5 µm with dummies of 3.75 µm and gate drivers scaled with them (p 6 µm, n 1.5 µm), the hold capacitors unchanged (runs on that cell as it stood, not committed). At slow_cold the sampling-instant spread fell to 179 ps and the attenuation to 0.71 dB, both still over their budgets, and at typical they were 0.44 dB and a held error of 5.1 mV through 3 kohm. The difference between the modes held at typical (mean −0.08 mV, sigma 0.07 mV after quantisation), but at tap 15, fast_hot, the three seeds moved together to +1.64 to +2.05 mV (mean +1.87 mV), against −0.42 to +0.42 mV in the first attempt. The larger switch puts more charge on the selected source at the sampling edge, and the tap path's rppd at its bcs corner no longer matches the 3 kohm of the host's source, so the difference follows the resistor's corner again.

The cell returns to the first attempt's sizes, because the difference between the modes is what the offset after trim rests on, while the two plan budgets are missed by both attempts. The sampling-instant spread (255 ps) and the attenuation (0.77 dB) at slow_cold stand as open items, priced against the trim of the path that converts, as the plan foresees for the selectors' resistance.

Third attempt
-------------

The 10 µm selectors and 5 µm switches with hold capacitors of 4.5 µm square (about 30 fF at the kit's 1.5 fF/µm², both sides alike) in place of 5.5 µm (about 46 fF), to shorten the track time constant at every tap (runs on that cell as it stood before it was committed, schematic; its devices are those of the committed cell). The kT/C noise rises from about 0.30 to 0.37 mV rms a held node at 27 C, an estimate from the capacitor alone and not a simulation. The figures are ``signoff sim signoff/kayo.toml BENCH --corner C`` without mismatch unless a row says so, and the first attempt's are those of the cell with 46 fF.

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Figure, slow_cold / typical / fast_hot
     - First attempt (46 fF)
     - Third attempt (30 fF)
   * - Decision delay at slow_cold, 0 and 100 C (decision)
     - 1.42 and 1.70 ns
     - 1.50 and 1.78 ns
   * - Sampling-instant spread, taps 1, 8, 15 (sampling)
     - 255 / 108 / 59 ps
     - 202 / 91 / 53 ps
   * - Attenuation of a 93.75 MHz sine through 3 kohm, worst tap (tracking)
     - 0.77 / 0.43 / 0.29 dB
     - 0.58 / 0.31 / 0.22 dB
   * - Held error after a full-scale step through 3 kohm, worst tap (tracking)
     - 14.63 / 5.15 / 2.42 mV
     - 10.06 / 2.82 / 1.35 mV
   * - Held error with an ideal source, tap 15 and tap 1 (tracking)
     - 7.40 and 4.63 / 3.44 and 2.43 / 3.38 and 1.64 mV
     - 5.64 and 4.46 / 2.96 and 2.03 / 3.45 and 1.54 mV
   * - Estimated SNDR at slow_cold from spread and attenuation
     - 22.8 dB
     - 23.7 dB
   * - Conversion less calibration, quantisation-free copy, seeds 1 to 3, tap 15: slow_cold / fast_hot
     - +1.03, +1.09, +0.91 / +0.66, +0.59, +0.59 mV
     - +1.09, +1.09, +1.00 / +0.94, +0.81, +0.84 mV
   * - The same at tap 1: slow_cold / fast_hot
     - −0.16, −0.13, −0.09 / −0.22, −0.22, −0.19 mV
     - −0.06, −0.06, −0.06 / −0.22, −0.16, −0.19 mV
   * - cal_conversion deck, typical, tap 8, 30 seeds (mismatch): mean, sigma less quantisation
     - −0.09, 0.11 mV
     - −0.05, 0.03 mV
   * - Systematic offset at code 16, typical, taps 1, 8, 15 (offset)
     - +0.14, −0.05, +0.11 mV
     - +0.17, −0.05, −0.05 mV

The SNDR estimate follows the plan's figures for an ideal quantizer with a linear spread of sampling instants (25.8 dB at 0 ps, 25.4 dB at 100 ps, 23.0 dB at 300 ps), which fit a fixed quantisation noise plus a timing noise that grows as the square of the spread, less the attenuation at slow_cold. The cell before the selectors comes to 24.5 dB on the same arithmetic. The three-seed cal_conversion deck at slow_cold and fast_hot, taps 1 and 15 (with mismatch), gave means of −0.12 and +1.54 mV at slow_cold and −0.72 and +0.83 mV at fast_hot, each within one step's quantisation except tap 1, slow_cold (0.40 mV) and tap 15, fast_hot (0.81 mV), where one seed lands a code apart.

On a scratch deck with both cells side by side at tap 1, slow_cold, 12.5 mV above the tap through 3 kohm, the held difference of 13.6 mV fell to 5.3 mV 0.84 ns after ckd rose with 30 fF, against 5.9 mV with 46 fF, so the pair's gates take a larger share of a smaller held node (the design review, DR35), and the decision delay rises by 0.08 ns at both temperatures.

The decision row is met and the SNDR estimate at slow_cold rises by about 0.9 dB, while the sampling-instant spread and the attenuation still miss their budgets of 100 ps and 0.5 dB. The difference between the modes at tap 15, fast_hot, however, grows from +0.62 to +0.86 mV, with the three seeds within 0.13 mV of each other. The cause was not isolated. A smaller held node turns the same charge from the switch into a larger voltage, so the unequal source networks of the two modes at the sampling edge probably weigh more. Nor did the smaller node settle the previous decision's memory faster, since tap 15, slow_cold, moved from +1.01 to +1.06 mV. The cell first returned to the first attempt's sizes for that reason, and then took the 30 fF capacitors again, because the SNDR row at slow_cold is binding and the plan's arithmetic puts the first attempt under it (22.8 against 23 dB) and the third over it (23.7 dB), while 0.24 mV more at one tap and corner stays well inside the 4 mV row of the offset after trim. The 30-seed offset run at typical, tap 8 (the committed devices, with mismatch) gives a sigma of 3.34 mV against 3.14 mV with 46 fF. The fifteen-slice calibration bench at slow_cold (``signoff sim signoff/kayo.toml calibration --corner slow_cold --samples 2 -j 2``, schematic, with mismatch, on the third attempt's cell as it stood) gave a largest offset after trim of 2.27 and 2.28 mV over seeds 1 and 2, with mean residuals of +0.64 to +0.72 mV, against 1.77 to 2.31 mV and +0.51 to +0.65 mV over three seeds in the first attempt. The third seed was not run here, and the README gives every corner and seed of the committed cell from the sign-off run.

Mean at tap 15, slow_cold
-------------------------

In every attempt the three seeds at tap 15, slow_cold, sit together at about +1.6 mV (1.27 to 1.83 mV in the second attempt, 1.39 to 1.67 mV in the third), so the mean misses its 0.5 mV aim there while the spread is within quantisation. This is a systematic difference that the selectors uncover rather than cause. A copy of the deck outside the project's tree, with the rounding unit off and a voltage source in series with the positive tap path, finds both trip points at code 16 without quantisation: seed 1 at tap 15, slow_cold, gives 1.31 mV on the cell before the change and 1.03 mV on the first attempt. With a 10 ns clock period, twice the track time, the same seed gives 0.53 mV, so about half of the difference is memory of the previous decision that has not settled by the sampling edge. The memory settles through different networks in the two modes: under cal both inputs recover through rppd from the same tap, in conversion the positive input recovers through the host's source (3 kohm in the deck). Source capacitors of 4.25 µm in place of 3 µm gave 0.81 mV on the same seed, a 3 kohm rppd in place of the deck's source resistor gave 0.78 mV on a different set of samples, and neither was kept, because each costs attenuation that is already over budget.

The same quantisation-free copy, run on seeds 1 to 3 of the first attempt's runs, gives +1.01 mV at tap 15, slow_cold and +0.62 mV at tap 15, fast_hot, with seeds within 0.2 mV of each other, and −0.21 to −0.02 mV at tap 1 and at tap 8, typical. Tap 15 at fast_hot therefore misses the mean's aim as well, although the three-seed deck run reads +0.02 mV there, because its 1.8 mV step hides it.

The fifteen-slice calibration bench at slow_cold (``signoff sim signoff/kayo.toml calibration --corner slow_cold --samples 3``, on the first attempt's cell as it stood) gives a largest offset after trim of 1.77 to 2.31 mV, against 3.36 to 3.37 mV on the cell before (the design review, DR29), so the 4 mV row is met and the 2 mV stretch is missed in two of three seeds. The worst slices are 12 to 15, each positive, which is the difference left at the top taps.
