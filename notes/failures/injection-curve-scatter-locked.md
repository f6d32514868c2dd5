# injection-curve-scatter-locked: the whole deck's injection curve came back as two clusters

**Symptom.** The first loop bench at ss on the whole deck's injection curve (`signoff sim
signoff/kokinj.toml loop --corner ss --out build/dev/loop-ss-1`) stopped in it: "local neutral fit: 2
samples within 0.45 rad of 2.602". The scatter pass's ten pulses all landed between 0.37 and 0.44 rad;
the aimed pass put five of its ten at 0.88 to 0.95 rad, where it aimed at 2.3 to 3.3 rad (modulo pi).

**Cause.** The bench, not the circuit. At ss the pulse (width code 0, 49.5 ps) nearly resets the
ring's phase (beta' about 0.9 over most of the half turn), so a pulse's theta is set by the time since
the one before, not by where the edge sits on an absolute grid. The scatter pass placed edge k at
k x 9 cycles plus a golden-ratio share of a cycle from the first: the spacing from one edge to the
next then takes only two values, and so did theta. The aimed pass placed its pulses on a curve
interpolated through those clustered samples alone, flat over the rest of the half turn.

**Fix.** Each scatter edge comes 9 cycles plus a golden-ratio share after the one before, and the
aimed pass places its pulses on the curve through every sample so far (the scatter pass's and, where
given, a curve taken before). At ss (`build/dev/inj2-ss-none`, `build/dev/inj2-ss-prior`, codes and
trim of loop-ss-1) the scatter pass spreads over the half turn, the aimed pass lands within 0.03 rad
(0.05 with the light deck's curve as prior), ten samples in the neutral fit: neutral 2.649 rad,
slope 0.915 +- 0.003 (the injection deck without the pulse generator and clocked detectors: 2.602
rad, 0.953). Two transients, 6.6 minutes of one core.
