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

**Closed.** The main latch moved to p1/n1 (notes/failures/top-detector-tap.md). With the pulse
generator of one shared smp-to-pulse chain, the alignment deck at tt (bank 19, fine 373) reads
p1 crossing 0.5 ps before the rising-edge smp and 42.4 ps after the falling-edge one at the
middle codes, 0.70 ps a trim code and 0.62 ps a skew code; the preload is trim 33 and skew 199
(residuals 0.2 and under 0.6 ps). Every decision at the middle codes has the sense of its
offset: the rising-edge crossing before smp gives early_r = 1, the falling-edge one after smp
gives early_f = 0. Figures: `python3 benches/kokinj_bench.py loop --corner tt --cycles 34`,
`build/dev/bench-loop-tt-34/top_align_r16` (12 reference cycles, 11 minutes of one core).
