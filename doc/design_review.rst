Design review
=============

The plan was reviewed before design work by reading and arithmetic, and a second reading of the plan later added two cases (R1 and R2). Each row gives the failing case, its severity, the fix now in the design, and the test or run that covers it. A run named "to come" does not exist yet.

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
     - STATUS_DR1
   * - DR2
     - serious
     - Successive approximation truncates, so the residual after trim can be a whole step.
     - See DR2a. The rounding capacitor is switched by cal.
     - STATUS_DR2
   * - DR2a
     - serious
     - Found during design: a fixed half-unit capacitor shifts the trip point of every code alike, in calibration and in conversion, so the search still truncates.
     - A half-unit difference is connected only while cal is high, lowering the trip point by half a step during the search. The conversion residual is then within half a step.
     - STATUS_DR2A
   * - DR3
     - serious
     - A minimum MIM device switched against a switch's off capacitance gives steps of 2.7 to 6 mV on 100 fF nodes.
     - Replaced by R2: one minimum MIM device is the unit, and the array is counted in the node capacitance.
     - STATUS_DR3
   * - DR4
     - serious
     - ready rose with the edge that dropped cal, so the first flagged code was read with the inputs still on the taps.
     - ready rises two cycles after cal falls.
     - STATUS_DR4
   * - DR5
     - serious
     - One slice on its own 200 ohm input sees a fifteenth of the kickback of the shared input, and calibration never sees it.
     - The calibration bench drives each slice through 3 kohm. With the track-and-hold of R1 the kickback is common to both inputs.
     - STATUS_DR5
   * - DR6
     - serious
     - Without a track-and-hold each comparator samples near the middle of its integration, and a 0.33 ns spread from tap 1 to tap 15 costs the near-Nyquist SNDR.
     - The track-and-hold of R1 sets one sampling instant for every tap.
     - STATUS_DR6
   * - DR7
     - serious
     - The model's inputs were not produced at the corner where it is compared.
     - The model runs its own block decks at its corner.
     - The model is not built yet (to come).
   * - DR8
     - serious
     - About 130 flip-flops left clocked after ready draw about 0.78 mW.
     - The logic gates its own clock with sg13g2_lgcp_1 once ready rises.
     - STATUS_DR8
   * - DR9
     - serious
     - The benches sum to about 270 CPU-minutes, close to CI's limit.
     - Faults aim only at short benches, the converter bench allows 60 minutes, and every bench's time is recorded.
     - STATUS_DR9
   * - DR10
     - minor
     - Driving cal and trim through inverters inverts them.
     - The logic drives the slices through kit buffers (sg13g2_buf_1).
     - STATUS_DR10
   * - DR11
     - minor
     - rst_n released near a clock edge lets registers leave reset in different cycles.
     - A two-flop synchroniser on the release of rst_n.
     - STATUS_DR11
   * - DR12
     - minor
     - The clock tree's duty error was given as two different figures.
     - One figure, 80 ps.
     - STATUS_DR12
   * - DR13
     - minor
     - At the low-resistance corner the ladder draws 0.28 mA, not 0.25 mA.
     - The port table allows 0.3 mA.
     - STATUS_DR13
   * - DR14
     - minor
     - At L = 0.13 um the kit's fixed length and width mismatch alone gives 3.3 to 5.5 mV of offset.
     - Pair L of 0.5 um or more.
     - STATUS_DR14
   * - R1
     - serious
     - All fifteen comparators kick the ladder and the shared input together. With directly connected inputs the differential kickback at tap 1 can reach tens of mV, and calibration with both inputs on the tap cannot remove it.
     - A clocked track-and-hold on both inputs with equal hold capacitors is the baseline, so the kickback is common to both inputs.
     - STATUS_R1
   * - R2
     - serious
     - A 0.5 fF unit gives a step near 0.25 mV in moderate inversion, so 15.5 steps reach about 4 mV, well short of the 10 mV range.
     - One minimum MIM device (about 2 fF) is the unit, and the array is counted in the node capacitance.
     - STATUS_R2
