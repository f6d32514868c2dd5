# loop-bench-ss-pulse-width: the ss alignment out of the trim's reach

**Symptom.** In the sign-off run of commit b9dba22 the loop bench at ss stopped at its alignment:
the detector's tap crossed 51.9 ps after the rising-edge smp and -28.1 ps after the falling-edge
one; trim 0 and skew 63 left 14.1 and -0.5 ps, out of range. At tt the same deck reads -0.5 ps
and the preload sits mid-trim (trim 33).

**Cause.** The bench held the pulse width code at 3 at every corner. The pulse at code 3 is 92.7 ps
wide at ss, 59.7 ps at tt and 39.8 ps at ff (pulse chain, both edges, middle trim). A wider pulse
puts its centre later against smp and injects harder, and the locked ring follows it: at ss the
tap crossed 52 ps after smp, past the 38 ps that trim 0 takes back (1.21 ps a code).

**Fix.** The bench keeps the width about constant over corners: a short pulse deck at the corner
(the pulse bench's chain, one reference cycle a width code, 25 s of one core) measures the eight
widths, and the code nearest the tt width of code 3 (59.5 ps) is written as WIDTH in the warm start
and used by every calibration deck. The logic does not choose the width itself yet.

| corner | widths of codes 0..7, ps | code | width, ps |
|---|---|---|---|
| tt | 30.1 39.9 49.8 59.7 69.5 79.2 89.0 98.7 | 3 | 59.7 |
| ss | 45.6 61.0 76.8 92.7 108.4 124.4 140.2 155.9 | 1 | 61.0 |
| ff | 20.5 27.2 33.6 39.8 46.0 52.2 58.3 64.4 | 6 | 58.3 |

At ss with code 1 the alignment (bank 2, fine 287) reads the tap 17.9 ps after the rising-edge smp
and -62.2 ps after the falling-edge one, 1.21 ps a trim code and 1.01 ps a skew code; the preload
is trim 17 and skew 48, leaving -0.24 and 0.32 ps. The width alone is enough: the trim sits mid
reach. At tt code 3 is chosen, as before, so tt's decks are unchanged.

These ss figures come from calibration decks at ngspice's trtol of 7, before the decks without the
logic moved to the loop deck's trtol of 1 (notes/failures/loop-bench-ff-range-deck.md); at tt that
move shifts the fine code found from 373 to 397 (0.1 % of frequency) and keeps bank 19.

Figures: widths from `loop_run.measure_widths` at each corner (`build/dev/loopcorners/widths-*`);
the ss alignment from `python3 benches/kokinj_bench.py loop --corner ss --folder
build/dev/loopcorners/loop-ss` (top_align_r16, 26772 points).
