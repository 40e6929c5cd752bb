Converter: transient stopped at slow_cold
=========================================

A clean-clone sign-off run on the slice with a buffered clock for the evaluation chain, two inverters on the latch outputs and five trim inverters in each comparator stopped its slow_cold converter run at 1.336 µs, during the ramp near tap 13, with "Timestep too small" and no cause recorded by ngspice. The typical and fast_hot converter runs and all nine calibration runs finished. The same run also spent about 285 CPU-minutes, over the budget of 200.

The slice then lost its clock buffer, its output inverters (3 fF on outn balanced the flip-flop's load, since replaced by a drawn copy of that load) and its trim inverters (the logic drives the complements). On that cell the converter bench at slow_cold (``signoff sim signoff/kayo.toml converter --corner slow_cold``) runs to its end with no code error, 16 codes, a DNL of 0.057 LSB and a sine estimate of 25.65 dB. No run separated which of the removed devices caused the stop, so the cause is not known.
