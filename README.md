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
below come from the sign-off run of commit ee420cf (`.ci/run` on a clean clone, empty HOME,
8 cores), from the schematic: transistors with estimated wire loads, none from an extracted
layout. Jitter, tracking bandwidth, hop settling and the injection slope are model figures from
the blocks bench at tt (model estimate from simulated sensitivities).

| row | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| tuning_low: lowest ring frequency, GHz | <= 2.0 | 1.234 | 0.817 | 1.826 | blocks |
| tuning_high: highest ring frequency, GHz | >= 4.0 | 6.217 | 4.298 | 8.858 | blocks |
| band_overlap: least overlap of adjacent bank codes, % | >= 0.5 | 1.14 | 1.84 | 0.67 | blocks |
| locked_4g0, first_lock_typical: error at ratio 16, last 32 cycles, ppm | <= 100 | 0.003 | 1.21 | 0.003 | loop: settling run |
| lock_flag_4g0: lock flag at the end of ratio 16 (cycle it rose) | 1 | 1 (154) | 1 (90) | 1 (90) | loop: settling run |
| locked_2g0: error at ratio 8 after the hop, last 32 cycles, ppm | <= 100 | 4.81 | 7.57 | 3.05 | loop: settling run |
| lock_flag_2g0 | 1 | 1 | 1 | 1 | loop: settling run |
| settled_r16 / settled_r8: fine code's span, last 96 cycles | <= 2 | 0 / 0 | 1 / 1 | 0 / 0 | loop: settling run |
| detector tap and trim at ratio 16 / 8 (the logic's rule on the neutral probes) | | 2, 65 / 1, 136 | 2, 39 / 1, 144 | 2, 106 / 1, 163 | loop |
| detector_trim_reach: both trims within 0 to 255 | 1 | 1 | 1 | 1 | loop |
| detector_sign: both edges right, ring 0.3 % fast and slow | 1 | 1 | 1 | 1 | loop: transistor cycles |
| cycles_count: N edges a cycle, divider once every N | 1 | 1 | 1 | 1 | loop: transistor cycles |
| power at 4 GHz, every analog block, mW | <= 12 | 1.27 | 0.90 | 1.84 | loop: transistor cycles |
| spur at f_ref (ring 0.3 % off centre, worst of both), dBc | <= -32 | -47.8 | -41.0 | -57.7 | loop: transistor cycles |
| model_match: 20 ps reference step, largest gap, % of step | <= 20 | 8.3 | 23.4 (open) | 0.4 | loop: transistor cycles and model |
| lock_range_below / above at ratio 16, % | >= 0.8 | | 2.95 / 0.71 (open) | | lockrange |
| jitter, 10 kHz to 125 MHz at 4 GHz, reference apart, ps rms | <= 3.0 | 0.365 | | | blocks (model) |
| jitter_reference (stretch), ps rms | | 0.310 | | | blocks (model) |
| track_bandwidth, MHz | <= 1.0 | 0.059 (D14) | not run (open) | not run (open) | blocks (model) |
| hop_settle: worst hop, reference cycles | <= 12 | 6 | not run (open) | not run (open) | blocks (model) |
| inj_slope_neutral at ratio 16 | 0.5 to 1.2 | 0.853 | not run (open) | not run (open) | blocks |
| pulse_pair_match: 3 sigma of the two edges' pulse-centre difference, ps | <= 2 | 0.54 | 0.22 | 0.87 | pulse |
| skew_range_below / above, ps | >= 60 | 85.6 / 79.7 | 136.8 / 127.4 | 54.4 / 51.2 (open) | pulse |
| skew_step: largest step, ps | <= 1 | 0.96 | 1.26 (open) | 0.55 | pulse |
| trim_step: largest step, ps (span) | <= 1.5 | 0.58 (129.7) | 0.92 (208.7) | 0.39 (82.6) | pulse |
| logic_bench: failed cases of 30 | 0 | 0 | | | logic |

The spur at twice the reference (the dual-edge pulses' own rate) is -30.7, -29.6 and -30.6 dBc at
tt, ss and ff with the ring 0.3 % off centre, where each pulse corrects 0.15 rad; the row names the
reference spur.

The logic chooses the pulse width per table entry during band search, from the ring's own count
at bank 0, fine 0: the widest code whose pulse stays within 0.22 of that ratio's output period
over -40 to 125 C (doc/registers.md, Pulse width). The benches apply the same rule to their own
count at the corner and print the code; at ratio 16 it picks codes 1, 0 and 3 at tt, ss and ff (at
ss and 125 C code 0 is past the rule's limit, listed). A transistor loop run to lock takes over two
hours a corner here, so the loop bench is the specification's two runs in its place
(benches/loop_bench.py), and each figure names its run:

- the settling run: ring, injection, detector and divider as equations fitted to their own
  benches at the corner (the detector's sign deck, the injection deck, the pulse chain), the
  detector's null where the transistors put it, the logic's RTL through d_cosim; warm start at
  ratio 16 from a 1 rad phase error, 600 reference cycles after EN, then a hop to 8 and 150 more
  (frequency errors over the last 32 cycles of each, lock flags, the rows settled_r16 and
  settled_r8);
- sixteen reference cycles of the whole transistor deck without the logic, started in lock: the
  ring 0.3 % fast for five judged cycles, then 0.3 % slow for five (the specification's ten:
  count, the detector's sign at both edges, power, the reference spur), then a 20 ps reference
  step against the model's injection step (model_match).

The transistor loop with the logic from reset is `make loop-transistor CORNER=tt`. Its last run
(commit 6de472b, junction areas in, before the bias that holds in the cold; 48 reference cycles,
122 minutes of one core) locked at ratio 16 within 0.0003 ppm over cycles 18 to 48, with every
detector decision over those cycles early; its lock flag cannot rise within the run (TRACK plus
8 plus W cycles), so the settling run carries the lock flags. With a tap per ratio and the
eight-bit trim (design review D7) ratio 8 settles at every corner. The second detector's latches
sit on the injected stage: since then the whole deck's step response outruns the model at ss
(model_match, design review D15). Everything not met is in `signoff/pending`, with its reason.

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
installs what it uses, runs `make test`, runs the whole sign-off and prints `signoff/pending`.

CI on this machine (8 cores), commit ee420cf on a clean clone with an empty HOME: 68 minutes in
all, `make test` about 4 minutes of it. The benches run side by side; their times in that run
(minutes, each beside the others): blocks 63.8, 49.7 and 57.0 at tt, ss and ff (tt with the
model), loop 51.5, 47.1 and 57.6, pulse 17.2, 16.2 and 11.2, lockrange 40.1 at ss; the logic
bench about 4 minutes alone. The sign-off ended SIGNOFF FAIL on two rows that were not yet on the
list, lock_range_above and model_match at ss (design review D15); both are listed now.

## Where things are

| folder | holds |
|---|---|
| cells/ | leaf cells, xschem schematics (transistors) |
| blocks/ | the ring block and the whole deck, hand-written SPICE |
| benches/ | ngspice decks and the bench commands (blocks, range, pulse; the loop bench's two runs; lockrange; the crossing runs), block measurements for the model |
| rtl/ | the logic, SystemVerilog (registers, sequencer, band, trim and skew searches, tracking, skew loop, lock) |
| model/ | the loop model, Python: one step per reference cycle, the logic's twin, hop, bandwidth, jitter |
| tests/ | the project's tests (logic bench, model, netlist and bench-tool checks) |
| signoff/ | sign-off configuration, locked limits, open items |
| doc/ | design review table, registers, model notes, conventions, block runs at the crossings of the ranges, lock transient plot |
| notes/failures/ | design failures: symptom, cause, fix |
