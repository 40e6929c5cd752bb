Comparator: input switches off at 1.08 V
========================================

The landed comparator put a transmission-gate mux and a transmission-gate hold switch in series on each input. At slow_cold, with a 1.08 V supply, the NMOS halves stay off over the whole 0.6 to 1.0 V input range (2.1 Mohm for a 1 µm device at 0.625 V) and a PMOS with its well at vdd has 32 kohm·µm at 0.625 V, so the held input was 54 to 75 mV off after a full-scale step even with an ideal source.

Each input now has one PMOS switch in series, its n-well tied to the held node, which removes the body effect (15 kohm·µm at 0.625 V, slow_cold). cal chooses which of the positive input's two switches is clocked. The NMOS halves were dropped, since they add charge at the sampling edge and no conduction at slow_cold. Tracking starts as clk falls rather than after the first stage has precharged, which gives about 0.3 ns more settling.
