# pulse-smp-width-drift: smp's delay after the trailing edge moved with the pulse width

**Symptom.** With smp_ramp = NOR(ref_late_b, ref_b) (a second gate on the delayed reference beside the
NAND), the delay from the pulse's falling edge to smp rising drifted from 11.6 ps at w=0 to 9.1 ps at
w=7 (tt). The detector's instant would then not follow the width, against design review R2.

**Cause.** The two gates that ref_late_b drives (the NAND's pMOS and the NOR's pMOS stack) switch at
different input levels. ref_late_b's fall gets slower as w adds capacitance to the w line, so the
difference in switching level turned into a width-dependent offset.

**Fix.** smp_ramp = NOR(pulse, ref_late_b): the smp gate takes the pulse itself, at the injection gate,
whose falling edge has the same shape at every w. The delay after the trailing edge is now flat to
0.1 ps over w = 0..7 at each corner (benches/pulse_timing.sp).
