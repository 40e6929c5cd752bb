Comparator slice layout
=======================

layout/kayo_slice.tcl draws kayo_slice by hand in Magic. Every device comes from the kit's generators and is placed at coordinates stated in the script, and every net of the comparator is drawn as its own wire at stated coordinates: a Metal3 wire at a stated height, a Metal2 stub from each of its pins, and Metal4 lines at stated x where the net changes channel. The script's helpers only paint what they are told (a rectangle, a via stack, a placed generator cell, a stub and wire, a bit cell); none of them chooses where a net goes. layout/kayo_slice_gds.py then adds the EXTBlock that Magic leaves out of the GDS over each rppd and draws the picture below.

The cell is 96.0 µm wide and 170.25 µm tall. Its shapes span x = 0.2 to 95.75 µm and y = −0.15 to 170.4 µm (16,296 µm², signoff's kayo_slice.area_um2), so slices abut at a pitch of 96.0 µm with 0.45 µm between the Metal4 lines of neighbours, and a row of fifteen is 1.44 mm long. Every row-level load of the benches follows that pitch: netlist/kayo_wires.spice, written by tools/row_wires.tcl for 96 µm, holds vin and cal as a distributed RC of one 9.6 Ω, 9.6 fF segment a slice fed at slice 8, and a load on every trim line by its length from the logic below slice 8; the clock tree's spine has one 4.8 Ω, 14.4 fF segment a slice (2 µm Metal3), and the encoder's inputs 0.1 fF/µm over 30 µm plus 96 µm a slice from slice 8 (clock tree page, encoder schematic).

.. image:: plots/kayo_slice_layout.png
   :width: 240

Floorplan
---------

The cell is one column, mirrored about x = 48 µm, with dp's side on the left and dn's on the right. From the bottom up:

.. list-table::
   :header-rows: 1

   * - Row
     - y (µm)
     - Contents
   * - Ports
     - 0
     - every port, on Metal4 at the bottom edge
   * - Clock row
     - 3.0
     - MI1 to MI5, MTR and MLT
   * - Flip-flop
     - 14.7
     - the flip-flop without its input stage, and the cal inverter
   * - Latch
     - 23.6
     - MRP, MRN, the latch, MPP, MT, MPN, the flip-flop's input stage by outp and its drawn copy (MBTN, MBTP, MBAN, MBAP) by outn
   * - Quad
     - 35.6 and 48.25
     - M1A and M2A over M2B and M1B, a dummy at each row end
   * - Trim array
     - 66.5
     - eleven rows of bit cells on a 5 µm pitch (unit centres), the switch fingers under their own plates
   * - Front end
     - 121.0
     - tap resistors and the 3 µm and 4.5 µm MIMs, then the selectors and sampling switches
   * - Switch drivers
     - 162.45
     - MGV over MSP, MDG over MDP and MDN, MGN over MSN

The clock chain alternates upright and upside-down inverters, so that each output meets the next input in the same channel and the chain needs no Metal4 line between its stages. In the channel between the clock and flip-flop rows, ckb, ck3, ckdb, trk and f_ckb, which all fall as clk rises, lie side by side, and clk runs two tracks above them beside data and static lines; above the flip-flop row f_ckb runs two tracks above clk with the track between left empty. A coupling between two lines that switch against each other costs the supply about twice its capacitance (note on power with a near-Nyquist input): clk carries 1.6 fF to f_ckb and 0.07 fF to trk, against 4.5 and 2.8 fF when clk ran between trk and f_ckb. trk leaves the clock row at the right edge and rises there to the switch drivers at the top of the cell, and vin and tap rise at the left edge between vss lines, so no clock or logic line runs beside them.

The right-hand devices of the quad (M2A, M1B and their dummies) are mirror images of the left-hand ones, so dp's and dn's drains and the tail's sources stand at mirrored x, and the tail wire runs above the quad between dp's and dn's wires, with a riser on each side, so that dp and dn see the tail alike (4.02 and 3.81 fF; before the mirroring 3.62 and 2.52 fF, with trip points of +2.19 and +5.31 mV at taps 1 and 15 in the decision bench at slow_cold, 0 C, against +1.13 and +3.63 mV after, both with the former 2 µm tail, in working-folder runs). The quad's lower row is drawn upside down, so that the gates of both rows meet in the channel between the rows, which holds only hp, hn and the dummies' vss wires. dp and dn leave the upper row's drains straight up to the trim array; the lower row's drains and the second stage's gates meet in the channel under the quad. hp and hn come down from the front end on Metal4 lines 4 µm apart in the gap between the two sides of the trim array, with a vss line between them.

The front end has its own origin (``fy`` in the script) and its own section, so it can be redrawn alone. Its switches are drawn upside down, so their gate lines run above them and the held and switched nodes stay in the channel between the switches and the capacitors, with vss wires between tap and vin, between sp and hp, and between sn and hn. The switch drivers stand upright in a row of their own above the gate lines, mirrored about x = 48 µm, with MGN drawn as the mirror image of MGV. Their gates meet trk, and MDG's gates meet gn, in the channel under the row, where a vss wire separates gn from trk. Their drains and sources meet vss, the three outputs and vdd in the channel at the top edge. gv, gn and gd drop from there to their gate lines on short Metal4 lines beside the switches, and gv's and gn's are mirror images.

Drawing
-------

Every MOS is a single finger with its own guard ring, the ring 0.8 µm and 0.9 µm from the device and the gate contact 0.4 µm from the gate, because the generator's own spacings break pSD.i, pSD.j and V1.b on the small devices. No device has several fingers, so the schematics keep ng = 1. The PMOS switches keep their bodies on their own nodes (sp, sn, hp, hn), and their wells stand 2 µm apart (NW.b1).

The trim array is built from one bit cell, drawn by one procedure in every place. A cell is a row of four 1.15 µm MIM units, 13.2 µm long: the top unit T on dp or dn, and the three divider units D1 to D3, with D1 4.0 µm from T and D2 and D3 on a 3.3 µm pitch beyond a 2.6 µm step from D1, so that the TopMetal1 strap over the divider units keeps 2.36 µm from the strap of dp or dn above T (1.66 µm when the four units stood on a 3.3 µm pitch). Each column of T units has its own TopMetal1 strap of the least width, 1.64 µm, and the straps of one side join under the bottom row. T's Metal5 plate is the cell's divider node. It is carried on Metal5 to a TopVia1 under a TopMetal1 landing above D1, where the strap over the three divider units' top plates meets it, and down a via stack to the drain of the cell's switch finger (0.15/0.13 µm), which lies under T and D1. Each divider unit's bottom plate has its own via stack to the row's vss wire. Bit k is 2^k cells of one column joined by a TopMetal1 bridge between the D3 units of neighbouring rows, and bit 4 also joins the middle and inner columns in the bottom row, so LVS merges the cells into the schematic's CTk, CDk and MSk. The rounding and centring cells are the same cell; the centring cell on dn (CQN) has no switch, and its divider node is tied to vss, so its three divider units drop out of the merged netlist.

Wiring budget
-------------

``tclsh tools/wiring.tcl build/extracted/kayo_slice.spice`` sums the extracted capacitors of each budgeted node.

.. list-table::
   :header-rows: 1

   * - Node
     - Budget
     - Extracted wiring
     - Status
   * - dp, dn
     - 12 fF each, within 1 fF
     - 42.5, 42.6 fF
     - missed
   * - outp, outn
     - 8 fF
     - 15.0, 14.6 fF
     - missed
   * - hp, hn
     - 8 fF each, within 0.5 fF
     - 19.2, 19.4 fF
     - missed
   * - divider wiring a bit cell
     - 0.5 fF, the same within 0.1 fF
     - 3.25 to 3.82 fF
     - missed
   * - clk, ckb, ck2, ck3
     - 10 fF
     - 15.3, 9.1, 5.0, 7.8 fF
     - clk missed
   * - ckd, ckdb, trk
     - 10 fF
     - 11.0, 5.8, 30.9 fF
     - ckd and trk missed
   * - gv, gn, gd
     - 10 fF
     - 6.0, 7.4, 6.5 fF
     - met
   * - vin to clock and logic nets
     - 0.04 fF
     - 0.12 fF (0.09 fF to cal)
     - missed
   * - tap to clock and logic nets
     - 0.04 fF
     - 0.005 fF
     - met
   * - sp, sn to clock and logic nets
     - 0.04 fF
     - 1.02 fF (0.48 fF to calb), 0.09 fF
     - missed
   * - hp, hn to clock and logic nets
     - 0.04 fF
     - 0.77, 0.77 fF (0.37 fF to gd)
     - missed

dp and dn are within 0.1 fF of each other and hp and hn within 0.2 fF. Of dp's 42.5 fF, 17.3 fF lies between dp and its own divider nodes (20.7 fF before D1 moved away from T): mostly the strap over T's own bottom plate, which lies in parallel with CT and so enlarges the steps, and which dp charges every cycle like any other load. A lone 1.15 µm unit of the generator, extracted alone by Magic with the same rules, carries 0.14 fF between its plates, 0.24 fF from its top plate and 0.30 fF from its bottom plate to the substrate, so each bit cell's divider node carries about 1.4 fF from its own four units before any wire is drawn. hp and hn carry no well junction in these figures: MSP and MDP have their wells on hp (MSN and MDN on hn), and neither the kit's MOS model nor its extraction gives that junction. The couplings from sp, hp and hn to calb, cal, gv and gd are probably mostly between a switch's gate and its own well, which sits on that node; the extraction does not separate them from the wires.

trk makes the run of about 150 µm from the clock row to the drivers, and a 0.3 µm Metal4 line with no neighbour carries about 0.06 fF/µm by the kit's extraction rules, so trk's budget cannot be met while the clock chain sits at the bottom and the drivers at the top (17.1 of its 30.9 fF are to vss). gn carries 1.4 fF more than gv, nearly all of it to vss, from its wire to MDG's gates over the vss shield and its longer drop to its gate line. gv carries 2.8 fF to vdd and 2.2 fF to vss, gn 2.7 fF and 3.6 fF, and each carries 0.13 fF to trk.

Running and checking
--------------------

``make gds`` draws the cell into build/layout/kayo_slice.gds. ``make extracted`` runs signoff's extraction and writes build/extracted/kayo_slice_merged.spice, the netlist that every bench simulates, through tools/merge_units.tcl. That step makes three reductions, each of which a circuit simulator sees as the same circuit:

- The parallel MIM units of one plate pair become one instance with m. Each merged group then takes one mismatch draw, which overstates its mismatch by the square root of its count, so the calibration figures carry the MIM units' mismatch pessimistically.
- The fingers of one MOS (the same nets, model and length) become one device with their widths, areas and perimeters summed and ng the finger count. Each trim bit's switch is one finger a bit cell, so bit 4 alone is sixteen devices in Magic's netlist. A merged device draws its mismatch for its whole area, as the schematic's single device does.
- Couplings under 0.1 fF between two nets that are not sensitive go to ground on both nets. The couplings of vin, tap, outp, outn, dp, dn, hp, hn, sp, sn, trc, trn, every divider node and every net that Magic left unnamed always stay. On the drawing of 2d06e1c 96 of Magic's couplings move (95 on the drawing before it). On a 150 ns converter window at typical the threshold took 4 % off the CPU time (240 s against 231 s on the drawing before the drivers moved). With and without it the decision bench at slow_cold gives the same trip points and delays within 1.9 ps, and the offset deck at tap 8, typical, the same 3.53 mV trip point (``signoff sim`` in working folders of c4f0028's design).

``make layout`` then runs ``signoff run signoff/kayo_slice.toml`` (the kit's KLayout DRC on one thread, LVS by Magic and netgen against build/cells/kayo_slice.spice, C-only extraction, the layout fault and the decision bench on the extracted slice) and copies the picture to doc/plots/. While you work on the drawing, ``signoff run signoff/kayo_slice.toml --only drc,lvs,pex`` takes about 15 seconds.

The configuration plants one layout fault: tests/faults/pair_drains_crossed.patch crosses the drains of the quad's upper row in the device table and in the dp and dn wires above the quad, and LVS must catch it (``signoff run signoff/kayo_slice.toml --only faults``).

The nets that benches probe keep their schematic names in the extracted netlist (x1_dp, x1_hp, outp, q and so on), because LVS matches every net. The rounding and centring nodes on dp (rp, qp) are alike, so LVS cannot tell them apart and they keep layout names.

The decision bench of signoff/kayo_slice.toml, with taps 1 and 15 built from kit rppd segments and 1 pF MIMs in the deck, gives on this drawing at slow_cold, 1.08 V (run Y of the README; on the drawing before 2cb2704, with the 4/0.5 µm tail, run A gave +2.5 and +7.5 mV and 1.72 ns at 0 C, +3.0 and +7.5 mV and 1.95 ns at 100 C):

.. list-table::
   :header-rows: 1

   * - Temperature
     - Trip points, taps 1 and 15
     - Decision delay, taps 1 and 15
   * - 0 C
     - +2.5 mV, +7.5 mV
     - 1.64 and 1.67 ns, 1.36 and 1.38 ns, so 1.67 ns against the 2.0 ns allowed
   * - 100 C
     - +3.0 mV, +7.5 mV
     - 1.85 and 1.88 ns, 1.52 and 1.52 ns, so 1.88 ns

The trip points are the systematic offset of the drawn slice at code 16, which the calibration removes (note on the hand-drawn slice's offset). The deck resolves a trip point to 1 mV.
