Comparator slice: systematic offset of the hand-drawn slice against the tail
=============================================================================

On the hand-drawn slice the systematic offset at code 16 grows with the tail current. On the first drawing, with a 2 µm tail, the extracted slice did not decide within 2.0 ns at slow_cold. A wider tail speeds the decision but moves the trip points further from the tap, most of all at tap 15. The schematic with the same 4 µm tail stays at +0.5 mV at both taps, so the offset comes from the drawing and not from the circuit.

The decision bench of the slice's own configuration (``signoff sim signoff/kayo_slice.toml decision --corner slow_cold``, 1.08 V, no mismatch) gave:

.. list-table::
   :header-rows: 1

   * - State of the slice
     - Trip points at taps 1 and 15, 0 C
     - Decision delay, 0 C and 100 C
   * - First hand drawing, 2 µm tail
     - +2.19 and +5.31 mV
     - no resolved trip point at 100 C
   * - Quad's right-hand devices mirrored, 2 µm tail
     - +1.13 and +3.63 mV
     - not recorded
   * - Mirrored quad, 4 µm tail
     - +1.5 and +7.5 mV
     - 1.72 and 1.96 ns
   * - Mirrored quad, 6 µm tail
     - +2.5 and +16.1 mV
     - 1.63 and 1.80 ns
   * - Schematic, 4 µm tail
     - +0.5 and +0.5 mV
     - 1.21 and 1.40 ns

These runs were made in working folders on scratch netlists, with the tail width edited in both the schematic netlist and the extracted one, and not in clean clones, so they cannot be rerun from a commit as they stand. The layout page's table for the first drawing also gives trip points at 100 C, because it was measured with the decision deck before that deck read its decisions at the flip-flop's capture (note on decisions read at a fixed time).

The cell kept the 4 µm tail, which decides within 2.0 ns at slow_cold, because 6 µm gains only 0.16 ns at 100 C for more than twice the offset at tap 15. For the power row it became 3.0/0.35 µm, about the same current with less gate, for the power row (note on power with a near-Nyquist input). The rest of the offset is left to the calibration range. The fifteen-slice calibration bench at slow_cold over three seeds, on the slice with the 4 µm tail before the row wires were added, left 1.78 to 2.77 mV after trim with trim words from 4 to 25. The design decks' figures of the committed slice are given in the comparator page (Drawn slice).
