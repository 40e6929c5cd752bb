Encoder
=======

kayo_encoder turns the fifteen flip-flop outputs I1 to I15 (I_k at tap k, counted from the bottom) into the code d[3:0]. It is static CMOS with majority-of-three bubble correction on its two upper bits, after the encoder of "Techniques to Mitigate Digital Bit Corruption in Silicon-on-Insulator Flash Analog-to-Digital Converters", Sections 7.1 and 7.3. The thesis counts its comparators from I0, so its maj(I6, I7, I8) is maj(I7, I8, I9) here.

========  ========================================================
Bit       Function
========  ========================================================
d3        maj(I7, I8, I9)
d2        maj(I3, I4, I5) and not maj(I7, I8, I9), or maj(I11, I12, I13)
d1        I2 ¬I4 + I6 ¬I8 + I10 ¬I12 + I14
d0        I1 ¬I2 + I3 ¬I4 + I5 ¬I6 + I7 ¬I8 + I9 ¬I10 + I11 ¬I12 + I13 ¬I14 + I15
========  ========================================================

Ports
-----

=============  =========  ===================================================
Port           Direction  Description
=============  =========  ===================================================
i1 to i15      in         Flip-flop outputs, each driven by about a minimum inverter
d0 to d3       out        Code, each loaded by 20 fF outside the cell
vdd, vss       supply     1.2 V, specified from 1.08 to 1.32 V
=============  =========  ===================================================

The subcircuit order is ``i1 ... i15 d0 d1 d2 d3 vdd vss``.

Circuit
-------

Each triple goes to a mirror majority gate (kayo_maj3, ten transistors), which gives the complement of the majority. An inverter turns the middle triple into d3, and an OAI21 forms d2 from the low and high triples' complements and d3 itself, which saves a second inverter. d1 is a NAND2 of an AOI22 and an AOI21, and d0 is a NAND4 of three AOI22 and one AOI21. The inverted even taps (I2 to I14) come from seven inverters that d1 and d0 share. The cell has 108 transistors, all at L = 0.13 µm, and the reason for each size is written beside it in the schematic.

The middle tap of each triple drives the majority gate's lighter input, because the even taps already drive an inverter. Every output stage is sized to drive its 20 fF load well inside the delay budget, and the gates that feed only one or two inputs stay near minimum.

Wire loads are estimated at 0.1 fF/µm. The encoder is placed below slice 8 of a row of fifteen slices at a 25 µm pitch, so the route from slice k is about 30 µm plus 25 µm for every slice between k and 8 (3.0 fF at i8 up to 20.5 fF at i1 and i15). These routes belong to the encoder, and the slice must not add them again. Internal nets carry 1 fF and each output 2 fF to its pin. The 25 µm pitch is an estimate until the slice is drawn.

Testbench
---------

benches/encoder.sp drives each input from a kit inverter (sg13g2_inv_1), which stands in for the flip-flop's output stage, fed from a PWL source with 100 ps edges. The sources carry the complement of the wanted thermometer code, because the inverter flips it. The control section builds every waveform, in this order:

#. the 16 clean codes, 2 ns each,
#. the 182 vectors of code c (0 to 15) with exactly one tap k inverted where k ≤ c − 2 or k ≥ c + 3, 2 ns each,
#. ten 5 ns samples that alternate codes 0 and 15, for power at 200 MS/s.

Every vector is sampled 40 ps before its end. The bench first checks that all fifteen inputs at the encoder's pins hold the intended pattern and prints ``vectors`` (the count of the 198 that did). It prints the figures only when all of them did and the transient reached its end, so a broken run prints no figure rather than a stale one.

=====================  ================================================================
Figure                 Meaning
=====================  ================================================================
bubble_errors          Bubble vectors with d3 or d2 unlike the true code c
clean_errors           Clean codes with any bit wrong
bubble_lsb_errors      Bubble vectors with d1 or d0 wrong (no correction there, so not zero)
delay_ns               Largest time from the last input crossing to the last output crossing within a vector, glitches included
power_uw               Encoder supply power over the last eight samples of the 0 and 15 pattern, loads included
=====================  ================================================================

Note that the set starts two taps from the transition on purpose, because at c = 7 an inverted I9 makes maj(I7, I8, I9) wrong.

You can run it with ``signoff sim signoff/kayo.toml encoder --corner slow_cold`` (or typical, fast_hot). A run takes about 30 s of CPU.

Results
-------

Schematic with estimated wire loads. The first three rows come from ``signoff sim signoff/kayo.toml encoder --corner CORNER``. The other three come from benches/encoder.sp in plain ngspice with the same header at the corner named, because signoff sim only knows the three corners.

============================  =======  =============  ============  ===  ========  ========
Corner                        vectors  bubble_errors  clean_errors  LSB  delay_ns  power_uw
============================  =======  =============  ============  ===  ========  ========
typical (tt, 1.2 V, 27 C)     198      0              0             64   0.37      28.2
slow_cold (ss, 1.08 V, 0 C)   198      0              0             64   0.64      23.4
fast_hot (ff, 1.32 V, 100 C)  198      0              0             64   0.26      33.9
ss, 1.08 V, 100 C             198      0              0             64   0.65      23.7
ff, 1.08 V, 100 C             198      0              0             64   0.37      22.4
ff, 1.32 V, 0 C               198      0              0             64   0.24      33.1
============================  =======  =============  ============  ===  ========  ========

The LSB column is bubble_lsb_errors. The budgets are 1.0 ns at slow_cold and 0.15 mW, so the encoder meets both with room. The delay figure is taken on a 10 ps grid.

As a check of the bench itself, the middle majority gate was given I8 on all three inputs (d3 = I8 with no correction) in a copy of the netlist. The bench then printed ``bubble_errors = 12`` at typical, which are the vectors with I8 inverted at c ≤ 5 or c ≥ 10.

Limits of this cut
------------------

The input and output wire loads are estimates from an assumed 25 µm slice pitch and an assumed placement below slice 8, and they must be revisited when the slice and the core are drawn. The bench does not run with mismatch, because a static gate with full-swing inputs has no matching-sensitive figure.
