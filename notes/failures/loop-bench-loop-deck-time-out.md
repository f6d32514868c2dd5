# loop-bench-loop-deck-time-out: the ss loop deck stopped by the bench's own time limit

**Symptom.** With the width code chosen per corner the loop bench at ss went through its
calibration (23 minutes) and started its loop deck (51 reference cycles, warm start bank 2, fine
287, trim 17, skew 48, width code 1); 80 minutes later the bench stopped with a Python traceback,
`subprocess.TimeoutExpired` on `loop_r16.sp`. A tt loop deck started in the same minute in another
folder stopped the same way. Neither printed a figure.

**Cause.** The loop deck runs under a wall-clock limit of 80 minutes (`run_deck`), set from the
measured cost of a reference cycle on an idle core. On a machine running more ngspice decks than
it has cores, the same deck takes longer than that. The time-out came out of `Session.run` as
`TimeoutExpired`, which the bench did not catch.

**Fix, in part.** A loop deck past its limit now stops the bench as a failed simulation with its
name and limit, exit code 1, like every other failed deck. Since then the decks run with no limit
in seconds (the sign-off's minutes bound the bench, 150 for the loop bench). The ss loop deck has
not been run to its end, so whether ss locks is still open.

Figures: `python3 benches/kokinj_bench.py loop --corner ss --folder build/dev/loopcorners/loop-ss`
(its `loop-ss.out` holds the traceback).
