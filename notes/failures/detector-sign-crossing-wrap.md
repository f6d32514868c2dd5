# detector sign bench: the trim step came out with the wrong sign

**Symptom.** From the two neutral probes at tt (trim 16, and trim 48 with skew 160) the bench computed a
skew step of -3.1 ps a code and stopped: a larger skew code seemed to make the falling smp earlier.

**Cause.** Each smp was measured against the main tap's crossing nearest to it. Trim 48 moves smp 27.5 ps
earlier, which put it closer to the crossing before (53 ps away) than to the one it had been sampling
(72 ps away): the measure jumped by half a tap period.

**Fix.** The sampled crossing is the one nearest the pulse's start (smp plus the run's smp-to-pulse
delay, the same for both edges), which the trim does not move against the ring. Re-read, the probes give
-0.86 ps a trim code and +0.77 ps a skew code at tt.

**Later.** With the main tap on p1/n1 the anchor is 3/8 of a ring period before the pulse centre,
where p1 crosses (notes/failures/detector-sign-main-tap.md); the same reasoning holds.
