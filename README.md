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
| Clock tree | cells/kayo_clktree.sch | xschem |
| Encoder with majority-of-three gates | cells/kayo_encoder.sch, cells/kayo_maj3.sch | xschem |
| Core: ladder, 15 slices, clock tree, encoder | netlist/kayo_core.spice | SPICE |
| Calibration logic | rtl/kayo_cal.sv | SystemVerilog |
| Logic in the transistor benches (bridges, d_cosim, kit buffers on cal and ready, 2 kohm on each trim line and its complement) | netlist/kayo_logic.spice | SPICE |

## Results

kayo is on transistors with a reworked comparator front end, and nothing is drawn yet. Every figure below comes from the schematic (with junction areas and estimated wire loads). The calibration rows are over three fixed-seed mismatch samples at each corner. The converter rows, the decision delay, the encoder and the power are nominal (no mismatch), so no DNL figure here says anything about calibration, and no stretch row is claimed from them. Each figure names its run. Run T is on the committed comparator. Run S is on the comparator before its latch outputs, trim arrays and clock path were changed, and its rows have not been rerun on the committed cell yet.

| Row | Limit | typical | slow_cold | fast_hot | Mismatch | Status |
|---|---|---|---|---|---|---|
| Decision delay, 12.5 mV about the trip point, taps 1 and 15 | at most 2.0 ns | | 1.51 ns (0 C), 1.79 ns (100 C) | | no | met (run T; the row names the extracted cell, not drawn yet) |
| Calibration cycles | at most 64 | 52 | 52 | 52 | three seeds | met (run T) |
| Largest offset after trim | at most 4 mV | 2.31 to 2.88 mV | 2.32 to 3.36 mV | 2.35 to 3.37 mV | three seeds | met (run T) |
| Largest offset after trim, stretch | at most 2 mV | 2.31 to 2.88 mV | 2.32 to 3.36 mV | 2.35 to 3.37 mV | three seeds | missed (stretch) |
| Mean residual after trim | printed | −0.25 to +0.67 mV | +0.66 to +1.38 mV | −0.46 to +0.40 mV | three seeds | (run T) |
| Largest offset before trim, 4 mV staircase | printed | 6.0 to 6.1 mV | 6.0 to 6.1 mV | 6.0 to 10.0 mV | three seeds | (run T) |
| Ramp samples more than one code off | 0 | 0 | 0 | 0 | no | met (run S) |
| Codes hit by the ramp | 16 | 16 | 16 | 16 | no | met (run S) |
| Largest DNL, codes 1 to 14 | at most 0.5 LSB (stretch 0.25) | 0.076 LSB | 0.080 LSB | 0.071 LSB | no | met; the stretch is not claimed from a nominal run |
| Power from vdd and both references | at most 3 mW, typical | 1.92 mW (1.49 mW at slow_cold and 2.58 mW at fast_hot, not judged) | | | no | met (run S) |
| Sine SNDR estimate, 32 samples on transistors | printed (the row is the model's) | 26.4 dB | 26.6 dB | 27.6 dB | no | (run S; an ideal quantizer of the same 32 inputs gives 24.6 dB) |
| Bubble vectors with Bit3 or Bit2 wrong | 0 | 0 | 0 | 0 | no | met (run T) |
| Logic testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | no | met (RTL in Icarus, run S) |
| Model DNL against the transistors | at most 0.15 LSB | | | | | open: the model is not built |
| SNDR, near-Nyquist sine | at least 23 dB | | | | | open: the model is not built |
| Setup slack, hold slack, route violations | at least 0, 0, 0 | | | | | open: the flow is not built |

Run T is the `signoff run` of `make check` in `.ci/run` on a clean clone of 1549dd5, 2026-12-23, on this machine (eight cores, HOME unset, at most four simulations at once). When this table was written its decision, calibration and encoder runs had finished, and its three converter runs were still going, so its last line is not given here. Run S is the same command on a clean clone of f42ac13, the comparator before the changes, and its converter, encoder, logic and power figures stand above until run T's are read. The comparator's own figures on the committed cell are in doc/comparator.rst.

The power at typical splits as the architecture's block budgets do: the ladder draws 0.10 mW from the references (0.25 mA over 0.4 V), the clock tree about 0.11 mW and the encoder about 0.03 mW (their own testbenches at typical, doc/clocktree.rst and doc/encoder.rst), which leaves about 1.68 mW for the fifteen slices (comparators, flip-flops and slice clock buffers) against 1.75 mW for comparators and flip-flops together. The clock tree's figure is with 15 fF loads in place of the slices' clock inputs.

The comparator's own figures (tracking, sampling instant, trim step and range, trip point under cal, offset sigma) are in doc/comparator.rst with their runs, and every one that misses its budget stands in signoff/pending. `make corners` runs the same converter bench at slow_cold and fast_hot as the sign-off run, so its figures are the sign-off run's. `make crossings` was run on the reworked slice (doc/crossings.rst). `make mismatch` (the converter bench at typical over three fixed-seed mismatch samples, run in the working tree of the same code) gives no ramp sample more than one code off and 16 codes in every sample, a largest DNL of 0.137, 0.146 and 0.277 LSB, a 32-sample sine SNDR estimate of 26.8, 26.4 and 25.3 dB and a power of 1.92 mW. These are the only converter figures here with mismatch. The DNL row is met in all three, and its stretch of 0.25 LSB is missed in the third.

The plots below were made by tools/plot_codes.tcl, the plot step of `make tt`, from the typical converter run of the working-tree sign-off run named above (schematic, no mismatch).

![Ramp codes at typical](doc/plots/ramp_typical.png)
![Sine codes at typical](doc/plots/sine_typical.png)

signoff/pending lists every figure not met and every part not built yet, each with its reason: the model, the flow, the layout, the datasheet, three planted faults, and the comparator budgets that the rework does not meet yet. The design review and its runs are in doc/design_review.rst, the comparator in doc/comparator.rst, the crossings in doc/crossings.rst, and each design failure met so far has a short note in doc/notes/.

### CPU time

The committed comparator is over the budget of 200 CPU-minutes, and cpu_budget stands in the open items. In run T each calibration run took 11.4 to 13.5 minutes (all nine), against 7.9 minutes for the same run at typical in a clean-clone run of the comparator before, with about the same number of time points (15854 against 16014). The slice has 137 device lines in place of 108, for the output inverters, the trim inverters and the second trim array, and each time point costs that much more. The calibration bench alone then comes to about 115 minutes and the converter, scaled the same way, to about 150 minutes (an estimate, not a run). The table below is of run S, on the comparator before.

The sign-off run of `.ci/run` on a clean clone (run S: eight cores, HOME unset, at most four simulations at once) took 3320 s for `make check`, and the earlier run on 7fc1c06 took 2880 s. The CPU time of each run comes from the "Total analysis time" line of its log, or from its "Total elapsed time" or its files' times where a deck prints no rusage line (decision and encoder, one thread each).

| Bench | Runs | CPU time a run (run S, earlier run) | CPU time in all (run S, earlier run) |
|---|---|---|---|
| calibration | 9 (3 corners, 3 seeds) | 8.5 to 9.2, 7.4 to 8.2 minutes | 79.6, 71.5 minutes |
| converter | 3 | 34.2 to 35.8, 30.0 to 30.8 minutes | 104.8, 91.3 minutes |
| decision | 2 (slow_cold, 0 and 100 C), and 2 more for kayo_slice | about 0.7 minute | 2.9, 2.7 minutes |
| encoder | 3, and 3 more for the planted fault | about 0.5 minute | about 3.2 minutes |
| logic | 1 | under 1 minute | under 1 minute |

That is about 191 CPU-minutes in run S and 168 in the earlier run of the same code, against the budget of 200. Both runs made the same simulations, and the earlier one even had one converter run of `make mismatch` beside it for most of its time, so the difference is the machine's own, and the margin is thin. On a two-core machine the simulations should take 85 to 95 minutes of CI's 120 (estimated, not run on two cores). The long benches were cut in three ways. Seventy-five kit buffers on the trim lines, which change only during calibration, became 2 kohm drives from the logic's bridges, which took a fifth off a short calibration deck whose time was 90 % device evaluation. The calibration bench's untrimmed staircase takes 4 mV steps (its figure is printed only) and the trimmed one spans ±4.5 mV at 0.5 mV, 428 ns in place of 490 ns, at the converter's reltol of 2e-3. Against reltol 1e-3, an earlier 200 ns comparison run of the calibration deck changed 2 of 585 decisions. A whole calibration run at typical with all three changes, before the tap capacitors, moved one slice's trim word by one code, and its offset after trim from 2.8 to 4.3 mV, which shows how near the trip point a vote can fall. The CPU time of one simulation also grows with the number that run at once on this machine: the same 60 ns calibration deck took 83.5 s with four simulations running and 107.6 s with eight, so `make check` runs at most four at once. A run of the same code in the working tree with eight at once spent 9.2 to 10.7 minutes a calibration run and 39 to 41 minutes a converter run.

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
| `make crossings` | The short benches once at the four crossings of the corners (benches/crossings.toml), outside CI |

`make layout`, `make model`, `make flow` and `make datasheet` do not exist yet; they stand in signoff/pending.

## Tools

| Tool | Version used here | Use |
|---|---|---|
| signoff | the machine's | The project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending |
| ngspice | 45 | Every transistor bench; d_cosim runs the logic in Icarus |
| Icarus Verilog | 13 | The logic testbench and the co-simulation |
| xschem | the machine's | Netlists the leaf cells |
| Yosys | the machine's | Checked by CI; the flow that will use it is not built yet |
| Tcl 8.6 | Debian's `tcl` | Measurements and their tests (tcltest comes with it) |
| gnuplot | Debian's `gnuplot-nox` | The plots of `make tt` |

Every package that the project uses was served; none was replaced.

.ci/run installs make, checks for the other tools and the kit, and runs `make check`. `make tt` and `make check` install the Debian packages that they use when they are missing (tools/setup.sh prints what it installs), so on a fresh machine of this kind you need only run them as root. With HOME unset or empty the Makefile gives xschem a home under build/.
