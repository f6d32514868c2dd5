# Detector null at ss: the fine sweep misses it

**Symptom.** With junction areas on every device (6de472b), `detector_timing.bbpd_nulls` stops at ss:
"bbpd fine sweep missed the null (pol 0): e_first 0.414, e_last 0.665, dnull_ps -9.29". Every bench
that places the trim from the nulls (the loop bench, the lockrange bench) stops with it. Met in the
lockrange bench's placement at ss (scratch run on the ring of commit 2595816; the detector and its
deck are those of 6de472b).

**Cause.** The coarse sweep (0.4 ps steps from -16 ps) put the rising-crossing null at -9.29 ps. The
fine sweep started 0.6 ps before it, and its first decision, 125 ps after the clock, read 0.41 V
against the 0.1 V that the check asks of a clean late decision: too close to the null for the latch
to resolve at ss, 0.665 V and 125 C.

**Fix.** The fine sweep starts 1.2 ps before the coarse null, in 60 steps of 0.04 ps (2.4 ps wide,
the coarse step and more either side). At ss it gives -9.30 ps at a rising crossing and -8.82 ps at a
falling one (build/dev/lr/nulls-ss of the scratch run). The resolution is 0.04 ps, against the trim's
step of about 0.9 ps at ss.
