# Loop model

The model is a sampled loop with one step per reference cycle and two injections per step in
dual-edge mode. Its state is the ring's phase in output cycles. The pulse instants are fixed by
the reference (the rising pulse, then the falling pulse one measured interval later), so the
ratio N enters only through the divider and the ring's codes, and a hop needs no change of phase
grid. At each pulse the model reads the ring's phase theta (radians of the output, measured from
the rising crossing of p0 - n0 to the pulse centre, as the injection bench defines it):

- the detector decides first: early when (theta - theta_null) modulo pi lies in [0, pi/2),
  with theta_null = 2 pi f_out t_null(trim) from the detector section and a Gaussian timing
  error of sigma_ps (the quadrature latch makes the decision pi-periodic, as in the circuit);
- the injection then retards the ring by beta(theta), a pi-periodic Fourier series (five
  harmonics) fitted to the bench's samples, interpolated linearly in f_free / f_ref between the
  curves at ratios 8, 12 and 16;
- the ring runs freely at f_free(bank, fine, drift) until the next pulse. Codes from the logic's
  output register take effect rclk_delay_ps after the rising pulse.

The logic's twin (`model/loop.py`) follows the architecture's Logic section: a saturating drift
accumulator moved by early_r + early_f, drift converted per table entry into fine LSBs and bank
carries with hysteresis, the skew loop on the lock window's sign difference, and the lock count.

## Block data

One JSON document per corner, loaded by `model.block_data.load`. A missing or garbled figure
stops the load with a message that names it (`python -m model.block_data FILE` exits with 2).
An example with made-up figures is `tests/cases/model_block_data_example.json`.

| key | unit | content |
|---|---|---|
| `schema` | | `kokinj.block_data.1` |
| `corner` | | corner name (tt, ss, ff) |
| `f_ref_hz` | Hz | reference frequency |
| `ring.bank` | | measured bank codes, ascending (at least two) |
| `ring.f_fine0_hz`, `ring.f_fine1023_hz` | Hz | free-running frequency at fine 0 and 1023, one per listed bank code |
| `ring.fine_weights[]` | | optional: `bank` and `weight` (10 fractional frequency drops, one per fine bit from fine 0) |
| `injection.width_ps` | ps | pulse width of the curves |
| `injection.curves[]` | | `ratio` (8, 12 and 16 all required), `theta_rad`, `beta_rad` (at least 8 samples, beta crossing zero) |
| `detector.null[]` | | `ratio` (8, 12, 16), `null_ps`: 64 values, one per trim code, rising with the code |
| `detector.sigma_ps` | ps | random timing error of one decision |
| `pulse.skew`, `pulse.interval_ps` | ps | rising-to-falling pulse interval against the skew code, rising |
| `pulse.duty_pct` | % | reference duty in the pulse bench |
| `pulse.rclk_delay_ps` | ps | rclk after the rising pulse (codes change here) |
| `noise.ratio`, `noise.f_out_hz` | Hz | where the noise data were taken |
| `noise.q_max_c` | C | charge swing of the node the ISF belongs to |
| `noise.isf.phase_rad`, `noise.isf.gamma` | | ISF over one period, phase from the rising crossing of that node |
| `noise.sources[]` | | `name`, `count` (equivalent copies, uncorrelated), `phase_rad` (bias points over the cycle, one point means constant), `white_a2_per_hz`, `flicker_a2` (S(f) = flicker_a2 / f), referred to the ISF's node |
| `noise.bias` | | `sensitivity_hz_per_v` (df/dvring), `white_v2_per_hz`, `flicker_v2` of vring |
| `noise.reference_path[]` | | `name`, `white_s2_per_hz`, `flicker_s2`: timing noise of the pulse instant |

`t_null(trim)` is the time from the rising crossing of p0 - n0 to the pulse centre at which the
detector's decision is balanced. A larger trim puts smp earlier, so `null_ps` rises with the
code. Unmeasured bank codes are interpolated linearly in period. The fine bits are loads
(`drop / (1 - drop)`), scaled at each bank code to that code's own fine range.

`model.block_data.ring_section(table)` turns the ring tuning bench's table into the ring
section, and `injection_section(curves, width_ps)` does the same for its injection result.

## Code table

Hops run on a table in the register units of the RTL, as its band search writes them:

```json
{"entries": {"8": {"bank": 81, "fine": 498, "gain": 4101, "step_up": 2440, "step_dn": 2452, "trim": 30}, ...},
 "skew": 128, "kgain": 2}
```

`gain` is UQ0.28 fractional frequency per fine LSB and the steps are UQ10.2 fine LSBs. Without a
table the model searches one itself from the block data and says so in its output.
