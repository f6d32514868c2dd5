# ring-injection-slope-unresolved: the injection curve's slope at the neutral point moved from run to run

**Symptom.** At tt, ratio 16, inj_slope_neutral_r16 read 0.83 to 2.52 between runs of the same
bench on the same codes (budget 0.5 to 1.2), though the samples themselves agreed within a few
hundredths of a radian.

**Cause.** The slope came from a five-harmonic pi-periodic Fourier fit over all 24 samples. The
curve is a sawtooth: a rising branch of slope about 0.85 through the neutral point and a fall of
about 2 rad within 0.3 rad near theta = 1.4. The fit rings at the fall, and the ringing at the
neutral point depends on where the samples happen to land; in the development run at tt the nearest
samples lay 0.3 rad below and 0.7 rad above the neutral point. Pulses aimed there were also placed
from the same fit, so they missed it again.

**Fix.**
- After the two passes, the neutral point is taken from the samples alone (the rising zero between
  neighbouring folded samples), and a third run puts ten pulses within +-0.4 rad of it, five on each
  crossing, placed on the samples joined by straight lines instead of the Fourier fit.
- The slope is that of a quadratic through every sample within +-0.45 rad of the neutral point, at
  its zero, with its standard error from the fit's residual (inj_slope_neutral_se_rN).
- Five runs at tt, ratio 16, on codes (19, 385) and 59.5 ps pulses:

  | run | samples in the window | local slope | Fourier fit's slope |
  |---|---|---|---|
  | `python3 benches/ring_tuning.py --corner tt --ratios 16 --codes 19,385 --width-ps 59.49 --count 12` (build/dev/modelbench/inj16-a) | 7 | 0.867 +- 0.007 | 1.33 |
  | the same with `--count 14` (build/dev/modelbench/inj16-b) | 15 | 0.853 +- 0.002 | 0.96 |
  | `python3 benches/kokinj_bench.py blocks --corner tt --folder build/dev/modelbench/blocks-tt` | 12 | 0.855 +- 0.003 | 0.94 |
  | the first command with `--count 10` (build/dev/modelbench/inj16-c) | 13 | 0.856 +- 0.002 | 1.09 |
  | the first command with `--count 14` (build/dev/modelbench/inj16-d) | 15 | 0.854 +- 0.002 | 0.96 |

  The spread is 0.853 to 0.867 (0.854 to 0.856 in the last three), within the budget, where the
  Fourier fit over the same samples spread from 0.94 to 1.33. The first two runs still placed the
  neutral pass from the Fourier fit, and in the first only 4 of its 10 pulses landed in the window;
  the last three placed it on the straight-line curve.
- Ratios 8 and 12 in the third run: 0.934 +- 0.002 (17 samples) and 0.883 +- 0.003 (10 samples).
- The model reads the whole curve with its own five-harmonic fit. With the neutral pass's samples in
  it, its slope at the third run's operating point (2.459 rad, 0.02 rad from the neutral point) came
  out 0.850, next to the local fit; away from the samples the fit can still ring.
