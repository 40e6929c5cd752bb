Comparator slice layout: wiring on the first-stage nodes
========================================================

The first drawn slice passes DRC and LVS, but its extracted netlist is slower and more offset than the schematic, so it does not yet replace the schematic in the converter's benches. Every figure below comes from ``signoff run signoff/kayo_slice.toml`` (the decision bench at slow_cold, 1.08 V, 0 C and 100 C, on the extracted slice with the ladder from its schematic, no mismatch) and from ``signoff extract signoff/kayo_slice.toml kayo_slice`` on the state of layout/kayo_slice.tcl named in each attempt. The capacitances are the sums of the extracted C-only elements on a net, without the devices' own capacitance.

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
   * - Every net but the ports and supplies on a lane; divider units in runs of one net, each run with one TopMetal1 strap, one Metal5 plate and one pin (committed)
     - dp 50.4 fF, dn 51.3 fF, with 6.6 fF from dp to tb4 and 5.5 fF from dn to ub1 among other unequal neighbours; hp 23.2 fF, hn 25.0 fF; divider nodes 38.8 (tb0) to 86.1 fF (ub4)
     - trip points −17.9 and −7.3 mV at 0 C, −16.9 and −6.9 mV at 100 C; decisions 1.80 to 2.31 ns at 0 C with tap 1, cycle 3 missing, and at 100 C only tap 15, cycle 4 (2.13 ns); no figure printed
   * - As the committed state, with the trim switches in a row of their own between the large capacitors and the array
     - dp 57.1 fF, dn 51.5 fF (dp to gn 5.6 fF, dn to hn 4.9 fF); divider nodes 29.5 to 70.6 fF
     - trip points −46.8 and −34.7 mV at 0 C; not kept

Next
----

The trip point moves by tens of millivolts with the lanes that the script happens to choose, which is larger than the trim range (about 14 mV a side). dp and dn, and hp and hn, need a routing that is drawn as a mirror image about the slice's centre line: the right-hand devices of the quad and of the latch turned over, their lanes at equal distances from the centre, and the trim array's two nodes strapped on TopMetal1 to one landing each on that line. The divider nodes need their units next to their own switch, so that each node's wiring stays small against its MIM (about 11 fF for bit 0 to 180 fF for bit 4, four units of about 2.9 fF for each unit of the bit's weight). The slice is also 90.3 µm wide, against the 25 µm pitch that the clock tree's and the encoder's wire loads assume.
