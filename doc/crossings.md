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
- outbuf: `benches/outbuf_duty.sp` at 4 GHz, and at the first two points run the enable sweep of
  `benches/outbuf_oe.sp` (oe switched at 42 phases of the tap period).

The runs were made at commits 8f027ed to 902476e, whose cells and decks are those of 6de472b
apart from the mended `refbuf_timing.sp` (b2a23f8). The slow, cold run with capacitors +10 % and
the fast, hot run with capacitors -10 % (8f027ed) also ran eight detector mismatch seeds and, at
the fast, hot point, the steering decks with sel changing 10 ps before the next event; the later
runs left these out, and the ss and ff runs left out the detector, to fit the time. Run folders
and logs are under build/cross/ (not kept in the project).

## Results

The ring's fastest code sets the divider's clock and the tap swing at each point. At slow
devices in the cold it reaches 3.38 GHz (vring 0.504 V), below the 4.0 GHz the range needs; that
is the ring's own row (tuning_high_cold), for the ring's redesign, not one of these blocks.

| figure | limit | ss | ss -40 C, cap +10 % | ss -40 C, cap -10 % | ff | ff 125 C, cap -10 % | ff 125 C, cap +10 % | ff 0.665 V, 125 C |
|---|---|---|---|---|---|---|---|---|
| ring at bank 0, fine 0, GHz |  | 3.70 | 3.38 | - | 7.64 | 6.92 | - | 6.36 |
| vring there (tap swing), V |  | 0.603 | 0.504 | - | 0.646 | 0.676 | - | 0.608 |

### Reference buffer

The buffer works at every point run, with both edges under 7 ps and its duty within 0.1 % of the
input's. The deck first failed in the cold: it solved an operating point with the pulse
generator as its load and found none (notes/failures/refbuf-timing-cold-op.md). It now ramps its
supplies, drives the reference through 50 ohm and reads from the second period. The rows
below come from the mended deck of commit b2a23f8 (at the first two crossings a rerun with
`--blocks refbuf`).

| figure | limit | ss | ss -40 C, cap +10 % | ss -40 C, cap -10 % | ff | ff 125 C, cap -10 % | ff 125 C, cap +10 % | ff 0.665 V, 125 C |
|---|---|---|---|---|---|---|---|---|
| delay, rising edge, ps |  | 21.1 | 22.4 | - | 11.0 | 11.4 | - | 13.5 |
| delay, falling edge, ps |  | 24.1 | 26.6 | - | 16.8 | 15.9 | - | 17.4 |
| output rise 10-90 %, ps |  | 8.1 | 5.9 | - | 4.1 | 5.9 | - | 6.1 |
| output fall 90-10 %, ps |  | 7.3 | 5.4 | - | 3.8 | 5.6 | - | 5.6 |
| output duty, % |  | 50.07 | 50.10 | - | 50.14 | 50.10 | - | 50.09 |
| power, uW | 100 (budget) | 13.6 | 8.4 | - | 15.9 | 28.7 | - | 19.3 |

### Pulse generator

Every width code, the smp trim and the skew delay work at every point run, monotonic, and the
rising and falling copies' widths agree within 0.25 ps. Three figures need a word:

- With slow devices in the cold and capacitors +10 % the largest skew step is 1.15 ps against the
  project's 1.0 ps (skew_step). The step follows the skew ramp's slope, which is shallowest with
  slow devices; ss itself gives 1.14 ps in the same bench, and the sign-off's 1.26 ps at ss is already
  listed. Nothing new in the cell is at fault, so the cell was not changed.
- The skew delay's reach is least with fast devices, hot, capacitors -10 %: 67.2 ps below and
  63.0 ps above, within 3 ps of the 60 ps row. The ff corner (cold) misses it in the same bench
  (56.3 and 53.7 ps, listed from the sign-off); the crossings do not.
- The widths span about 2.3 to 1 over the points and corners run (code 3: 99.8 ps at ss against
  42.8 ps at ff), and the crossings fall inside that span: the corners stay the width choice's
  ends.

| figure | limit | ss | ss -40 C, cap +10 % | ss -40 C, cap -10 % | ff | ff 125 C, cap -10 % | ff 125 C, cap +10 % | ff 0.665 V, 125 C |
|---|---|---|---|---|---|---|---|---|
| width, code 0, rising edge, ps | 20 to 90 (the codes in use) | 51.0 | 43.4 | - | 22.7 | 26.3 | - | 29.2 |
| width, code 1, rising edge, ps |  | 67.1 | 56.6 | - | 29.7 | 34.6 | - | 38.2 |
| width, code 2, rising edge, ps |  | 83.2 | 70.0 | - | 36.2 | 42.4 | - | 46.9 |
| width, code 3, rising edge, ps |  | 99.8 | 83.6 | - | 42.8 | 50.2 | - | 55.4 |
| width, code 4, rising edge, ps |  | 115.7 | 96.9 | - | 49.0 | 57.7 | - | 63.7 |
| width, code 5, rising edge, ps |  | 132.2 | 110.5 | - | 55.4 | 65.3 | - | 72.1 |
| width, code 6, rising edge, ps |  | 148.3 | 123.8 | - | 61.7 | 72.8 | - | 80.3 |
| width, code 7, rising edge, ps |  | 164.5 | 137.3 | - | 68.0 | 80.3 | - | 88.6 |
| width, rising minus falling edge, worst code, ps |  | 0.06 | 0.05 | - | 0.22 | 0.05 | - | 0.08 |
| smp to pulse centre, code 3, trim 0, ps |  | 79.8 | 68.2 | - | 38.8 | 44.8 | - | 49.7 |
| smp to pulse centre, code 3, trim 255, ps |  | 298.8 | 247.7 | - | 125.0 | 148.3 | - | 163.7 |
| trim span, ps |  | 216.4 | 178.7 | - | 85.7 | 102.1 | - | 112.5 |
| largest trim step, rising edge, ps | <= 1.5 (trim_step) | 0.92 | 0.71 | - | 0.39 | 0.46 | - | 0.53 |
| largest trim step, falling edge, ps | <= 1.5 | 0.89 | 0.82 | - | 0.46 | 0.46 | - | 0.45 |
| trim monotonic | 1 | 1 | 1 | - | 1 | 1 | - | 1 |
| pulse centre, rising minus falling edge, worst trim, ps |  | -0.09 | 0.39 | - | 0.36 | -0.02 | - | 0.20 |
| skew reach below code 128, ps | >= 60 | 140.9 | 117.2 | - | 56.3 | 67.2 | - | 74.4 |
| skew reach above code 128, ps | >= 60 | 132.8 | 110.7 | - | 53.7 | 63.0 | - | 69.3 |
| largest skew step, ps | <= 1.0 (skew_step) | 1.14 | 1.15 | - | 0.66 | 0.61 | - | 0.73 |
| skew monotonic | 1 | 1 | 1 | - | 1 | 1 | - | 1 |
| rise settled before smp, least, ps | >= 10 (rise_setup) | 62.3 | 53.0 | - | 32.3 | 37.7 | - | 41.9 |
| ref to smp, rising edge, ps |  | 225.3 | 189.4 | - | 101.4 | 119.3 | - | 131.4 |
| pulse end to rclk, least, ps |  | 62.8 | 86.1 | - | 38.3 | 38.7 | - | 33.4 |
| gated pulse's peak, mV |  | 20.0 | 2.7 | - | 5.6 | 25.5 | - | 19.1 |
| power, both pulses, w 7, uW | 200 (budget) | 64.1 | 55.5 | - | 65.6 | 75.3 | - | 59.8 |

### Detector

With slow devices in the cold the vernier null sweep stops: near the null the tap latch stalls
longer than the deck's 100 ps clk pulse, and the fine sweep, which started with early at 1, never
saw a late decision (notes/failures/bbpd-cold-near-null-decision.md). At product timing (clk
high 1 ns) the same detector decides, with its null at -11.525 ps, but a decision within a few
hundredths of a picosecond of the null ends at the close of the write window (190 ps), not
inside it. The steering decks at that point, run on the null found at product timing (`--blocks bbpd
--null-ps -11.525`, commit 902476e), judged 36 decisions with none held wrong, and the slowest
reached its output 142 ps after smp, 1 ps from the null. At the fast, hot points every decision of the steering
decks lands on its own output and holds (0 wrong), and the rising decision reaches early_r 90
to 102 ps after smp (129 ps with slow devices in the cold).

The logic samples all four detector outputs on rclk through two flops. rclk follows the rising
pulse, so a rising-edge decision that lands after rclk is read one reference cycle later; the
read stays clean because the decision is held until the next decision of the same edge, 4 ns on.

| figure | limit | ss | ss -40 C, cap +10 % | ss -40 C, cap -10 % | ff | ff 125 C, cap -10 % | ff 125 C, cap +10 % | ff 0.665 V, 125 C |
|---|---|---|---|---|---|---|---|---|
| null, rising crossing (clk 50 % minus crossing), ps |  | - | fails | - | - | -5.59 | - | -6.45 |
| null, falling crossing, ps |  | - | fails | - | - | -5.59 | - | -6.43 |
| polarity skew, ps |  | - | fails | - | - | 0.000 | - | -0.010 |
| null given (product timing), ps |  | - | -11.525 | - | - | - | - | - |
| clk to early_r rising, 10 ps from the null, ps |  | - | 128.7 | - | - | 89.7 | - | 101.8 |
| clk to early_r falling, ps |  | - | 67.6 | - | - | 45.3 | - | 50.7 |
| clk to early_f rising, ps |  | - | 128.7 | - | - | 89.7 | - | 101.8 |
| clk to early_f falling, ps |  | - | 62.1 | - | - | 42.2 | - | 47.0 |
| slowest of the four, falling crossing, ps |  | - | 128.7 | - | - | - | - | 101.8 |
| slowest of the four, 1 ps from the null, ps |  | - | 142.1 | - | - | 90.2 | - | 102.5 |
| decisions judged |  | - | 36 | - | - | 60 | - | 36 |
| decisions held wrong | 0 | - | 0 | - | - | 0 | - | 0 |
| largest excursion of a held output, mV |  | - | 5.1 | - | - | 4.9 | - | 4.0 |
| null sigma, 8 seeds, ps |  | - | - | - | - | 0.141 | - | - |
| power, uW | 100 (budget) | - | 4.5 | - | - | 6.2 | - | 5.0 |

### Divider

The divider counts exactly at N = 8 and 16 on a tap of the ring's own swing at the ring's fastest
code at every point and corner run, from 3.38 GHz on 0.504 V taps (slow devices, cold) to 7.64 GHz
at ff.

| figure | limit | ss | ss -40 C, cap +10 % | ss -40 C, cap -10 % | ff | ff 125 C, cap -10 % | ff 125 C, cap +10 % | ff 0.665 V, 125 C |
|---|---|---|---|---|---|---|---|---|
| clk (the ring's fastest code), GHz |  | 3.70 | 3.38 | - | 7.64 | 6.92 | - | 6.36 |
| periods at N = 8, clk periods | 8 | 8 8 8 8 | 8 8 8 8 | - | 8 8 8 8 | 8 8 8 8 | - | 8 8 8 8 |
| periods at N = 16, clk periods | 16 | 16 16 16 16 | 16 16 16 16 | - | 16 16 16 16 | 16 16 16 16 | - | 16 16 16 16 |
| power at N = 16, uW | 400 (budget, at 4 GHz) | 9.1 | 7.6 | - | 23.2 | 22.8 | - | 16.7 |

### Output buffer

The nominal duty at 4 GHz stays within 0.6 % of 50 % at every point run, and switching oe at 42
phases of the tap period leaves no runt at the two points where the sweep ran. The duty row
itself is judged under mismatch by the duty bench, which was not run here.

| figure | limit | ss | ss -40 C, cap +10 % | ss -40 C, cap -10 % | ff | ff 125 C, cap -10 % | ff 125 C, cap +10 % | ff 0.665 V, 125 C |
|---|---|---|---|---|---|---|---|---|
| duty at 4 GHz, no mismatch, % | 50 +- 3 (under mismatch) | 50.29 | 49.46 | - | 50.15 | 50.25 | - | 50.17 |
| out low level, V |  | -0.004 | -0.007 | - | -0.011 | -0.007 | - | -0.007 |
| out high level, V |  | 0.671 | 0.673 | - | 0.748 | 0.745 | - | 0.675 |
| power at 4 GHz, uW | 1000 (budget) | 60.4 | 59.5 | - | 68.3 | 70.6 | - | 56.7 |
| runts over 42 oe phases | 0 | - | 0 | - | - | 0 | - | - |
| narrowest high pulse, ps |  | - | 123.6 | - | - | 121.8 | - | - |
| out with oe low, highest, V |  | - | 0.0003 | - | - | 0.0007 | - | - |

## Open

- Detector: the vernier null deck cannot measure the null with slow devices in the cold (a
  listed miss here), and the write window there closes as a near-null decision ends. A larger Cd
  is the likely mend, to be checked at every corner and crossing.
- Pulse generator: skew_step 1.15 ps at slow devices in the cold with capacitors +10 %, as at ss.
- Not run for want of time: the slow, cold point with capacitors -10 % and the fast, hot point
  with capacitors +10 % (every block), the detector at ss and ff in this bench, its mismatch
  seeds and the steering decks with sel changing 10 ps before the next event after the first
  two runs, the output buffer's enable sweep at the low-supply point, ss and ff, and the duty
  bench under mismatch at any crossing. Each cell marked "-" in the tables is one of these.
