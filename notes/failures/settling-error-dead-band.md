# settling-error-dead-band: the settling runs with the detector's error inserted never moved

**Symptom.** In the first loop bench with the timing error inserted (ss, `build/dev/loop-ss-1`), the
two settling runs with 2.6 ps added to the detector's null and taken from it were warm-started at
the fine code the error predicts (703 and 665 against 685 nominal). Neither fine code moved in 300
cycles; the nominal run's stayed at 685 for 600.

**Cause.** Tracking's dead band (design review D14): in each run the rising decision read one way
and the falling one the other in every cycle (early_r 0, early_f 1 with the error added; 1 and 0
nominal), so the two votes cancel and the drift word holds; the skew loop dithers a code between
windows. Any fine code that puts the rising and the falling pulse on either side of the null holds.
A run started at the predicted code therefore shows that the code holds, not that tracking reaches
it: its settled offset was our prediction.

**Fix.** The error runs start from the nominal run's warm start and tracking walks the ring to the
new null (about 19 codes at ss, 1.9 ppm a cycle): 1000 cycles, the fine code's span over the last 96
judged as in the settled rows. The bench prints the offset that the injection curve predicts at the
shifted null beside the settled one (point_plus_predicted_offset_pct, point_minus_...).

With the fix at ss (`signoff sim signoff/kokinj.toml loop --corner ss --out build/dev/loop-ss-2`, commit
f3de867) the fine code walked from 685 to 701 with 2.6 ps added and to 666 with it taken away, each
within about 600 cycles, and held (span 0 over the last 96): free-running offsets of -0.106 % and
+0.119 % in the behavioural ring, against -0.119 % and +0.128 % that the curve predicts at the moved
null. On the whole deck through its own free runs: fine 716 (-0.108 %) and 681 (+0.117 %).
