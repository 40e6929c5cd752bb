Ladder: tap error under mismatch
================================

The ladder bench run at the crossings over ten mismatch samples (``signoff sim benches/crossings.toml ladder --corner slow_cold_typical_passives --samples 10``) gave a largest tap error of 0.25 to 1.04 mV with segments of 4 by 1.25 µm, three samples above the 0.5 mV budget.

The segments are now 10 by 3.6 µm, 7.2 times the area with about the same resistance. The same run gives 0.08 to 0.41 mV, and the reference current is 0.249 mA with typical passives and 0.275 mA with bcs passives at 1.08 V, 0 C.
