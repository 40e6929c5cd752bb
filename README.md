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
| Slice layout, from the kit's device generators | layout/kayo_slice.tcl, layout/kayo_slice_gds.py | Magic Tcl, KLayout Python |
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
| vin | analog in | 0.60 to 1.00 V through 200 ohm; each slice loads it with about 110 fF while tracking (127 fF measured with 46 fF hold capacitors, less the 16 fF that the 30 fF ones save), and the core's wire with about 40 fF |
| clk | in | 200 MHz, 50 % duty, edges of 100 ps or less (the benches drive it through 50 ohm) |
| rst_n | in | low resets the logic; its release starts calibration |
| d[3:0] | out | the code, loaded by 20 fF each in the benches |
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

Every bench of signoff/kayo.toml simulates the drawn comparator slice, extracted with C only, in all fifteen positions; the ladder, the clock tree and the encoder are schematics, so signoff labels every row "on the schematic". The extracted column comes from run M, `env HOME= CI=true bash .ci/run` on a clean clone of 9ef3b4e on eight cores, 2026-12-24. The design files (cells, layout script, benches, measurement tools and configurations) last changed in ae9fae2, and 9ef3b4e adds only records to it, so run M is the clean-clone run of that design; the later commits change records, one comment and the `make layout` recipe. The schematic column comes from run H, the two-core `.ci/run` of the earlier commit 2837e97, on the schematic without its former wire loads. Each cell gives typical / slow_cold / fast_hot. The calibration rows are over three fixed-seed mismatch samples at each corner; the converter rows, the decision delay, the encoder and the power are nominal (no mismatch), so no DNL figure here says anything about calibration over mismatch.

| Row | Limit | Schematic (run H) | Extracted slice (run M) | Mismatch | Status |
|---|---|---|---|---|---|
| Decision delay, 12.5 mV about the trip point, taps 1 and 15, slow_cold | at most 2.0 ns | 1.47 ns (0 C), 1.75 ns (100 C) | no figure: 1.80 to 2.31 ns at 0 C with one decision missing, three of four missing at 100 C | no | missed on the extracted slice |
| Calibration cycles | at most 64 | 52 / 52 / 52 (typical seed 1 stopped) | 52 / none / 52 in five runs; four runs stop in their post step | three seeds | open |
| Largest offset after trim | at most 4 mV | 0.83 to 1.26 / 1.76 to 2.31 / 0.75 to 1.34 mV | 2.22 to 4.33 mV / none / 2.82 and 4.26 mV; slow_cold seeds 1 to 3 and fast_hot seed 2 leave a trip outside the ±4.5 mV sweep | three seeds | missed on the extracted slice |
| Largest offset after trim, stretch | at most 2 mV | as above | as above | three seeds | missed (stretch) |
| Mean residual after trim | printed | −0.07 to −0.02 / +0.51 to +0.78 / −0.24 to +0.07 mV | −1.86 to −1.46 mV / none / −2.01 and −1.61 mV | three seeds | printed |
| Largest offset before trim, on a 4 mV staircase | printed | 6.1 to 10.0 / 6.0 to 9.9 / 6.1 to 10.0 mV | 9.9 to 10.1 mV / none / 10.0 and 14.1 mV | three seeds | printed; each trip is placed only to within 2 mV |
| Largest ramp transition against its measured tap (the project's own row) | at most 4 mV | 1.63 / 1.82 / 1.54 mV | 3.71 / 7.00 / 3.72 mV | no | missed at slow_cold |
| First code that ready flags, input at 0.59 V | 0 | 0 / 0 / 0 | 0 / 0 / 0 | no | met (the post step fails otherwise) |
| Ramp samples more than one code off | 0 | 0 / 0 / 0 | 0 / 1 / 0 | no | missed at slow_cold |
| Codes hit by the ramp | 16 | 16 / 16 / 16 | 16 / 16 / 16 | no | met |
| Largest DNL, codes 1 to 14 | at most 0.5 LSB (stretch 0.25) | 0.123 / 0.052 / 0.117 LSB | 0.071 / 0.125 / 0.071 LSB | no | met; the stretch is not claimed from a nominal run |
| Power from vdd and both references | at most 3 mW, typical | 2.05 mW (1.58 and 2.79 mW at slow_cold and fast_hot, not judged) | 3.36 mW (2.56 and 4.47 mW, not judged) | no | missed on the extracted slice |
| Sine SNDR estimate, 32 samples on transistors | printed (the row is the model's) | 26.36 / 25.29 / 26.98 dB | 24.08 / 26.03 / 25.08 dB | no | printed; an ideal quantizer of the same 32 inputs gives 24.56 dB |
| Sine samples more than one code from the ideal quantizer of the input at the source's clock edge | printed | 2 / 0 / 2 | 6 / 9 / 6 | no | printed |
| Bubble vectors with Bit3 or Bit2 wrong | 0 | 0 / 0 / 0 | 0 / 0 / 0 (the encoder bench has no slice) | no | met, and the planted encoder fault is caught |
| Logic testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | 0, 0 | no | met (RTL in Icarus) |
| Model DNL against the transistors | at most 0.15 LSB | | | | open: the model is not built |
| SNDR, near-Nyquist sine | at least 23 dB | | | | open: the model is not built |
| Setup slack, hold slack, route violations | at least 0, 0, 0 | | | | open: the flow is not built |

The extracted slice misses its rows for two reasons, both of the drawing (comparator page, drawn slice, and DR44). The divider nodes of the trim array carry 36 to 85 fF of wiring, so the trim is not monotonic and its range shrinks to about 8 to 14 mV a side. At slow_cold the slices with positive offsets run out of range (trim code 0), which moves the transitions and the calibration, and elsewhere the search can keep a code beside a non-monotonic step. The first-stage and output nodes carry 30 to 53 fF, which slows the decision at slow_cold and, with the clock chain's wiring, adds about 1.3 mW at 200 MS/s. Each of these stands in signoff/pending with its figures. The slice's own configuration (signoff/kayo_slice.toml) passes its lock, DRC, LVS, extraction and layout fault. Its decision deck takes taps 1 and 15 from kit resistors and capacitors with the ladder's source impedance, so signoff measures its row, but on the extracted slice at slow_cold that deck prints no delay: read at the flip-flop's capture, the latch at tap 1 is not resolved at 0 and 8 mV about the tap at 0 C, and at 100 C not even at 32 mV below it (note on decisions read at a fixed time).

The sine estimate fits the amplitude and phase of a sine to the 32 codes, so it cannot see attenuation, and a sampling instant that moves with the input level shows in it only as distortion. At slow_cold it read 23.35 dB in run W, with the wire loads, 25.29 dB in run H on the schematic without them, and 26.03 dB in run M on the extracted slice; the comparator page gives a sampling-instant spread of 202 ps and an attenuation of 0.58 dB at slow_cold on the schematic with the wire loads, both over their budgets, and those benches have not been rerun since. The SNDR row itself is the model's and stays open until the model is built.

The power at typical splits as the architecture's block budgets do: the ladder draws 0.10 mW from the references (0.249 mA over 0.4 V in run W, with the wire loads), and the clock tree about 0.11 mW and the encoder about 0.03 mW in their own testbenches at typical (doc/clocktree.rst and doc/encoder.rst), which leaves about 1.85 mW for the fifteen slices on the schematic. The extracted slices draw about 1.3 mW more at typical (3.36 mW in all, run M), mostly in the wiring of their clocked nodes.

The comparator's own figures (tracking, sampling instant, trim step and range, trip point under cal against conversion, offset sigma) are in doc/comparator.rst with their runs, and every one that misses its budget stands in signoff/pending. Most of them come from the schematic at earlier commits and were not rerun on the extracted slice; the comparator page gives the extracted offset, trim and decision figures of run K (the design of ae9fae2, simulated in the working folder rather than a clean clone) beside them. `make corners` runs the same converter bench at slow_cold and fast_hot as the sign-off run, so its figures are run M's. `make mismatch` (the converter at typical over three mismatch samples) last ran on an earlier cell (7fc1c06) and has not been rerun on this one, and `make crossings` last ran on the cell before the selectors.

The plots below were made by tools/plot_codes.tcl, the plot step of `make tt`, from the typical converter run of run W (schematic with its wire loads, no mismatch), and were not redrawn on the extracted slice.

![Ramp codes at typical](doc/plots/ramp_typical.png)
![Sine codes at typical](doc/plots/sine_typical.png)

signoff/pending lists every figure not met and every part not built yet, each with its reason: the model, the flow, the datasheet, two planted faults, the rows that the extracted slice misses, the slice's pitch against the clock tree's loads, and the comparator budgets that the front end does not meet yet. The design review and its runs are in doc/design_review.rst, the comparator in doc/comparator.rst, the crossings in doc/crossings.rst, and each design failure met so far has a short note in doc/notes/.

### CPU time

The tables give the sign-off runs from their logs. Run M is `env HOME= CI=true bash .ci/run` on a clean clone of 9ef3b4e on eight cores with at most four simulations at once, the extracted slice in every bench: `make check` took 4924 s (82.1 minutes) and its simulations spent about 305 CPU-minutes, faults included, against the 200 that the plan allows once the slice is extracted. A converter run and a calibration run each took about 45 % more CPU time than on the schematic in run G (the same machine and load). No two-core run of this design has finished: run N, `env HOME= CI=true taskset -c 0,1 bash .ci/run` on a clean clone of 659926a (the design of ae9fae2), started at 23:54 and had not finished when these records were written, so its wall time is not known. At the ratio of run H to run G (229 to 202 CPU-minutes), run M's simulations would take about 345 CPU-minutes and `make check` about 175 minutes on two cores, beyond CI's 120; that figure is an estimate, not a measurement. Both stand in the open items as cpu_budget. Run H is `env HOME= CI=true taskset -c 0,1 bash .ci/run` on a clean clone of 2837e97, the schematic before this change (nproc gives 2): 6940 s (115.7 minutes) and about 229 CPU-minutes. The CPU time of a run is the "Total analysis time" of its log, or its wall time where a deck prints no such line (decision, encoder, one thread each). The wall time of a run is from its command file to the end of its log. During run M no other simulation ran; the edits of the records beside it used no simulator.

Run M, eight cores, extracted slice:

| Bench | Runs | CPU time a run | CPU time in all | Wall time of the bench, first start to last end |
|---|---|---|---|---|
| converter | 3 (3 corners) | 56.4 to 60.2 minutes | 173.6 minutes | 60.3 minutes |
| calibration | 9 (3 corners, 3 seeds) | 12.0 to 14.7 minutes | 122.4 minutes | 79.8 minutes |
| decision | 2 (slow_cold, 0 and 100 C) | 1.2 minutes | 2.3 minutes | 2.0 minutes |
| decision on the extracted slice (kayo_slice) | 2 | 1.0 to 1.1 minutes | 2.2 minutes | 1.1 minutes |
| encoder | 3, and 3 more for the planted fault | 0.7 to 0.9 minute | 4.6 minutes | 1.7 minutes, and 0.8 minute for the planted fault |
| layout fault (lvs) | 1 | under 0.1 minute | under 0.1 minute | under 0.1 minute |
| logic | 1 | under 0.1 minute | under 0.1 minute | under 0.1 minute |

Run H, two cores, the schematic (2837e97):

| Bench | Runs | CPU time a run | CPU time in all | Wall time a run, two cores | Wall time of the bench, first start to last end |
|---|---|---|---|---|---|
| converter | 3 (3 corners) | 42.7 to 45.3 minutes | 131.3 minutes | 42.8 to 45.3 minutes | 88.1 minutes (two at once, then the third beside the calibration runs) |
| calibration | 9 (3 corners, 3 seeds) | 9.1 to 13.1 minutes, and 0.9 for the run that stopped | 88.4 minutes | 9.2 to 13.1 minutes | 67.7 minutes |
| decision | 2 (slow_cold, 0 and 100 C) | 0.9 minute | 1.8 minutes | 0.9 minute | 1.8 minutes |
| decision on the extracted slice (kayo_slice) | 2 | 1.3 minutes | 2.6 minutes | 1.3 minutes | 1.3 minutes |
| encoder | 3, and 3 more for the planted fault | 0.7 to 0.8 minute | 4.4 minutes | 0.7 to 0.8 minute | 1.4 minutes, and 1.5 minutes for the planted fault |
| layout fault (lvs) | 1 | under 0.1 minute | under 0.1 minute | under 0.1 minute | under 0.1 minute |
| logic | 1 | under 0.1 minute | under 0.1 minute | under 0.1 minute | under 0.1 minute |

Run G, `env HOME= CI=true bash .ci/run` on a clean clone of 2b5e40f (the schematic, eight cores, four at once), spent 39.4 to 40.1 CPU-minutes a converter run and 8.7 to 10.1 a calibration run, about 202 CPU-minutes in all. Run W, on the cell before the drawing, took 103.5 minutes on two cores and about 202 CPU-minutes.

The CPU time is a figure of the machine as much as of the decks. An earlier sign-off run of the same cells and decks that day, before the machine was restarted, from a commit that did not land, gave every figure of the results table to the last digit in about 174 CPU-minutes (converter runs of 32.7 to 34.3 minutes, calibration runs of 6.7 to 8.2) and 89.4 minutes on two cores, and the design review's runs of be3af51 give 33 to 36 minutes a converter run on two cores. A first two-core run of b40c128, stopped and not used, took 51.2 CPU-minutes a converter run while run D and a converter run over mismatch used the other six cores of the machine, so neighbours on the same machine cost even more than the machine itself.

The locked rows stand longest bench first, so the converter runs start first, and on two cores the last converter run no longer goes on alone at the end. Where a long run's time points go and what was cut is in the note on simulation time: the steps are set by the truncation error of each clock cycle's busy phases, the converter bench lost the 20 ns that no row read, and the selectors took the slice from 83 to 77 MOSFETs. A shorter calibration bench, KLU, smooth clock edges and a longer maximum step were tried and not kept, because each moved decisions or stopped a run.

## Use

You need the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`) and the tools below.

| Command | What it does |
|---|---|
| `make tt` | Netlists the cells, compiles the logic, runs the whole converter at typical (calibration, the 256-sample ramp and 32 samples of a 93.75 MHz sine) and plots the ramp and sine codes to build/tt/ramp.png and build/tt/sine.png. It exits with signoff's status after the plots, which is 1 until the model exists, because the converter's model_agreement row has no figure yet |
| `make check` | Builds everything from source, runs the Tcl measurement tests, runs `signoff run` on each configuration in signoff/ with at most four simulations at once (which runs the logic testbench as its logic bench), and prints signoff/pending. This is the test command that CI runs |
| `make cal` | Calibration at typical over three mismatch samples: each trim word and each offset before and after trim |
| `make corners` | The whole converter at slow_cold and fast_hot, codes and trims kept under build/corners/ |
| `make mismatch` | The whole converter at typical over three mismatch samples |
| `make test` | The Tcl measurement tests and the logic testbench alone |
| `make gds` | Draws the comparator slice into build/layout/kayo_slice.gds (Magic, then the EXTBlock step) |
| `make extracted` | Extracts the drawn slice with signoff (C only) and writes build/extracted/kayo_slice_merged.spice, the netlist of the slice in every bench, with its parallel MIM units merged |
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
