# detector sign bench: the transient stopped at the reference buffer

**Symptom.** The first free-run deck of the sign bench (refbuf, pulsegen, inj, bias, ring, bbpd)
stopped at tt with "timestep too small" on ref_in, 6.3 ns in, and on the buffer's inner node once the
50 ohm source resistor was dropped.

**Cause.** The same as the loop bench's: with the default charge tolerance (1e-14 C, above the charge
of every node here) the truncation-error control is off, the step crosses the reference buffer's 1 to
2 ps output edge whole, and the Newton iteration fails after it.

**Fix.** .options chgtol=1e-17 and method=trap, as in the whole deck; the reference is an ideal
source with 125 ps edges. An 8 ns free run then takes about 145 s at tt (about 1.9 ps a step).
