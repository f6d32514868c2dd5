# kokinj logic: ports, registers and sequencer

The logic of kokinj is the SystemVerilog in `rtl/` (top `kokinj_logic`). It runs at the
reference rate on `rclk`, the reference that the pulse generator delays to just after the
rising-edge pulse, and counts the divider's output `div_clk` in a domain of its own. This page
is our contract with the power manager's register port, with the transistor loop through
d_cosim, and with the loop model's twin of the logic.

## Ports

In declaration order, which is d_cosim's order (inputs, then outputs, buses most significant
bit first). `timescale 1ps/1ps`; no `initial` blocks.

| port | dir | width | meaning |
|---|---|---|---|
| `rclk` | in | 1 | reference clock, 250 MHz, rising edge just after the rising-edge pulse |
| `rst_n` | in | 1 | active low, asynchronous assert, released inside through two `rclk` flops; resets the loop and the register file |
| `div_clk` | in | 1 | divider output; its rising edges are counted |
| `early_odd_r` | in | 1 | detector on p1/n1 (quadrature p3/n3), rising-edge decision: 1 = ring early at p1's crossing; two `rclk` flops |
| `early_odd_f` | in | 1 | the same detector's falling-edge decision; two `rclk` flops |
| `early_even_r` | in | 1 | detector on p0/n0 (quadrature p2/n2), rising-edge decision: 1 = ring early at p0's crossing; two `rclk` flops |
| `early_even_f` | in | 1 | the same detector's falling-edge decision; two `rclk` flops |
| `reg_we` | in | 1 | write strobe, taken at an `rclk` rising edge |
| `reg_addr` | in | 8 | register address (read and write) |
| `reg_wdata` | in | 16 | write data |
| `bank` | out | 7 | capacitor bank code; more code, more load, lower frequency |
| `fine` | out | 10 | fine load code, binary; more code, lower frequency |
| `ndiv` | out | 5 | N to the divider (8..16), taken by the divider at its next division boundary |
| `inj_en` | out | 1 | injection pulses on (TRIM, SKEW, INJECT, TRACK) |
| `dual` | out | 1 | falling-edge pulse on: DUAL set, in INJECT and TRACK only |
| `w` | out | 3 | pulse width code of the entry in use, or WIDTH's override |
| `trim` | out | 8 | smp trim: the trim search's trial code in TRIM, else the entry's trim; 128 the middle |
| `skew` | out | 8 | falling-edge delay: the skew search's trial code in SKEW, else SKEW; 128 the middle |
| `oe` | out | 1 | output enable: locked and in TRACK |
| `bias_en` | out | 1 | ring bias on (every state but OFF and HALT) |
| `locked` | out | 1 | lock flag |
| `reg_rdata` | out | 16 | read data |
| `reg_err` | out | 1 | OR of the sticky error flags (ERR) |

Every output for the analog side (`bank` to `locked`) leaves one output register clocked by
`rclk`, so codes, N, trim and skew change together at one edge (R6). While `rst_n` is low
every output is defined: bank 64, fine 512, ndiv 16, w 0, trim 128, skew 128, every enable
low, `reg_rdata` 0, `reg_err` 0 (case `reset_outputs_known`).

## Detector taps

The two detectors fire on the same smp. Each XORs two latches a quarter period apart, so its
decision is a square wave in the ring's timing lead tau at smp (period T/2, T the output
period): with tau measured from tap 2's null, the odd detector reads early for tau mod T/2 in
[0, T/4), the even one for (tau + T/8) mod T/2 in [0, T/4). Each has a stable null at its main
pair's crossing and, inverted, at its quadrature pair's. A two-bit tap in each table entry
picks one of the four, T/8 apart, for both edges:

    decision = (tap[0] ? early_even : early_odd) XOR NOT tap[1]

| tap | crossing at smp | decision | smp-to-pulse lead needed | stable null at tau |
|---|---|---|---|---|
| 0 | p3 | NOT early_odd | T/8 - 23 ps | 2T/8 |
| 1 | p2 | NOT early_even | 2T/8 - 23 ps | T/8 |
| 2 | p1 | early_odd | 3T/8 - 23 ps | 0 |
| 3 | p0 | early_even | 4T/8 - 23 ps | -T/8 |

The decision repeats every T/2, so tap 3 and a tap "-1" are one and the same: the tap counts
modulo 4. Every reader of the detector (the trim and skew searches, tracking, the lock windows,
the skew loop, EARLY and EARLY_F) takes this decision of the entry in use. The tap leaves the
output register beside `trim`, from the same entry (or from the trim search), so a hop or a
new trial switches both at one edge; the selection then uses that tap two edges later, when
the synchronised decisions made with the new trim arrive, and the hop's blanking and the
searches' settling cycles cover the decisions still on their way. The tap is not a port.

The register port is synchronous: a write is taken at the `rclk` rising edge where `reg_we`
is high and the synchronised reset is released. `reg_rdata` after an edge is the word at the
address present before that edge. `reg_err` follows the flags one clock later.

## Reset

`rst_n` resets everything, the register file included, to the values in the tables below; a
write while `rst_n` is low is lost. The power manager releases `rst_n` and then writes the
registers with EN clear, which keeps the loop in OFF. CTRL bit 15 (INIT) loads the same reset
values without a reset, in OFF or HALT only (R26).

## Register map

Global registers (R/W unless marked):

| addr | name | bits | reset | meaning |
|---|---|---|---|---|
| 0x00 | CTRL | [0] EN, [1] WARM, [15] INIT | 0 | EN: run (0 sends the sequencer to OFF at once). WARM: the table is valid (warm start); set by a cold start's last search. INIT (reads 0): load the reset values, then EN and WARM from the same write; refused outside OFF and HALT. Bits 14:2 must be 0 |
| 0x01 | RATIO | [4:0] | 16 | N, 8..16. In TRACK a new value is a hop |
| 0x02 | WIDTH | [2:0] code, [3] OVERRIDE | 0 | host override: with OVERRIDE set, `w` is this code at every ratio in place of each entry's WIDTH. A write clears every entry's trim (R12) and is refused while injecting |
| 0x03 | KGAIN | [3:0] | 2 | tracking shift k, TRACK_SHIFT_MIN..13: 2^-(20+k) of frequency a decision. TRACK_SHIFT_MIN is a localparam of `kokinj_regs`, 0 today (the lowest shift taken before it came in); it is to be set from the model's tracking bandwidth at every shift |
| 0x04 | WINDOW | [11:0] | 256 | W, reference cycles, 96..4095: lock windows, the band search's binary searches, each trial of the trim and skew searches. W >= 96 = 6N at N = 16, checked at every write (R27, R31) |
| 0x05 | BWIN | [15:0] | 4096 | T, the band window, 4096..65535: fine code, fine gain and bank steps (P3, P5) |
| 0x06 | DRIFT0_LO | [15:0] | 0 | drift loaded into the accumulator at a warm start, bits 15:0 |
| 0x07 | DRIFT0_HI | [15:0] | 0 | ... bits 31:16 (the format of D below) |
| 0x08 | STATUS (RO) | | 0x2000 | [2:0] state, [3] `locked`, [4] `oe`, [5] hop pending, [6] fine saturated, [7] a bank carry in use, [8] `dual`, [13:9] ratio in use, [14] WARM, [15] EN |
| 0x09 | ERR (W1C) | [12:0] | 0 | sticky flags, cleared by writing 1s; below |
| 0x0A | DRIFT_LO (RO) | | 0 | accumulator D, bits 15:0; reading it holds bits 31:16 for DRIFT_HI |
| 0x0B | DRIFT_HI (RO) | | 0 | D bits 31:16 as held by the last DRIFT_LO read |
| 0x0C | COUNT (RO) | | 0 | last lock window's div_clk count, bits 15:0 |
| 0x0D | EARLY (RO) | | 0 | last lock window's early decisions (both edges in dual-edge mode) |
| 0x0E | OUT_BANK (RO) | | | [6:0] `bank`, [12:8] `ndiv` |
| 0x0F | OUT_FINE (RO) | | | [9:0] `fine` |
| 0x10 | MISSES (RO) | | 0 | count windows outside +-1 of W, pull-in windows excluded (saturating) |
| 0x11 | LOSSES (RO) | | 0 | losses of lock (saturating) |
| 0x12 | DUAL | [0] | 0 | dual-edge mode (R10) |
| 0x13 | SKEW | [7:0], [15] found | 128 | skew code; the skew loop steps it in TRACK. A write, or a skew search, sets FOUND (read only) |
| 0x14 | EARLY_F (RO) | | 0 | last lock window's early_f decisions |
| 0x15 | SPEED (RO) | | 0 | the band search's speed count: div_clk edges over 4096 reference cycles at bank 0, fine 0, the divider at 16, injection off (saturating) |
| 0x16 | RECENTRE | [15:0] | 131 | re-centring trigger: the move of D since the trim of the entry in use, in units of 2^-17 of frequency (D's bits 31:16) that starts a re-centring (Re-centring). 131 is 0.0999 %, `RECENTRE_DRIFT_DEFAULT` = 0.001 of `model/loop.py` rounded: at ss the detector's null moves 1.06 ps per 1 % of the ring's drift, 0.11 ps between re-centrings, inside the 2.6 ps timing-error budget with its other parts (Re-centring). **0 disables re-centring.** Any value is taken, in any state |
| 0x17 | RECENTRES (RO) | | 0 | re-centrings begun since reset (saturating) |
| 0x18..0x1F | WLIMIT0..7 | [15:0] | below | width rule: code k fits ratio N when 16 SPEED >= N WLIMITk; refused during BAND |

The per-ratio table: address = 8 N + field, N = 8..16 (N = 8 at 0x40..0x46, N = 16 at
0x80..0x86). A write to any field of an entry fills its reciprocals again (Tracking), so a hop
to it or a warm start on it waits about 21 cycles after the write, then for its conversion:

| field | name | bits | reset | format |
|---|---|---|---|---|
| 0 | BANK | [6:0] | 64 | base bank code |
| 1 | FINE | [9:0] | 512 | base fine code |
| 2 | GAIN | [15:0] | 4096 | fine gain g = GAIN 2^-28 of frequency a fine LSB (UQ0.28), 1024..65535 |
| 3 | TRIM | [7:0] trim, [9:8] tap, [15] found | trim 128; tap 1 (N = 8..12), 2 (N = 13..16) | smp trim and detector tap, written together in one word; a write or a trim search sets FOUND (read only); a WIDTH write, or a new width for this entry, clears it and keeps trim and tap |
| 4 | STEP_UP | [11:0] | 0 | fine LSBs (UQ10.2, value / 4) that one bank code up removes; 0 = no carry up |
| 5 | STEP_DN | [11:0] | 0 | fine LSBs (UQ10.2) that one bank code down adds; 0 = no carry down |
| 6 | WIDTH | [2:0] | 0 | pulse width code, chosen by the band search (below); a write or a choice that changes it clears this entry's FOUND alone |

## Refusals and error flags

A refused write keeps the old value and sets its flag. The flags are sticky until written 1.

| ERR bit | set by |
|---|---|
| 0 | RATIO outside 8..16 |
| 1 | WIDTH, DUAL or SKEW written while injecting (TRIM, SKEW, INJECT, TRACK; R14) |
| 2 | WINDOW outside 96..4095, BWIN below 4096 |
| 3 | KGAIN below TRACK_SHIFT_MIN (0 today) or above 13 |
| 4 | GAIN below 1024 |
| 5 | a table or WLIMIT write during BAND, or a table write to the entry in use while injecting |
| 6 | a write to an unknown or read-only address |
| 7 | a value that does not fit its field: WIDTH > 15, an entry's WIDTH > 7, DUAL > 1, SKEW > 255, BANK > 127, FINE > 1023, TRIM > 0x3FF (any of bits 15:10, FOUND included), a step > 4095, CTRL bits 14:2 |
| 8 | band search: the ring cannot reach the ratio (the loop halts), or the fine-gain counts were not in order |
| 9 | band search after a loss of lock: the drift found is beyond +-25 % and was clipped |
| 10 | trim search: no tap's null inside the trim range after three tap steps (the entry keeps FOUND clear, the loop halts) |
| 11 | CTRL with INIT outside OFF and HALT (R26) |
| 12 | band search: even width code 0 is past the limit at a ratio; that entry takes code 0 and the loop goes on |

## Warm start (the settling run and `make loop-transistor`)

Pulse `rst_n` low (a falling edge: in simulation the divider's domain resets only on it while
its clock is still), release it, then one write per `rclk` cycle. Each entry's WIDTH goes before
its TRIM: a new width clears that entry's trim.

| # | addr | data | |
|---|---|---|---|
| 1..7 | 0x86, 0x80 .. 0x85 | WIDTH16, BANK16, FINE16, GAIN16, TRIM16, STEP_UP16, STEP_DN16 | entry N = 16, TRIM16 = tap 256 + trim; without TRIM the warm start searches it from the entry's tap |
| 8..14 | 0x46, 0x40 .. 0x45 | the same for N = 8 | for a hop to 8 |
| 15 | 0x03 | k | KGAIN |
| 16 | 0x04 | W | WINDOW |
| 17, 18 | 0x06, 0x07 | drift, low and high half | optional: a saved drift (D, LSB 2^-33) |
| 19, 20 | 0x12, 0x13 | 1, skew | dual-edge mode and its skew; without a SKEW write the warm start searches it |
| 21 | 0x01 | 16 | RATIO |
| 22 | 0x00 | 0x0003 | EN and WARM |

The widths written are those the band search chose (the table read back after a cold start, or
the rule below applied to the same speed count). A WIDTH write with OVERRIDE set, before the
entries, makes every ratio inject at one code instead.

Counted in `rclk` edges after the EN write (case `warm_start`, single-edge, W = 128):
`bias_en` at 2, INJECT at 9, `inj_en` at 10, TRACK at 13, `locked` and `oe` at 151, that is
TRACK + 8 blanking + W + 2. BIAS waits at least 8 cycles and until the entry's conversion is
current, which waits for the entry's reciprocals (Tracking): about 21 cycles after the entry's
last write. A fill starts only in a clock without a table write: where the host leaves a clock
between writes, the entry in use is best written first; with a write on every clock (the
benches' warm start) the fill waits for the last table write, and inj_en rises 21 edges after EN
(settling pre-runs of the sign-off run of e5e5ceb).

A cold start: RATIO, KGAIN, WINDOW, BWIN and DUAL as wanted, then CTRL = 0x0001.

## Sequencer

States (STATUS[2:0]): OFF 0, BIAS 1, BAND 2, INJECT 3, TRACK 4, TRIM 5, SKEW 6, HALT 7.

| state | outputs | leaves |
|---|---|---|
| OFF | enables low; codes of the entry in use | EN: to BIAS, D loaded with DRIFT0 (WARM) or 0; WARM clear starts a cold start at ratio 8 |
| BIAS | `bias_en` | after 8 cycles: a cold start to BAND; else, once the ratio in use equals RATIO (a re-centring: whatever RATIO holds) and its conversion is current, to TRIM (a re-centring, D moved past RECENTRE since the entry's trim, or its trim missing), SKEW (dual-edge, SKEW not found) or INJECT |
| BAND | `bias_en`; search codes (bank 0, fine 0 and `ndiv` 16 during a speed count; a re-centring's count: the codes in use); `inj_en`, `oe` low | done: a new entry to TRIM; with a valid table (kept base codes), or a re-centring's count, to BIAS with the drift found; a ratio out of reach to HALT |
| TRIM | `inj_en`, `dual` low, tracking held, trial trims and taps | done: a cold start's next ratio to BAND; after the last, WARM set, to BIAS; else to BIAS; no null at any tap: ERR bit 10, HALT |
| SKEW | `inj_en`, `dual` low (the falling smp still fires), trial skews | done: to INJECT |
| INJECT | `inj_en`, `dual` (DUAL); codes of the entry plus D | after 4 cycles: to TRACK |
| TRACK | as INJECT; tracking, lock windows, skew loop; `oe` = `locked` | loss of lock: to BAND for the ratio in use (`oe` low); a RATIO write: a hop, or to TRIM when the new entry has no trim; D moved past RECENTRE since the entry's trim: a re-centring, to BAND (below) |
| HALT | every enable low | EN clear |

A cold start searches every ratio from 8 to 16 (band, then trim), then the skew at the ratio
in use in dual-edge mode, and only then turns the falling pulse on (R10, R14).

A search belongs to the state that started it. When the state leaves BAND, TRIM or SKEW, or EN
falls, the band, trim or skew search stops at once, and nothing it would have produced is taken:
no table or skew write, no drift load, no band or trim error flag (R25). A loss of lock whose band
search is cut short by EN therefore leaves the table and the flags as they were, and a warm start
after it relocks on them (case `en_cleared_during_band_search`).

Hop: a valid RATIO write in TRACK. The ratio in use follows once the new entry's conversion
is current (at most 8 edges with a bank carry; about 21 more when the entry was written just
before and its reciprocals are still being filled, case `hop_waits_for_reciprocals`); one edge
later `ndiv`, `bank`, `fine`, `w`, `trim` and
the tap leave the output register together (R31). Every entry keeps its own width and trim, so a
hop after a cold start needs no trim search. The lock windows are dropped and restart after 8 blanking
cycles; tracking and the skew loop hold through the blanking and the first (pull-in) window;
`locked` and `oe` stay high.

## Band search

With injection off and the divider at N, counting div_clk edges over windows of W or T
reference cycles, each counted from the sixth edge after its codes are set, after the speed count
and the width choice where there is one (Pulse width, below):

1. bank, binary search from bit 6, fine at 512: a trial bit stays when the window counts more
   than W (ring too fast); then b* or b* + 1, whichever counts nearer to W;
2. fine, binary search from bit 9 at that bank (window W), giving F;
3. over T: c(b, F), c(b, 0), c(b, 1023) and, for a new entry, c(b + 1, F) and c(b - 1, F);
4. GAIN = (c(b,0) - c(b,1023)) 2^28 / (T 1023), limited to 1024..65535;
   STEP_UP = 4 1023 (c(b,F) - c(b+1,F)) / (c(b,0) - c(b,1023)), STEP_DN likewise;
5. the fine code centred on the long count: F' = 4 F + 4 1023 (c(b,F) - T) /
   (c(b,0) - c(b,1023)) in quarter LSBs;
6. F' outside the fine range (a coarse bank search that missed by more than the overlap):
   the bank walks by the steps until F' fits, and step 3 repeats at the new bank, at most
   twice; still outside, or the bank at its end: the ring cannot reach the ratio, ERR bit 8,
   HALT.

A new entry (cold start, or a loss of lock without WARM) gets BANK, FINE, GAIN and the steps;
its trim is searched next. After a loss of lock with WARM set the entry is kept (P2, R11):
the difference between the found and the base codes, in quarter LSBs at the base bank,

    dq = F' - 4 F_base + (b - B) * (b > B ? STEP_UP : STEP_DN)

becomes the drift D = dq * GAIN * 16 (clipped to +-(2^31 - 1), ERR bit 9), and the loop goes
back through BIAS and INJECT to TRACK with it; where that drift has moved past RECENTRE since the
entry's trim, BIAS sends it through the trim search first (Re-centring).

The divisions of steps 4 and 5 are restoring, one quotient bit a clock (48 clocks each, case
`band_search_divisions`), so each pass of step 3 adds about 200 clocks for its four divisions.
Duration per ratio, in reference cycles, about 19 (W + 6) + 5 (T + 6) + 200, plus 5 (T + 6) + 200
for each repeat of step 3, plus the trim search; the speed count and the width choice add 4102
cycles and up to 72 clocks at the head of a cold start. A cold start at W = 256, T = 4096 took
262,287 cycles to TRACK at 49 % duty and 262,286 at 51 % (1.05 ms; cases `cold_start_each_ratio`,
`cold_start_duty_51`). The landing is exact to about one count in T (0.025 % at 4096) plus
the fine gain's error times the centring step: on the model's ring every ratio landed within
0.013 % and the hops between them within 0.021 %.

## Pulse width

The pulse width is a field of each table entry, chosen by the band search (R24, R31). The
injection curve folds at the half turn once the pulse passes about 0.24 of the output period:
at ratio 16 a 59.7 ps pulse at tt and a 61 ps pulse at ss put the curve's retard extreme at the
fold, and a 92 ps pulse at ss nearly resets the ring's phase. A narrower pulse costs mostly
retard, which the range below has to spare (the first-cut curves at ss gave the same advance,
-0.51 rad, from 20 to 60 ps). So each ratio gets the widest code whose pulse stays within 0.22 of
its output period everywhere in -40 to 125 C, a tenth below the fold.

The pulse chain and the ring are both gate delays, so a code's pulse times the ring's speed at a
fixed code changes little from die to die. The band search measures the speed first:

- at the head of a cold start (and of a new entry's search after a loss of lock without WARM) it
  counts div_clk over 4096 reference cycles at bank 0, fine 0, with the divider at 16 and
  injection off (SPEED). Bank 0 and fine 0 are used because the ring's load there is mostly its
  own devices, as the pulse chain's is;
- it then gives every entry (or the new entry alone) the widest code k with
  16 SPEED >= N WLIMITk, one code a clock. When not even code 0 fits, the entry takes code 0 and
  ERR bit 12 is set; the loop goes on;
- a kept entry (a loss of lock with WARM) keeps its width.

The limits hold the swing over temperature, since a part is calibrated at one temperature and
used at all the others. For each process the code's widest pulse over -40 to 125 C is taken
against its ring's fastest speed over the same range, and the largest over the processes sets
WLIMITk = ceil(4096 Q_k / 0.22) (`model/width.py`, `width_limits`). Against one die at one
temperature this is a margin of 14.8 % at every code, set by ff (ring 9.21 GHz at -40 C and
8.02 GHz at 125 C, pulse widest at 125 C). At every process the ring is fastest cold and the pulse widest hot
(ss: 4.797 GHz at -40 C, 4.271 GHz at 125 C), so one die at one temperature never meets the pair
the rule takes: the rule is conservative by the swing.

Measured runs: pulse chain widths (both edges, middle trim and skew) and the whole deck at bank 0,
fine 0 with injection off, each process at its corner's supply and capacitor spread
(`tests/cases/width_rule_measured.json`; development runs of `loop_run.measure_widths` and the
fixed-code deck on the cells of the bias that holds in the cold and the one-fin bank switches):

| process | temp, C | ring at bank 0, fine 0, GHz | SPEED | code 0, ps | code 3, ps | code 7, ps |
|---|---|---|---|---|---|---|
| tt | -40 | 6.738 | 6899 | 31.7 | 59.6 | 96.1 |
| tt | 25 | 6.314 | 6465 | 34.5 | 65.1 | 105.3 |
| tt | 125 | 5.898 | 6039 | 37.8 | 71.7 | 115.8 |
| ss | -40 | 4.797 | 4912 | 44.1 | 84.3 | 138.1 |
| ss | 125 | 4.271 | 4373 | 52.9 | 102.1 | 167.0 |
| ff | -40 | 9.205 | 9425 | 23.3 | 43.3 | 68.6 |
| ff | 125 | 8.015 | 8207 | 27.5 | 51.5 | 81.7 |

Reset values (Q_k in periods of the ring at the fixed code):

| code | WLIMIT reset | Q_k |
|---|---|---|
| 0 | 4745 | 0.2549 |
| 1 | 6181 | 0.3320 |
| 2 | 7632 | 0.4099 |
| 3 | 9115 | 0.4896 |
| 4 | 10535 | 0.5658 |
| 5 | 12013 | 0.6452 |
| 6 | 13462 | 0.7231 |
| 7 | 14915 | 0.8011 |

A ring or pulse generator redesign changes these reset values only: `benches/width_limits.py
--write` records the seven runs again (about 15 minutes on two cores) and prints the limits that
`width_limits` gives for them. A test checks that the RTL's reset values are the function's on the
recorded runs.

The rule on each run's own count gives these codes (a star: past the limit, code 0 and ERR bit
12), and the pulse at ratio 16 at that corner and temperature:

| process | temp, C | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 | pulse at 16, ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 6 | 5 | 4 | 3 | 3 | 2 | 2 | 1 | 1 | 41.0 |
| tt | 25 | 5 | 4 | 3 | 3 | 2 | 2 | 1 | 1 | 1 | 44.7 |
| tt | 125 | 5 | 4 | 3 | 2 | 2 | 1 | 1 | 1 | 0 | 37.8 |
| ss | -40 | 3 | 2 | 2 | 1 | 1 | 0 | 0 | 0 | 0 | 44.1 |
| ss | 125 | 2 | 2 | 1 | 1 | 0 | 0 | 0 | 0* | 0* | 52.9 |
| ff | -40 | 7 | 7 | 7 | 6 | 5 | 4 | 4 | 3 | 3 | 43.3 |
| ff | 125 | 7 | 6 | 5 | 4 | 4 | 3 | 3 | 2 | 2 | 43.7 |

At ss and 125 C ratios 15 and 16 do not fit even code 0 within the limit that ff's swing sets
(52.9 ps at 125 C is 0.212 of the period at ratio 16 on that die itself): the pulse chain's
narrowest code is too wide at ss for the rule's margin. Case `width_choice_three_speeds`
runs the rule in the RTL on the model's ring scaled to each corner's speed.

## Trim and skew searches

Injection on (rising pulse only), tracking held. Binary search over the 8-bit code from 128,
one trial of W decisions each after 6 settling cycles, keeping a trial bit while the
decisions stay on the low side (trim: more early_r than not, since a larger trim means fewer
early decisions; skew: fewer early_f than not, since a larger skew means more); then the
found code and the next are measured again and the one nearer balance is taken (10 trials).
The skew goes to SKEW with FOUND; the trim and the tap it was found with go to the entry in
use with FOUND.

The trim search starts from the entry's tap (its reset tap, or the last one found or
written). Each detector's decision is a square wave in the trim, stable and unstable nulls
T/4 apart, so over a wide range the low side is not one interval:

- the search only settles on a stable null (early majority below the code, late above). The
  bits end on a code c that was measured on the low side (the last kept trial), and c + 1
  was always one of the refused trials, measured on the high side: with c ending in k ones,
  c + 1 is the trial of bit k on the same upper bits. So they end on a pair low at c, high at
  c + 1, which an unstable null (late below, early above) never gives; the two ends of the
  range (c = 255, or no bit kept and code 0 untried) are the only other endings.
- ended at 255 still on the low side (more lead wanted than the trim gives): the tap steps
  down by one (T/8 less lead), and the search runs again from 128;
- ended at 0 on the high side (less lead wanted): the tap steps up by one;
- at most three tap steps (every other tap once); a fourth: ERR bit 10, the entry's FOUND
  stays clear, the loop halts. A range of at least T/8 holds one tap's null, and each step
  brings the nearest by T/8, so two steps suffice there (case `trim_search_stable_null`); on
  a narrower range the steps may go back and forth between the two taps either side of it
  (case `trim_search_no_null_halts`).
- where T/4 is shorter than 128 codes (a range wider than T/2, every tap's null inside, as at
  ratio 16 on a 0.5 ps trim) the bits cannot reach either end, which needs one side over
  128 codes from 128 on: the search keeps its tap.

A search takes 10 (W + 6) reference cycles a tap tried.

## Tracking

D is one signed 32-bit accumulator, LSB 2^-33 (+-25 %): the fractional change of the
ring's drive (frequency times load) since calibration, held once for every ratio; base codes
are never written by tracking (R4). Each `rclk` cycle in TRACK outside blanking, with `v` the
number of early decisions less the late ones (early_r alone, or early_r and early_f in
dual-edge mode):

    D <- clamp(D + v * 2^(13 - k), -(2^31 - 1), 2^31 - 1)

except that D holds when v > 0 and fine is saturated high, or v < 0 and saturated low. The
range covers the ring's whole move over -40 to 125 C at any corner (14.5 % at ss at its 2 GHz
codes; the design review, R11). The offset's limit, 2^17 - 1 quarter LSBs, is 25 % at G = 2048
and 12.5 % at the least gain, G = 1024. For
entry n (BANK B, FINE F, GAIN G, STEP_UP su, STEP_DN sd):

    o   = sign(D) * floor(|D| / (8 G))         quarter LSBs, limited to +-(2^17 - 1)
    f0  = 4 F + o
    rem(c) = f0 - c su (c > 0), f0 + |c| sd (c < 0)
    fresh carry (a hop, a reload of D): c = ceil((f0 - 3963) / su) when f0 >= 4*991,
             -ceil((129 - f0) / sd) when f0 <= 4*32, else 0, within the bank's ends
    then one code a clock: back towards 0 when rem(c -+ 1) is <= 4*959 (c > 0) or >= 4*64
             (c < 0); on when rem(c) >= 4*991 (up) or <= 4*32 (down)
    fine = clamp(floor((rem(c) + 2) / 4), 0, 1023)     saturated outside 0..1023
    bank = B + c

No divider works inside a clock. Each entry holds three reciprocals beside its fields, filled
by restoring division one quotient bit a clock, the three side by side, whenever the entry is
written (any field, a band search's write or INIT):

    rg = floor(2^28 / G)      ru = floor(2^18 / su)      rd = floor(2^18 / sd)

A fill takes 19 steps and is current about 21 cycles after the write; it serves one entry at a
time, the target of a hop first, then the entry in use, then the lowest entry waiting, and it
starts again when its entry is written on the way. A conversion then takes multiplies only, one
pipeline stage a clock, and gives the floor divisions above exactly:

| clock | stage |
|---|---|
| 1 | start: m = floor(\|D\| / 8) and the entry's rg taken |
| 2 | estimate q' = floor(m rg / 2^28), the quotient or one below it (m <= 2^28) |
| 3 | correction: q = q' + 1 where m - q' G >= G |
| 4 | o, f0 and the carry's need; without a carry, o lands (c = 0) |
| 5 | carry estimate c' = floor(n ru / 2^18), n = f0 - 3964 + su (or 128 - f0 + sd) below 2^18 |
| 6 | correction c = c' + 1 where n - c' su >= su, within the bank's ends; o and c land |

The converter serves one entry at a time, the entry in use every other time. It takes an entry
only when the entry's reciprocals are current, so a hop or a warm start to an entry just
written waits for the fill first. An entry is current once converted after the last reload of D
or write to the entry.

Bandwidth: the accumulator moves 2^-(20+k) of frequency a decision; linearised by the
detector noise sigma_e (output cycles) with injection slope beta',

    f_bw = 2^-(20+k) * sqrt(2/pi) * N / (beta' sigma_e) * f_ref / (2 pi)   (doubled in dual-edge mode)

## Re-centring

The detector's null moves with temperature at a fixed trim (the smp-to-pulse path's gate delay:
5.8 ps from 25 to 125 C at tt before the eight-bit trim, against the 2.6 ps timing-error budget;
the design review, R32). Tracking parks the ring where the moved null balances, off N f_ref, and
a trim search with tracking held finds the old null again. So the logic re-centres by count,
with oe low, and only then searches the trim:

- trigger: each entry keeps the high half of D (bits 31:16, 2^-17 of frequency) at its last
  trim search; a warm start's load of DRIFT0 (and a cold start's load of 0) sets every entry's
  to the loaded value, since the table's trims go with the drift saved beside them. In TRACK,
  outside the lock windows' blanking, not in the clock of a hop and with no hop waiting, once
  |D[31:16] - the entry's| > RECENTRE, the re-centring begins at the next division boundary
  (an `rclk` edge whose synchronised div_clk count moved; in lock every cycle holds one);
- count: the state goes to BAND, so `oe` and `inj_en` fall at the next edge and tracking and
  the lock windows stop. The codes in use (the entry's base codes plus D's conversion, bank
  carry included) and N stay; after the band search's 6 settling cycles the div_clk edges are
  counted over T (BWIN). A ring counting c is (c - T) / c fast, so D takes that fraction more
  load, D' = D + (c - T) 2^33 / c, by the band search's restoring divider (48 steps, one a
  clock), clipped to +-(2^31 - 1) (ERR bit 9). The base codes are kept: the correction is
  stored as drift, as a loss of lock stores its own;
- trim: BIAS waits for D's conversion (6 or 7 cycles), then TRIM searches the entry's trim from its
  tap with injection on (rising pulse only) and tracking held, and stores trim and tap with
  FOUND, and the entry's reference takes D;
- then BIAS, INJECT (4 cycles) and TRACK: the lock windows restart after their 8 blanking
  cycles, and `oe` rises with `locked`, one window later.

Duration, in reference cycles from the edge where the state leaves TRACK to `oe` high:
(T + 59) counting, 6 or 7 in BIAS, 10 (W + 6) + 3 searching (one tap tried), 4 in INJECT, 8 + W + 2
to lock, about T + 11 W + 144: 5647 cycles (22.6 us) at W = 128, T = 4096 in case
`recentre_temperature_drift`, so 7056 (28.2 us) at the reset values W = 256, T = 4096, and 5296
(21.2 us) at W = 96. `oe` is low for all of it. A trim search that steps the tap adds 10 (W + 6)
a step.

A RATIO write during a re-centring waits: the ratio in use stays through the count and the trim
search, the trim found is stored for that entry, and BIAS then takes the new ratio, as at a warm
start, and goes on to INJECT and TRACK at it (case `recentre_hop_waits`: a write 300 cycles into
the count, N 12 5511 cycles after the start, lock at 12 at 5654). A re-centring does not begin
while a hop waits for its conversion, nor in the hop's own clock or blanking. A hop to an entry
whose trim predates a move of D past RECENTRE lands as any hop and is followed, after its 8
blanking cycles, by that entry's re-centring (cases `drift_loss_4pct_then_hop`,
`drift_loss_10pct`). EN low cancels a re-centring as any search: nothing of it is taken.

RECENTRE = 0 disables it (case `recentre_disabled`: a 1.5 % ramp in TRACK, no re-centring, lock
and oe held). RECENTRES counts the re-centrings begun.

Measured in cocotb on the model's ring (example block data, ratio 16, dual-edge, k = 0,
W = 128), the detector's null moved 0.8 ps per 1 % of the ring's drift (the rough tt figure):

| case | figure |
|---|---|
| `recentre_temperature_drift` | ring slowed 0.5 ppm a cycle: re-centring 2302 cycles into the ramp at a ring drift of -0.115 % (D -0.100 %, trigger 0.0999 %); count 4155 cycles, BIAS 6, trim search 1343, oe low 5647 cycles (22.6 us); ring +0.0080 % from 16 f_ref after the count (one count in T is 0.0244 %); trim 165 to 166 |
| `recentre_null_drift` | RECENTRE 0 and a 3 % ramp: the null moved +2.40 ps, tracking parks the ring +0.094 % (3.9 counts in T) off 16 f_ref; the reset RECENTRE written back: re-centred in 5650 cycles, ring +0.021 % after the count, +0.050 % once tracking holds it at the new trim's null (trim 165 to 164, null +2.18 ps to +1.20 ps from the injection's zero) |

After a re-centring the ring's free-running offset is the count's residue (up to one count in
T, 0.024 % at 4096), and tracking then holds the null that the trim search found at the phase
where that residue puts the ring, within a trim step: in `recentre_null_drift` 0.050 %, 1.2 ps.
The count's residue is one of the parts of the 2.6 ps budget (the architecture, Budgets); a
larger BWIN halves it per doubling, at the cost of T more cycles with oe low.

Reset trigger: 0.1 % of frequency. At ss the blocks bench measured the detector's null moving
12.66 ps from 125 to -40 C at a fixed trim, 1.06 ps per 1 % of the ring's own drift (CI run of
9fa3273). The 2.6 ps timing-error budget (the architecture, Budgets) holds at ss, row
detector_timing_budget of the same run:

| part | ps |
|---|---|
| detector, systematic | 0.78 |
| detector, 3 sigma | 0.62 |
| half a trim step | 0.42 |
| count's residue | 0.54 |
| null's drift between re-centrings, at 0.1 % | 0.11 |
| sum | 2.46 |

Rate: the ring's free-running frequency moves 14.5 % from 125 to -40 C at ss (its 2 GHz codes;
12 % at its 4 GHz codes, 12.7 % at ff), so a full swing from one end to the other takes about 145
re-centrings at the reset trigger, one per 0.1 % of drift, about one per 1.1 C. Each holds oe low
for the duration above: about 22 us at W = 128 (5647 cycles, 22.6 us, in
`recentre_temperature_drift`).

## Lock detection and the skew loop

The div_clk domain counts rising edges in a 20-bit Gray-coded counter; the reference domain
samples it through two flops (latency 3 cycles, the same at both ends of a window). In TRACK,
after 8 blanking cycles, back-to-back windows of W cycles:

- count good: |count - W| <= 1 (a ring at N +- 1/2 counts W +- W/2N, at least 3 away at W >= 96, so an edge in the synchroniser's aperture at each end of the window still leaves it outside);
- balanced: W/4 <= E <= 3W/4 of the decisions (W, or 2W in dual-edge mode);
- lock: a window with a good count and balanced signs;
- loss of lock: a second bad count in a row, or one-sided signs (15/16) with fine saturated
  the same way; the first window after a hop is a pull-in window that never counts a miss or
  a loss (R5);
- skew loop (dual-edge): at the end of each window outside pull-in, more early_r than early_f
  by more than one steps SKEW up, more early_f than early_r by more than one steps it down.

## Timing at the slow library

`make logic-map` (`rtl/map/`) maps the logic with yosys (the slang reader, Booth multipliers,
ABC against the 4000 ps period with its buffering and sizing) to ASAP7's RVT slow library
(SS, 0.63 V, 100 C) and times it with OpenSTA, with no placement, wires or clock tree. It is a
development run of about two minutes and gates nothing; the flow rows of the sign-off stay open.
Constraints (`rtl/map/kokinj_logic.sdc`): `rclk` 4000 ps and `div_clk` 2000 ps, asynchronous;
the Gray count into the synchroniser at most 2000 ps; the detector inputs and `rst_n` false.

| figure | divider, 8 steps a clock | reciprocals and multiplies (commit b92f1bd) |
|---|---|---|
| worst `rclk` path, ps | 4147 (the drift divider's remainder) | 3095 (ratio in use to the band's drift word) |
| worst into the tracking, ps | 4147 | 2775 (ratio in use to the carry) |
| worst into the band search, ps | 3690 (its divider, 4 steps a clock) | 3095 |
| worst `div_clk` path, ps | 756 | 726 |
| cells | 28,671 | 38,024 |
| flip-flops | 2,394 | 3,078 |

With the re-centring (its trigger, the entries' references and the count's correction through
the band search's divider; development run on commit 1bd66c1, 2 minutes of one core) the worst
`rclk` path is 3077 ps (ratio in use to the band's drift word, slack 889 ps), into the tracking
2907 ps, into the sequencer 2983 ps, `div_clk` 726 ps; 40,073 cells and 3,266 flip-flops (188
more, mostly the nine entries' 16-bit references).

With the drift word at 2^-33 (the gain's reciprocal one bit wider, the conversion's quotient one
bit wider; development run on commit 4af302a, 2 minutes of one core) the worst `rclk` path is
3171 ps (ratio in use to the band's drift word, slack 794 ps), into the tracking 2953 ps, into
the sequencer 3020 ps, `div_clk` 726 ps; 40,856 cells and 3,279 flip-flops.

In the map of 042182b the stages of a conversion came to 1.9 to 2.2 ns each, a reciprocal's
step to 2.4 ns. The
reciprocal tables (56 bits an entry) and the fill account for most of the added flip-flops.
The same logic mapped before the reciprocal unit shared the divider's steps (commit 042182b) gave
2855 ps and 37,936 cells: ABC's result moves with the netlist's structure by a few hundred ps.

Not covered by this run:

- the synchronised reset drives every flip-flop's clear through one unbuffered net, so its
  recovery check reads 14 ns; the buffer tree belongs to placement;
- the register port has no input or output delays, so its paths from and to the pins are not
  timed, and no hold check is meaningful without a clock tree.

## Known limits

- A hop to an entry whose trim was found at a drift now more than RECENTRE away is followed by
  that entry's re-centring, oe low for its duration: each entry's trim follows the drift only
  when that entry is in use.
- The re-centring leaves the ring within the count's residue (one count in T) of N f_ref, and
  the trim search then sets the null at that ring's phase; the residue stays until the next
  re-centring.

- The drift is converted linearly with one gain and one step an entry. On the model's ring a
  4 % drift found at 16 was stored as -4.07 % and a hop to 8 landed +0.043 % off; 10 % was
  stored as -10.12 % and the hop landed +0.075 % off (cases `drift_loss_4pct_then_hop`,
  `drift_loss_10pct`): within the locking range, but the second outside the 0.05 % hop
  budget; tracking removes the rest. At 14.5 %, the ring's move over temperature at ss, the
  drift was stored as -14.67 % (unclipped, within the word's +-25 %) and the hop to 8 landed
  +0.096 % off and held lock (case `drift_load_14pct_then_hop`, a listed miss against the hop
  budget).
- A carry moves the ring by the difference between the step measured at the base fine code
  and the step where it carries (9.3 fine LSBs, 0.016 %, up and 5.7 LSBs down at ratio 16 on
  the model's ring, case `track_carry_and_hysteresis`) until tracking follows.
- The trim and skew searches are binary searches with a final pick of the better of two
  neighbouring codes, not a walk of one step a window.
- A pull-in longer than one window, with fine saturated in the direction of its signs, is
  taken as a loss of lock.
