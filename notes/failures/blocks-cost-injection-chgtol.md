# blocks-cost-injection-chgtol: the blocks bench over its CPU share, the injection curves its largest part

**Symptom.** The sign-off run of e409229 spent 68.9, 55.0 and 64.3 CPU-minutes on the blocks bench at
tt, ss and ff, and 6.9, 7.0 and 6.3 more on the pulse bench, against 43 a corner for the whole blocks
bench in the sign-off's CPU plan. At tt the injection curves took 1203 s (six decks, 159 to 260 s each),
the ring's tuning sweeps 1080 s, the full ISF run 410 s and the reference path's kick run 298 s.

**Cause.**
- The pulse bench ran the trim, skew, width and enable decks that the blocks bench had already run for
  the model (6.3 to 7.0 CPU-minutes a corner, twice over).
- The injection curves' decks are the loop deck with its charge tolerance of 1e-17 C
  (loop-bench-charge-tolerance), where the truncation error sets the step on every ring edge: 15,000 to
  22,600 points a deck, 1.7 to 2.3 ps a step on average, under the 3 ps largest step.

**Fix.**
- The blocks bench runs the pulse bench's whole measurement once (16 mismatch seeds, the skew dither
  pairs) and prints the pulse bench's figures under their own names; `kokinj_bench.py pulse` stays for
  design work on the pulse generator. The model's sweep rows come first in the skew deck, so its inputs
  are those of the run without dither.
- The blocks bench's injection curves run at chgtol 1e-16 C (`injection_curve.BLOCKS_CHGTOL`); the loop
  bench's own curve keeps the deck's 1e-17.

**The runs behind the step.** Each baseline deck of the e409229 run (model_injection, same edges, same
codes) run again with one option changed, five at a time beside other helpers' runs
(build/ab/inj; CPU by /usr/bin/time, user and system). Neutral slope and theta: the local fit over
both passes' samples, as `measure_one`; "off the curve": the new samples within 0.45 rad of the
neutral point against a quadratic through the old ones.

| deck | points, 1e-17 | points, 1e-16 | CPU s, 1e-17 | CPU s, 1e-16 |
|---|---|---|---|---|
| tt r8 scatter | 22,591 | 18,250 | 260 | 200 |
| tt r8 near | 21,647 | 17,528 | 225 | 192 |
| tt r12 scatter | 17,920 | 12,743 | 205 | 138 |
| tt r12 near | 17,405 | 12,271 | 177 | 131 |
| tt r16 scatter | 16,015 | 10,073 | 178 | 112 |
| tt r16 near | 15,183 | 9,607 | 159 | 109 |
| ff r8 scatter | 24,698 | 18,880 | 287 | 209 |
| ff r16 scatter | 18,779 | 10,667 | 215 | 124 |

| tt, ratio | period, ps | neutral slope (se) | neutral theta, rad | off the curve, mrad mean / rms |
|---|---|---|---|---|
| 8 | 498.929 -> 498.941 | 0.9066 -> 0.9059 (0.0025) | 3.0229 -> 3.0240 | -1.0 / 2.1 |
| 12 | 331.555 -> 331.560 | 0.9208 -> 0.9185 (0.0010) | 2.9185 -> 2.9201 | -1.2 / 1.4 |
| 16 | 247.539 -> 247.554 | 0.9117 -> 0.9078 (0.0011) | 2.7781 -> 2.7793 | -1.7 / 2.9 |

The ring's period moves 0.002 to 0.006 %, and the samples about the neutral point sit within 3 mrad rms
of the old curve. The slope at ratio 16 moves 0.0039 (3.6 standard errors of the fit, 0.4 %): the
edges are those of the old run, so the new ring's pulses land up to 0.09 rad from the old ones' and the
local fit's samples are not the same; the figure's row asks for 0.5 to 1.2. The ff ratio 8 and 16
scatter decks ran at 1e-16 with no step failure (at ff the reference buffer's edge had stopped the
loop deck at 1e-16 with an ideal source before the pulse generator changed, loop-bench-charge-tolerance).

A 5 ps largest step at 1e-17 bought nothing: the truncation error sets the step, points fell 2 to 8 %,
and the ring's period moved 0.03 to 0.08 % (r16 slope 0.9117 -> 0.9153).

**The sign-off run at tt.** `signoff sim signoff/kokinj.toml blocks --corner tt` on 81a25db (21 minutes,
beside other helpers' runs): 62.0 CPU-minutes, the pulse bench's measurement included, against 68.9
for the blocks bench and 6.9 for the pulse bench in the run of e409229 (a busier machine: the tuning's
sweeps, unchanged, took 10 to 18 % less CPU here). Every pulse figure is the pulse bench's of that run
to the last digit, and so is every figure of the ring's tuning, the detector, the ring's noise and the
reference path. The figures that move all come from the injection curves:

| figure (tt) | e409229 | 81a25db |
|---|---|---|
| inj_slope_neutral_r8 (se) | 0.90660 (0.0025) | 0.90607 (0.0023) |
| inj_slope_neutral_r12 (se) | 0.92084 (0.0010) | 0.91803 (0.0009) |
| inj_slope_neutral_r16 (se) | 0.91171 (0.0011) | 0.91197 (0.0011) |
| neutral target at 25 C, ps | 110.54 | 110.56 |
| null_trim_m40c / 25c / 125c | 74 / 59 / 46 | 75 / 60 / 47 |
| null_at_trim_m40c / 25c / 125c, ps | 103.05 / 110.28 / 118.27 | 103.55 / 110.83 / 118.88 |
| null_span_ps | 15.217 | 15.325 |
| null_ps_per_pct_ring_drift | 1.0013 | 1.0085 |
| detector_timing_error_ps | 1.2554 | 1.2559 |
| recentre_trigger_fit | 0.01443 | 0.01433 |
| track_bw_mhz (estimate) | 0.3001 (0.3644) | 0.3558 (0.3634) |
| lock_range_predicted_pct | 0.988 | 1.039 |
| jitter_rms_ps / jitter_ref_rms_ps | 0.3005 / 0.3093 | 0.2999 / 0.3096 |
| hop_settle_cycles | 60 | 60 |

- The trims move one code because the neutral target moved 0.02 ps across a code's rounding edge; the
  nulls at those trims move by one trim step (0.5 ps).
- track_bw_mhz and lock_range_predicted_pct move 19 % and 5 %. The model reads the curve as straight
  lines between the samples, and these two figures follow where the samples fall, not the error of
  beta at a sample. On the e409229 block data with the RTL's table of that run (the new run's table is
  the same entry for entry), the model's tracking fit over seeds 7 to 11 gives 0.286 to 0.312 MHz;
  with the injection section of the new run alone in it, 0.351 to 0.363. Samples from the baseline
  decks re-run at 1e-16 (the same edges) give 0.352 and 0.362 (seeds 7, 8) and a lock range of
  1.039 %; the same decks at 1e-17 with a 5 ps largest step give 0.228 and 0.225 MHz and 0.901 %.
  Both perturbations leave the samples about the neutral point within 3 mrad of the old curve, so a
  swing of about +-20 % in track_bw_mhz and +-9 % in lock_range_predicted_pct is the scatter of these
  figures under sample placement; the track_bandwidth row's limit is 1 MHz, and lockrange's own
  predicted_pct is the row's figure.

**The sign-off run at ss** (81a25db, 14 minutes): 50.6 CPU-minutes against 55.0 + 7.0 for the two
benches of e409229; the injection curves' seven decks (ss needs the gap pass at ratio 16 in both runs)
883 s against 1068, the tuning's sweeps, unchanged, 8 to 13 % less than in that run. Every pulse figure
is the pulse bench's to the last digit; the moves:

| figure (ss) | e409229 | 81a25db |
|---|---|---|
| inj_slope_neutral_r8 (se) | 0.89851 (0.0027) | 0.89861 (0.0026) |
| inj_slope_neutral_r12 (se) | 0.92617 (0.0021) | 0.92496 (0.0022) |
| inj_slope_neutral_r16 (se) | 0.91230 (0.0023) | 0.91298 (0.0027) |
| detector_timing_error_ps | 2.5174 | 2.5170 |
| detector_timing_count_centring_ps | 0.53522 | 0.53482 |
| recentre_trigger_fit | 0.001282 | 0.001284 |
| track_bw_mhz (estimate) | 0.1760 (0.2980) | 0.1605 (0.2997) |
| lock_range_predicted_pct | 0.861 | 0.854 |

The trims and nulls over temperature do not move at ss.

**The sign-off run at ff** (81a25db, 13 minutes): 53.5 CPU-minutes against 64.3 + 6.3; the injection
curves' six decks 876 s against 1399, the tuning's sweeps, unchanged, 5 to 15 % less than in that run.
Every pulse figure is the pulse bench's to the last digit; the moves:

| figure (ff) | e409229 | 81a25db |
|---|---|---|
| inj_slope_neutral_r8 (se) | 0.93132 (0.0019) | 0.93102 (0.0019) |
| inj_slope_neutral_r12 (se) | 0.93797 (0.0020) | 0.93604 (0.0022) |
| inj_slope_neutral_r16 (se) | 0.91509 (0.0018) | 0.91571 (0.0016) |
| detector_timing_error_ps | 1.1121 | 1.1117 |
| detector_timing_count_centring_ps | 0.53359 | 0.53323 |
| recentre_trigger_fit | 0.01661 | 0.01661 |
| track_bw_mhz (estimate) | 0.4221 (0.5055) | 0.3875 (0.4858) |
| lock_range_predicted_pct | 0.690 | 0.697 |

| corner | e409229, blocks + pulse | 81a25db, blocks |
|---|---|---|
| tt | 68.9 + 6.9 | 62.0 |
| ss | 55.0 + 7.0 | 50.6 |
| ff | 64.3 + 6.3 | 53.5 |

**Not met.** The 43 CPU-minute target: at tt the bench stays near 62 (about 66 at the e409229 run's
load). Left for later, not run here: the neutral pass without the scatter pass's 12 free cycles (about
12 % of each neutral pass), an ISF kick every 6.6 periods in place of 8.6 (about 23 % of the tt-only
ISF decks, reading three crossings after the settle), and the pulse decks with the truncation error
setting the step over a larger largest step (their 4 ns cycles are mostly idle at a fixed 3 ps).
