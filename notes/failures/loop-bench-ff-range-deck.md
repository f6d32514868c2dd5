# loop-bench-ff-range-deck: the loop bench's first calibration deck stops at ff

**Symptom.** In the sign-off run of commit b9dba22 the loop bench at ff stopped in its first deck
(`top_range_r16.sp`, the whole deck at static codes 0/0, 64/512 and 127/1023, reference through
50 ohm at 49 %): "Timestep too small" at 17.0 ns on node ref_in, 13854 time points in. The
charge tolerance of 1e-17 C (notes/failures/loop-bench-charge-tolerance.md) is set in that deck.
The same deck ran at tt and ss.

**Cause.** The step control, not the circuit. The deck stops 35 ps into the fifth reference edge
(17.0 ns, ref_in at its switching point), the first edge after the codes stepped to 127/1023, with
the ring at its slowest (1.83 GHz at ff, not its fastest). The deck runs at ngspice's trtol of 7
(the static decks have no XSPICE device, so ngspice keeps its default); the loop deck, which has,
runs at 1. At -40 C the reference buffer's edges are the sharpest of the deck. The stop has the
signature of the earlier charge-tolerance stops: a few steps into the buffer's edge Newton fails at
every step down to 6e-24 s, as after an accepted step across that edge left the trapezoidal history
wrong; trtol 1 makes the truncation-error test seven times stricter, and the same deck then runs.
We did not trace the step sequence itself, nor why this edge and not the four before it.

| deck at ff, largest step 5 ps | trtol 7 | trtol 1 |
|---|---|---|
| range, 25.5 ns | stops at 17.04 ns, 13854 points | runs, 48817 points |
| ring at 0/0, 64/512, 127/1023, GHz | - | 8.885, 3.069, 1.826 |
| fine at bank 40, 17.2 ns | stops at 9.03 ns (third edge), 6701 points | runs, 34776 points |

**Fix.** Every deck of the bench without the logic (range, fine, alignment) runs at trtol 1
(`STATIC_OPTIONS` in the bench), the loop deck's own, so that all of the bench's decks share one
step control again. The range deck's ends then agree with the blocks bench at ff (8.858 and
1.826 GHz). The price is 2.3 to 2.6 times the time points: at tt the calibration decks took 173434
points (range 31637, fine 28777 and 28984, alignment 84036) against 67067 at trtol 7, 68 minutes
against 27 on the same loaded machine. At tt the codes move a little: bank 19 as before, fine 397
against 373 (0.1 % of frequency), trim 32 and skew 197 against 33 and 199. The ff alignment and
the ff loop deck have not been run yet.

Figures: the range deck alone at ff through the bench's `measure_loaded_frequency`
(`build/dev/loopcorners/ff-range`), then the same deck with `.options trtol=1`
(`build/dev/loopcorners/ff-range-trtol1`); the fine deck at trtol 7 in
`build/dev/loopcorners/calib-ff`, at trtol 1 in `build/dev/loopcorners/calib-ff1`; tt's decks at trtol 1 in
`build/dev/loopcorners/calib-tt`.
