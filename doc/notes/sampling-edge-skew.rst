Comparator: sampling-edge skew from the slice clock buffer
==========================================================

Each slice buffered the tree's clock with two small inverters (n 0.3 and 0.6 µm), and the comparator then made trk and the switch gates from that buffered clock. The sampling edge, the rise of the vin switch's gate gv, therefore passed four local stages after the tree, and each stage's threshold mismatch moved one slice's sampling instant against the others. The skew bench (benches/skew.sp, fifteen slices on the clock tree, inputs held half an LSB above their taps, ``signoff sim signoff/kayo.toml skew --corner slow_cold --samples 3``) gave a spread of gv over the fifteen slices of 21.4, 27.8 and 22.3 ps, against the 10 ps budget between comparators. The buffered clock alone already spread by 13 to 19 ps.

The slice buffer is gone, and the tree drives the comparator (its trk inverter and its evaluation chain) and the flip-flop directly. The trk inverter's NMOS, whose threshold mismatch was the largest remaining term, is 5.2 µm wide, and the three switch-gate pull-ups are 4 µm. A first fix kept the buffer for the evaluation chain and the flip-flop only, which gave 4.7 to 6.1 ps, but its four devices a slice cost simulation time for no figure. Each slice's clock pin now loads the tree with about 17.5 fF (skew bench) against the 15 fF that the tree was sized for, and a copy of the tree testbench with 18 fF a slice gives 1.66 ps of skew and 112 ps edges at slow_cold.

These figures came from scratch copies of the slice netlist before the last trim change. The committed slice's figure is in the comparator page. Without mismatch the spread is about 3 ps and grows steadily from tap 1 to tap 15, because the hold switch turns off later at a higher input level. That part is systematic and is also part of the sampling-instant spread.
