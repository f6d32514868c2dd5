# bbpd-vernier-step: the detector's vernier decks ran at a step their nulls do not need

**Symptom.** The blocks bench's detector part (the nulls at both crossing polarities, the 16 mismatch
seeds in four decks, the aperture at -40 and 125 C) cost about 770 s of one core at tt (signoff sim on
681f975), the four seed decks 113 to 118 s each. Every vernier deck ran at a 0.5 ps largest step.

**Cause.** The step that the deck's `.tran 0.5p` set, for a sweep whose clock and tap corners are
breakpoints and whose nulls are read on a 0.04 ps (fine sweep) and 0.1 ps (seed copies) grid.

**Fix.** benches/bbpd_offset.sp takes its largest step as a parameter (`tmax`, 0.5 ps unless given),
and the blocks bench gives 2 ps (`BBPD_TMAX`). The rising null and one seed deck (seeds 1, 5, 9, 13)
at tt, around the same nominal null (build/dev/bbpd-1p-tt, bbpd-2p-tt, bbpd-4p-tt against the
baseline's model_bbpd):

| largest step | rising null, ps | seeds 1, 5, 9, 13, ps | CPU s, coarse + fine | CPU s, seed deck |
|---|---|---|---|---|
| 0.5 ps | -7.62 | -7.57 -7.57 -7.57 -7.67 | 21.6 + 28.9 | 116.7 |
| 1 ps | -7.66 | -7.57 -7.57 -7.57 -7.67 | 13.1 + 16.6 | 72.1 |
| 2 ps | -7.66 | -7.57 -7.57 -7.57 -7.67 | 7.5 + 10.2 | 41.2 |
| 4 ps | -7.70 | -7.67 -7.67 -7.67 -7.67 | 4.8 + 6.5 | 27.0 |

At 4 ps the seeds' nulls collapse onto one value; at 1 and 2 ps every null holds but the rising one, one
step of the fine sweep off. The blocks bench before (build/runs/base-CORNER) and after
(build/runs/after1-CORNER):

| corner | aperture, ps | polarity skew, ps | seeds' mean offset, ps | sigma, ps | bbpd_timing_error_ps |
|---|---|---|---|---|---|
| tt before | 7.62 | 0.00 | -0.050 | 0.121 | 0.413 |
| tt after | 7.66 | 0.00 | -0.038 | 0.120 | 0.399 |
| ss before | 9.06 | -0.24 | 0.538 | 0.206 | 1.396 |
| ss after | 9.06 | -0.28 | 0.575 | 0.181 | 1.397 |

The rising and falling nulls move by one fine step (0.04 ps). The seeds' vernier starts 3 ps before
the rising null, so its grid moves with it and each seed's null rounds to the neighbouring 0.1 ps step
(at ss ten seeds 0.04 ps earlier, six 0.06 ps later): sigma at ss moves by 0.025 ps, within the 0.03 ps
rms of rounding that the vernier adds to each null and the +-18 % of sixteen seeds. The aperture at
-40 and 125 C moves by 0.04 ps or less. The detector's timing-error sum moves by -0.014 ps at tt.
