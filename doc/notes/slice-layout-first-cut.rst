Comparator slice layout: wiring on the first-stage nodes
========================================================

The drawn slice passes DRC and LVS, but its extracted netlist is slower and more offset than the schematic. Every figure below comes from ``signoff run signoff/kayo_slice.toml`` (the decision bench at slow_cold, 1.08 V, 0 C and 100 C, on the extracted slice with the ladder from its schematic, no mismatch) and from ``signoff extract signoff/kayo_slice.toml kayo_slice`` on the state of layout/kayo_slice.tcl named in each attempt, run in the working folder and not in a clean clone. For the committed state (ae9fae2) the clean-clone run M of 9ef3b4e gave the same decision figures. The capacitances are the sums of the extracted C-only elements on a net, without the devices' own capacitance.

Cause
-----

The script joins every net by one scheme: a stub from each pin to a Metal3 track in the channel beside its row, and a Metal4 line that ties a net's tracks together. No net is routed by hand, so nothing makes dp and dn, or hp and hn, mirror images, and the long Metal4 lines of the trim array's nodes add tens of femtofarads where the schematic had 3 fF of estimated wire load or none. The dynamic comparator converts an imbalance of the first-stage node capacitance into offset, and the extra capacitance on a divider node shrinks that bit's trim step (the step of bit k is C_T² / (C_T + C_D + C_wire) against C_T / 4 in the schematic).

Attempts
--------

.. list-table::
   :header-rows: 1

   * - State of the script
     - Extracted wiring
     - Decision bench, slow_cold
   * - One Metal4 spine a net at the right edge, tracks in the order of their names
     - outn to dp 4.9 fF, cal to dn 3.1 fF; clock chain nodes 43 to 57 fF on minimum inverters, so ckd came about half a period late; outp and outn 80 fF
     - no trip point within ±64 mV (both latch outputs low when read)
   * - Quiet nets (dp, dn, hp, hn, the switch and divider nodes) parted from the others by vss tracks and spines; nets that stay among the transistors joined on short Metal4 lanes beside their stubs; one TopMetal1 strap a row of units on dp or dn
     - ckd 12.6 fF, outp 30 fF; dp 78.8 fF and dn 74.6 fF, 18.4 fF of it between them on their adjacent spines
     - trip points +2.06 and +6.94 mV (tap 1, tap 15) at 0 C, +2.63 and +7.63 mV at 100 C; decisions 1.80 to 2.33 ns at 0 C with tap 1, cycle 3 missing, and at 100 C only tap 15, cycle 4 (2.17 ns)
   * - Every net but the ports and supplies on a lane; divider units in runs of one net, each run with one TopMetal1 strap, one Metal5 plate and one pin (2b5e40f)
     - dp 50.4 fF, dn 51.3 fF, with 6.6 fF from dp to tb4 and 5.5 fF from dn to ub1 among other unequal neighbours; hp 23.2 fF, hn 25.0 fF; divider nodes 38.8 (tb0) to 86.1 fF (ub4)
     - trip points −17.9 and −7.3 mV at 0 C, −16.9 and −6.9 mV at 100 C; decisions 1.80 to 2.31 ns at 0 C with tap 1, cycle 3 missing, and at 100 C only tap 15, cycle 4 (2.13 ns); no figure printed
   * - As the committed state, with the trim switches in a row of their own between the large capacitors and the array
     - dp 57.1 fF, dn 51.5 fF (dp to gn 5.6 fF, dn to hn 4.9 fF); divider nodes 29.5 to 70.6 fF
     - trip points −46.8 and −34.7 mV at 0 C; not kept
   * - As 2b5e40f, with the lanes of dp and dn, hp and hn, each trim bit's two divider nodes, trc and trn, gv and gn, and outp and outn placed as mirror images about the array's centre line, and 2.5 µm kept between the lanes of dp, dn, hp, hn, outp and outn and any other lane (committed, ae9fae2)
     - dp 52.7 fF, dn 48.3 fF (dp to tb4 7.8 fF, dn to ub4 5.6 fF); hp 23.1 fF, hn 23.4 fF, each with the same neighbours (its switch node 4.0 / 3.6 fF, its own first-stage node 2.2 fF, its tap path 1.2 fF); outp 32.9 fF, outn 29.8 fF; dp to hn and hn to tb3, 2.6 and 4.1 fF before, are gone
     - trip points +3.4 and +9.4 mV at 0 C, +3.8 and +10.3 mV at 100 C; decisions 1.80 to 2.31 ns at 0 C with tap 1, cycle 3 missing, and at 100 C only tap 15, cycle 4 (2.16 ns); no figure printed. At typical the offset deck gives +6.5 mV at tap 8 (−22.0 mV on 2b5e40f)
   * - As ae9fae2, with the divider units of each bit alternating between the two sides in their rows
     - tb4 153 fF and ub4 164 fF, 48 fF of it between them, because no two neighbouring units share a net and every unit needs a pin of its own
     - not simulated; not kept
   * - As ae9fae2, with the flip-flop and the latch-balance load moved up to the row under the drivers, next to the latch
     - outp 33.2 fF, outn 34.8 fF: the track beside the trim lines of the latch's channel, not the lane's length, carries most of it
     - not simulated; not kept
   * - As ae9fae2, with the sampling-switch drivers, the switches and the large capacitors below the quad, and the latch, the precharge devices, the tail devices and the trim switches in one row between the quad and the array; the flip-flop stays in the bottom row
     - dp 41.8 fF, dn 39.8 fF; hp 17.1 fF, hn 16.2 fF, but hn 1.0 fF to ckdb; outp 40.1 fF, outn 36.0 fF; divider nodes 34 to 77 fF, because each bit's divider units still spread over twelve rows of the array
     - trip points −10.3 and +0.1 mV at 0 C, −9.9 and −0.4 mV at 100 C; decisions 1.95 to 2.40 ns at 0 C with tap 1, cycle 3 missing, and at 100 C only tap 15, cycle 4 (2.25 ns); −9.9 mV at tap 8, typical; not kept

Next
----

The mirrored lanes took the systematic offset from about −20 mV to about +3 to +10 mV, which the trim covers, so the extracted slice now stands in every bench of the converter. Two faults remain. The decision at slow_cold is about 0.5 ns slower than on the schematic, because dp and dn carry about 50 fF of wiring and outp and outn about 30 fF, against 3 fF and 2 fF of estimated load before the drawing; most of it is the length of the dp and dn lanes (about 165 µm, from the precharge devices in the third row to the top of the trim array's dp rows) and the Metal3 tracks of the latch's channel, which run beside the trim lines across the cell. The trim array's divider nodes carry 36 to 85 fF of wiring each, so each bit's step C_T² / (C_T + C_D + C_wire) is no longer binary: bit 0 (C_T 2.2 fF, C_D 6.5 fF) loses about four fifths of its step and bit 4 about two fifths, the trim deck at typical finds the 32 codes not monotonic, with steps from −0.6 to +4.1 mV and ranges of 7.8 to 14.4 mV a side, and the calibration bench at typical leaves 2.2 to 4.3 mV after trim over three seeds. Moving the latch and the trim switches between the quad and the array (the last state of the table) shortened dp, dn, hp and hn by about a fifth but lengthened outp and outn to the flip-flop, and it left the divider nodes as they were. The next floorplan therefore keeps the flip-flop beside the latch, gathers each bit's divider units into one compact block next to its switch in place of spreading them over twelve rows, and keeps the clock chain's lanes clear of the hold nodes. The slice is also 97.6 µm wide, against the 25 µm pitch that the clock tree's and the encoder's wire loads assume.
