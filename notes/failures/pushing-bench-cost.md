# pushing-bench-cost: the pushing bench took 7.2 core-minutes a corner for two figures

**Symptom.** `signoff sim signoff/kokinj.toml pushing --corner tt` on e409229's tree took 431 s of
ngspice (7.2 core-minutes) against at most 3.5 a corner that the sign-off's 400 CPU-minutes leave it.
The code search was two thirds of it: the three fine-0 probes in one run (64 s, 9.3 ns simulated,
each code settled 1 ns and counted over one cycle from a rising crossing on period_guess's upper
estimates), then five bank runs of two fine ends each (42 to 53 s, 5 to 7 ns: the parabola through
the probes' periods put 4 GHz at bank 21 where the fine range holding it was bank 24's, so the 4 GHz
code took three bank runs, 21, 25 and 24), then the two pushing runs (77 and 57 s, 8.75 and 10 ns).

**What a run needs** (tt, cycle by cycle in the sign-off run's waves):
- The two sides of the ring swing alike: its half periods agree to 0.01 %, so half a period reads
  the frequency; the wait for the next crossing is half a period, not a whole one.
- After a code step within a bank's fine range the first whole cycle is within 0.07 % of the settled
  frequency; after a step of 64 bank codes it is within 1.2 % after 0.44 ns and 0.13 % after 0.9 ns
  (vring settling through the header, about 0.24 ns).
- From a cold start the ring is within 0.7 % after 1.0 ns, 0.25 % after 1.25 ns and 0.1 % after
  1.5 ns, and within 0.005 % after 2 ns; after the 20 mV supply step within 0.01 % after 1.5 ns. The
  pushing run's lead and settle stay as they were.
- The period at fine 0 bends with the bank code (158, 233, 246, 250, 450, 495, 501 and 814 ps at
  banks 0, 21, 24, 25, 64, 71, 72 and 127): a parabola through banks 0, 64 and 127 misses the period
  at banks 21 to 25 by +5.1 to +5.4 %, one in the period's logarithm by +0.4 to +0.6 % (-0.7 % at 71
  and 72), a third of a bank code near 4 GHz.

**Fix.**
- Probes: banks 0, 64 and 127 at fine 0 as before, half a period each, the first 1 ns after the
  cold start and the others 0.5 ns after their step (within 1 %, enough to place a bank code).
- The bank code: below where the fine-0 frequencies reach N f_ref, as before, on the parabola in the
  period's logarithm. Its two fine ends in one run: half a period each, 1.3 ns after the cold start
  and 0.4 ns after the step, held 1.25 periods of N f_ref.
- Each supply's frequency is counted over 1 ns (4 cycles at 4 GHz, 2 at 2 GHz; an even count, as
  the ring alternates by 1e-4 from cycle to cycle at 4 GHz) from 2 ns, where it was 2 ns; the run
  ends 1.5 cycles past the last counted one.
- The code's tolerance stays 0.5 % of N f_ref.

Tried and not kept: the bank code whose fine range puts the target in its middle (from a probe of
bank 0's fine range). It placed 4 GHz at tt at 23/729 in one bank run, where the old search had
24/350, and the pushing there is 0.1476 % a mV against 0.1481: two codes at 4.00 GHz push
differently by 0.3 % (why was not measured). The same run
with the new windows at the old code, 24/350 (build/dev/pushchk-tt): 0.148078 against 0.148098.

**Result.** `signoff sim signoff/kokinj.toml pushing --corner CORNER`, one corner at a time beside
other runs (load 7 to 9). Before: the sign-off run of e409229 at tt; at ss and ff the figures of
the supply pushing note's sign-off runs on 427b2ba (ring-supply-pushing, Result).

| figure | tt before | tt | ss before | ss | ff before | ff |
|---|---|---|---|---|---|---|
| pushing_4g0_pct_per_mv | 0.14810 | 0.14793 | 0.1445 | 0.14459 | 0.1251 | 0.12432 |
| code, GHz at it | 24/350, 3.9987 | 24/336, 4.0012 | 2/427, 3.9997 | 2/412, 4.0035 | 50/785, 3.9979 | 51/307, 3.9981 |
| pushing_2g0_pct_per_mv | 0.13749 | 0.13752 | 0.1430 | 0.14350 | 0.1152 | 0.11517 |
| code, GHz at it | 72/422, 1.9992 | 72/395, 2.0004 | 40/31, 1.9999 | 39/419, 2.0036 | 121/497, 1.9990 | 121/491, 1.9992 |
| bank runs, 4 and 2 GHz | 3, 2 | 1, 1 | | 1, 2 | | 1, 1 |
| ngspice, core-minutes | 7.19 | 2.41 | 3.11 | 2.42 | 5.95 | 3.07 |

The figures move by the code the search ends on, not by the cuts. The new windows at the old codes
on this tree (build/dev/pushchk-ss, build/dev/pushchk-ff): 0.14329 at ss at 40/31 (2 GHz), where
the bench now takes 39/419 and reads 0.14350 (+0.15 %); 0.12481 at ff at 50/785 (4 GHz), where it
takes 51/307 and reads 0.12432 (-0.4 %). Neighbouring bank codes hold the same frequency with their
fine words (the ranges overlap), and their pushing differs by up to 0.4 %: that is the figure's
scatter over the codes that meet the 0.5 % tolerance. At ff the probe run costs most (53 s: the
ring is fastest there, on period_guess's upper estimates).
