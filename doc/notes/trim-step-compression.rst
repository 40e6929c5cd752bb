Comparator: trim step falling with the code
===========================================

With the trim array on dp alone and a fixed copy at code 16 on dn, the trim deck gave steps of 0.85 to 1.75 mV a unit at slow_cold and 1.25 to 2.35 mV at fast_hot over taps 1, 8 and 15 (``signoff sim signoff/kayo.toml trim --corner C``), against the 0.8 to 2.0 mV budget and its ratio of 2.5. Half of that spread lay inside a single tap. At tap 1, slow_cold, the step fell steadily from 1.35 mV between codes 0 and 1 to 0.85 mV between codes 30 and 31, and at tap 15 from 1.75 to 1.15 mV.

The step is the change of dp's capacitance relative to dp's whole capacitance. Every code that switches a unit on also adds to the whole, so dp's capacitance rose by half again from code 0 to code 31 and the step shrank with it. The steps of one tap fit a fixed capacitance on dp of about eleven trim units.

dn now carries the same five binary groups, switched by complementary trim lines that the calibration logic drives from the same registers, so that a code moves capacitance from one node to the other and the two nodes together keep the same capacitance. Each unit now sits over a divider of three units, which moves its node by a quarter unit, so that the differential step stays near the old one. At code 16 the two arrays leave dp a quarter unit heavier, and one unit straight from dn to vss, against one unit over three with an off switch on dp, puts a quarter unit back on dn and centres the code again.

.. list-table::
   :header-rows: 1

   * - Corner
     - Array on dp only
     - Complementary arrays
   * - slow_cold
     - 0.85 to 1.75 mV
     - 0.80 to 1.40 mV
   * - typical
     - 0.95 to 2.05 mV
     - 0.95 to 1.75 mV
   * - fast_hot
     - 1.25 to 2.35 mV
     - 1.25 to 1.95 mV

The steps inside one tap now lie within about 0.2 mV of each other, with a small alternation between odd and even codes, so the spread that is left is the one over taps and corners (ratio 2.44). The trim is monotonic over 32 codes at every tap and corner, and the smallest range either side of code 16 is 13.2 mV (tap 1, slow_cold). The figures of the new array are those of the committed cell. The typical figure of the old array comes from the run before the latch outputs were balanced. A first version made the complements with five minimum inverters in each comparator, which cost about an eighth of a calibration run's simulation time. PMOS switches to vdd on dn, in their place, left the operating point unsolvable at slow_cold in the calibration_trip deck (since replaced by the cal_conversion deck) and in the fifteen-slice skew deck. The logic therefore drives both polarities (trim and trim_b of the calibration logic).
