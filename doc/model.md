# Loop model

The model is a sampled loop with one step per reference cycle and two injections per step in
dual-edge mode. Its state is the ring's phase in output cycles. The pulse instants are fixed by
the reference (the rising pulse, then the falling pulse one measured interval later), so the
ratio N enters only through the divider and the ring's codes, and a hop needs no change of phase
grid. At each pulse the model reads the ring's phase theta (radians of the output, measured from
the rising crossing of p0 - n0 to the pulse centre, as the injection bench defines it):

- the two detectors decide first. With tau the ring's timing lead at the pulse over tap 2's null
  t_null(trim) from the detector section (tau > 0: ring early), the odd detector (p1/p3) is early
  when tau modulo T/2 lies in [0, T/4) and the even detector (p0/p2) when tau + T/8 does. Each
  decision has its own Gaussian timing error of sigma_ps. Each detector XORs two quadrature
  latches, so its decision is pi-periodic and flips at the crossings of both its pairs, with
  opposite slopes, as in the circuit;
- the injection then retards the ring by beta(theta), pi-periodic and a straight line between
  the bench's samples, interpolated linearly in f_free / f_ref between the curves at ratios 8, 12
  and 16;
- the ring runs freely at f_free(bank, fine, drift) until the next pulse. Codes from the logic's
  output register take effect rclk_delay_ps after the rising pulse.

The logic keeps a 2-bit tap per ratio beside the trim. It picks one of four stable nulls, T/8
apart, by the detector it reads and whether it inverts it:

| tap | node crossing at smp | decision used | null (model frame) | lead needed |
|---|---|---|---|---|
| 0 | p3 | NOT early_odd | t_null + 2 T/8 | 1 T/8 - 23 ps |
| 1 | p2 | NOT early_even | t_null + 1 T/8 | 2 T/8 - 23 ps |
| 2 | p1 | early_odd | t_null | 3 T/8 - 23 ps |
| 3 | p0 | early_even | t_null - 1 T/8 | 4 T/8 - 23 ps |

i.e. decision = (tap[0] ? early_even : early_odd) XOR NOT tap[1]. Here lead means smp's lead on the
pulse centre that puts the tap's node crossing at the sampling instant when p0 crosses 23 ps after
the pulse centre (about the injection's neutral point). After reset the taps are 1 at ratios 8 to
12 and 2 at 13 to 16.

The logic's twin (`model/loop.py`) is clocked as the RTL in TRACK. Each call is one rclk edge and
returns the codes that the output register takes at that edge, from the state before it:

- the tap leaves the output register with the trim, so both switch at one edge; the decisions
  taken at a pulse are read through the tap held beside the trim they were made with (the RTL
  synchronises all four signs and delays the tap by the same two flops, which gives the same
  decisions);
- the chosen signs pass the RTL's two-flop synchroniser, so a decision moves the saturating
  drift accumulator two edges after it is read;
- the drift is converted per entry by multiplies with the entry's reciprocals (4 edges, 6 with a
  bank carry), alternating the entry in use with the next entry in turn, so the codes in use follow
  the drift 5 to 8 edges late with one entry, and 5 to 12 edges late with a full table when no
  conversion needs a carry;
- every entry carries its pulse width code, which leaves the output register with N, the codes, the
  trim and the tap; `choose_widths(speed)` gives every entry the code that the RTL's band search
  chooses from the same speed count (`model/width.py`, the logic's reset limits), and a host
  override stands in for every entry's as WIDTH with OVERRIDE does;
- the bank carry walks one code an edge with the RTL's hysteresis, and an entry just taken starts
  from its own last conversion in turn (up to about 72 edges old with a full table) until the
  converter next reaches it;
- a ratio write is taken at the next edge and its codes reach the output register one edge later;
  tracking and the windows are then blanked for 8 edges, and the skew is held through the first
  window after the blank;
- the skew loop steps on the window's sign difference (dead band of one count), one edge after the
  window's end, and the lock flag needs sign balance and the count;
- re-centring (the logic's registers, Re-centring): each entry keeps the drift word's high half at
  its trim (every entry's set by `load_drift`, as a warm start's DRIFT0 load sets them). Once it has
  moved past the trigger (`recentre`, units of 2^-17, reset `round(RECENTRE_DRIFT_DEFAULT / 2^-17)` =
  131, 0 off) in TRACK outside blanking, an element goes through the RTL's phases at the RTL's
  lengths: T + 59 edges with injection off, oe low and tracking held, the ring's cycles counted over
  T of them and the drift word corrected by D + (c - T) 2^33 / c; 7 edges of conversion; the trim
  search's 10 (W + 6) + 3 edges with injection on and the falling pulse off; 4 of INJECT; then TRACK,
  tracking blanked 8 edges and the lock flag judged from the first whole window. The cocotb case
  `recentre_temperature_drift` checks these lengths against the RTL's. `RECENTRE_DRIFT_DEFAULT` (0.001
  of frequency) and the tracking shift's bounds `TRACK_SHIFT_MIN` (0) and `TRACK_SHIFT_MAX` (13) sit
  at the top of `model/loop.py`, in step with the RTL (case `track_shift_min`).

The ring model can move the detector's null with the drift (`null_per_drift_s`, seconds per unit of
drift, 0 unless set), as the smp-to-pulse path's delay moves with temperature; the cocotb re-centring
cases set 0.8 ps per 1 % (the rough tt figure).

Re-centring, as the cocotb cases measured it on the example data (ratio 16, dual-edge, k = 0,
W = 128, null moving 0.8 ps per 1 %): the trigger in drift units is the reset 0.1 % (RECENTRE 131);
a ring slowing 0.5 ppm a cycle re-centred 2302 cycles into the ramp, with oe low 5647 reference
cycles (22.6 us: 4155 counting, 6 converting, 1343 searching the trim, 4 injecting, the rest to
lock), about T + 11 W + 144 cycles in general, 7056 (28.2 us) at the reset W = 256, T = 4096. After
a 3 % ramp with re-centring off, tracking parked the ring +0.094 % off 16 f_ref (the null moved
+2.4 ps); the re-centring left it +0.021 % off after the count (one count in T is 0.024 %) and
+0.050 % with tracking on the new trim. With the ring's drift of 14.5 % over -40 to 125 C at ss, a
trigger of 0.1 % means about 145 re-centrings over a full swing. The twin's conversion wait
before the trim search is 7 edges; the RTL's is 6 where its converter is idle at the drift load.

## Block data

One JSON document per corner, loaded by `model.block_data.load`. A missing or garbled figure
stops the load with a message that names it (`python -m model.block_data FILE` exits with 2).
An example with made-up figures is `tests/cases/model_block_data_example.json`.

| key | unit | content |
|---|---|---|
| `schema` | | `kokinj.block_data.2` |
| `corner` | | corner name (tt, ss, ff) |
| `f_ref_hz` | Hz | reference frequency |
| `ring.bank` | | measured bank codes, ascending (at least two) |
| `ring.f_fine0_hz`, `ring.f_fine1023_hz` | Hz | free-running frequency at fine 0 and 1023, one per listed bank code |
| `ring.fine_weights[]` | | optional: `bank` and `weight` (10 fractional frequency drops, one per fine bit from fine 0) |
| `ring.temperature_drift` | | `cold_frac`, `hot_frac`: signed fractional change of the free-running frequency from the corner's temperature to -40 C and to 125 C, the largest of each sign over `codes` (`[[bank, fine], ...]`, the codes measured); at ss and ff one of the two is 0 |
| `injection.width_ps` | ps | pulse width of the curves |
| `injection.curves[]` | | `ratio` (8, 12 and 16 all required), `theta_rad`, `beta_rad` (at least 8 samples, beta crossing zero) |
| `detector.null[]` | | `ratio` (8, 12, 16), `null_ps`: 256 values, one per trim code, rising with the code: tap 2's null (p1) |
| `detector.sigma_ps` | ps | the detector's part-to-part offset spread (the twin's default per-decision noise, kept for the phase step) |
| `decision_noise` | ps | `detector_rms_ps` (the detector's input-referred noise from its .noise, as time at the tap's slope), `ring_rms_ps` (the ring's phase noise at smp gathered over half a reference period), both above zero, and `source` (text: which runs) |
| `pulse.skew`, `pulse.interval_ps` | ps | rising-to-falling pulse interval against the skew code, rising |
| `pulse.duty_pct` | % | reference duty in the pulse bench |
| `pulse.rclk_delay_ps` | ps | rclk after the rising pulse (codes change here) |
| `noise.ratio`, `noise.f_out_hz` | Hz | where the noise data were taken |
| `noise.q_max_c` | C | charge swing of the node the ISF belongs to |
| `noise.isf.phase_rad`, `noise.isf.gamma` | | ISF over one period, phase from the rising crossing of that node |
| `noise.sources[]` | | `name`, `count` (equivalent copies, uncorrelated), `phase_rad` (bias points over the cycle, one point means constant), `white_a2_per_hz`, `flicker_a2` (S(f) = flicker_a2 / f), referred to the ISF's node |
| `noise.bias` | | `sensitivity_hz_per_v` (df/dvring), `white_v2_per_hz`, `flicker_v2` of vring |
| `noise.reference_path[]` | | `name`, `white_s2_per_hz`, `flicker_s2`: one-sided PSD of the edge's timing noise; not empty, and `refbuf`, `pulse_ramp_rise` and `pulse_ramp_fall` all present |

`noise` is optional in the document: ss and ff carry no ISF run. The jitter needs it, so
`python -m model` without `--no-jitter` (and `run.compute(..., jitter=True)`) stops on block data
without it, as it stops on a missing or garbled figure: a message that names it and exit 2.
A `noise` that is present is checked in full whether or not the jitter is asked for.

`t_null(trim)` is the time from the rising crossing of p0 - n0 to the pulse centre at which tap
2's decision is balanced (p1 crossing at the sampling instant). A larger trim puts smp earlier, so
`null_ps` rises with the code. Tap t samples the crossing 2 - t stages later, so
`Detector.null(trim, ratio, tap)` is `null_ps` plus (2 - tap) T_out / 8, with T_out = 1 / (N f_ref).

Unmeasured bank codes are interpolated linearly in period. The fine bits are loads
(`drop / (1 - drop)`), scaled at each bank code to that code's own fine range.

`model.block_data.ring_section(table)` turns the ring tuning bench's table into the ring
section, and `injection_section(curves, width_ps)` does the same for its injection result.

How the benches can fill the other sections:

- `detector.null`: `benches/model_inputs.py` builds it from the pulse bench's smp-to-pulse-centre
  delay at its trim sweep's codes (interpolated between them; the sweep must reach codes 0 and
  255) and the bbpd bench's aperture: null = centre - aperture + T_out / 8 at ratios 8, 12 and 16.
- `pulse.interval_ps`: the pulsegen bench's rising-to-falling pulse interval at each skew code, with
  the reference duty it used in `duty_pct`.
- `noise.isf.gamma`: from charge kicks dq at phases x in one transient, gamma(x) = dtheta(x) q_max / dq,
  where dtheta is the ring's phase shift after the kick. `noise.sources`: the .noise current PSDs of
  the devices on that node at bias points over the cycle (the ring stopped at each point by the
  operating point at that phase), white and flicker apart.

## Code table

Hops run on a table in the register units of the RTL, as its band search writes them:

```json
{"entries": {"8": {"bank": 81, "fine": 498, "gain": 4101, "step_up": 2440, "step_dn": 2452, "trim": 230,
                   "tap": 1}, ...},
 "skew": 128, "kgain": 2}
```

`gain` is UQ0.28 fractional frequency per fine LSB and the steps are UQ10.2 fine LSBs; `trim` is
0 to 255 and `tap` 0 to 3, and the model refuses a table without them.

Without a table the model runs the band search itself by counting divider edges, with injection
off: bank bits from the top at fine 512 over the lock window (256 cycles), the nearer of the found
code and the next, fine bits over the same window, then band windows of 4096 cycles at the found
fine code, fine 0, fine 1023 and both neighbouring bank codes for the fine code in quarter LSBs,
the gain and the steps. Each count carries the divider's random phase. The skew puts the falling
pulse half a period after the rising one. On the example data this lands within 0.02 % of N f_ref.
The output names the table it used; `--exact-table` stores exact codes instead.

Tap and trim are chosen together (`figures.tap_and_trim`), against the single-edge lock point at
the entry's codes:

- the reset tap first, and the trim whose null for that tap is nearest the lock point (where
  two codes half a period apart both reach it, the nearer one);
- if that null is more than half a trim step away, the tap's null lies beyond the codes: the
  next tap, lower (T/8 less lead) if code 255 still leaves the null early, higher if code 0
  already leaves it late, and where the codes span the wrap the nearer side. Taps count modulo
  4, since the decision repeats every T/2, and at most three steps are taken;
- with no tap in reach, the nearest tap and trim of those tried.

## Command

```
python -m model BLOCK_DATA [--table TABLE] [--calibrated-on BLOCK_DATA] [--duty PCT] [--single]
                [--seeds N] [--step-ps PS] [--step-ratio N] [--skip-hops] [--no-jitter]
                [--out FIGURES.json]
```

It prints the figures as JSON and writes them, with every hop, to `--out`. The same figures come
from `model.run.compute(data, table)` for a bench that calls the model directly. A missing or garbled
input exits with 2 and names the figure. `--calibrated-on` runs the hops on this corner's ring with
a table searched on another corner's block data, and the drift register loaded with the ring's
change at the start entry (the R4 case).

| figure | how |
|---|---|
| `hop_settle_cycles`, `hop_worst` | worst over every ordered pair of ratios 8 to 16, at the ring drifts of the hop sweep (below) with the drift register holding the drift (these carry into neighbouring bank codes); 32 rings per pair and drift from a fixed seed of their own, half of them with a random ring phase at the write; `hop_worst` names the pair, the drift, the seed and the ring. Cycles from the write until every later cycle holds 0.1 % in frequency and 5 ps in phase against the null of the new entry's tap and trim, where tracking leaves the loop. A hop that still misses at the run's last cycle counts as the run's length (60) and is counted in `hop_unsettled`. |
| `hop_nulls`, `hop_null_offset_worst_ps`, `hop_null_unreachable` | per ratio, the null of the stored tap and trim less the injection's neutral point (the phase that holds a ring at exactly N f_ref), in ps, and the detune that would hold the ring at the null. A null outside the stretch where beta rises cannot be a lock point, and its ratio is listed as unreachable. An offset of more than a few ps means that hops to that ratio settle only as fast as tracking moves the ring |
| `track_bw_mhz`, `track_bw_estimate_mhz` | the tracking bandwidth at the table's shift (the KGAIN the warm start writes: 0 in the RTL's search and the loop benches), worst over where T/2 falls in a skew code, and its small-signal estimate (below) |
| `track_bw_by_gain`, `track_gains_over_1mhz` | fit (worst over the positions) and estimate at every shift the register takes (0 to 13), and the shifts whose fit or estimate passes 1 MHz |
| `lock_range_predicted_pct` | beta's sampled extremes at ratio 16: beta_max / (2 pi N) with the ring fast, -beta_min / (2 pi N) with it slow, doubled in dual-edge mode; the smaller side |
| `phase_step_error_ps` | phase error at each rising pulse after the reference steps `--step-ps` later, mean over 16 seeds |
| `jitter_rms_ps`, `jitter_ref_rms_ps`, `jitter_path_rms_ps`, `jitter_by_source_ps` | phase PSD of each noise input, shaped by the linearised injection with beta' at the null of the noise ratio's tap and trim, integrated from 10 kHz to 125 MHz: everything but the reference's own profile, the profile alone, the reference path's sources alone, and each source |
| `jitter_spectra` | each source's output L(f) (dBc/Hz) and the reference profile's, at 120 frequencies from 10 kHz to 125 MHz, for `doc/phase_noise_by_source.py` |
| `speed_*_cycles_per_s` | reference cycles per CPU second: the cocotb bench's ring step, and the closed loop for a batch of 256 rings |

The jitter treats the ring and the bias as free-running phase noise: each ring source through its
ISF (white noise through the mean of gamma squared times its level over the cycle, flicker through
the square of the mean of gamma times its amplitude), the bias through df/dvring. The ring is
corrected only at the pulses, so each spectrum is folded over its images at the pulse rate and
high-passed by (1 - z^-1) / (1 - (1 - beta') z^-1), with two pulses a reference cycle in dual-edge
mode. The reference profile (times N^2) and the reference path's timing noise are low-passed by
beta' z^-1 / (1 - (1 - beta') z^-1). Tracking dither is the detector-noise-driven random walk of the
drift register, shaped by the tracking loop. Every term comes from a noise PSD input, never from a
noiseless run.

At ss and ff the block data carry no ISF run, so the model runs there without the jitter
(`--no-jitter`, `run.compute(..., jitter=False)`); the blocks bench asks for the jitter at tt only.

## Noise per decision

Each decision of either detector carries its own Gaussian timing error of

    sigma_d = sqrt(detector_rms^2 + ring_rms^2)

from `decision_noise`: the detector's input-referred noise and the ring's phase noise gathered
since the last injection (half a reference period), both random from one decision to the next.
The detector's part-to-part offset spread (`detector.sigma_ps`) is a static offset of one part,
not noise per decision: it stays out of the tracking bandwidth and the hops. The phase step keeps
the twin's default (`detector.sigma_ps`), as the loop bench compares it with the whole deck.

## Tracking bandwidth

The tracking loop is a bang-bang loop: each decision moves the drift by mu = 2^-(20 + k) of
frequency at shift k. A detune delta of the ring holds it x = delta / (E beta' f_ref) off the
null in time (E pulses a reference cycle, beta' the injection's slope at the null), and each
decision then reads early with mean sqrt(2 / pi) x / sigma_d. The loop gain per reference cycle
is therefore

    g = mu sqrt(2 / pi) / (sigma_d beta' f_ref),      f_3dB ~ g f_ref / (2 pi)

with E cancelling. This is `track_bw_estimate_mhz`. The fit comes from the model's own response:

- the position p of T/2 within a skew code: the reference's falling edge is moved so that the
  table's skew code puts the falling pulse p codes past T/2, p = -0.5, -0.25, 0, 0.25, 0.5;
  the skew loop then runs as the logic runs it;
- the step: the ring's free-running frequency steps by the detune that holds it
  |p| s / (2 - beta') + sigma_d / 2 off the null (s the skew code's step), i.e. half the
  per-decision noise past the dead band in which the two edges' decisions cancel (a pulse pair
  that disagrees by phi settles at +-phi / (2 - beta'), the design review, R13);
- every shift 0 to 13 and every position run in one batch of 48 rings each, settled at shift 0,
  then each at its own shift. The batch is copied; the copy's ring steps, the other does not,
  both draw the same noise, and the mean difference of their drift registers over the step is
  the response;
- the response is fitted as 1 - exp(-(n - n0) / tau) over 0.1 to 0.8 of the step, or, where
  the run (5 time constants of the judged shift, 1000 to 20,000 cycles) is shorter than the
  shift's time constant, over its first part from cycle 16; f_3dB is that of the discrete
  first-order loop with pole exp(-1 / tau).

The fit at each shift is the worst over the positions: the fastest, since the row is a maximum.
`track_bw_mhz` is the fit at the table's shift, the KGAIN that the warm start writes (0, the fastest, in
the table the RTL's search writes and in the loop benches; 2 after reset). The model stops
with a message where the fit and the estimate at that shift differ by more than a factor of two,
or where the drift follows the step at no position; the blocks bench then fails. Shifts whose
fit or estimate passes 1 MHz (the architecture, Logic) are listed in `track_gains_over_1mhz`.

The skew loop steps its code on a count difference of more than one in a window of 256 cycles,
but the counts' own noise is about 11: the skew dithers by a code from one window to the next
even with T/2 at the middle of a code. Over the windows it spends a code off, the two edges
disagree by a whole code, and where a code is large against sigma_d the tracking gain drops by
about exp(-(s / (2 - beta'))^2 / (2 sigma_d^2)) there. On the example data (s = 0.90 ps,
sigma_d = 0.43 ps) the fit is 0.64 of the estimate at shift 2; with sigma_d below about a tenth of
a code the drift barely follows the step and the model stops. If the row misses, the remedy is
the tracking gain or the skew code's step, not the judgement.

## Hop sweep

Hops run on the table the RTL's band, trim and skew searches wrote on the corner's block data,
with the reference at the duty those searches ran at (49 % in the blocks bench). The ring's
drifts span `ring.temperature_drift`: the cold end, half of it, zero, half the hot end and the
hot end (three drifts at ss and ff, where one end is the corner's own temperature), with the
drift register preloaded with each. Every ordered pair of ratios 8 to 16 runs 32 rings at each
drift from a fixed seed of its own (seed 1 upwards in sweep order), so a worst case is run again
by its pair, drift and seed. The register saturates at +-25 %, as the drift word does: a ring
drift past it is preloaded at the limit and its hops land off by the rest. The rings of one pair run in one batch; the pairs run one after
another, as the twin holds one ratio for its batch. On the tt data the sweep takes about half a
CPU minute.

`doc/hop_model.py` draws one hop of this sweep's kind (16 to 8 at tt unless asked otherwise) on
the corner's block data and the table the RTL's search wrote: the frequency error over each
cycle and the phase at each rising pulse less the entry's null, before and after the write, from
`figures.hop(..., trace=True)`. A transistor run of the same hop can be drawn on the same axes
(`--transistor-trace`, a CSV of `cycle`, `freq_error_ppm`, `phase_error_ps`); `make hop-transistor`
writes one. That bench places each ratio's codes with the loop bench's own runs (free runs, the tap
rule, the trim at the null), but gives each ratio its own width code, as the logic does, where the
loop bench gives 8 the width of 16, and takes the skew of the settling run's warm start (the falling
pulse half a reference period after the rising one) where the loop bench's operating points take the
settled skew. It starts the whole transistor deck in lock at 16 with those codes held and moves every
code to 8's at one rclk edge, as a ratio write does; no logic runs, so nothing moves the ring to the
null afterwards. Its phase is therefore taken against the run's own settled phase at each ratio, not
against the entry's null, and the bench prints where the detector reads the settled ring
(`settled_null_error_r8_ps`): at tt the two references lie 1.0 ps apart at 8.

| tt, development run of the hop bench (2026-12-23, before 96e396c's last tidy of the code sources; its codes came from an earlier placement run of the same bench at tt, taken in through an option since removed, so `make hop-transistor` now places them in every run) | |
|---|---|
| cycles from the write to within 0.1 % and 5 ps | 1 (the write's own cycle, +16.8 %) |
| to 0.1 % alone / 5 ps alone at the rising pulses | 1 / 0 |
| cycle 1: frequency error, phase at its rising pulse | -395 ppm, 1.6 ps |
| the settled ring at the detector, rising / falling edge, ratio 16 | -0.4 / 3.6 ps |
| the same at ratio 8 | -1.0 / 2.8 ps |
| codes moved after the write's reference edge (rclk, then the register) | 482 + 6 ps |
| the hop's run: 22 reference cycles at 3 ps | 9.3 minutes of one core |

## Reference path

The reference path's sources are the buffer (`refbuf`) and the pulse generator's two ramps
(`pulse_ramp_rise`, `pulse_ramp_fall`), each a one-sided PSD of its edge's timing noise. Their
share is low-passed by the injection as the reference is, and printed apart from the reference's
own profile (`jitter_path_rms_ps`); it is part of `jitter_rms_ps`. In dual-edge mode each ramp
times one pulse of two: its sequence, zero-stuffed into the pulse train, holds a quarter of its
PSD at the pulse rate (a unit test runs such a sequence through the loop). The buffer times both
pulses and is counted as one sequence on every pulse, the upper end of its share (independent
noise on its two edges would give half). Single-edge, the falling ramp times nothing.

`doc/phase_noise_by_source.py` draws each source's output phase noise and the reference profile
from a `model_figures.json` that the blocks bench writes (its `jitter_spectra`).
doc/phase_noise_by_source_tt.png is drawn from the blocks bench at tt in the CI run of 9fa3273
(0.50 ps rms, reference excluded; the two ramps 0.29 and 0.30 ps, the ring's four device groups
0.10 to 0.15 ps each).

## Figures on the example data

The example block data are made up, so these figures only show that the chain runs
(`python -m model tests/cases/model_block_data_example.json`, on the model's count-search table,
the model of commit 4712d10). The example's detector nulls are not measured at any code: they are
straight lines over all 256 trim codes, one per ratio, from the 64-code example's code-0 null with
its mean step scaled by 0.3 / 0.46 (about 0.98 ps a code), the ratio of the widened trim's unit
capacitor to the 6-bit trim's. Codes 64 to 255 continue those lines. Its per-decision noise
(0.15 and 0.40 ps), temperature drift (+3 % cold, -5 % hot) and reference-path levels are made up
as well.

| figure | value |
|---|---|
| tap, trim stored | tap 1 at ratios 8 to 12 (trims 236, 211, 191, 176, 166), tap 2 at 13 to 16 (37, 183, 173, 166) |
| null less neutral point | within 0.93 ps at every ratio (a trim step is 0.98 ps); every null where beta rises |
| hop_settle_cycles | 4 at every drift (-5, -2.5, 0, +1.5, +3 %); worst 9 to 13 at -5 %, seed 13; 0 of 360 hops unsettled; 288 carry into another bank code |
| hops into each ratio, worst | 8: 4, 9: 3, 10: 3, 11: 3, 12: 4, 13: 4, 14: 4, 15: 4, 16: 4 cycles |
| hop_settle_cycles, exact table (`--exact-table`) | 5 (10 to 13 at -2.5 %, seed 93), nulls within 0.45 ps |
| hop_settle_cycles, single-edge (`--single --seeds 8`) | 10 (11 to 15 at -5 %, seed 31); track_bw_mhz 0.086 against 0.087, no falling edge to disagree |
| track_bw_mhz | 0.056 at shift 2 against an estimate of 0.087 (sigma_d 0.43 ps, skew step 0.90 ps, beta' 0.81); 0.23 at shift 0, halving with each shift to 2.5e-5 at 13; no shift passes 1 MHz |
| lock_range_predicted_pct | 0.83 (ring fast 2.8 %, ring slow 0.83 %) |
| phase step, 20 ps at ratio 16 | 20.0, 0.92, 0.04 ps at the first three pulses |
| jitter_rms_ps | 0.65 (beta' 0.81), of which the reference path 0.042 (refbuf 0.027, each ramp 0.023); 1.16 single-edge |
| jitter_ref_rms_ps | 0.30 |
| CPU | 38 s for the whole run: hops 20 s, tracking 16 s |

At ratios 14 to 16 the example's trim spans more than half a period (T/2 is 125 ps at ratio 16
against 249 ps of trim), so two codes reach the lock point and the search keeps the nearer one.

## Figures on the tt development block data (6-bit trim, one detector)

Before the second detector and the taps, we ran the model on the block data of a development run
at tt (49 % reference duty) and the table that the RTL's band, trim and skew search wrote on that
data, with this model's injection curve (`python -m model BLOCK_DATA --table TABLE --duty 49`).
That block data holds 64 trim codes, which this model refuses; it has not been run again.

| figure | value |
|---|---|
| hop_settle_cycles | 60, unmet: all 200 hops to ratios 8 to 12 never settle |
| hops to 13 to 16 | within 4 cycles, at every drift |
| trim stored at 8 to 12 | 63, the end of the range |
| null less neutral point | -78.4 ps at 8, -54.4 at 9, -35.8 at 10, -21.2 at 11, -9.4 at 12, under 1 ps at 13 to 16 |
| track_bw_mhz | 0.27 (kgain 0) |
| jitter_rms_ps, jitter_ref_rms_ps | 0.36 (beta' 0.88), 0.31 |

The detector's only null (p1) could not be trimmed onto the injection's neutral point below ratio
13, so injection held the ring about 9 to 78 ps away from the phase where tracking would leave it.
This is why the even detector and the taps came in: tap 1 (p2) needs T/8 less lead than p1, and
the 8-bit trim spans more than T/8 at ratio 8. With the null moved 100 ps later at ratio 8 and
30 ps later at ratio 12 (a what-if case, trims picked again), every hop settled within 6 cycles.

## Limits of the model

- beta is interpolated in the ring's frequency between ratios 8, 12 and 16; the bank's own load is
  not a separate input.
- The model's count search follows the logic's band search but is not the RTL. The hop row must
  run on the table that the RTL's search wrote in the cocotb bench (`--table`).
- The tracking bandwidth is a bang-bang loop's: it scales with 1 / sigma_d and falls where the skew
  leaves the two edges a code apart, so it holds only for the per-decision noise the block data
  give. The fit is a first-order fit to a response that is not exactly first order (the
  synchroniser and the conversion delay it by 5 to 12 edges).
- The falling-edge detector and pulse use the same null and beta curve as the rising ones; the
  mismatch between the two copies is not an input yet.
- The even detector's null is the odd one's less exactly T/8 of the ring's period, and both share
  one sigma_ps (each decision its own draw, no static offset): the aperture and offset of the
  second bbpd copy are not inputs yet. The stages are taken as T/8 each, so the taps' nulls carry
  no ring skew between the nodes.
- Where the bench's samples leave a gap, beta is the chord across it, and so is its slope at a lock
  point inside it (`Injection.largest_gap`: about 1 rad at ratios 12 and 16 on the tt data).
- The twin differs from the RTL in these ways. Its `load_drift` makes every entry's conversion
  current at once, where the RTL converts the target, the entry in use and then the others in turn,
  and so does a re-centring's drift correction. It has no band, trim or skew search and no loss of
  lock, so after a loss it keeps tracking; its re-centring has the RTL's phases and lengths, but
  its trim search keeps the entry's trim unless the run gives one (`Logic.retrim`, called with the
  ratio and the element; the table is one for the batch), its count is the ring's cycles over T
  divided by N (no divider phase, no synchroniser), its lock windows run on for the batch through
  a re-centring instead of restarting, and a ratio written during one is taken, once its trim search
  has ended, as a hop (the RTL takes it in BIAS, before INJECT).
  It does not blank the 8 edges after TRACK is entered. It counts the window's ring cycles where the
  RTL counts div_clk edges through a Gray-code synchroniser. Its lock flag is set or cleared at each
  window's end, while the RTL's holds until a loss. It ignores conversions aborted by table writes,
  and the fill of an entry's reciprocals (about 21 edges after a write), since the model writes no
  table entry. No bench yet compares the twin with the RTL edge by edge.
- The ring's injection is the curve fitted at one pulse width (`injection.width_ps`); the width code
  that the twin puts out for each entry does not change it.
- The skew loop's dither and the spur are not in the jitter.
- The linearised transfer uses one beta' for both edges.
