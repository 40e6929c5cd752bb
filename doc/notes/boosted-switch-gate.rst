Comparator: failures of the boosted switch gates
================================================

The sampling switches' gates gv and gn are pulled below vss by a capacitor while tracking (note on the sampling switch whose conductance follows the input less). Each failure below was met on the way, on scratch decks of one slice outside the project's tree or in the project's benches, and the boosted cell carried the fix. That cell was not adopted (note on the sampling switch whose conductance follows the input less), so none of these devices is in the committed slice.

Kick before the gate reached vss
--------------------------------

The first circuit turned the series pull-down off with ckd and kicked the gate with the inverse of ckdb. At ss, 1.08 V, 0 C, gv had not reached vss when ckd turned the series device off, because trk rose late through its 1 µm PMOS, and it ended the track at 0.45 V. The series device is now turned off by kb, one inverter after ckdb, the plates are kicked by kd two inverters later, MTRP is 2 µm and the pull-downs MGVN, MGVK (MGNN, MGNK) are 2 µm. With 1 µm pull-downs gv ended the track at +0.12 V.

Operating point with a floating gate
------------------------------------

Every bench starts from an operating point with clk low, where the boosted gate has no DC path, and ngspice failed it at ss, 0 C (gmin and source stepping failed, timestep too small) in the sampling bench and in the scratch decks. A diode-connected NMOS from each gate to vss (MCV, MCN) gives the DC path and stays off while the gate is below vss. At 0.13 µm length it held gv at 1.28 V against MGVP in every hold phase (SOA bench, ss, 1.32 V), a current through every slice in every cycle, so it is 10 µm long.

Gate to well over 1.6 V
-----------------------

The boosted gate floats and follows sp through the switch channel, so the fall of sp as cal rises with vin at 1.0 V, and any falling input while tracking, drag it below its kicked level, and the edge of trk adds a few tens of millivolts at the sampling edge. The SOA bench gave 1.66 V from gate to drain of MGVP at ss, 1.32 V, 0 C with 1.45 µm boost capacitors. The kit's models report nothing, because their SWSOA switch is off. The boost capacitors are now the smallest units on gv (1.15 µm) and 1.4 µm on gn, and fixed MIM loads CGV and CGN dilute both the kick and the input's pull, which gives 1.57 V.

Gates of the two inputs apart
-----------------------------

gn also drives the inverter of the dummies' gate gd, so with equal boost capacitors gn ended the track 65 mV above gv at tap 1, slow_cold, and the two held nodes would see different switch resistances. CBN is larger than CBV and CGN smaller than CGV, which brings them within about 20 mV.

Kit well diode
--------------

The kit's junction of an n-well to the substrate exists only inside its isolbox (the subcircuit ddnwpsub), and signoff refuses a schematic that instantiates ddnwpsub itself ("the schematic of kayo_slice has no .subckt ddnwpsub"), while it takes the isolbox. The selectors' well junctions are therefore isolbox instances with the inner junction shorted (isolated well and n-well both on sp or sn), which leaves ddnwpsub on the drawn well.
