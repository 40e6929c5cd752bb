Design review
=============

The plan was reviewed before design work by reading and arithmetic, and a second reading of the plan later added two cases (R1 and R2). Each row gives the failing case, its severity, the fix now in the design, and the test or run that covers it. A run named "to come" does not exist yet. The runs named here are ``signoff sim`` runs of the schematic at the corner given.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR1
     - serious
     - Five trim bits centred at 16 give 15.5 steps a side. A threefold change of trim gain from tap 1 to tap 15 leaves tap 1 with about 8 mV of range when the step at tap 15 is 1.6 mV.
     - Offset sigma at most 2.5 mV, trim gain variation at most 2.5 over taps and corners, step from 0.65 to 1.6 mV. The pair is kept near moderate inversion.
     - Open. The trim bench (``signoff sim signoff/kayo.toml trim``) measured 3.0 to 3.4 mV per unit near the centre at slow_cold and 4.9 to 6.3 mV at fast_hot, against 0.65 to 1.6 mV. The offset after trim meets 4 mV at typical (3.50 mV) and fast_hot (3.79 mV) but not at slow_cold (4.85 mV), in the sign-off run of make check. Listed as trim_step in the open items.
   * - DR2
     - serious
     - Successive approximation truncates, so the residual after trim can be a whole step.
     - See DR2a. The rounding capacitor is switched by cal.
     - The logic testbench (tests/logic, 352 checks) shows a residual of at most 0.5 step over a sweep of offsets from −1 to +1 step on every slice, and with wide offsets. The sign-off run gives 2.42 to 3.50 mV after trim at typical, 2.90 to 3.79 mV at fast_hot and 3.78 to 4.85 mV at slow_cold (see the note on the offset after trim at slow_cold).
   * - DR2a
     - serious
     - Found during design: a fixed half-unit capacitor shifts the trip point of every code alike, in calibration and in conversion, so the search still truncates.
     - A half-unit difference is connected only while cal is high, lowering the trip point by half a step during the search. The conversion residual is then within half a step.
     - In the schematic (kayo_comp). Covered by the logic testbench, whose comparator model has the switched half unit, and by the calibration run.
   * - DR3
     - serious
     - A minimum MIM device switched against a switch's off capacitance gives steps of 2.7 to 6 mV on 100 fF nodes.
     - Replaced by R2: one minimum MIM device is the unit, and the array is counted in the node capacitance.
     - Superseded by R2. The trim bench gives the steps in DR1.
   * - DR4
     - serious
     - ready rose with the edge that dropped cal, so the first flagged code was read with the inputs still on the taps.
     - ready rises two cycles after cal falls.
     - The logic testbench gives ready at edge 52 for every release offset. The converter runs print first_ready_code = 0 with vin at 0.59 V at typical, slow_cold and fast_hot.
   * - DR5
     - serious
     - One slice on its own 200 ohm input sees a fifteenth of the kickback of the shared input, and calibration never sees it.
     - The calibration bench drives each slice through 3 kohm. With the track-and-hold of R1 the kickback is common to both inputs.
     - benches/calibration.sp drives each slice through 3 kohm. The offset row is met at typical and fast_hot and open at slow_cold (DR2).
   * - DR6
     - serious
     - Without a track-and-hold each comparator samples near the middle of its integration, and a 0.33 ns spread from tap 1 to tap 15 costs the near-Nyquist SNDR.
     - The track-and-hold of R1 sets one sampling instant for every tap.
     - The track-and-hold is in the schematic. The trim bench's sampling probe gives one sampling instant at taps 1, 8 and 15, a spread of 0 ps at 10 ps resolution at slow_cold and at fast_hot.
   * - DR7
     - serious
     - The model's inputs were not produced at the corner where it is compared.
     - The model runs its own block decks at its corner.
     - The model is not built yet (to come).
   * - DR8
     - serious
     - About 130 flip-flops left clocked after ready draw about 0.78 mW.
     - The logic gates its own clock with sg13g2_lgcp_1 once ready rises.
     - The clock gate is in rtl/kayo_cal.sv. Its power after ready comes with the flow (to come).
   * - DR9
     - serious
     - The benches sum to about 270 CPU-minutes, close to CI's limit.
     - Faults aim only at short benches, the converter bench allows 60 minutes, and every bench's time is recorded.
     - Run times on this machine, eight cores, with other runs beside: converter 26 to 30 minutes at reltol 1e-3 (60 ns of it took 89 s at 1e-4 and 65 s at 1e-3), calibration about 33 minutes a sample, trim bench over 30 minutes (stopped), encoder about 30 s, logic under 1 s. The whole CI run took 3826 s (README).
   * - DR10
     - minor
     - Driving cal and trim through inverters inverts them.
     - The logic drives the slices through kit buffers (sg13g2_buf_1).
     - netlist/kayo_logic.spice drives cal and trim through sg13g2_buf_1. The converter runs meet the function rows with it.
   * - DR11
     - minor
     - rst_n released near a clock edge lets registers leave reset in different cycles.
     - A two-flop synchroniser on the release of rst_n.
     - The logic testbench releases rst_n 1 ns and 10 ps before and after an edge and at the edge. Every case is ready at edge 52.
   * - DR12
     - minor
     - The clock tree's duty error was given as two different figures.
     - One figure, 80 ps.
     - The clock tree bench gives 1.4, 2.6 and 1.8 ps of duty error at typical, slow_cold and fast_hot.
   * - DR13
     - minor
     - At the low-resistance corner the ladder draws 0.28 mA, not 0.25 mA.
     - The port table allows 0.3 mA.
     - The converter runs give 0.254 mA (typical), 0.234 mA (slow_cold) and 0.277 mA (fast_hot) from vreft.
   * - DR14
     - minor
     - At L = 0.13 um the kit's fixed length and width mismatch alone gives 3.3 to 5.5 mV of offset.
     - Pair L of 0.5 um or more.
     - Pair L is 0.5 µm in the schematic. The spread of trim words at typical (11 to 19 over 45 comparators) suggests, together with the large step of DR1, that the offset before trim is above the 2.5 mV sigma budget. No run measures that sigma yet.
   * - R1
     - serious
     - All fifteen comparators kick the ladder and the shared input together. With directly connected inputs the differential kickback at tap 1 can reach tens of mV, and calibration with both inputs on the tap cannot remove it.
     - A clocked track-and-hold on both inputs with equal hold capacitors is the baseline, so the kickback is common to both inputs.
     - The track-and-hold on both inputs is in the schematic. With all fifteen slices, the shared 200 ohm input and the ladder, the converter runs give no ramp sample more than one code off and DNL of 0.052, 0.062 and 0.052 LSB at typical, slow_cold and fast_hot (the sign-off run of make check).
   * - R2
     - serious
     - A 0.5 fF unit gives a step near 0.25 mV in moderate inversion, so 15.5 steps reach about 4 mV, well short of the 10 mV range.
     - One minimum MIM device (about 2 fF) is the unit, and the array is counted in the node capacitance.
     - One minimum MIM device (1.14 µm square) is the unit. The measured step is now above the budget, not below it (DR1).
