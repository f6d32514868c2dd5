# Detector: one tap and a six-bit trim reach the null at ratios 13 to 16 only

**Symptom.** With the main latch on p1/n1 the model on tt block data settled no hop into ratios 8 to
12 (the null 78 ps before the injection's neutral point at ratio 8 with the trim at its end), and the
loop bench's settling run at ratio 8 walked its fine code 6 to 14 codes over its last 96 cycles at
tt, ss and ff (design review D7, D13).

**Cause.** The detector samples the crossing that comes a fixed smp-to-pulse lead before the pulse.
At the neutral point p0 crosses about 23 ps after the pulse centre and the eight ring nodes cross T/8
apart, so the p1 crossing needs a lead of 3T/8 - 23 ps: 71 ps at ratio 16 but 164 ps at ratio 8. The
six-bit trim reached about 40 to 96 ps at tt and spanned only 32 ps at ff.

**Fix.** Two changes that together put a null inside the trim's range at every ratio and corner:
- a second bbpd, the same cell, on the even pairs (main p0/n0, quadrature p2/n2) in place of the
  dummy detector gates. Each detector XORs two quadrature latches, so it has a stable null at its main
  pair's crossing and, inverted, at its quadrature pair's; the logic keeps a two-bit tap per ratio that
  picks one of four crossings T/8 apart (tap t needs a lead of (t + 1) T/8 - 23 ps) and inverts the
  decision for taps 0 and 1. Every ring node now carries one detector input, with no dummy.
- an eight-bit smp trim, its span at least 75 ps at ff (more than T/8 at ratio 8, 62.5 ps), so that
  some tap's null lies inside the range at every ratio. The trim search starts from the reset tap
  (ratios 8 to 12 tap 1, 13 to 16 tap 2) and steps the tap when it ends at a range's end.
