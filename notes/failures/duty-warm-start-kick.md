# duty-warm-start-kick: a run restarted from node voltages jumps in phase

**Symptom.** Each seed of the duty bench starts from the node voltages of the nominal deck locked
after four reference cycles (.ic on every node, `uic`), to spare each seed its own lock-in. In the
first reference cycle after the restart the ring's phase against the reference moved by 2.2 rad
(tt, dual-edge); in the next by 0.10 rad and then by 0.002 rad. A cold start needs three cycles to
come within 0.02 rad a cycle.

**Cause.** The BSIM-CMG instances have internal nodes (names with `#di` and `#t` in the raw file,
1164 of the deck's 1554 voltages) that `.ic` cannot set ("IC on non-existent node ... ignored"), so
they start at 0 V and kick their devices at the first step.

**Fix.** One settling reference cycle after the restart, then one judged cycle: the phase moves by
at most 0.1 rad over the judged cycle (the bench's lock bound is 0.2 rad, a ring 0.2 % off lock).
A seed then costs 8.7 simulated ns against 17 ns for a cold start.
