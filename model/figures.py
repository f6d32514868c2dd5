import copy
import itertools
import math
import time

import numpy as np

from .block_data import BANK_CODES, FINE_FULL, TRIM_CODES
from .loop import TRACK_SHIFT_MAX, TRACK_SHIFT_MIN, TWO_PI, Logic, Loop, Ring, RingStep, reset_tap, wrap_half

HOP_RATIOS = tuple(range(8, 17))
FREQ_LIMIT = 1e-3             # 0.1 %
PHASE_LIMIT_S = 5e-12

# tracking gain: the register's shifts k (2^-(20 + k) of frequency a decision), as the RTL's registers take them
TRACK_SHIFT_RESET = 2         # KGAIN after reset
TRACK_SHIFTS = tuple(range(TRACK_SHIFT_MIN, TRACK_SHIFT_MAX + 1))
TRACK_BW_MAX_MHZ = 1.0        # the architecture, Logic: below 1 MHz at every gain
TRACK_POSITIONS = (-0.5, -0.25, 0.0, 0.25, 0.5)   # T/2 within a skew code, steps from the code
TRACK_CYCLES_MAX = 20000
TRACK_FIT_START = 16          # past the synchroniser and the conversion
DRIFT_WORD = Logic.DRIFT_MAX * Logic.DRIFT_LSB


# ----------------------------------------------------------------------------------------------------------------
# THE MODEL'S OWN TABLE

def lock_theta(data, f_free, ratio, edges=1):
    """Rising zero of beta(theta) - 2 pi (f_free / f_ref - ratio) / edges: where injection holds a ring that
    runs f_free freely."""
    ring = Ring(data, batch=1)
    theta = np.linspace(-math.pi / 2, math.pi / 2, 4001)
    level = TWO_PI * (f_free / data.f_ref_hz - ratio) / edges
    beta = ring.beta(theta, np.full(theta.shape, f_free / data.f_ref_hz)) - level
    up = np.where((beta[:-1] < 0) & (beta[1:] >= 0))[0]
    if not len(up):
        raise ValueError(f"ratio {ratio}: the ring at {f_free / 1e9:.4f} GHz is outside the locking range")
    i = up[0]
    return float(theta[i] - beta[i] * (theta[i + 1] - theta[i]) / (beta[i + 1] - beta[i]))


def tap_and_trim(data, ratio, f, theta):
    """Tap and trim whose stable null is nearest theta for a ring at f: the reset tap first, with the trim
    nearest its null; where that null lies beyond the codes (more than half a step from the nearest), the
    next tap, T/8 lower if more lead is needed than code 255 gives, higher if less than code 0 gives, modulo
    four as the decision repeats every T/2. Returns (tap, trim, reached); with no tap in reach, the nearest
    of all."""
    codes = np.arange(TRIM_CODES)
    tap, best = reset_tap(ratio), None
    for _ in range(4):
        nulls = TWO_PI * f * data.detector.null(codes, ratio, tap)
        error = wrap_half(nulls - theta)
        trim = int(np.argmin(np.abs(error)))
        steps = np.diff(nulls)
        half_step = 0.5 * max(steps[max(trim - 1, 0)], steps[min(trim, len(steps) - 1)])
        if abs(error[trim]) <= half_step * (1 + 1e-9):
            return tap, trim, True
        if best is None or abs(error[trim]) < best[2]:
            best = (tap, trim, abs(error[trim]))
        # every null early: more lead (a later tap crossing, one tap lower); every null late: less lead
        first, last = error[0], error[-1]
        more_lead = last < 0 and (first < 0 or -last < first)
        tap = (tap - 1) % 4 if more_lead else (tap + 1) % 4
    return best[0], best[1], False


def _tap_trim_and_skew(data, entries, duty_pct):
    """Tap and trim whose null is nearest the single-edge lock point of each entry (the trim search, with
    tracking held and the falling pulse off), and the skew code that puts the falling pulse half a period
    after the rising one."""
    for n, entry in entries.items():
        f = data.ring.frequency(entry["bank"], entry["fine"])
        entry["tap"], entry["trim"], _ = tap_and_trim(data, n, f, lock_theta(data, f, n))
    half = 0.5 / data.f_ref_hz - (duty_pct - data.pulse.duty_pct) / 100.0 / data.f_ref_hz
    return int(round(np.interp(half * 1e12, data.pulse.interval_ps, data.pulse.skew)))


def search_table(data, duty_pct=50.0):
    """Codes a perfect band and trim search would store: for each ratio the bank code whose fine range holds
    N f_ref nearest its middle, the fine code nearest N f_ref, the local fine gain, both bank steps and the
    tap and trim whose null is nearest the single-edge lock point. Register units as the RTL's."""
    ring = data.ring
    entries = {}
    for n in HOP_RATIOS:
        target = n * data.f_ref_hz
        score = []
        for bank in range(BANK_CODES):
            hi, lo = ring.frequency(bank, 0), ring.frequency(bank, FINE_FULL)
            score.append(abs(target - 0.5 * (hi + lo)) / (hi - lo) if lo < target < hi else math.inf)
        bank = int(np.argmin(score))
        if not math.isfinite(score[bank]):
            raise ValueError(f"ratio {n}: no bank code reaches {target / 1e9:.3f} GHz")
        low, high = 0, FINE_FULL
        while high - low > 1:
            mid = (low + high) // 2
            low, high = (mid, high) if ring.frequency(bank, mid) > target else (low, mid)
        fine = min((low, high), key=lambda m: abs(ring.frequency(bank, m) - target))
        f = ring.frequency(bank, fine)
        probe = 32 if fine + 32 <= FINE_FULL else -32
        gain = abs(1.0 - ring.frequency(bank, fine + probe) / f) / abs(probe)
        steps = {}
        for name, other in (("step_up", bank + 1), ("step_dn", bank - 1)):
            if 0 <= other < BANK_CODES:
                steps[name] = int(round(4 * abs(f / ring.frequency(other, fine) - 1.0) / gain))
            else:
                steps[name] = 0
        entries[n] = {"bank": bank, "fine": int(fine), "gain": int(round(gain * 2 ** 28)), **steps}
    skew = _tap_trim_and_skew(data, entries, duty_pct)
    return {"entries": entries, "skew": skew, "kgain": 2, "source": "model search on the block data (exact)"}


def count_search_table(data, window=256, band_window=4096, duty_pct=50.0, seed=11):
    """The band search as the logic runs it, injection off, by counting divider edges over reference windows
    (a count holds f W / (N f_ref) plus the divider's random phase, truncated): bank bits from the top at
    fine 512, the nearer of the found code and the next, fine bits at that code, then band windows at the
    found fine code, fine 0, fine 1023 and both neighbouring bank codes for the fine code in quarter LSBs,
    the gain and the steps. Tap, trim and skew as in search_table."""
    ring = data.ring
    rng = np.random.default_rng(seed)
    entries = {}
    for n in HOP_RATIOS:
        def count(bank, fine, cycles):
            return int(math.floor(ring.frequency(bank, fine) * cycles / (n * data.f_ref_hz) + rng.uniform()))

        bank = 0
        for bit in range(6, -1, -1):
            trial = bank | (1 << bit)
            if count(trial, 512, window) > window:
                bank = trial
        if bank < BANK_CODES - 1 and abs(count(bank + 1, 512, window) - window) < abs(count(bank, 512, window) - window):
            bank += 1
        fine = 0
        for bit in range(9, -1, -1):
            trial = fine | (1 << bit)
            if count(bank, trial, window) > window:
                fine = trial
        c_f, c_0, c_1 = (count(bank, m, band_window) for m in (fine, 0, FINE_FULL))
        per_lsb = (c_0 - c_1) / FINE_FULL
        if per_lsb <= 0:
            raise ValueError(f"ratio {n}: the fine range counts no difference over {band_window} cycles")
        quarters = 4 * fine + 4 * (c_f - band_window) / per_lsb
        steps = {}
        for name, other, sign in (("step_up", bank + 1, 1), ("step_dn", bank - 1, -1)):
            if 0 <= other < BANK_CODES:
                steps[name] = int(min(4095, max(0, round(4 * sign * (c_f - count(other, fine, band_window))
                                                          / per_lsb))))
            else:
                steps[name] = 0
        if quarters > 4 * FINE_FULL and steps["step_up"]:
            bank, quarters = bank + 1, quarters - steps["step_up"]
        elif quarters < 0 and steps["step_dn"]:
            bank, quarters = bank - 1, quarters + steps["step_dn"]
        if not 0 <= quarters <= 4 * FINE_FULL + 2:
            raise ValueError(f"ratio {n}: band search cannot reach {n * data.f_ref_hz / 1e9:.3f} GHz")
        gain = per_lsb / band_window
        entries[n] = {"bank": bank, "fine": int(min(FINE_FULL, round(quarters / 4))),
                      "gain": int(min(65535, round(gain * 2 ** 28))), **steps}
    skew = _tap_trim_and_skew(data, entries, duty_pct)
    return {"entries": entries, "skew": skew, "kgain": 2,
            "source": f"model count search (windows {window} and {band_window})"}


def check_table(table):
    entries = table.get("entries") if isinstance(table, dict) else None
    if not isinstance(entries, dict):
        raise ValueError("table: entries missing")
    out = {}
    for n in HOP_RATIOS:
        entry = entries.get(str(n), entries.get(n))
        if not isinstance(entry, dict):
            raise ValueError(f"table: entry {n} missing")
        for key, high in (("bank", 127), ("fine", 1023), ("gain", 65535), ("trim", TRIM_CODES - 1), ("tap", 3),
                          ("step_up", 4095), ("step_dn", 4095)):
            value = entry.get(key)
            if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= high:
                raise ValueError(f"table: entry {n}.{key} missing or outside 0..{high} ({value!r})")
        if entry["gain"] < 1024:
            raise ValueError(f"table: entry {n}.gain below 1024")
        out[n] = {k: entry[k] for k in ("bank", "fine", "gain", "trim", "tap", "step_up", "step_dn")}
        if "width" in entry:
            w = entry["width"]
            if isinstance(w, bool) or not isinstance(w, int) or not 0 <= w <= 7:
                raise ValueError(f"table: entry {n}.width outside 0..7 ({w!r})")
            out[n]["width"] = w
    skew = table.get("skew", 128)
    kgain = table.get("kgain", 2)
    if not isinstance(skew, int) or not 0 <= skew <= 255:
        raise ValueError(f"table: skew outside 0..255 ({skew!r})")
    if not isinstance(kgain, int) or not 0 <= kgain <= 13:
        raise ValueError(f"table: kgain outside 0..13 ({kgain!r})")
    return out, skew, kgain


# ----------------------------------------------------------------------------------------------------------------
# HOP

def settle_cycles(theta, advance, ratio, f_ref, theta_settled):
    """Cycles from the ratio write until every later cycle is within 0.1 % in frequency and 5 ps in phase.
    theta[k]: phase at the rising pulse that starts cycle k; advance[k]: output cycles over cycle k. Returns one
    count per batch element, the run's length where the last judged cycle still misses."""
    cycles = advance.shape[0]
    freq_err = np.abs(advance / ratio - 1.0)
    phase_err = np.abs(wrap_half(theta[1:] - theta_settled)) / (TWO_PI * ratio * f_ref)
    fail = (freq_err[:cycles - 1] > FREQ_LIMIT) | (phase_err > PHASE_LIMIT_S)
    last = np.where(fail.any(axis=0), cycles - 2 - np.argmax(fail[::-1], axis=0), -1)
    return np.where(fail[-1], cycles, last + 1)


def settled_phase(theta):
    """Circular mean modulo pi over the cycles and batch given."""
    return float(np.angle(np.mean(np.exp(2j * np.asarray(theta)))) / 2)


def hop(data, entries, skew, kgain, start, stop, drift=0.0, batch=32, seed=1, before=40, after=60, dual=True,
        duty_pct=50.0, random_phase=True, register=None, sigma_s=None, trace=False):
    """Hops start -> stop for a batch: locked at `start` with the drift register holding the ring's drift (or
    `register`), then a ratio write; the second half of the batch gets a random ring phase at the write (R1).
    sigma_s: each decision's random timing error (the twin's default without it). Returns the settling
    cycles per element, theta and advance per cycle, and the settled phase; with `trace`, theta and advance
    over the cycles before the write as well."""
    loop = Loop(data, entries, batch=batch, seed=seed, ratio=start, kgain=kgain, dual=dual, skew=skew,
                duty_pct=duty_pct)
    if sigma_s is not None:
        loop.ring.sigma_s = sigma_s
    loop.ring.drift[:] = drift
    loop.logic.load_drift(drift if register is None else register)
    loop.ring.set_codes(loop.logic.bank, loop.logic.fine)
    theta_before, advance_before = loop.run(before)
    if random_phase:
        half = batch // 2
        loop.ring.phase[half:] = loop.ring.rng.uniform(0.0, 1.0, batch - half)
    loop.logic.write_ratio(stop)
    theta, advance = loop.run(after)
    reference = null_phase(data, entries, stop)
    cycles = settle_cycles(theta, advance, stop, data.f_ref_hz, reference)
    if trace:
        return cycles, theta, advance, reference, (theta_before, advance_before)
    return cycles, theta, advance, reference


def null_phase(data, entries, ratio):
    """The phase at which the loop settles at a ratio: tracking centres the ring until the tap's decision
    balances, so theta sits at the null of the entry's tap and trim, at N f_ref."""
    f_out = ratio * data.f_ref_hz
    entry = entries[ratio]
    return float(wrap_half(TWO_PI * f_out * data.detector.null(entry["trim"], ratio, entry["tap"])))


def rising_span(data, ratio, theta0, points=4001):
    """The stretch of theta around theta0 over which beta rises: a lock point is stable only inside it."""
    grid = theta0 + np.linspace(-math.pi / 2, math.pi / 2, points)
    beta = data.injection.beta(grid, ratio)
    middle = points // 2
    falls = np.diff(beta) <= 0
    below = np.nonzero(falls[:middle])[0]
    above = np.nonzero(falls[middle:])[0]
    low = grid[below[-1] + 1] if len(below) else grid[0]
    high = grid[middle + above[0]] if len(above) else grid[-1]
    return float(low), float(high)


def null_check(data, entries, ratio, dual=True):
    """Where the null of the entry's tap and trim sits against the injection's neutral point (the phase
    that holds a ring at exactly N f_ref). Tracking moves the ring until theta reaches the null; the loop can
    settle there only if the null lies where beta rises, and the ring then runs off N f_ref by the detune that
    beta at the null holds."""
    f_out = ratio * data.f_ref_hz
    neutral = lock_theta(data, f_out, ratio)
    null = neutral + float(wrap_half(null_phase(data, entries, ratio) - neutral))
    low, high = rising_span(data, ratio, neutral)
    edges = 2 if dual else 1
    return {"ratio": ratio, "null_rad": null, "neutral_rad": neutral,
            "null_offset_ps": (null - neutral) / (TWO_PI * f_out) * 1e12,
            "reachable": bool(low < null < high),
            "detune_pct": 100 * edges * float(data.injection.beta(null, ratio)) / (TWO_PI * ratio),
            "tap": entries[ratio]["tap"], "trim": entries[ratio]["trim"]}


def hop_settle(data, table, drifts=None, batch=32, seed=1, dual=True, duty_pct=50.0, calibration=None, after=60):
    """Worst hop settling over every ordered pair of ratios 8..16 and each ring drift (the drift register
    preloaded with it, so drifted entries carry into neighbouring bank codes). The drifts span the ring's
    temperature drift at its codes (block data: both ends, their halves and zero) unless given. Each pair
    and drift runs `batch` rings from its own fixed seed, with the per-decision noise of the block data.
    With `calibration` (the block data the table was searched on) the ring is this data's, and the drift
    register holds the ring's change against the calibration at the start entry, as tracking would leave
    it."""
    entries, skew, kgain = check_table(table)
    if drifts is None:
        drifts = data.ring.temperature_drift.span()
    sigma = decision_sigma_s(data)
    worst, rows = None, []
    for k, (drift, (a, b)) in enumerate(itertools.product(drifts, itertools.permutations(HOP_RATIOS, 2))):
        register = drift
        if calibration is not None:
            start = entries[a]
            register = (1 + drift) * data.ring.frequency(start["bank"], start["fine"]) / \
                calibration.ring.frequency(start["bank"], start["fine"]) - 1.0
        # the drift word saturates at +-25 %
        register = float(np.clip(register, -DRIFT_WORD, DRIFT_WORD))
        cycles, *_ = hop(data, entries, skew, kgain, a, b, drift=drift, batch=batch, seed=seed + k, dual=dual,
                         duty_pct=duty_pct, register=register, after=after, sigma_s=sigma)
        logic = Logic(entries, batch=1, ratio=b, kgain=kgain)
        logic.load_drift(register)
        ring = int(np.argmax(cycles))
        rows.append({"from": a, "to": b, "drift": drift, "register": register, "cycles": int(cycles[ring]),
                     "judged": after,
                     "seed": seed + k, "ring": ring, "bank_carry": int(logic.bank[0]) - entries[b]["bank"]})
        if worst is None or rows[-1]["cycles"] > worst["cycles"]:
            worst = rows[-1]
    nulls = [null_check(data, entries, n, dual) for n in HOP_RATIOS]
    text = (f"{worst['from']} to {worst['to']} at ring drift {100 * worst['drift']:+.2f} %, seed {worst['seed']} "
            f"(ring {worst['ring']} of {batch}): {worst['cycles']} cycles")
    return {"hop_settle_cycles": worst["cycles"], "hop_worst": text, "hop_worst_row": worst, "hops": rows,
            "hop_drifts": list(drifts), "hop_duty_pct": duty_pct,
            "hop_pairs_with_carry": sum(1 for r in rows if r["bank_carry"]),
            "hop_unsettled": sum(1 for r in rows if r["cycles"] >= r["judged"]),
            "hop_null_offset_worst_ps": max((n["null_offset_ps"] for n in nulls), key=abs),
            "hop_null_unreachable": [n["ratio"] for n in nulls if not n["reachable"]],
            "hop_nulls": nulls}


# ----------------------------------------------------------------------------------------------------------------
# TRACKING BANDWIDTH

def decision_sigma_s(data):
    """Random timing error of one decision: the detector's own noise and the ring's phase noise at smp."""
    return data.decision_noise.rms_ps * 1e-12


def track_estimate(mu, sigma_s, slope, f_ref):
    """Small-signal loop gain per reference cycle of the bang-bang tracking loop. A detune delta holds the
    ring delta / (edges beta' f_ref) off the null in time; each of the edges decisions then reads early with
    mean sqrt(2 / pi) x / sigma, and moves the drift by mu: g = mu sqrt(2 / pi) / (sigma beta' f_ref), the
    number of edges cancelling. Returns (g, -3 dB in Hz)."""
    g = mu * math.sqrt(2.0 / math.pi) / (sigma_s * slope * f_ref)
    return g, g * f_ref / TWO_PI


def first_order_fit(response, start=TRACK_FIT_START):
    """Time constant, cycles, of 1 - exp(-(k - k0) / tau) fitted to a mean step response: over 0.1 to 0.8
    where the run reaches half the step, else (a run shorter than its time constant) over every cycle from
    `start` on, where the response is still below 0.8."""
    k = np.arange(len(response))
    if np.max(response) >= 0.5:
        span = (response > 0.1) & (response < 0.8)
    else:
        span = (k >= start) & (response < 0.8) & (response > 0.0)
    if np.count_nonzero(span) < 5:
        raise ValueError("tracking step response too short to fit")
    slope = np.polyfit(k[span], np.log(1.0 - response[span]), 1)[0]
    if slope >= 0:
        raise ValueError("tracking step response does not rise")
    return -1.0 / slope


def bandwidth_hz(tau, f_ref):
    """-3 dB of the discrete first-order loop with pole exp(-1 / tau)."""
    a = math.exp(-1.0 / tau)
    cos_w = 1.0 - (1.0 - a) ** 2 / (2.0 * a)
    return math.acos(max(-1.0, cos_w)) / TWO_PI * f_ref


def track_bandwidth(data, table, ratio=16, shifts=None, positions=TRACK_POSITIONS, batch=48, seed=7, dual=True,
                    duty_pct=50.0, judged=TRACK_SHIFT_RESET, max_cycles=TRACK_CYCLES_MAX):
    """-3 dB bandwidth of the tracking loop at each shift from its mean step response, worst over where half
    the reference period falls within a skew code.

    One batch holds every shift, every position and `batch` rings each. The position p moves the reference's
    falling edge so that the table's skew code puts the falling pulse p skew steps past T/2; the skew loop
    then runs as the logic runs it. The loop first settles at the fastest shift, then takes its own shift,
    and is copied: the copy's ring steps in free-running frequency, the other does not, both draw the same
    noise, and their drift registers' mean difference over the step is the response. The step holds the
    ring past the dead band in which the rising and falling decisions cancel (|p| s / (2 - beta') for a skew
    step s) by half the per-decision noise. The fit of each shift is the worst (fastest) over the
    positions; the estimate is track_estimate's. Raises where fit and estimate differ by more than a factor
    of two at the judged shift."""
    entries, skew, _ = check_table(table)
    shifts = TRACK_SHIFTS if shifts is None else tuple(shifts)
    edges = 2 if dual else 1
    sigma = decision_sigma_s(data)
    f_ref = data.f_ref_hz
    theta = null_phase(data, entries, ratio)
    slope = float(data.injection.slope(theta, ratio))
    if not 0.0 < slope < 2.0:
        raise ValueError(f"ratio {ratio}: injection slope {slope:.3f} at the null, outside 0 to 2")

    # positions of T/2 within the table's skew code
    code_step = float(data.pulse.interval(min(skew + 1, 255), duty_pct) - data.pulse.interval(max(skew - 1, 0),
                                                                                              duty_pct))
    code_step /= (min(skew + 1, 255) - max(skew - 1, 0))
    residual = data.pulse.interval(skew, duty_pct) - 0.5 / f_ref
    grid = [(k, p) for k in shifts for p in positions]
    rings = len(grid) * batch
    shift_of = np.repeat([k for k, _ in grid], batch)
    place = np.repeat([p for _, p in grid], batch)
    duty = duty_pct + 100.0 * f_ref * (place * code_step - residual)
    dead_band = np.abs(place) * code_step / (2.0 - slope)
    step_s = dead_band + 0.5 * sigma
    step = step_s * edges * slope * f_ref

    # settle at the fastest shift, then each its own
    loop = Loop(data, entries, batch=rings, seed=seed, ratio=ratio, kgain=min(shifts), dual=dual, skew=skew,
                duty_pct=duty)
    loop.ring.sigma_s = sigma
    g_fast, _ = track_estimate(2.0 ** -(20 + min(shifts)), sigma, slope, f_ref)
    loop.run(int(min(max(10.0 / g_fast, 600), 4000)))
    loop.logic.kgain = shift_of
    g_judged, _ = track_estimate(2.0 ** -(20 + judged), sigma, slope, f_ref)
    cycles = int(min(max(5.0 / g_judged, 1000), max_cycles))
    still = copy.deepcopy(loop, {id(data): data})
    loop.ring.drift += step
    loop.ring.set_codes(*loop.ring.codes)
    moved = np.empty((cycles, rings))
    for k in range(cycles):
        loop.cycle()
        still.cycle()
        moved[k] = (loop.logic.drift - still.logic.drift) * Logic.DRIFT_LSB / step

    by_shift, worst = {}, {}
    for i, (k, p) in enumerate(grid):
        response = moved[:, i * batch:(i + 1) * batch].mean(axis=1)
        row = by_shift.setdefault(k, {"fit_mhz": -math.inf, "estimate_mhz": track_estimate(
            2.0 ** -(20 + k), sigma, slope, f_ref)[1] / 1e6, "by_position_mhz": {}})
        try:
            fit = bandwidth_hz(first_order_fit(response), f_ref) / 1e6
        except ValueError:
            fit = None                  # no rise: the step stays in the dead band
        row["by_position_mhz"][p] = fit
        if fit is not None and fit > row["fit_mhz"]:
            row["fit_mhz"], worst[k] = fit, p
    for k, row in by_shift.items():
        if k not in worst:
            raise ValueError(f"tracking bandwidth at shift {k}: the drift does not follow the step at any position "
                             f"of T/2 in a skew code ({cycles} cycles; per-decision noise {sigma * 1e12:.3f} ps "
                             f"against a skew step of {code_step * 1e12:.3f} ps)")
        row["worst_position"] = worst[k]
    judged_row = by_shift[judged]
    ratio_fit = judged_row["fit_mhz"] / judged_row["estimate_mhz"]
    if not 0.5 <= ratio_fit <= 2.0:
        raise ValueError(f"tracking bandwidth at shift {judged}: fit {judged_row['fit_mhz']:.4f} MHz against "
                         f"estimate {judged_row['estimate_mhz']:.4f} MHz, more than a factor of two apart")
    return {"track_bw_mhz": judged_row["fit_mhz"], "track_bw_estimate_mhz": judged_row["estimate_mhz"],
            "track_kgain": judged, "track_worst_position": worst[judged],
            "track_tau_cycles": f_ref / (TWO_PI * judged_row["fit_mhz"] * 1e6),
            "track_bw_by_gain": by_shift,
            "track_gains_over_1mhz": [k for k in shifts if by_shift[k]["fit_mhz"] > TRACK_BW_MAX_MHZ
                                      or by_shift[k]["estimate_mhz"] > TRACK_BW_MAX_MHZ],
            "track_sigma_ps": sigma * 1e12, "track_slope": slope, "track_skew_step_ps": code_step * 1e12,
            "track_step_ps": {p: float(step_s[grid.index((judged, p)) * batch]) * 1e12 for p in positions},
            "track_cycles": cycles}


# ----------------------------------------------------------------------------------------------------------------
# LOCKING RANGE, PHASE STEP, SPEED

def lock_range(data):
    """From beta's sampled extremes: the reference may sit beta_max / (2 pi N) below the ring's free-running
    frequency and -beta_min / (2 pi N) above it, doubled with a pulse at each edge."""
    out = {}
    for ratio, (theta, beta) in sorted(data.injection.curves.items()):
        below = 100 * float(np.max(beta)) / (TWO_PI * ratio)
        above = 100 * float(-np.min(beta)) / (TWO_PI * ratio)
        out[ratio] = {"single_below_pct": below, "single_above_pct": above,
                      "dual_below_pct": 2 * below, "dual_above_pct": 2 * above}
    r16 = out[16]
    return {"lock_range_predicted_pct": min(r16["dual_below_pct"], r16["dual_above_pct"]),
            "lock_range_predicted_below_pct": r16["dual_below_pct"],
            "lock_range_predicted_above_pct": r16["dual_above_pct"],
            "lock_range_single_predicted_pct": min(r16["single_below_pct"], r16["single_above_pct"]),
            "lock_range": out}


def phase_step(data, table, ratio=16, step_ps=20.0, cycles=16, batch=16, seed=3, dual=True, duty_pct=50.0):
    """Phase error after the reference steps later by step_ps, at each rising pulse, ps (mean over the batch).
    Entry 0 is the error at the first pulse after the step."""
    entries, skew, kgain = check_table(table)
    loop = Loop(data, entries, batch=batch, seed=seed, ratio=ratio, kgain=kgain, dual=dual, skew=skew,
                duty_pct=duty_pct)
    theta, _ = loop.run(80)
    settled = settled_phase(theta[-20:])
    loop.ring.run(step_ps * 1e-12)
    theta, _ = loop.run(cycles)
    f_out = ratio * data.f_ref_hz
    error = wrap_half(theta - settled).mean(axis=1) / (TWO_PI * f_out) * 1e12
    return {"phase_step_ps": step_ps, "phase_step_ratio": ratio, "phase_step_error_ps": [float(e) for e in error]}


def phase_step_agreement(model_ps, measured_ps, step_ps):
    """Worst difference between two phase-step responses, cycle by cycle over the shorter one, in % of the
    step."""
    count = min(len(model_ps), len(measured_ps))
    if count == 0 or not step_ps:
        raise ValueError("phase step: empty response or zero step")
    difference = np.abs(np.asarray(model_ps[:count], dtype=float) - np.asarray(measured_ps[:count], dtype=float))
    if not np.all(np.isfinite(difference)):
        raise ValueError("phase step: response not finite")
    return 100.0 * float(np.max(difference)) / abs(step_ps)


def run_speed(data, table, cycles=20000, batch=256):
    """Reference cycles per CPU second of one core: the cocotb bench's ring step, and the closed loop for a
    batch (cycles times rings)."""
    entries, skew, kgain = check_table(table)
    entry = entries[16]
    step = RingStep(data, bank=entry["bank"], fine=entry["fine"])
    start = time.process_time()
    for _ in range(cycles):
        step.step(entry["bank"], entry["fine"], 16, True, True, entry["trim"], skew)
    out = {"speed_ring_step_cycles_per_s": cycles / (time.process_time() - start)}
    loop = Loop(data, entries, batch=batch, ratio=16, kgain=kgain, skew=skew)
    count = cycles // 40
    start = time.process_time()
    loop.run(count)
    out["speed_loop_batch_cycles_per_s"] = batch * count / (time.process_time() - start)
    return out
