Comparator: a sampling switch whose conductance follows the input less
======================================================================

The PMOS sampling switch and the selector ahead of it pass 0.625 V at tap 1 with 1.08 V of supply, so their conductance at slow_cold is about five times lower at tap 1 than at tap 15, and the sampling instant moves with the input level. Their n-wells sit on hp, hn, sp and sn, whose junctions to the substrate no simulated netlist carries. A switch with its well on vdd and its gate boosted below vss while tracking was built on the schematic and compared with the committed one below. The kit's limit of 1.6 V across every sg13_lv terminal pair at 1.32 V bounds the boost so tightly that the gain at slow_cold is small, and it met no budget of the front end, so the committed slice keeps the former switch, and the boosted one was not drawn.

The boosted cell was checked by an SOA bench, a deck that printed the largest voltage across every terminal pair of the front end through a full-scale input step, the release of reset and the change from cal to conversion, at 1.32 V, ss and ff, 0 and 100 C, with an unclamped boost as the case that must fail (1.71 V). That bench went with the boosted cell and is not in the tree: in the committed front end every node stays between vss and vdd, so no terminal pair sees more than 1.32 V.

On-resistance of the candidates
-------------------------------

A DC deck outside the project's tree (one device, 1 mV across it, ss, 1.08 V, 0 C) gives the on-resistance of 1 µm of width at the input levels of tap 1 and tap 15.

.. list-table::
   :header-rows: 1

   * - Device, gate and well
     - 0.625 V
     - 0.975 V
   * - PMOS, gate at vss, well on its source (the former switch and the selectors)
     - 14.6 kΩ
     - 3.06 kΩ
   * - PMOS, gate at vss, well on vdd
     - 30.8 kΩ
     - 3.19 kΩ
   * - PMOS, well on vdd, gate at −0.22 V
     - 5.6 kΩ
     - 2.2 kΩ
   * - PMOS, well on vdd, gate at −0.10 V (tap 1) and −0.06 V (tap 15), the levels that the built boost reaches
     - 11.0 kΩ
     - 2.83 kΩ
   * - NMOS, gate at vdd
     - 6 MΩ and more
     - off
   * - NMOS, gate at 1.3 V (1.2 × vdd)
     - 10.0 kΩ
     - off (off from about 0.75 V)
   * - NMOS, gate at 1.5 V
     - 2.2 kΩ at 0.6 V, 3.5 kΩ at 0.7 V
     - off

Every boost made with a capacitor follows the supply, while the limit does not: a gate boosted to 1.2 × vdd is 1.58 V at 1.32 V, at the limit from gate to bulk, and only 1.3 V at 1.08 V, where the switch needs it. The same holds for a gate pulled below vss. A diode clamp to vdd sits at vdd plus a threshold, about 1.65 to 1.7 V at fast_hot, and a stack of diodes to vss follows the process by more than the margin, so no clamp of a few devices holds a level within 1.6 V at every corner.

Candidates
----------

Former switch
   5 µm PMOS with its well on hp (hn), behind 10 µm selectors with their wells on sp (sn). (R_sel + R_sw)·C_h with 30 fF is 131 ps at tap 1 and 28 ps at tap 15, slow_cold (resistances from the table above).

Complementary switch, NMOS gate boosted
   An NMOS half with its gate on a node charged to vdd and lifted by a capacitor, and the PMOS half with its well on vdd. With the gate at 1.3 V at slow_cold the NMOS turns off from about 0.75 V, where the PMOS on vdd is still weak, so the pair is at its worst near tap 4 (about 2.0 kΩ for 4 µm and 5 µm, against 1.66 kΩ for the former switch at 0.7 V). The first circuit kicked the gate while its pull-up was still turning off, and the gate reached only 0.5 to 0.77 V (scratch deck of one slice, all corners), so it was not pursued.

Bootstrapped NMOS in an isolated p-well
   The kit has the isolated well (isolbox) in its models and in Magic's generators, but Magic's extraction rules do not extract it as a device and the KLayout LVS deck has its isolbox extractor commented out, so the LVS of such a switch is unproven. Its gate pull-down needs a cascode whose drain sees the boosted gate, about 2.3 V at tap 15 and 1.32 V, against the bulk at vss, so that device needs an isolated well of its own as well. The isolbox diode is also the junction model used below. It was not built.

PMOS with its well on vdd and its gate boosted below vss (built, not adopted)
   Each gate driver pulls its gate to vss through a series device while tracking starts, the series device turns off, and a MIM capacitor pulls the gate down from a kick two inverters later. The boosted gate floats and follows the input through the channel (in the SOA bench it fell by 0.055 V while sp fell by 0.126 V after cal rose), so a falling input or the change of source as cal rises drags it further down. With the boost capacitor of 1.45 µm square the gate reached −0.15 V at tap 1, slow_cold, but the SOA bench gave 1.66 V (MGVP, gate to drain) at ss, 1.32 V, 0 C. With 1.14 µm on gv and 1.4 µm on gn it still gave 1.61 V. Fixed MIM loads on the gates (CGV 1.6 µm, CGN 1.15 µm) bring it to 1.57 V, and the gates then end the track at −0.10 V (gv) and −0.08 V (gn) at tap 1, slow_cold. (R_sel + R_sw)·C_h is then 110 ps at tap 1 and 26 ps at tap 15.

Results
-------

All figures are ``signoff sim signoff/kayo.toml BENCH --corner C --schematic`` on the schematic with the wire loads of the compact drawing (kit cparasitic, 5 to 10 fF a node) and without mismatch, taps 1, 8 and 15 through ``--at`` where the bench takes one tap. The former front end was run on a copy of the tree with the committed switch and the same wire loads, once as committed (no well junction carried) and once for the sampling deck with the junctions of its eight wells added to its netlist as isolbox diodes (hp and hn 7.4 and 4.9 µm wells, sp and sn two 12.4 µm wells). The vin load is the input capacitance of one slice at 10 MHz while tracking, tap 1, ss, 1.08 V, 0 C (scratch AC deck), without the row wire's 2.7 fF.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure, typical / slow_cold / fast_hot
     - Former switch, wells not carried
     - Boosted switch, selector wells carried
   * - Sampling-instant spread, taps 1, 8, 15 (ps)
     - 105 / 237 / 56
     - 138 / 284 / 88
   * - Attenuation at 93.75 MHz through 3 kohm, worst tap (dB)
     - 0.39 / 0.72 / 0.28
     - 0.77 / 1.07 / 0.65
   * - Held error after a full-scale step through 3 kohm, worst tap (mV)
     - 4.21 / 13.40 / 1.98
     - 12.69 / 20.69 / 11.51
   * - Held error with an ideal source, worst tap (mV)
     - 3.67 / 7.35 / 3.69
     - 3.48 / 5.94 / 4.94
   * - Smallest trim step (mV)
     - 1.00 / 0.75 / 1.20
     - 0.80 / 0.75 / 1.20
   * - Largest trim step (mV)
     - 1.60 / 1.30 / 1.95
     - 1.55 / 1.40 / 1.80
   * - Trim range below code 16 (mV)
     - 16.7 / 13.5 / 20.7
     - 16.5 / 13.5 / 20.3
   * - Trim range above code 16 (mV)
     - 16.1 / 12.9 / 19.9
     - 15.9 / 12.8 / 19.5
   * - Trim monotonic
     - 1 / 1 / 1
     - 1 / 1 / 1
   * - Systematic offset at code 16, taps 1, 8, 15 (mV)
     - +0.05, -0.14, -0.08 / -0.05, +0.20, +0.20 / -0.17, -0.36, -0.52
     - -0.95, -1.20, -0.89 / -1.11, -0.80, -0.20 / -1.58, -1.95, -1.86
   * - Conversion less calibration trip point, taps 1, 8, 15 (mV)
     - +0.05, -0.14, -0.08 / -0.05, +0.20, +0.20 / -0.17, -0.36, +1.23
     - +0.08, +0.08, +0.58 / -0.33, +0.20, +1.05 / -0.33, -0.42, -0.11
   * - Sampling-instant spread with every well junction carried (ps)
     - 161 / 369 / 85
     - as above (its only wells on signal nodes are carried)
   * - Attenuation and held error through 3 kohm with every well junction carried, slow_cold
     - 1.32 dB, 26.12 mV
     - as above
   * - vin load of one slice while tracking, tap 1 and tap 15, ss, 1.08 V, 0 C (fF)
     - 122.5 and 123.0 (183.2 and 179.4 with its junctions)
     - 160.0 and 159.8
   * - (R_sel + R_sw)·C_h with 30 fF, tap 1 and tap 15, slow_cold (ps)
     - 131 and 28
     - 110 and 26
   * - Decision delay at slow_cold, 0 and 100 C (ns)
     - 1.570 and 1.879
     - 1.574 and 1.886
   * - Largest terminal voltage, ss and ff, 1.32 V, 0 and 100 C (V)
     - not run
     - 1.567, 1.548, 1.549, 1.493
   * - MOSFETs a slice
     - 77
     - 87
   * - 150 ns converter window at typical, elapsed time of one thread beside one other run (s)
     - 197.1 (3971 time points)
     - 201.7 (4169 time points)

The boosted switch removes the wells from the held nodes, and with every well junction carried it lowers the sampling-instant spread at slow_cold from 369 to 284 ps, the attenuation from 1.32 to 1.07 dB and the vin load from 183 to 160 fF. Against the former switch as it was judged before, without its junctions, it is worse in every tracking figure, mostly because of the selectors' junctions on sp. Its systematic offset moves by −0.4 to −1.6 mV, to between −0.20 and −1.95 mV, because the two gates are boosted through unequal capacitors and loads, and the conversion less calibration trip point at tap 15 reads +0.58 and +1.05 mV at typical and slow_cold (no mismatch), over the 0.5 mV aim. Every front-end budget is still missed: the spread (100 ps), the attenuation (0.5 dB), the vin load (140 fF) and (R_sel + R_sw)·C_h (50 ps at tap 1, 50 ps of change). The trim is unchanged within 0.25 mV of step and 0.4 mV of range. The selectors now carry most of the tap dependence, 1.46 kΩ at tap 1 against 0.31 kΩ at tap 15 at slow_cold, and the new slice loads vin with 37 fF more than the former one without its junctions, most of it the two selector wells on sp. The decision delay did not move.

What is left
------------

The boost can only grow if the gates stop following the input or the limit is met by a level that does not follow the supply. Two ways were not tried: a cross-coupled gate driver whose pull-up and pull-down stay on while the gate is boosted, which stops the gate from floating, and selectors with their wells on vdd and their gates held below vss by a pump (the short decks start from an operating point at every trip-point step, so a pumped rail would not settle in them). A selector boosted on the clock, opening with the switch, would remove the selectors' wells and most of their resistance, but its channel charge would differ between the vin and the tap paths, which is what the static selectors were made to avoid.
