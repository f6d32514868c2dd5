# pulse-inj-load-singular: the gate-only injection load stopped the DC solution at ff

**Symptom.** pulse_timing at ff, w=3: "Transient op failed, timestep too small"; gmin and source
stepping failed, with "singular matrix: check node ...ninj#di" and node voltages running to 1e40.

**Cause.** The bench's injection device (20 fins nmos_slvt, gate only) had drain, source and body on
one node (ground). The warnings name that device's internal drain node; with it replaced by a capacitor
the same deck solved. Why the model's internal node goes singular there was not traced further.

**Fix.** The device's source goes to ground through its own 0 V source (Vinj), so drain and source are
separate nodes at the same potential. Its gate capacitance is unchanged (the largest, with the channel
at ground); every corner and code now solves. A time step of 5 ps or more also stopped these decks
("Timestep too small" on ref_inv); they use a 1 ps maximum step, as the tool notes ask.
