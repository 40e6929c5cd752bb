Long benches: where the simulation time goes
============================================

The calibration and converter benches take almost all the simulation time of a sign-off run. Their CPU time follows the number of devices times the number of time points, because most of it is spent evaluating the PSP models. The cells are fixed, so this note looks at the time points of a clock cycle and at the nanoseconds that no row reads.

Time points of a cycle
----------------------

The run deck of ``signoff sim signoff/kayo.toml calibration --corner typical`` (mismatch sample 1, the cell before the selectors as it stood, schematic) was copied, stopped at 130 ns and made to write its time vector at every accepted point. It attempted 4609 points, of which 3534 were accepted and 1075 rejected, in 18416 iterations and 181 to 198 CPU-seconds (two runs on a loaded machine). The table counts the accepted points of the eleven cycles from 72.5 to 127.5 ns (calibration search) by their phase after the rise of the clock source. The untrimmed sweep (12.5 to 62.5 ns) gives 138 points a cycle with the same profile, so at reltol 2e-3 a calibration cycle costs no more than a conversion.

.. list-table::
   :header-rows: 1

   * - Phase
     - Activity of slice 8 and the clock
     - Points a cycle
   * - 0 to 0.6 ns
     - rising clock through the tree (ck8 at 0.17 ns), hold (trk falls at 0.20 ns), the slice's clock chain
     - 47.5 (35 %)
   * - 0.6 to 2.4 ns
     - first stage discharge (dp at 0.86 ns), latch regeneration (outp or outn at 1.1 to 1.4 ns)
     - 23.0 (17 %)
   * - 2.4 to 3.6 ns
     - falling clock, flip-flop capture (i8 at 2.77 ns), return to track (2.81 ns), latch reset (3.25 ns), tracking through 3 kohm
     - 57.8 (42 %)
   * - 3.6 to 5.0 ns
     - quiet, steps at the 200 ps maximum
     - 7.9 (6 %)

In the three busy phases the truncation error sets the steps, at 5 to 25 ps. The only breakpoints of a normal cycle are the four corners of the clock pulse. After each one ngspice restarts at first order with a tenth of the step before it (1.3 to 3.2 ps), which costs about 9 of the 136 points (7 %). The input bridges (clk, rst_n, i1 to i15) only queue digital events and force no analog point. The output bridges set breakpoints only when an output changes, which happens once every nine cycles during the search (the trim words) and once each for cal and ready, at about 3 points each, under 0.5 % of the run.

Changes
-------

Converter bench, 20 ns shorter
    The ramp starts at 282.55 ns and the sine at 1570 ns, so the first ramp sample falls two clock edges after the first code that ready flags (272.55 ns). The power and tap windows and the post step moved with them, and the run ends at 1735 ns.

The converter bench was checked on a window: its run deck (typical, no mismatch, the cell before the selectors as it stood) stopped at 420 ns against the changed deck stopped at 400 ns, which holds the same 23 first ramp samples. Ready rises at 267.78 ns in both, the first flagged code is 0 at 272.55 ns in both, and every comparator decision up to the ramp, the trim words, and the codes and comparator decisions of the 23 ramp samples are equal. The window took 15120 time points, 59215 iterations and 553 CPU-seconds before, and 14396, 56455 and 513 after. No whole converter run was made after the change.

For the calibration bench, reset released at 56.2 ns, one cycle earlier, with the trimmed sweep from the second clock edge after ready (322.55 to 412.55 ns) and a run of 418 ns, was run before and after the change (the cell before the selectors as it stood, not committed) with ``signoff sim signoff/kayo.toml calibration --corner typical``, three fixed-seed mismatch samples at once, schematic.

.. list-table::
   :header-rows: 1

   * - Sample
     - CPU-seconds before, after
     - Time points before, after
     - Iterations before, after
   * - 1
     - 527, 498
     - 15362, 14912
     - 61119, 59236
   * - 2
     - 533, 510
     - 15230, 14887
     - 61971, 60485
   * - 3
     - 535, 512
     - 15306, 14962
     - 62133, 60277

The time points fall by 2.2 to 2.9 % and the iterations by 2.4 to 3.1 %. The CPU time fell by 4.3 to 5.5 %, which includes the changing load of the machine. cal_cycles (52), the fifteen trim words of every sample and every untrimmed decision are unchanged. In sample 1, two of the 285 trimmed decisions moved: slices 5 and 7 trip one step lower, so their offsets after trim read −1.639 and −1.148 mV in place of −1.139 and −0.648 mV. Samples 2 and 3 keep every trimmed decision. The deck before the change with one unconnected source added, whose only effect is two breakpoints at 201.5 and 201.6 ns, moved the same two decisions of sample 1 and no other (typical, sample 1), so those two trips sit within the simulator's numerical resolution of a staircase step. The largest offset after trim is 2.185, 2.240 and 2.377 mV (2.185, 2.239 and 2.378 before). A few calibration votes differ in each sample (2 to 5 of 54 cycles), in the two cycles after reset is released, where the slices still sample the offset source that the shift moves, and in votes taken at the trim word that the search keeps, where the comparator is balanced. At slow_cold (same command, before against after) the same change took 427 to 441 CPU-seconds against 456 to 469, but changed one trim word in each of samples 2 and 3 (slices 3 and 12, offsets after trim moved by 1 mV), because the offset source still drives vin during calibration and its slope there moved with the shift. The calibration bench therefore keeps its timing (the change was reverted), and this change is listed here as tried and not kept.

Truncation-error factor and KLU
-------------------------------

Every long deck runs the logic through XSPICE bridges, and ngspice lowers the truncation-error factor trtol from its default of 7 to 1 for the whole circuit when a deck holds A devices ("Reducing trtol to 1 for xspice 'A' devices" in every run log); ``.options trtol`` cannot raise it again, but the control variable ``xtrtol`` sets it. The calibration deck, cut to a plain transient of 150 ns with no walk (no mismatch, typical, ``signoff sim`` of scratch copies, two to seven simulations at once on eight cores), gave:

.. list-table::
   :header-rows: 1

   * - Options
     - CPU-seconds
     - Time points, iterations
   * - committed before (SPARSE, trtol 1)
     - 381
     - 5736, 20346
   * - ``method=trap``
     - 295
     - 4194, 15473
   * - KLU
     - 305
     - 5735, 20361
   * - KLU, xtrtol 3
     - 223
     - 3765, 14815
   * - KLU, xtrtol 7
     - 167
     - 2624, 11610
   * - KLU, trap, xtrtol 7
     - 123
     - 1877, 8434

Three quarters of the time is the model load (288 of 381 s before), so the cost follows the iterations. With xtrtol 7 the whole calibration deck at typical stopped with "Timestep too small" in one of three mismatch samples with KLU (sample 2 at 238.98 ns, and again at the same time on a 300 ns copy) and in one of three with SPARSE (sample 3 at 258.61 ns); the other four runs had passed calibration when they were stopped by hand. The 300 ns copies of the three mismatch samples (eleven simulations at once on eight cores) then ran to their end with xtrtol 3: 7249 to 7626 points in 658 to 712 s with KLU and 799 to 850 s with SPARSE, against 11619 to 11914 points in 873 to 901 s with KLU alone. The converter deck therefore runs with KLU and xtrtol 3, at the same reltol of 2e-3 and 200 ps maximum step as before; trap was not tried on whole runs, and the decks keep gear.

The whole converter deck at typical with the former settings (a working-folder run, up to thirteen simulations on eight cores) took 85.3 CPU-minutes and 67661 time points; in run T of the README (six at once on six cores) KLU and xtrtol 3 took 51.7. Against the former settings they moved four of the fifteen trim words and four of the 256 ramp codes by one and kept every sine code, with a DNL of 0.0711 against 0.0755 LSB, a transition error of 3.718 against 3.717 mV and a sine power of 3.1027 against 3.1057 mW. At slow_cold the ramp figures of run T equal run A's.

The calibration deck does not. Its whole runs with KLU and xtrtol 3 at typical (a working copy of the decks with those settings, five simulations at once on six cores) moved two trim words of mismatch sample 1 by one code (slices 3 and 6) and its largest own-source offset from 2.231 to 2.730 mV, but in sample 2 the search kept word 7 in place of 9 on slice 12 and in place of 8 on slice 14, whose offsets after trim on their own sources then read −4.19 and −4.31 mV against −0.69 and −1.31 mV. Each such search takes its decisions by a majority of eight at a comparator that is balanced to within the simulator's resolution, and between words 7 and 8 the extracted slice's trim step is about 2.6 mV (slice 8, typical; trim_step in the open items), so one vote that goes the other way moves the slice by a whole step. The locked offset row, met with the default settings, would have been missed, so the calibration deck keeps them; its two runs with KLU and xtrtol 3 had taken 19.5 and 20.9 CPU-minutes.

Tried and not kept
------------------

KLU (``.options klu``)
    On the 130 ns calibration window and a 100 ns converter window (typical) it kept every decision and trim bit and took 11 to 19 % less CPU time at the same number of points. Whole calibration runs told otherwise. At typical it moved one or two trimmed decisions a run (sample 1: slices 7 and 13, sample 2: slices 11 and 12), as the unconnected source does, and with the calibration shift above, sample 2 stopped at 408.3 ns with "Timestep too small". A sign-off run that stops fails, so the decks kept the default solver then. The converter deck now uses KLU with xtrtol 3 (section above); the calibration deck does not.

Smooth clock edge
    A clock source of the same period and mid-rail slope with tanh edges in place of the pulse's corners removes the four breakpoints. On the 130 ns window it accepted 5.5 % fewer points but rejected more, took 14 % more iterations and more CPU time, and moved a decision of slice 7.

Maximum step of 1 ns
    The calibration window stopped at 73.3 ns with "Timestep too small".

The converter change takes about 1.1 % off each converter run. The decks hold almost no nanoseconds that no row reads any more, so a larger cut has to come from the cells or the solver.

The extracted slice
-------------------

Magic's netlist of the drawn slice holds every MIM unit as its own cap_cmim, a subcircuit of the kit with an inner node and a 55 mΩ series resistor, 347 of them a slice, and about 600 wiring capacitors between nets. Run J timed scratch copies of the run decks on the slice of 2b5e40f at typical, with no other change to the decks:

.. list-table::
   :header-rows: 1

   * - Deck and netlist
     - CPU-seconds
     - Time points, iterations
   * - Converter, 150 ns, schematic (two runs at once)
     - 274.7
     - 5344, 21342
   * - Converter, 150 ns, Magic's netlist (the same two at once)
     - 396.9
     - 5059, 17904
   * - Converter, 150 ns, Magic's netlist (four at once)
     - 355.7
     - 5205, 18919
   * - Converter, 150 ns, units merged and shorted dummies dropped (the same four)
     - 285.9
     - 5196, 18918
   * - Decision at typical, 100 C: schematic, Magic's netlist, shorted dummies dropped, units merged (four at once)
     - 58.2, 87.2, 83.7, 76.5
     - 

The extracted slice takes fewer iterations than the schematic, but each iteration costs more, and most of the difference is the units' inner nodes and stiff branches, which the merge removes without changing the circuit: every decision bench of the table on the extracted slice printed 2.25213 ns. Two more copies, the merged netlist with its coupling capacitors moved to ground and without them, took 253.8 and 242.4 s and show that the wiring capacitors cost about 10 %; they change the circuit and are not used. The benches therefore simulate the merged netlist that ``make extracted`` writes. The window is not the whole run, though. In the sign-off run M (eight cores, four runs at once) a whole converter run on the merged extracted slice took 56.4 to 60.2 CPU-minutes, against 39.4 to 40.1 on the schematic in run G under the same load, about 45 % more, because the ramp and the sine, which the window does not reach, switch the slices' wired nodes every cycle. The calibration runs took about 12 to 14 CPU-minutes against 8.7 to 10.1. The sign-off run therefore misses its 200 CPU-minutes with the extracted slice (README, CPU time), and the cut has to come from shorter first-stage and divider nodes (DR44) or fewer time points.

The machine
-----------

The CPU time of a run is the machine's as much as the deck's. The sign-off run of the README (run W, b40c128, two cores, nothing else running) spent 37.8 to 39.4 CPU-minutes a converter run and about 202 CPU-minutes in all. The same cells and decks, in an earlier run that day before the machine was restarted, gave every figure of the results to the last digit in 32.7 to 34.3 minutes a converter run and about 174 in all, and the design review gives 33 to 36 minutes a converter run for be3af51 on two cores. A two-core run of b40c128 that shared the machine with six other simulations took 51.2 CPU-minutes a converter run and was stopped; its times were not used. A budget in CPU-minutes therefore holds only with a margin for the machine: the converter cut above took about 1 % a run, and the calibration shift, not kept, about 5 %, while the machine moved the same runs by about 15 %.
