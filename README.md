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

The loop injects at both reference edges and samples the ring before each pulse. The figures
below come from the sign-off run of commit e5e5ceb (`.ci/run` on a clean clone, empty HOME,
8 cores, SIGNOFF OPEN), from the schematic: transistors with junction areas and estimated wire
loads, none from an extracted layout. Jitter, tracking bandwidth, hop settling and the injection
slope are model figures from the blocks bench at tt (model estimate from simulated
sensitivities).

| row | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| tuning_low: lowest ring frequency, GHz | <= 2.0 | 1.211 | 0.759 | 1.901 | blocks |
| tuning_high: highest ring frequency, GHz | >= 4.0 | 6.285 | 4.262 | 9.138 | blocks |
| tuning_high_cold: highest, ss devices and supply at -40 C, GHz | >= 4.0 | | 4.805 | | range |
| tuning_low_hot: lowest, ff devices and supply at 125 C, GHz | <= 2.0 | | | 1.546 | range |
| band_overlap: least overlap of adjacent bank codes, % | >= 0.5 | 1.15 | 2.11 | 0.61 | blocks |
| locked_4g0, first_lock_typical: error at ratio 16, last 32 cycles, ppm | <= 100 | 0.004 | 0.001 | 0.475 | loop: settling run |
| lock_flag_4g0: lock flag at the end of ratio 16 (cycle it rose) | 1 | 1 (130) | 1 (130) | 1 (130) | loop: settling run |
| locked_2g0: error at ratio 8 after the hop, last 32 cycles, ppm | <= 100 | 0.105 | 0.031 | 0.012 | loop: settling run |
| lock_flag_2g0 | 1 | 1 | 1 | 1 | loop: settling run |
| settled_r16 / settled_r8: fine code's span, last 96 cycles | <= 2 | 0 / 0 | 0 / 0 | 1 / 2 | loop: settling run |
| pulse width code at ratio 16 (the logic's rule on the bench's count) | | 1 | 0 (over, listed) | 3 | loop |
| detector tap and trim at ratio 16 / 8 (the logic's rule on the neutral probes) | | 2, 83 / 1, 155 | 2, 36 / 1, 78 | 2, 153 / 0, 71 | loop |
| detector_trim_reach: both trims within 0 to 255 | 1 | 1 | 1 | 1 | loop |
| detector_sign: both edges right, ring 0.3 % fast and slow | 1 | 1 | 1 | 1 | loop: transistor cycles |
| cycles_count: N edges a cycle, divider once every N | 1 | 1 | 1 | 1 | loop: transistor cycles |
| power at 4 GHz, every analog block, mW | <= 12 | 1.44 | 0.94 | 2.21 | loop: transistor cycles |
| spur at f_ref (ring 0.3 % off centre, worst of both), dBc | <= -32 | -52.9 | -42.2 | -54.6 | loop: transistor cycles (not yet the row's operating point, listed) |
| model_match: 20 ps reference step, largest gap, % of step | <= 20 | 2.1 | 3.6 | 5.5 | loop: transistor cycles and the bench's recurrence (not yet model/, listed) |
| lock_range_below / above at ratio 16, % (slips at) | >= 0.8 | | 2.544 (2.624) / 1.115 (1.191) | | lockrange |
| lock_range_predicted (stretch), % | | | 1.064 | | lockrange |
| jitter, 10 kHz to 125 MHz at 4 GHz, reference apart, ps rms | <= 3.0 | 0.285 | | | blocks (model) |
| jitter_reference (stretch), ps rms | | 0.305 | | | blocks (model) |
| track_bandwidth, MHz | <= 1.0 | 0.675 (D14) | not run (open) | not run (open) | blocks (model) |
| hop_settle: worst hop, reference cycles | <= 12 | 5 | not run (open) | not run (open) | blocks (model) |
| inj_slope_neutral at ratio 16 | 0.5 to 1.2 | 0.874 | not run (open) | not run (open) | blocks |
| pulse_pair_match: 3 sigma of the two edges' pulse-centre difference, ps | <= 2 | 0.59 | 0.23 | 0.73 | pulse |
| skew_range_below / above, ps | >= 60 | 88.1 / 83.3 | 140.9 / 132.8 | 56.3 / 53.7 (open) | pulse |
| skew_step: largest step, ps | <= 1 | 0.85 | 1.14 (open) | 0.66 | pulse |
| trim_step: largest step, ps | <= 1.5 | 0.57 | 0.92 | 0.39 | pulse |
| rise_setup: rise settled before smp, ps | >= 10 | 44.1 | 62.3 | 32.3 | pulse |
| logic_bench: failed cases of 33 | 0 | 0 | | | logic |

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
At ss code 0 is past the rule's limit already at 25 C (count 4373 against 4745), listed as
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

`make test` takes one thread for about 5 minutes. CI on this machine (8 cores), commit e5e5ceb
on a clean clone with an empty HOME: 49 minutes in all, SIGNOFF OPEN.

### CI budget (design review R35)

The sign-off starts the benches side by side and queues some corners behind others; up to about
25 ngspice threads share the 8 cores at its start. Core-minutes are from `signoff sim` of one
bench at one corner beside at most two others (bash's `times` over the run, or the sum of its
runs' own times where marked ~); the wall minutes are each bench's own time in the sign-off run of
e5e5ceb.

| bench | corner | decks | simulated | s a cycle | threads | core-min | wall min, alone | wall min, sign-off |
|---|---|---|---|---|---|---|---|---|
| blocks (with the model) | tt | ring tuning (ends, 4 sweeps, fine weights), pulse chain, ring noise, detector (16 seeds), injection curves at 8, 12, 16; the RTL's search (cocotb) and the model | | | 5 | 82 | 21 | 47.8 |
| blocks (tuning) | ss, ff | ring ends, 4 sweeps, fine weights | | | 2 | ~17, 26 | 10.4, 16.2 | 34.0, 42.0 |
| range | ss -40 C, ff 125 C | the ring at its two end codes in the whole deck | 2 runs | | 2 | 5.4 | 1.6 | 3.1, 3.4 |
| loop | tt, ss, ff | code searches, detector nulls, pulse fit, three neutral probes, the whole deck's free run, two injection fits; 16 whole-deck cycles; the settling run (771 cycles, d_cosim) | 16 reference cycles of the whole deck | 33 (tt) | 4 | 34, 28, 39 | 15.9, 13.1, 19.5 | 42.6, 34.2, 47.1 |
| lockrange | ss | placement (codes, nulls, pulse fit, two probes, six free runs, the injection curve), then 12 lock tests | 12 x 14 reference cycles of the whole deck | 26 alone, 46 in the sign-off | 6 | ~95 (tests 77) | 21.4 | 46.0 |
| pulse | tt, ss, ff | the pulse chain: trim and skew sweeps, 16 mismatch seeds | | | 2 | 7 (ss) | 4.6 (ss) | 12.2, 11.9, 9.2 |
| logic | | 33 cocotb cases, three processes | | | 3 | | | 5.1 |
| duty | tt, ss, ff | the whole deck, detectors precharged: width codes, two probes and a bank pair (two at ff), a warm start of 3 reference cycles; then for each of 32 seeds a free run and a locked run | 32 x (2.4 + 5.8 ns) | about 18 (tt) | 2 | 23.0, 26.0, 28.6 | 12.6, 14.2, 15.5 (signoff sim, beside other helpers' runs) | not yet run |

In all about 390 core-minutes, about 49 minutes of full load on 8 cores; the sign-off ran 49
minutes (its spec check 2950 s), nearly the whole CI. The duty bench adds about 78 core-minutes
over its three corners (notes: duty-bench-ci-cost), about 58 minutes of full load in
all; the whole sign-off with it has not run yet. The next issue's model rows at ss and ff (the
blocks bench's model benches, about 80 core-minutes a corner at tt) would bring it near 78
minutes: those benches are to be made cheaper before they join.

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
| doc/ | design review table, registers, model notes, conventions, block runs at the crossings of the ranges, lock transient plot |
| notes/failures/ | design failures: symptom, cause, fix |
