Corner crossings
================

The three sign-off corners pair slow transistors with low supply, cold and slow passives, and fast transistors with high supply, heat and fast passives. The specification's ranges also allow the crossings of these, which no sign-off corner reaches. Before the corners count as closed, each block's shortest testbench is run once at every crossing. A block that stops working or misses a figure there is mended, and that case is kept as a row of the sign-off configuration or listed in signoff/pending.

The crossings run from their own configuration, benches/crossings.toml, with ``make crossings``. It is kept out of signoff/ because the specification asks for these runs outside CI, and ``make check`` runs every configuration in signoff/.

Crossings
---------

The references are 1.00 V and 0.60 V at every crossing.

==========================  ===========  ======  ===========  ============================
Crossing                    Transistors  vdd     Temperature  Resistors and capacitors
==========================  ===========  ======  ===========  ============================
slow_cold_typical_passives  ss           1.08 V  0 C          typical
fast_hot_low_supply         ff           1.08 V  100 C        typical
slow_cold_fast_passives     ss           1.08 V  0 C          bcs
fast_hot_slow_passives      ff           1.32 V  100 C        wcs
==========================  ===========  ======  ===========  ============================

The last two keep the supply and temperature of slow_cold and fast_hot and swap their passives.

Testbenches
-----------

==========  ====================  ===============================================  ================
Block       Testbench             Figure                                           Limit
==========  ====================  ===============================================  ================
Slice       benches/decision.sp   delay_ns, decision at 12.5 mV, taps 1 and 15     at most 2.0 ns
Encoder     benches/encoder.sp    bubble_errors, Bit3 or Bit2 wrong                0 vectors
Encoder     benches/encoder.sp    clean_errors, clean codes encoded wrong          0 codes
Encoder     benches/encoder.sp    delay_ns, inputs to d with 20 fF loads           at most 1.0 ns
Clock tree  benches/clocktree.sp  skew_ps                                          at most 10 ps
Clock tree  benches/clocktree.sp  duty_error_ps                                    at most 80 ps
Ladder      benches/ladder.sp     tap_error_mv, largest tap error                  below 0.5 mV
Ladder      benches/ladder.sp     reference_ma, current from vreft                 at most 0.3 mA
==========  ====================  ===============================================  ================

The decision delay limit is the specification's. It holds the row only at slow and 1.08 V, but the crossings judge it at every crossing. The other limits are the block budgets of the architecture (Blocks).

The ladder has no other testbench. benches/ladder.sp drives the ladder from the two references and loads every tap with its slice while tracking (clk held low through a kit buffer, vin at mid-scale through 200 ohm, trim at code 16). It takes the operating point and compares each tap with vrefb + k (vreft - vrefb) / 16 at the ladder's pins. Without mismatch the only error left is the rppd's own nonlinearity, a fraction of a microvolt, so the figure is listed as printed in the configuration.

Results
-------

The run was ``signoff run benches/crossings.toml -j 3`` on 2026-12-23, the command of ``make crossings`` with three cores, on the reworked slice and the ladder with 1 pF on each tap. Every figure is from the schematic, without mismatch, and the verdict was SIGNOFF PASS. The decision testbench finds each trip point first and overdrives it by 12.5 mV.

==================  ===========================  ===================  =======================  ======================  ======
Figure              slow_cold_typical_passives   fast_hot_low_supply  slow_cold_fast_passives  fast_hot_slow_passives  Status
==================  ===========================  ===================  =======================  ======================  ======
Decision delay      1.396 ns                     1.248 ns             1.369 ns                 1.240 ns                met
Bubble errors       0                            0                    0                        0                       met
Clean code errors   0                            0                    0                        0                       met
Encoder delay       0.61 ns                      0.39 ns              0.58 ns                  0.29 ns                 met
Clock skew          1.30 ps                      1.30 ps              1.17 ps                  1.43 ps                 met
Duty error          2.37 ps                      1.84 ps              2.07 ps                  1.10 ps                 met
Tap error           0.00008 mV                   0.00134 mV           0.00007 mV               0.00039 mV              met
Reference current   0.249 mA                     0.247 mA             0.275 mA                 0.226 mA                met
==================  ===========================  ===================  =======================  ======================  ======

No block stopped working or missed a figure at a crossing, so the crossings add no row. The decision delay is longer than on the landed slice (1.09 ns at the first crossing), whose second stage and latch were at minimum length and whose testbench overdrove the nominal tap rather than the trip point. No run separates those two causes. It keeps 0.6 ns of margin. The run took about 130 s of wall time on three cores.

Ladder under mismatch
---------------------

The crossings run without mismatch. With the kit's mismatch library the ladder misses its tap error budget. ``signoff sim benches/crossings.toml ladder --corner slow_cold_typical_passives --samples 10 -j 2`` (schematic, ten fixed-seed samples) gave a largest tap error of 0.25 to 1.04 mV, above 0.5 mV in three samples (0.58, 0.57 and 1.04 mV). The reference current stayed between 0.251 and 0.252 mA. The largest error of each sample fell on one of taps 3 to 13. This is not an effect of the crossing and it is not a row. The segments were then widened from 4 by 1.25 µm to 10 by 3.6 µm, and the same run gives 0.08 to 0.41 mV, with 0.249 mA with typical passives and 0.275 mA with bcs passives at 1.08 V, 0 C (see the note on the ladder's tap error).
