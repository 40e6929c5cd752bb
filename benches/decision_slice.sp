kayo comparator decision delay at 12.5 mV overdrive about the trip point, taps 1 and 15, on kit devices

* Taps 1 and 15 with the ladder's source: one rppd segment to the near reference, fifteen in
* series to the far one, the 1 pF MIM and the 4 fF wire load on the tap. The other taps'
* capacitors, which the full ladder hangs on the far segments, are left out.
XRnear1 tap1 vrefb 0 rppd w=10e-6 l=3.6e-6 m=1 b=0
XRfar1_1 up1_1 tap1 0 rppd w=10e-6 l=3.6e-6 m=1 b=0
XRfar1_2 up1_2 up1_1 0 rppd w=10e-6 l=3.6e-6 m=1 b=0
XRfar1_3 up1_3 up1_2 0 rppd w=10e-6 l=3.6e-6 m=1 b=0
XRfar1_4 up1_4 up1_3 0 rppd w=10e-6 l=3.6e-6 m=1 b=0
XRfar1_5 up1_5 up1_4 0 rppd w=10e-6 l=3.6e-6 m=1 b=0
XRfar1_6 up1_6 up1_5 0 rppd w=10e-6 l=3.6e-6 m=1 b=0
XRfar1_7 up1_7 up1_6 0 rppd w=10e-6 l=3.6e-6 m=1 b=0
XRfar1_8 up1_8 up1_7 0 rppd w=10e-6 l=3.6e-6 m=1 b=0
XRfar1_9 up1_9 up1_8 0 rppd w=10e-6 l=3.6e-6 m=1 b=0
XRfar1_10 up1_10 up1_9 0 rppd w=10e-6 l=3.6e-6 m=1 b=0
XRfar1_11 up1_11 up1_10 0 rppd w=10e-6 l=3.6e-6 m=1 b=0
XRfar1_12 up1_12 up1_11 0 rppd w=10e-6 l=3.6e-6 m=1 b=0
XRfar1_13 up1_13 up1_12 0 rppd w=10e-6 l=3.6e-6 m=1 b=0
XRfar1_14 up1_14 up1_13 0 rppd w=10e-6 l=3.6e-6 m=1 b=0
XRfar1_15 vreft up1_14 0 rppd w=10e-6 l=3.6e-6 m=1 b=0
XCtap1 tap1 0 cap_cmim w=26e-6 l=26e-6 m=1
XCwire1 tap1 0 cparasitic C=4f
XRnear15 vreft tap15 0 rppd w=10e-6 l=3.6e-6 m=1 b=0
XRfar15_1 tap15 down15_1 0 rppd w=10e-6 l=3.6e-6 m=1 b=0
XRfar15_2 down15_1 down15_2 0 rppd w=10e-6 l=3.6e-6 m=1 b=0
XRfar15_3 down15_2 down15_3 0 rppd w=10e-6 l=3.6e-6 m=1 b=0
XRfar15_4 down15_3 down15_4 0 rppd w=10e-6 l=3.6e-6 m=1 b=0
XRfar15_5 down15_4 down15_5 0 rppd w=10e-6 l=3.6e-6 m=1 b=0
XRfar15_6 down15_5 down15_6 0 rppd w=10e-6 l=3.6e-6 m=1 b=0
XRfar15_7 down15_6 down15_7 0 rppd w=10e-6 l=3.6e-6 m=1 b=0
XRfar15_8 down15_7 down15_8 0 rppd w=10e-6 l=3.6e-6 m=1 b=0
XRfar15_9 down15_8 down15_9 0 rppd w=10e-6 l=3.6e-6 m=1 b=0
XRfar15_10 down15_9 down15_10 0 rppd w=10e-6 l=3.6e-6 m=1 b=0
XRfar15_11 down15_10 down15_11 0 rppd w=10e-6 l=3.6e-6 m=1 b=0
XRfar15_12 down15_11 down15_12 0 rppd w=10e-6 l=3.6e-6 m=1 b=0
XRfar15_13 down15_12 down15_13 0 rppd w=10e-6 l=3.6e-6 m=1 b=0
XRfar15_14 down15_13 down15_14 0 rppd w=10e-6 l=3.6e-6 m=1 b=0
XRfar15_15 down15_14 vrefb 0 rppd w=10e-6 l=3.6e-6 m=1 b=0
XCtap15 tap15 0 cap_cmim w=26e-6 l=26e-6 m=1
XCwire15 tap15 0 cparasitic C=4f

.include benches/decision_body.spice

.end
