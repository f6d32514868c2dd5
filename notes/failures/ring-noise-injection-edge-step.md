# ring-noise-injection-edge-step: the injection bench stopped at a gate pulse's edge

**Symptom.** With the taps' input devices on every ring node (the whole deck's gate loads), the injection
curve's transient at tt, ratio 8, stopped with "timestep too small": with 10 ps steps at start-up, at the
header's gate node; with 3 ps steps at 32.4 ns, on the rising edge of a gate pulse with 2 ps edges.

**Cause.** The start-up failure is the one the ring tuning met with its loads (steps over 3 ps). The second
is the 96-fin injector switching in 2 ps across stage 0 while the ring is mid-swing; Gear integration stops
at the same instant, so it is not trapezoidal ringing.

**Fix.** Steps held at 3 ps or less, and 5 ps gate edges (the pulse's 50 % width is unchanged). The same
pulse then runs through (ratio 8 at tt, the run that had stopped).
