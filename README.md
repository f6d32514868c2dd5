# kokinj

kokinj is an injection-locked ring clock multiplier, clocking IP for the tiles of a many-core
accelerator. From a shared 250 MHz reference it gives each tile 2.0 to 4.0 GHz at integer
ratios N = 8 to 16, and is meant to hop between ratios within a few reference cycles with no
relock. It is a pre-layout design on the ASAP7 predictive FinFET models, at 0.7 V +-5 % and
-40 to 125 C.

A narrow pulse cut from each reference edge, rising and falling, drives an nMOS that shorts the
outputs of stage 0 of a four-stage pseudo-differential ring, so injection sets the output's phase
twice every reference cycle. A slow digital loop (below 1 MHz) keeps the ring's free-running
frequency centred in its locking range with a switched-capacitor bank and a fine load, and a
second slow loop keeps the falling-edge pulse half a reference period after the rising one by a
skew delay. The detector samples the ring just before each pulse.

```
 ref_in ─► refbuf ─► pulsegen ──pulse (both edges)──► inj (nMOS across stage-0 outputs)
                        │  ▲ w[2:0], trim[7:0], skew[7:0], dual, en
                        smp, rise (before each pulse)        ▼
                        ▼                 ┌────────── ring: 4 × dcell, bank[6:0], fine[9:0]
           bbpd odd (p1, p3) ◄────────────┤            supply from bias (light starving)
           bbpd even (p0, p2) ◄───────────┤
                        │ early_odd_r/f    ├──► outbuf (oe) ──► clk_out (20 fF load)
                        │ early_even_r/f   └──► div ÷N (TSPC) ──► div_clk ≈ 250 MHz
                        ▼                                                   │
     logic: regs, seq, band, track, skew, lock @ rclk; window counter @ div_clk ◄──┘
               └──► bank, fine, N, trim, skew (output register on rclk), en, dual, w, oe
```

Two detectors sample the ring's eight nodes, one input each: the logic keeps a tap per ratio
that picks one of four crossings, T/8 apart, so that the eight-bit smp trim reaches the null at
every ratio from 8 to 16 (design review D7).

## Results

The loop injects at both reference edges and samples the ring before each pulse. All figures
are from the schematic: transistors with junction areas and estimated wire loads, none from an
extracted layout. Every figure below is from one run, C: `.ci/run` on a clean clone of commit
b28f625 (empty HOME, 8 cores, 58 minutes, SIGNOFF FAIL on settled_r8 at ff, now listed), each
bench at its corners in build/signoff/kokinj/spec/; the supply pushing is from the same run.
Rows judged at one corner (the specification's) show the other corners' figures as the bench
prints them. [doc/datasheet.md](doc/datasheet.md) is the datasheet, with code tables, hop timing
and margins.

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| tuning_low: lowest ring frequency, GHz | <= 2.0 | 1.211 | 0.759 | 1.901 |
| tuning_high: highest ring frequency, GHz | >= 4.0 | 6.285 | 4.261 | 9.137 |
| tuning_high_cold: highest, ss devices and supply at -40 C, GHz | >= 4.0 | | 4.805 | |
| tuning_low_hot: lowest, ff devices and supply at 125 C, GHz | <= 2.0 | | | 1.546 |
| band_overlap: least overlap of adjacent bank codes, % | >= 0.5 | 1.15 | 2.11 | 0.61 |
| locked_4g0, first_lock_typical: error at ratio 16, last 32 cycles, ppm | <= 100 | 0.005 | 0.001 | 0.428 |
| lock_flag_4g0 / lock_flag_2g0 | 1 | 1 / 1 | 1 / 1 | 1 / 1 |
| locked_2g0: error at ratio 8 after the hop, last 32 cycles, ppm | <= 100 | 0.020 | 0.016 | 0.203 |
| settled_r16 / settled_r8: fine code's span, last 96 cycles | <= 2 | 0 / 0 | 0 / 0 | 1 / 3 (listed) |
| pulse width code at ratio 16 (the logic's rule) | | 1 | 0 (over, listed) | 3 |
| detector_sign, cycles_count, detector_trim_reach | 1 | 1 | 1 | 1 |
| power at 4 GHz, every analog block, mW | <= 12 (tt) | 1.44 | 0.94 | 2.21 |
| spur: worst of k f_ref, k = 1 to 4, 2.6 ps inserted either way, dBc (k, sign) | <= -32 (ss) | | -34.97 (2, -; at the 3 ps step, listed: spur_time_step) | |
| spur with no error inserted, dBc | | -41.3 | -38.6 | -41.7 |
| spur_stretch | <= -35 (stretch) | | -34.97 (missed, listed) | |
| sign test's spurs at f_ref / 2 f_ref, ring 0.3 % off, dBc | | -52.1 / -29.9 | -42.2 / -28.9 | -54.9 / -30.6 |
| model_match: model/'s phase step against the whole deck, % of the step | <= 20 | 0.21 | 0.23 | 0.27 |
| lock_range_below / above at ratio 16, % (bracket) | >= 0.8 (ss) | | 2.620 (0.071) / 1.137 (0.083) | |
| lock_range_predicted (stretch), % | | | 1.064 | |
| jitter, 10 kHz to 125 MHz at 4 GHz, reference excluded, ps rms | <= 3.0 (tt) | 0.300 | | |
| jitter_reference (stretch), ps rms | | 0.310 | | |
| reference path's share of the jitter (refbuf, both ramps), ps rms | | 0.112 | | |
| track_bandwidth: worst over T/2 in a skew code, shift 0, MHz (estimate) | <= 1.0 | 0.356 (0.363) | 0.160 (0.300) | 0.388 (0.486) |
| hop_settle: worst hop over every pair and the ring's drift to -40 and 125 C, cycles | <= 12 | 60 (listed) | 60 (listed) | 60 (listed) |
| inj_slope_neutral at ratio 16 (whole-deck curve) | 0.5 to 1.2 | 0.912 | 0.913 | 0.916 |
| detector_timing_budget: the detector's timing error, its parts summed, ps | <= 2.6 | 1.26 | 2.52 | 1.11 |
| duty_low / duty_high, mean -/+ 3 sigma over 32 seeds, % | >= 47 / <= 53 | 48.67 / 51.61 | 48.37 / 51.47 | 48.88 / 51.47 |
| pulse_pair_match: 3 sigma of the two edges' pulse-centre difference, ps | <= 2 | 0.59 | 0.23 | 0.73 |
| skew_range_below / above, ps | >= 60 | 88.1 / 83.3 | 140.9 / 132.8 | 56.3 / 53.7 (listed) |
| skew_step: largest step, ps | <= 1 | 0.85 | 1.14 (listed) | 0.66 |
| trim_step: largest step, ps | <= 1.5 | 0.57 | 0.92 | 0.39 |
| rise_setup: rise settled before smp, ps | >= 10 | 44.1 | 62.3 | 32.3 |
| supply_pushing_4g0 / 2g0 (stretch), % a mV | | 0.1479 / 0.1375 | 0.1446 / 0.1435 | 0.1243 / 0.1152 |
| logic_bench: failed cases of 40 | 0 | 1 (a listed miss: drift_load_14pct_then_hop) | | |

The pulse generator's rows now take the blocks bench's figures: the blocks bench runs the pulse
measurement once, with its 16 mismatch seeds and skew dither pairs, for the model and the rows.

The hop row misses after large drifts only: of the 72 pairs at each drift, 64 and 16 miss at tt
(-10.45 % and +8.88 %), 24 and 72 at ss (+7.26 %, +14.53 %), 56 and 32 at ff (-18.78 %, -9.39 %);
the cause and seven conversions tried are in signoff/pending and the failure notes.

The spur row is judged at the loop's operating point: the detector's whole 2.6 ps timing-error
budget is inserted into the settling run's null, once each way, tracking settles, and the ring's
settled free-running offset (about 0.11 % either way) is carried onto the whole transistor deck
through its own free runs, with the reference at 49 % through 50 ohm. spur_dbc is the worst of
k f_ref, k = 1 to 4, over both signs; with a pulse at each edge it sits at 2 f_ref. The sign
test's 0.3 % cycles print their spurs under their own names. model_match is model/'s own
phase-step response on block data that the loop bench measures itself (its injection curve on
the whole deck, the pulse generator driving and both detectors clocked) against the whole deck.
The lockrange bench places three tests a side about the injection curve's prediction, then only
what is still open; each side's bracket is under 0.1 %.

The detector's null moves with temperature at a fixed trim (12.7 ps from 125 to -40 C at ss,
about 1.0 ps per 1 % of the ring's own drift at tt and ss). The logic re-centres by count and trim
search with oe low once the drift word has moved 0.1 % since the entry's trim search: the ring
is counted against N f_ref over the band window with injection off, the difference stored as
drift, then the trim searched with injection on and tracking held (about 5650 reference cycles,
22.6 us with oe low at W = 128; about 145 re-centrings over the ring's 14.5 % swing at ss;
doc/registers.md, Re-centring). The blocks bench sums the detector's timing error at every
corner (systematic, 3 sigma of the offset, half a trim step, one count's residue, the null's drift
between re-centrings) against the 2.6 ps budget (row detector_timing_budget).

The logic chooses the pulse width per table entry during band search, from the ring's own count
at bank 0, fine 0: the widest code whose pulse stays within 0.22 of that ratio's output period
over -40 to 125 C (doc/registers.md, Pulse width). The benches apply the same rule to their own
count at the corner and print the code; at ratio 16 it picks codes 1, 0 and 3 at tt, ss and ff.
At ss (125 C) code 0 is past the rule's limit at ratios 15 and 16 (count 4373 against 4745), listed as
width_rule_ss.

The logic has no divider inside a clock: each entry's reciprocals of its fine gain and bank
steps fill one restoring step a clock after a write, and a drift conversion is multiplies
(doc/registers.md, Tracking). The drift word covers +-25 % (the ring moves 14.5 % at ss from 125
to -40 C). `make logic-map` maps it with yosys to ASAP7's slow library and times it with OpenSTA,
without placement: the worst `rclk` path is 3171 ps against 4000, with 40,856 cells and 3,279
flip-flops (development run on commit 4af302a; doc/registers.md, Timing at the slow library). It
gates nothing; the flow rows stay open.

A transistor loop run to lock takes over two hours a corner here, so the loop bench is the
specification's two runs in its place (benches/loop_bench.py), and each figure names its run:

- the settling run: ring, injection, detector and divider as equations fitted to their own
  benches at the corner (the detector's sign deck, the whole deck's injection curve at 16 and the
  injection deck at 8, the pulse chain), the
  detector's null where the transistors put it, the logic's RTL through d_cosim; warm start at
  ratio 16 from a 1 rad phase error, 600 reference cycles after EN, then a hop to 8 and 150 more
  (frequency errors over the last 32 cycles of each, lock flags, the rows settled_r16 and
  settled_r8);
- at ss, the spur row's corner, two more settling runs at ratio 16 with the detector's null
  moved by +2.6 ps and -2.6 ps, whose settled codes give the spur's operating points (each judged
  on the cycles whose phase has settled);
- the whole transistor deck without the logic, started in lock: the ring 0.3 % fast for five
  judged cycles, then 0.3 % slow for five (the specification's ten: count, the detector's sign
  at both edges, power; their spurs printed as the sign test's); the ring at each error's
  operating point (the spur row); the ring at the nominal point, then a 20 ps reference step
  against model/'s phase step (model_match).

The transistor loop with the logic from reset is `make loop-transistor CORNER=tt`. Its last run
(commit 6de472b, junction areas in, before the bias that holds in the cold; 48 reference cycles,
122 minutes of one core) locked at ratio 16 within 0.0003 ppm over cycles 18 to 48, with every
detector decision over those cycles early; its lock flag cannot rise within the run (TRACK plus
8 plus W cycles), so the settling run carries the lock flags. With a tap per ratio and the
eight-bit trim (design review D7) ratio 8 settles at every corner. Everything not met is in
`signoff/pending`, with its reason.

## Set-up and use

On a fresh machine, from the project's root:

    make loop     # the main job: the loop bench (settling run and transistor cycles) at tt
    make test     # the project's own tests

Both build what they need: a Python venv with the packages in `requirements.txt`
(build/venv), the leaf cells' netlists from their xschem schematics, and the logic compiled
for ngspice's d_cosim. `make loop` runs the loop bench at the typical corner through `signoff
sim` and prints its figures (lock flags, frequency errors, power, spur, codes, the step's
response). `make plots` then redraws the lock transient from its settling run.

The sign-off is `signoff` (installed on the machine, in /opt/signoff), a tool that the project
needs. `signoff run signoff/kokinj.toml` judges every locked row of the specification at every
corner. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means
that everything that failed is on the list of open items, `signoff/pending`. CI (`.ci/run`)
installs what it uses, runs `make test` beside the whole sign-off and prints `signoff/pending`.

`make test` takes one thread for about 12 minutes. The last CI run (commit 9fa3273, a clean
clone with an empty HOME, 8 cores) took 101 minutes, SIGNOFF OPEN, every failing row in
`signoff/pending`.

Two runs outside the sign-off feed the datasheet: `make margins` runs the whole sign-off again
with every wire load doubled (0.3 fF local, 2.0 fF on nets that leave a cell; the configuration's
`wire_scale` variable, `-D wire_scale=2`) into build/margins, about as long as the CI run, and has
not been run yet; `make hop-transistor CORNER=tt` moves every code of the whole transistor deck
from ratio 16's entry to ratio 8's at one rclk edge and prints the cycles to 0.1 % and 5 ps
(doc/model.md, Hop sweep).

### CI budget (design review R35, R41, R50)

`.ci/run` on a clean clone of b28f625 (empty HOME, 8 cores) took 58 minutes and 419 CPU minutes:
416.6 user and 2.5 system over every process it started, by the kernel's accounting (bash's
`times`), the venv's install included. The budget for `make test` and the sign-off together is
400 CPU minutes and 60 minutes, so the run is 19 CPU minutes over it and inside its time (listed
as ci_budget). The sign-off ended SIGNOFF FAIL on settled_r8 at ff (3 codes against 2), now
listed. The CI run of 9fa3273 took 712 CPU minutes and 101 minutes.

ngspice's CPU by bench and corner (each run's deck_cpu.csv; `benches/cpu_by_bench.py`), against
the architecture's allotments (kokinj architecture, CI):

| bench | corner | decks | ngspice core-min | bench wall min | allotment, core-min |
|---|---|---|---|---|---|
| blocks, with the pulse measurement | tt / ss / ff | 66 / 60 / 59 | 68.6 / 53.9 / 60.9 | 49.1 / 44.7 / 46.3 | 150 (blocks), and the pulse's share of 50 |
| loop | tt / ss / ff | 32 / 34 / 30 | 40.6 / 45.9 / 47.9 | 52.4 / 51.8 / 58.2 | 110 |
| lockrange | ss | 27 | 26.9 | 33.2 | 45 |
| duty | tt / ss / ff | 72 / 72 / 74 | 11.7 / 11.5 / 13.0 | 21.2 / 17.7 / 12.3 | 45 |
| range | ss -40 C / ff 125 C | 2 / 2 | 3.2 / 3.7 | 6.1 / 6.7 | in the 50 |
| pushing | tt / ss / ff | 5 / 6 / 5 | 2.6 / 2.5 / 3.4 | 3.3 / 2.9 / 2.5 | in the 50 |
| all ngspice | | 546 | 396.2 | | |
| make test | | one process | 9.4 (557 s user, 9 s system) | 15.3 | in the 50 |
| the rest (logic bench, the RTL's searches, the model, builds) | | | about 13 | | in the 50 |

The loop bench is 24 core-minutes over its allotment and the blocks bench with the pulse
measurement 33 over the blocks' (the pulse bench's 21 of the CI run of 9fa3273 now run in it);
lockrange and duty are under theirs. Under CI's contention the decks cost 10 to 25 % more than
the same benches in `signoff sim` beside two other runs (blocks at tt 62.0, loop at tt 32.6 to
36.0). The cuts, each shown by a run to give the same figure or its move explained
(notes: blocks-cost-injection-chgtol, loop-bench-sign-off-cost, lockrange-bench-ci-cost,
duty-bench-ci-cost, pushing-bench-cost, loop-bench-spur-settled-cycles, width-probe-trtol,
bbpd-vernier-step, reference-path-kicks, settling-run-step-collapse-ff):

- the spur's error points (their settling runs and whole-deck points) at ss alone, the row's
  corner; the injection curves on the tuning's coarse-sweep codes, with the divider as its clock
  input stage, at a charge tolerance of 1e-16 C; the width probe at trtol 7; the detector's
  vernier and null decks at 2 ps; the ring's ends at 80 steps a cycle;
- one whole-deck curve at ratio 16 serves the settling run's fit and model_match;
- the pulse bench folded into the blocks bench, which ran the same trim and skew sweeps;
- lockrange placed from the curve's prediction (three tests a side first), on the divider's
  input stage at 5 ps; duty on the divider's and the detectors' input devices; pushing on a
  code search of half-period probes;
- the settling run's step at most 10 ps between the pulse windows (at 50 ps the ff run stalled
  after the hop, which failed the loop bench at ff in the sign-off run of e409229).

Still to cut, each of which moved a code or a figure when tried: the loop bench's sign test
(about 7 core-minutes a corner), its nominal point, curve, three neutral probes, ratio 8's
settling fit and code searches; the blocks bench's ring sweeps, ISF run and pulse decks at a
fixed 3 ps step through idle cycles.

## Where things are

| folder | holds |
|---|---|
| cells/ | leaf cells, xschem schematics (transistors) |
| blocks/ | the ring block and the whole deck, hand-written SPICE |
| benches/ | ngspice decks and the bench commands (blocks, range, pulse; the loop bench's two runs; lockrange; the crossing runs), block measurements for the model |
| rtl/ | the logic, SystemVerilog (registers, sequencer, band, trim and skew searches, tracking with its reciprocals, skew loop, lock); rtl/map/ the development map to the slow library |
| model/ | the loop model, Python: one step per reference cycle, the logic's twin, hop, bandwidth, jitter |
| tests/ | the project's tests (logic bench, model, netlist and bench-tool checks) |
| signoff/ | sign-off configuration, locked limits, open items |
| doc/ | design review table, registers, model notes, conventions, block runs at the crossings of the ranges, lock transient and phase noise by source plots (each from its committed script) |
| notes/failures/ | design failures: symptom, cause, fix |
