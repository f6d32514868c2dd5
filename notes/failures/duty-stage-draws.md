# duty-stage-draws: the duty bench gave all four ring stages one mismatch draw

**Symptom.** In a seed's copy of the ring one mismatch copy of dcell served Xs0 to Xs3, so every
stage carried the same eight offsets (the design review, R44). The stage-to-stage delay spread,
which moves the ring's crossings and the detectors' taps off T/8, was never drawn, and the four
stages' offsets moved the ring's frequency together.

**Fix.** Each stage instantiates its own copy (dcell_sSEEDxs0 to xs3), each device its own
delvtrand at 15 mV / sqrt(nfin) from a fixed seed. Stage 0 keeps the draw that the shared copy had
(seed "SEED/dcell"), stages 1 to 3 draw from "SEED/dcell/xsK". The bank and fine units, the other
cells and the dummy gates keep their draws. Same devices, same decks otherwise.

**Result.** `signoff sim signoff/kokinj.toml duty --corner CORNER --out build/runs/duty-CORNER` on
a2d6504, one corner at a time. Before: the bench on d87c77d (notes: duty-bench-step, and at ff
again on this machine, build/runs/duty-ff-base). Every seed locked from a held restart.

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| duty_low_pct (min 47) | 48.63 | 48.67 | 48.32 | 48.37 | 48.82 | 48.88 |
| duty_high_pct (max 53) | 51.61 | 51.60 | 51.49 | 51.48 | 51.50 | 51.47 |
| mean, sigma (%) | 50.119, 0.497 | 50.139, 0.488 | 49.905, 0.527 | 49.922, 0.518 | 50.159, 0.446 | 50.176, 0.431 |
| least, greatest seed (%) | | 49.25, 51.23 | | 48.93, 50.98 | 49.37, 51.24 | 49.35, 51.05 |
| seeds' free runs against the nominal chain (%) | | -0.68 to +0.89 | | -0.34 to +0.62 | -1.03 to +1.29 | -0.86 to +0.96 |
| worst phase span, rad | 0.023 | 0.023 | 0.022 | 0.022 | 0.016 | 0.016 |

The figures move by 0.06 % at most, inside the CI run's scatter against the runs before
(48.65 / 51.63, 48.33 / 51.49, 48.86 / 51.51). The seeds' free runs spread less: with four
independent stages their offsets partly cancel in the ring's period, where one shared draw added
them. The duty's sigma falls by 0.01 to 0.015 %.

**Cost.** The decks hold the same devices, and a seed's locked run costs the same: ff seed 1's
locked deck run three times each way, alternately, while the load rose from 2 to 9 (build/dev/ab-ff,
the new deck and the same deck with Xs1 to Xs3 on stage 0's copy) took 15.8, 16.8, 20.2 s against
17.3, 15.7, 17.3 s. The bench's CPU (user and system, /usr/bin/time) follows the machine's load:

| run | load | CPU minutes | its nominal set-up, core-minutes |
|---|---|---|---|
| tt, after | 3 to 8 | 12.53 | 1.68 |
| ss, after | 4 to 8 | 12.32 | 1.73 |
| ff, after | 8 to 13 | 16.96 | 3.00 |
| ff, after, again | 2 to 9 | 17.66 | 3.26 |
| ff, before (d87c77d) | 7 to 9 | 14.38 | 2.55 |
| ff, before (duty-bench-step, 6355e4f) | 4 to 12 | 12.1 | 2.1 |

The set-up runs only the nominal chain, which this change does not touch; at ff it cost 28 % more
in our run than in the base's, and the whole bench 23 % more. The ff corner is over the 13
CPU-minutes that the CI budget gives a duty corner in both runs on this machine today, before the
change too.
