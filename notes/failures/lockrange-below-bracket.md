# Lock range below at ss: two rounds leave a 0.38 % bracket

**Symptom.** At ss the side below locked at 0.810, 2.257, 2.348 and 2.436 % and slipped at 2.816 and
3.191 %: after two rounds its bracket is 2.436 to 2.816 %, 0.38 % wide, so the bench gives no figure
below (it prints below_pct_unbracketed). Scratch run of this bench on the ring, bank and bias of commit
2595816 (build/dev/lr/ss-ring): round 1 by the bench of c69f6b4, round 2 by the search of 48097ba
through the bench's own lock test, with round 1's placement (width code 0, tap 2, trim 36, skew 132,
neutral codes bank 2, fine 422, eight judged cycles).

| test | round | offset below, % | phase span over 8 cycles, rad | locked |
|---|---|---|---|---|
| below_0 | 1 | 0.810 | 0.001 | yes |
| below_1 | 1 | 2.816 | 12.56 | no |
| below_2 | 1 | 3.191 | 19.95 | no |
| below_r2_3 | 2 | 2.257 | 0.003 | yes |
| below_r2_4 | 2 | 2.348 | 0.002 | yes |
| below_r2_5 | 2 | 2.436 | 0.001 | yes |

**Cause.** Both estimates of the edge missed it. The injection curve predicted 3.02 % (its retard
extreme, 1.48 rad a pulse, lies near the half-turn fold, where the whole deck's clocked detectors and
loads are not in the curve's deck). The second round aimed at 2.34 %, the edge that Adler's rate gives
for the slip at 2.816 % (1.57 rad a cycle), and the edge lies above 2.436 %: near the fold the curve is
far from a sine, and Adler's rate underestimates it.

**Fix.** Not done. The row's limit, 0.8 %, is met with room (locked at 2.436 %), but the figure needs a
bracket of 0.1 %. Candidates: aim the second round with the measured curve's own map scaled to the
observed walk instead of Adler's rate, or spread the round's tests over the whole bracket when the
side above is already bracketed (eight threads give 0.04 % steps over 0.38 %). Listed as open.
