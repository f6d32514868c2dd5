# Lockrange bench at ss stops: the ring no longer reaches 4 GHz

**Symptom.** `python3 benches/lockrange_bench.py --corner ss --workers 3` on commit ebb6957 stopped in
its placement, before any lock test: "4e+09 Hz is above the ring's fastest code (3.63e+09 Hz), or the
load does not slow it (1.926e+09 Hz at (32, 512))" (build/dev/lr/ss-1, the sign deck's free run at
bank 0, fine 0). The pulse width code at ss was 0 (52.9 ps).

**Cause.** The junction areas on every FinFET (6de472b) load the ring's nodes: at ss, 0.665 V and
125 C, its fastest code runs 3.63 GHz in the sign deck's loading, under the 4.0 GHz that ratio 16
needs. The lockrange bench measures at ratio 16, so it has no codes to place.

**Fix.** None in the lockrange bench: the ring, bank and bias are being redesigned for the top of the
range on a branch of their own. The bench stops with the message above and a non-zero exit, so the
rows lock_range_below and lock_range_above fail at ss until the ring reaches 4 GHz there. The same
bench on that branch's ring (commit 2595816, bias and bank for the top of the range) ran 4.244 GHz at
bank 0, fine 0 in the same deck at ss, and its lock tests ran there.
