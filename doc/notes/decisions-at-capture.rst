Comparator decks: decisions read at a fixed time
================================================

The design decks (cal_conversion, sampling, trim, offset) and the decision deck took the sign of outp − outn at a fixed time (7.8 ns, or 9.8 ns in the decision deck) as the comparator's decision, even when the latch had not resolved. On the extracted slice at slow_cold, tap 1, cal_conversion read both outputs between 0.13 and 0.34 V in every trial and still printed 0.14 mV (design review, DR52).

Every deck now reads a decision with benches/capture.ngspice at the flip-flop's capture, the falling crossing of clk at half the supply in that cycle, and counts it only when outp and outn are more than half the supply apart there. The trip searches go through benches/bracket_start.ngspice and benches/bracket_step.ngspice. An unresolved trial widens an unresolved band and moves neither end of the bracket, the search then halves the gaps between the band and the resolved ends, and it gives up once the band alone is as wide as the deck's resolution. A figure is printed only when resolved decisions of both signs bracket the trip point within that resolution.

On the extracted slice of ae9fae2 the capture leaves a band of unresolved decisions about every trip point, widest at tap 1, where the pair works at the lowest common mode. The decks' own runs at typical (``signoff sim signoff/kayo.toml BENCH --corner typical``, no mismatch) found these unresolved trials, given as the outermost two of each search:

.. list-table::
   :header-rows: 1

   * - Deck, tap, temperature
     - Trials not resolved at the capture
   * - offset, tap 8, 27 C
     - 6.523 and 6.578 mV against the tap, further apart than the deck's former 0.05 mV resolution
   * - sampling, tap 1, 27 C
     - levels of 4 and 5 mV against the tap, about the trip point, and steps 0.447 and 0.424 ns before the clock edge
   * - trim, tap 1 and tap 8, code 0, 27 C
     - −2.5 and −2.0 mV, and −0.59 and −0.48 mV
   * - decision, tap 1, 0 C and 100 C
     - 4.25 and 4.5 mV, and 4 and 8 mV

The resolutions are therefore set by what each figure needs. The offset and the conversion trip points of cal_conversion are bracketed to 0.1 mV (0.05 mV before). The decision deck brackets its trip points to 1 mV (0.25 mV before) and shrinks the ±12.5 mV pattern by half the wider bracket, so that neither polarity gets more than 12.5 mV of overdrive wherever the trip point lies in its bracket and the delay is never flattered. The sampling deck brackets the trip point that centres its 60 mV step to 2 mV (0.25 mV before) and the instant to 20 ps (2.9 ps before). The trim deck keeps 0.1 mV, because its steps are about 1 mV.

At slow_cold the decision deck of signoff/kayo_slice.toml (``signoff run signoff/kayo_slice.toml --only spec``) found the trials at 0 and 8 mV against tap 1 unresolved at 0 C, and at 100 C those at 0 mV and 32 mV below it, so it printed no delay at either temperature.

The bands are the slice's and not the decks'. The latch decides slowly at tap 1, where the pair works at the lowest common mode, and its first-stage and output nodes carry 30 to 53 fF of wiring (DR44). Until the redrawn slice decides faster, the decks give no trim step at taps 1 and 8, no sampling instant at tap 1 and no decision delay at typical, 100 C, or at slow_cold.

On the schematic slice, whose latch has no wiring load, the same decks print every figure at typical (``--schematic``): a decision delay of 1.237 ns at 0 C and 1.487 ns at 100 C, sampling instants of −0.330, −0.260 and −0.236 ns at taps 1, 8 and 15 (a spread of 93.75 ps), and trim steps from 1.10 to 1.75 mV, monotonic at every tap.

``make deck-cases`` plants the known cases in copies of the project and runs each deck at typical. In every deck, the decision deck included, the slices are clocked 1.5 ns after the bench's clk, so that at the capture they have evaluated for about a nanosecond, and a second case of the decision deck reads at the rise of clk. Every deck printed no figure and gave the unresolved trials as its reason (``make deck-cases`` on 2026-12-25, all eight runs passed). The offset deck as it was before, with the late clock, still printed 10.17 mV against 6.55 mV from a clean slice, from twelve unresolved decisions.

Two ngspice traps came up. A file run with ``source`` is loaded as a new circuit, which replaces the deck's, unless its first line is ``*ng_script``. ``{$name}`` is replaced inside a node name such as ``v(xdut{$tap}.outp)`` but not inside a vector name on a ``let`` line, so the shared scripts name their vectors ``low_$search`` and the like.
