# duty-seed-off-centre: a mismatch seed slips by pi every reference cycle at the nominal codes

**Symptom.** With a clean restart (duty-warm-start-kick.md), seed 2 of the duty bench at tt still
moved by -3.127 and -3.138 rad over two judged reference cycles: a slip by pi every cycle, so the
bench stopped. Seed 4 drifted 0.094 rad, then 0.041 rad (build/dev/dutyrange/diag-tt).

**Cause.** Every seed ran at the nominal chain's codes (bank 19, fine 693). Free runs of the chains
at those codes, injection off, from the nominal state (build/dev/dutyrange/diag-tt, free*):

| chain   | free run (GHz) | against the nominal chain |
|---------|----------------|---------------------------|
| nominal | 4.0061         | -                         |
| seed 2  | 3.9259         | -2.00 %                   |
| seed 4  | 3.9676         | -0.96 %                   |
| seed 28 | 3.9895         | -0.41 %                   |

A ring 2 % slow is beyond the locking range; the ring then runs 15.5 cycles a reference cycle and
meets each pulse pi later. This is the bench holding one part's codes for every seed, not a duty
failure: the product's loop centres each part's ring, and the fine range alone spans 3.9 % at bank
19 (4.1063 to 3.9495 GHz).

**Fix.** Each seed is re-centred as the loop would: its free run at the nominal codes (ten output
cycles from the nominal state), then the codes moved by the load that brings it to 4 GHz (period
linear in the load, slope from the fine range measured at the bank, 460 fine LSBs a bank code).
The nominal chain gets the same. Seed 2 at (19, 204) then moved 0.016 and 0.000 rad over its two
judged cycles, duty 50.79 % (build/dev/dutyrange/diag-tt/seed2c).

**Cost.** A free run adds about 0.7 minute of one core a seed at tt.

**Results** (`python3 benches/duty_bench.py --corner tt --folder build/dev/dutyrange/duty-tt`, and
the same with `--corner ss --folder build/dev/dutyrange/duty-ss`). Every seed locked once re-centred,
and no restart fell back to `uic`.

| figure                          | tt                | ss                 |
|---------------------------------|-------------------|--------------------|
| width code (pulse)              | 3 (59.7 ps)       | 1 (61.0 ps)        |
| nominal codes, re-centred       | 19/693, 19/735    | 2/566, 2/591       |
| seeds' free runs at those codes | -1.74 to +1.80 %  | -0.83 to +0.89 %   |
| worst phase span, judged cycle  | 0.023 rad         | 0.004 rad          |
| duty_low_pct                    | 48.91             | 48.54              |
| duty_high_pct                   | 51.45             | 51.49              |
| duty min / max over the seeds   | 49.43 / 51.23 %   | 49.15 / 51.26 %    |
| mean, sigma                     | 50.18 %, 0.424 %  | 50.02 %, 0.493 %   |
| nominal chain                   | 50.02 %           | 49.84 %            |
| bench minutes (two cores)       | 37.0              | 31.7               |

ff was not run.
