# Model: no hop to ratios 8 to 12 settles, because the detector's null lies beyond the trim

Symptom: on the tt development block data and the table that the RTL's search wrote on it, every one of
the 360 hops was judged unsettled after the 59 cycles the run judges (hop_settle_cycles 59, the run's
length). A long run at ratio 9 on the same table drifted the ring 1.9 % over 10,000 cycles and then
slipped cycles.

Cause: the trim search stops at code 63 at ratios 8 to 12. The main latch on p1/n1 crosses one stage
(T_out / 8) after p0, so its null is that stage plus a fixed smp-to-pulse lead. The neutral point of the
injection stays about 21 to 28 ps before p0's crossing at every ratio, so the smp-to-pulse lead it needs is
3 T_out / 8 less that time, 71 ps at ratio 16 and 166 ps at ratio 8, against the 40 to 88 ps the
trim reaches. After a hop, injection holds the ring at the neutral point within 3 cycles, while the
settled phase (the null) lies elsewhere:

| ratio | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 |
|---|---|---|---|---|---|---|---|---|---|
| trim stored | 63 | 63 | 63 | 63 | 63 | 62 | 51 | 43 | 34 |
| null less neutral point, ps | -78.4 | -54.4 | -35.8 | -21.2 | -9.4 | 0.2 | 0.3 | 0.9 | -0.5 |
| detune that holds the ring at the null, % | -1.66 | -1.71 | -1.32 | -0.80 | -0.36 | 0.01 | 0.01 | 0.04 | -0.02 |

Tracking can only reach such a null by running the ring off N f_ref by the detune in the table. It
takes thousands of cycles at 2^-20 a decision, and at ratio 8 the null lies where beta falls, so
the loop cannot settle there at all.

Fix: in the model, a hop that still misses at the run's end now counts as the run's length, and the hop
figures list how far each ratio's null sits from the neutral point and where it cannot be reached
(hop_null_offset_worst_ps, hop_null_unreachable, hop_nulls). Hops to 13 to 16 settle within 4 cycles.
With the null shifted by 100 ps at ratio 8 and 30 ps at ratio 12 (a what-if case on the same data), every
hop settles within 6 cycles. The circuit is still open. The pulse generator's trim must reach an
smp-to-pulse lead of about 166 ps at ratio 8, or the detector must sample a tap whose lead changes less
with the ratio.

Closed in the circuit by a tap per ratio and an eight-bit trim (notes/failures/detector-tap-per-ratio.md):
on the example block data, with each ratio's tap and trim from the model's search, every one of the 360
hops settles within 5 cycles and every null sits within a trim step of the neutral point.
