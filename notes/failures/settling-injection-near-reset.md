# settling-injection-near-reset: the first tt fit found no stable neutral point

**Symptom.** `python3 benches/loop_settling.py --corner tt --hop` stopped after its injection fit
at ratio 16 (width code 3, 59.7 ps, codes 19/373): "no stable neutral point (slope 4.24)". The
settling deck had taken beta(theta) as a five-harmonic Fourier fit and its neutral point from
ring_tuning's injection figures, which pick the steepest rising zero of that fit.

**Cause.** At this width the pulse nearly resets the ring's phase. The same curve taken again in
a development run (build/dev/settling/inj-tt/curve.json) reads beta = theta + 0.6 rad from
theta = 0 to 0.71 rad, then folds past pi/2 to -1.52 rad at 1.02 rad, and rises through zero
at 2.45 rad with a slope of 0.87. A Fourier series through a fold rings: its steepest rising
zero sat on the ringing (4.24), not on the lock point. One sample, at 1.55 rad, reads +0.15 rad
between -1.38 and -0.41; it is kept as measured.

**Fix.** beta is folded into (-pi/2, pi/2] (a shorting injector acts alike on both crossings)
and the deck interpolates the samples linearly over the half turn (ngspice's pwl() in a B
source). The neutral point is the rising zero of that curve whose slope lies between 0 and 2
(the pulses pull the ring in there); of several, the one with the slope nearest 1. On the curve
above: 2.453 rad, slope 0.87; a development settling run at tt on it
(`--fit build/dev/settling/dev_fit_tt.json`, work folder build/dev/settling/dev-tt) locked at
cycle 88 after EN.
