# bbpd-mismatch-span-ss: the detector's seed copies left the vernier's span at ss

**Symptom.** The blocks bench at ss (signoff sim, build/dev/blocks-ss, commit be92aef) stopped after 21
minutes: `bbpd_mismatch.sp: Undefined parameter`. In the first of the four seed decks, seeds 1 and 9
never read early over the sweep (el = 0 V), and seeds 4, 12 and 16 of the other decks read early from
the sweep's first event on (their nulls printed at the sweep's low end, -9.775 ps).

**Cause.** The copies' vernier covers +-0.8 ps about the nominal null (-8.82 ps at ss) in 0.05 ps
steps, sized at tt, where the offset's sigma is about 0.2 ps. At ss five of the 16 seeds lie beyond it,
so a seed's `when` measure has no crossing and the run is void. The blocks bench ran the detector at tt
only before, so nothing met it.

**Fix.** The model's detector part (benches/model_inputs.py, measure_detector) sweeps the copies over
+-3 ps in 0.1 ps steps: 60 events a deck against 32, and 0.03 ps rms of rounding on each null against
an offset sigma of 0.2 ps or more. detector_timing.measure_bbpd keeps its own span.
