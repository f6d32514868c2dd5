# div: a mixed cycle when N changed (hop 9 to 14 gave one period of 8)

**Symptom.** At ss and 4 GHz, switching N between 9 and 14 gave one period of 8 right after some
changes (9 of 60 changes in the first hop bench): the new n0 with the old n1 and n2.

**Cause.** The program latches were open for the whole first phase of cell 2's cycle (a2 high).
In a chain of 2/3 cells the modulus is reclocked down the chain, so the last read of a cycle,
cell 0's swallow decision, comes about one cell-0 period after cell 2 has entered that phase. A
change captured early in the window reached p0 before cell 0 read it. The behavioural check had
used fixed flop delays, for which the order happened to be safe; with the transistors' delays at
ss it was not. The first hop bench also hid it partly: its equal half-periods put every change
at one of two phases of the division cycle.

**Fix.** The latches are open only while a2 and not a1 and not c: the second half of that phase,
after cell 0's last read and before the next cycle's first. Cell 3 now gates the chain (c,
clocked by a2 rising, reads m16 at the start of the phase, before the window), so m16 too is read
outside it. The behavioural check now draws every flop's and gate's delay at random (flops 0.1
to 0.45 of an input period) and passes every pair of N = 8..16 at 23 phases for six draws; the
hop bench spreads its changes over the division cycle with a golden-ratio sequence.

**Second symptom, same bench.** With the narrower window, one change in 96 at ss (15 to 16, the
bits arriving about 45 ps before out rose) still gave a period of 11. The latches were pass gates
onto dynamic nodes: the window closed while the bits were half-way, and p0, pn1, p2 and m16n
held 0.29 to 0.41 V for the whole next cycle, read differently by different cells.

**Fix.** Each bit is now a latch with gain: the pass gate writes s, an inverter gives its
complement, and a weak 40 nm inverter feeds it back, so a bit caught in transition regenerates
to 0 or 1 within tens of ps, long before the first read. The same case now gives 15, 15, 16: the
change is taken one boundary later, cleanly. The latches also hold their level against the
coupling kicks (up to 0.25 V) that the dynamic nodes took. Cost: 12 FinFETs.
