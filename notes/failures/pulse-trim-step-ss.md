# pulse-trim-step-ss: the smp trim stepped 1.8 ps at ss

**Symptom.** With a 3-fin pMOS into the smp-to-pulse ramp and 0.25 fF per trim unit, the smp-to-pulse delay
stepped 1.13 ps per code at tt but 1.78 ps at ss (benches/pulse_timing.py, trim run at w=3), over the
1.5 ps that the spur budget allows for half a step.

**Cause.** The step is one unit of capacitance over the ramp current; at ss (0.665 V, 125 C, caps +10 %)
the pMOS gives 1.58 times less current per unit of charge than at tt.

**Fix.** The smp-to-pulse ramp's pMOS (N37, N77) is 8 fins with a 0.46 fF unit and 2 switch fins per unit:
about 0.77 ps a code at tt and 1.22 ps at ss (worst single step 1.46 ps). A smaller step at ss would
shrink the range at ff, where the same ratio works the other way; the 8 fins also halve the ramp
current's mismatch between the two copies.
