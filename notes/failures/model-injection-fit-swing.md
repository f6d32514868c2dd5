# Model: the injection curve's Fourier fit swung between sparse samples

Symptom: at ratio 16 on the tt development data the fitted beta dipped to 0.02 rad at theta = -0.26,
between samples at -0.99 (beta -0.26) and 0.00 (beta 0.61). At ratio 12 it fell to -0.80 where no
sample lies below -0.49. Hops to 16 wandered 17 to 23 ps from the null for 60 cycles. The RTL's trim
search on that model stored trim 18 at ratio 16, and its skew search stored 174 instead of 191.

Cause: a least-squares series of five harmonics (11 coefficients) through 24 samples that leave a gap of
nearly 1 rad around the lock point, exactly where the slope matters.

Fix: beta is now a pi-periodic straight line between the samples (repeated phases averaged). A
gap still sets the slope at the lock point to that of its chord, so `Injection.largest_gap` reports it
(0.34 rad at ratio 8, 0.99 rad at 12 and 16 on that data). The injection bench should place samples
around the neutral point.
