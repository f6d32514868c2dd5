# kokinj datasheet

kokinj is an injection-locked ring clock multiplier for the tiles of a many-core accelerator. It
multiplies a shared 250 MHz reference by N = 8 to 16 into one tile's clock, 2.0 to 4.0 GHz in
250 MHz steps, and hops between ratios by loading stored codes, with no relock. It is a
pre-layout design on the ASAP7 predictive FinFET models at 0.7 V +-5 % and -40 to 125 C. Every
figure here is from the schematic (transistors with junction areas and estimated wire loads),
from the loop model fed by that schematic's block benches, or from the RTL's cocotb bench. None is
from an extracted layout.

A narrow pulse cut from each reference edge, rising and falling, drives one nMOS (96 fins) across
the outputs of stage 0 of a four-stage pseudo-differential ring. Injection therefore sets the
output's phase twice every reference cycle. Two slow digital loops run at the reference rate. The
first keeps the ring's free-running frequency centred in its locking range with a 7-bit
switched-capacitor bank and a 10-bit fine load. The second keeps the falling-edge pulse half a
reference period after the rising one with an 8-bit skew delay. Two bang-bang detectors sample
the ring's eight nodes just before each pulse, and a 2-bit tap per ratio picks one of four
crossings, T/8 apart, so that the 8-bit smp trim reaches the null at every ratio (design review
D7).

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

The main run is the CI run of 9fa3273: `.ci/run` on a clean clone of commit 9fa3273, 8 cores,
101 minutes, verdict SIGNOFF OPEN. Its outputs are build/signoff/kokinj/spec/ of that clone:
table.md and values.csv, and per bench and corner BENCH/CORNER/command.log (every printed
figure) with the blocks bench's block_data.json, model_figures.json and table_rtl.json. Every
table below names its run and, where it matters, the figure's printed name. Figures from other
runs say which. Corners are the specification's: tt 0.70 V 25 C; ss 0.665 V 125 C, capacitors
+10 %; ff 0.735 V -40 C, capacitors -10 %.

## Ports

The IP is the analog deck (blocks/kokinj.spice) and the logic (rtl/, top `kokinj_logic`). Its
pins to the tile and to the power manager:

| port | dir | width | function |
|---|---|---|---|
| `ref_in` | in | 1 | 250 MHz reference, edges up to 100 ps, duty 50 +-1 % |
| `clk_out` | out | 1 | tile clock, N f_ref, gated by `oe`, low until lock except for one pulse that can pass as the ring starts (`bias_en` rising), before the gate's synchroniser has been clocked; load 20 fF plus wires |
| `rclk` | out | 1 | the reference just after the rising-edge pulse; the logic and the register port run on its rising edge |
| `rst_n` | in | 1 | active low, asynchronous assert, synchronised release; resets loop and registers |
| `reg_we` | in | 1 | register write strobe, taken at an `rclk` rising edge |
| `reg_addr` | in | 8 | register address |
| `reg_wdata` | in | 16 | write data |
| `reg_rdata` | out | 16 | read data, the word at the address before the last edge |
| `reg_err` | out | 1 | OR of the sticky error flags |
| `locked` | out | 1 | lock flag |
| `vdd_ref` | supply | | refbuf and pulse generator, 0.7 V |
| `vdd_ring` | supply | | ring bias (and through it the ring) |
| `vdd_det` | supply | | both detectors |
| `vdd_div` | supply | | divider and its dummy gates |
| `vdd_out` | supply | | output buffer and its dummy gates |
| `vss` | ground | | |

Between the logic and the analog deck run `bank[6:0]`, `fine[9:0]`, `ndiv[4:0]`, `inj_en`,
`dual`, `w[2:0]`, `trim[7:0]`, `skew[7:0]`, `oe` and `bias_en` one way, all from one output
register on `rclk`, and `div_clk` and the four detector decisions the other. doc/registers.md,
Ports, gives them in d_cosim's order with their reset values.

## Registers

Global registers. Reset values are the RTL's (doc/registers.md, Register map, has every bit):

| addr | name | reset | function |
|---|---|---|---|
| 0x00 | CTRL | 0 | [0] EN run, [1] WARM table valid (warm start), [15] INIT load reset values (OFF or HALT only) |
| 0x01 | RATIO | 16 | N, 8 to 16; a write in TRACK is a hop |
| 0x02 | WIDTH | 0 | [2:0] width code, [3] OVERRIDE: one width at every ratio in place of each entry's |
| 0x03 | KGAIN | 2 | tracking shift k: 2^-(20+k) of frequency a decision, k = 0 to 13 |
| 0x04 | WINDOW | 256 | W, reference cycles: lock windows, the band search's binary steps, each search trial; 96 to 4095 |
| 0x05 | BWIN | 4096 | T, the band window, 4096 to 65535: fine code, gain, bank steps, re-centring count |
| 0x06, 0x07 | DRIFT0_LO, _HI | 0 | drift loaded at a warm start |
| 0x08 | STATUS (RO) | 0x2000 | state, `locked`, `oe`, hop pending, fine saturated, bank carry, `dual`, ratio in use, WARM, EN |
| 0x09 | ERR (W1C) | 0 | sticky flags: refused writes, band search out of reach (bit 8), drift clipped (9), no trim null (10), width past limit (12) |
| 0x0A, 0x0B | DRIFT_LO, _HI (RO) | 0 | drift accumulator D, LSB 2^-33, +-25 % |
| 0x0C, 0x0D, 0x14 | COUNT, EARLY, EARLY_F (RO) | 0 | last lock window's count and decisions |
| 0x0E, 0x0F | OUT_BANK, OUT_FINE (RO) | | codes and N in use |
| 0x10, 0x11 | MISSES, LOSSES (RO) | 0 | count misses, losses of lock (saturating) |
| 0x12 | DUAL | 0 | dual-edge injection (the locking range row needs it) |
| 0x13 | SKEW | 128 | skew code, [15] found; the skew loop steps it in TRACK |
| 0x15 | SPEED (RO) | 0 | the band search's speed count (bank 0, fine 0, N 16, 4096 cycles) |
| 0x16 | RECENTRE | 131 | re-centring trigger, 2^-17 of frequency (131 = 0.0999 %); 0 disables |
| 0x17 | RECENTRES (RO) | 0 | re-centrings begun |
| 0x18 to 0x1F | WLIMIT0..7 | 4745 ... 14915 | width rule: code k fits N when 16 SPEED >= N WLIMITk |

Per-ratio table at address 8 N + field (N = 8 at 0x40, N = 16 at 0x80):

| field | name | reset | format |
|---|---|---|---|
| 0 | BANK | 64 | base bank code |
| 1 | FINE | 512 | base fine code |
| 2 | GAIN | 4096 | fine gain, GAIN 2^-28 of frequency a fine LSB |
| 3 | TRIM | 128, tap 1 (N 8 to 12) or 2 (13 to 16) | [7:0] trim, [9:8] tap, [15] found |
| 4, 5 | STEP_UP, STEP_DN | 0 | fine LSBs (value / 4) one bank code up removes, down adds; 0 = no carry |
| 6 | WIDTH | 0 | pulse width code, chosen by the band search |

## Frequency plan and code tables

The ring covers the plan at every corner with the band search's tuning (blocks bench, CI run of
9fa3273; the temperature ends from the range bench of the same run):

| figure (printed name) | tt | ss | ff |
|---|---|---|---|
| lowest ring frequency, GHz (ring_fmin_ghz) | 1.211 | 0.759 | 1.901 |
| highest ring frequency, GHz (ring_fmax_ghz) | 6.285 | 4.262 | 9.138 |
| at the unpaired temperature end, GHz (range bench) | | 4.805 highest, -40 C | 1.546 lowest, 125 C |
| least overlap of adjacent bank codes, % (band_overlap_pct) | 1.15 | 2.11 | 0.61 |
| bank code near 4 GHz (bank_near4g) | 23 | 2 | 50 |
| largest bank step near 4 GHz, % | 1.79 | 1.94 | 1.39 |
| fine LSB near 4 GHz, ppm | 47.2 | 66.2 | 28.9 |
| fine range near 4 GHz, % | 4.57 | 6.36 | 2.83 |
| worst fine DNL, LSB | 0.032 | 0.107 | 0.025 |
| ring's drift to -40 C / to 125 C, % (ring_drift_cold_pct / _hot_pct) | +8.88 / -10.45 | +14.53 / 0 | 0 / -18.78 |

The ring at the codes that give N f_ref at the corner's own temperature, then at the other two
(blocks bench, CI run of 9fa3273; code [bank, fine], GHz at -40 / 25 / 125 C):

| N | tt code | tt GHz | ss code | ss GHz | ff code | ff GHz |
|---|---|---|---|---|---|---|
| 8 | [72, 347] | 2.178 / 2.000 / 1.791 | [39, 416] | 2.292 / 2.182 / 2.001 | [121, 382] | 2.000 / 1.818 / 1.625 |
| 10 | [54, 302] | 2.710 / 2.500 / 2.250 | [26, 513] | 2.826 / 2.699 / 2.500 | [93, 618] | 2.500 / 2.279 / 2.039 |
| 12 | [41, 449] | 3.239 / 3.001 / 2.717 | [16, 632] | 3.370 / 3.214 / 3.002 | [75, 257] | 3.000 / 2.742 / 2.456 |
| 14 | [31, 597] | 3.764 / 3.501 / 3.191 | [8, 646] | 3.921 / 3.730 / 3.502 | [61, 436] | 3.500 / 3.208 / 2.880 |
| 16 | [23, 656] | 4.290 / 4.002 / 3.673 | [2, 374] | 4.485 / 4.250 / 4.001 | [50, 662] | 4.001 / 3.677 / 3.312 |

### Code tables as the RTL's search writes them

The blocks bench runs the RTL's band, trim and skew search (cocotb) on the model's ring at each
corner's block data, and the hop sweep runs on the table it writes (table_rtl.json, CI run of
9fa3273). KGAIN is 0 in all three. A width of 0 marked * is past the width rule's limit (ERR bit
12): with the table's speed count 4364 at ss, 16 x 4364 is below N x WLIMIT0 = N x 4745 for N =
15 and 16 (computed here from the rule).

tt: speed count 6436, skew 190, landing within 0.0146 % of N f_ref at every ratio.

| N | f_out, GHz | BANK | FINE | GAIN | STEP_UP / STEP_DN | TRIM (tap) | WIDTH |
|---|---|---|---|---|---|---|---|
| 8 | 2.00 | 72 | 358 | 5957 | 2024 / 2024 | 126 (1) | 5 |
| 9 | 2.25 | 62 | 374 | 6854 | 1950 / 1988 | 96 (1) | 4 |
| 10 | 2.50 | 54 | 308 | 7559 | 1907 / 1941 | 74 (1) | 3 |
| 11 | 2.75 | 47 | 392 | 8456 | 1798 / 1860 | 57 (1) | 3 |
| 12 | 3.00 | 41 | 461 | 9289 | 1749 / 1777 | 45 (1) | 2 |
| 13 | 3.25 | 36 | 414 | 9993 | 1705 / 1731 | 102 (2) | 2 |
| 14 | 3.50 | 31 | 608 | 10890 | 1660 / 1660 | 84 (2) | 1 |
| 15 | 3.75 | 27 | 564 | 11595 | 1559 / 1605 | 71 (2) | 1 |
| 16 | 4.00 | 23 | 665 | 12428 | 1497 / 1518 | 60 (2) | 1 |

ss: speed count 4364, skew 169, landing within 0.0214 %.

| N | f_out, GHz | BANK | FINE | GAIN | STEP_UP / STEP_DN | TRIM (tap) | WIDTH |
|---|---|---|---|---|---|---|---|
| 8 | 2.00 | 39 | 425 | 10057 | 1720 / 1798 | 49 (1) | 2 |
| 9 | 2.25 | 32 | 458 | 11339 | 1641 / 1710 | 28 (1) | 2 |
| 10 | 2.50 | 26 | 516 | 12556 | 1544 / 1607 | 14 (1) | 1 |
| 11 | 2.75 | 21 | 481 | 13581 | 1486 / 1505 | 213 (1) | 1 |
| 12 | 3.00 | 16 | 639 | 14734 | 1405 / 1441 | 189 (1) | 0 |
| 13 | 3.25 | 12 | 593 | 15567 | 1330 / 1364 | 209 (2) | 0 |
| 14 | 3.50 | 8 | 653 | 16464 | 1241 / 1289 | 186 (2) | 0 |
| 15 | 3.75 | 5 | 482 | 16720 | 1238 / 1254 | 165 (2) | 0* |
| 16 | 4.00 | 2 | 380 | 17104 | 1195 / 1210 | 147 (2) | 0* |

ff: speed count 9357, skew 220, landing within 0.0202 %.

| N | f_out, GHz | BANK | FINE | GAIN | STEP_UP / STEP_DN | TRIM (tap) | WIDTH |
|---|---|---|---|---|---|---|---|
| 8 | 2.00 | 121 | 404 | 3523 | 2306 / 2157 | 244 (1) | 7 |
| 9 | 2.25 | 105 | 790 | 4100 | 2173 / 2173 | 198 (1) | 7 |
| 10 | 2.50 | 93 | 619 | 4612 | 2046 / 2159 | 163 (1) | 7 |
| 11 | 2.75 | 83 | 544 | 4996 | 2098 / 2098 | 135 (1) | 6 |
| 12 | 3.00 | 74 | 777 | 5509 | 2093 / 2093 | 116 (1) | 5 |
| 13 | 3.25 | 67 | 619 | 6085 | 1981 / 1981 | 207 (2) | 4 |
| 14 | 3.50 | 61 | 447 | 6470 | 2025 / 2025 | 180 (2) | 4 |
| 15 | 3.75 | 55 | 651 | 7110 | 1916 / 1953 | 160 (2) | 3 |
| 16 | 4.00 | 50 | 666 | 7559 | 1872 / 1941 | 143 (2) | 3 |

### Codes on the transistors

The loop bench places ratio 16's and ratio 8's codes on the whole transistor deck with its own
runs (free runs, neutral probes, the logic's tap rule), and its settling run ends on the codes
that tracking holds (loop/CORNER/command.log, CI run of 9fa3273):

| figure (printed name) | tt | ss | ff |
|---|---|---|---|
| width code at 16 (width_code), pulse ps, share of the period | 1, 44.7 ps, 0.179 | 0, 52.9 ps, 0.212 (past the rule) | 3, 43.3 ps, 0.173 |
| speed count (width_speed_count) | 6465 | 4373 | 9425 |
| bank at 16 (bank_r16) | 23 | 1 | 50 |
| fine at 16 (fine_exact_r16) | 705 | 685 | 763 |
| whole deck's fine at N f_ref, 0.3 % fast, 0.3 % slow (whole_fine_exact, _fast, _slow) | 711, 646, 777 | 699, 653, 746 | 760, 654, 867 |
| tap and trim at 16 (tap_r16, trim_r16; trim_wanted_r16) | 2, 83 (82.81) | 2, 36 (35.89) | 2, 153 (152.68) |
| skew at 16 (skew_r16; settling_warm_skew, settling_skew_end_r16) | 128 (196, 195) | 132 (172, 171) | 123 (230, 230) |
| trim step, skew step, ps (trim_step_ps, skew_step_ps) | 0.515, 0.645 | 0.848, 1.051 | 0.339, 0.431 |
| settling run at 16: bank, fine at the end (settling_bank_end_r16, settling_fine_end_r16) | 23, 705 | 1, 685 | 50, 762 |
| tap and trim at 8 (tap_r8, trim_r8; trim_wanted_r8) | 1, 155 (154.67) | 1, 78 (77.99) | 0, 71 (71.07) |
| settling run at 8: fine at the end (settling_fine_end_r8) | 394 | 447 | 1016 |
| bank at 8 | not printed | not printed | not printed |

- The loop bench prints no bank code at ratio 8. The blocks bench's ring code at 8 ([72, 347],
  [39, 416], [121, 382]) is the nearest printed figure.
- At ff the settling run ends at ratio 8 on fine 1016, 7 codes from the top of the fine range
  (span 2 over the last 96 cycles, row settled_r8).
- The table's trims and the transistor trims differ at 16 (60 against 83 at tt, 147 against 36 at
  ss, 143 against 153 at ff). The table's nulls come from the block data (pulse bench delay less
  the detector's aperture) on the model's ring, and the loop bench's from neutral probes on the
  whole deck. The blocks bench's own null-over-temperature run uses trim 4 at ss (its line "trim
  in use 4 puts it on the neutral point"), where the RTL's search wrote 147.

## Hop timing

A hop is a RATIO write in TRACK. The ratio in use follows once the new entry's drift conversion
is current (at most 8 edges with a bank carry), and one edge later N, bank, fine, width, trim and
tap leave the output register together. The lock windows restart after 8 blanking cycles.
`locked` and `oe` stay high (doc/registers.md, Sequencer).

The specification's row settles a hop to 0.1 % in frequency and 5 ps in phase within 12
reference cycles. The loop model judges it on the table above: cycles from the write until every
later cycle holds 0.1 % and 5 ps against the null of the new entry's tap and trim, 32 rings per
pair and drift (half with a random ring phase at the write), dual-edge, reference duty 49 %. A
hop that never settles in the 60 judged cycles counts 60.

### With no drift

Worst over the 32 rings of each ordered pair, no ring drift (model_figures.json "hops", drift 0,
blocks bench, CI run of 9fa3273). Every pair settles within 12 cycles at every corner.

tt (worst 8 cycles):

| from \ to | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 |
|---|---|---|---|---|---|---|---|---|---|
| 8 | | 2 | 5 | 3 | 5 | 8 | 3 | 4 | 4 |
| 9 | 4 | | 3 | 4 | 3 | 3 | 5 | 6 | 4 |
| 10 | 3 | 5 | | 4 | 4 | 3 | 3 | 4 | 6 |
| 11 | 5 | 4 | 4 | | 5 | 4 | 7 | 3 | 7 |
| 12 | 4 | 7 | 3 | 3 | | 3 | 5 | 6 | 7 |
| 13 | 4 | 4 | 3 | 3 | 4 | | 3 | 5 | 4 |
| 14 | 4 | 3 | 4 | 4 | 3 | 2 | | 4 | 3 |
| 15 | 6 | 5 | 3 | 4 | 3 | 5 | 7 | | 4 |
| 16 | 3 | 3 | 3 | 2 | 2 | 5 | 5 | 5 | |

ss (worst 8 cycles):

| from \ to | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 |
|---|---|---|---|---|---|---|---|---|---|
| 8 | | 4 | 6 | 6 | 4 | 4 | 4 | 4 | 5 |
| 9 | 5 | | 7 | 4 | 3 | 3 | 3 | 3 | 3 |
| 10 | 3 | 4 | | 6 | 7 | 3 | 4 | 3 | 3 |
| 11 | 3 | 2 | 3 | | 6 | 3 | 4 | 4 | 3 |
| 12 | 5 | 3 | 4 | 3 | | 6 | 3 | 4 | 3 |
| 13 | 4 | 8 | 3 | 7 | 4 | | 4 | 3 | 3 |
| 14 | 3 | 4 | 2 | 4 | 2 | 2 | | 2 | 2 |
| 15 | 3 | 3 | 6 | 3 | 2 | 3 | 2 | | 2 |
| 16 | 3 | 3 | 3 | 2 | 2 | 2 | 2 | 3 | |

ff (worst 7 cycles):

| from \ to | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 |
|---|---|---|---|---|---|---|---|---|---|
| 8 | | 2 | 3 | 5 | 7 | 3 | 2 | 4 | 3 |
| 9 | 3 | | 4 | 3 | 3 | 2 | 2 | 3 | 4 |
| 10 | 3 | 4 | | 3 | 4 | 2 | 3 | 2 | 2 |
| 11 | 3 | 2 | 2 | | 2 | 2 | 3 | 3 | 4 |
| 12 | 4 | 4 | 3 | 5 | | 3 | 3 | 3 | 3 |
| 13 | 3 | 4 | 3 | 2 | 3 | | 2 | 2 | 2 |
| 14 | 4 | 2 | 3 | 2 | 3 | 2 | | 2 | 3 |
| 15 | 3 | 3 | 4 | 2 | 4 | 2 | 2 | | 4 |
| 16 | 3 | 3 | 3 | 2 | 2 | 3 | 2 | 2 | |

The stored nulls sit within 0.61 ps (tt), 1.21 ps (ss) and 0.73 ps (ff) of the injection's
neutral point at every ratio (hop_null_offset_worst_ps), and every null is reachable.

### After a ring drift

The sweep also runs every pair with the ring drifted toward its -40 C and 125 C ends and the
drift register preloaded with the drift (model_figures.json "hops", CI run of 9fa3273; counts
over the 72 ordered pairs at each drift, computed here from the hop rows):

| corner | ring drift | worst, cycles | pairs over 12 cycles | of them unsettled at 60 | ratios hopped into that miss | worst of the pairs within 12 |
|---|---|---|---|---|---|---|
| tt | -10.45 % (125 C) | 60 | 64 | 57 | 9 to 16 | 6 |
| tt | -5.22 % | 11 | 0 | 0 | | 11 |
| tt | 0 | 8 | 0 | 0 | | 8 |
| tt | +4.44 % | 8 | 0 | 0 | | 8 |
| tt | +8.88 % (-40 C) | 60 | 16 | 16 | 15, 16 | 8 |
| ss | 0 | 8 | 0 | 0 | | 8 |
| ss | +7.26 % | 60 | 24 | 24 | 8, 14, 15 | 9 |
| ss | +14.53 % (-40 C) | 60 | 72 | 72 | all | none |
| ff | -18.78 % (125 C) | 60 | 56 | 56 | 8, 9, 10, 12, 14, 15, 16 | 4 |
| ff | -9.39 % | 60 | 32 | 32 | 8, 10, 15, 16 | 7 |
| ff | 0 | 7 | 0 | 0 | | 7 |

The hop row is therefore missed at every corner (60 cycles against 12) and stays a listed miss
in signoff/pending (hop_settle). The cause is the drift conversion, not the hop itself:

- After a large drift the hop lands off N f_ref by the conversion's second-order error. The
  conversion is linear in D with one fine gain and one bank step per entry, while the ring's
  frequency is (1 + d) times its coded frequency and its bank steps shrink code by code. The
  landing error is always slow, up to -0.51 % at tt and -1.05 % at ss (diagnostic model runs at
  4cda1b9, notes/failures/model-hop-after-drift.md).
- That offset lies inside the locking range, so injection holds the ring, but at the phase where
  the injection's retard balances the offset, over 5 ps from the null. Tracking at KGAIN 0 moves
  the ring at most about 1.1e-4 of frequency in the 60 judged cycles, so the phase is not back
  within 5 ps inside the run (same note).
- A miss depends on the target ratio alone: every start misses into the same targets.
- Seven conversions were tried in diagnostic model runs. The last (D / (1 + D), bank steps and
  fine gain measured on each side of the base, carry to the code that keeps fine nearest its base)
  settles every hop within 10 cycles, but it needs the band search to measure the steps'
  curvature, which neither the RTL nor its twin does yet.

### The transistor hop 16 to 8

`make hop-transistor CORNER=tt` starts the whole transistor deck in lock at 16 with each ratio's
codes held and moves every code to 8's at one rclk edge, with no logic running (doc/model.md, Hop
sweep). Development run of 2026-12-23 (the bench of 96e396c before its last tidy of the code
sources), not part of the CI run:

| figure | tt |
|---|---|
| cycles from the write to within 0.1 % and 5 ps | 1 (the write's own cycle is +16.8 %) |
| to 0.1 % alone / 5 ps alone at the rising pulses | 1 / 0 |
| cycle 1: frequency error, phase at its rising pulse | -395 ppm, 1.6 ps |
| codes moved after the write's reference edge (rclk, then the register) | 482 + 6 ps |
| the run: 22 reference cycles at 3 ps | 9.3 minutes of one core |

The model's hop 16 to 8 with no drift settles in 3 cycles at tt, ss and ff (the matrices above).
The plot doc/hop_16_to_8_tt.png draws both: the model's 8 rings from the CI run of 9fa3273's tt
block data and table, and the transistor trace of the development run above. The transistor
phase is taken against the run's own settled phase at 8, since no logic moves the ring to the
null afterwards (at tt the two references lie 1.0 ps apart).

## Start-up sequence

The sequencer's states are OFF, BIAS, BAND, TRIM, SKEW, INJECT, TRACK and HALT (doc/registers.md,
Sequencer). `oe` is high only in TRACK with `locked`.

- Cold start (WARM clear, CTRL = 0x0001): BIAS, the speed count and the width choice, then for
  each ratio 8 to 16 a band search and a trim search with the rising pulse only. In dual-edge
  mode the skew search follows at the ratio in use, and only then does the falling pulse turn on.
  WARM is set by the last search.
- Warm start (the table written or kept, CTRL = 0x0003): BIAS, then INJECT and TRACK. A missing
  trim or skew is searched first.
- Band search: with injection off, the divider at N, windows counted from the sixth edge after
  the codes are set. Bank bits from bit 6 at fine 512 over W, the better of b and b + 1, fine bits
  over W, then counts over the band window T = 4096 cycles at (b, F), (b, 0), (b, 1023) and, for a
  new entry, (b + 1, F) and (b - 1, F), for the fine code centred on the long count, GAIN and the
  steps. Each division is restoring, 48 clocks.
- Trim and skew searches: a binary search over the 8-bit code from 128 with injection on and
  tracking held, W decisions a trial after 6 settling cycles, 10 trials. The trim search steps the
  tap (at most three steps) when the code reaches an end.
- Re-centring: in TRACK, once D has moved more than RECENTRE (0.1 %) since the entry's trim
  search, the state goes to BAND with `oe` and injection low, counts the ring at the codes in use
  over T, stores the count's correction as drift, searches the trim again and returns through
  INJECT to TRACK.

Durations in reference cycles (4 ns each). A run's figure names its case; the logic bench of the
CI run of 9fa3273 passed each case named here but prints no cycle counts, so the counts are those
doc/registers.md records for the cases. The rest are from the RTL's constants (BIAS_CYCLES 8 and
INJECT_CYCLES 4 in rtl/kokinj_seq.sv, SETTLE 6 and SPEED_CYCLES 4096 in rtl/kokinj_band.sv,
SETTLE 6 and TAP_STEPS 3 in rtl/kokinj_null_search.sv, BLANK_CYCLES 8 in rtl/kokinj_lock.sv) and
the formulas in doc/registers.md.

| step | cycles | time | source |
|---|---|---|---|
| BIAS | 8 | 32 ns | RTL constant |
| speed count and width choice (cold start) | 4102 + up to 72 | 16.7 us | doc/registers.md, Band search |
| band window T (reset) | 4096 | 16.4 us | BWIN reset |
| band search per ratio | 19 (W + 6) + 5 (T + 6) + 200; 25,688 at W = 256, T = 4096 | 102.8 us | doc/registers.md, Band search (computed here at the reset values) |
| each repeat of the band counts (a coarse bank miss, at most two) | 5 (T + 6) + 200; 20,710 | 82.8 us | doc/registers.md, Band search |
| trim search, one tap tried | 10 (W + 6) + 3; 2623 at W = 256, 1343 at W = 128 | 10.5 us, 5.4 us | doc/registers.md; 1343 in case `recentre_temperature_drift` |
| skew search | 10 trials of W + 6; about 2620 at W = 256 | 10.5 us | RTL constants |
| INJECT | 4 | 16 ns | RTL constant |
| TRACK to `locked` and `oe` | 8 + W + 2; 266 at W = 256, 138 at W = 128 | 1.06 us, 0.55 us | doc/registers.md, Warm start |
| cold start to TRACK, W = 256, T = 4096 | 262,287 (49 % duty), 262,286 (51 %) | 1.05 ms | cases `cold_start_each_ratio`, `cold_start_duty_51` |
| warm start, EN write to `locked` and `oe`, W = 128, single-edge | 151 (`bias_en` 2, INJECT 9, `inj_en` 10, TRACK 13) | 0.60 us | case `warm_start` |
| warm start with the table written on every clock before EN | `inj_en` 21 edges after EN (the reciprocals' fill) | 84 ns | settling pre-runs of the sign-off run of e5e5ceb |
| re-centring, `oe` low from leaving TRACK to `oe` high | T + 11 W + 144: 5647 at W = 128 | 22.6 us | case `recentre_temperature_drift` (count 4155, BIAS 6, trim search 1343, INJECT 4) |
| re-centring at W = 256 / W = 96, T = 4096 | 7056 / 5296 | 28.2 us / 21.2 us | doc/registers.md, Re-centring (formula) |
| hop, write to new codes | conversion current (up to 8 edges with a carry), then 1 edge: up to 9 edges | up to 36 ns | doc/registers.md, Sequencer |

- The formula for a cold start without a repeat of the band counts or a tap step gives 4174 + 9 x
  (25,688 + 2623) = 258,973 cycles (computed here); the cases took 262,287.
- A full swing of the ring over -40 to 125 C at ss (14.5 %) takes about 145 re-centrings at the
  reset trigger, one per 0.1 % of drift, each with `oe` low for the time above (doc/registers.md,
  Re-centring).
- A loss of lock sends the loop to BAND for the ratio in use with `oe` low. No run prints its
  duration.

## Power at 4 GHz

Each block has its own supply in the whole deck. Power by supply over the sign test's five
cycles with the ring 0.3 % fast (cycles_fast_power_*_mw), and the row's figure (power_mw, the
mean of the fast and the slow cycles), loop bench, CI run of 9fa3273. The first-cut budget is the
architecture's (kokinj architecture: blocks, ports and budgets, Budgets) at tt.

| supply, mW | blocks | tt | ss | ff | budget at tt |
|---|---|---|---|---|---|
| ref | refbuf, pulse generator | 0.0536 | 0.0496 | 0.0648 | 0.3 |
| ring | bias and ring | 1.290 | 0.792 | 2.035 | 2.6 |
| det | two detectors | 0.0092 | 0.0089 | 0.0101 | 0.1 |
| div | divider | 0.0199 | 0.0187 | 0.0243 | 0.4 |
| out | output buffer, 20 fF | 0.0707 | 0.0668 | 0.0772 | 1.0 |
| total, fast cycles | | 1.443 | 0.935 | 2.212 | 4.4 |
| row `power` (power_mw) | | 1.445 (limit 12) | 0.937 | 2.213 | |

The logic's power is not included. It comes from the OpenROAD flow, which is not built.

## Supply pushing

The ring's bias header is in triode (about 54 mV across it at ss, 125 C), so vring follows vdd
and the ring has no supply rejection (design review R36). The pushing bench runs the whole deck
free-running, injection off, at its 4 GHz and 2 GHz codes, with every supply and the logic's
levels stepped from 10 mV below the corner's to 10 mV above (`python3 benches/range_bench.py
pushing`; the pushing bench in the clean-clone CI run of b28f625; notes:
ring-supply-pushing, pushing-bench-cost).

| figure | tt | ss | ff |
|---|---|---|---|
| pushing at 4 GHz, % a mV | 0.1479 | 0.1446 | 0.1243 |
| code (bank/fine) | 24/336 | 2/412 | 51/307 |
| pushing at 2 GHz, % a mV | 0.1375 | 0.1435 | 0.1152 |
| code (bank/fine) | 72/395 | 39/419 | 121/491 |

Neighbouring bank codes that reach the same frequency push differently by up to 0.4 %.

### Supply step and slew the loop holds through

A supply step faster than tracking moves the ring by the pushing times the step; the injection
holds it while that offset stays inside the locking range. At ratio 16 and ss, where the
locking range is measured on transistors (lockrange bench in the CI run of b28f625: 2.620 %
below, 1.137 % above N f_ref):

| supply move at ss, ratio 16 | limit | how |
|---|---|---|
| droop step (ring slows) | 7.9 mV | 1.137 % / 0.1446 % a mV |
| rise step (ring speeds up) | 18.1 mV | 2.620 % / 0.1446 % a mV |
| slew that tracking follows | about 0.33 mV/us | tracking's slew, about 1.9 ppm a reference cycle (design review R36), over the pushing |

At tt and ff the locking range is not measured on transistors; the blocks bench's predicted
half range (1.04 % at tt, 0.70 % at ff, CI run of b28f625) over the pushing gives about
7.0 mV and 5.6 mV. A regulated ring supply and the droop response come after the specification
is built (signoff/pending, supply_rejection).

## Jitter, spur, locking range, duty, tracking

### Jitter

Integrated jitter from 10 kHz to 125 MHz at 4 GHz, tt, a model estimate from simulated
sensitivities (ISF and .noise of the blocks at tt; ngspice has no periodic noise analysis).
Blocks bench, CI run of 9fa3273, model_figures.json jitter_by_source_ps:

| source | ps rms | architecture budget, ps |
|---|---|---|
| ring: stage pMOS | 0.145 | |
| ring: stage nMOS | 0.135 | |
| ring: latch pMOS | 0.100 | |
| ring: latch nMOS | 0.116 | |
| ring: node rest (bank, fine, injector, gate loads) | 0.016 | |
| ring, all (rss, computed here) | 0.251 | 1.2 |
| bias | 0.109 | 0.6 |
| tracking dither | 0.025 | 0.5 (with skew dither) |
| reference path: refbuf | 0.026 | |
| reference path: pulse ramp, rising edge | 0.293 | |
| reference path: pulse ramp, falling edge | 0.297 | |
| reference path, all (jitter_path_rms_ps) | 0.418 | 0.15 (with the skew delay) |
| total, reference excluded (jitter_rms_ps; row `jitter`, limit 3.0, stretch 2.5) | 0.501 | 1.5 |
| the reference's own profile, listed apart (jitter_ref_rms_ps) | 0.313 | |

- The total is the rss of every source in the table; the reference path's own ramps dominate it
  and alone exceed their budget share (listed as jitter_reference in signoff/pending).
- The reference's share is computed from the specification's profile at 250 MHz (-130 dBc/Hz at
  10 kHz, falling 10 dB a decade to -150 dBc/Hz at 1 MHz, flat beyond).
- The model runs with jitter at tt only. At ss and ff the block data carry no full ISF run.
- Skew-loop dither and the spur are not in the jitter (doc/model.md, Limits of the model).
- Free-running ring phase noise at 1 MHz (ring_pn_1mhz_dbc_hz): -86.9, -86.1 and -88.6 dBc/Hz at
  tt, ss and ff. Per-decision noise of the detectors (decision_noise_ps): 0.368, 0.438 and 0.285 ps.

doc/phase_noise_by_source_tt.png draws each source's output phase noise and the reference
profile from the same model_figures.json.

### Spur

The spur is the worst sideband at k f_ref, k = 1 to 4, on the whole transistor deck at the
loop's operating point, with the reference at 49 % through 50 ohm. The operating points come from
settling runs with the detector's whole 2.6 ps timing-error budget added to its null (plus) and
taken from it (minus); the nominal point has no error. Loop bench, CI run of 9fa3273:

| figure | tt | ss | ff |
|---|---|---|---|
| spur_dbc, worst over both signs (k, sign) | -33.05 (2, +) | -34.97 (2, -) | -37.42 (2, -) |
| row `spur`, limit -32 at ss; stretch -35 | not judged | -34.97, met; stretch missed | not judged |
| plus point: spur (spur_plus_dbc), free-running offset | -33.05, -0.098 % | -37.90, -0.106 % | -41.78, -0.101 % |
| minus point: spur (spur_minus_dbc), offset | -35.84, +0.101 % | -34.97, +0.093 % | -37.42, +0.101 % |
| nominal point: spur (spur_nominal_dbc), offset | -41.00, +0.0014 % | -38.64, -0.0032 % | -41.69, +0.0038 % |
| whole deck at the plus point: frequency error, phase spread | -3564 ppm, 57.2 ps | 11.5 ppm, 0.16 ps | -2.6 ppm, 0.14 ps |
| whole deck at the minus point | 10.1 ppm, 0.16 ps | 7.5 ppm, 0.12 ps | 3.0 ppm, 0.09 ps |
| whole deck at the nominal point | 108.4 ppm, 1.72 ps | 7.0 ppm, 0.09 ps | -2.6 ppm, 0.05 ps |
| sign test, ring 0.3 % off: k = 1, 2, 3, 4 (sign_test_spur_*) | -52.1, -29.9, -60.9, -36.2 | -42.2, -28.9, -50.7, -35.6 | -54.9, -30.6, -63.5, -36.5 |

- With a pulse at each edge the timing error's sawtooth falls at 2 f_ref, where the worst spur
  sits at every corner.
- At tt the whole deck at the plus point shows -3564 ppm and a 57 ps phase spread over its judged
  cycles: the ring was not held at that operating point in that run, and the tt spur of -33.05 dBc
  is taken there. The row is judged at ss only, where every point holds within 12 ppm.
- The sign test's spurs are those of a ring held 0.3 % off its neutral point, far past the
  operating point, and are printed apart.

### Locking range

The model predicts each side from the injection curve's extremes (blocks bench, CI run of
9fa3273, model_figures.json lock_range, % of the output). Single-edge mode is a register
setting (DUAL = 0):

| corner | N | single-edge below / above | dual-edge below / above |
|---|---|---|---|
| tt | 8 | 0.84 / 1.08 | 1.69 / 2.15 |
| tt | 12 | 1.15 / 0.46 | 2.30 / 0.92 |
| tt | 16 | 0.89 / 0.35 | 1.78 / 0.70 |
| ss | 8 | 1.44 / 0.69 | 2.88 / 1.38 |
| ss | 12 | 1.03 / 0.47 | 2.07 / 0.93 |
| ss | 16 | 1.42 / 0.47 | 2.83 / 0.94 |
| ff | 8 | 0.98 / 1.10 | 1.97 / 2.20 |
| ff | 12 | 1.17 / 0.71 | 2.33 / 1.41 |
| ff | 16 | 1.14 / 0.55 | 2.28 / 1.11 |

Single-edge, the half range at 16 (lock_range_single_predicted_pct) is 0.35 %, 0.47 % and
0.55 % at tt, ss and ff, so the locking range row (0.8 % at ss, ratio 16) is not met in
single-edge mode. The row is judged dual-edge on transistors.

Dual-edge at ratio 16, ss, measured on the whole deck with tracking held, twelve lock tests in two
rounds (lockrange bench, CI run of 9fa3273):

| side | locked at | first unlocked at | bracket | predicted from the bench's own curve | predicted by the model | row (limit 0.8) |
|---|---|---|---|---|---|---|
| below (reference below the ring) | 2.544 % | 2.624 % | 0.080 % | 2.603 % | 2.834 % | met, margin 1.74 |
| above | 1.115 % | 1.191 % | 0.076 % | 1.064 % | 0.944 % | met, margin 0.31 |

### Duty cycle

Output duty at 4 GHz over 32 mismatch seeds (delvtrand, 15 mV / sqrt(nfin)), each re-centred
from its own free run and judged over 16 output cycles, no duty trim (duty bench, CI run of
9fa3273):

| figure | tt | ss | ff |
|---|---|---|---|
| mean - 3 sigma (duty_low_pct, limit >= 47) | 48.65 | 48.33 | 48.86 |
| mean + 3 sigma (duty_high_pct, limit <= 53) | 51.63 | 51.49 | 51.51 |
| mean, sigma | 50.14, 0.50 | 49.91, 0.53 | 50.19, 0.44 |
| least, greatest seed | 49.31, 51.34 | 48.98, 51.26 | 49.42, 51.27 |
| seeds unlocked | 0 | 0 | 0 |

The bench holds both detectors' clocks low, so their kickback on the ring is not in these
figures (duty_detector_kickback in signoff/pending).

### Tracking bandwidth

The model's fit to its own response to a step in free-running frequency, worst over where T/2
falls within a skew code, beside the small-signal estimate (blocks bench, CI run of 9fa3273,
track_bw_kK_mhz and track_bw_estimate_kK_mhz, MHz). The row is judged at the tables' shift,
KGAIN 0; KGAIN resets to 2.

| shift k | tt fit / estimate | ss fit / estimate | ff fit / estimate |
|---|---|---|---|
| 0 (row `track_bandwidth`, limit 1.0) | 0.254 / 0.351 | 0.170 / 0.299 | 0.396 / 0.470 |
| 1 | 0.118 / 0.176 | 0.075 / 0.150 | 0.187 / 0.235 |
| 2 (reset) | 0.057 / 0.088 | 0.044 / 0.075 | 0.091 / 0.118 |
| 3 | 0.027 / 0.044 | 0.019 / 0.037 | 0.043 / 0.059 |
| 4 | 0.013 / 0.022 | 0.0094 / 0.019 | 0.021 / 0.029 |
| 13 | 2.6e-5 / 4.3e-5 | 1.8e-5 / 3.7e-5 | 4.0e-5 / 5.7e-5 |

- Time constant at k = 0 (track_tau_cycles): 156, 234 and 101 reference cycles at tt, ss, ff.
- No shift passes 1 MHz at any corner.
- At ss the fit is 0.57 of the estimate: the skew loop dithers by a code every window, and a
  whole code (1.06 ps at ss) opens a dead band in tracking (tracking_skew_dither in
  signoff/pending).

### Model against transistors

A 20 ps reference phase step at ratio 16 on the whole deck at the nominal operating point against
model/'s phase step on the same run's block data (loop bench, CI run of 9fa3273; phase error in
the cycles after the step, ps):

| figure | tt | ss | ff |
|---|---|---|---|
| largest gap, % of the step (phase_step_error_pct, row `model_match`, limit 20) | 0.53 | 0.32 | 0.45 |
| transistors, cycles 0 to 3 after the step | 20.03, 0.071, -0.036, 0.042 | 20.04, 0.068, 0.004, 0.012 | 20.01, -0.006, 0.035, 0.020 |
| model, cycles 0 to 3 after the step | 19.93, 0.009, -0.063, -0.064 | 19.97, 0.008, -0.024, -0.024 | 19.94, 0.001, -0.055, -0.056 |

## Margins

Every row of the locked limits (signoff/kokinj.limits.toml) and every project row
(signoff/kokinj.toml), with its figure and margin at each corner, nominal wire loads (values.csv,
CI run of 9fa3273). Each figure is followed by its margin in parentheses: limit - figure for a
maximum and figure - limit for a minimum, in the row's unit (computed here); a negative margin is
a miss. A row judged at one corner shows only that corner. Flags (limit 1) have no margin.

The doubled wire loads (0.3 fF local, 2.0 fF on nets that leave a cell; `make margins`, the
whole sign-off with `-D wire_scale=2` into build/margins) have not been run yet. Their figures
come later.

| row | limit | tt | ss | ff | doubled wire loads |
|---|---|---|---|---|---|
| tuning_low, GHz | <= 2.0 | 1.211 (0.789) | 0.759 (1.241) | 1.901 (0.099) | not run yet |
| tuning_high, GHz | >= 4.0 | 6.285 (2.285) | 4.262 (0.262) | 9.138 (5.138) | not run yet |
| band_overlap, % | >= 0.5 | 1.149 (0.649) | 2.111 (1.611) | 0.608 (0.108) | not run yet |
| tuning_high_cold, GHz (ss devices at -40 C) | >= 4.0 | | 4.805 (0.805) | | not run yet |
| tuning_low_hot, GHz (ff devices at 125 C) | <= 2.0 | | | 1.546 (0.454) | not run yet |
| locked_2g0, ppm | <= 100 | 0.105 (99.9) | 0.031 (99.97) | 0.012 (99.99) | not run yet |
| locked_4g0, ppm | <= 100 | 0.0035 (99.996) | 0.0012 (99.999) | 0.475 (99.5) | not run yet |
| lock_flag_2g0 | 1 | 1 | 1 | 1 | not run yet |
| lock_flag_4g0 | 1 | 1 | 1 | 1 | not run yet |
| first_lock_typical, ppm | <= 100 | 0.0035 (99.996) | | | not run yet |
| lock_range_below, % | >= 0.8 | | 2.544 (1.744) | | not run yet |
| lock_range_above, % | >= 0.8 | | 1.115 (0.315) | | not run yet |
| lock_range_predicted, % (stretch, no limit) | | | 1.064 | | not run yet |
| jitter, ps | <= 3.0 | 0.501 (2.499) | | | not run yet |
| jitter_stretch, ps (stretch) | <= 2.5 | 0.501 (1.999) | | | not run yet |
| jitter_reference, ps (stretch, no limit) | | 0.313 | | | not run yet |
| spur, dBc | <= -32 | | -34.97 (2.97) | | not run yet |
| spur_stretch, dBc (stretch) | <= -35 | | -34.97 (-0.03, missed) | | not run yet |
| hop_settle, cycles | <= 12 | 60 (-48, missed) | 60 (-48, missed) | 60 (-48, missed) | not run yet |
| track_bandwidth, MHz | <= 1.0 | 0.254 (0.746) | 0.170 (0.830) | 0.396 (0.604) | not run yet |
| duty_low, % | >= 47 | 48.65 (1.65) | 48.33 (1.33) | 48.86 (1.86) | not run yet |
| duty_high, % | <= 53 | 51.63 (1.37) | 51.49 (1.51) | 51.51 (1.49) | not run yet |
| power, mW | <= 12 | 1.445 (10.56) | | | not run yet |
| model_match, % | <= 20 | 0.529 (19.47) | 0.317 (19.68) | 0.454 (19.55) | not run yet |
| logic_bench, failed cases | 0 | 1 (-1, missed) | | | not run yet |
| flow_setup, ns | >= 0 | not measured (no flow) | | | not run yet |
| flow_hold, ns | >= 0 | not measured (no flow) | | | not run yet |
| flow_drc, violations | 0 | not measured (no flow) | | | not run yet |
| detector_sign | 1 | 1 | 1 | 1 | not run yet |
| detector_trim_reach | 1 | 1 | 1 | 1 | not run yet |
| settled_r16, fine codes | <= 2 | 0 (2) | 0 (2) | 1 (1) | not run yet |
| settled_r8, fine codes | <= 2 | 0 (2) | 0 (2) | 2 (0) | not run yet |
| cycles_count | 1 | 1 | 1 | 1 | not run yet |
| pulse_pair_match, ps | <= 2.0 | 0.585 (1.415) | 0.229 (1.771) | 0.725 (1.275) | not run yet |
| skew_range_below, ps | >= 60 | 88.1 (28.1) | 140.9 (80.9) | 56.3 (-3.7, missed) | not run yet |
| skew_range_above, ps | >= 60 | 83.3 (23.3) | 132.8 (72.8) | 53.7 (-6.3, missed) | not run yet |
| skew_step, ps | <= 1.0 | 0.851 (0.149) | 1.143 (-0.143, missed) | 0.661 (0.339) | not run yet |
| skew_monotonic | 1 | 1 | 1 | 1 | not run yet |
| trim_step, ps | <= 1.5 | 0.572 (0.928) | 0.924 (0.576) | 0.394 (1.106) | not run yet |
| trim_monotonic | 1 | 1 | 1 | 1 | not run yet |
| rise_setup, ps | >= 10 | 44.1 (34.1) | 62.3 (52.3) | 32.3 (22.3) | not run yet |
| inj_slope_neutral | 0.5 to 1.2 | 0.912 (0.288) | 0.908 (0.292) | 0.983 (0.217) | not run yet |
| detector_timing_budget, ps | <= 2.6 | 1.270 (1.330) | 2.462 (0.138) | 1.041 (1.559) | not run yet |

The thinnest margins met are settled_r8 at ff (0), tuning_low at ff (0.099 GHz), band_overlap at
ff (0.108 %), detector_timing_budget at ss (0.138 ps) and skew_step at tt (0.149 ps).

## Injection sizing

The source thesis gives the locking range of an N-stage ring of latched inverter cells under
injection as an implicit condition (Analysis and Design of Injection-Locked Building Blocks for
RF Frequency Generation in Ultra-Scaled CMOS Technologies, section 2.3.2, eq. 2.79):

    | 2^((xi - 1) / xi) - 1 | sqrt(1 + xi^2 (pi / (N ln 2))^2) <= epsilon

with xi = omega_inj / omega_0 and epsilon = I_inj R / V_O, the injected current's amplitude
against the cell's swing. It assumes a continuous tone injected into every stage with the
matching phase. kokinj shorts one stage with a pulse, so we size from the condition first and let
the injection bench decide (design review R7):

- With N = 4 stages, the condition asks for epsilon = 0.0084 for a half range of 0.8 % and 0.0126
  for 1.2 % (computed here, xi = 1 +- r). The inj cell's schematic note records the first size:
  eq. 2.79 asked for 6 fins (half range 1.2 % at ss, ratio 16: epsilon 0.0126, 5 uA at f_out,
  0.2 mA peak). The injection bench needed 96 fins for a 2 rad span of beta at 50 ps, and more
  fins add nothing. The cell has 96. The note is a design figure, not a run's.
- The condition is symmetric about the free-running frequency. The measured range is not: a
  short cannot advance stage 0's crossing by more than about one stage delay, so the range above
  is the narrow side (the architecture, Why dual-edge injection).

The injection bench's figures beside it (CI run of 9fa3273):

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| slope at the neutral point, ratio 8 / 12 / 16 (inj_slope_neutral_r*) | 0.905 / 0.914 / 0.912 | 0.897 / 0.925 / 0.908 | 0.931 / 0.935 / 0.983 | blocks bench |
| slope at the neutral point, whole deck, ratio 16 (curve_slope_at_neutral) | 0.910 | 0.913 | 0.916 | loop bench |
| slope at the lockrange bench's placement, ratio 16 | | 0.948 | | lockrange bench |
| retard extreme / advance extreme, rad (curve_beta_max / _min) | 1.206 / -0.523 | 1.387 / -0.458 | 1.158 / -0.552 | loop bench |
| width code at 16, pulse (width_code, width_ps) | 1, 44.7 ps | 0, 52.9 ps | 3, 43.3 ps | loop bench |
| the curve's pulse width (curve_width_ps) | 42.8 ps | 49.7 ps | 41.8 ps | loop bench |
| half range predicted, dual-edge, ratio 16: below / above (model) | 1.78 / 0.70 % | 2.83 / 0.94 % | 2.28 / 1.11 % | blocks bench |
| half range predicted from the lockrange bench's own curve | | 2.603 / 1.064 % | | lockrange bench |
| half range measured, below / above | | 2.544 / 1.115 % | | lockrange bench |
| epsilon by eq. 2.79 for the measured sides (computed here) | | 0.027 / 0.012 | | |

The row inj_slope_neutral (0.5 to 1.2, design review R9) bounds the slope. Above it the spur's
sensitivity to detector error fails, below it hop pull-in and the ring's noise suppression (the
architecture, Budgets). The width codes per ratio are in the code tables above.

## Known limits and unmet rows

Every open item of signoff/pending, with its figure. Rows with a colon are the sign-off's, the
others the project's own.

| item | figure | why it is open |
|---|---|---|
| kokinj:spec:hop_settle | 60 cycles at tt, ss, ff against 12; 8, 8, 7 with no drift (CI run of 9fa3273) | hops after a large ring drift land off N f_ref by the drift conversion's second-order error (up to -0.51 % at tt, -1.05 % at ss) and lock over 5 ps from the null; the conversion that settles every hop within 10 cycles needs the band search to measure the steps' curvature |
| jitter_reference | 0.313 ps (stretch, listed); reference path 0.42 ps of the 0.50 ps | the pulse generator's ramps add 0.29 and 0.30 ps against the architecture's 0.15 ps for the reference path and skew delay |
| duty_detector_kickback | duty 48.65 / 51.63 % at tt | the duty bench holds the detectors' clocks low, so their kickback on the ring is left out; the skew code is held at its middle with a 50 % reference |
| kokinj:spec:logic_bench | 1 failure of 40 | drift_load_14pct_then_hop: a 14.5 % drift then a hop to 8 lands +0.096 % off against the 0.05 % hop budget |
| kokinj:spec:flow_setup, flow_hold, flow_drc | not measured | no OpenROAD flow of the logic on ASAP7 yet |
| kokinj:spec:skew_range_below, skew_range_above | 56.3 / 53.7 ps at ff against 60 | the skew ramp's slope differs 2.49 times between ss and ff (design review D3) |
| kokinj:spec:skew_step | 1.14 ps at ss against 1 | as skew_range_below |
| fine_lsb_ss | 66 ppm at ss against the architecture's 50 | the band overlap at ff (0.61 %) sizes the fine load |
| width_rule_ss | code 0 past its limit at ratios 15 and 16 at the ss corner, 125 C (speed count 4373 against 4745 at 16; pulse 52.9 ps, 0.212 of the period; the RTL's ss table, CI run of 9fa3273) | the pulse chain's narrowest code is too wide at ss for the rule's margin; those entries take code 0 with ERR bit 12 |
| crossing_bbpd_vernier | null -11.5 ps with a 1 ns clk pulse at ss devices, 0.665 V, -40 C | the detector's vernier null deck cannot measure the null there; a decision near the null ends at the close of the 190 ps write window |
| crossings_not_run | | the crossing runs left out slow-cold with caps -10 % and fast-hot with caps +10 %, the detector at ss and ff, outbuf's oe, and duty at any crossing; they ran on the cells before the bias change |
| loop_transistor_r30 | locked at 16 within 0.0003 ppm over cycles 18 to 48 (commit 6de472b, 122 minutes) | every detector decision read early, and the lock flag cannot rise within the 48-cycle run |
| trim_search_transistors | | the RTL's trim search has not run on the transistors (design review P4) |
| settling_detector_noise | | the settling run's detector has no noise, offset spread or metastability |
| recentre_on_transistors | null moves 12.7 ps from 125 to -40 C at ss (1.06 ps per 1 % of drift) | the re-centring has run only in cocotb around the model, with the rough tt figure of 0.8 ps per 1 % |
| settling_hop_width | the RTL's tables give 8 widths 5, 2, 7 and 16 widths 1, 0, 3 at tt, ss, ff (CI run of 9fa3273) | the settling run's hop to 8 injects at ratio 16's width, where the logic gives 8 its own |
| drift_landing | 0.043, 0.075, 0.096 % off after 4, 10, 14.5 % drifts; a 14.5 % DRIFT0 load lands 0.19 % off and did not lock within 2000 cycles at k = 4 | the drift converts linearly with one gain and one bank step per entry |
| model_twin_against_rtl | | the twin follows the RTL's timing but is not compared cycle by cycle; it has no BAND, TRIM, SKEW or INJECT states and no loss of lock |
| recentre_residue | new null 1.20 and 1.16 ps from the injection's zero after a re-centring | the blocks bench budgets the count's residue at 0.54 ps and half a trim step at 0.42 ps at ss |
| faults | | no fault planted yet |
| logic_flow | rclk 3171 ps against 4000 in the development map (commit 4af302a; doc/registers.md, Timing at the slow library) | the flow script and its bench are not built; the map's reset net is unbuffered, and no I/O delays or hold are checked |
| tracking_skew_dither | fit 0.57 of the estimate at ss (0.170 against 0.299 MHz) | the skew code dithers by one code every window and a whole code opens a tracking dead band |
| device_budget | 666 FinFETs in the whole deck | over the architecture's budget; kept as an expected failure in the netlist tests |
| spur_stretch | -34.97 dBc at ss against -35 (stretch, gates nothing) | at 2 f_ref with 2.6 ps taken from the null; -38.6 dBc with no error |
| spur_time_step | -34.97 dBc at 3 ps, -32.45 at 0.5 ps (ss, -2.6 ps point, 2 f_ref) | the spur row's figure is taken at 3 ps, where it has not converged; about -32.2 dBc extrapolated, 0.2 dB inside the limit |
| trim_in_use_differs | ratio 16 at ss: trim 4 (blocks bench), 147 (the RTL's table), 36 (loop bench) | the timing budget's half trim step may not be taken at the trim the logic uses |
| settling_r8_fine_edge_ff | ratio 8 at ff ends on fine 1016 of 1023 in the settling run | the loop bench's own placement at 8 leaves tracking near the fine range's end |

Beyond the list:

- The doubled wire loads have not been run (Margins).
- Single-edge mode does not meet the locking range row (0.47 % predicted at ss, ratio 16).

## Plots

| plot | what it shows | run that made it |
|---|---|---|
| [tuning_curves.png](tuning_curves.png) | ring frequency over the bank code at fine 0 and 1023, tt, ss, ff | CI run of 9fa3273, blocks bench (doc/tuning_curves.py, footer) |
| [injection_curves.png](injection_curves.png) | beta(theta) at ratios 8, 12, 16 per corner, neutral points | CI run of 9fa3273, blocks bench (doc/injection_curves.py, footer) |
| [hop_16_to_8_tt.png](hop_16_to_8_tt.png) | hop 16 to 8: frequency and phase error per cycle, 8 model rings and the transistor trace | model: CI run of 9fa3273, blocks bench, tt; transistors: `make hop-transistor` at tt, development run of 2026-12-23 (doc/hop_model.py, footer) |
| [phase_noise_by_source_tt.png](phase_noise_by_source_tt.png) | output phase noise by source at 4 GHz, tt, and the reference profile | CI run of 9fa3273, blocks bench, tt (doc/phase_noise_by_source.py, footer) |
| [lock_transient_tt.png](lock_transient_tt.png) | settling run at tt: warm start at 16 from 1 rad, then a hop to 8 | CI run of 9fa3273, loop bench, tt, settling run (doc/lock_transient.py, footer) |

