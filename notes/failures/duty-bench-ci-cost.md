# duty-bench-ci-cost: the duty bench did not fit the sign-off, and its ring was lighter than the product's

**Symptom.** The duty bench took about 37 minutes of two ngspice runs a corner in its development
runs (tt, ss), about 74 core-minutes, against about 25 core-minutes and 15 wall minutes a corner that
the CI budget leaves it (the architecture, CI budget); it was left out of the sign-off. Its chain
carried one detector on p1/n1 and p3/n3, the divider on p2 and no dummy gates, so stage 0 and the
nodes without a detector or divider input were lighter than in the product (the design review, R23).

**Where the time went.** Measured on the old chain at tt with two seeds (build/dev/prof-tt, machine
near idle), each run's seconds from its deck's and its log's times:

| run | simulated | seconds |
|---|---|---|
| width: pulse chain, all width codes | | 12 |
| width: the whole deck at the fixed code (chgtol 1e-17, 15,321 points) | 8 ns | 172 |
| two probes, two near pairs (fixed 3 ps step) | 4.7 to 7 ns each | 15 to 23 each |
| warm state, cold start | 4 reference cycles, 16.5 ns | 51 |
| a seed's free run | 13.5 output cycles, 3.4 ns | 11 |
| a seed's locked run | 2 reference cycles and 0.4 ns, 8.9 ns | 25 |

The chain runs at its largest step throughout (3002 points for 8.9 ns: the default charge tolerance
leaves the truncation-error control off), about 3 s of one core a simulated ns, so the cost is the
simulated time. The seeds are 33 x 36 s, about 20 core-minutes; the width's whole-deck run alone 3.

**The loading.** The chain is now the whole deck itself, blocks/kokinj.spice's subcircuit copied per
seed: both detectors' input pairs (clocks held low, as before), the divider's clock input, the output
buffer, the dummy gates and the wire and logic-input loads as the whole deck has them; every device
of the copy has its own draw (each detector its own copy). Against the old chain a run costs about
1.5 times as much (a near pair 35 s against 23 s, a locked run of 8.9 ns 40 s against 25 s at tt).
At tt the bank moved from 24 to 23 (a heavier ring); seed 1's duty moved from 50.262 to 50.284 %.

**Fix: what each run simulates.**
- A seed's locked run is judged from a quarter reference cycle after the first edge after its
  restart (after the first pulse), where it was judged after one whole cycle: 5.8 ns from 8.9.
  From one 2-cycle run a seed (build/dev/w1-tt, x_seed1 to 6, tt) the duty over a cycle judged from
  0, 0.125, 0.25, 0.5 and 1 cycle after the first edge:

  | seed | 0 | 0.125 | 0.25 | 0.5 | 1 |
  |---|---|---|---|---|---|
  | 1 | 50.312 | 50.287 | 50.286 | 50.286 | 50.284 |
  | 2 | 51.008 | 51.063 | 51.063 | 51.063 | 51.070 |
  | 3 | 49.691 | 49.659 | 49.658 | 49.659 | 49.656 |
  | 4 | 49.374 | 49.375 | 49.376 | 49.376 | 49.376 |
  | 5 | 50.352 | 50.313 | 50.313 | 50.313 | 50.312 |
  | 6 | 51.378 | 51.346 | 51.346 | 51.345 | 51.341 |

  From 0.25 the duty is within 0.007 % of the whole-cycle settle; the phase moved at most 0.012 rad
  over the judged cycle.
- A seed's free run counts six output cycles after the first (2.4 ns), where it counted ten. The
  frequency still drifts after the restart (the first four cycles and the last four of ten differ
  by up to 0.1 %), so the re-centring carries an error of about ten fine codes either way; ten codes
  move the duty by about 0.02 % (seed 2: 51.031, 51.063, 51.096 % at fine 521, 535, 549; seed 6:
  51.336 and 51.372 % at 947 and 965).
- The width code comes from the bank-0, fine-0 probe of the bench's own deck (four cycles settled,
  eight counted, as the loop bench counts), not from a whole-deck run at chgtol 1e-17: 6.312 GHz and
  count 6463 against 6.314 GHz and 6465, the same code (1) at tt.
- The nominal chain's cold start runs three reference cycles (from four), and the nominal chain is
  not judged itself (the rows are over the 32 seeds).

**A failure met on the way (ff).** At ff the line through the two probes (bank 0 at 9.18 GHz, bank
32) placed the bank at 56, whose fine range runs 3.78 to 3.68 GHz: the period bends over the probes'
32 codes. The bank search now takes the line through the two measured points nearest the target and
runs another pair (bank 51 at ff, one extra pair, about 80 s of one core); up to three pairs.

**Result.** `signoff sim signoff/kokinj.toml duty --corner CORNER --out build/dev/duty-CORNER` on
7bdb9e9 (tt) and 08c1a2c (ss, ff; a docstring apart, the same bench), one corner at a time, two
ngspice runs side by side, beside other runs on the machine (load 4 to 8). Every seed locked, none
fell back to a `uic` restart.

| figure | tt | ss | ff |
|---|---|---|---|
| width code (pulse), chosen by the logic's rule | 1 (44.7 ps) | 0 (52.9 ps, past its limit) | 3 (43.3 ps) |
| nominal codes (bank search pairs) | 23/744 (1) | 2/445 (1) | 51/303 (2) |
| seeds' free runs at those codes | -0.94 to +1.09 % | -0.97 to +0.86 % | -1.04 to +1.30 % |
| worst phase span, judged cycle | 0.021 rad | 0.022 rad | 0.017 rad |
| mean, sigma | 50.14 %, 0.496 % | 49.91 %, 0.527 % | 50.19 %, 0.441 % |
| min / max over the seeds | 49.31 / 51.34 % | 48.98 / 51.26 % | 49.42 / 51.27 % |
| duty_low_pct (min 47) | 48.65 | 48.33 | 48.86 |
| duty_high_pct (max 53) | 51.63 | 51.49 | 51.51 |
| set-up, core-minutes | 3.3 | 3.9 | 4.5 |
| bench, core-minutes (ngspice runs' processor time) | 23.0 | 26.0 | 28.6 |
| bench, minutes | 12.6 | 14.2 | 15.5 |

A seed costs 37, 41 and 45 s of one core at tt, ss and ff (the ff figure beside the heaviest load).
Against the old chain's development runs (48.91 / 51.45 % at tt, 48.54 / 51.49 % at ss) the sigma
at tt grew from 0.42 to 0.50 %: the heavier loading and the detectors', divider's and dummy gates'
own draws are new, and the seeds' draws of the other cells are the same.

**The fixed step.** The deck runs at its largest step, 3 ps, with the truncation-error control off
(default charge tolerance), as the old chain did. Two seeds' locked runs at tt from the sign-off
run's warm state (build/dev/step-tt), duty in %:

| seed | the bench (3 ps) | chgtol 1e-17, 3 ps largest (3597, 3632 points) | 1.5 ps (3895 points) |
|---|---|---|---|
| 1 | 50.275 | 50.286 | 50.254 |
| 2 | 51.077 | 51.096 | 51.058 |

**Left out, written down.** The detectors' kickback (their clocks held low); the skew at its
middle code with a 50 % reference (the skew loop's code at 49 % is not searched here); the
crossings of the ranges (corners only).

## Second cut: the sign-off within 400 CPU-minutes

**Symptom.** The bench took 16.6, 13.8 and 15.7 core-minutes at tt, ss and ff (signoff sim on
e409229's tree), against at most 12 a corner that the sign-off's 400 CPU-minutes leave it. The 32
locked runs were two thirds of it (21.2, 18.0 and 19.3 s each), the 34 free runs 5.3, 4.4 and 4.9 s.

**The idle detectors.** With their clocks held low the detectors' latches, write stages and clock
chains load no ring node. Each now stands as the devices on its inputs: both pairs, their tails and
precharge devices, and the four gates on sel (the pulse generator's rise output), each with the draw
it has in the detector's whole copy; its outputs are held low through 1 kohm (they load only the
logic's input caps). 14 devices for 73. Seed 1's locked run at tt, the earlier sign-off run's deck with and without
its detectors cut (/usr/bin/time, side by side): 12.1 s against 15.9 s, duty 50.3056 % against 50.3054 %.

**The restart.** The restart's state is taken 0.25 ns before its reference edge (from 0.5 ns), and
the judged cycle starts a quarter cycle after that edge as before: 5.55 ns a locked run from 5.8.
Six seeds at tt (build/dev/duty-lead25-tt): duty within 0.003 % of the 0.5 ns lead, phase spans
0.001 to 0.020 rad (0.001 to 0.014). Tried and not kept: judging from 0.125 cycle after the edge
(0.5 ns shorter), which kept the duty (48.369 / 51.474 % at ss, 48.881 / 51.472 % at ff) but read a
phase span of 0.152 rad at ss (one seed, against the 0.2 rad lock bound), so close after the first
pulse that the phase still moved. Fewer free-run cycles were not tried: two cycles move a seed's
ratio by up to 0.07 % against four (seeds 1 to 11 of the tt run), about 15 fine codes.

**Result.** `signoff sim signoff/kokinj.toml duty --corner CORNER`, one corner at a time, beside
other runs (load 7 to 9; the ff run beside the test suite):

| figure | tt before | tt | ss before | ss | ff before | ff |
|---|---|---|---|---|---|---|
| duty_low_pct | 48.6738 | 48.6731 | 48.3690 | 48.3683 | 48.8817 | 48.8804 |
| duty_high_pct | 51.6045 | 51.6054 | 51.4752 | 51.4739 | 51.4704 | 51.4723 |
| sigma over the seeds, % | 0.4884 | 0.4887 | 0.5177 | 0.5176 | 0.4315 | 0.4320 |
| worst phase span, rad | 0.023 | 0.025 | 0.022 | 0.023 | 0.016 | 0.017 |
| a locked run, s | 21.2 | 13.5 | 18.0 | 13.3 | 19.3 | 13.8 |
| a free run, s | 5.3 | 3.7 | 4.4 | 3.1 | 4.9 | 3.5 |
| bench, core-minutes | 16.56 | 11.07 | 13.85 | 10.08 | 15.68 | 11.49 |

Codes, width codes and every seed's re-centred codes are as before; no seed needed a `uic` restart.
