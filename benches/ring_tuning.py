import math
import threading
from concurrent.futures import Future, ThreadPoolExecutor
from pathlib import Path

import numpy as np

from simulate import ROOT, Session, SimulationFailed

SWEEP_DECK = ROOT / "benches" / "ring_sweep.sp"
INJ_DECK = ROOT / "benches" / "inj_curve.sp"
BANK_CODES = 128
FINE_FULL = 1023
PLAN_HZ = [250e6 * n for n in range(8, 17)]
PLAN_TOL = 0.012          # the frequency plan's band: N f_ref +- 1.2 %
EDGE = 20e-12             # code edges, full logic swing


# ----------------------------------------------------------------------------------------------------------------
# waveform helpers

def crossings(t, v):
    """Rising zero crossings of v(t), each by a cubic through the four samples around the sign change."""
    i = np.where((v[:-1] < 0) & (v[1:] >= 0))[0]
    i = i[(i >= 1) & (i + 2 < len(v))]
    out = np.empty(len(i))
    for k, j in enumerate(i):
        tl = t[j] - v[j] * (t[j + 1] - t[j]) / (v[j + 1] - v[j])
        tt, vv = t[j - 1:j + 3] - tl, v[j - 1:j + 3]
        roots = np.roots(np.polyfit(tt, vv, 3))
        roots = roots[np.abs(roots.imag) < 1e-30].real
        roots = roots[(roots >= tt[1]) & (roots <= tt[2])]
        out[k] = tl + (roots[np.argmin(np.abs(roots))] if len(roots) else 0.0)
    return out


def code_windows(xs, starts, codes, periods, stops, settle, cycles, name):
    """Per code stepped in one transient: the first and the cycles-th crossing from settle periods
    after its start, before its stop. Raises where the ring gave too few."""
    out = []
    for start, code, p, stop in zip(starts, codes, periods, stops):
        m = xs[(xs > start + settle * p) & (xs < stop)]
        if len(m) < cycles + 1:
            raise SimulationFailed(f"{name}: code {code} gave {len(m)} crossings, {cycles + 1} needed "
                                   f"(ring stopped or far slower than expected)")
        out.append((m[0], m[cycles]))
    return out


def _read_wave(path, columns):
    """wrdata output: (time, value) pairs per vector; returns time and the value columns."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * columns:
        raise SimulationFailed(f"{path}: unexpected waveform file")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def _bits(value, n):
    return [(value >> b) & 1 for b in range(n)]


def _code_sources(starts, codes):
    """PWL sources for bank6..0 and fine9..0 stepping through codes, each held from its start time."""
    lines = []
    for name, nbits, idx in (("bank", 7, 0), ("fine", 10, 1)):
        for bit in range(nbits):
            prev, pts = None, []
            for t, code in zip(starts, codes):
                v = (code[idx] >> bit) & 1
                if prev is None:
                    pts.append(f"0 {{{v}*vdd}}")
                elif v != prev:
                    pts.append(f"{t:.6e} {{{prev}*vdd}} {t + EDGE:.6e} {{{v}*vdd}}")
                prev = v
            lines.append(f"V{name}{bit} {name}{bit} 0 pwl({' '.join(pts)})")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------------------------------------------
# one transient through a list of codes

def run_codes(session, codes, periods, *, settle=2.0, cycles=5, spare=1.5, steps=50, lead=6e-9, name="ring_sweep",
              params=None, deck=SWEEP_DECK):
    """Step the ring through codes [(bank, fine), ...] in one transient.

    periods: an upper estimate of each code's period (s); a code is held for (settle + cycles + spare) of them
    and measured over `cycles` whole cycles starting `settle` estimated periods after its edge. The time step
    is at most 1/steps of the shortest period estimate. params: .param overrides (wire_scale=2 for the doubled
    wire loads). deck: a deck with the ring's code nets undriven and Vdd as its supply. Returns [(f_hz, power_w, vring_v), ...]."""
    periods = [float(p) for p in periods]
    starts, t = [], lead
    for p in periods:
        starts.append(t)
        t += (settle + cycles + spare) * p
    tstop = t
    # At most 3 ps a step: with the divider and the detector on the taps, larger steps stop the
    # transient at start-up ("timestep too small" at the bias's reference node).
    tmax = min(min(periods) / steps, 3e-12)
    text = Path(deck).read_text()
    text += _code_sources(starts, codes)
    text += (".control\n"
             f"tran {tmax:.4e} {tstop:.6e} 0 {tmax:.4e} uic\n"
             "let vd = v(p0)-v(n0)\n"
             "let isup = -i(Vdd)\n"
             f"wrdata {name}_wave.txt vd isup v(vring)\n"
             ".endc\n.end\n")
    session.run(text, params=params, name=name)
    time, (vd, isup, vring) = _read_wave(session.folder / f"{name}_wave.txt", 3)
    xs = crossings(time, vd)
    vdd = session.corner.vdd
    stops = [start + (settle + cycles + spare) * p for start, p in zip(starts, periods)]
    out = []
    for a, b in code_windows(xs, starts, codes, periods, stops, settle, cycles, name):
        k = (time >= a) & (time <= b)
        power = vdd * np.trapezoid(isup[k], time[k]) / (time[k][-1] - time[k][0])
        out.append((cycles / (b - a), power, float(np.mean(vring[k]))))
    return out


# ----------------------------------------------------------------------------------------------------------------
# tuning

def _period_model(f_top, f_bottom):
    """Upper estimate of the period at (bank, fine): linear in load between the two measured ends (the ring's
    period grows faster than linearly with its load, so the chord lies above the curve)."""
    t0, t1 = 1.0 / f_top, 1.0 / f_bottom

    def period(bank, fine):
        x = (bank + 2.0 * fine / FINE_FULL) / (BANK_CODES - 1 + 2.0)
        return t0 + (t1 - t0) * x
    return period


def fine_weight_codes(bank):
    """Codes for the fine weights at one bank code: the base (fine 0) between every measurement, each single
    bit, the full word, and the three largest carries (2^b - 1 against 2^b)."""
    codes = [(bank, 0)]
    for b in range(10):
        codes += [(bank, 1 << b), (bank, 0)]
    codes += [(bank, FINE_FULL), (bank, 0)]
    for b in (7, 8, 9):
        codes += [(bank, (1 << b) - 1), (bank, 1 << b)]
    codes += [(bank, 0)]
    return codes


def measure_fine_weights(session, bank, period, name="ring_fine", params=None):
    """Fine weights at one bank code, 80 steps a cycle and 5 cycles a code.

    Returns {'bank', 'f0_hz' (fine 0), 'weight' (10 fractional frequency drops, one per bit, each against the
    mean of the fine-0 codes around it), 'range' (fine 1023, same way), 'carry' ({b: drop from 2^b - 1 to 2^b}),
    'lsb' (mean of bits 0..3 scaled to one LSB), 'dnl_lsb' ({b: carry step in LSB minus 1})}.
    Single-bit weights from fine 0 carry the ring's 1/C curvature (the largest bit reads about 0.5 % light at
    4 GHz), so binary exactness is judged by the carries, which compare neighbouring codes."""
    codes = fine_weight_codes(bank)
    res = run_codes(session, codes, [period(*c) for c in codes], settle=2.0, cycles=5, spare=1.0, steps=80,
                    lead=6e-9, name=name, params=params)
    f = [r[0] for r in res]
    drop = lambda i: 1.0 - f[i] / (0.5 * (f[i - 1] + f[i + 1]))
    weight = [drop(1 + 2 * b) for b in range(10)]
    rng = drop(21)
    carry = {}
    for k, b in enumerate((7, 8, 9)):
        i = 23 + 2 * k
        carry[b] = 1.0 - f[i + 1] / f[i]
    lsb = float(np.mean([weight[b] / 2 ** b for b in range(4)]))
    dnl = {b: carry[b] / lsb - 1.0 for b in carry}
    return {"bank": bank, "f0_hz": f[0], "weight": weight, "range": rng, "carry": carry, "lsb": lsb,
            "dnl_lsb": dnl}


COARSE_BANKS = (0, 16, 32, 48, 64, 80, 96, 112, 127)
PLAN_MARGIN = 0.01        # on the interpolated ranges, when choosing the codes to measure


def coarse_code(coarse, f_hz):
    """(bank, fine) near f_hz from the coarse sweep ({'banks', 'f_fine0_hz', 'f_fine1023_hz'} at its bank codes):
    the bank whose period at the middle of its fine range interpolates to 1 / f_hz, then the fine word along
    that bank's interpolated range (period linear in the load, the load linear in the fine word), each held to
    its codes."""
    banks = np.asarray(coarse["banks"], dtype=float)
    top = 1.0 / np.asarray(coarse["f_fine0_hz"], dtype=float)
    bottom = 1.0 / np.asarray(coarse["f_fine1023_hz"], dtype=float)
    middle = 0.5 * (top + bottom)
    rising = len(banks) == len(middle) and np.all(np.isfinite(middle)) and np.all(np.diff(middle) > 0)
    if len(banks) < 2 or not rising or not np.all(bottom > top) or not f_hz > 0:
        raise SimulationFailed(f"coarse sweep: period not rising with the code, or target {f_hz} garbled")
    bank = int(np.clip(round(float(np.interp(1.0 / f_hz, middle, banks))), 0, BANK_CODES - 1))
    p0, p1 = float(np.interp(bank, banks, top)), float(np.interp(bank, banks, bottom))
    return bank, int(np.clip(round((1.0 / f_hz - p0) / (p1 - p0) * FINE_FULL), 0, FINE_FULL))


def measure_tuning(session, fine_banks=None, params=None, workers=2, coarse_done=None):
    """The ring's frequency against its codes at the session's corner.

    Returns a dict:
      corner, vdd
      f_fine0_hz[128], f_fine1023_hz[128]  bank codes at fine 0 and at fine 1023 (nan where not measured)
      power_fine0_w[128], vring_v[128]     supply power (bias and ring, at vdd) and vring at fine 0
      fine: [measure_fine_weights(...)]    at the bank code that the coarse run puts at 4.0 GHz
                                           (or fine_banks)
      summary: fmax_hz, fmin_hz, spans, bank steps and overlaps over the frequency plan, LSB at 4 GHz,
               power at the code nearest 4 GHz
    A calibration run through the two ends; a coarse run at every 16th bank code, both fine ends; then
    every bank code whose interpolated fine range comes within PLAN_MARGIN of a plan frequency
    +- 1.2 %, with its neighbours, at both fine ends, and the fine weights, `workers` runs at a time,
    each in its own folder under the session's. coarse_done, if given, takes the coarse sweep ({'banks',
    'f_fine0_hz', 'f_fine1023_hz'}) as soon as it is there."""
    ends = run_codes(session, [(0, 0), (BANK_CODES - 1, FINE_FULL)], [1.0 / 3.0e9, 1.0 / 0.55e9],
                     settle=2.0, cycles=4, spare=0.5, steps=80, name="ring_ends", params=params)
    period = _period_model(ends[0][0], ends[1][0])
    f0 = [math.nan] * BANK_CODES
    f1 = [math.nan] * BANK_CODES
    p0 = [math.nan] * BANK_CODES
    v0 = [math.nan] * BANK_CODES

    def sweep(job, estimate=lambda code: 1.15 * period(*code)):
        k, codes = job
        worker = session.worker(f"sweep{k}")
        return run_codes(worker, codes, [estimate(c) for c in codes], settle=1.5, cycles=3, spare=0.8,
                         name=f"ring_sweep{k}", params=params)

    def store(codes, res):
        for code, (f, p, v) in zip(codes, res):
            if code[1] == 0:
                f0[code[0]], p0[code[0]], v0[code[0]] = f, p, v
            else:
                f1[code[0]] = f

    coarse = [[(n, fine) for n in COARSE_BANKS] for fine in (0, FINE_FULL)]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for codes, res in zip(coarse, pool.map(sweep, enumerate(coarse))):
            store(codes, res)
    if coarse_done is not None:
        coarse_done({"banks": list(COARSE_BANKS), "f_fine0_hz": [f0[n] for n in COARSE_BANKS],
                     "f_fine1023_hz": [f1[n] for n in COARSE_BANKS]})
    banks = np.arange(BANK_CODES)
    est0 = 1.0 / np.interp(banks, COARSE_BANKS, [1.0 / f0[n] for n in COARSE_BANKS])
    est1 = 1.0 / np.interp(banks, COARSE_BANKS, [1.0 / f1[n] for n in COARSE_BANKS])
    chosen = set()
    for fp in PLAN_HZ:
        for n in banks:
            if est1[n] * (1 - PLAN_MARGIN) <= fp * (1 + PLAN_TOL) and est0[n] * (1 + PLAN_MARGIN) >= fp * (1 - PLAN_TOL):
                chosen.update(m for m in (n - 1, n, n + 1) if 0 <= m < BANK_CODES)
    chosen = sorted(chosen - set(COARSE_BANKS))
    if fine_banks is None:
        fine_banks = [int(np.argmin(np.abs(2.0 / (est0 + est1) - 1 / 4.0e9)))]
    halves = [[c for i, n in enumerate(chosen[k::2]) for c in ((n, 0), (n, FINE_FULL))[::1 - 2 * (i % 2)]]
              for k in (0, 1)]
    jobs = [("sweep", k + 2, codes) for k, codes in enumerate(halves) if codes]
    jobs += [("fine", k, bank) for k, bank in enumerate(fine_banks)]

    def run(job):
        kind, k, what = job
        if kind == "sweep":
            return sweep((k, what), lambda code: 1.08 / (est0 if code[1] == 0 else est1)[code[0]])
        return measure_fine_weights(session.worker(f"fine{k}"), what, lambda b, m: 1.15 * period(b, m),
                                    name=f"ring_fine{k}", params=params)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        done = list(pool.map(run, jobs))
    for (kind, _, what), res in zip(jobs, done):
        if kind == "sweep":
            store(what, res)
    table = {"corner": session.corner.name, "vdd": session.corner.vdd, "params": dict(params or {}),
             "f_fine0_hz": f0, "f_fine1023_hz": f1, "power_fine0_w": p0, "vring_v": v0,
             "fine": [res for (kind, _, _), res in zip(jobs, done) if kind == "fine"]}
    table["summary"] = summarize(table)
    return table


def _nearest_bank(table, f_hz):
    """Bank code whose fine range holds f_hz nearest its middle (or, failing that, whose middle is nearest)."""
    best, score = None, None
    for n in range(BANK_CODES):
        hi, lo = table["f_fine0_hz"][n], table["f_fine1023_hz"][n]
        mid = 0.5 * (hi + lo)
        s = abs(f_hz - mid) / (hi - lo)
        if not math.isfinite(s):
            continue
        if score is None or s < score:
            best, score = n, s
    return best


def summarize(table):
    """Figures of one corner's table: range ends, bank steps and overlaps over the frequency plan, the fine LSB
    and range near 4 GHz, and the power at the code nearest 4 GHz."""
    f0 = np.array(table["f_fine0_hz"])
    f1 = np.array(table["f_fine1023_hz"])
    step = 1.0 - f0[1:] / f0[:-1]                 # bank step at fine 0, fraction of frequency
    overlap = (f0[1:] - f1[:-1]) / f0[1:]         # fine range of n reaching below the top of n+1, fraction
    # codes the plan uses: a code whose fine range meets some N f_ref +- 1.2 %; each with its neighbours
    used_by = {fp: [n for n in range(BANK_CODES) if f1[n] <= fp * (1 + PLAN_TOL) and f0[n] >= fp * (1 - PLAN_TOL)]
               for fp in PLAN_HZ}
    used = sorted(set(n for codes in used_by.values() for n in codes))
    pairs = sorted(set([n for n in used if n + 1 < BANK_CODES] + [n - 1 for n in used if n >= 1]))
    near4 = sorted(set(n for m in used_by[4.0e9] for n in (m - 1, m) if 0 <= n < BANK_CODES - 1))
    n4 = _nearest_bank(table, 4.0e9)
    fine4 = min(table.get("fine", []), key=lambda w: abs(w["bank"] - n4), default=None)
    covered = all(any(f1[n] < fp < f0[n] for n in range(BANK_CODES)) for fp in PLAN_HZ)
    overlap_min = float(min(overlap[n] for n in pairs)) if pairs else math.nan
    return {
        # the figures of the locked rows tuning_low, tuning_high and band_overlap
        "ring_fmax_ghz": float(f0[0]) / 1e9, "ring_fmin_ghz": float(f1[-1]) / 1e9,
        "band_overlap_pct": 100 * overlap_min,
        "fmax_hz": float(f0[0]), "fmin_hz": float(f1[-1]),
        "plan_covered": bool(covered),
        "plan_codes": used,
        "band_overlap_min": overlap_min,
        "band_overlap_at": int(min(pairs, key=lambda n: overlap[n])) if pairs else -1,
        "bank_step_max_near4g": float(max(step[n] for n in near4)) if near4 else math.nan,
        "bank_step_max_plan": float(max(step[n] for n in pairs)) if pairs else math.nan,
        "fine_range_near4g": float(1.0 - f1[n4] / f0[n4]),
        "fine_lsb_near4g": float(fine4["lsb"]) if fine4 else math.nan,
        "fine_dnl_lsb_near4g": ({b: float(v) for b, v in fine4["dnl_lsb"].items()} if fine4 else {}),
        "power_near4g_w": float(table["power_fine0_w"][n4]),
        "bank_near4g": int(n4),
        "monotonic_bank": bool(np.all(np.diff(f0[np.isfinite(f0)]) < 0) and np.all(np.diff(f1[np.isfinite(f1)]) < 0)),
        "codes_measured": int(np.sum(np.isfinite(f0))),
    }


def codes_for(table, f_hz):
    """(bank, fine) for a target frequency: the bank code whose fine range holds f_hz nearest its middle, then the
    fine word by the measured fine weights of the nearest measured bank code, scaled to this code's own range."""
    n = _nearest_bank(table, f_hz)
    hi, lo = table["f_fine0_hz"][n], table["f_fine1023_hz"][n]
    want = 1.0 - f_hz / hi                                  # fractional drop from fine 0
    if want <= 0:
        return n, 0
    fines = table.get("fine", [])
    if fines:
        ref = min(fines, key=lambda w: abs(w["bank"] - n))
        scale = (1.0 - lo / hi) / ref["range"]              # this code's range against the measured one's
        weights = [w * scale for w in ref["weight"]]
    else:
        weights = [(1.0 - lo / hi) * (2 ** b) / FINE_FULL for b in range(10)]
    # greedy from the most significant bit on the measured weights (monotonic word)
    fine, acc = 0, 0.0
    for b in range(9, -1, -1):
        if acc + weights[b] <= want + 0.5 * weights[0]:
            fine |= 1 << b
            acc += weights[b]
    return n, min(fine, FINE_FULL)


# ----------------------------------------------------------------------------------------------------------------
# temperature

DRIFT_RATIOS = (8, 10, 12, 14, 16)
TEMP_ENDS = (-40.0, 125.0)
TEMP_POINTS = (-40.0, 25.0, 125.0)     # the ends and the middle, where the detector's null is also taken


def at_temperature(session, temp, name):
    """A worker of the session whose header holds the corner's devices, supply and capacitors at `temp` (C):
    the corner's header with its .temp line replaced. A header without one raises."""
    import re
    corner = session.corner.crossed(temp=temp)
    worker = session.worker(name)
    text = Path(session.header).read_text()
    if not re.search(r"(?im)^\.temp\s+\S+", text):
        raise SimulationFailed(f"{session.header}: no .temp line to move to {temp:g} C")
    header = worker.folder / "header.spice"
    header.write_text(re.sub(r"(?im)^\.temp\s+\S+", f".temp {temp:g}", text))
    worker.header = header
    worker.corner = corner
    return worker


def measure_temperature_drift(session, table, ratios=DRIFT_RATIOS, ends=TEMP_ENDS, points=TEMP_POINTS):
    """The ring's free-running frequency at the plan's codes (codes_for the ratio's N f_ref on the corner's
    table) at the corner's own temperature and at each of `points`, the corner's devices,
    supply and capacitors; one run a temperature, side by side, each in a folder of its own.
    Returns {'codes': [[bank, fine], ...], 'temps': [C, ...], 'f_hz': {temp: [...]},
    'frac': {temp: [f(temp) / f(corner) - 1, ...]}, 'cold_frac', 'hot_frac'}: cold_frac and hot_frac the
    change of largest magnitude over the codes to -40 C and to 125 C (0 where the corner sits at that end)."""
    codes = [codes_for(table, r * F_REF) for r in ratios]
    own = float(session.corner.temp)
    temps = [own] + [t for t in points if abs(t - own) > 0.5]

    def one(temp):
        worker = session if temp == own else at_temperature(session, temp, f"temp_{temp:g}C")
        # the ring at -40 C at ss runs up to about 12 % away from the corner's own; 1.3 periods held
        res = run_codes(worker, codes, [1.3 / (r * F_REF) for r in ratios], settle=2.0, cycles=4, spare=1.0,
                        steps=60, name=f"ring_temp_{temp:g}C")
        return temp, [f for f, _, _ in res]

    with ThreadPoolExecutor(max_workers=len(temps)) as pool:
        f_hz = dict(pool.map(one, temps))
    frac = {t: [f / f0 - 1.0 for f, f0 in zip(f_hz[t], f_hz[own])] for t in temps}
    worst = lambda t: max(frac[t], key=abs) if t in frac and t != own else 0.0
    return {"codes": [[int(b), int(f)] for b, f in codes], "ratios": list(ratios), "temps": temps, "f_hz": f_hz,
            "frac": frac, "cold_frac": float(worst(ends[0])), "hot_frac": float(worst(ends[1]))}


# ----------------------------------------------------------------------------------------------------------------
# injection

F_REF = 250e6
# 5 ps gate edges: with 2 ps edges and the gate loads on the ring, the transient stopped at a pulse's edge
# ("timestep too small") at tt, ratio 8
PULSE_EDGE = 5e-12


def _inj_deck(bank, fine, gate_pwl, tstop, tmax, name):
    text = INJ_DECK.read_text()
    text = text.replace(".param bank=0 fine=0", f".param bank={bank} fine={fine}")
    text += f"Vg g 0 pwl({gate_pwl})\n" if gate_pwl else "Vg g 0 0\n"
    text += (".control\n"
             f"tran {tmax:.4e} {tstop:.6e} 0 {tmax:.4e} uic\n"
             "let vd = v(p0)-v(n0)\n"
             f"wrdata {name}_wave.txt vd\n"
             ".endc\n.end\n")
    return text


def _pulse_pwl(centres, width):
    """Rectangular gate pulses at full swing: 50 % width `width`, PULSE_EDGE edges."""
    pts = ["0 0"]
    for c in centres:
        a, b = c - 0.5 * width, c + 0.5 * width
        pts.append(f"{a - 0.5 * PULSE_EDGE:.6e} 0 {a + 0.5 * PULSE_EDGE:.6e} {{vdd}} "
                   f"{b - 0.5 * PULSE_EDGE:.6e} {{vdd}} {b + 0.5 * PULSE_EDGE:.6e} 0")
    return " ".join(pts)


_SCANS = {}
_SCANS_LOCK = threading.Lock()


def _bank_scan(session, scan, name):
    """The coarse bank scan of find_codes, run once for every ratio that asks for it with the same header and
    netlist (the ratios' workers ask side by side; the first runs it, the others wait for its result)."""
    key = (str(session.header), str(session.netlist), tuple(scan))
    with _SCANS_LOCK:
        entry = _SCANS.get(key)
        if entry is None:
            entry = _SCANS[key] = Future()
            owner = True
        else:
            owner = False
    if owner:
        try:
            entry.set_result(run_codes(session, scan, [1.0 / 0.5e9 if n > 48 else 1.0 / 1.2e9 for n, _ in scan],
                                       settle=1.5, cycles=3, spare=0.5, steps=50 * 12e9 / 1.2e9, name=name))
        except BaseException as error:
            entry.set_exception(error)
            with _SCANS_LOCK:
                _SCANS.pop(key, None)
            raise
    return entry.result()


def find_codes(session, f_hz, name="inj_codes"):
    """(bank, fine) near f_hz from two short runs of the ring (a coarse bank scan at fine 512, shared by the
    ratios, then the three nearest bank codes at fine 0, 512 and 1023); for the injection bench, where the
    ring's load matters and its exact frequency does not (the curve is taken pulse by pulse, not in lock)."""
    scan = [(n, 512) for n in range(0, BANK_CODES, 16)] + [(BANK_CODES - 1, 512)]
    res = _bank_scan(session, scan, name + "0")
    per = np.array([1.0 / r[0] for r in res])
    banks = np.array([c[0] for c in scan])
    n0 = int(round(np.interp(1.0 / f_hz, per, banks))) if per[0] < 1.0 / f_hz < per[-1] else \
        (0 if 1.0 / f_hz <= per[0] else BANK_CODES - 1)
    near = [n for n in (n0 - 1, n0, n0 + 1) if 0 <= n < BANK_CODES]
    codes = [(n, m) for n in near for m in (0, 512, FINE_FULL)]
    est = float(np.interp(n0, banks, per))
    res = run_codes(session, codes, [1.2 * est] * len(codes), settle=2.0, cycles=4, spare=1.0,
                    steps=50 / 1.2 * 1.3, name=name + "1")
    best = min(range(len(codes)), key=lambda i: abs(res[i][0] - f_hz))
    return codes[best], res[best][0]


def _phase_fit(xs, lo, hi, t0):
    """Least-squares line through crossings xs[lo:hi] at period t0: the time of crossing 0 of that line."""
    k = np.arange(lo, hi)
    return float(np.mean(xs[lo:hi] - k * t0))


def _scrambled(count):
    """Visiting order for the pulses: consecutive pulses far apart in phase (golden-ratio steps), so that the
    ring never sees a steady pulse train it could lock to."""
    return list(np.argsort(np.mod(np.arange(count) * 0.6180339887, 1.0)))


def _beta_model(theta, beta, harmonics=3):
    """Least-squares pi-periodic Fourier series through the samples: beta(theta) = sum a_m cos(2 m theta) +
    b_m sin(2 m theta), m = 0..harmonics."""
    th = np.asarray(theta)
    cols = [np.ones_like(th)]
    for m in range(1, harmonics + 1):
        cols += [np.cos(2 * m * th), np.sin(2 * m * th)]
    coef = np.linalg.lstsq(np.array(cols).T, np.asarray(beta), rcond=None)[0]

    def model(x):
        x = np.asarray(x, dtype=float)
        out = coef[0] * np.ones_like(x)
        for m in range(1, harmonics + 1):
            out = out + coef[2 * m - 1] * np.cos(2 * m * x) + coef[2 * m] * np.sin(2 * m * x)
        return out
    return model


def sample_curve(theta, beta):
    """beta(theta) straight between the folded samples, pi-periodic: places pulses near the neutral point."""
    th = np.mod(np.asarray(theta, dtype=float), np.pi)
    be = np.asarray(beta, dtype=float)
    if th.shape != be.shape or len(th) < 2 or not (np.all(np.isfinite(th)) and np.all(np.isfinite(be))):
        raise ValueError(f"sample curve: {len(th)} theta against {len(be)} beta, finite, at least 2 needed")
    o = np.argsort(th)
    tf, bf = th[o], be[o]
    tt = np.concatenate([tf - np.pi, tf, tf + np.pi])
    bb = np.concatenate([bf, bf, bf])

    def model(x):
        return np.interp(np.mod(np.asarray(x, dtype=float), np.pi), tt, bb)
    return model


def _pulse_response(xs, c, width, n, t0):
    """theta and beta of one pulse centred at c from the crossings xs: lines through the crossings before it
    (from 4 cycles after the previous pulse) and after it (from 4 cycles on), each with its own period."""
    before = xs[(xs < c - 0.6 * width) & (xs > c - (n - 4) * t0)]
    after = xs[(xs > c + 4 * t0) & (xs < c + (n - 1.5) * t0)]
    if len(before) < 2 or len(after) < 2:
        return None
    kb = np.round((before - before[-1]) / t0)
    ka = np.round((after - before[-1]) / t0)
    fb, fa = np.polyfit(kb, before, 1), np.polyfit(ka, after, 1)
    period = 0.5 * (fb[0] + fa[0])
    theta = float(np.angle(np.exp(2j * np.pi * (c - fb[1]) / period)))
    return theta, 2 * np.pi * (fa[1] - fb[1]) / period


def measure_injection_curve(session, ratio, width_ps, phases, *, codes=None, table=None, name=None,
                            passes=3, tol=0.15, spacing=None, every_pass=False, prior=None, placement=None):
    """beta(theta) of the injection device on the ring at `ratio` (the ring near ratio x 250 MHz).

    One pulse of the given width (ps, 50 % points, full swing on inj's gate, 5 ps edges) every `spacing` output
    cycles (the ratio unless told), each aimed at one of `phases` (radians of the output after a rising zero
    crossing of p0 - n0). Returns two arrays, one entry per phase asked for, in the loop model's convention
    (theta -= beta(theta)):
      theta: the ring's phase at the pulse centre, measured from the rising crossing of p0 - n0, in (-pi, pi]
             (a ring running ahead of the pulses shows a larger theta); the measured value, normally within
             `tol` of the phase asked for;
      beta:  the phase the pulse takes off the ring, radians of the output (the ring's crossings after the pulse
             come beta / (2 pi f) later than its free run before the pulse predicts).
    A shorting injector corrects the rising and the falling crossing alike: beta is pi-periodic.
    Each pulse shifts the ring for all later ones, so the pulses are placed from a model: a free run gives the
    ring's period and phase; then up to `passes` runs of pulses in a scrambled phase order (the ring never sees a
    steady train it could lock to), each placing pulse k with the cumulative correction that a pi-periodic
    Fourier fit to every pulse measured so far predicts for pulses 0..k-1, until every pulse lands within tol.
    Codes: `codes` if given, else codes_for(table, ...), else find_codes. every_pass: return the pulses of
    every pass, not only the last (each is a measurement of beta at its own theta). prior: (theta, beta) of a
    curve measured before (another corner or ratio), which places the first pass's pulses. placement: with
    prior, "fourier" (default) or "linear" (sample_curve, for pulses near the neutral point, where the Fourier
    fit rings)."""
    name = name or f"inj_r{ratio}"
    n = int(ratio)
    gap = int(spacing or n)
    if gap < 8:
        raise ValueError(f"pulse spacing {gap} cycles: at least 8 needed (4 to settle, 4 to read)")
    if codes is None:
        codes = codes_for(table, n * F_REF) if table is not None else find_codes(session, n * F_REF,
                                                                                  name=name + "_codes")[0]
    bank, fine = codes
    want = np.array([float(p) for p in phases])
    order = _scrambled(len(want))
    width = float(width_ps) * 1e-12
    lead = 10e-9
    guess = 1.0 / (n * F_REF)
    # At most 3 ps a step: with the gate loads on the ring, larger steps stop the transient at start-up
    # ("timestep too small" at the bias's reference node).
    tmax = min(guess / 50, 3e-12)
    session.run(_inj_deck(bank, fine, None, lead + 24 * guess, tmax, name + "_free"), name=name + "_free")
    t, (vd,) = _read_wave(session.folder / f"{name}_free_wave.txt", 1)
    xs = crossings(t, vd)
    xs = xs[xs > 0.8 * lead]
    if len(xs) < 8:
        raise SimulationFailed(f"{name}_free: {len(xs)} crossings after its start-up time (ring stopped?)")
    t0 = float(np.polyfit(np.arange(len(xs)), xs, 1)[0])
    tref = float(xs[0])
    first = int(np.ceil((lead - tref) / t0)) + 4
    tstop = tref + (first + gap * (len(want) + 1)) * t0
    seen_t, seen_b = [], []
    model, limits = None, None
    if prior is not None and placement == "linear":
        model = sample_curve(*prior)
        limits = (float(np.min(prior[1])), float(np.max(prior[1])))
    elif prior is not None:
        model = _beta_model(*prior, harmonics=min(5, (len(prior[0]) - 1) // 2))
        limits = (float(np.min(prior[1])), float(np.max(prior[1])))
    for attempt in range(passes):
        centres, retard = [], 0.0
        for k, idx in enumerate(order):
            centres.append(tref + (first + k * gap) * t0 + want[idx] / (2 * np.pi) * t0 + retard)
            if model is not None:
                low, high = (min(seen_b), max(seen_b)) if seen_b else limits
                guess_beta = float(np.clip(model(want[idx]), low, high))
                retard += guess_beta / (2 * np.pi) * t0
        run = f"{name}_p{attempt}"
        stop = max(tstop, centres[-1] + gap * t0)
        session.run(_inj_deck(bank, fine, _pulse_pwl(centres, width), stop, tmax, run), name=run)
        t, (vd,) = _read_wave(session.folder / f"{run}_wave.txt", 1)
        xs = crossings(t, vd)
        theta, beta = np.zeros(len(want)), np.zeros(len(want))
        for k, (idx, c) in enumerate(zip(order, centres)):
            r = _pulse_response(xs, c, width, gap, t0)
            if r is None:
                raise SimulationFailed(f"{run}: too few crossings around pulse {k} (ring stopped?)")
            theta[idx], beta[idx] = r
        seen_t += list(theta)
        seen_b += list(beta)
        miss = np.abs(np.angle(np.exp(2j * (theta - want)))) / 2     # distance modulo pi
        if np.max(miss) < tol:
            break
        model = _beta_model(seen_t, seen_b, harmonics=3 if attempt == 0 else 5)
    if every_pass:
        return np.array(seen_t), np.array(seen_b)
    return theta, beta


SLOPE_BUDGET = (0.5, 1.2)      # beta' at the neutral point
CURVE_HARMONICS = 5


def curve_fit(theta, beta, harmonics=CURVE_HARMONICS):
    """pi-periodic Fourier fit of beta(theta): coefficients [a0, a1, b1, ...] of a0 + sum a_m cos(2 m theta) +
    b_m sin(2 m theta), with at most (points - 1) // 2 harmonics."""
    th, be = np.asarray(theta, dtype=float), np.asarray(beta, dtype=float)
    if th.shape != be.shape or len(th) < 5 or not (np.all(np.isfinite(th)) and np.all(np.isfinite(be))):
        raise ValueError(f"injection curve: {len(th)} theta against {len(be)} beta, finite, at least 5 needed")
    return _beta_model(th, be, harmonics=min(harmonics, (len(th) - 1) // 2))


def injection_figures(theta, beta, ratio, edges=2):
    """Figures of one beta(theta) curve. With theta -= beta(theta) at each pulse and a ring that gains
    2 pi N eps a reference cycle (eps: its free-running frequency over N f_ref, less 1), lock holds where the
    pulses' corrections add up to 2 pi N eps on the rising branch (0 < beta' < 2). With one pulse a reference
    cycle, beta_max / (2 pi N) is the furthest the reference can sit below the free-running frequency and
    -beta_min / (2 pi N) the furthest above it, in % of the output (reference_below_pct, reference_above_pct);
    with a pulse at each edge (edges=2, dual-edge) both double (dual_below_pct, dual_above_pct).
    lock_theta and slope_at_lock: the rising zero of beta, the neutral point where a centred ring gets no
    correction, and beta' there from the samples; neutral_theta and slope_at_neutral: the same from the
    pi-periodic Fourier fit, with slope_in_budget when it lies within SLOPE_BUDGET. fit_beta_max and
    fit_beta_min: the fit's extremes; fit_residual: rms of the samples about the fit (the rising and the
    falling crossing's pulses fold onto one curve, so a large residual means they differ).
    slope_at_centre: beta' where beta is midway between its extremes."""
    th = np.mod(np.asarray(theta, dtype=float), np.pi)          # pi-periodic: fold onto [0, pi)
    be = np.asarray(beta, dtype=float)
    model = curve_fit(th, be)
    o = np.argsort(th)
    tf, bf = th[o], be[o]
    tt = np.concatenate([tf - np.pi, tf, tf + np.pi])
    bb = np.concatenate([bf, bf, bf])

    def rising_through(level):
        for i in range(len(tf), 2 * len(tf)):
            if bb[i] <= level < bb[i + 1]:
                x = tt[i] + (level - bb[i]) * (tt[i + 1] - tt[i]) / (bb[i + 1] - bb[i])
                w = slice(i - 1, i + 3)
                return float(np.mod(x, np.pi)), float(np.polyfit(tt[w], bb[w], 1)[0])
        return math.nan, math.nan
    lock, slope = rising_through(0.0)
    centre_level = 0.5 * (float(np.max(be)) + float(np.min(be)))
    centre, slope_c = rising_through(centre_level)

    grid = np.linspace(0.0, np.pi, 2880, endpoint=False)
    curve = model(grid)
    step = grid[1] - grid[0]
    rising = np.where((curve <= 0.0) & (np.roll(curve, -1) > 0.0))[0]
    neutral, slope_n = math.nan, math.nan
    if len(rising):
        i = int(rising[np.argmax(np.roll(curve, -1)[rising] - curve[rising])])
        neutral = float(np.mod(grid[i] - curve[i] * step / (curve[(i + 1) % len(grid)] - curve[i]), np.pi))
        slope_n = float((model(neutral + 1e-4) - model(neutral - 1e-4)) / 2e-4)
    fit_max, fit_min = float(np.max(curve)), float(np.min(curve))
    residual = float(np.sqrt(np.mean((be - model(th)) ** 2)))
    return {"beta_max": float(np.max(be)), "beta_min": float(np.min(be)),
            "reference_below_pct": 100 * float(np.max(be)) / (2 * np.pi * ratio),
            "reference_above_pct": 100 * float(-np.min(be)) / (2 * np.pi * ratio),
            "span_pct": 100 * float(np.max(be) - np.min(be)) / (2 * np.pi * ratio),
            "lock_theta": lock, "slope_at_lock": slope,
            "centre_beta": centre_level, "centre_theta": centre, "slope_at_centre": slope_c,
            "fit_beta_max": fit_max, "fit_beta_min": fit_min,
            "dual_below_pct": 100 * edges * fit_max / (2 * np.pi * ratio),
            "dual_above_pct": 100 * edges * -fit_min / (2 * np.pi * ratio),
            "neutral_theta": neutral, "slope_at_neutral": slope_n,
            "slope_in_budget": bool(SLOPE_BUDGET[0] <= slope_n <= SLOPE_BUDGET[1]),
            "fit_residual": residual}


def dual_edge_phases(count):
    """count phases over the whole cycle whose folds onto [0, pi) are count distinct, evenly spaced points,
    alternately on the rising and on the falling crossing's half, so the fit sees both crossings."""
    return [(k * np.pi / count + (np.pi if k % 2 else 0.0)) for k in range(count)]


NEUTRAL_SPAN = 0.4         # the neutral pass: pulses within +-0.4 rad of the neutral point
NEUTRAL_COUNT = 10
NEUTRAL_WINDOW = 0.45      # the local fit: samples within +-0.45 rad of the neutral point


def neutral_phases(centre, count=NEUTRAL_COUNT, span=NEUTRAL_SPAN):
    """count phases evenly over centre +- span, alternately on the rising and on the falling crossing's half."""
    offsets = np.linspace(-span, span, count)
    return [float(np.mod(centre + x, np.pi) + (np.pi if k % 2 else 0.0)) for k, x in enumerate(offsets)]


def neutral_guess(theta, beta):
    """The neutral point from the samples alone: the rising zero of beta between neighbouring folded samples
    (the Fourier fit rings at the curve's steep falling branch, so it does not place this). Where beta rises
    through zero more than once, the crossing with the steepest chord."""
    th = np.mod(np.asarray(theta, dtype=float), np.pi)
    be = np.asarray(beta, dtype=float)
    if th.shape != be.shape or len(th) < 4 or not (np.all(np.isfinite(th)) and np.all(np.isfinite(be))):
        raise ValueError(f"neutral point: {len(th)} theta against {len(be)} beta, finite, at least 4 needed")
    o = np.argsort(th)
    tf, bf = th[o], be[o]
    tn, bn = np.append(tf, tf[0] + np.pi), np.append(bf, bf[0])
    best, steepest = None, None
    for i in range(len(tf)):
        if bn[i] <= 0.0 < bn[i + 1] and tn[i + 1] > tn[i]:
            chord = (bn[i + 1] - bn[i]) / (tn[i + 1] - tn[i])
            if steepest is None or chord > steepest:
                best = tn[i] - bn[i] / chord
                steepest = chord
    if best is None:
        raise ValueError("neutral point: beta never rises through zero")
    return float(np.mod(best, np.pi))


def neutral_local(theta, beta, centre, window=NEUTRAL_WINDOW):
    """The neutral point and beta' there from a quadratic through the samples within `window` of centre
    (folded onto the pi-periodic curve), with the slope's standard error from the fit's residual. Raises
    where fewer than six samples lie in the window, fewer than two on either side of centre, or the fit
    has no rising zero in the window."""
    th = np.asarray(theta, dtype=float)
    be = np.asarray(beta, dtype=float)
    if th.shape != be.shape or not (np.all(np.isfinite(th)) and np.all(np.isfinite(be))):
        raise ValueError(f"local neutral fit: {len(th)} theta against {len(be)} beta, all finite needed")
    x = np.mod(th - centre + np.pi / 2, np.pi) - np.pi / 2
    k = np.abs(x) <= window
    xs, bs = x[k], be[k]
    if len(xs) < 6 or np.sum(xs < 0) < 2 or np.sum(xs > 0) < 2:
        raise ValueError(f"local neutral fit: {len(xs)} samples within {window} rad of {centre:.3f} "
                         f"({int(np.sum(xs < 0))} below, {int(np.sum(xs > 0))} above); six, two each side needed")
    a = np.vstack([np.ones_like(xs), xs, xs ** 2]).T
    coef, _, _, _ = np.linalg.lstsq(a, bs, rcond=None)
    c0, c1, c2 = coef
    roots = np.roots([c2, c1, c0]) if abs(c2) > 1e-12 else np.array([-c0 / c1])
    roots = roots[np.abs(np.imag(roots)) < 1e-12].real
    roots = roots[(np.abs(roots) <= window) & (c1 + 2 * c2 * roots > 0)]
    if not len(roots):
        raise ValueError(f"local neutral fit: no rising zero within {window} rad of {centre:.3f}")
    x0 = float(roots[np.argmin(np.abs(roots))])
    slope = float(c1 + 2 * c2 * x0)
    dof = len(xs) - 3
    rss = float(np.sum((bs - a @ coef) ** 2))
    cov = rss / dof * np.linalg.inv(a.T @ a) if dof > 0 else np.full((3, 3), np.inf)
    g = np.array([0.0, 1.0, 2 * x0])
    return {"theta": float(np.mod(centre + x0, np.pi)), "slope": slope,
            "slope_se": float(np.sqrt(max(g @ cov @ g, 0.0))), "points": int(len(xs)),
            "residual": float(np.sqrt(rss / len(xs)))}


def measure_injection(session, ratios=(8, 12, 16), width_ps=50.0, count=12, table=None, spacing=10, passes=2,
                      workers=2, codes=None, prior=None, neutral=True):
    """beta(theta) at each ratio (12 phases that fold onto 12 distinct points of the pi-periodic curve, half on
    each crossing, 50 ps pulses unless told otherwise, a pulse every `spacing` output cycles, two passes whose
    pulses are all kept; with `prior`, {ratio: (theta, beta)} of an earlier run, placing the first pass, one
    pass is often enough), with the codes
    from `codes` ({ratio: (bank, fine)}) or `table` when given, `workers` ratios side by side, each in a folder
    of its own. With `neutral`, one more run puts NEUTRAL_COUNT pulses around the neutral point that the
    samples show, and neutral_theta and slope_at_neutral come from neutral_local over every sample (the
    Fourier fit's stay as fit_neutral_theta and fit_slope_at_neutral).
    Returns {ratio: {'codes', 'theta', 'beta', **injection_figures}}."""
    phases = dual_edge_phases(count)

    def one(r):
        worker = session.worker(f"inj_r{r}")
        if codes is not None and r in codes:
            code = codes[r]
        elif table is not None:
            code = codes_for(table, r * F_REF)
        else:
            code = find_codes(worker, r * F_REF, name=f"inj_r{r}_codes")[0]
        theta, beta = measure_injection_curve(worker, r, width_ps, phases, codes=code, name=f"inj_r{r}",
                                              spacing=spacing, passes=passes, tol=0.2, every_pass=True,
                                              prior=(prior or {}).get(r))
        local = {}
        if neutral:
            centre = neutral_guess(theta, beta)
            near_t, near_b = measure_injection_curve(worker, r, width_ps, neutral_phases(centre), codes=code,
                                                     name=f"inj_r{r}_n", spacing=spacing, passes=1, tol=0.2,
                                                     every_pass=True, prior=(theta, beta), placement="linear")
            theta, beta = np.concatenate([theta, near_t]), np.concatenate([beta, near_b])
            fit = neutral_local(theta, beta, centre)
            local = {"neutral_guess": centre, "neutral_theta": fit["theta"], "slope_at_neutral": fit["slope"],
                     "slope_neutral_se": fit["slope_se"], "neutral_points": fit["points"],
                     "neutral_residual": fit["residual"],
                     "slope_in_budget": bool(SLOPE_BUDGET[0] <= fit["slope"] <= SLOPE_BUDGET[1])}
        figures = injection_figures(theta, beta, r)
        figures["fit_neutral_theta"] = figures["neutral_theta"]
        figures["fit_slope_at_neutral"] = figures["slope_at_neutral"]
        return r, {"codes": tuple(int(c) for c in code), "theta": theta.tolist(), "beta": beta.tolist(),
                   **figures, **local}

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return dict(pool.map(one, ratios))


def measure_settling(session, code_from, code_to, windows=6, t_window=4e-9, name="ring_settle"):
    """Frequency after a code step, in consecutive windows of one reference cycle (4 ns): the ring held at
    code_from, then at code_to for `windows` windows, then back at code_from for as many. Returns the fractional
    frequency of each window against the last window at the same code: {'to': [...], 'back': [...]}; the check
    that a bank unit switched off (or on) settles within a reference cycle. Each window counts the whole cycles
    that start 0.3 ns after its code edge."""
    est = run_codes(session, [code_from, code_to], [1.0 / 3e9, 1.0 / 3e9], settle=2, cycles=3, spare=2,
                    steps=120, name=name + "_est")
    codes = [code_from] * 3 + [code_to] * windows + [code_from] * windows
    starts = [10e-9 + k * t_window for k in range(len(codes))]
    tstop = starts[-1] + t_window
    tmax = 1.0 / max(est[0][0], est[1][0]) / 50
    deck = SWEEP_DECK.read_text() + _code_sources(starts, codes)
    deck += (".control\n"
             f"tran {tmax:.4e} {tstop:.6e} 0 {tmax:.4e} uic\n"
             "let vd = v(p0)-v(n0)\n"
             "wrdata ring_settle_wave.txt vd\n"
             ".endc\n.end\n")
    session.run(deck, name=name)
    time, (vd,) = _read_wave(session.folder / "ring_settle_wave.txt", 1)
    xs = crossings(time, vd)
    freqs = []
    for s0 in starts:
        m = xs[(xs > s0 + 0.3e-9) & (xs < s0 + t_window)]
        if len(m) < 3:
            raise SimulationFailed(f"{name}: too few crossings in a window")
        freqs.append((len(m) - 1) / (m[-1] - m[0]))
    to, back = freqs[3:3 + windows], freqs[3 + windows:]
    return {"to": [f / to[-1] - 1 for f in to], "back": [f / back[-1] - 1 for f in back]}


def main(argv=None):
    import argparse
    import sys
    import time

    from simulate import Corner
    parser = argparse.ArgumentParser(description="beta(theta) at ratios 8, 12, 16 and its dual-edge figures")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--codes", help="r8 bank,fine;r12 bank,fine;r16 bank,fine (skips the code scan)")
    parser.add_argument("--width-ps", type=float, default=50.0)
    parser.add_argument("--prior", help="a JSON file this command wrote at another corner: places the first pass")
    parser.add_argument("--ratios", default="8,12,16")
    parser.add_argument("--passes", type=int, default=2)
    parser.add_argument("--count", type=int, default=12, help="phases of the first passes (default 12)")
    parser.add_argument("--no-neutral", action="store_true", help="leave out the pass around the neutral point")
    parser.add_argument("--folder", help="work folder (default build/dev/ringnoise/inj-CORNER)")
    args = parser.parse_args(argv)
    corner = Corner.from_limits(args.corner)
    session = Session(Path(args.folder) if args.folder else ROOT / "build" / "dev" / "ringnoise" / f"inj-{corner.name}",
                      corner)
    started = time.time()
    ratios = tuple(int(r) for r in args.ratios.split(","))
    try:
        if args.codes:
            codes = {r: tuple(int(c) for c in part.split(",")) for r, part in zip(ratios, args.codes.split(";"))}
        else:
            import ring_noise
            codes = dict(zip(ratios, ring_noise.codes_near(session, [r * F_REF for r in ratios], name="inj_codes")))
        prior = None
        if args.prior:
            import json
            prior = {int(r): (np.array(c["theta"]), np.array(c["beta"]))
                     for r, c in json.loads(Path(args.prior).read_text()).items()}
        curves = measure_injection(session, ratios, width_ps=args.width_ps, codes=codes, prior=prior,
                                   passes=args.passes, count=args.count, neutral=not args.no_neutral)
    except (SimulationFailed, ValueError) as error:
        print(f"Error: injection bench stopped: {error}", file=sys.stderr)
        return 1
    for r, c in curves.items():
        for key in ("codes", "fit_beta_max", "fit_beta_min", "dual_below_pct", "dual_above_pct", "neutral_theta",
                    "slope_at_neutral", "slope_neutral_se", "neutral_points", "fit_slope_at_neutral",
                    "slope_in_budget", "fit_residual", "beta_max", "beta_min"):
            print(f"r{r}_{key} = {c.get(key)}")
        print(f"r{r}_theta = {[round(x, 4) for x in c['theta']]}")
        print(f"r{r}_beta = {[round(x, 4) for x in c['beta']]}")
    print(f"run_minutes = {(time.time() - started) / 60:.2f}")
    import json
    out = session.folder / "injection_curves.json"
    out.write_text(json.dumps({r: {"codes": c["codes"], "theta": c["theta"], "beta": c["beta"]}
                               for r, c in curves.items()}, indent=1))
    print(f"# curves: {out}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
