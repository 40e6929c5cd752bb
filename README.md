# kayo

kayo is a 4-bit, 200 MS/s flash ADC hard macro in IHP SG13G2 for the supply-droop monitor of a processor core. It converts a 0.60 to 1.00 V input, driven through 200 ohm, against top and bottom references that the host supplies (1.00 V and 0.60 V), with sg13_lv devices on one 1.2 V supply (1.08 to 1.32 V, 0 to 100 C). At start-up its logic trims the offsets of the fifteen comparators by successive approximation with a capacitor array, and a static encoder with majority-of-three correction on its two upper bits turns the thermometer code into four bits.

```
 vreft ─┬─────────────────────────────────────────────────────────────────┐
        R  tap15 ─┐   ┌────────────── kayo_slice k = 1..15 ─────────────┐ │
        R  ...    ├──►│ input switch ─► T/H ─► comparator ─► flip-flop  ├─ I_k ─┬─► kayo_encoder ─► d[3:0]
        R  tap1  ─┘   │      ▲ cal               ▲ trim_k[4:0]          │       └─► kayo_cal ─► cal, trim, ready
 vrefb ─┘ kayo_ladder └──────┼───────────────────┼──────────────────────┘
 vin ────────────────────────┘                   │
 clk ─► kayo_clktree ─► ck[15:1]                 rst_n ─► kayo_cal
```

| Block | Where | Form |
|---|---|---|
| Ladder, 16 rppd segments with a 1 pF MIM on each tap | cells/kayo_ladder.sch | xschem |
| Comparator with trim array and track-and-hold | cells/kayo_comp.sch | xschem |
| Flip-flop, transmission-gate master-slave | cells/kayo_dff.sch | xschem |
| Slice, comparator and flip-flop (the drawn cell) | cells/kayo_slice.sch | xschem |
| Slice layout, drawn by hand from the kit's device generators | layout/kayo_slice.tcl, layout/kayo_slice_gds.py | Magic Tcl, KLayout Python |
| Row wires at the drawn 96 µm pitch (vin, cal, trim lines) | netlist/kayo_wires.spice, written by tools/row_wires.tcl | SPICE |
| Clock tree | cells/kayo_clktree.sch | xschem |
| Encoder with majority-of-three gates | cells/kayo_encoder.sch, cells/kayo_maj3.sch | xschem |
| Core: ladder, 15 slices, clock tree, encoder | netlist/kayo_core.spice | SPICE |
| Calibration logic | rtl/kayo_cal.sv | SystemVerilog |
| Logic in the transistor benches (bridges, d_cosim, kit buffers on cal and ready, 2 kohm on each trim line and its complement) | netlist/kayo_logic.spice | SPICE |

## Interface

| Port | Direction | Level and load |
|---|---|---|
| vdd, vss | supply | 1.2 V, from 1.08 to 1.32 V |
| vreft, vrefb | analog in | 1.00 V and 0.60 V from the host; the ladder draws about 0.25 mA |
| vin | analog in | 0.60 to 1.00 V through 200 ohm; each slice loads it with about 110 fF while tracking (127 fF measured with 46 fF hold capacitors, less the 16 fF that the 30 fF ones save), and the row wire with 9.6 fF a slice, a distributed RC fed at slice 8 |
| clk | in | 200 MHz, 50 % duty, edges of 100 ps or less (the benches drive it through 50 ohm) |
| rst_n | in | low resets the logic; its release starts calibration |
| d[3:0] | out | the code, loaded by 20 fF each in the benches. It changes after each falling edge of clk and is settled at the next rising edge, where the host captures it; it holds the input sampled at the rising edge before. The converter bench reads d 0.15 ns before each rising edge |
| ready | out | high once calibration is done; the first code it flags is that of the input at that time (0 for 0.59 V in the converter bench) |

| Condition | Minimum | Typical | Maximum | Unit |
|---|---|---|---|---|
| Supply vdd | 1.08 | 1.20 | 1.32 | V |
| Temperature | 0 | 27 | 100 | C |
| Input range | 0.60 | | 1.00 | V |
| Source resistance of vin | | 200 | | ohm |
| Sample rate | | 200 | | MS/s |
| Calibration after reset | | 52 | 64 | clock cycles |

The corners of the sign-off are typical (1.2 V, 27 C), slow_cold (slow process, 1.08 V, 0 C) and fast_hot (fast process, 1.32 V, 100 C), and the decision delay is also run at slow_cold, 100 C.

## Results

Every bench of signoff/kayo.toml simulates the hand-drawn comparator slice, extracted with C only, in all fifteen positions; the ladder, the clock tree and the encoder are schematics, so signoff labels every row "on the schematic". The hand-drawn column comes from run Y, `env HOME= CI=true bash .ci/run` on a clean clone of 15f8bbf (eight cores), 2026-12-26, with one design-deck simulation of run X beside it (CPU time, below). The commits after 2d06e1c change only records and the plots, and 15f8bbf the open items alone; ad1c307 rewrites the layout script's bit cell to take its unit centres from one procedure, and its extracted netlist is byte for byte run Y's. Against run T (a clean clone of 8a586eb, the slice of c4f0028) the slice changed for the power row in 2cb2704 and 2d06e1c: clk runs away from the lines that switch against it, the first divider unit of each trim bit cell stands further from the straps of dp and dn, and the first stage's tail is 3.0/0.35 µm in place of 4/0.5 µm (note on power with a near-Nyquist input). The calibration bench puts the fifteen slices on the shared vin row wire from the release of reset, so the logic calibrates there with the input at 0.7125 V, and after the trimmed sweep on each slice's own source it walks each trip point on the shared input; the converter bench ends with a near-Nyquist sine and takes the power over it as well as over the ramp, and it solves with KLU and a truncation-error factor of 3 (note on simulation time). The first-drawing column is run M (design of ae9fae2) and the schematic column run H (2837e97, the schematic before any drawing, with a 2 µm tail and loads for a 25 µm pitch); neither was rerun, and their sine and power figures come from the former 93.75 MHz sine over a power window that the ramp dominated. Each cell gives typical / slow_cold / fast_hot. The calibration rows are over three fixed-seed mismatch samples at each corner, and the merged MIM units of the extracted slice take one mismatch draw a group, which overstates their mismatch; the converter rows, the decision delay, the encoder and the power are nominal (no mismatch), so no DNL figure here says anything about calibration over mismatch.

| Row | Limit | Schematic (run H) | First drawing (run M) | Hand-drawn slice (run Y) | Mismatch | Status |
|---|---|---|---|---|---|---|
| Decision delay, 12.5 mV about the trip point, taps 1 and 15, slow_cold | at most 2.0 ns | 1.47 ns (0 C), 1.75 ns (100 C) | no figure | 1.67 ns (0 C), 1.88 ns (100 C), on the ladder and on kit taps alike | no | met |
| Calibration cycles | at most 64 | 52 / 52 / 52 (typical seed 1 stopped) | 52 in five runs, four stopped | 52 in all nine runs | three seeds | met |
| Largest offset after trim, each slice on its own source | at most 4 mV | 0.83 to 1.26 / 1.76 to 2.31 / 0.75 to 1.34 mV | 2.22 to 4.33 mV, four runs without a figure | 2.70 to 3.22 / 1.62 to 2.14 / 1.64 to 2.72 mV | three seeds | met |
| Largest offset after trim, stretch | at most 2 mV | as above | as above | as above | three seeds | missed (stretch) |
| Largest offset after trim on the shared input, each trip point walked 0.5 mV a sample while the other slices convert | at most 4 mV | not run | not run | 4.25 to 5.73 / 2.22 to 3.22 / 2.29 to 4.23 mV | three seeds | missed |
| Mean residual after trim, own source | printed | −0.07 to −0.02 / +0.51 to +0.78 / −0.24 to +0.07 mV | −1.86 to −1.46 mV at typical | −1.57 to −1.39 / −0.49 to −0.04 / −1.07 to −0.73 mV (−2.45 to −2.28 / −1.02 to −0.69 / −1.57 to −1.35 mV on the shared input) | three seeds | printed |
| Largest offset before trim, on a 4 mV staircase | printed | 6.1 to 10.0 / 6.0 to 9.9 / 6.1 to 10.0 mV | 9.9 to 14.1 mV | 10.1 to 14.0 / 10.1 to 16.0 / 10.1 to 14.0 mV | three seeds | printed; each trip is placed only to within 2 mV |
| Largest ramp transition against its measured tap (the project's own row) | at most 4 mV | 1.63 / 1.82 / 1.54 mV | 3.71 / 7.00 / 3.72 mV | 3.72 / 3.71 / 3.72 mV | no | met |
| First code that ready flags, input at 0.59 V | 0 | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 | no | met (the post step fails otherwise) |
| Ramp samples more than one code off | 0 | 0 / 0 / 0 | 0 / 1 / 0 | 0 / 0 / 0 | no | met |
| Codes hit by the ramp | 16 | 16 / 16 / 16 | 16 / 16 / 16 | 16 / 16 / 16 | no | met |
| Largest DNL, codes 1 to 14 | at most 0.5 LSB (stretch 0.25) | 0.123 / 0.052 / 0.117 LSB | 0.071 / 0.125 / 0.071 LSB | 0.071 / 0.067 / 0.071 LSB | no | met; the stretch is not claimed from a nominal run |
| Power from vdd and both references, the larger of the ramp's and a full-scale 99.2 MHz sine's (also its own row, power_near_nyquist) | at most 3 mW, typical | 2.05 mW (ramp and a 93.75 MHz sine) | 3.36 mW (the same) | 2.933 mW over the sine, 2.807 mW over the ramp (2.31 and 3.78 mW over the sine at slow_cold and fast_hot, not judged) | no | met |
| Sine SNDR estimate, 32 samples on transistors | printed (the row is the model's) | 26.36 / 25.29 / 26.98 dB (93.75 MHz) | 24.08 / 26.03 / 25.08 dB (93.75 MHz) | 25.01 / 24.27 / 25.05 dB (99.2 MHz) | no | printed; an ideal quantizer of the same 32 inputs gives 26.61 dB |
| Sine samples more than one code from the ideal quantizer of the input at the source's clock edge | printed | 2 / 0 / 2 (93.75 MHz) | 6 / 9 / 6 (93.75 MHz) | 17 / 22 / 15 of 32 (99.2 MHz, which moves about 5 LSB a ns) | no | printed |
| Bubble vectors with Bit3 or Bit2 wrong | 0 | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 (the encoder bench has no slice) | no | met, and the planted encoder fault is caught |
| Logic testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | 0, 0 | 0, 0 | no | met (RTL in Icarus) |
| Model DNL against the transistors | at most 0.15 LSB | | | | | open: the model is not built |
| SNDR, near-Nyquist sine | at least 23 dB | | | | | open: the model is not built |
| Setup slack, hold slack, route violations | at least 0, 0, 0 | | | | | open: the flow is not built |

signoff/kayo_slice.toml passes whole in run Y (SIGNOFF PASS): the kit's DRC and LVS, the C-only extraction, the decision row on the extracted slice with taps from kit rppd and cap_cmim in the deck (1.67 and 1.88 ns), the layout fault (drains of the quad crossed, caught by LVS) and the fault that reads each decision at the rise of clk (caught, no delay printed).

The hand-drawn slice meets every row that the schematic met, with little margin in the transition error, and it misses one row that no earlier column measured. The offset after trim on the shared input is missed: every slice ends below its tap there, most at the top taps, because the reset charge of the fifteen slices has not settled on the shared vin at the next sample (comparator page, and the note on the offset after trim on the shared input). The power is taken over a near-Nyquist full-scale sine as well as the ramp, because the code changes on almost every cycle of the sine: it is 2.933 mW over the sine and 2.807 mW over the ramp at typical, 67 µW under the limit, after the slice's clock wiring, trim bit cells and tail were changed for it (3.103 and 2.978 mW in run T; note on power with a near-Nyquist input). The largest transition error is 3.72 mV against 4 mV, and the conversion trip points lie 1 to 3 mV below the calibration ones on this slice (comparator page, drawn slice), which also leans every mean residual negative. The slice's wiring still misses most of the layout plan's node budgets, its systematic offset at code 16 is +2.2 to +7.3 mV (run X), and the design decks read at the capture give no trim steps on it (layout page, comparator page, and their rows in signoff/pending).

The sine estimate fits the amplitude and phase of a sine at 127/256 of the sample rate to the 32 codes, so it cannot see attenuation, and a sampling instant that moves with the input level shows in it only as distortion. The sampling-instant spread on the hand-drawn slice is 214 ps at slow_cold (comparator page, run X), over the plan's 100 ps, so the SNDR row stays with the model.

The power over the ramp at typical splits as the architecture's block budgets do: the ladder draws 0.10 mW from the references (0.249 mA over 0.4 V in run Y), the clock tree about 0.26 mW with its 96 µm spine and 30 fF on each slice clock (clock tree page, its own bench, on the slice of c4f0028, whose clk carried 4.6 fF more wiring) and the encoder about 0.03 mW (doc/encoder.rst, before the pitch changed its input loads), which leaves about 2.4 mW for the fifteen slices and the row wires; the sine adds 0.126 mW, all from vdd.

The comparator's own figures (tracking, sampling instant, trim step and range, trip point under cal against conversion, offset) on the hand-drawn slice are in doc/comparator.rst (run P, a clean clone of c4f0028; the systematic offset, sampling instant and trip point under cal against conversion again as run X on the slice of 2d06e1c, the trim and tracking decks not rerun), and every one that misses its budget stands in signoff/pending. `make deck-cases` on a clean clone of c4f0028 left every deck without a figure in each of its eight known-case runs. `make mismatch` (the converter at typical over three mismatch samples) last ran on an earlier cell (7fc1c06), and `make crossings` on the cell before the selectors; neither has been rerun.

The plots below were made by tools/plot_codes.tcl, the plot step of `make tt`, from the typical converter run of run Y (the hand-drawn extracted slice, no mismatch).

![Ramp codes at typical](doc/plots/ramp_typical.png)
![Sine codes at typical](doc/plots/sine_typical.png)

signoff/pending lists every figure not met and every part not built yet, each with its reason: the model, the flow, the datasheet, two planted faults, the CPU budget, the slice's node budgets, systematic offset, well junctions and devices, and the comparator budgets that the front end does not meet yet. The design review and its runs are in doc/design_review.rst, the comparator in doc/comparator.rst, the layout in doc/layout.rst, the crossings in doc/crossings.rst, and each design failure met so far has a short note in doc/notes/.

### CPU time

The plan allows the sign-off run 150 CPU-minutes of simulation on the schematic and 200 with the extracted slice, the model and the flow, faults included, and two-core `make check` (`taskset -c 0,1 bash .ci/run` on a clean clone) 95 minutes while the slice is a schematic and 120 once it is extracted. The tables give the sign-off runs from their logs. The CPU time of a run is the "Total analysis time" of its log, or its wall time where a deck prints no such line (encoder); the wall time of a run is from its command file to the end of its log.

Run Y is `env HOME= CI=true bash .ci/run` on a clean clone of 15f8bbf (nproc 8, eight simulations at once), 2026-12-26, alone on the machine. `make check` took 4599 s (76.7 minutes) and exited 0, with SIGNOFF OPEN for kayo (everything that failed stands in signoff/pending) and SIGNOFF PASS for kayo_slice. Its simulations spent about 480 CPU-minutes, faults included, against the 200 that the plan allows once the slice is extracted. No two-core run was made of 15f8bbf; at run Y's rates two cores would take about four hours (480 CPU-minutes over two), far past CI's 120 minutes.

Run Y, eight cores, hand-drawn extracted slice:

| Bench | Runs | CPU time a run | CPU time in all | Wall time of the bench, first start to last end |
|---|---|---|---|---|
| converter | 3 (3 corners) | 40.8 to 43.4 minutes | 126.3 minutes | 43.5 minutes (all three at once from the start) |
| calibration | 9 (3 corners, 3 seeds) | 31.7 to 37.0 / 41.5 to 49.7 / 31.4 to 32.5 minutes (typical / slow_cold / fast_hot) | 341.5 minutes | 73.4 minutes (five from the start, the other four as runs ended) |
| decision | 2 (slow_cold, 0 and 100 C) | 1.4 and 1.6 minutes (wall time; the deck prints no analysis time) | 3.0 minutes | 2.9 minutes |
| decision on the extracted slice (kayo_slice) | 2, and 2 more for the planted fault | 1.4 minutes each, and 0.1 for the fault | 3.0 minutes | 1.4 minutes, and 0.2 for the fault |
| encoder | 3, and 3 more for the planted fault | 0.9 to 1.2 minutes | 6.4 minutes | 2.6 minutes, and 1.2 minutes for the planted fault |
| layout fault (lvs) | 1 | under 0.1 minute | under 0.1 minute | under 0.1 minute |
| logic | 1 | under 0.1 minute | under 0.1 minute | under 0.1 minute |

The runs before the power mend:

Run T is `env HOME= CI=true taskset -c 2-7 bash .ci/run` on a clean clone of 8a586eb (nproc 6, six simulations at once), 2026-12-26, beside run U on cores 0 and 1. `make check` took 5989 s (99.8 minutes) and exited 0, with SIGNOFF OPEN for kayo (everything that failed stands in signoff/pending) and SIGNOFF PASS for kayo_slice. Its simulations spent about 561 CPU-minutes, faults included, against the 200 that the plan allows once the slice is extracted.

Run T, six cores, hand-drawn extracted slice:

| Bench | Runs | CPU time a run | CPU time in all | Wall time of the bench, first start to last end |
|---|---|---|---|---|
| converter | 3 (3 corners) | 49.6 to 51.7 minutes | 152.8 minutes | 51.8 minutes (all three at once from the start) |
| calibration | 9 (3 corners, 3 seeds) | 43.3 to 45.7 / 46.3 to 51.3 / 38.3 to 40.7 minutes (typical / slow_cold / fast_hot) | 397.8 minutes | 97.1 minutes (three from the start, the other six as the converter runs ended) |
| decision | 2 (slow_cold, 0 and 100 C) | 1.4 and 1.5 minutes (wall time; the deck prints no analysis time) | 2.9 minutes | 2.8 minutes |
| decision on the extracted slice (kayo_slice) | 2, and 2 more for the planted fault | 1.1 and 1.2 minutes, and 0.1 for the fault | 2.6 minutes | 1.2 minutes, and 0.1 for the fault |
| encoder | 3, and 3 more for the planted fault | 0.9 to 1.0 minute | 5.3 minutes | 1.0 minute, and 0.9 minute for the planted fault |
| layout fault (lvs) | 1 | under 0.1 minute | under 0.1 minute | under 0.1 minute |
| logic | 1 | under 0.1 minute | under 0.1 minute | under 0.1 minute |

Run U is `env HOME= CI=true taskset -c 0,1 bash .ci/run` on a clean clone of 8a586eb (nproc 2, two simulations at once), started with run T. It was stopped at 120 minutes, CI's limit, by hand: by then its three converter runs had ended (47.8, 46.2 and 45.4 CPU-minutes, 46 to 48 minutes each, two at once and then the third) and one calibration run (38.9 CPU-minutes), two more calibration runs were 33 and 28 minutes in, and six calibration runs, the short benches and kayo_slice had not started. At run T's rates the rest would take more than two hours more, so two-core `make check` takes about four hours, not measured to its end.

The machine ran slower per CPU-second on 2026-12-26 than on the day of run A: the converter deck with its former solver settings took 85.3 CPU-minutes at typical in a working-folder run that day (up to thirteen simulations on eight cores), against 42.2 to 43.0 in run A, and KLU with a truncation-error factor of 3 took it to 49.6 to 51.7 in run T. The calibration bench now simulates about 780 ns a run against 428 ns in run A, because it walks each trip point on the shared input, and it keeps the default solver settings (note on simulation time). By run T and run U the sign-off spends well over its 200 CPU-minutes and two-core `make check` takes far longer than CI's 120 minutes; cpu_budget in signoff/pending says so.

Earlier runs, before the calibration bench walked the shared input:

Run A ran on cores 2 to 7 (nproc 6, four simulations at once) beside run B on cores 0 and 1 and up to two design-deck runs of run P: `make check` took about 55 minutes (07:24:50 to 08:19:43; its exit status was 1, because five rows that it met still stood in signoff/pending) and its simulations spent about 211 CPU-minutes, faults included, against the 200 that the plan allows once the slice is extracted. That is 31 % less than run M on the first drawing (305 CPU-minutes) and about as much as the schematic took in runs G and H (202 and 229).

Run A, six cores, hand-drawn extracted slice:

| Bench | Runs | CPU time a run | CPU time in all | Wall time of the bench, first start to last end |
|---|---|---|---|---|
| converter | 3 (3 corners) | 42.2 to 43.0 minutes | 128.1 minutes | 43.0 minutes |
| calibration | 9 (3 corners, 3 seeds) | 7.6 to 9.9 minutes | 77.3 minutes | 53.4 minutes |
| decision | 2 (slow_cold, 0 and 100 C) | 0.6 minute | 1.3 minutes | 0.7 minute |
| decision on the extracted slice (kayo_slice) | 2, and 2 more for the planted fault | 0.6 to 0.7 minute, and 0.1 for the fault | 1.6 minutes | 0.7 minute, and 0.1 for the fault |
| encoder | 3, and 3 more for the planted fault | 0.5 minute | 3.1 minutes | 0.6 minute, and 0.5 minute for the planted fault |
| layout fault (lvs) | 1 | under 0.1 minute | under 0.1 minute | under 0.1 minute |
| logic | 1 | under 0.1 minute | under 0.1 minute | under 0.1 minute |

Run B is `env HOME= CI=true taskset -c 0,1 bash .ci/run` on a clean clone of c4f0028 (nproc 2), beside run A on the other six cores: `make check` took 106.0 minutes (07:24:50 to 09:10:51), within CI's 120 but with 14 minutes to spare, and its simulations spent about 206 CPU-minutes, faults included. Its exit status was 1 for the same five rows in signoff/pending, and every figure of its values.csv equals run A's. The next two-core run with the open items that follow run A would differ only in the verdict.

Run B, two cores, hand-drawn extracted slice:

| Bench | Runs | CPU time a run | CPU time in all | Wall time of the bench, first start to last end |
|---|---|---|---|---|
| converter | 3 (3 corners) | 36.8 to 42.8 minutes | 121.7 minutes | 79.1 minutes (two at once, then the third beside the calibration runs) |
| calibration | 9 (3 corners, 3 seeds) | 7.4 to 10.0 minutes | 77.6 minutes | 60.8 minutes |
| decision | 2 (slow_cold, 0 and 100 C) | 0.7 minute | 1.4 minutes | 1.4 minutes |
| decision on the extracted slice (kayo_slice) | 2, and 2 more for the planted fault | 0.6 to 0.7 minute, and 0.1 for the fault | 1.6 minutes | 0.9 minute, and 0.2 for the fault |
| encoder | 3, and 3 more for the planted fault | 0.5 to 0.7 minute | 3.6 minutes | 1.9 minutes, and 1.1 minutes for the planted fault |
| layout fault (lvs) | 1 | under 0.1 minute | under 0.1 minute | under 0.1 minute |
| logic | 1 | under 0.1 minute | under 0.1 minute | under 0.1 minute |

Runs Q and R (2026-12-25, working folder and a clean clone of 6c6e3d4) timed the walking calibration bench on a loaded machine at 38.8 to 55.4 CPU-minutes a run; neither was a whole sign-off.

Earlier runs: run M (`env HOME= CI=true bash .ci/run`, a clean clone of 9ef3b4e, the first drawing, eight cores) spent about 305 CPU-minutes with converter runs of 56.4 to 60.2 minutes and calibration runs of 12.0 to 14.7; run H (the schematic of 2837e97 on two cores) took 115.7 minutes and about 229 CPU-minutes; run G (the schematic of 2b5e40f, eight cores) about 202 CPU-minutes. The CPU time is a figure of the machine as much as of the decks: the same cells and decks have taken from 174 to 202 CPU-minutes on different days, and neighbours on the same machine cost more still.

The locked rows stand longest bench first, so the converter runs start first, and on two cores the last converter run no longer goes on alone at the end. Where a long run's time points go and what was cut is in the note on simulation time. The hand-drawn slice saves its time in its couplings: it has 423 couplings between signal nets against 603 on the first drawing, the merge step joins each MOS's fingers (68 of Magic's devices into 11) and moves the 96 couplings under 0.1 fF between quiet nets to ground (layout page; 95 before 2cb2704), and a 150 ns converter window at typical, on the drawing before the switch drivers moved into the front end and with two such runs at once, took 240 s with every coupling and 231 s with the threshold. The design review's window, on the deck before the row wires, took 283 s on the first drawing and 231 s on the schematic.

## Use

You need the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`) and the tools below.

| Command | What it does |
|---|---|
| `make tt` | Netlists the cells, compiles the logic, runs the whole converter at typical (calibration, the 256-sample ramp, and two lead-in and 32 samples of a full-scale sine at 127/256 of the sample rate) and plots the ramp and sine codes to build/tt/ramp.png and build/tt/sine.png. It exits with signoff's status after the plots, which is 1 until the model exists, because the converter's model_agreement row has no figure yet |
| `make check` | Builds everything from source, runs the Tcl measurement tests, runs `signoff run` on each configuration in signoff/ with one simulation a core, at most eight at once (which runs the logic testbench as its logic bench), and prints signoff/pending. This is the test command that CI runs |
| `make cal` | Calibration at typical over three mismatch samples: each trim word, each offset before and after trim on the slice's own source, and each offset after trim on the shared input |
| `make corners` | The whole converter at slow_cold and fast_hot, codes and trims kept under build/corners/ |
| `make mismatch` | The whole converter at typical over three mismatch samples |
| `make test` | The Tcl measurement tests and the logic testbench alone |
| `make gds` | Draws the comparator slice into build/layout/kayo_slice.gds (Magic, then the EXTBlock step) |
| `make extracted` | Extracts the drawn slice with signoff (C only) and writes build/extracted/kayo_slice_merged.spice, the netlist of the slice in every bench, with its parallel MIM units and each MOS's fingers merged and the couplings under 0.1 fF between quiet nets moved to ground |
| `make layout` | Draws the slice and runs `signoff run signoff/kayo_slice.toml`: the kit's DRC, LVS, C-only extraction, the layout fault and the decision bench on the extracted slice; copies the picture to doc/plots/kayo_slice_layout.png |
| `make crossings` | The short benches once at the four crossings of the corners (benches/crossings.toml), outside CI |
| `make deck-cases` | Plants the known cases of the comparator's design decks in copies of the project (a slice that never resolves, a read before the decision) and fails unless each deck then prints no figure, outside CI |

`make model`, `make flow` and `make datasheet` do not exist yet; they stand in signoff/pending. Every bench of signoff/kayo.toml simulates the extracted slice in all fifteen positions. `signoff sim ... --schematic` runs a bench on the schematic instead, which the tracking and skew benches need because they read nodes inside the slice by their schematic names.

## Tools

| Tool | Version used here | Use |
|---|---|---|
| signoff | the machine's | The project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending |
| ngspice | 45 | Every transistor bench; d_cosim runs the logic in Icarus |
| Icarus Verilog | 13 | The logic testbench and the co-simulation |
| xschem | the machine's | Netlists the leaf cells |
| Magic | 8.3 | Draws the slice from the kit's generators; signoff runs it again for extraction and LVS |
| netgen | the machine's | LVS, run by signoff |
| KLayout | the machine's, and the klayout module of `$PYTHON_EXE` | The kit's DRC decks, run by signoff; the EXTBlock step and the layout picture |
| Yosys | the machine's | Checked by CI; the flow that will use it is not built yet |
| Tcl 8.6 | Debian's `tcl` | Measurements and their tests (tcltest comes with it) |
| gnuplot | Debian's `gnuplot-nox` | The plots of `make tt` |

Every package that the project uses was served; none was replaced.

.ci/run installs make, checks for the other tools and the kit, and runs `make check`. `make tt` and `make check` install the Debian packages that they use when they are missing (tools/setup.sh prints what it installs), so on a fresh machine of this kind you need only run them as root. With HOME unset or empty the Makefile gives xschem a home under build/.
