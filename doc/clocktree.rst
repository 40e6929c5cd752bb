Clock tree
==========

kayo_clktree buffers the 200 MHz clk into the fifteen slice clocks ck1 to ck15. It is a non-inverting two-stage driver placed at the middle of the slice row, below slice 8, that drives one spine running along the row. Every slice clock input hangs directly on the spine. Device mismatch in the driver then moves all fifteen edges together, and only the spine's wire resistance separates the slices.

Ports
-----

=============  =========  ===================================================
Port           Direction  Description
=============  =========  ===================================================
clk            in         200 MHz, 50 % duty, edges of 100 ps or less
ck1 to ck15    out        Slice clocks, ck_k at slice k, counted from the bottom tap
vdd, vss       supply     1.2 V, specified from 1.08 to 1.32 V
=============  =========  ===================================================

The subcircuit order is ``clk ck1 ... ck15 vdd vss``.

Circuit
-------

=======================  =====================  ==========================================
Stage                    Size (L = 0.13 µm)     Load
=======================  =====================  ==========================================
First inverter           n 6 µm, p 14.4 µm      second stage, about 80 fF
Second inverter          n 24 µm, p 52.8 µm     spine wire and fifteen slice inputs
=======================  =====================  ==========================================

The first stage keeps the clk pin light, so a 50 ohm source still gives a clean edge. The p to n ratio of the first stage was set at slow_cold for equal rise and fall delays through the pair, which is what holds the duty error.

The wire loads follow the placement. The slices sit in a row at the drawn pitch of 96 µm (layout page), and the spine is about 2 µm wide Metal3, so each segment is 48 squares at about 0.1 ohm, modelled as 4.8 ohm with 14.4 fF, and a 10 µm stub to each slice pin adds 1 fF. The clk route from the macro pin to the driver is 5 fF. The kit has no wire resistor model, so the segment resistance is a plain resistor. With a 1 µm spine at the 96 µm pitch the skew at slow_cold was 12.1 ps, over the 10 ps budget, and with the former driver (n 3 and 12 µm, p 7.2 and 26.4 µm) the edge at ck1 was 211 ps, so both the spine and the driver were doubled.

Testbench
---------

benches/clocktree.sp feeds a 200 MHz pulse with 100 ps edges through 50 ohm and loads each ck with 15 fF of kit cparasitic for the slice's gate and wire. The tree has its own supply source. The deck times the third period at the tree input and at every ck (50 % crossings) and prints these figures only if every measure was found:

=============  ==============================================================
Figure         Meaning
=============  ==============================================================
skew_ps        Largest spread over the fifteen ck of the rising or the falling edge
duty_error_ps  Largest deviation of a ck's high time from the high time at clk
delay_ps       clk to the latest ck rising edge
power_uw       Tree supply power over two periods, slice loads included
edge_ps        Slower 20 to 80 % edge at ck1, the end of the spine
=============  ==============================================================

Run it with ``signoff sim signoff/kayo.toml clocktree --corner C``. Each slice clock input is loaded with 30 fF, the 19.9 fF of wiring that the extraction finds on the drawn slice's clk and about 9 fF of gates. Since 2cb2704 the drawn slice's clk carries 15.3 fF of wiring, so the bench's 30 fF overstate each load by about 4.6 fF; the bench was not run again.

Results
-------

At the drawn pitch, with 30 fF on every ck (``signoff sim signoff/kayo.toml clocktree --corner typical,slow_cold,fast_hot``, working folder of the design of c4f0028, no mismatch):

===================================  =======  =============  ========  ========  =======
Corner                               skew_ps  duty_error_ps  delay_ps  power_uw  edge_ps
===================================  =======  =============  ========  ========  =======
typical (tt, 1.2 V, 27 C)            6.18     1.78           131       259       73
slow_cold (ss, 1.08 V, 0 C)          6.77     3.36           194       224       115
fast_hot (ff, 1.32 V, 100 C)         5.57     1.05           99        295       54
===================================  =======  =============  ========  ========  =======

The budgets are 10 ps of skew and 80 ps of duty error at slow_cold, which the tree meets. Its power in the bench, 0.26 mW at typical with its loads, is part of the converter's power row, since the tree runs on the core's vdd.

The figures below come from the tree before the drawn pitch, with a 25 µm pitch, a 1 µm spine, the former driver and 15 fF loads, and were not rerun.


Schematic with estimated wire loads, benches/clocktree.sp in plain ngspice with the header of each corner. The mismatch rows use the kit's mismatch library of the same corner with ``.option seed=1`` to ``3``.

===================================  =======  =============  ========  ========  =======
Corner                               skew_ps  duty_error_ps  delay_ps  power_uw  edge_ps
===================================  =======  =============  ========  ========  =======
typical (tt, 1.2 V, 27 C)            1.30     1.37           122       112       60
slow_cold (ss, 1.08 V, 0 C)          1.43     2.64           181       96.5      96
fast_hot (ff, 1.32 V, 100 C)         1.17     1.77           92        128       45
ss, 1.08 V, 100 C                    1.43     2.21           182       96.4      100
ff, 1.08 V, 100 C                    1.17     2.27           120       85.1      59
ff, 1.32 V, 0 C                      1.17     0.97           88        127       39
slow_cold, mismatch seeds 1 to 3     1.43     4.17 worst     184       96.8      99
fast_hot, mismatch seed 1            1.17     1.23           92        128       45
===================================  =======  =============  ========  ========  =======

The budgets are 10 ps of skew and 80 ps of duty error at slow_cold and about 0.45 mW, so the tree meets all three with room.

With the slice
--------------

The slice netlist (build/cells/kayo_slice.spice) appeared during this work. The same deck, with fifteen slices in place of the 15 fF loads (mid-scale vin, trim at code 16, the slices on their own supply), gave at slow_cold 0.35 ps of skew, 0.84 ps of duty error, 43.4 µW and 40 ps edges at the ck pins. The slice's clock input is lighter than the estimate.

The slice used to contain its own two-inverter clock buffer (n 0.3 µm and p 0.6 µm, then n 0.6 µm and p 1.2 µm). With the kit's mismatch library at slow_cold, the spread of the rising edge at the slices' internal clock was 21.6, 19.5 and 19.9 ps for seeds 1 to 3, against 0.35 ps at the ck pins. The comparators' skew budget of 10 ps was therefore missed inside the slice, not in the tree. The tree's own first version failed in the same way (see the design note on leaf buffers). The slice buffer is gone and the tree now drives each comparator and flip-flop directly, which brings the spread of the sampling edges to 4.9 to 8.1 ps (note on the sampling-edge skew). Each slice's clock pin then takes about 17.5 fF against the 15 fF of the bench, because the flip-flop and the comparator's own chain hang on it too.

Limits of this cut
------------------

The wire loads rest on the drawn slice pitch and on the driver at slice 8, and they must be revisited when the core is drawn. The mismatch rows and the crossings were run on the former tree only.
