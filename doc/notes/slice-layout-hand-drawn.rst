Comparator slice layout: the hand-drawn slice
=============================================

The slice is now drawn by hand (doc/layout.rst). Its first builds failed DRC and LVS for two reasons of the script, and the extracted slice still misses its wiring budgets and the decision delay. The figures come from ``signoff run signoff/kayo_slice.toml --only drc,lvs``, ``make extracted`` with ``tclsh tools/wiring.tcl`` and ``signoff sim signoff/kayo_slice.toml decision --corner slow_cold``, run in the working folder on the states named below.

Switch fingers off their stubs
------------------------------

The first build gave 130 M1.d, 195 M2.d, 130 M2.a and 65 M1.b errors in the trim array, and LVS found 93 NMOS against 41 in the schematic with the trim lines on drains. Magic's getcell places a cell by its fixed box, and the MOS generator draws that box 0.46 µm inside the guard ring, so every switch finger stood 0.46 µm left of and below its stubs. The script now reads the fixed box and the drawn extent of the finger's cell and shifts each finger by the difference. The MIM unit's fixed box is its drawn extent, so the units were not affected.

Net split at a capacitor pin
----------------------------

LVS then found trc in two pieces: the Metal3 wire drawn for CFC's top plate reached only that pin and stopped short of the wire from MXT and the resistor. A capacitor's wire now lists the point where it must meet the device wire.

Wiring over budget
------------------

Every budgeted node but tap's coupling misses its budget (doc/layout.rst, extracted wiring), and the decision at slow_cold takes 2.11 ns at 0 C and misses tap 1 at 100 C. Three causes dominate. dp and dn each touch 33 top units, and the TopMetal1 of those units and of the straps that join them crosses the units' own bottom plates: 21.6 of dp's 46.1 fF lay between dp and its own divider nodes on that state, and a lone generator unit already carries 0.14 fF between its plates and 0.54 fF from its plates to the substrate beside its device. The switch gate lines gv, gn and gd run about 140 µm from the clock row to the front end, against about 0.06 fF/µm for a lone Metal4 line, so 10 fF cannot be met in this floorplan; moving MGV, MGN and MDG into the front end would leave trk as the one long clock line. hp and hn run about 90 µm from the front end to the quad through the middle of the trim array. Spacing the edge lines and parting gv's clock-row wire from gn's (gv 54.0 to 26.4 fF), the lines in the middle (hp 29.8 to 19.3 fF) and the latch channels (outp 17.7 to 15.0 fF) were the changes that paid; tying each divider unit to vss by its own via stack in place of a Metal5 join under the strap's edges took only 0.13 fF a cell.

Decision at slow_cold and the drivers
-------------------------------------

The decision at slow_cold was mended in the circuit, not the wiring. Read at the capture, the 2 µm tail left tap 1 without a resolved trip point at 100 C, and a 4 µm tail brings the decision to 1.72 and 1.95 ns at 0 and 100 C (note on the hand-drawn slice's offset). MGV, MGN and MDG then moved into a row at the top of the front end, which took gv, gn and gd from 24 to 29 fF to 6.0 to 7.4 fF and left trk as the one long line (30.3 fF). Their first placement failed M2.d on MDG's short gate stubs, and raising the row by 0.15 µm cleared it. The cell grew from 161.4 to 170.25 µm.
