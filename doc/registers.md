# kokinj logic: ports, registers and sequencer

The logic of kokinj is the SystemVerilog in `rtl/` (top `kokinj_logic`). It runs at the
reference rate on `rclk`, the reference that the pulse generator delays to just after each
injection pulse, and counts the divider's output `div_clk` in a domain of its own. This page
is the contract with the level above (the power manager's register port and the transistor
loop through d_cosim) and with the loop model, which must reproduce the tracking arithmetic
below exactly.

## Ports

In declaration order, which is d_cosim's order (inputs, then outputs, buses most significant
bit first). `timescale 1ps/1ps`; no `initial` blocks, no event at time 0 is needed.

| port | dir | width | meaning |
|---|---|---|---|
| `rclk` | in | 1 | reference clock, 250 MHz, rising edge just after the injection pulse |
| `rst_n` | in | 1 | active low, asynchronous assert, released inside through two `rclk` flops; holds the loop (sequencer, tracking, lock, band search, counters, output register), not the register file |
| `div_clk` | in | 1 | divider output; its rising edges are counted |
| `early` | in | 1 | detector: 1 = ring early (too fast); sampled through two `rclk` flops |
| `reg_we` | in | 1 | write strobe, taken at an `rclk` rising edge |
| `reg_addr` | in | 8 | register address (read and write) |
| `reg_wdata` | in | 16 | write data |
| `bank` | out | 7 | capacitor bank code; more code, more load, lower frequency |
| `fine` | out | 10 | fine load code, binary; more code, lower frequency |
| `ndiv` | out | 5 | N to the divider (8..16), taken by the divider at its next division boundary |
| `inj_en` | out | 1 | injection pulses on (INJECT and TRACK) |
| `w` | out | 3 | pulse width code (the WIDTH register) |
| `trim` | out | 4 | smp trim of the ratio in use |
| `oe` | out | 1 | output enable: locked and in TRACK |
| `bias_en` | out | 1 | ring bias on (every state but OFF) |
| `locked` | out | 1 | lock flag |
| `reg_rdata` | out | 16 | read data |
| `reg_err` | out | 1 | OR of the sticky error flags (register ERR) |

Every output for the analog side (`bank` to `locked`) leaves one output register clocked by
`rclk`: bank, fine, N and trim change together at one `rclk` edge, so every code change
starts the same time after an injection (R6). Values while `rst_n` is low: bank 64, fine 512,
ndiv 16, trim 8, w 0, and every enable low.

The register port is synchronous: a write is taken at the `rclk` rising edge where `reg_we`
is high. `reg_rdata` after an edge is the word at the address present before that edge (one
clock of latency); it reads 0 while `rst_n` is low. `reg_err` follows the error flags one
clock later.

## Reset and INIT

`rst_n` resets the loop only. The register file keeps its contents through `rst_n`, so the
power manager can write it while `rst_n` holds the loop in OFF. It has no reset of its own:
the first write after power-up is CTRL with INIT (bit 15), which loads every register and
every table entry with the INIT values below and clears the error flags. Until then the
registers, and `reg_err`, are undefined.

## Register map

Global registers (R/W unless marked):

| addr | name | bits | INIT | meaning |
|---|---|---|---|---|
| 0x00 | CTRL | [0] EN, [1] WARM, [15] INIT | 0 | EN: run (0 sends the sequencer to OFF at once). WARM: the table is valid (warm start); set by a completed cold band search. INIT (write only, reads 0): load the INIT values, then take EN and WARM from the same write. Bits 14:2 must be 0. |
| 0x01 | RATIO | [4:0] | 16 | N, 8..16; any other value is refused (ERR bit 0) and the old ratio kept. In TRACK a new value is a hop. |
| 0x02 | WIDTH | [2:0] | 4 | pulse width code to `w`; refused (ERR bit 1) in INJECT and TRACK |
| 0x03 | KGAIN | [3:0] | 2 | tracking gain k, 0..13: a step of 2^-(20+k) of frequency a cycle; 14, 15 refused (ERR bit 3) |
| 0x04 | WINDOW | [11:0] | 256 | count window W in reference cycles, 64..4095; others refused (ERR bit 2). W >= 64 >= 4N at every ratio. |
| 0x05 | GWIN | [2:0] | 3 | long window T = W * 2^GWIN for the fine gain and the bank steps at band search |
| 0x06 | DRIFT0_LO | [15:0] | 0 | drift loaded into the tracking accumulator at a warm start, bits 15:0 |
| 0x07 | DRIFT0_HI | [15:0] | 0 | ... bits 31:16 (signed, format of D below) |
| 0x08 | STATUS (RO) | | | [2:0] state, [3] `locked`, [4] `oe`, [5] hop pending, [6] fine saturated, [8:7] bank carry (01 = +1, 11 = -1), [13:9] ratio in use, [14] WARM, [15] EN |
| 0x09 | ERR (W1C) | [8:0] | 0 | sticky flags, cleared by writing 1s: 0 ratio, 1 width in INJECT/TRACK, 2 window, 3 k, 4 gain below 1024, 5 table entry busy, 6 unknown or read-only address, 7 value does not fit its field (or CTRL bits 14:2), 8 band search: fine-gain counts not in order |
| 0x0A | DRIFT_LO (RO) | | | tracking accumulator D, bits 15:0; reading it holds bits 31:16 for DRIFT_HI |
| 0x0B | DRIFT_HI (RO) | | | D bits 31:16 as held by the last DRIFT_LO read (read LO, then HI) |
| 0x0C | COUNT (RO) | | | last lock window's div_clk count, bits 15:0 |
| 0x0D | EARLY (RO) | | | last lock window's number of early samples |
| 0x0E | OUT_BANK (RO) | | | [6:0] `bank` output, [12:8] `ndiv` output |
| 0x0F | OUT_FINE (RO) | | | [9:0] `fine` output |
| 0x10 | MISSES (RO) | | | count windows outside +-1 of W, pull-in windows excluded (saturating) |
| 0x11 | LOSSES (RO) | | | losses of lock (saturating) |

The per-ratio table: address = 8 N + field, N = 8..16 (N = 8 at 0x40..0x45, N = 16 at
0x80..0x85):

| field | name | bits | INIT | format |
|---|---|---|---|---|
| 0 | BANK | [6:0] | 64 | base bank code |
| 1 | FINE | [9:0] | 512 | base fine code |
| 2 | GAIN | [15:0] | 4096 | fine gain g = GAIN * 2^-28 of frequency per fine LSB (UQ0.28), 1024..65535 (3.8e-6 to 2.4e-4); below 1024 refused (ERR bit 4) |
| 3 | TRIM | [3:0] | 8 | smp trim for this ratio |
| 4 | STEP_UP | [11:0] | 0 | fine LSBs (UQ10.2: value / 4) that one bank code up removes; 0 = no carry up |
| 5 | STEP_DN | [11:0] | 0 | fine LSBs (UQ10.2) that one bank code down adds; 0 = no carry down |

A table write is refused (ERR bit 5) during BAND, and to the entry in use during INJECT and
TRACK; writes to other entries are taken at any time. A WINDOW write reaches the lock
detector at its next window; a band search keeps the W and GWIN it began with. A band search writes BANK, FINE, GAIN,
STEP_UP and STEP_DN of the entry it searched (never TRIM).

## Warm start (the transistor loop bench)

Drive `rst_n` low, then, one write per `rclk` cycle, at the addresses shown (values for N = 16
and N = 8 come from the block benches' table):

| # | addr | data | |
|---|---|---|---|
| 1 | 0x00 | 0x8000 | INIT |
| 2..5 | 0x80, 0x81, 0x82, 0x83 | BANK16, FINE16, GAIN16, TRIM16 | entry N = 16 |
| 6, 7 | 0x84, 0x85 | STEP_UP16, STEP_DN16 | optional: without them the drift never carries into bank |
| 8..13 | 0x40 .. 0x45 | the same for N = 8 | for a hop to 8 |
| 14 | 0x02 | w | WIDTH |
| 15 | 0x03 | k | KGAIN |
| 16 | 0x04 | W | WINDOW, >= 64 |
| 17, 18 | 0x06, 0x07 | drift, low and high half | optional: a saved drift; else 0 |
| 19 | 0x01 | 16 | RATIO |
| 20 | 0x00 | 0x0003 | EN and WARM |

Then release `rst_n`. Counted in `rclk` rising edges after the release (cocotb case
`warm_start`, W = 128): `bias_en` high at edge 4, state INJECT at 15, `inj_en` high at 16,
TRACK at 19; `locked` and `oe` high at 157, that is TRACK + 8 blanking + W + 2. BIAS lasts at
least 8 cycles and until the drift conversion of the ratio in use is current (12 cycles in
that case); INJECT lasts 4 cycles. Lock needs balanced detector signs, so
a ring whose detector offset has not yet been tracked out locks only once the accumulator has
moved by that offset (at k = 0, 9.5e-7 of frequency a cycle), or at once with that offset in
DRIFT0.

A cold start is one write during or after reset: CTRL = 0x8001 (INIT and EN), after any
changes to RATIO, KGAIN, WINDOW and GWIN.

## Sequencer

States (STATUS[2:0]): OFF 0, BIAS 1, BAND 2, INJECT 3, TRACK 4.

| state | outputs | leaves |
|---|---|---|
| OFF | all enables low; codes of the entry in use | EN: to BIAS, loading D with DRIFT0 (WARM) or 0 |
| BIAS | `bias_en` | after 8 cycles: WARM clear, to BAND (every ratio); WARM set, to INJECT once the ratio in use equals RATIO and its conversion is current |
| BAND | `bias_en`; search codes, `ndiv` of the entry searched; `inj_en`, `oe` low | search done: to BIAS, D loaded with 0; a cold search sets WARM |
| INJECT | `bias_en`, `inj_en`; codes of the entry plus D | after 4 cycles: to TRACK |
| TRACK | as INJECT; tracking, lock windows; `oe` = `locked` | loss of lock: to BAND for the ratio in use (`oe`, `locked` low at that edge) |

EN low sends any state to OFF. A RATIO write outside TRACK and BAND changes the ratio in use
once its conversion is current; during BAND it waits for the end of the search.

Hop: a valid RATIO write in TRACK. At the write edge k the RATIO register changes; at edge k+1
the ratio in use follows if the new entry's conversion is current (otherwise the converter
takes that entry next and the hop waits, at most 12 edges in all); at edge k+2 `ndiv`,
`bank`, `fine` and `trim` leave the output register together. The lock windows are dropped
and restart after 8 blanking cycles (tracking holds while blanked); the state stays TRACK and
`locked`, `oe` stay high. The divider takes the new N at its next division boundary.

## Band search

With injection off and the divider at N, by counting div_clk edges over windows of W (or
T = W 2^GWIN) reference cycles, each counted from the sixth edge after the search sets its
codes (one for the output register, the ring's settling, three for the count's latency):

1. bank, binary search from bit 6, fine at 512: a trial bit stays when the window counts more
   than W (ring too fast);
2. the found bank b* or b*+1, whichever counts nearer to W;
3. fine, binary search from bit 9 at that bank, same rule;
4. fine gain over T: GAIN = (c(b,0) - c(b,1023)) 2^28 / (T 1023), limited to 1024..65535 (a
   non-positive difference sets ERR bit 8 and gives 1024);
5. bank steps over T at the found fine F: STEP_UP = 4 1023 (c(b,F) - c(b+1,F)) /
   (c(b,0) - c(b,1023)), STEP_DN likewise with c(b-1,F) - c(b,F); 0 at bank 127 or 0;
6. FINE = F + (1023 2^GWIN) / (2 (c(b,0) - c(b,1023))), rounded, at most 1023: the binary
   search stops on the last code still counting fast, on average 1/(2W) fast, and this adds
   that half count back.

Duration per ratio, in reference cycles: about 19 (W + 8) + 5 (T + 8) + 130; a cold start
(nine ratios) at W = 256, GWIN = 3 is about 139,000 cycles (0.56 ms). Resolution: a count is
exact to one edge at each end, so the landing is within about 1/(2W) of N f_ref (0.2 % at
W = 256) plus the gain error; the fine gain is exact to about 2 / (T times the fine range
as a fraction), for example 4.4 % for a 2.2 % fine range at T = 2048 and 1.1 % at T = 8192.

## Tracking

D is one signed 32-bit accumulator, LSB 2^-35 of frequency, limits +-(2^31 - 1) (+-6.25 %):
how much faster the ring runs than at calibration. It is held once for every ratio; base codes
are never written by tracking (R4). Each `rclk` cycle in TRACK outside blanking, with
`e` = `early` two `rclk` cycles late:

    D <- clamp(D + (e ? +1 : -1) * 2^(15 - k), -(2^31 - 1), 2^31 - 1)

except that D holds when `e` and the fine code is saturated high, or not `e` and it is
saturated low (no wind-up). For entry n (BANK B, FINE F, GAIN G, STEP_UP su, STEP_DN sd):

    o   = sign(D) * floor(|D| / (32 G))        quarter LSBs, limited to +-(2^17 - 1)
    f0  = 4 F + o
    carry c: from 0, +1 when f0 >= 4*991 (su != 0, B < 127), -1 when f0 <= 4*32
             (sd != 0, B > 0); from +1 back to 0 when f0 <= 4*959; from -1 back to 0 when
             f0 >= 4*64; after a hop or a reload of D, c is chosen afresh by the first rule
    fc  = f0 - su (c = +1), f0 + sd (c = -1), f0 (c = 0)
    fine = clamp(floor((fc + 2) / 4), 0, 1023)     saturated when the floor is outside 0..1023
    bank = B + c

o comes from a divider that serves one entry every 10 cycles, the entry in use every other
time and the rest in turn; an entry's o is current once converted with its present gain
after the last reload of D. The entry in use lags D by at most 20 cycles; any other entry by
at most 180 (at k = 0, at most 180 x 9.5e-7 of frequency).

Bandwidth. The accumulator moves 2^-(20+k) of frequency a cycle. Linearised by the detector
noise (sigma_e, rms phase error at the detector in output cycles) with an injection slope
beta', the loop's bandwidth is

    f_bw = 2^-(20+k) * sqrt(2/pi) * N / (beta' sigma_e) * f_ref / (2 pi)

At k = 0, N = 16, beta' = 0.5 and sigma_e = 1 ps (0.004 cycles at 4 GHz) that is 0.24 MHz,
and it stays below 1 MHz for sigma_e above 0.24 ps; each step of k halves it. For a frequency
step A larger than the noise the loop slews, taking A / 2^-(20+k) cycles. The loop model's
track_bandwidth row judges it at each corner.

## Lock detection

The div_clk domain counts rising edges in a 20-bit counter and publishes it in Gray code from
a flop; the reference domain samples it through two flops and converts it to binary (count
latency 3 cycles, the same at both ends of every window).

In TRACK, after 8 blanking cycles, back-to-back windows of W cycles. A window runs from an
`rclk` edge e0 to edge e0 + W; its count is the difference of the sampled count at those two
edges, the div_clk rising edges in W reference periods, exact to +-1 where an edge meets a
sample; its early count E counts the synchronised early samples at edges e0+1 .. e0+W.

- count good: |count - W| <= 1. A ring at N +- 1/2 counts W +- W/(2N), at least 2 away since
  W >= 64 >= 4N.
- balanced: W/4 <= E <= 3W/4. One-sided: E >= 15W/16 (early) or E <= W/16 (late).
- lock: a window with a good count and balanced signs.
- loss of lock: a second bad count in a row, or one-sided signs with the fine code saturated
  the same way at the window's end (early with fine saturated high, late with low).
- after a hop the first window is a pull-in window: it may declare lock, but never counts a
  miss or a loss (R5). Leaving TRACK clears lock.

A loss of lock also applies before the first lock: two bad counts in a row send an acquiring
loop back to BAND.

## Known limits

- A band search after a loss of lock rewrites the entry in use and reloads D with 0: the other
  entries keep base codes from the old conditions and lose the drift that D held, so a hop to
  them lands off by that drift until it is tracked or they are searched again.
- A pull-in longer than one window, with the fine code saturated in the direction of its
  signs, is taken as a loss of lock.
- The bank steps come from counts and are exact only to about 2 / (T times the step as a
  fraction) (40 % for a 0.5 % step at T = 1024); a carry then moves the ring by that error
  until tracking removes it. The transistor benches can write measured steps instead.
