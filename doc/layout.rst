Comparator slice layout
=======================

layout/kayo_slice.tcl draws kayo_slice in Magic from the kit's device generators, and layout/kayo_slice_gds.py adds the EXTBlock that Magic leaves out of the GDS over each rppd and draws the picture below. The cell is 97.6 µm wide and 308.4 µm tall (30,100 µm², signoff's kayo_slice.area_um2).

.. image:: plots/kayo_slice_layout.png
   :width: 240

From the bottom up the cell holds the flip-flop, the clock chain with the cal inverter and the latch-balance load, the sampling-switch drivers with the tail and precharge devices, the trim switches with the latch and second stage, the input quad in two rows, the input switches with the two rppd tap resistors, the row of large capacitors (vin, both tap paths and the two hold capacitors side by side in the middle), and the trim array.

Drawing
-------

Every MOS is a single finger with its own guard ring, the ring 0.8 µm and 0.9 µm from the device and the gate contact 0.4 µm from the gate, because the generator's own spacings break pSD.i, pSD.j and V1.b on the small devices. The PMOS switches keep their bodies on their own nodes (sp, sn, hp, hn), so their wells stand 2 µm apart (NW.b1).

The input quad is a 2 × 2 common centroid: M1A and M2A in one row, M2B and M1B above, with a dummy at each row end, all 8/0.5 µm.

The trim array has 17 × 16 MIM units of 1.15 µm square on a 3.3 µm pitch inside a ring of dummies. Its four lowest rows, nearest the quad, hold the units on dp and dn in the order dp, dn, dn, dp. Every one of those rows has the same column pattern, with the bits placed symmetrically about the middle column (bit 4 in columns 1 to 4 and 12 to 15, bit 3 in 5, 6, 10 and 11, bit 2 in 7 and 9, bit 1 in 8), so each bit of dp and dn has the same centroid, except bit 0 and the rounding and balance units in the end columns. The dividers fill the twelve rows above, half of each group in the lower six rows and the same pattern turned by 180 degrees in the upper six.

Units in a row that share a top plate net are strapped on TopMetal1 and units that share a bottom plate net on one Metal5 plate, and each such run has one pin at its middle unit. The top plate pin lands through TopVia1 on a Metal5 pad above the unit and drops to Metal4. The generator's TopVia1 region does not fit a 0.42 µm via on a 1.15 µm unit, so the script covers the whole MIM with the contact.

Wiring follows one scheme. A pin rises or falls on a stub (Metal2 at the transistors, Metal4 at the MIM units) to a Metal3 track in the channel beside its row. vss tracks part the quiet nets (the first-stage, held, switch and divider nodes) from the switching ones. Each net with more than one track is joined on one Metal4 lane near its own stubs. The lanes of the comparator's two sides (dp and dn, hp and hn, each trim bit's two divider nodes, trc and trn, gv and gn, outp and outn) are mirror images about the array's centre line, and the lanes of dp, dn, hp, hn, outp and outn keep 2.5 µm from any other lane. The ports and supplies have Metal4 spines at the right of the cell, between vss shields.

Ports
-----

Every port is a Metal4 spine, labelled at the bottom edge. The positions below were read from the GDS that ``make gds`` draws from the script of ae9fae2. The input, tap, control and trim pins sit at the bottom so that the ladder, the logic and the clock tree can reach them from below a row of fifteen slices.

===========  ==================  =====================================
Port         x at the bottom      Use
===========  ==================  =====================================
vss          81.21 µm (1 µm)      ground and substrate
tap          82.56 µm             ladder tap
vin          84.56 µm             converter input
vdd          86.71 µm (1 µm)      supply
cal          87.86 µm             calibration mode
clk          88.66 µm             clock from the tree
q            89.46 µm             flip-flop output
trim0-trim4  90.26 to 93.46 µm    trim bits, 0.8 µm apart
trimb0-4     94.26 to 97.46 µm    their complements
===========  ==================  =====================================

Slices abut at a pitch of 97.6 µm, so a row of fifteen is 1.46 mm long. The clock tree's and the encoder's wire loads still assume a 25 µm pitch.

Running and checking
--------------------

``make gds`` draws the cell into build/layout/kayo_slice.gds. ``make extracted`` runs signoff's extraction and writes build/extracted/kayo_slice_merged.spice, the netlist that every bench simulates, with the parallel MIM units merged by tools/merge_units.tcl (comparator page, drawn slice). ``make layout`` then runs ``signoff run signoff/kayo_slice.toml`` (the kit's KLayout DRC, LVS by Magic and netgen against build/cells/kayo_slice.spice, C-only extraction, and the decision bench on the extracted slice) and copies the picture to doc/plots/. The configuration plants one layout fault: tests/faults/pair_drains_crossed.patch crosses the drains of the quad's second row in the script's device table, and LVS must catch it.

The extracted slice stands in all fifteen positions of every bench of signoff/kayo.toml. Its first-stage and divider nodes are still long, which slows the decision at slow_cold and leaves the trim steps far from binary (comparator page, drawn slice).
