# pulse-copy-sigma: the two edges' own smp-to-pulse chains spread the pulse interval by mismatch

**Symptom.** With one window, lead ramp (with the trim caps), w ramp and pulse stage per edge, the
rising and falling pulses' centres against their own smp differed by 1.79 ps sigma at ss (worst
-3.87 ps in 8 seeds) and 1.09 ps at tt. Three sigma, 5.4 ps, is over the 2 ps that the spur budget
allows pulse to pulse (about -25 dBc against -32).

**Cause.** The skew loop aligns the two edges' smp, not their pulses. Whatever lies between smp and the
pulse was drawn twice, and its two copies' threshold mismatch (mostly the smp-to-pulse ramp's pMOS and its
squaring inverter over the ramp's slope) reached the interval untouched.

**Fix.** One smp-to-pulse chain serves both edges. Each edge keeps only its trigger (its ramp, ctr or
skw, and its window NAND); the two windows merge in the smp NAND (smp_n), which drives both the smp
buffer and, through one inverter (N140, N141), the single lead ramp, w ramp and pulse stage. The pulse
stage is gated by g = en and (rise or dual), so the falling edge's pulse needs dual and en while smp
fires at both edges. Everything before the merge differs between the edges and is what the skew loop
corrects. The cell went from 116 to 91 FinFET instances. Without mismatch the two edges' smp-to-pulse
centres now agree to 0.04 ps at tt, 0.06 ps at ss and 0.27 ps at ff (benches/pulse_timing.sp, w=3, trim 32); the mismatch figures
are those of benches/pulse_timing.py with 16 seeds.
