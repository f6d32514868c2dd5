# pulse-bench-step-error: the pulse bench's match and step figures carry the time step's error

**Symptom.** With the 8-bit trim the pulse bench's match figures grew: the mismatch run's
rising-minus-falling centre sigma from 0.107 to 0.179 ps at tt and from 0.187 to 0.291 ps at ff,
match_lead at ff from 0.60 to 0.80 ps, and skew_step_max at tt from 0.81 to 0.96 ps. Within one
mismatch seed the difference moved by up to 0.4 ps between the three skew codes.

**Cause.** Mostly the bench's largest time step, not the circuit. The solver ran at the 3 ps cap
most of the time (median step 3 ps); a tighter trtol (1) or reltol (1e-4) left the figures where
they were, while 1.5 ps and 1 ps caps agreed with each other within 0.05 ps. At 1 ps the mismatch
sigma is 0.04 ps with the 8-bit trim (0.008 ps with the 6-bit one, seeds 0 to 5), the nominal
rising-minus-falling lead at ff stays under 0.04 ps for both, and the trim steps at ff lie within
0.28 to 0.34 ps. A 2 ps cap stopped with "Timestep too small", as the note "the pulse bench
stopped at a breakpoint with a 2 ps step" records.

**Fix.** None made: a 1.5 ps cap would make the mismatch run about 2.2 times longer (26 s a seed
against 12 s at tt) and the bench with it. The bench's match, step and mismatch figures are
therefore set more by the 3 ps step's error (about 0.3 ps at tt, 0.5 ps at ff) than by the
circuit. pulse_pair_match (2 ps) and trim_step (1.5 ps) hold with that error in; skew_step (1 ps)
reads 0.96 ps at tt, so the error alone can take it over its limit there.
