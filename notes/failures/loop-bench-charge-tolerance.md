# loop-bench-charge-tolerance: the whole deck stopped after the reference buffer's edge

**Symptom.** The whole deck stopped with "Timestep too small" on `xrefbuf.ref_inv`, `refb` or
`ref_in`: at ff at the first reference edges at a 3 ps and a 2 ps largest step, at tt through a
50 ohm source at 49 % duty, and, once the new pulse generator, the two-output detector and the
dummy gates were in, at tt with the ideal source too. It always stopped a few steps after an
edge, in a different place for each small change of the deck.

**Cause.** ngspice's default charge tolerance, `chgtol` = 1e-14 C, is larger than any charge in
this deck: a 1 fF node swings 0.7 fC. The truncation-error test compares each step's charge error
with trtol x (reltol x q + chgtol), so it never failed, and the step stayed at its largest across
every edge. The reference buffer's second stage (48 fins into about 2 fF of pulse generator gate
and wire) switches in 1 to 2 ps; a 3 ps trapezoidal step across it was accepted with refb jumping
0.48 V, and from that point Newton did not converge at any step, down to 1e-24 s. Cut down to the
buffer alone at ff with an ideal source, the stop repeats in 0.2 s; a 2 ps step, gear, `xmu=0.4`,
reltol 1e-4 or 5 fF more on refb each avoid it, which all point at the step control, not at a
node or a device. The model's internal nodes (OSDI `#di`, `#t`) and the thermal node tied to
ground made no difference; earlier trials had raised `chgtol` (to 1e-12), the wrong way.

| deck, 10 ns, largest step 5 ps | chgtol 1e-14 | 1e-15 | 1e-16 | 1e-17 |
|---|---|---|---|---|
| buffer alone, ff, ideal source (3 ps) | stops | - | runs | runs (4189 points / 12 ns) |
| whole deck, tt, ideal source | stops at 3 ps | stops | runs (2986 points) | runs (5904 points) |
| whole deck, tt, 50 ohm at 49 % | stops | - | stops | runs (5900 points) |
| whole deck, ff, ideal source | stops at 3 and 2 ps | - | stops | runs (8979 points) |
| whole deck, ff, 50 ohm at 49 % | - | - | - | runs (8972 points) |
| whole deck, ss, 50 ohm at 49 % | - | - | - | runs (4113 points) |

**Fix.** The loop bench's decks (`benches/loop_top.sp`, `benches/top_static.sp`) set
`chgtol=1e-17`, a tenth of the smallest node's swing (0.15 fF x 0.7 V), and drive the reference
as the specification asks: 49 % duty, 50 ps edges, through 50 ohm. The largest step is 5 ps (50
steps a cycle at 4 GHz); the truncation error now sets the step on the edges. The price is the
step count: about 590 points a simulated ns at tt and 900 at ff, against 333 at the old fixed 3 ps,
so a reference cycle costs about 47 s of one core at tt (20 ms a point) where it cost 24 s.

**With the logic in the deck.** ngspice cuts trtol from 7 to 1 when XSPICE devices are present;
the loop deck had set it back to 7 (`set xtrtol=7`). At ff that deck, held in reset, stopped at
the first reference edges ("Timestep too small ... cause unrecorded") even with `chgtol=1e-17`
or 1e-18; with ngspice's trtol of 1 it ran (4138 points over 8 ns). The loop deck keeps trtol 1;
the static decks stay at 7, and at tt the deck in reset ran at 7 too (3480 points over 12 ns).
Figures from the short decks in `build/dev/loop/` (cut-down and whole decks, 10 ns, codes 20/512,
injection on).
