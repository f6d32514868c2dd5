# width-probe-trtol: the width rule's speed count ran at a tolerance its code does not need

**Symptom.** The whole-deck run at the logic's fixed code (bank 0, fine 0, injection off) that gives
the speed count, and with it the width code at ratio 16, cost 138 s of one core at tt and 238 s at ff
in the blocks bench (signoff sim on 681f975), and the loop and lockrange benches make it too. It ran
at trtol 1, the setting that the loop bench's range and fine decks need at ff
(loop-bench-ff-range-deck).

**Cause.** That stop came at the slowest code, on a reference edge at -40 C. At bank 0, fine 0 the
ring is at its fastest and the deck ends after 14 of its cycles; the width rule reads only the count,
against limits a few hundred counts apart.

**Fix.** `fixed_code_speed` runs at ngspice's own trtol of 7 (`WIDTH_SPEED_OPTIONS`); the other decks
keep `STATIC_OPTIONS`. The same deck at both settings, development runs on the same cells
(build/dev/width7-CORNER against the baseline's model_injection/width_speed):

| corner | trtol 1: GHz, points, count | trtol 7: GHz, points, count | CPU s | code at 16 | margin to the nearest limit |
|---|---|---|---|---|---|
| tt | 6.3138, 15321, 6465 | 6.3048, 6282, 6456 | 138 to 64 | 1 | 275 counts above code 1's (6181), 1176 below code 2's |
| ss | 4.2710, 9433, 4373 | 4.2637, 4043, 4366 | 90 to 40 | 0, over | 379 below code 0's (4745) |
| ff | 9.2045, 24157, 9425 | 9.1807, 9550, 9400 | 238 to 94 | 3 | 285 above code 3's (9115), 1135 below code 4's |

The count moves 7 to 25 (0.14 to 0.27 %), against margins of 275 to 379, so the code at ratio 16
cannot flip. At ff ratio 10, which no bench takes, the margin is 78 counts above code 7's limit.

The deck also held the code from 4 ns; the ring's period settles to 0.02 % within 2 ns of its start at
every corner (the injection curve's free runs), so the code is held from 2.5 ns (`WIDTH_SPEED_LEAD`),
20 % fewer points again (build/dev/width7l-CORNER):

| corner | trtol 7 from 2.5 ns: GHz, points, count | margin to the nearest limit |
|---|---|---|
| tt | 6.3150, 5028, 6466 | 285 above code 1's, 1166 below code 2's |
| ss | 4.2664, 3230, 4368 | 377 below code 0's |
| ff | 9.2071, 7652, 9428 | 313 above code 3's, 1107 below code 4's |
