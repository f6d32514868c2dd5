# loop-bench-sign-off-cost: the loop bench took two injection curves at ratio 16

**Symptom.** In the sign-off run the loop bench cost 46.0 (tt), 46.2 (ss) and 44.6 (ff) CPU-minutes
a corner, against 31 in the sign-off budget. Two decks measured the injection at ratio 16: the settling
run's fit (ring_tuning's gated curve, a free run and two passes, about 200 CPU-s) and the whole deck's
own curve for the model's block data (two passes with the whole divider, about 465 CPU-s at tt). The
detector's nulls ran at the vernier deck's 0.5 ps step (about 137 CPU-s for four decks), where the
blocks bench takes the same nulls at 2 ps.

**Cause.** The settling fit came first so that its samples could place the whole-deck curve's passes;
the scatter pass alone places them (its neutral guess lies within 0.02 rad of the final one at tt, ss
and ff in the sign-off run's samples).

**Fix.** One curve at ratio 16: the whole deck's, taken as the blocks bench takes it (the divider as
its clock input stage, 8 output cycles a pulse, the free count from 2.5 ns), at the codes, trim and
skew in use. It serves both the settling run's fit at 16 (loop_settling.injection_entry on its
samples) and the model's block data. The nulls run at the blocks bench's 2 ps step, in the loop and
the lockrange benches (the note on the detector's vernier step: the nulls move by one fine step, 0.04 ps).

**Runs.** Sign-off run (before) against `signoff sim signoff/kokinj.toml loop` on d636c05 (after,
build/runs/l1-tt, l1-ss), CPU by deck_cpu.csv:

| corner | before, CPU-min | after | curve decks, CPU-s | null decks, CPU-s |
|---|---|---|---|---|
| tt | 46.0 | 36.0 | 465 + 198 (settling fit) -> 319 | 137 -> 44 |
| ss | 46.2 | 37.2 | 386 + 193 -> 256 | 141 -> 40 |
| ff | 44.6, settling and point_nominal not run | 43.6 with both (173 and 386 CPU-s) | 537 + 198 -> 373 | 140 -> 42 |

The tt and ss runs after ran before the settling run's largest step between its windows went from 50
to 10 ps (the note on the settling run's stalled step at ff), which that note puts at 48 -> 74 CPU-s a
settling run at tt; the ff run after has it. A second tt run with it (build/runs/l2-tt, less
contended: the sign test's cycles 373 CPU-s against 454) took 32.6 CPU-minutes, the settling run 83
CPU-s, every figure as the first tt run's but the settling run's frequency errors (0.0002 -> 0.005 ppm
at 16, 0.0000 -> 0.020 ppm at 8).

At ff the sign-off run's loop bench stopped within the settling run (its folder holds the settling
deck's start alone, its command log one line), so its 44.6 leaves out the settling run and the nominal
point; the ff run after (build/runs/l1-ff) finished: width code 3, bank 50, tap 2, trim 153 and skew
123 at 16, tap 0 and trim 71 at 8, both ratios locked, the sign test and the count passed,
spur_nominal_dbc -41.69, phase_step_error_pct 0.27.

Every code, trim, tap, skew, settled code and judged figure holds: bank, tap, trim and skew at both
ratios, the settled fine and skew codes, lock cycles, the operating points' codes, spur_dbc (ss,
-34.966 dBc both), spur_nominal_dbc, power, the sign test. What moves:

| figure | tt before | tt after | ss before | ss after |
|---|---|---|---|---|
| settling fit at 16: neutral, rad | 2.748 | 2.780 | 2.602 | 2.650 |
| settling fit at 16: slope at neutral | 0.921 | 0.925 | 0.953 | 0.946 |
| settling fit at 16: beta max / min, rad | 1.320 / -0.549 | 1.212 / -0.517 | 1.559 / -0.537 | 1.378 / -0.470 |
| point_nominal_predicted_offset_pct | 0.0046 | 0.0027 | 0.0045 | 0.0064 |
| point_plus / minus_predicted_offset_pct | - | - | -0.1193 / 0.1284 | -0.1165 / 0.1289 |
| curve_slope_at_neutral | 0.910 | 0.914 | 0.913 | 0.912 |
| curve_neutral_theta, rad | 2.7817 | 2.7807 | 2.6500 | 2.6522 |
| phase_step_error_pct | 0.53 | 0.21 | 0.32 | 0.23 |
| trim_residual_r16_ps (null 0.04 ps later) | -0.099 | -0.059 | -0.095 | -0.135 |

The settling fit now reads the whole deck's injection (with the divider's stub, detectors and output
buffer), 0.03 to 0.05 rad later at its neutral point and weaker at its peak than the gated ring's; the
tracking loop settles to the same codes, so the predicted offset (a check beside the settled figure)
moves by 0.002 % and nothing that is judged moves. The model's step error moves within its scatter
between curves (0.2 to 0.5 %).

The lockrange bench at ss (`signoff sim signoff/kokinj.toml lockrange --corner ss`, build/runs/l1-lr-ss):
28.6 CPU-minutes before, 24.9 after, the null decks 139 -> 39 CPU-s; every test took the same codes and
read the same offset and phase span, the figures unchanged but trim_wanted (35.888 -> 35.841, trim 36).

**Cuts tried and left out**, each from the sign-off run's own waveforms (a shorter run is the longer
one's first part):

- Shorter neutral probes: the judged mean takes the probe's third to sixth cycles, and at tt the t64
  probe is still pulling in over the first of them (tap 2, rising: -3.0, 4.3, 4.9 ps). Five cycles would
  move its rising error by -1.4 ps, about 2.7 trim codes.
- Shorter free runs in the code searches: the sign deck's ring frequency over 2.5 to 4 ns differs from
  that over 2.5 to 5 ns by 650 to 1140 ppm (tt), several fine codes.
- A better first bank for ratio 8 (a fit through the range runs and ratio 16's bank): a search stops at
  the first bank whose fine range holds the target, and two neighbouring banks hold it; at tt it would
  stop on 71, not 72.
- One pass of ratio 8's settling fit: at ss its slope at the neutral point reads 0.53 against 0.90 from
  both passes.
