# Block benches at the crossings of the ranges

The sign-off corners pair slow devices with 125 C and fast devices with -40 C. We ran each
block's shortest bench once, outside the sign-off, at the crossings that the specification's
ranges also allow, and set each figure beside the same bench at the nearest sign-off corner.
All figures are from the schematic (transistors with estimated wire loads).

| point | devices | supply, V | temperature, C | capacitors | beside |
|---|---|---|---|---|---|
| slow, cold, cap +10 % | ss | 0.665 | -40 | +10 % | ss |
| slow, cold, cap -10 % | ss | 0.665 | -40 | -10 % | ss |
| fast, hot, cap -10 % | ff | 0.735 | 125 | -10 % | ff |
| fast, hot, cap +10 % | ff | 0.735 | 125 | +10 % | ff |
| fast, hot, low supply | ff | 0.665 | 125 | -10 % | ff |

## How the runs were made

`benches/crossings.py` runs the benches at a locked corner with its temperature, supply or
capacitor spread moved (`--temp`, `--vdd`, `--cap-scale` of `benches/simulate.py`, held within
the locked corners' envelope), for example

    python3 benches/crossings.py --corner ss --temp -40 --cap-scale 1.1 --no-oe

Each run first takes the free ring at its fastest code (bank 0, fine 0, `benches/ring_free.sp`),
which gives the divider's clock and, through vring, the tap swing that the detector, divider and
output buffer decks are fed with in place of their nominal 0.62 V. The ring is being redesigned,
so its frequency and vring here move with that work. Then:

- refbuf: `benches/refbuf_timing.sp` (delay, output edges, duty, power), driven through 50 ohm
  with 100 ps edges and loaded by the pulse generator;
- pulsegen: the width, trim and skew runs of `benches/pulse_timing.py` and its enable deck, with
  no mismatch seeds;
- bbpd: both vernier nulls of `benches/bbpd_offset.sp` at 4 GHz, and three steering decks of
  `benches/bbpd_delay.sp` (both crossing polarities with sel changing 0.5 ns after each event, and
  one decision 1 ps from the null), no mismatch seeds;
- div: `benches/div_ratio.sp` at the ring's fastest frequency and swing, N = 8 and 16, four
  consecutive periods each;
- outbuf: `benches/outbuf_duty.sp` at 4 GHz, and at the two first points the enable sweep of
  `benches/outbuf_oe.sp` (oe switched at 42 phases of the tap period).

Runs are named by commit and by the options above. The first slow, cold run and the first fast,
hot run (commit 8f027ed) also ran eight detector mismatch seeds and the steering decks with sel
changing 10 ps before the next event; later runs left these out to fit the time.
