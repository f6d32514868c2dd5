# Model: hops after a large ring drift land off N f_ref and never settle

## Symptom

Row hop_settle, every ordered pair of ratios 8 to 16, the ring drifted to its -40 and 125 C ends, the
drift word preloaded with the drift. Model run at 4cda1b9 on the development block data and the tables the
RTL's search wrote (`python -m model ... --duty 49 --no-jitter`, 22 to 32 s on one core each corner):

| corner | drift | hops over 12 cycles | of them unsettled in the 60 judged cycles | targets that miss |
|---|---|---|---|---|
| tt | -10.45 % | 64 of 72 | 57 (the others at 50 cycles) | 9 to 16 |
| tt | -5.22 % | 0 (worst 11) | 0 | |
| tt | +4.44 % | 0 (worst 8) | 0 | |
| tt | +8.88 % | 16 | 16 | 15, 16 |
| ss | +7.26 % | 24 | 24 | 8, 14, 15 |
| ss | +14.53 % | 72 | 72 | all |

A miss depends on the target alone: every start misses into the same targets.

## Cause

The ring lands off N f_ref by the drift conversion's second-order error. We measured the landing error
per target: the codes the twin's conversion gives for the drift word, and the ring's frequency at those
codes with its drift (diagnostic run hop-diag-landing at 4cda1b9). Percent of N f_ref, bank carry in
brackets:

| target | tt -10.45 % | tt -5.22 % | tt +4.44 % | tt +8.88 % | ss +7.26 % | ss +14.53 % |
|---|---|---|---|---|---|---|
| 8 | -0.063 (-9) | -0.035 (-5) | -0.034 (+3) | -0.071 (+7) | **-0.209** (+4) | **-0.504** (+8) |
| 9 | **-0.355** (-8) | -0.141 (-4) | -0.018 (+3) | -0.033 (+6) | -0.122 (+3) | **-0.539** (+8) |
| 10 | **-0.337** (-8) | -0.119 (-4) | -0.052 (+2) | -0.117 (+6) | -0.170 (+3) | **-0.632** (+7) |
| 11 | **-0.342** (-7) | -0.088 (-3) | -0.082 (+2) | -0.212 (+5) | -0.187 (+3) | **-0.666** (+7) |
| 12 | **-0.248** (-6) | -0.073 (-3) | -0.053 (+2) | -0.176 (+5) | -0.099 (+3) | **-0.603** (+7) |
| 13 | **-0.308** (-6) | -0.117 (-3) | -0.071 (+2) | -0.218 (+5) | -0.185 (+3) | **-0.840** (+7) |
| 14 | **-0.413** (-5) | -0.121 (-2) | +0.005 (+2) | -0.062 (+5) | **-0.245** (+3) | **-1.049** (+7) |
| 15 | **-0.438** (-5) | -0.130 (-2) | -0.078 (+2) | **-0.324** (+5) | **-0.270** (+3) | **-0.878** (+6) |
| 16 | **-0.507** (-5) | -0.124 (-2) | -0.047 (+2) | **-0.275** (+5) | -0.254 (+2) | **-1.048** (+6) |

Bold: the targets that miss. The ring always lands slow, and the error grows as the square of the drift.
No landing saturates the fine code (fine 107 to 963). The misses start near 0.2 to 0.25 %, well inside the
predicted locking range (0.70 % at tt, 0.94 % at ss): injection holds the ring, but at a phase where beta
balances the detune, more than 5 ps from the null, and tracking, at 2^-20 of frequency a decision (KGAIN 0 in both tables), moves
the ring at most 1.1e-4 in the 60 judged cycles. Where the null sits against the injection's neutral point
sets the threshold for each target (ss: 16 settles at -0.254 %, 8 misses at -0.209 %).

Where it goes wrong: three second-order terms of a conversion that is linear in D.

- The ring's drift multiplies its frequency, f = (1 + d) f0(codes); the codes must take f0 down by
  d / (1 + d), and GAIN and the steps are measured in counts, that is in frequency. The linear
  conversion removes d: -d^2 of landing, -1.1 % at -10.45 %, -2.1 % at +14.53 %.
- The bank steps fall code by code going up (2.1 % a code at tt, 2.6 % at ss, in fine LSBs of the
  entry's gain), and one step measured at B + 1 or B - 1 serves up to 9 codes. At tt, where the ring's
  period is close to linear in the bank code, this cancels most of the first term; near the ring's top
  at ss, where the bank is closer to geometric, it cancels about half.
- The fine gain in the landing bank differs from the entry's by the same fraction a code, and the carry
  goes to the fine code's edge (991 or 32), up to about 490 LSBs from the base fine: +0.3 % at ss, target
  16, +14.53 %.

Single-code steps cannot give the curvature: at T = 4096 a step at tt is about 46 counts, so one count is
2 % of it (STEP_UP = STEP_DN at tt for 8 and 14, where the ring's steps differ by 1.5 to 2 %).

Ruled out:

- The model preloading the drift word with d, where tracking leaves the value that lands the start
  entry: with that value at each start, the landing error of the target is still -0.447 % (8 to 16,
  tt -10.45 %), 43 of 72 pairs past 0.1 % at tt -10.45 % and 54 at ss +14.53 %.
- The fine code saturating, the bank carry landing on a non-binary step: no landing saturates, and the
  carry lands where its steps say; the error is in the steps' and the drift's second order.
- The detector's null at a drifted ring: the hop figure does not move the null with the drift (the
  ring's null per unit of drift is 0 in the hop), so it is not the cause here; it is also not judged by
  this row (an open gap, left to the re-centring after the hop).

## Fixes tried

Landing runs take under 10 s; each hop run is the row's own sweep (hop_settle, batch 32, dual, duty 49 %),
about 21 s on one core a corner. All at 4cda1b9, with the twin patched inside the diagnostic run only. In
attempts 3 to 6 the table's GAIN and steps are the band search's rule applied to the model's ring with
counts over T = 4096 floored, not the RTL's search; BANK, FINE, trim and tap are the RTL's.

| attempt | change | tt -10.45 % | tt +8.88 % | ss +7.26 % | ss +14.53 % |
|---|---|---|---|---|---|
| 0 | as committed | 64 over 12 | 16 | 24 | 72 |
| 1 | GAIN and steps in period, not frequency (ideal, from the ring) | landing -0.35 % worst | -0.16 % | -0.17 % | -0.78 % |
| 2 | steps as secants over 2 to 8 codes, conversion unchanged | landing -0.62 to -1.37 % worst (worse) | -0.39 to -0.92 % | -0.32 to -0.83 % | -1.10 to -1.94 % |
| 3 | D (1 - a D) per entry, a = 1 - kappa / (2 s) from steps over 4 codes each side (one kappa) | 0 over 12 (worst 7) | 0 (worst 9) | 1 (13 cycles, 12 to 8) | 8 unsettled (into 16) |
| 4 | as 3, kappa per side from secants over 4 and 8 codes | landing -0.21 % worst | -0.08 % | 0 over 12 (worst 9) | 8 unsettled (into 16, +0.28 %) |
| 5 | as 4, carry to the code nearest the base fine | 8 over 12 (into 13, 26 cycles) | 1 (13 cycles, 8 to 16) | 0 (worst 7) | 0 (worst 6) |
| 6 | D / (1 + D) of frequency; steps and fine gain falling by kappa a code each side; carry nearest the base fine | 0 over 12 (worst 8) | 0 (worst 8) | 0 (worst 10) | 0 (worst 7) |
| 7 | as 6 on the committed table, kappa taken as 1, 1.5 or 2 times the step's own fraction of frequency | landing +0.65, +0.38, -0.30 % worst | +0.35, +0.19, -0.24 % | +0.12, -0.19, -0.29 % | +0.40, -0.67, -1.33 % |

Attempt 7 shows the curvature has to be measured: no fixed multiple of the step holds both corners, since
the ring is close to linear in period at tt (kappa near 2 s) and closer to geometric near its top at ss.
Attempt 1 shows the frequency form of GAIN and the steps is part of it, not all: the ring is not linear
in period near its top. Attempt 2 fails because a secant over more codes is exact only for a conversion
in frequency, and this one is not (first term above). Attempt 6's conversion, for entry B, F, G, steps
su, sd, curvatures ku, kd (the steps' fall a code going up, measured above and below B):

    o      = 4 (D / (1 + D)) / g                       quarter LSBs, g = G 2^-28
    rem(c) = 4 F + (o - c su + su ku c (c - 1) / 2) / (1 - c ku)         c > 0
           = 4 F + (o + m sd + sd kd m (m - 1) / 2) / (1 + m kd)         c = -m < 0
    c      = the code for which rem(c) lies nearest 4 F;  fine = floor((rem + 2) / 4)

Its landing errors lie within +-0.071 % at both corners and drifts, except tt -10.45 % into 16
(+0.159 %, where the block data's bank codes are measured sparsely and the steps change at a measured
code) and into 15 (+0.084 %). With zero drift it gives the committed codes, and every hop settles within 8
cycles, as before. The secants' span matters little: over 2 or 8 codes a side in place of 4, the worst
landing is +0.14 or +0.15 % at tt -10.45 % and -0.145 or -0.137 % at ss +14.53 % (landing runs only).

## State

Not committed as code: attempt 6 lives in a patched twin inside a diagnostic run, and the RTL does not
have it, so the twin and the RTL would part. What it takes in the logic:

- band search: four more counts at F, at B + 4, B + 8, B - 4 and B - 8 (fewer codes where the bank ends),
  steps as secants, ku and kd from them; two new table fields (or the steps' registers widened to carry
  them), written by the search and by the host as the others;
- conversion: a reciprocal of 1 + D from a restoring division running beside the converter (D moves at
  most 2^-19 of frequency a cycle, so a result 20 cycles old is good to 1e-5), the c (c - 1) / 2 term,
  reciprocals of 1 - c ku and 1 + m kd, and the carry nearest the base fine in place of the fewest carry;
  the pipeline grows by about three stages;
- the cocotb table search run again for both corners, then this row.

The hop row stays a listed miss until then: at tt 64 and 16 hops, at ss 24 and 72 hops, past 12 cycles
at the drift ends (model runs at 4cda1b9).
