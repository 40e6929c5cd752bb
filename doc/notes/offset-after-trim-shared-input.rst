Calibration: offset after trim on the shared input
==================================================

The calibration bench met the 4 mV offset row at every corner and seed with each slice on its own source through 3 kohm, but in the converter as the top level connects it the worst slice sits 4.3 to 5.3 mV below its tap at typical (run Q below). The calibration bench now also measures each slice's trip point after trim on the host's input: one source through 200 ohm into the vin row wire, with the fifteen slices on the row as in kayo_core, and the level walked 0.5 mV a sample across each tap while the other fourteen slices convert (``offset_connected_mv``, the row offset_after_trim_connected). On the committed slice that row is missed, and it stands in the open items with its figures.

Cause
-----

While a slice evaluates, its pair's gates take charge from the held nodes, which fall by about 0.4 V at tap 15, typical (the pair's gate capacitance is about three times the 30 fF hold capacitor). The switches close again on the falling edge, before the first stage has been reset, so each slice dumps that charge into its source, and the pair's tail then creeps back up through the input device with the higher gate. On the taps and under cal every input recovers through its own 3 kohm. On vin the fifteen slices recover together through the 200 ohm source, and the shared node has not settled by the next sample: a scratch deck with code 16 on every slice and the input 4.5 mV above tap 15 (typical, no mismatch) found vin 10.3 mV above the source at the sampling edge. The held difference at slice 15 was then 5.5 mV above the applied 4.5 mV with the shared input, 2.6 mV above it with each slice on its own 3 kohm, and 0.5 mV above zero under cal. Calibration sees only the last, so the conversion trip point lies below the one that it nulls, most at the top taps, where the other fourteen slices all have their higher gate on vin.

Run Q is ``signoff sim signoff/kayo.toml calibration --corner C`` of the committed deck in a working folder, three mismatch samples a corner, on a loaded machine (the deck then differed from this commit's in comments alone). On the shared input it gave 4.34, 4.73 and 5.25 mV after trim at typical, 2.32 and 2.13 mV at slow_cold and 4.32, 3.87 and 3.17 mV at fast_hot, with mean offsets of −2.46 to −2.37, −0.93 to −0.65 and −1.98 to −1.50 mV. The same trim words on each slice's own source gave 2.23 to 3.24, 1.65 to 1.85 and 2.64 to 3.31 mV. Seed 2 at slow_cold ran past the 60-minute time-out that the bench then had, with up to ten simulations on eight cores, and gave no figure. Run T of the README (a clean clone of 8a586eb) gave the same figures where run Q has them, and 3.27 mV on the shared input and 2.25 mV on its own sources for seed 2 at slow_cold. A scratch copy of the deck without mismatch gave −1.35 to −4.28 mV on the shared input, with slice 15 worst at word 11.

Attempts
--------

Each attempt was made on scratch copies of the extracted slice and its schematic netlist. The gated tracking of the first row was also drawn in the layout script, with its devices at the right end of the clock row, and passed the kit's DRC and LVS before it was extracted. None is in the committed cell. The held error is the held difference at slice 15 less the applied one at the sampling edge, at typical with code 16 on every slice and the input 4.5 mV above tap 15, on the shared input, on each slice's own 3 kohm, and under cal. The decision delay is the decision bench's at slow_cold, 0 C and 100 C, against 1.72 and 1.95 ns for the committed cell.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Change
     - Held error (shared input, own 3 kohm, cal) and offset after trim
     - Decision delay and other effects
   * - Tracking gated by the reset: trk is the NOR of clk and ckd, with a PMOS stack of 2/0.13 or 1/0.13 µm
     - +2.3, +0.9 and +0.2 mV (2/0.13); +0.7 to +1.0, +0.2 and 0 mV (1/0.13)
     - drawn and extracted: 1.81 and 1.84 ns at 0 C, and at 100 C no trip point at tap 1 (decisions within about 1 mV of it unresolved at the capture); the held nodes track for 1.5 ns at slow_cold on the scratch netlist (2/0.13) and 1.1 ns drawn (1/0.13)
   * - The NOR fed by ckd through two inverters of L 0.5 µm
     - +0.6, −0.1 and −0.1 mV; 0.7 to 1.9 mV below the taps after trim at typical (no mismatch)
     - 1.77 ns at 0 C, no trip point at tap 1 at 100 C; 1.2 ns of tracking at slow_cold
   * - The NOR (2/0.13) with a faster ckd chain, MI3 2/1 and MI4 4/2 µm
     - as the NOR; 0.7 to 2.4 and 0.9 to 2.9 mV below the taps after trim at typical and fast_hot (no mismatch)
     - 1.72 and 1.95 ns, but about 20 fF more switched a slice (estimate from the added gates and wires), some 90 µW, where the power row then had 9 µW to spare over the ramp and the near-Nyquist sine missed it (slice of 8a586eb), and after the power mend it has 67 µW to spare (note on power with a near-Nyquist input)
   * - First-stage tail held at vdd by a PMOS on ckd, with the NOR
     - +0.4, +0.3 and 0 mV
     - no trip point at tap 1, at 0 C and at 100 C: the tail must fall from vdd before the pair conducts
   * - Tail clamped to vdd less a threshold by an NMOS on ckdb, or a 0.15/4 µm bleeder on the tail
     - +4.7 and +5.7 mV on the shared input, as the committed cell
     - clamp: no trip point at tap 1 at 100 C; bleeder: 1.70 and 1.93 ns

Gating the tracking on the reset removes most of the error, and every form of it that was tried either shortens the tracking at slow_cold until the decision at tap 1 no longer resolves by the capture, or needs a faster clock chain whose switching the power row cannot carry. The row therefore stays open.
