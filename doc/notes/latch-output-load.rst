Comparator: systematic offset from the flip-flop on one latch output
====================================================================

After the front-end rework the offset at trim code 16 without mismatch still rose with the tap, to +3.4 mV at tap 15 (offset deck through 3 kohm, slow_cold and typical), against the ±2 mV budget. It was within about 1 mV at tap 1.

The flip-flop's input transmission gate hung on outp alone, so outp carried its junctions and, while the master was transparent during evaluation, the master node as well. outn had no such load. The heavier output rises later, so the latch favoured outn and the positive input needed more overdrive to win. The error is a latch offset referred to the input through the first stage's gain, and that gain falls as the pair's overdrive rises with the input level, so the referred offset grew with the tap.

Both latch outputs now drive equal inverters (n 0.3 µm, p 0.6 µm), and the flip-flop reads the inverter on outn, whose output is high when outp wins. The offset deck without mismatch then gave the figures below (``signoff sim signoff/kayo.toml offset --corner C --at tap=1,8,15`` on scratch copies of the slice netlist, before the trim array was changed).

.. list-table::
   :header-rows: 1

   * - Corner
     - Flip-flop on outp, taps 1, 8, 15
     - Equal inverters, taps 1, 8, 15
   * - slow_cold
     - +0.77, +2.08, +3.39 mV
     - −0.77, −0.98, −1.11 mV
   * - typical
     - +1.02, +2.05, +3.39 mV
     - −0.45, −0.77, −0.95 mV
   * - fast_hot
     - +0.92, +1.77, +2.98 mV
     - −0.48, −0.64, −0.83 mV

The decision delay at slow_cold stayed at 1.42 and 1.68 ns (0 and 100 C).
