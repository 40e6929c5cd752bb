Comparator: switch charge split by unequal source impedances
===========================================================

The first rework of the front end gave each input one 5 µm PMOS switch with its n-well on the held node. With an ideal source the held error after a full-scale step was within about 1 mV, but with vin through 3 kohm (the share of the 200 ohm source that one of fifteen slices sees) the held difference was 8 to 17 mV off with a constant input, and the trip point found under cal differed from the one in conversion by up to 12 mV at tap 15, slow_cold (``calibration_trip``).

The cause is the switch's channel charge at the sampling edge. On the vin side the switch sees 3 kohm and a few femtofarads, so the charge that it pushes towards the source bounces back into the hold capacitor before the switch is off. On the tap side it sees the ladder, which absorbs it. The two held inputs therefore get different pedestals, growing with the tap because the PMOS overdrive grows with the input. Smaller switches (2 to 4 µm) cut it only in proportion and cost settling at tap 1, slow_cold. Resetting the first-stage tail during tracking did not change it.

The fix gives both inputs the same source. Each tap path (the negative input's switch, and the positive input's switch in calibration) runs through an rppd resistor of about 3 kohm, and vin and both tap paths carry a 3 µm MIM capacitor (about 14 fF) that holds the node while the switch opens. Without the capacitors the match followed the resistor's corner, 4.9 mV apart at fast_hot. With them, the calibration trip point agrees with the conversion one within 0.5 mV at both extreme corners (table in the comparator page).

An ideal source on vin is now the unbalanced case: the held error with an ideal source has a static pedestal of up to several millivolts at the upper taps, which the tracking bench prints. The converter never sees an ideal source, because its input is the specified 200 ohm source shared by fifteen slices.

The match still follows the resistor's corner in part. At fast_hot the tap paths' rppd sits at its low corner while vin's source does not, and on the slice with the complementary trim the trip point under cal was 2.1 mV from the conversion one at tap 15 (calibration_trip deck, since replaced by the cal_conversion deck, scratch copy of the slice netlist). Source capacitors of 4.25 µm (about 28 fF) on vin and both tap paths brought it to −0.3 mV at both taps, but they slowed the source node's recovery after each kick, and the attenuation of a 93.75 MHz sine through 3 kohm at tap 1, slow_cold, rose from 0.49 to 0.60 dB against its 0.5 dB budget (tracking deck). The cell keeps 3 µm. On the committed cell the same deck gives +0.27 and +1.55 mV at taps 1 and 15, fast_hot, each only to within half a trim step, and the figure stands in the open items.
