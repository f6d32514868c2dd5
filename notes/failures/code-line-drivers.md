# code-line-drivers: the logic's code lines on kit buffers, what the driver bench met

**Design.** benches/drivers.py measures every code line's load in the whole deck (driver_load.sp:
each line stepped from an ideal source with the ring running and injection off, its charge over
50 ps), runs the product's kit buffer (RVT, the logic's library) on that load and on twice it
(driver_cell.sp), and fits a source ramp and an output resistance per direction that give both
10-90 edges. Benches feed each line from that ramp through one resistor whose value is the
pull-up's while the line is high or rising and the pull-down's while low or falling.

**Symptom 1: bank6 meets its edge limit on no kit buffer.** The carry rule (the ring runs off by
the bit's weight for ln 2 / ln 9 of the line's 10-90 edge, within 5 ps) gives bank6 12.8 ps. The
kit's largest buffer, BUFx24, takes 23.1 ps rising at ss and 15.6 at tt on its 30 to 31 fF, and
11.2 at ff. bank5 needs BUFx12 (23.4 ps at ss against 25.5).

*Cause.* A carry into bank6 takes 64 bank steps, about 124 % of frequency at 1.94 % a step, so
every picosecond the lines disagree costs about 1.2 ps of phase. Driver speed alone cannot hold it.

*What follows.* The largest bank carry on the whole deck (design review R37) decides. Matching the
bank lines' delays, rather than making each fast, is the lever: their 50 % delays on the product's
cells at ss run from 21.6 ps (bank0, BUFx2) to 33.6 ps (bank4, BUFx3), bank6 29.7 ps rising.

**Symptom 2: the RC model and the kit cell differ on the real gates.** A 511 to 512 carry at ss in
the whole deck (bias on, oe and dual high, ndiv 16, fine0 to fine8 falling as fine9 rises at
1 ns; 3 ns, 2 ps steps), once with the lines fed by stimulus() and once with the kit cells
themselves on every line:

| line | figure | kit cells on the lines | stimulus() | on the line's load alone |
|---|---|---|---|---|
| fine9 (BUFx5), rising | 10-90 edge, ps | 460 | 497 | 420 |
| fine9 | 50 % after the register's edge, ps | 151.5 | 172.1 | 209 |
| fine8 (BUFx3), falling | 10-90 edge, ps | 230 | 205 | 256 |
| fine8 | 50 % after the register's edge, ps | 180.6 | 165.3 | 144 |

*Cause.* The gates are not a linear capacitor: a fine switch's gate takes most of its charge above
its threshold, where the channel forms. A resistor puts the line's 50 % point later into that load
than the kit cell does rising, and earlier falling. The model is fitted on the line's charge as one
capacitor, so its edges are right on that capacitor and 8 to 11 % off on the gates, and the two
lines' relative timing at the carry is 36 ps off (fine9 up 29 ps before fine8 down with the cells,
7 ps after with the model).

*What follows.* Benches whose figure rests on a carry's timing (the carry runs) should put the kit
cells themselves on the carry's lines: four devices a line, 20.3 s of CPU against 15.6 s for this
3 ns run with every line on its cell. stimulus() serves the lines whose timing only has to settle.

**Symptom 3: the design review's buffer figures are not reproduced.** The review gives BUFx2 at ss
and 125 C 550 ps rising and 271 ps falling into 172 fF. Here BUFx2 from the kit's RVT netlist into
172 fF at ss takes 1189 and 856 ps (LVT 983 and 710, SLVT 856 and 630), and 1045 and 752 ps on
fine9's measured 151 fF. The review's resistances (4.6 and 2.3 kohm, 0.87 and 0.73 kohm) are its
edges over C ln 2; an RC with a 10-90 edge t has R = t / (C ln 9), 3.2 times less. Its carry figures
(5.9 and 1.1 ps) therefore came from edges about three times slower than its own buffer figures.

**Runs behind the settings** (each against the same run's own reference, build/dev and /tmp runs
on the commit of this note's first version):

- Charge window. 50 ps against 100 ps at ss: fine9 151.9 against 151.3 fF, bank6 30.0 against
  27.2, skew6 3.14 against 2.68. A bank or skew unit's node behind its switch settles over about
  100 ps and gives charge back; the driver's edge on those lines is 10 to 45 ps, so the early charge
  is its load. A 200 ps window took a divider node's switching into ndiv1 (2.3 fF against 1.2).
- Slots. Lines stepped together (at most one of each group sharing a node, bank with fine) against
  each line alone, at ss and ff: every line within 1.2 %, except skew7 (5.81 against 5.58 fF at ss),
  skew6 and skew5 (2.7 and 1.4 %), and ndiv0 at ff (2.64 against 1.52 fF, a divider node switching
  inside its window). The load run took 13 to 26 s of CPU in slots, 35 to 70 s line by line.
- Load run step. 2 ps against 1 ps at tt, ss and ff: every load within 0.9 %.
- Cell run step. 2 ps against 0.25 ps: every edge and delay within 2.7 % at ss and tt, and within
  5.6 % at ff (ndiv3's 4.7 ps fall, 0.26 ps); the sized lines (fine9, fine8, bank4 to bank6) within
  0.4 %. 12 s of CPU against 90 to 100 s.
