# duty-bench-step: the duty bench over its CI allotment, and what each of its runs needs

**Symptom.** The duty bench took 23.0, 26.0 and 28.6 core-minutes at tt, ss and ff in signoff sim
(notes: duty-bench-ci-cost), against 45 for its three corners in the CI budget (the architecture,
CI budget). We aimed at 13 a corner with the 32 seeds, every device's draw and the three corners kept.

**Where the time went.** `signoff sim ... duty --corner tt` on 681f975, machine load 2 to 8
(build/runs/before-tt), took 1246 s of CPU (user and system), 20.8 minutes. The decks' own
accounting:

| deck | runs | simulated | CPU s a run |
|---|---|---|---|
| width codes, pulse chain | 1 | 8 reference cycles | 14.5 |
| probes, bank 0 and bank 32 | 2 | 5.9, 6.3 ns | 28.6, 26.3 |
| bank pair | 2 | 7.0 ns | 27.7, 28.2 |
| warm start, 3 reference cycles | 1 | 12.5 ns | 47.0 |
| nominal free run | 1 | 2.4 ns | 9.5 |
| a seed's free run | 32 | 2.4 ns | 9.7 |
| a seed's locked run | 32 | 5.8 ns | 23.5 |

The seeds take 17.7 of the 20.7 deck-minutes. Every run is the whole deck at its largest step
(3 ps) throughout, about 4 s of one core a simulated ns. Parsing and the operating point cost 0.3 s
a run, so the cost is the simulated time over the step, times the deck's size.

**Cause.** The runs simulated what the figure does not need. The divider counted at 4 GHz (127
devices) where only its load on p2 matters. The free runs, which only give a ratio of two chains,
ran at the locked runs' step. The searches and the free runs counted more cycles than they need.

**Fix, each shown by a run (tt unless named).**

- *The divider as a load.* The chain takes loop_run's divider_input_only, the divider's clock
  inverter on p2 with div_clk held low. The stage's two devices take the divider cell's first two
  draws, so a seed keeps the same draw on them, and the dummy gates keep their sequence.
  build/runs/div-tt (21ccdbd) against build/runs/before-tt: the nominal codes 23/743 from 23/744,
  every seed one fine code lower, every duty -0.001 to -0.005 %. 48.649 / 51.626 % became
  48.648 / 51.624 %, in 915 s of CPU (15.3 minutes), a seed 24.5 s from 33.2.
- *The locked runs' step.* With the detectors' clocks low, 4 and 5 ps ran through every reference
  edge at tt, ss and ff. Eight seeds, each re-centred at its step from div-tt's warm state, codes
  and free-run ratios (build/dev/chain-tt), duty in %.

  | seed | 1.5 ps | 3 ps | 4 ps | 5 ps |
  |---|---|---|---|---|
  | 1 | 50.286 | 50.273 | 50.260 | 50.222 |
  | 4 | 49.393 | 49.379 | 49.361 | 49.309 |
  | 9 | 50.248 | 50.239 | 50.218 | 50.160 |
  | 15 | 50.448 | 50.436 | 50.419 | 50.340 |
  | 22 | 50.270 | 50.257 | 50.240 | 50.164 |
  | 30 | 50.820 | 50.809 | 50.796 | 50.698 |
  | 10 | 49.624 | 49.610 | 49.595 | 49.636 |
  | 17 | 49.706 | 49.692 | 49.675 | 49.718 |
  | CPU s a locked run | 30.5 | 17.4 | 14.5 | 11.8 |

  Against 1.5 ps, 3 ps reads 0.009 to 0.014 % low and 4 ps 0.024 to 0.032 % low, alike for every
  seed. At 5 ps six seeds read 0.06 to 0.12 % low and two 0.012 % high. The spread moves, so 5 ps
  is past what the figure stands, and the bench takes 4 ps. At ff (build/dev/chain-ff, six seeds
  from the final ff run) 4 ps reads 0.031 to 0.058 % low against 1.5 ps and 0.009 to 0.035 % low
  against 3 ps, where 3 ps itself reads 0.010 to 0.023 % low. Both ff figures therefore move down by
  about 0.03 %, about 2 % of the low figure's margin. A step comparison must re-centre each seed.
  Held at the 3 ps codes the ring runs 0.16 % slower at 5 ps, and five seeds of six read up to
  0.08 % high against 3 ps.
- *The free runs' step.* A free run gives the seed's frequency against the nominal chain's at the
  same step, and the nominal chain runs once more at 4 ps for the codes. At 6 ps the reference's
  first edge stopped the nominal free run at ff with "timestep too small" on ref_in at 1.145 ns
  (build/runs/interim/free6-ff-stopped). The free runs now hold the reference low, as it is in the
  state (injection is off). With four counted cycles and the reference low, six seeds from each
  final run's state (build/dev/free-CORNER-steps) give these ratios against the 3 ps one, in fine
  codes.

  | step | tt | ss | ff | CPU s (tt, ss, ff) |
  |---|---|---|---|---|
  | 3 ps | | | | 4.7, 4.6, 5.2 |
  | 4 ps | | | -0.4 to 0.0 | ff 4.1 |
  | 5 ps | -0.7 to +0.5 | -0.8 to -0.2 | -0.7 to +0.7 | 3.3, 3.1, 3.5 |
  | 6 ps | -1.3 to +0.5 | -0.6 to -0.1 | -5.0 to -0.1 | 2.9, 2.8, 4.7 |

  The bench takes 5 ps.
- *The free runs' cycles.* Six counted cycles after one skipped became four, and the run ends 1.5
  cycles after the last one needed (from 2.5). Counted again over four cycles, the 3 ps waves of
  before-tt and the 4 ps waves of an ff run on 60ff302 (its folder not kept) move each seed's codes
  by up to 6.5 fine codes. At 0.0023 % of duty a code the figures move by 0.004 % or less (tt
  48.649 / 51.622 from 48.649 / 51.626, ff 48.838 / 51.501 from 48.836 / 51.499).
- *The judged cycle.* From an eighth of a reference cycle after the restart's first edge the duty
  is the same as from a quarter (build/dev/settle-tt, four seeds at 4 ps, within 0.001 %). At ss the
  phase then still spans up to 0.153 rad over the judged cycle (seeds 9, 32 and 14 give 0.153, 0.141
  and 0.114 rad, and 0.022, 0.010 and 0.005 from a quarter), near the lock check's 0.2 rad. The
  bench judges from a quarter, as before. From one whole cycle the duty differs by up to 0.012 %
  (seed 9 gives 50.226 from a quarter and 50.238 from a whole cycle), as at 3 ps (0.007 %).
- *The warm start.* Two reference cycles from cold in place of three. Eight seeds at tt
  (build/dev/warm-tt) give the same duty within 1e-4 %, four at ss (build/dev/warm-ss) within
  2e-4 % (and within 0.001 % from one cycle).
- *The code searches.* The bank-32 probe and the bank pairs count four cycles after one settled,
  from six after two. After a code step the period is within 0.03 % of its settled value from the
  first whole cycle (272.16 ps, then 272.06 ps settled, in an ff bank pair), and the seeds'
  re-centring corrects the nominal codes. The bank-0 probe keeps the logic's count, four cycles
  settled and eight counted. At 4 ps its count reads 6452, 4375 and 9369 at tt, ss and ff (6463,
  4378 and 9399 at 3 ps), the same width codes 1, 0 and 3.

**Result.** `signoff sim signoff/kokinj.toml duty --corner CORNER --out build/runs/after-CORNER` on
6355e4f, one corner at a time, two ngspice runs side by side, machine load 4 to 12. Every seed
locked from a held restart (no `uic`).

| figure | tt | ss | ff |
|---|---|---|---|
| duty_low_pct, CI run of 9fa3273 | 48.65 | 48.33 | 48.86 |
| duty_low_pct, now | 48.63 | 48.32 | 48.82 |
| duty_high_pct, CI run of 9fa3273 | 51.63 | 51.49 | 51.51 |
| duty_high_pct, now | 51.61 | 51.49 | 51.50 |
| mean, sigma (%) | 50.119, 0.497 | 49.905, 0.527 | 50.159, 0.446 |
| mean, sigma in the CI run (%) | 50.14, 0.496 | 49.91, 0.527 | 50.19, 0.441 |
| nominal codes (were) | 23/726 (23/744) | 2/433 (2/445) | 51/282 (51/303) |
| worst phase span, rad | 0.023 | 0.022 | 0.016 |
| CPU, minutes (user and system) | 10.7 | 10.2 | 12.1 |
| set-up, core-minutes | 1.5 | 1.5 | 2.1 |
| wall, minutes | 5.7 | 5.4 | 6.4 |

Before: 20.8 CPU-minutes at tt on this machine (build/runs/before-tt), 23.0, 26.0 and 28.6 in the
runs of duty-bench-ci-cost. The three corners now take 33.0, against 45. A seed is a free run of
1.6 ns at 5 ps (3.4, 3.2 and 3.8 s at tt, ss and ff) and a locked run of 5.8 ns at 4 ps (13.7, 13.1
and 14.8 s), 32 seeds on two threads. At tt every seed moved by -0.028 to +0.001 % (mean -0.019 %)
from before-tt, about -0.015 % of it the 4 ps step's.

**Left.** The detectors are still whole, 73 devices each and about a quarter of the chain. With
their clocks held low the ring sees their input pairs with the tail and the precharge, but their
select gates also load the pulse generator's rise output. No run has shown a stand-in yet.
