# ring-supply-pushing: the ring has no supply rejection, and no bench measured how much

**Symptom.** The bias header was written up as a current source, but at ss and 125 C it has 54 mV
across it and sits in triode: vring follows vdd and the ring moves about 0.14 % a mV, so a droop of
about 8 mV faster than tracking leaves the locking range above (the design review, R36). No bench
printed the supply pushing, and the datasheet gave no supply step or slew.

**Fix.** The range bench's pushing mode (`python3 benches/range_bench.py pushing`) runs the range
deck, the whole deck free-running with injection off and the reference held low, at the codes for
ratio 16 and ratio 8 (4.0 and 2.0 GHz) found in that loading at the corner. In one transient a
code, every supply and the logic's levels start 10 mV below the corner's and step to 10 mV above
it (20 ps edge); each side is counted over 2 ns (1 ns since the cut in pushing-bench-cost). A droop of the shared supply moves them all, so
the figure moves them all. The header stays as it is; the regulated ring supply comes later.

**The windows.** From the prototype runs (build/dev/push, ss, bank 2 fine 433 and bank 31 fine 300,
5 ps largest step), the cycle-by-cycle frequency after a cold start is within 0.01 % of its settled
value 2 ns in, and after the 20 mV step within 0.01 % 1.2 ns later: vring's 5 pF through the header
settles with a time constant near 0.25 ns, and vring moves 20.0 mV for the 20 mV step. Longer
windows (lead 3 ns, settle 2.5 ns, build/dev/var-settle-CORNER) move the figures by -0.35 % at
most:

| figure | ss, bench | ss, lead 3, settle 2.5 ns | ss, 1.5 ps step | ff, bench | ff, lead 3, settle 2.5 ns | ff, 1.5 ps step |
|---|---|---|---|---|---|---|
| pushing_4g0_pct_per_mv | 0.14451 | 0.14406 | 0.14470 | 0.12509 | 0.12465 | 0.12425 |
| pushing_2g0_pct_per_mv | 0.14298 | 0.14260 | 0.14300 | 0.11517 | 0.11524 | 0.11515 |
| CPU seconds (decks) | 186 | 205 | 332 | 356 | 356 | 401 |

**The step.** The bench takes the range bench's rule, 1/50 of the period at the target and at most
3 ps (the whole deck's start-up stops at larger steps: at 10 ps the ff run at bank 118 stopped with
"timestep too small"). At 1.5 ps the figures move by +0.13 % at ss and -0.7 % at ff (table above),
about 0.06 mV of the supply steps below.

**The code search, and two failures met on the way.** A parabola through probes at (0, 0),
(64, 512) and (127, 1023) on the load bank + fine / 460 placed 4 GHz at ss at (2, 219), which ran
4.054 GHz, and the next rounds at (3, 51) and (3, 225) ran 4.020 and 3.975 GHz: near the top at ss
one bank step is 1.94 % and the fine range 6.4 %, so the fine word weighs about 310 LSBs a bank
code there, not 460, and the load mixing both is no smooth axis. A search that interpolated the
pushing runs' own frequencies on it ran out of rounds (build/dev/pushing-ss2). The bench now probes
at fine 0 only, (0, 0), (64, 0) and (127, 0), so that the bank code is the abscissa, takes the bank
below where the fine-0 frequency reaches N f_ref (neighbouring fine ranges overlap, so that bank's
range holds it), measures that bank's two fine ends in one run and interpolates the fine word in
period. A missed bank adds its fine-0 point and tries again. The pushing run's mean frequency must
lie within 0.5 % of N f_ref, inside the locking range there. At tt the 4 GHz code took three bank
pairs (21, 25, 24), elsewhere one or two.

**Which supply.** At ss (build/dev/ringonly-ss, build/dev/ringlogic-ss), at the bench's codes:

| supplies stepped | 4 GHz, % a mV | 2 GHz, % a mV |
|---|---|---|
| all, and the logic's levels (the bench) | 0.1445 | 0.1430 |
| vdd_ring and the logic's levels | 0.1458 | 0.1438 |
| vdd_ring alone, the logic's levels held | 0.1556 | 0.3012 |

The other blocks' supplies move the ring by about 1 %. The logic's levels matter: with the code
lines held while vring moves, an on bank switch's gate drive changes against its node, and at
2 GHz, with most of the bank on, the pushing doubles.

**Result.** `signoff sim` with the pushing bench added to the configuration (build/dev/pushing.toml,
which includes signoff/kokinj.toml), on 427b2ba, one corner at a time:

| figure | tt | ss | ff |
|---|---|---|---|
| pushing_4g0_pct_per_mv | 0.1481 | 0.1445 | 0.1251 |
| pushing_4g0_mhz_per_mv | 5.922 | 5.780 | 5.001 |
| code, GHz at it | 24/350, 3.9987 | 2/427, 3.9997 | 50/785, 3.9979 |
| pushing_2g0_pct_per_mv | 0.1375 | 0.1430 | 0.1152 |
| pushing_2g0_mhz_per_mv | 2.749 | 2.860 | 2.302 |
| code, GHz at it | 72/422, 1.9992 | 40/31, 1.9999 | 121/497, 1.9990 |
| vring's move a mV of vdd, 4 GHz | 1.058 | 0.998 | 1.101 |
| CPU minutes (user and system) | 6.48 (load 8 to 9) | 3.11 (machine near idle) | 5.95 (load 8) |

vring follows vdd at every corner, and at tt and ff the header's gate reference makes it move a
little more than vdd.

**Later.** The bench's probes, bank runs and counted windows were cut to less than half its
cost, the figures the same (notes: pushing-bench-cost).
