Clock tree: per-slice leaf buffers and mismatch
===============================================

The first tree had one inverter at the middle of the row driving the spine, and a small leaf inverter beside every slice (n 0.8 µm, p 1.6 µm) driving its 15 fF. Without mismatch it gave 0.65 ps of skew and 1.15 ps of duty error at slow_cold. With the kit's mismatch library at slow_cold (seeds 1 to 3) the skew was 21.9, 22.0 and 27.7 ps, over the 10 ps budget, because each leaf's threshold mismatch shifts its own edge by a few picoseconds.

The fix removes the leaves. A two-stage driver at the middle of the row now drives the spine and every slice input directly, so its mismatch moves all edges alike and only the spine resistance separates the slices. Skew with mismatch is now 1.43 ps at slow_cold. The same effect applies to any small clock buffer inside the slice.
