# lockrange-curve-all-retard: the injection curve at ss never advances the ring

**Symptom.** `python3 benches/lockrange_bench.py --corner ss` stopped before its edge searches:
"injection curve has no rising branch through zero". The pulse generator's pulse, measured in the
bench at width code 3, is 91 ps wide at half swing (ss, dual-edge cell). The curve taken with
ring_tuning.measure_injection_curve at that width, on the bench's codes (bank 2, fine 566,
free-running 4.0048 GHz), spans +0.99 to +2.58 rad a pulse: every pulse retards the ring. Pulses
8 and 16 output cycles apart gave the same curve.

**Cause.** Not traced. A 91 ps short is more than a third of the 250 ps output cycle, so a retard
at every phase is plausible, but the same codes locked at 250 MHz from a cold start in the same
bench with the ring only 0.12 % fast, which a retard of at least 1 rad a pulse would not allow.
The curve's ideal full-swing gate pulse with 5 ps edges and the pulse generator's own pulse
differ; which one is wrong is open.

**Not mended.** The bench prints no locking range at ss until the curve and the width code are
settled. The edge search itself ran no test at ss.
