kayo comparator decision delay at 12.5 mV overdrive about the trip point, taps 1 and 15, on the ladder

Xladder vreft vrefb tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 0 kayo_ladder

.include benches/decision_body.spice

.end
