# detector: at ratio 16 the main tap's neutral crossing lies after the pulse starts (open)

**Symptom.** P1's sign bench at tt (benches/detector_sign.py, ratio 16, width code 3, falling pulse off,
ring at exactly 16 f_ref): smp comes 28 ps before the pulse at trim 16, but the main tap p3/n3 crosses
45 ps after smp, 17 ps after the pulse has started; stage 0 (p0/n0) crosses at 49 ps, in the middle of
the short. To sample at the detector's null (5.2 ps aperture) smp must come 40 ps later, about 12 ps
after the pulse starts: trim -30 at 0.86 ps a code. The trim's range ends at 0, where smp still samples
26 ps before the null; every rising decision there reads late.

**Cause.** The architecture (kokinj architecture, "Blocks and ports") puts the main latch on p3/n3, one
stage before the injected stage, expecting its
crossing to come before the pulse. At 4 GHz a stage is 31 ps, and the neutral point puts stage 0's
crossing near the middle of a 53 ps pulse, so p3 crosses after the pulse's start. The pulse generator's
interface keeps smp before the pulse at every trim code.

**Fix.** None in the detector cell. Either the main latch moves one stage earlier (p2/n2, with p0/n0 as
its quadrature, which sits at its plateau before the pulse), or smp may come after the pulse's start for
the p3 tap (the short reaches p3 only three stage delays later) with the trim's range extended past zero
smp-to-pulse delay. Both change fixed interfaces.

**Closed at tt.** The whole deck's main latch moved to p1/n1 (notes/failures/top-detector-tap.md),
and the sign bench's deck with it. p1 crosses two stages (62.5 ps at 4 GHz) before p3, which brings
the null inside the trim's range at tt: at ratio 16, width code 3, bank 18, the neutral probes read
smp 18.8 ps after the null at trim 16 and 5.8 ps before it at trim 48 (-0.77 ps a trim code), so the
bench sets trim 40 (wanted 40.4, 0.3 ps left) and skew 129. With injection on, the ring free-running
0.30 % fast reads early on every judged decision (early_r 2 of 2, early_f 3 of 3) and 0.30 % slow
reads late on every one (0 of 2, 0 of 3); smp sits 5.8 ps after the null in the fast run and 7.3 ps
before it in the slow one (rising edge). Figures: `python3 benches/detector_sign.py --corner tt --folder
build/dev/detsign/sign_tt --workers 1 --bank 18` (20.4 minutes of one core). ss and ff: notes/failures/
detector-sign-main-tap.md.
