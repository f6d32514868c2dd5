# loop-bench-trim-step-wrap: the alignment read a trim step of -7 ps

**Symptom.** The loop bench's alignment deck at tt (ratio 16, bank 19, width code 3) read a trim
step of -7.05 ps a code and stopped: "a larger trim moved the pulse -7.05 ps against smp".

**Cause.** Each smp is measured against the detector tap's nearest crossing, and the tap crosses
every 125 ps at 4 GHz. At the middle codes the rising-edge smp sat 59.9 ps before a crossing;
sixteen trim codes moved the ring 12.2 ps later, past the quarter period, so the nearest crossing
became the one 125 ps earlier and the shift read -113 ps.

**Fix.** A shift is taken within +-T/4 (`crossing_shift`): the same run then reads 0.763 ps a trim
code (a larger code puts the pulse, and the locked ring, later against smp, as the pulse
generator's interface says) and 0.751 ps a skew code. The preload now fails when the trim or the
skew cannot bring its smp within one step of its crossing, instead of clamping.

**What the run then shows.** With the main latch on p3/n3, p3 crosses 59.9 ps after the
rising-edge smp at the middle trim (p0, where the pulse lands at the neutral point, 91 ps after
it; p3 leads p0 by one stage). The trim reaches about +-24 ps about its middle, so the nearest
trim (0) leaves 35.5 ps: the detector cannot be centred and the loop bench stops. The falling-edge
smp, 40 ps earlier against the ring at 49 % duty, is reached by the skew (code 65, 0.0 ps left).
Figures: `build/dev/loop/bench-tt-30-d1/top_align_r16` (12 reference cycles, 31390 points, 16.5
minutes of one core on a loaded machine).
