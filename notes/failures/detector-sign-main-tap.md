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
