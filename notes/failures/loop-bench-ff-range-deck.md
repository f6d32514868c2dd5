# loop-bench-ff-range-deck: the loop bench's first calibration deck stops at ff

**Symptom.** In the sign-off run of commit b9dba22 the loop bench at ff stopped in its first deck
(`top_range_r16.sp`, the whole deck at static codes 0/0, 64/512 and 127/1023, reference through
50 ohm at 49 %): "Timestep too small" at 17.0 ns on node ref_in, 13854 time points in. The
charge tolerance of 1e-17 C (notes/failures/loop-bench-charge-tolerance.md) is set in that deck.
The same deck ran at tt and ss.

**Cause.** Not traced. The stop comes on a reference edge at -40 C, as the earlier ff stops did,
but later in the run; the ring is at its fastest code there (about 9 GHz at ff).

**Not mended.** locked_4g0 and lock_flag_4g0 stay open at ff. Next: the range deck alone at ff
with the reference's edge and the step limit varied, and refbuf with pulsegen at ff at the fast
ring's load.
