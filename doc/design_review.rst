Design review
=============

The plan was reviewed before design work by reading and arithmetic, and a second reading of the plan later added two cases (R1 and R2). The first whole circuit was reviewed once it had landed, the revised plan once more (DR15 to DR27), the reworked front end before drawing (DR28 to DR37), and the drawn slice (DR38 to DR45), and the first drawing once more before it was drawn again by hand (DR46 to DR60). Run A is the clean-clone sign-off run of the hand-drawn slice that the README names, and run P the design-deck runs of the comparator page. Each row gives the failing case, its severity, the fix now in the design, and the test or run that covers it. A run named "to come" does not exist yet. The runs named here are ``signoff sim`` runs of the schematic at the corner given.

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
     - See DR25. The trim deck (``signoff sim signoff/kayo.toml trim``, run D of the comparator page) with complementary arrays on dp and dn gives 0.85 to 1.40 mV a unit at slow_cold, 1.05 to 1.70 mV at typical and 1.30 to 2.05 mV at fast_hot (taps 1, 8, 15), a ratio of 2.41 against 2.5.
   * - DR2
     - serious
     - Successive approximation truncates, so the residual after trim can be a whole step.
     - See DR2a. The rounding capacitor is switched by cal.
     - The logic testbench (tests/logic, 352 checks) shows a residual of at most 0.5 step over a sweep of offsets from −1 to +1 step on every slice, and with wide offsets. Run W of the README gives 0.71 to 1.28 mV after trim at typical, 2.27 to 2.29 mV at slow_cold and 0.78 to 1.27 mV at fast_hot over three seeds, with the ladder's taps decoupled and one sampling path (DR29).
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
     - benches/calibration.sp drives each slice through 3 kohm. The offset row is met at every corner over three seeds (DR2).
   * - DR6
     - serious
     - Without a track-and-hold each comparator samples near the middle of its integration, and a 0.33 ns spread from tap 1 to tap 15 costs the near-Nyquist SNDR.
     - The track-and-hold of R1 sets one sampling instant for every tap.
     - The track-and-hold is in the schematic. The earlier figure of 0 ps was the probe's first step, not a measurement (DR15). The sampling deck gives 155, 76 and 41 ps at slow_cold, typical and fast_hot, open at slow_cold (sampling_spread in the open items).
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
     - The logic drives cal and ready through kit buffers (sg13g2_buf_1), which keep the polarity. The seventy-five trim lines and their seventy-five complements change only during calibration and set static switch gates, so each is driven from the logic's output bridge through 2 kohm, an estimate of a buf_1's output resistance that is not simulated.
     - netlist/kayo_logic.spice, read. The converter runs at the three corners meet the function rows with it (README, results).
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
     - Pair L is 0.5 µm in the schematic. The offset deck measures the sigma over 30 seeds (DR19).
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
   * - DR15
     - serious
     - The sampling-instant probe accepted its first probe without seeing a decision change, so the 0 ps spread was no measurement.
     - A sampling deck bisects each trip point, steps the input 60 mV across it at times swept from 2 ns before the edge to 1 ns after it, and prints nothing unless the decision flips inside the window (a step 2 ns early must decide high, one 1 ns late low).
     - ``signoff sim signoff/kayo.toml sampling``: 149, 70 and 38 ps at slow_cold, typical and fast_hot against 100 ps. Open at slow_cold (sampling_spread), with the switch sizes tried in the comparator page.
   * - DR16
     - serious
     - Two transmission gates in series, nearly off at 1.08 V, left the held input 54 to 75 mV off at slow_cold with an ideal source, and the sine lost 1.7 dB.
     - One PMOS switch in series per input with its n-well on the held node, cal choosing which switch of the positive input is clocked; tracking starts as clk falls. See the note on input switches at 1.08 V.
     - ``signoff sim signoff/kayo.toml tracking`` at the three corners: through 3 kohm the attenuation is 0.46, 0.20 and 0.09 dB, and the held error after a full-scale step at most 9.6 mV (source settling, printed). With an ideal source the error is 2.2 mV at tap 1, slow_cold, and a static pedestal of up to 8.5 mV remains at tap 15 (DR17), open as track_error_ideal. The converter bench prints a 32-sample sine SNDR estimate (sine_sndr_db).
   * - DR17
     - serious
     - Kickback and switch charge recovered through different impedances on the two inputs (vin through 3 kohm for one of fifteen slices, the tap through the ladder), so calibration could not see a few millivolts of conversion error.
     - Each tap path runs through about 3 kohm of rppd, and vin and both tap paths carry a 3 µm MIM capacitor, so both inputs see the same source at the sampling edge in conversion and in calibration. Fifteen slices kicking the ladder at once added up to 3.2 kohm of summed ladder impedance to the tap side in conversion only, so each tap now carries a 1 pF MIM. See the notes on switch charge and source impedance and on the offset after trim at slow_cold.
     - The cal_conversion deck over three seeds (run D of the comparator page): conversion less calibration −0.12 and +1.54 mV at taps 1 and 15, slow_cold, −0.72 and +0.83 mV at fast_hot, against 0.5 mV, each seed only to within a trim step, so it stays open as cal_conversion. Without tap capacitors the fifteen-slice calibration bench ended every slice about 3.6 mV positive at slow_cold; with them the mean residual is −0.20 to +0.72 mV over the nine samples of run W and the offset row is met at every corner.
   * - DR18
     - serious
     - The converter rows run without mismatch, so their DNL says nothing about calibration.
     - The converter rows stay nominal. The README says which figures include mismatch and claims no stretch row from a nominal run.
     - ``make mismatch`` (the converter bench at typical over three fixed-seed mismatch samples) last ran on the cell of 7fc1c06, before the complementary trim arrays and the balanced latch, and gave a largest DNL of 0.137, 0.146 and 0.277 LSB. It has not been rerun on the committed cell. The DNL over mismatch comes with the model, whose sndr row runs over three seeds at every corner and stands open as model and sndr in the open items.
   * - DR19
     - serious
     - Offset sigma 6 to 8 mV against 2.5 mV, a trim step of 3 to 6 mV, and residuals after trim leaning negative.
     - Second stage and latch at L 0.3 µm and larger, pair 16/0.5 a side, complementary trim arrays on dp and dn over divider units, and a copy of the flip-flop's input load on outn (DR32, first 3 fF) (the flip-flop on outp alone gave up to +3.4 mV of systematic offset).
     - ``signoff sim signoff/kayo.toml offset --corner typical --at tap=8 --samples 30`` (run D of the comparator page): sigma 3.34 mV on the committed cell (2.32 to 3.48 mV on closely related cells with other samples), open as offset_sigma; systematic offset −0.55 to +0.33 mV at taps 1, 8 and 15 and every corner. The sizing runs and the split by device group are in the comparator page. The mean residual after trim of the calibration bench is in the README results (open as residual_centre).
   * - DR20
     - minor
     - The decision bench applied ±12.5 mV about the ideal tap, not about the trip point.
     - The bench bisects each trip point first and applies ±12.5 mV about it.
     - ``signoff sim signoff/kayo.toml decision --corner slow_cold``: 1.41 ns at 0 C and 1.69 ns at 100 C.
   * - DR21
     - minor
     - A comment claimed an offset sigma that no run showed.
     - Comments beside devices give measured figures or say that a figure is a target.
     - Reading of cells/kayo_comp.sch.
   * - DR22
     - serious
     - The sign-off run simulated about 380 CPU-minutes, past two hours on a two-core machine.
     - Shorter calibration staircases, looser tolerances where a figure keeps its margin, rusage lines in every long deck.
     - Run W of the README spends about 202 CPU-minutes on two cores: calibration 7.8 to 9.8 a run and the converter 37.8 to 39.4, with 2 kohm trim drives in place of kit buffers and shorter staircases at reltol 2e-3 (README, CPU time, which also gives the same decks' 174 CPU-minutes in an earlier run on the machine before its restart). DR36 keeps the rest open as cpu_budget.
   * - DR23
     - serious
     - The CPU budget did not add up by run count.
     - A table by run count in the README, from the run logs.
     - README, CPU time table, from the sign-off run of make check.
   * - DR24
     - serious
     - The front-end budgets excluded each other: a hold capacitor several times the pair's gate does not fit in the load that 0.5 dB at 93.75 MHz allows.
     - About 120 fF a slice on vin: hold MIM 46 fF, pair 16/0.5 a side, 5 µm switch, 14 fF MIM on vin. The trim step is scaled by divider units, which load vin with nothing.
     - Tracking deck, attenuation 0.46 dB at slow_cold (DR16). Source capacitors of 28 fF in place of 14 fF took it to 0.60 dB.
   * - DR25
     - serious
     - A range of ±(4 sigma + systematic) over 15.5 steps needs a step of at least 0.77 mV.
     - Step from 0.8 to 2.0 mV. Complementary arrays on dp and dn, each unit over a divider of three units, so that the nodes' summed capacitance stays the same at every code and the step stays even over the codes (note on the trim step falling with the code).
     - Trim deck (run D of the comparator page): 0.85 to 1.40 mV at slow_cold, 1.05 to 1.70 mV at typical, 1.30 to 2.05 mV at fast_hot, monotonic over 32 codes. The largest step is over 2.0 mV by half the deck's resolution, open as trim_step. The range, at least 14.1 mV either side, covers 4 sigma plus the largest systematic offset at the measured sigma of 3.34 mV.
   * - DR26
     - serious
     - At the budgeted sigma neither no calibration nor two exchanged trim bits moves the SNDR row.
     - The circuit fault aimed at the model is a slip worth several dB, chosen when the model is built.
     - The model is not built yet (to come). The circuit fault planted now is the encoder's (a majority gate fed from I10 in place of I9), aimed at bubble_correction.
   * - DR27
     - serious
     - A plant without noise makes every vote 8 to 0, so a slip in the majority threshold goes uncaught.
     - The logic bench scripts split votes or uses seeded noise.
     - To come with the logic bench around the model.
   * - DR28
     - serious
     - The published results described a cell that was no longer committed, and two open items named device counts and inverters that no longer existed.
     - Every figure in the README, in doc/ and in the open items comes from one clean-clone sign-off run of the commit that carries it, and names it.
     - Run W of the README: ``env HOME= CI=true taskset -c 0,1 bash .ci/run`` on a clean clone of b40c128, whose figures the README, the comparator page and the open items give, each naming its run.
   * - DR29
     - serious
     - Calibration trimmed a different sampling path from the one that converts: a second switch and driver from the tap path under cal, the vin switch in conversion. The trim removed the first path's charge injection and feedthrough while conversion carried the second's.
     - Each input has one clocked 5 µm PMOS switch that samples in both modes, behind static 10 µm PMOS selectors: vin while cal is low and the tap path while cal is high on the positive input, and an always-on matched selector on the negative input. The hold capacitors are 30 fF (DR35).
     - ``signoff sim signoff/kayo.toml cal_conversion --corner typical --at tap=8 --samples 30``: sigma with one step's quantisation taken out 0.83 mV before (the cell before the selectors with the drawn latch balance, run as it stood and not committed) and 0.03 mV after (run D of the comparator page), means −0.20 and −0.05 mV. At tap 15 a quantisation-free copy of the deck leaves +1.06 mV at slow_cold and +0.86 mV at fast_hot (seeds 1 to 3), open as cal_conversion. In run W the largest offset after trim is 0.71 to 1.28 mV at typical, 2.27 to 2.29 mV at slow_cold and 0.78 to 1.27 mV at fast_hot over three seeds (3.36 to 3.37 mV before).
   * - DR30
     - serious
     - The offset row was judged only in the calibration deck, where no slice carries its share of the core's vin wire, and the converter could not see an error common to every slice.
     - The converter's post step finds the fifteen ramp transitions (1.64 mV a sample) and prints each against its tap's mean voltage over the ramp, which the deck saves. The worst is held to 4 mV by the project's own row transition_error at every corner. Each slice of the calibration deck carries 40/15 fF of the vin wire.
     - The converter bench in run W: 1.37, 1.82 and 1.54 mV at typical, slow_cold and fast_hot. tests/tools/transitions.test feeds an ideal ramp, an error common to every tap, a swapped pair and a lone bubble.
   * - DR31
     - serious
     - DR10 said that the logic drove cal and trim through kit buffers, DR18 named an open item that did not exist, the first code that ready flags judged nothing, and a missed budget was not listed.
     - DR10 and DR18 say what the design does. The converter's post step fails unless the first code that ready flags is 0 at 0.59 V. Every missed budget stands in the open items.
     - Reading. tests/tools/runs.test must fail on first codes 1, 7 and 16. The converter bench in run W flags code 0 first at every corner.
   * - DR32
     - serious
     - The 3 fF that balanced the latch's outputs was a wire-load capacitor, which the drawn slice would lose and LVS could not see.
     - A copy of the flip-flop's input load on outn: a transmission gate held on (0.3 and 0.6 µm) into an inverter (0.3 and 0.6 µm), all at L 0.13 µm.
     - ``signoff sim signoff/kayo.toml offset --at tap=1,8,15`` (no mismatch, run D of the comparator page): systematic offset at code 16 of +0.17, −0.05 and −0.05 mV at typical, +0.23, +0.30 and +0.33 mV at slow_cold, −0.14, −0.33 and −0.55 mV at fast_hot (taps 1, 8, 15). LVS of the drawn slice is to come.
   * - DR33
     - minor
     - A trip outside the trimmed sweep was printed as the sweep's end less the tap correction, which could read about 4.1 mV and pass the 4 mV row.
     - The calibration post step prints its table, then fails on any trip outside the trimmed sweep.
     - tests/tools/trip.test, whose records that never change must fail.
   * - DR34
     - minor
     - The 32-sample sine estimate fits amplitude and phase, so it cannot see attenuation or sampling spread, and it reads above the ideal quantizer of the same inputs.
     - The README says so beside the figure. Attenuation is the tracking deck's, and the model will carry the sampling instants.
     - Reading.
   * - DR35
     - minor
     - At slow_cold the pair's gate capacitance is comparable with the 46 fF hold capacitor, so the falling first-stage nodes kick the held nodes during integration.
     - The hold capacitor was weighed against the pair with the selectors in place. 7 and 8 µm square MIMs keep more of the held difference but cost 1.15 and 1.56 dB of loss at 93.75 MHz, so the cell takes 30 fF, chosen for the SNDR row at slow_cold, at the cost of 0.08 ns of decision delay (comparator page, note on the sampling path's selectors).
     - The decision bench at slow_cold in run W: 1.50 ns at 0 C and 1.78 ns at 100 C.
   * - DR36
     - serious
     - The sign-off run came close to its 200 CPU-minutes with no room for the extracted slice, and a two-core machine had no margin to CI's 120 minutes.
     - The long decks keep only the nanoseconds that a row reads (the converter bench 20 ns shorter), and the selectors took the slice from 83 to 77 MOSFETs. Settings that move the time points (KLU, smooth clock edges, a longer maximum step, a shorter calibration bench) moved decisions at the simulator's resolution or stopped a run, and are not used (note on simulation time).
     - The README's CPU table, from run W: about 202 CPU-minutes of simulation against the plan's 150 and 103.5 minutes for ``make check`` on two cores against the plan's 95, both open as cpu_budget; the same decks took about 174 CPU-minutes and 89.4 minutes in an earlier run that day, before the machine was restarted.
   * - DR37
     - serious
     - signoff starts the runs in the order of the rows, and the nine calibration runs started before the three converter runs, so the last converter run went on alone for about 25 minutes on two cores.
     - The locked rows stand longest bench first (converter, calibration, then the short benches), with no row or limit changed.
     - The design review's two-core emulation (``taskset -c 0,1 bash .ci/run`` on a clean clone) of be3af51 took 104 minutes with the old order and 89 with the new. In run W, on two cores, the last converter run ended 11 minutes before the last calibration run, and ``make check`` took 103.5 minutes on a machine that takes about 15 % longer a converter run (README, CPU time).
   * - DR38
     - serious
     - The trim units of 1.14 µm square are 1.2996 µm², under the 1.30 µm² that MIM.f asks of every MIM device, so the drawn array failed DRC on all 342 units.
     - The units are 1.15 µm square in the schematic and the layout alike, which scales every unit by about 2 % and keeps the trim ratios.
     - ``signoff run signoff/kayo_slice.toml``: DRC passes, LVS matches the 1.15 µm units.
   * - DR39
     - serious
     - The kit's MOS generator with a guard ring breaks pSD.i and pSD.j on most devices and V1.b and M1.d on the small ones, and its 1.15 µm MIM unit gets a top contact too small for a TopVia1, so LVS saw every unit's top plate open.
     - The script sets the ring 0.8 and 0.9 µm from the device and the gate contact 0.4 µm from the gate, widens the Metal1 under small source and drain vias, and covers each unit MIM with the contact.
     - Same run: DRC and LVS pass.
   * - DR40
     - serious
     - Magic's GDS has no EXTBlock over the rppd tap resistors, so signoff's LVS took them for no device.
     - layout/kayo_slice_gds.py adds EXTBlock 0.18 µm around each resistor's poly before any check reads the GDS.
     - Same run: LVS matches both rppd.
   * - DR41
     - serious
     - The extracted slice has about 50 fF of wiring on dp and dn against the schematic's 3 fF, unequal neighbours on the two, and 39 to 86 fF on each divider node, so the comparator's offset is −17.9 mV at tap 1 (slow_cold, no mismatch), decisions take up to 2.31 ns or miss the bench's window, and the trim steps are no longer binary.
     - In part. The lanes of the two sides are mirror images since ae9fae2 (DR43); the lengths of the first-stage and divider nodes are open (DR44).
     - Decision bench on the extracted slice (``signoff run signoff/kayo_slice.toml``) of 2b5e40f: trip points −17.9 and −7.3 mV at 0 C.
   * - DR42
     - minor
     - The drawn slice is 97.6 µm wide, against the 25 µm pitch that the clock tree's and the encoder's wire loads assume.
     - Open, with the layout row of signoff/pending: the loads are to be redone once the slice's width is final.
     - Reading of the layout page and the clock tree page.
   * - DR43
     - serious
     - With the extracted slice of 2b5e40f in the converter's benches, the offset deck gives −22.0 mV at tap 8, typical, and the calibration bench at typical leaves every slice's trim at code 31 with most trips outside its ±4.5 mV sweep. The lane of hn ran beside dp's and tb3's for about 68 µm, so a decision pulled hn down and not hp.
     - The script places the lanes of each pair of the two sides as mirror images about the array's centre line and keeps 2.5 µm between the lanes of dp, dn, hp, hn, outp and outn and any other lane (ae9fae2). hp and hn now have the same neighbours within 0.4 fF.
     - Run K (the design of ae9fae2 in the working folder, not a clean clone; comparator page, drawn slice): +6.5 mV at tap 8, typical; trip points +3.4 and +9.4 mV at slow_cold, 0 C; calibration at typical, three seeds, 2.22 to 4.33 mV after trim.
   * - DR44
     - serious
     - On the extracted slice the divider nodes carry 36 to 85 fF of wiring against MIMs of 6.5 fF (bit 0) to 104 fF (bit 4), so the trim is not monotonic and its range falls to 7.8 to 14.4 mV a side at typical, and dp, dn, outp and outn carry 30 to 53 fF, which slows the decision at slow_cold to 1.80 to 2.31 ns with decisions missing.
     - Open: the latch, the precharge devices and the trim switches are to sit in one row between the quad and the array, with each divider run ending at its own switch (note on the slice layout's first cut). The rows that the extracted slice misses stand in signoff/pending with their figures.
     - Run K (trim, calibration and decision on the extracted slice) and the sign-off run in the README.
   * - DR45
     - serious
     - Magic's netlist of the slice holds 347 MIM units, each a subcircuit of the kit with an inner node and a 55 mΩ resistor, and with it a 150 ns converter window took about 30 % longer than on the schematic, which the two-core budget cannot carry.
     - ``make extracted`` merges the units that join the same two nets into one instance with m and drops the 81 dummies with both plates on vss (tools/merge_units.tcl, with its test); signoff's pex check matches the merged netlist against the schematic and Magic's capacitance.
     - Run J: a 150 ns window of the converter deck at typical took 356 s with Magic's netlist, 286 s merged and 275 s on the schematic. The decision bench at typical, 100 C, on 2b5e40f's slice printed the same 2.25213 ns with Magic's netlist and with the merged one (run J). Whole converter runs on the merged netlist still took about 45 % more CPU time than on the schematic (run M against run G), so cpu_budget stays open.
   * - DR46
     - serious
     - The layout script found a track, lane and spine for every net by one scheme, so dp and dn carried 52.7 and 48.3 fF of wiring, outp and outn 33 and 30 fF and hp and hn 23 fF, in a 97.6 × 308 µm cell, and the decision at slow_cold and the power missed on the extracted slice.
     - layout/kayo_slice.tcl places every device at stated coordinates and draws every net as its own wire at stated heights and x, in the one-column mirrored floorplan of the plan (layout page). The cell is 96 × 170.25 µm.
     - The extracted wiring against each budget is on the layout page: dp and dn 46.4 and 46.5 fF (20.7 fF of dp's to its own divider nodes), outp and outn 15.0 and 14.6 fF, hp and hn 19.3 and 19.5 fF, so those budgets stay open (node_budgets). DRC, LVS, extraction and the layout fault pass in run A.
   * - DR47
     - serious
     - Each trim bit's divider units were spread over twelve rows of the array, so the divider nodes carried 36 to 85 fF, the 32 codes were not monotonic and four of nine calibration runs ended outside the trimmed sweep.
     - The array is made of bit cells drawn alike, a top unit, three divider units and a switch finger under its own plates, 2^k cells for bit k joined on the bit's one divider net, with no interleaving of the two sides.
     - Divider wiring is 3.45 to 4.01 fF a cell, against 0.5 fF and 0.1 fF between cells (layout page, node_budgets open). The calibration bench meets its rows at every corner and seed in run A (README), and the trim deck's steps are on the comparator page (run P).
   * - DR48
     - serious
     - The sampling-instant spread on the extracted slice was 296 ps at slow_cold, about 23 dB for a near-Nyquist sine, because the PMOS switch and selector pass 0.625 V at tap 1 with 1.08 V of supply.
     - Open. A PMOS switch with its well on vdd and its gate boosted below vss was built on the schematic and compared with the committed one (note on the sampling switch whose conductance follows the input less). Within the kit's 1.6 V limit it gained little, its selectors' wells on sp loaded vin, and it met no front-end budget, so the committed slice keeps the former switch.
     - Schematic runs of the comparison (note): with every well junction carried, 369 ps for the committed switch and 284 ps for the boosted one at slow_cold. The sampling deck on the hand-drawn slice is on the comparator page (run P). sampling_spread stays open.
   * - DR49
     - serious
     - With the extracted slice decision_delay, cal_cycles, offset_after_trim, function_corners, transition_error and power, each met on the schematic, had been put in signoff/pending.
     - The hand-drawn slice, a 4 µm tail (decision at slow_cold) and the row loads from the drawn pitch.
     - Run A (README): all six are met at every corner and seed (1.72 and 1.95 ns, 52 cycles, 1.65 to 3.74 mV after trim, no ramp sample more than one code off, transitions within 3.72 mV of their taps, 2.99 mW), and none stands in signoff/pending.
   * - DR50
     - serious
     - decision_delay_extracted, the drawn slice's one row, was never measured, because signoff runs a row of kind analog only when every cell of its deck is drawn and the decision deck took its taps from the undrawn ladder.
     - The decision deck of signoff/kayo_slice.toml takes taps 1 and 15 from kit rppd segments and 1 pF cap_cmim in the deck with the ladder's source impedance, and shares its stimulus and measurement with the ladder's deck (benches/decision_body.spice).
     - Run A: 1.72 ns at 0 C and 1.95 ns at 100 C at slow_cold, against 2.0 ns, and the fault that reads at the rise of clk is caught.
   * - DR51
     - serious
     - The PMOS switches and selectors keep their n-wells on hp, hn, sp and sn, whose junctions to the substrate neither the kit's MOS model nor its extraction carries, about 20 to 30 fF a node.
     - Open. The committed front end still has those wells, and the simulated netlist does not carry their junctions (well_junctions). The boosted switch of DR48 moved the switches' wells to vdd and carried the selectors' junctions as the kit's isolbox diode on the schematic; signoff takes neither the kit's bare well diode (ddnwpsub) nor an isolbox added to the extracted netlist, which its pex check finds absent from the schematic, and Magic does not extract an isolbox from a drawn well, so the junction can only leave the held nodes with the wells.
     - Schematic comparison (note on the boosted switch): with the junctions carried the committed front end gives 369 ps of spread, 1.32 dB and a vin load of 183 fF at slow_cold, against 237 ps, 0.72 dB and 123 fF without them.
   * - DR52
     - serious
     - The comparator decks took the sign of outp − outn at a fixed time as the decision even when the latch had not resolved, so a slow latch still gave a trip point.
     - Every deck reads the decision at the flip-flop's capture on the falling edge of clk and counts it only when outp and outn are more than half the supply apart (benches/capture.ngspice). A slice that never resolves is a known case of every deck.
     - ``make deck-cases``: the offset, cal_conversion, sampling, trim and decision decks print no figure with a slice that never resolves, and the decision deck none with a read at the rise of clk, also a fault of signoff/kayo_slice.toml (eight known-case runs pass on a clean clone of c4f0028).
   * - DR53
     - serious
     - Every row-level load of the benches assumed a 25 µm pitch, while the drawn slice was 97.6 µm wide.
     - The pitch is 96 µm. netlist/kayo_wires.spice (from tools/row_wires.tcl) makes vin and cal a distributed RC of one segment a slice and loads every trim line by its length; the clock spine is one segment a slice of 2 µm Metal3 behind a driver of twice the width, and the encoder's input loads follow the pitch.
     - Clock tree bench at slow_cold: 6.77 ps of skew against 10 ps, 115 ps edges (clock tree page; 12.1 ps with a 1 µm spine, 211 ps edges with the former driver).
   * - DR54
     - serious
     - The extracted slice's 603 couplings cost about 45 % CPU over whole runs, and the sign-off spent 224 to 305 CPU-minutes.
     - The compact drawing has 423 couplings between signal nets. tools/merge_units.tcl joins each MOS's fingers into one device and moves couplings under 0.1 fF between quiet nets to ground, never those of the sensitive nodes or of unnamed nets.
     - A 150 ns converter window at typical: 240 s with every coupling, 231 s with the threshold; the decision bench's delays within 1.9 ps and its trip points and the offset deck's the same (layout page). The sign-off run's CPU time is in the README (run A: about 211 CPU-minutes against 200, so cpu_budget stays open).
   * - DR55
     - minor
     - Merged MIM units take one mismatch draw, which overstates their mismatch, and no record said so.
     - The layout page says so beside the merge step, and the README beside the calibration figures.
     - Reading.
   * - DR56
     - serious
     - A bootstrapped NMOS in the substrate has about 2.1 V from gate to bulk at tap 15 and 1.32 V, over the kit's 1.6 V limit, which the models never report.
     - No bootstrapped NMOS is used. The boosted PMOS switch of DR48 was held within the limit by an SOA bench (largest 1.567 V at ss, 1.32 V, 0 C, with an unclamped boost failing at 1.71 V), and went with that switch. The committed front end has no node beyond vss and vdd.
     - Note on the sampling switch whose conductance follows the input less.
   * - DR57
     - serious
     - A wiring budget on each bit alone keeps no step binary, and separate divider nets a cell would fail LVS.
     - Bit cells drawn alike by one procedure, joined on one divider net a bit; LVS merges them into the schematic's devices.
     - LVS passes (run A). Divider wiring is 3.45 to 4.01 fF a cell, so the cells differ by 0.56 fF against 0.1 fF (node_budgets). The trim deck's steps and carries are on the comparator page (run P).
   * - DR58
     - serious
     - The vin load budget of 190 fF a slice could not close the 0.5 dB attenuation budget.
     - Budget of about 140 fF a slice with everything on vin, and at most 50 ps of (R_sel + R_sw)·C_h at tap 1, slow_cold.
     - Open: 122.5 fF without and 183 fF with the well junctions carried, and 131 ps at tap 1 on the committed front end (schematic, note on the boosted switch); attenuation on the comparator page (run P).
   * - DR59
     - serious
     - The first drawing coupled clk to vin by 0.11 fF a slice, about 0.65 mV that only conversion sees.
     - The couplings of vin, tap, sp, sn, hp and hn are never moved to ground; vin and tap rise at the cell's left edge between vss lines.
     - vin to clock and logic nets 0.12 fF (0.09 fF to cal, which is static in conversion), sp 1.02 fF (0.48 fF to calb), hp and hn 0.77 fF, tap 0.006 fF, against 0.04 fF (layout page, node_budgets open).
   * - DR60
     - serious
     - Read at the capture, the last steps of a trip search are near zero overdrive and may not resolve, which would blank every search.
     - An unresolved trial moves neither end of the bracket, and a trip point counts only when resolved decisions of both signs bracket it within the deck's resolution (benches/bracket_start.ngspice and bracket_step.ngspice). The resolutions follow what each figure needs (note on decisions read at a fixed time).
     - Run A: the decision bench brackets both trip points at slow_cold within its 1 mV. The design decks' figures on the hand-drawn slice, and where one prints none, are on the comparator page (run P).
   * - DR61
     - minor
     - The interface gave each output's load but not when d is valid, and a host capturing on the falling edge of clk reads codes in transition.
     - The README's interface table says when d changes and when the host captures it.
     - Reading.
   * - DR62
     - serious
     - Offset met only with each slice on its own 3 kohm; on the shared vin, unsettled reset charge leaves top slices near −5 mV.
     - Open; the calibration bench walks each trip on the shared vin.
     - offset_after_trim_connected.
   * - DR63
     - minor
     - Power met only over a slow ramp; a near-Nyquist full-scale sine drew about 3.13 mW.
     - Power taken over the sine; clk re-tracked, divider units moved off dp's straps, tail 3.0/0.35 µm.
     - Run Y: 2.933 mW over the sine.
