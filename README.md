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

The comparator slice is drawn and passes the kit's DRC and LVS (doc/layout.rst), but its extracted netlist is not yet in the converter's benches, so every figure below still comes from the schematic. With the drawing the schematic lost its estimated wire-load capacitors, which LVS cannot match, and its trim units grew from 1.14 to 1.15 µm square for MIM.f. The figures come from run G, `env HOME= CI=true bash .ci/run` on a clean clone of 2b5e40f on eight cores, 2026-12-24. In run G the calibration run at typical, seed 1, stopped at 28.3 ns with "timestep too small", so its rows give figures from the other eight runs, and cal_cycles and offset_after_trim stand in signoff/pending until that run is mended (note on the calibration bench's stop). `make check` therefore exited 1 in run G, because those two rows were not yet pending; run H, the two-core `.ci/run` of the next commits with the rows pending, exited 0 with SIGNOFF OPEN for both configurations, 95 measurement tests passed, and gave every figure of the table again. The calibration rows are over three fixed-seed mismatch samples at each corner. The converter rows, the decision delay, the encoder and the power are nominal (no mismatch), so no DNL figure here says anything about calibration over mismatch.

| Row | Limit | typical | slow_cold | fast_hot | Mismatch | Status |
|---|---|---|---|---|---|---|
| Decision delay, 12.5 mV about the trip point, taps 1 and 15 | at most 2.0 ns | | 1.47 ns (0 C), 1.75 ns (100 C) | | no | met on the schematic; on the extracted slice the bench prints no figure (pending) |
| Calibration cycles | at most 64 | 52 (seeds 2 and 3) | 52 | 52 | three seeds | open: seed 1 at typical stopped |
| Largest offset after trim | at most 4 mV | 0.83 to 1.26 mV (seeds 2 and 3) | 1.76 to 2.31 mV | 0.75 to 1.34 mV | three seeds | open: seed 1 at typical stopped; met in the other eight runs |
| Largest offset after trim, stretch | at most 2 mV | 0.83 to 1.26 mV | 1.76 to 2.31 mV | 0.75 to 1.34 mV | three seeds | missed at slow_cold (stretch) |
| Mean residual after trim | printed | −0.07 to −0.02 mV | +0.51 to +0.78 mV | −0.24 to +0.07 mV | three seeds | printed |
| Largest offset before trim, on a 4 mV staircase | printed | 6.1 to 10.0 mV | 6.0 to 9.9 mV | 6.1 to 10.0 mV | three seeds | printed; each trip is placed only to within 2 mV, so every figure reads about ±2, ±6 or ±10 mV |
| Largest ramp transition against its measured tap (the project's own row) | at most 4 mV | 1.63 mV | 1.82 mV | 1.54 mV | no | met |
| First code that ready flags, input at 0.59 V | 0 | 0 | 0 | 0 | no | met (the post step fails otherwise) |
| Ramp samples more than one code off | 0 | 0 | 0 | 0 | no | met |
| Codes hit by the ramp | 16 | 16 | 16 | 16 | no | met |
| Largest DNL, codes 1 to 14 | at most 0.5 LSB (stretch 0.25) | 0.123 LSB | 0.052 LSB | 0.117 LSB | no | met; the stretch is not claimed from a nominal run |
| Power from vdd and both references | at most 3 mW, typical | 2.05 mW (1.58 mW at slow_cold and 2.79 mW at fast_hot, not judged) | | | no | met |
| Sine SNDR estimate, 32 samples on transistors | printed (the row is the model's) | 26.36 dB | 25.29 dB | 26.98 dB | no | printed; an ideal quantizer of the same 32 inputs gives 24.56 dB |
| Sine samples more than one code from the ideal quantizer of the input at the source's clock edge | printed | 2 | 0 | 2 | no | printed |
| Bubble vectors with Bit3 or Bit2 wrong | 0 | 0 | 0 | 0 | no | met, and the planted encoder fault is caught |
| Logic testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | no | met (RTL in Icarus) |
| Model DNL against the transistors | at most 0.15 LSB | | | | | open: the model is not built |
| SNDR, near-Nyquist sine | at least 23 dB | | | | | open: the model is not built |
| Setup slack, hold slack, route violations | at least 0, 0, 0 | | | | | open: the flow is not built |

The sine estimate fits the amplitude and phase of a sine to the 32 codes, so it cannot see attenuation, and a sampling instant that moves with the input level shows in it only as distortion. At slow_cold it read 23.35 dB in run W, with the wire loads, and reads 25.29 dB in run G without them; the comparator page gives a sampling-instant spread of 202 ps and an attenuation of 0.58 dB at slow_cold on the cell with the wire loads, both over their budgets, and those benches have not been rerun since. The SNDR row itself is the model's and stays open until the model is built.

The power at typical splits as the architecture's block budgets do: the ladder draws 0.10 mW from the references (0.249 mA over 0.4 V in run W, with the wire loads), and the clock tree about 0.11 mW and the encoder about 0.03 mW in their own testbenches at typical (doc/clocktree.rst and doc/encoder.rst), which leaves about 1.85 mW for the fifteen slices.

The comparator's own figures (tracking, sampling instant, trim step and range, trip point under cal against conversion, offset sigma) are in doc/comparator.rst with their runs, and every one that misses its budget stands in signoff/pending. `make corners` runs the same converter bench at slow_cold and fast_hot as the sign-off run, so its figures are run G's. `make mismatch` (the converter at typical over three mismatch samples) last ran on an earlier cell (7fc1c06) and has not been rerun on this one, and `make crossings` last ran on the cell before the selectors.

The plots below were made by tools/plot_codes.tcl, the plot step of `make tt`, from the typical converter run of run W (schematic with its wire loads, no mismatch), and were not redrawn from run G.

![Ramp codes at typical](doc/plots/ramp_typical.png)
![Sine codes at typical](doc/plots/sine_typical.png)

signoff/pending lists every figure not met and every part not built yet, each with its reason: the model, the flow, the layout, the datasheet, three planted faults, and the comparator budgets that the front end does not meet yet. The design review and its runs are in doc/design_review.rst, the comparator in doc/comparator.rst, the crossings in doc/crossings.rst, and each design failure met so far has a short note in doc/notes/.

### CPU time

The tables give the sign-off runs from their logs. Run H is `env HOME= CI=true taskset -c 0,1 bash .ci/run` on a clean clone of 2837e97, whose cells and decks are those of run G (nproc gives 2, so at most two simulations run at once): `make check` took 6940 s (115.7 minutes), inside CI's 120 minutes but over the plan's 95 for the schematic, and its simulations spent about 229 CPU-minutes, faults included, against the plan's 150. Both stand in the open items as cpu_budget. Run G, the same cells on eight cores with at most four simulations at once, spent about 202 CPU-minutes, so two simulations sharing two cores cost each run about 10 % more than four on eight. In both, the calibration run at typical, seed 1, stopped after about 0.9 minute (note on the calibration bench's stop); a whole one takes 8.7 to 13.1. Run W, on the cell before the drawing (with its wire loads and 1.14 µm trim units), took 103.5 minutes on two cores and about 202 CPU-minutes. The CPU time of a run is the "Total analysis time" of its log, or its wall time where a deck prints no such line (decision, encoder, one thread each). The wall time of a run is from its command file to the end of its log. Run G had the machine to itself. During the first three minutes of run H's converter runs, three scratch simulations of about 45 s each ran on other cores (the stop's note), which the converter times may carry.

Run H, two cores, this commit's cells:

| Bench | Runs | CPU time a run | CPU time in all | Wall time a run, two cores | Wall time of the bench, first start to last end |
|---|---|---|---|---|---|
| converter | 3 (3 corners) | 42.7 to 45.3 minutes | 131.3 minutes | 42.8 to 45.3 minutes | 88.1 minutes (two at once, then the third beside the calibration runs) |
| calibration | 9 (3 corners, 3 seeds) | 9.1 to 13.1 minutes, and 0.9 for the run that stopped | 88.4 minutes | 9.2 to 13.1 minutes | 67.7 minutes |
| decision | 2 (slow_cold, 0 and 100 C) | 0.9 minute | 1.8 minutes | 0.9 minute | 1.8 minutes |
| decision on the extracted slice (kayo_slice) | 2 | 1.3 minutes | 2.6 minutes | 1.3 minutes | 1.3 minutes |
| encoder | 3, and 3 more for the planted fault | 0.7 to 0.8 minute | 4.4 minutes | 0.7 to 0.8 minute | 1.4 minutes, and 1.5 minutes for the planted fault |
| layout fault (lvs) | 1 | under 0.1 minute | under 0.1 minute | under 0.1 minute | under 0.1 minute |
| logic | 1 | under 0.1 minute | under 0.1 minute | under 0.1 minute | under 0.1 minute |

Run G, eight cores, the same cells:

| Bench | Runs | CPU time a run | CPU time in all | Wall time of the bench, first start to last end |
|---|---|---|---|---|
| converter | 3 (3 corners) | 39.4 to 40.1 minutes | 119.6 minutes | 40.2 minutes |
| calibration | 9 (3 corners, 3 seeds) | 8.7 to 10.1 minutes, and 0.8 for the run that stopped | 74.7 minutes | 49.4 minutes |
| decision | 2 (slow_cold, 0 and 100 C) | 0.7 to 0.8 minute | 1.5 minutes | 1.3 minutes |
| decision on the extracted slice (kayo_slice) | 2 | 1.1 minutes | 2.3 minutes | 1.1 minutes |
| encoder | 3, and 3 more for the planted fault | 0.6 to 0.7 minute | 3.7 minutes | 1.2 minutes, and 0.6 minute for the planted fault |
| layout fault (lvs) | 1 | under 0.1 minute | under 0.1 minute | under 0.1 minute |
| logic | 1 | under 0.1 minute | under 0.1 minute | under 0.1 minute |

Run W, two cores, the cell before the drawing:

| Bench | Runs | CPU time a run | CPU time in all | Wall time a run, two cores | Wall time of the bench, first start to last end |
|---|---|---|---|---|---|
| converter | 3 (3 corners) | 37.8 to 39.4 minutes | 116.4 minutes | 37.8 to 39.5 minutes | 77.1 minutes (two at once, then the third beside the calibration runs) |
| calibration | 9 (3 corners, 3 seeds) | 7.8 to 9.8 minutes | 78.5 minutes | 7.8 to 9.9 minutes | 61.9 minutes |
| decision | 2 (slow_cold, 0 and 100 C), and 2 more for kayo_slice | 0.7 to 0.8 minute | 3.0 minutes | 0.7 to 0.8 minute | 1.4 minutes, and 0.8 minute for kayo_slice |
| encoder | 3, and 3 more for the planted fault | 0.6 to 0.7 minute | 3.7 minutes | 0.6 to 0.7 minute | 1.8 minutes, and 1.3 minutes for the planted fault |
| logic | 1 | under 0.1 minute | under 0.1 minute | under 0.1 minute | under 0.1 minute |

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
