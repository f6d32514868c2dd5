# Loop bench: the whole deck's step response outran the model once a detector sat on p0/n0

**Symptom.** With the second detector and the eight-bit trim, model_match rose from 1.7 % to 23.4 %
at ss (limit 20) and from 2.6 % to 8.3 % at tt (sign-off run of this change on a clean clone). At
ss the whole deck took back 18.8 ps of a 20 ps reference step in the first cycle; the model, on the
injection curve fitted at the corner, 14.1 ps.

**Cause.** Not shown yet. The likely one: the even detector's main pair is p0/n0, the injected
stage, and both its latches fire at smp, tens of ps before each pulse; their kickback on p0/n0 is
synchronous with the reference and acts on the ring like a second, weaker injection. The injection
deck that the model's curve comes from has no clocked detector (dummy input devices on every node).

**Fix.** None yet. Two ways to try: fit the injection curve with both detectors clocked as in the
whole deck, so the model carries the kickback, or keep latches off the injected stage (the even
detector on p2/n2 with p0/n0 as its quadrature still kicks p0/n0, so a buffer between p0/n0 and
the latch would be needed). Listed in signoff/pending (model_match).
