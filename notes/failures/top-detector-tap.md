# top-detector-tap: the trim could not bring the detector's main tap to its smp

**Symptom.** The loop bench's alignment deck at tt (ratio 16, bank 19, width code 3) stopped the
dual-edge calibration: with the main latch on p3/n3, p3 crossed 59.9 ps after the rising-edge
smp at mid trim, and the trim reaches about +-24 ps about its middle, so trim 0 still left 35.5 ps.

**Cause.** The pulse generator puts smp 3T/8 of the ring's period before the pulse centre at
4 GHz (about 91 ps); the ring's node that crosses there is p1 (one stage after p0, which crosses
at the pulse centre, so 3 stages before the next p0 crossing), not p3 (one stage before p0). The
main tap had been picked as "the stage before the injected one", which crosses only 31 ps before
the pulse.

**Fix.** `blocks/kokinj.spice` puts the detector's main latch on p1/n1 and its quadrature latch
on p3/n3 (qp = p3, qn = n3): p3 lags p1 by two stages, a quarter of the period, as the
detector's polarity needs (before, the quadrature n1 lagged the main p3 by the same quarter).
The gate loads are unchanged (the detector still loads p1, n1, p3, n3; the dummies stay on p0,
n0, p2, n2). The alignment deck reads the main tap as p1 - n1. The ring tuning's deck
(`benches/ring_sweep.sp`) now carries the detector with its present ports and the whole deck's
dummy gates, so the tuning codes are found in the same loading (test
`test_the_ring_tuning_deck_loads_the_ring_as_the_whole_deck`).
