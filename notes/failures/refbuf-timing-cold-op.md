# refbuf-timing-cold-op: no DC solution for the reference buffer's timing deck in the cold

**Symptom.** At slow devices, 0.665 V and -40 C (capacitors +10 %), the first crossing run
(`python3 benches/crossings.py --corner ss --temp -40 --cap-scale 1.1`, commit 8f027ed) stopped
`benches/refbuf_timing.sp` before its first time point: "Timestep too small; initial timepoint:
trouble with node xbuf.ref_inv", every node nan. The same deck had run at tt.

**Cause.** The deck solved an operating point with the pulse generator as the buffer's load. In
the cold the generator's switched capacitors behind off switches have almost no DC path, the
case that `notes/failures/pulse-bench-ff-op.md` met at ff. The deck also drove ref_in from an
ideal source and kept ngspice's default charge tolerance, unlike the pulse and loop decks.

**Fix.** As in the pulse decks, the supplies ramp up from 0 V in 50 ps and the transient starts
from there (`uic`), the reference comes through 50 ohm, and `chgtol` is 1e-17. The start-up left
a small excursion on ref before the first edge that shifted the 10 % and 90 % crossing counts (an
edge time of 4006 ps at fast devices and 125 C), so every measure now reads from 4 ns on, the
second period. Figures of the mended deck at the crossings are in doc/crossings.md.
