# duty-warm-start-kick: a run restarted from node voltages jumps in phase

**Symptom.** Each seed of the duty bench starts from the node voltages of the nominal deck locked
after four reference cycles (.ic on every node, `uic`), to spare each seed its own lock-in. In the
first reference cycle after the restart the ring's phase against the reference moved by 2.2 rad
(tt, dual-edge); in the next by 0.10 rad and then by 0.002 rad. A cold start needs three cycles to
come within 0.02 rad a cycle.

**Cause.** The BSIM-CMG instances have internal nodes (names with `#di` and `#t` in the raw file,
1164 of the deck's 1554 voltages) that `.ic` cannot set ("IC on non-existent node ... ignored"), so
they start at 0 V and kick their devices at the first step.

**First fix.** One settling reference cycle after the restart, then one judged cycle (a seed then
costs 8.7 simulated ns against 17 ns for a cold start). Not enough: in the tt run
(`python3 benches/duty_bench.py --corner tt`) the nominal deck moved by 0.14 rad over its judged
cycle and 5 seeds of 32 (2, 4, 27, 28, 32) by more than the bench's bound of 0.2 rad, up to
3.13 rad (a slip by pi to the next lock point of the dual-edge injection), so the bench stopped.

**Second fix.** A restart no longer uses `uic`: the operating point is solved with every node held
at the state, so the internal nodes start consistent with their terminals (the run falls back to
`uic` where that operating point fails). The lockrange bench uses it; the duty bench has not been
run again with it.

**The second fix, run.** From the nominal state at tt (codes 19/693, one settling cycle, two judged,
`duty_bench.locked_run` in build/dev/dutyrange/diag-tt) the restart with the nodes held moved the
nominal chain's phase by 0.000 and 0.001 rad over its two judged cycles, and seed 28, which slipped
after the `uic` restart, by 0.002 rad. Seed 4 still moved 0.094 rad and seed 2 slipped by pi in each
judged cycle: not the restart, but their rings' free runs far from the nominal chain's
(duty-seed-off-centre.md).

**What a restart holds.** A seed's codes may differ from the state's, so the restart holds every
node but the code and control nodes (a source drives them) and the nodes inside the ring's bank and
fine units (their switches follow the codes); the operating point solves those.
