# blocks-ss-injection-no-neutral: the injection curve at ss, ratio 16, has no neutral point

**Symptom.** The blocks bench at ss with the model (signoff sim, build/dev/blocks-ss, commit dc1bea1)
stopped after 21.7 minutes: `neutral point: beta never rises through zero`. Every other part had
finished (pulse 3.7, short ISF run 6.6, detector 10.6, tuning 10.9, the null's parts at -40 and 25 C
11.7, detector .noise 14.0, the ring over temperature 15.3 minutes); ratios 8 and 12 had taken their
neutral passes, ratio 16 its two first passes only.

**Cause.** The blocks bench takes the curve at width code 3 (pulse_timing.DEFAULT_W) at every corner.
At ss that pulse is about 53 ps, 0.21 of the 4 GHz period, and every pulse of ratio 16's curve retards
the ring: beta has no rising zero, as in lockrange-curve-all-retard. At ss the width rule gives ratio 16
code 0 (with ERR, width-rule-ss-narrowest-code).

**Fix.** Not made here: the design's interfaces (item 3) move the blocks bench's injection() call to
the injection curve at the width code the logic chooses at each corner (benches/injection_curve.py), and
that call is not the blocks bench's to change. Until then the blocks bench cannot finish at ss. The
detector's null over temperature needs ratio 16's neutral point to place the trim in use; its figures at
ss come from a development run with ratio 16's curve at width code 0 (build/dev/parts-ss).

**Fix made afterwards.** The blocks bench takes its injection curve from benches/injection_curve.py
at the logic's width code (code 0 at ss), with the injection section's width from that curve; the
blocks bench at ss finished in the CI run of 4cda1b9.
