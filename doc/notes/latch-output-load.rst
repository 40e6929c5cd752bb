Comparator: systematic offset from the flip-flop on one latch output
====================================================================

After the front-end rework the offset at trim code 16 without mismatch still rose with the tap, to +3.4 mV at tap 15 (offset deck through 3 kohm, slow_cold and typical), against the ±2 mV budget. It was within about 1 mV at tap 1.

The flip-flop's input transmission gate hung on outp alone, so outp carried its junctions and, while the master was transparent during evaluation, the master node as well. outn had no such load. The heavier output rises later, so the latch favoured outn and the positive input needed more overdrive to win. The error is a latch offset referred to the input through the first stage's gain, and that gain falls as the pair's overdrive rises with the input level, so the referred offset grew with the tap.

outn now carries 3 fF to match the flip-flop's load on outp. Two equal inverters on both outputs, with the flip-flop reading the one on outn, balanced the latch as well (−0.45 to −1.11 mV at every tap and corner on a scratch copy of the slice), but their switching outputs cost about a tenth of a calibration run's simulation time, so the cell kept the capacitor. A wire-load capacitor disappears from the drawn slice and LVS cannot see it, so it was then replaced by a copy of the flip-flop's input load on outn: an NMOS of 0.3 µm and a PMOS of 0.6 µm held on as the input transmission gate, into an inverter of the same sizes as the master's, all at L 0.13 µm. The offset deck without mismatch (``signoff sim signoff/kayo.toml offset --corner C --at tap=1,8,15``) gave the figures below on the committed slice, and 1 fF and 2 fF left +2.6 and +1.4 mV at tap 15, typical.

.. list-table::
   :header-rows: 1

   * - Corner
     - Flip-flop on outp, taps 1, 8, 15
     - 3 fF on outn, taps 1, 8, 15
     - Copy of the load on outn, taps 1, 8, 15
   * - slow_cold
     - +0.77, +2.08, +3.39 mV
     - −0.45, −0.39, −0.36 mV
     - −0.30, −0.05, +0.14 mV
   * - typical
     - +1.02, +2.05, +3.39 mV
     - −0.14, −0.14, +0.14 mV
     - −0.17, −0.14, +0.17 mV
   * - fast_hot
     - +0.92, +1.77, +2.98 mV
     - −0.08, +0.11, +0.45 mV
     - −0.23, −0.17, +0.05 mV

The flip-flop column comes from the slice before the trim array was changed, and the last column from the cell with the drawn load copy before the selectors were added (run as it stood, not committed), the same deck without mismatch.
