Calibration: offset after trim on the shared input
==================================================

The calibration bench met the 4 mV offset row at every corner and seed with each slice on its own source through 3 kohm, but in the converter as the top level connects it the worst slice sat near −4.8 mV at typical. The calibration bench now also measures each slice's trip point after trim on the host's input: one source through 200 ohm into the vin row wire, with the fifteen slices on the row as in kayo_core, and the level walked 0.5 mV a sample across each tap while the other fourteen slices convert (``offset_connected_mv``, the row offset_after_trim_connected). On the committed slice that row is missed, and it stands in the open items with its figures.

Cause
-----

While a slice evaluates, its pair's gates take charge from the held nodes, which fall by about 0.4 V at tap 15, typical (the pair's gate capacitance is about three times the 30 fF hold capacitor). The switches close again on the falling edge, before the first stage has been reset, so each slice dumps that charge into its source, and the pair's tail then creeps back up through the input device with the higher gate. On the taps and under cal every input recovers through its own 3 kohm. On vin the fifteen slices recover together through the 200 ohm source, and the shared node has not settled by the next sample: a scratch deck with code 16 on every slice and the input 4.5 mV above tap 15 (typical, no mismatch) found vin 10.3 mV above the source at the sampling edge. The held difference at slice 15 was then 5.5 mV above the applied 4.5 mV with the shared input, 2.6 mV above it with each slice on its own 3 kohm, and 0.5 mV above zero under cal. Calibration sees only the last, so the conversion trip point lies below the one that it nulls, most at the top taps, where the other fourteen slices all have their higher gate on vin.

The calibration bench on the committed slice at typical without mismatch (scratch copy of the deck with the walk alone, ``signoff sim`` on a scratch configuration) gave −1.35 to −4.28 mV after trim, a mean of −2.43 mV, with slice 15 worst at word 11.

Attempts
--------

Each attempt was made on scratch copies of the extracted slice and its schematic netlist, except the first, which was drawn, passed the kit's DRC and LVS, and was extracted. None is in the committed cell.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Change
     - Held error at the sampling edge, typical, slice 15 (shared input, own 3 kohm, cal)
     - Decision delay at slow_cold, 0 C and 100 C, and other effects
   * - Tracking gated by the reset: trk is the NOR of clk and ckd, with a 2/0.13 PMOS stack (drawn and extracted)
     - +2.3, +0.9 and +0.2 mV on the scratch netlist
     - 1.81 ns, and at 100 C no trip point at tap 1 (decisions from 3 to 4 mV unresolved at the capture); the held nodes track for 1.5 ns at slow_cold in place of about 2 ns
   * - The same with 1/0.13 PMOS, or with two inverters of L 0.5 µm delaying ckd
     - +0.7 to +1.0, +0.2 and 0 mV; 1.85 mV worst after trim at typical (delayed ckd)
     - no trip point at tap 1 at 100 C; 1.1 to 1.2 ns of tracking at slow_cold
   * - The NOR with a faster ckd chain (MI3 2/1, MI4 4/2 µm)
     - as the NOR
     - 1.72 and 1.95 ns, as the committed cell, but about 20 fF more switched a slice (estimate from the added gates and wires), some 90 µW against the power row's 9 µW of margin
   * - First-stage tail held at vdd by a PMOS on ckd, with and without the NOR
     - +0.4, +0.3 and 0 mV with the NOR
     - no trip point at tap 1, at 0 C and at 100 C: the tail must fall from vdd before the pair conducts
   * - Tail clamped to vdd less a threshold by an NMOS on ckdb, or a 0.15/4 µm bleeder on the tail
     - clamp and bleeder alone as the committed cell (+5.1 and +5.7 mV)
     - clamp: no trip point at tap 1 at 100 C; bleeder 1.70 and 1.93 ns
