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
| Ladder, 16 rppd segments | cells/kayo_ladder.sch | xschem |
| Comparator with trim array and track-and-hold | cells/kayo_comp.sch | xschem |
| Flip-flop, transmission-gate master-slave | cells/kayo_dff.sch | xschem |
| Slice, comparator and flip-flop (the drawn cell) | cells/kayo_slice.sch | xschem |
| Clock tree | cells/kayo_clktree.sch | xschem |
| Encoder with majority-of-three gates | cells/kayo_encoder.sch, cells/kayo_maj3.sch | xschem |
| Core: ladder, 15 slices, clock tree, encoder | netlist/kayo_core.spice | SPICE |
| Calibration logic | rtl/kayo_cal.sv | SystemVerilog |
| Logic in the transistor benches (bridges, d_cosim, kit buffers) | netlist/kayo_logic.spice | SPICE |

## Results

kayo is a first cut on transistors: every block works in the whole-converter runs, and nothing is drawn yet. Every figure below comes from the schematic (with junction areas and estimated wire loads) in the `signoff run` of `make check` on a clean clone, 2026-12-22, on this machine. Offsets and calibration are over three fixed-seed mismatch samples at each corner.

| Row | Limit | typical | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| Decision delay, 12.5 mV overdrive, taps 1 and 15 | at most 2.0 ns | | 1.109 ns (0 C), 1.305 ns (100 C) | | met (schematic; the row names the extracted cell, which is not drawn yet) |
| Calibration cycles | at most 64 | 52 | 52 | 52 | met |
| Largest offset after trim | at most 4 mV | 3.50 mV | 4.85 mV | 3.79 mV | open at slow_cold |
| Largest offset after trim, stretch | at most 2 mV | 3.50 mV | 4.85 mV | 3.79 mV | missed (stretch) |
| Largest offset before trim | printed | 20.9 mV | 21.0 mV | 23.0 mV | |
| Ramp samples more than one code off | 0 | 0 | 0 | 0 | met |
| Codes hit by the ramp | 16 | 16 | 16 | 16 | met |
| Largest DNL, codes 1 to 14 | at most 0.5 LSB (stretch 0.25) | 0.052 LSB | 0.062 LSB | 0.052 LSB | met, stretch met |
| Power from vdd and both references | at most 3 mW, typical | 1.12 mW (0.89 mW at slow_cold and 1.48 mW at fast_hot, not judged) | | | met |
| Bubble vectors with Bit3 or Bit2 wrong | 0 | 0 | 0 | 0 | met |
| Logic testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | met (RTL in Icarus) |
| Model DNL against the transistors | at most 0.15 LSB | | | | open: the model is not built |
| SNDR, near-Nyquist sine | at least 23 dB | | | | open: the model is not built |
| Setup slack, hold slack, route violations | at least 0, 0, 0 | | | | open: the flow is not built |

The converter bench also prints the vreft current (0.254 mA at typical, 0.234 mA at slow_cold, 0.277 mA at fast_hot), the first code flagged by ready with vin at 0.59 V (0 at every corner), and the trim words (14 for every slice at every corner, because that bench has no mismatch). It also counts the sine samples more than one code from the ideal quantizer read at the clock edge (12, 16 and 6 of 32). That count is not a row. The likely reason for it, not yet checked by a run, is that the converter samples later than the clock edge, by the clock path and by the settling of the 200 ohm source into the fifteen hold capacitors, and at the sine's steepest slope (about 118 mV/ns) a delay of about 200 ps moves a code. The SNDR row, which the model will judge, is the measure of the sine.

The plots below were made by tools/plot_codes.tcl, the plot step of `make tt`, from the typical converter run of `signoff sim signoff/kayo.toml converter --corner typical` on 2026-12-22. The ramp shows every code, and the sine codes follow the input at 93.75 MHz.

![Ramp codes at typical](doc/plots/ramp_typical.png)
![Sine codes at typical](doc/plots/sine_typical.png)

signoff/pending lists every figure not met and every part not built yet, each with its reason: the model, the flow, the layout, the datasheet, the four planted faults, the offset after trim at slow_cold, the trim step and range (DR1, DR3), and the slice's own clock buffer skew. The design review and its runs are in doc/design_review.rst, the comparator in doc/comparator.rst, and each design failure met so far has a short note in doc/notes/.

CI (`.ci/run` on a clean clone with HOME unset, eight cores) took 3826 s, of which the sign-off run is almost all: 18 transistor runs, eight at a time, the longest being the three converter runs (about 30 minutes each) and the nine calibration runs (about 30 minutes each). This is twice the 30 minutes that CI aims at; the longer records are to move to the model once it exists.

## Use

You need the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`) and the tools below.

| Command | What it does |
|---|---|
| `make tt` | Netlists the cells, compiles the logic, runs the whole converter at typical (calibration, the 256-sample ramp and 32 samples of a 93.75 MHz sine) and plots the ramp and sine codes to build/tt/ramp.png and build/tt/sine.png |
| `make check` | Builds everything from source, runs the Tcl measurement tests, runs `signoff run` on each configuration in signoff/ (which runs the logic testbench as its logic bench), and prints signoff/pending. This is the test command that CI runs |
| `make cal` | Calibration at typical over three mismatch samples: each trim word and each offset before and after trim |
| `make corners` | The whole converter at slow_cold and fast_hot, codes and trims kept under build/corners/ |
| `make mismatch` | The whole converter at typical over three mismatch samples |
| `make test` | The Tcl measurement tests and the logic testbench alone |

`make layout`, `make model`, `make flow` and `make datasheet` do not exist yet; they stand in signoff/pending.

## Tools

| Tool | Version used here | Use |
|---|---|---|
| signoff | the machine's | The project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending |
| ngspice | 45 | Every transistor bench; d_cosim runs the logic in Icarus |
| Icarus Verilog | 13 | The logic testbench and the co-simulation |
| xschem | the machine's | Netlists the leaf cells |
| Yosys | the machine's | Checked by CI; the flow that will use it is not built yet |
| Tcl 8.6 with tcllib | Debian's `tcl`, `tcllib` | Measurements and their tests |
| gnuplot | Debian's `gnuplot-nox` | The plots of `make tt` |

Every package that the project uses was served; none was replaced.

.ci/run installs the Debian packages, checks for the other tools and the kit, and runs `make check`.
