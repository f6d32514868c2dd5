# blocks-model-run-time: the blocks bench with the model took 99 minutes at tt

**Symptom.** `python3 benches/kokinj_bench.py blocks --corner tt --model` took 99 minutes in a
development run (build/dev/lead/blocks-model-tt), past the bench's 80-minute time-out, while the loop
bench (about 85 minutes) shares the same cores in CI.

**Cause.** The parts ran one after another, and the detector's part was mostly runs the model does not
read. From the run's file times:

| part | minutes | ran |
|---|---|---|
| ring tuning | 25.2 | first, two decks at a time |
| pulse timing (width, trim, skew, enable) | 7.2 | after the tuning, one deck at a time |
| ring noise (code scan, ISF at two kick sizes, .noise) | 14.8 | after the tuning |
| detector nulls at 4 GHz | 3.4 | after the tuning |
| detector nulls at 2 GHz (aperture_2g_ps) | 6.7 | after them |
| detector mismatch, 32 copies in one deck | 24.9 | after them |
| detector steering and decision delays | 17.7 | after them |
| injection curve, ratios 8 and 12 side by side, then 16 | 14.2 | after the detector |
| the RTL's search (cocotb band_search_table) | 5.9 | after the injection curve |
| model figures | 1.5 | last |

**Fix.**
- Pulse timing, ring noise and the detector start with the tuning, and the injection curve starts as
  soon as the tuning's table and the pulse width are there, all three ratios side by side.
- One limit of three ngspice runs covers every part; a free slot goes to the tuning and the injection
  curve first (the longest chain), then the noise and the pulse, then the detector's short decks.
- The detector part makes only what the model and bbpd_timing_error_ps read: the 4 GHz nulls at both
  crossing polarities and the 32 mismatch copies, now in four decks of eight (each copy has its own
  output on the same ideal taps, so the nulls are those of the one deck; all 32 seeds kept). The
  2 GHz aperture and the steering runs are not made here: the model takes no figure of them.
- A part that fails stops the others from starting runs and makes the bench fail; so do a refused
  block data file and a failed RTL search (these only printed a note before).

**Result.** `python3 benches/kokinj_bench.py blocks --corner tt --folder build/dev/modelbench/blocks-tt`
took 75.8 minutes (exit 0) beside other benches' runs, the machine's load at about 10 on 8 cores, so
a deck went 1.0 to 2.3 times as slow as in the 99-minute run (ring_ends 7.1 against 3.1 minutes,
an ISF deck 14.5 against 9.3). 143 minutes of one core in all, the neutral passes of the injection
curve included. The parts, from the bench's own lines and the run's file times:

| part | done after, min | note |
|---|---|---|
| pulse timing | 15.4 | width, trim and skew side by side when slots were free |
| ring tuning | 28.2 | fine sweeps and fine weights 12 minutes, three at once |
| ring noise | 44.5 | its two ISF decks (15 minutes each) took slots just before the injection curve could |
| injection curve, three ratios | 63.6 | four decks a ratio, the last its neutral pass |
| detector | 71.1 | its four seed decks (about 8 minutes each) came last, one alone at the end |
| the RTL's search | 74.7 | 3.6 minutes |
| model figures | 75.8 | 1.1 minutes |

The detector's sigma over the 32 seeds, split in four decks, is the one of the single deck to the last
digit (0.1576 ps in both runs).

Where more margin lies, not yet run:
- three seed decks instead of four, so that no deck runs alone at the end;
- the neutral pass reusing the first free run of its ratio (the same deck and codes start the same
  way), about 1.5 minutes a ratio;
- the ISF decks held back while the tuning's last sweeps run, since they meet the injection curve's
  start.
