# detector sign bench: the bench sampled p3/n3 after the whole deck moved to p1/n1

**Symptom.** The sign bench at tt read late for the ring free-running 0.3 % fast (early_r 0 of 2,
early_f 0 of 3): its neutral probe put the null 23.3 ps after smp at trim 0, 27 codes beyond the
trim's end, so both sign runs sampled before the crossing.

**Cause.** The bench's deck still had the detector's main latch on p3/n3 and its quadrature on
(n1, p1), while the whole deck (blocks/kokinj.spice) has the main latch on p1/n1 and the
quadrature on p3/n3. The bench measured a tap the product no longer samples.

**Fix.** The deck instances the detector as the whole deck does (`smp sel p1 n1 p3 n3`), and the
bench reads p1 - n1. The sampled crossing is now the one nearest 3/8 of a ring period before the
pulse centre (the run's median smp-to-centre delay after smp): the ring locks to the pulse, so the
trim does not move that crossing against it, and the crossings on either side lie 125 ps apart at
4 GHz. At tt the main tap then crosses 13.7 ps before smp at trim 16, the trim reaches the null
(trim 40) and the signs are right on both edges (notes/failures/detector-null-beyond-trim.md).

**Results on p1/n1.** Ratio 16, injection on at both edges, trim and skew from two neutral probes
(ring at exactly 16 f_ref, falling pulse off), then the ring free-running 0.30 % fast and 0.30 %
slow, six reference cycles, the last three judged. Margin: smp against the detector's null
(ideal 4 GHz taps) in the sign run, positive after it.

| corner | width code | trim wanted, used | skew | fast: early_r, early_f | slow: early_r, early_f | margin fast r/f, slow r/f, ps | minutes |
|---|---|---|---|---|---|---|---|
| tt | 3 (59.5 ps) | 40.4, 40 | 129 | 2 of 2, 3 of 3 | 0 of 2, 0 of 3 | +5.8/+6.6, -7.3/-6.5 | 20.4 |
| ss | 1 (61.0 ps) | 23.9, 24 | 132 | 2 of 2, 3 of 3 | 0 of 2, 0 of 3 | +3.3/+5.5, -9.0/-7.0 | 19.0 |
| ff | 6 (58.3 ps) | 65.1, 63 | 124 | 2 of 2, 3 of 3 | 0 of 2, 0 of 3 | +7.3/+7.9, -7.0/-6.6 | 22.4 |
| ss, code 3 | 3 (about 92 ps) | -3.6, 0 | 132 | 2 of 2, 3 of 3 | 0 of 2, 0 of 3 | -0.9/+1.3, -15.2/-13.8 | 15.2 |

- The width code is the loop bench's choice at the corner (nearest tt's 59.5 ps); the tt run was
  given code 3, tt's own.
- At ff the neutral trim lies 2.1 codes past the trim's end (1.05 ps left at code 63); the signs
  still hold with about 7 ps of margin.
- At ss with code 3 the wide pulse puts its centre late and the null 4.5 ps past trim 0: the fast
  ring's rising-edge decisions read early with smp 0.9 ps before the ideal-tap null, which is no
  margin. The loop bench's narrower code brings the null to trim 24.
- The tt and ss code-3 runs came before the bench printed its margins; those two rows take the
  margins from the printed smp-to-crossing figures and the nulls of the same run.

Figures: `python3 benches/detector_sign.py --corner tt --folder build/dev/detsign/sign_tt --workers 1
--bank 18`, `--corner ss --folder build/dev/detsign/sign_ss_w --bank 2`, `--corner ff --folder
build/dev/detsign/sign_ff --bank 42`, and `--corner ss --width 3 --folder build/dev/detsign/sign_ss
--bank 2` (run before the width option, at its then fixed code 3). One ngspice process each;
the bank hint only starts the search, which still runs fine 0 and 1023 at that bank.
