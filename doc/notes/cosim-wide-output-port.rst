Calibration logic: co-simulation stalled on a wide output port
==============================================================

The first converter and calibration runs never left the start of the transient. Both timed out in ``signoff sim`` (calibration after 40 minutes, converter after 60), with ngspice still at its first picosecond. The co-simulation wrapper then had one 77-bit output port (``out[76:0]``) for ready, cal and the 75 trim bits.

Small decks with ngspice 45 and Icarus 13 under d_cosim showed the cause. A module whose 77-bit output toggles stalls the transient, while the same module with 8 output bits runs in well under a second, and so does a 77-bit output split into ports of 13, 32 and 32 bits. The ngspice shim keeps a single 32-bit word of each output port, so a wider port is not carried correctly.

The fix is in the wrapper (benches/kayo_cal_cosim.sv). Its outputs are three ports of 32 bits or fewer, declared from the top bit down, so that the node order of the ngspice instance is unchanged. One-hot probes at bits 0, 40 and 76 of the split ports landed on the expected nodes. The wrapper is also compiled with ``-s kayo_cal_cosim``, because the shim binds to the first top-level module it finds, and the kit's cell library adds hundreds of them.

With the fix, the logic alone runs 30 ns in 3 s, and the whole converter with the logic runs 60 ns in 65 to 90 s.
