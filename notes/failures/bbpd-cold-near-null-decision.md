# bbpd-cold-near-null-decision: the null sweep stalls with slow devices in the cold

**Symptom.** At slow devices, 0.665 V and -40 C, capacitors +10 %, with the taps at the ring's
own swing there (0 to 0.504 V, vring at bank 0, fine 0), the detector's fine vernier sweep
(`benches/bbpd_offset.sp`, 4 GHz taps, clk high 100 ps, an event every 250 ps) stopped the
crossing run: "bbpd fine sweep missed the null (pol 0)". The coarse sweep had found the flip
between -11.2 and -10.8 ps (clk 50 % before the crossing), but in the fine sweep from -11.60 ps,
which started with early at 1, no late decision reached the output over 60 events. Run: commit
8f027ed, `python3 benches/crossings.py --corner ss --temp -40 --cap-scale 1.1`.

**Cause.** Near the null the tap latch stalls. At a rising crossing a late decision discharges
o1p through the inn device, whose gate is falling, and at this point o1p stopped at 0.30 to
0.31 V with o1n at 0.45 to 0.6 V through the whole 100 ps clk pulse. The join's NAND (dec1) trips
only when o1p is lower, so clk fell and reset the latch before the join completed the decision.
The 100 ps pulse is the deck's own choice; the product holds smp high for about 2 ns.

The same deck at product timing (clk high 1 ns, an event every 2 ns, `build/cross/dbg`, same
header and netlist):

| case | result |
|---|---|
| 0.05 ps steps from -11.60 ps, early starting at 0 | null at -11.525 ps |
| 0.5 ps steps from -16 ps, early forced to 1 at the start | every late decision written, null between -12.0 and -11.5 ps |
| late decision 0.025 to 0.075 ps before the null | dec1 rises 126 to 130 ps after clk, o1p reaches 0 about 200 ps after clk |
| early decision 0.025 ps past the null | early crosses vdd/2 244 ps after clk |
| write window (win falls, gr rises) | 190 ps and 201 ps after clk |

So the product still decides there, but a decision within a few hundredths of a picosecond of
the null now ends at the window's close instead of inside it, and one that ends later is lost
(the output keeps the previous decision). That dead band is far under the 2.6 ps timing budget,
and the sizing note of Cd ("longer than a decision near the null") no longer holds at this
point.

**Fix.** None in the cell yet. The crossing bench takes the null found at product timing
(`--null-ps -11.525`) for its steering decks at this point (commit 902476e: 36 decisions, none held
wrong, the slowest 142 ps after clk at 1 ps from the null), and the vernier failure stays in
doc/crossings.md as a listed miss. A larger Cd (9 fF in place of 7 fF would give about 245 ps at
this point, against sel's 0.5 ns hold) is the likely mend; it moves every corner's window and
needs the steering and null benches rerun at every corner and crossing before it goes in.
