Trim bench: comparison read as output redirection
=================================================

The first runs of the trim bench reported that every code's decisions were not monotonic, and printed no trim figures. The bench turned each read-back of the flip-flop into a bit with ``let bit = qi > half``. In an ngspice control block, ``>`` on a ``let`` line redirects the output to a file (a file named ``half`` appeared in the run folder), so ``bit`` held the voltage itself and every count built on it was wrong.

The comparison is now written ``qi gt half``. The bench also treats a trip point below its window as a shift of the window, not as an error, and does not read the first decision after the operating point.
