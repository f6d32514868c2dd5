# kokinj

kokinj is an injection-locked ring clock multiplier, clocking IP for the tiles of a many-core
accelerator. From a shared 250 MHz reference it gives each tile 2.0 to 4.0 GHz at integer
ratios N = 8 to 16, and is meant to hop between ratios within a few reference cycles with no
relock. It is a pre-layout design on the ASAP7 predictive FinFET models, at 0.7 V +-5 % and
-40 to 125 C.

A narrow pulse cut from each reference edge drives an nMOS that shorts the outputs of stage 0
of a four-stage pseudo-differential ring, so injection sets the output's phase every reference
cycle. A slow digital loop (below 1 MHz) keeps the ring's free-running frequency centred in its
locking range with a switched-capacitor bank and a fine load.

```
 ref_in ─► refbuf ─► pulsegen ──pulse──► inj (nMOS across stage-0 outputs)
                        │  ▲ w[2:0], trim[3:0], en     │
                        smp                             ▼
                        ▼                 ┌────────── ring: 4 × dcell, bank[6:0], fine[9:0]
                  bbpd (two latches) ◄────┤            supply from bias (light starving)
                        │ early            ├──► outbuf (oe) ──► clk_out (20 fF load)
                        ▼                  └──► div ÷N (TSPC) ──► div_clk ≈ 250 MHz
     logic: regs, seq, band, track, lock @ rclk; window counter @ div_clk ◄──┘
               └──► bank, fine, N (output register on rclk), en, w, trim, oe
```

## Results

Every figure is from the schematic (transistors, estimated wire loads), none from an extracted
layout or the model. This is the first closure of the loop, single-edge injection at ratio 16;
every row that is not met yet stands in `signoff/pending` with its reason.

| row | limit | tt | ss | ff | from |
|---|---|---|---|---|---|
| tuning_low: lowest ring frequency, GHz | <= 2.0 | 1.240 | 0.821 | 1.836 | blocks (schematic) |
| tuning_high: highest ring frequency, GHz | >= 4.0 | 6.351 | 4.379 | 9.090 | blocks (schematic) |
| band_overlap: least overlap of adjacent bank codes, % | >= 0.5 | 1.14 | 1.86 | 0.68 | blocks (schematic) |
| first_lock_typical, locked_4g0: frequency error at ratio 16, ppm | <= 100 | 0.82 | 1.23 | not run | loop (schematic) |
| lock_flag_4g0: lock flag after 100 cycles | = 1 | 0 | 0 | not run | loop (schematic) |
| power at 4 GHz, mW | <= 12 | 1.16 | (0.80) | | loop (schematic) |

Runs: `signoff sim signoff/kokinj.toml blocks --corner C` at commit ba55925 (tt 29, ss 24, ff 34
minutes, eight runs side by side) and `signoff sim signoff/kokinj.toml loop --corner C` at commit
0a0a476 (tt 68, ss 61 minutes), whose reference was an ideal 50 % source; the loop bench now drives
it at 49 % through 50 ohm. At ff the loop bench stops in its first deck (notes/failures/
loop-bench-step-size.md). Other loop figures at tt: the ring settles into lock within six reference
cycles of injection, the trim leaves 0.7 ps, the fine code moves by one LSB in the right direction
over the run, and the detector's signs stay one-sided, so the lock flag does not rise.

## Set-up and use

On a fresh machine, from the project's root:

    make loop     # the main job: the transistor loop at the typical corner
    make test     # the project's own tests

Both build what they need: a Python venv with the packages in `requirements.txt`
(build/venv), the leaf cells' netlists from their xschem schematics, and the logic compiled
for ngspice's d_cosim. `make loop` runs the loop bench at the typical corner through `signoff
sim` and prints its figures (lock flag, frequency error, power, codes, run size). `make plots`
then redraws the lock transient from that run.

The sign-off is `signoff` (installed on the machine, in /opt/signoff), a tool that the project
needs. `signoff run signoff/kokinj.toml` judges every locked row of the specification at every
corner. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means
that everything that failed is on the list of open items, `signoff/pending`. CI (`.ci/run`)
installs what it uses, runs `make test`, runs the whole sign-off and prints `signoff/pending`.

The whole CI run has not been timed yet on this commit.

## Where things are

| folder | holds |
|---|---|
| cells/ | leaf cells, xschem schematics (transistors) |
| blocks/ | the ring block and the whole deck, hand-written SPICE |
| benches/ | ngspice decks and the bench command (blocks, loop) |
| rtl/ | the logic, SystemVerilog (registers, sequencer, band search, tracking, lock) |
| tests/ | the project's tests (logic bench, netlist and bench-tool checks) |
| signoff/ | sign-off configuration, locked limits, open items |
| doc/ | design review table, registers, conventions, lock transient plot |
| notes/failures/ | design failures: symptom, cause, fix |
