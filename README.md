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
9fa3273 (empty HOME, 8 cores, 101 minutes, SIGNOFF OPEN), each bench at its corners in
build/signoff/kokinj/spec/. Rows judged at one corner (the specification's) show the other
corners' figures as the bench prints them.
[doc/datasheet.md](doc/datasheet.md) is the datasheet, with code tables, hop timing and margins.

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| tuning_low: lowest ring frequency, GHz | <= 2.0 | 1.211 | 0.759 | 1.901 |
| tuning_high: highest ring frequency, GHz | >= 4.0 | 6.285 | 4.262 | 9.138 |
| tuning_high_cold: highest, ss devices and supply at -40 C, GHz | >= 4.0 | | 4.805 | |
| tuning_low_hot: lowest, ff devices and supply at 125 C, GHz | <= 2.0 | | | 1.546 |
| band_overlap: least overlap of adjacent bank codes, % | >= 0.5 | 1.15 | 2.11 | 0.61 |
| locked_4g0, first_lock_typical: error at ratio 16, last 32 cycles, ppm | <= 100 | 0.004 | 0.001 | 0.475 |
| lock_flag_4g0 / lock_flag_2g0 | 1 | 1 / 1 | 1 / 1 | 1 / 1 |
| locked_2g0: error at ratio 8 after the hop, last 32 cycles, ppm | <= 100 | 0.105 | 0.031 | 0.012 |
| settled_r16 / settled_r8: fine code's span, last 96 cycles | <= 2 | 0 / 0 | 0 / 0 | 1 / 2 |
| pulse width code at ratio 16 (the logic's rule) | | 1 | 0 (over, listed) | 3 |
| detector_sign, cycles_count, detector_trim_reach | 1 | 1 | 1 | 1 |
| power at 4 GHz, every analog block, mW | <= 12 (tt) | 1.44 | 0.94 | 2.21 |
| spur: worst of k f_ref, k = 1 to 4, 2.6 ps inserted either way, dBc (k, sign) | <= -32 (ss) | -33.05 (2, +; the ring slips at that point, listed) | -34.97 (2, -) | -37.42 (2, -) |
| spur with no error inserted, dBc | | -41.0 | -38.6 | -41.7 |
| spur_stretch | <= -35 (stretch) | | -34.97 (missed, listed) | |
| sign test's spurs at f_ref / 2 f_ref, ring 0.3 % off, dBc | | -52.1 / -29.9 | -42.2 / -28.9 | -54.9 / -30.6 |
| model_match: model/'s phase step against the whole deck, % of the step | <= 20 | 0.53 | 0.32 | 0.45 |
| lock_range_below / above at ratio 16, % (bracket) | >= 0.8 (ss) | | 2.544 (0.080) / 1.115 (0.076) | |
| lock_range_predicted (stretch), % | | | 1.064 | |
| jitter, 10 kHz to 125 MHz at 4 GHz, reference excluded, ps rms | <= 3.0 (tt) | 0.50 | | |
| jitter_reference (stretch), ps rms | | 0.313 | | |
| reference path's share of the jitter (refbuf, both ramps), ps rms | | 0.42 | | |
| track_bandwidth: worst over T/2 in a skew code, shift 0, MHz (estimate) | <= 1.0 | 0.254 (0.351) | 0.170 (0.299) | 0.396 (0.470) |
| hop_settle: worst hop over every pair and the ring's drift to -40 and 125 C, cycles | <= 12 | 60 (listed) | 60 (listed) | 60 (listed) |
| hop_settle with no drift, cycles | | 8 | 8 | 7 |
| inj_slope_neutral at ratio 16 (whole-deck curve) | 0.5 to 1.2 | 0.912 | 0.908 | 0.983 |
| detector_timing_budget: the detector's timing error, its parts summed, ps | <= 2.6 | 1.27 | 2.46 | 1.04 |
| duty_low / duty_high, mean -/+ 3 sigma over 32 seeds, % | >= 47 / <= 53 | 48.65 / 51.63 | 48.33 / 51.49 | 48.86 / 51.51 |
| pulse_pair_match: 3 sigma of the two edges' pulse-centre difference, ps | <= 2 | 0.59 | 0.23 | 0.73 |
| skew_range_below / above, ps | >= 60 | 88.1 / 83.3 | 140.9 / 132.8 | 56.3 / 53.7 (listed) |
| skew_step: largest step, ps | <= 1 | 0.85 | 1.14 (listed) | 0.66 |
| trim_step: largest step, ps | <= 1.5 | 0.57 | 0.92 | 0.39 |
| rise_setup: rise settled before smp, ps | >= 10 | 44.1 | 62.3 | 32.3 |
| logic_bench: failed cases of 40 | 0 | 1 (a listed miss: drift_load_14pct_then_hop) | | |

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
The lockrange bench tested twelve offsets in two rounds; each side's bracket is under 0.1 %.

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
  benches at the corner (the detector's sign deck, the injection deck, the pulse chain), the
  detector's null where the transistors put it, the logic's RTL through d_cosim; warm start at
  ratio 16 from a 1 rad phase error, 600 reference cycles after EN, then a hop to 8 and 150 more
  (frequency errors over the last 32 cycles of each, lock flags, the rows settled_r16 and
  settled_r8);
- two more settling runs at ratio 16 with the detector's null moved by +2.6 ps and -2.6 ps,
  whose settled codes give the spur's operating points;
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

### CI budget (design review R35)

`.ci/run` on a clean clone of 9fa3273 (empty HOME, 8 cores) took 101 minutes: 712 CPU minutes of
user time and 6 of system, so the cores were busy 89 % of the wall time. The sign-off starts its
bench runs side by side, eight at a time; about 30 ngspice threads share the cores while the long
runs go. The duty bench's later corners queue behind the long runs, and its ff run ended alone,
seven minutes after the rest. Ten runs at a time (commit a279985) made it worse: the three duty
corners took 70 minutes each beside everything else, the blocks bench at tt and the loop bench at ff
ran into their 110-minute time-outs (SIGNOFF FAIL at 110 minutes, 848 CPU minutes; notes:
ci-ten-runs-at-a-time), so the sign-off keeps its default of eight. The run is CPU-bound: CI under 100 minutes needs cheaper
benches (the cuts below), and the flow of the logic still has to join it.

| bench | corner | decks | threads | core-min (signoff sim) | wall min in the sign-off of 9fa3273 |
|---|---|---|---|---|---|
| blocks (with the model) | tt | ring tuning (ends, 4 sweeps, fine weights), pulse chain, full ISF run and ring noise, detector (16 seeds) and its .noise, the ring at its codes and the null's parts at -40 and 125 C, the reference path's kicks and .noise, the whole deck's injection curves at 8, 12, 16; the RTL's search (cocotb) and the model (0.5 CPU min) | 5 | about 110 | 91.0 |
| blocks (with the model) | ss, ff | as tt with a short ISF run and no reference path; the model with jitter off (0.3 CPU min) | 5 | about 80, 91.8 (ff, 2026-12-23) | 83.4, 94.2 |
| range | ss -40 C, ff 125 C | the ring at its two end codes in the whole deck | 2 | 5.4 | 4.8, 5.1 |
| loop | tt, ss, ff | code searches, detector nulls, pulse fit, neutral probes, the whole deck's free runs and injection curve; the settling run (771 cycles, d_cosim) and two with the null moved +-2.6 ps (1000 cycles); whole-deck cycles: the sign test, the two error points, the nominal point with the step | 3 | 51.1 (tt, 2026-12-23), 56.7 (ss) | 83.7, 67.9, 93.7 |
| lockrange | ss | placement (codes, nulls, pulse fit, two probes, six free runs, the injection curve), then 12 lock tests | 6 | ~95 (tests 77) | 78.0 |
| pulse | tt, ss, ff | the pulse chain: trim and skew sweeps, 16 mismatch seeds | 2 | 7 (ss) | 9.0, 9.0, 6.6 |
| logic | | 40 cocotb cases, three processes | 3 | about 7 | |
| duty | tt, ss, ff | the whole deck, detectors precharged: width codes, two probes and a bank pair (two at ff), a warm start of 3 reference cycles; then for each of 32 seeds a free run and a locked run | 2 | 23.0, 26.0, 28.6 | 49.7, 40.0, 32.7 |
| make test | | the project's tests beside the sign-off, one process | 1 | 12.4 | 12.4 |

Cuts that keep every corner, if a run shows the need: the loop bench's error runs at 800 cycles
(tracking settled within about 600), three judged spur cycles instead of four, the injection
curves' ring codes from the tuning's coarse sweep in place of their own scans (about 10
core-minutes a corner in the blocks bench), and the reference path's kick run split into decks
side by side (it ran 40 minutes of the blocks bench's 91 at tt).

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
