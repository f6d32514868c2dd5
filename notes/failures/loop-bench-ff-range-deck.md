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
runs at 1. At -40 C the reference buffer's edges are the sharpest of the deck, and at 7 the
truncation-error test accepted steps on that edge from which Newton then found no solution, down to
6e-24 s: the mechanism of the earlier charge-tolerance stops, where an accepted step across the
buffer's edge left the trapezoidal history wrong. Why this edge and not the four before it was not
traced; as before, the place moves with any change of the deck.

| range deck at ff, 25.5 ns, largest step 5 ps | trtol 7 | trtol 1 |
|---|---|---|
| end | stops at 17.04 ns, 13854 points | runs, 48817 points |
| ring at 0/0, 64/512, 127/1023, GHz | - | 8.885, 3.069, 1.826 |

**Fix.** The range deck runs at trtol 1 (`RANGE_OPTIONS` in the bench), the loop deck's own. Its
ends agree with the blocks bench at ff (8.858 and 1.826 GHz). The price is 2.3 times the range
deck's time points, about 5 minutes more at tt. The fine and alignment decks keep 7: the
codes that the bench writes come from them, and at tt they are then the decks of the run that
locked.

Figures: the range deck alone at ff through the bench's `measure_loaded_frequency`
(`build/dev/loopcorners/ff-range`), then the same deck with `.options trtol=1`
(`build/dev/loopcorners/ff-range-trtol1`).
