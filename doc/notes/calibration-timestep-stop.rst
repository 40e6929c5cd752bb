Calibration bench: a stop at 28.3 ns on one seed
================================================

Once the slice's schematic lost its six estimated wire-load capacitors for LVS, the calibration bench at typical with mismatch seed 1 stopped at 28.27 ns with "Timestep too small" (run G in the README, and again in ``signoff sim -j 2 signoff/kayo.toml calibration --corner typical --samples 2``, which finished seed 2). The other eight runs of the sign-off finished with 52 cycles and offsets after trim within 4 mV.

The stop falls 0.77 ns after the clock edge at 27.5 ns, while the comparators decide on their trim search. Scratch copies of the failing run, cut to 30 ns, finished when any one pair of the former loads was put back into the comparator: 2 fF on outp and outn, 3 fF on dp and dn, or 2 fF on hp and hn (each about 44 s of CPU time). No single node is therefore at fault. The time step collapses at one decision of this seed, and any small change of the circuit moves that decision off the step that fails.

The wire loads are not restored, because LVS cannot match an ideal capacitor and the drawn slice's own wiring is far larger (comparator page, drawn slice). The run stays open in signoff/pending as the cal_cycles and offset_after_trim rows until the extracted slice replaces the schematic in the benches, or until the stop is found in the simulator's handling of that decision.

With the extracted slice in the benches (run M in the README, a clean clone of 9ef3b4e), seed 1 at typical runs to its end with 52 cycles; the extracted slice's own rows are in the open items.
