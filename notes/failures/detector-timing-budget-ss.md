# detector-timing-budget-ss: the detector's timing error at ss is 4.15 ps against 2.6

**Symptom.** At ss (development run build/dev/parts-ss on commit dc1bea1: the blocks bench's block
measurements, ratio 16's injection curve at width code 0 in place of the bench's three ratios at code 3)
blocks.detector_timing_error_ps sums to 4.15 ps against the 2.6 ps budget (detector_timing_budget):

| part | ps |
|---|---|
| systematic (polarity skew -0.24, mean offset of 16 seeds +0.54) | 0.78 |
| three sigma of the offset (sigma 0.21) | 0.62 |
| half the largest trim step within 32 codes of trims 147 to 198 | 0.29 |
| count-centring residue (the architecture's figure, not measured) | 1.00 |
| null drift between re-centrings: 2.93 ps per % of ring drift x 0.5 % | 1.46 |

**Cause.** At the trim in use (147, on ratio 16's neutral point at 125 C) the null moves -18.1 ps to
25 C and -35.1 ps to -40 C, while the ring at its codes moves +6.2 % and +12.0 % (the smallest over the
codes near 2 to 4 GHz): the pulse centre after smp follows the pulse chain's gates and ramps, the
detector's aperture barely moves (9.06, 9.42, 9.44 ps). The other four parts alone sum to 2.69 ps, so
no re-centring trigger fits: at 0.005 the drift allowed is 1.46 ps, at 0.001 still 0.29 ps.

**Fix.** Not made: the null's drift must shrink (an smp-to-pulse path that tracks less with
temperature), the systematic offset and the count-centring residue must come down, or the budget
changes. The logic's trigger of 0.005 is too large at ss.

**Fix made afterwards.** The count-centring residue is now computed, not taken as the
architecture's 1 ps: one count in the 4096-cycle band window over half a reference period, at the
curve's slope (0.54 ps at ss). The logic's re-centring trigger is now 0.1 %. With the whole deck's
injection curve the trim in use moved (4 at ss), and the null's drift per unit of ring drift with
it (1.06 ps per 1 %). The CI run of 4cda1b9 gives 2.46 ps at ss against 2.6.
