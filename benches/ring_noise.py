import argparse
import json
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import ring_tuning  # noqa: E402
from ring_tuning import crossings  # noqa: E402
from simulate import ROOT, Corner, Session, SimulationFailed  # noqa: E402

ISF_DECK = ROOT / "benches" / "ring_isf.sp"
NOISE_DECK = ROOT / "benches" / "ring_noise.sp"
NODES = ("p0", "p1", "p2", "p3", "n0", "n1", "n2", "n3")
KICK_FLAT = 2e-12         # kick pulse, flat part
KICK_EDGE = 0.5e-12       # and each edge
GOLDEN = 0.6180339887
SETTLE_CYCLES = 3         # cycles skipped after a kick before its phase is read
HARMONICS = 6             # Fourier terms of the fitted ISF
# devices of stage 0 that drive p0 (dcell: N3/N4 the inverter on inn, N7/N8 the latch)
P0_DEVICES = ("xring.xs0.n3", "xring.xs0.n4", "xring.xs0.n7", "xring.xs0.n8")
NOISE_FREQS = [10.0 ** k for k in range(3, 11)]
WHITE_FREQ = 1e9          # the thermal part is read here; flicker is far below it
BIAS_WHITE_FREQ = 1e8
FLICKER_FREQ = 1e3


# ---- ISF FROM CHARGE KICKS ---------------------------------------------------------------------------------

def kick_times(first, period, count, spacing):
    """Kick centres: every (spacing + golden ratio) periods, so their phases fill the cycle evenly whatever
    the exact period."""
    return [first + k * (spacing + GOLDEN) * period for k in range(count)]


def kick_pwl(times, charge):
    """Current into p0: a trapezoid of KICK_FLAT plus one KICK_EDGE per kick carrying `charge`."""
    amp = charge / (KICK_FLAT + KICK_EDGE)
    pts = ["0 0"]
    for c in times:
        a = c - 0.5 * KICK_FLAT - KICK_EDGE
        pts.append(f"{a:.6e} 0 {a + KICK_EDGE:.6e} {amp:.6e} {a + KICK_EDGE + KICK_FLAT:.6e} {amp:.6e} "
                   f"{a + 2 * KICK_EDGE + KICK_FLAT:.6e} 0")
    return " ".join(pts)


def kick_response(xs, times, period, settle=SETTLE_CYCLES):
    """Phase of each kick and the phase it gave the ring, from the rising crossings xs of p0 - n0.

    Around kick k, one period and two intercepts are fitted to the crossings from `settle` periods after
    kick k-1 up to kick k and from `settle` periods after kick k up to kick k+1. Returns (x, dphi): the
    kick's phase after the last crossing before it, in [0, 2 pi), and the phase shift in radians, positive
    when the crossings after the kick come earlier than the free run predicts."""
    xs = np.asarray(xs, dtype=float)
    x, dphi = [], []
    bounds = [times[0] - 8 * period] + list(times) + [times[-1] + 8 * period]
    for k, c in enumerate(times):
        lo, hi = bounds[k], bounds[k + 2]
        before = xs[(xs > lo + (settle * period if k else 0.0)) & (xs < c - KICK_FLAT)]
        after = xs[(xs > c + settle * period) & (xs < hi)]
        if len(before) < 3 or len(after) < 3:
            raise SimulationFailed(f"kick {k}: {len(before)} crossings before, {len(after)} after (3 needed each)")
        m_b = np.round((before - before[-1]) / period)
        m_a = np.round((after - before[-1]) / period)
        rows = np.vstack([np.concatenate([m_b, m_a]),
                          np.concatenate([np.ones_like(m_b), np.zeros_like(m_a)]),
                          np.concatenate([np.zeros_like(m_b), np.ones_like(m_a)])]).T
        (t_fit, c_b, c_a), *_ = np.linalg.lstsq(rows, np.concatenate([before, after]), rcond=None)
        shift = c_a - c_b
        if abs(shift) > 0.25 * t_fit:
            raise SimulationFailed(f"kick {k}: the ring moved by {shift / t_fit:.2f} of a period (a kick that "
                                   "large is no small-signal kick)")
        x.append(float(np.mod(2 * np.pi * (c - c_b) / t_fit, 2 * np.pi)))
        dphi.append(float(-2 * np.pi * shift / t_fit))
    return np.array(x), np.array(dphi)


def fourier_fit(x, y, harmonics=HARMONICS):
    """Least-squares Fourier series of period 2 pi through (x, y); returns the coefficients
    [a0, a1, b1, a2, b2, ...] (y = a0 + sum a_m cos(m x) + b_m sin(m x))."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if len(x) != len(y) or len(x) < 2 * harmonics + 3 or not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError(f"ISF fit: {len(x)} points (finite x and y, at least {2 * harmonics + 3} needed)")
    cols = [np.ones_like(x)]
    for m in range(1, harmonics + 1):
        cols += [np.cos(m * x), np.sin(m * x)]
    return np.linalg.lstsq(np.array(cols).T, y, rcond=None)[0]


def fourier_eval(coef, x):
    x = np.asarray(x, dtype=float)
    out = coef[0] * np.ones_like(x)
    for m in range(1, (len(coef) - 1) // 2 + 1):
        out = out + coef[2 * m - 1] * np.cos(m * x) + coef[2 * m] * np.sin(m * x)
    return out


def isf_from_kicks(x, dphi, charge, q_max, harmonics=HARMONICS):
    """Gamma(x) = dphi q_max / charge, fitted by a Fourier series. Returns {'coef', 'gamma_rms', 'gamma_dc',
    'residual_rms'} (rms and dc of the fitted curve; residual of the samples about it)."""
    if not (charge > 0 and q_max > 0):
        raise ValueError(f"ISF: charge {charge} and q_max {q_max} must be positive")
    gamma = np.asarray(dphi, dtype=float) * q_max / charge
    coef = fourier_fit(x, gamma, harmonics)
    grid = np.linspace(0, 2 * np.pi, 720, endpoint=False)
    fit = fourier_eval(coef, grid)
    return {"coef": coef.tolist(), "gamma_rms": float(np.sqrt(np.mean(fit ** 2))), "gamma_dc": float(coef[0]),
            "residual_rms": float(np.sqrt(np.mean((gamma - fourier_eval(coef, x)) ** 2)))}


def _isf_deck(bank, fine, kicks_pwl, vring_pwl, tstop, tmax, name):
    text = ISF_DECK.read_text() + ring_tuning._code_sources([0.0], [(bank, fine)])
    text += f"Ikick 0 p0 pwl({kicks_pwl})\n"
    text += f"Ivring 0 vring pwl({vring_pwl})\n"
    vectors = " ".join(f"v({n})" for n in NODES)
    text += (".control\n"
             f"tran {tmax:.4e} {tstop:.6e} 0 {tmax:.4e} uic\n"
             "let vd = v(p0)-v(n0)\n"
             f"wrdata {name}_wave.txt vd {vectors} v(vring)\n"
             ".endc\n.end\n")
    return text


SCAN_BANKS = (0, 8, 16, 24, 32, 48, 64, 96)


def codes_near_from(plan, f_hz):
    ratio = int(round(f_hz / 250e6))
    if ratio not in plan:
        raise ValueError(f"no scanned codes for {f_hz / 1e9:.2f} GHz")
    return plan[ratio]


def codes_near(session, targets_hz, name="isf_codes"):
    """[(bank, 512), ...] with the ring near each target in its product loading: one run through SCAN_BANKS at
    fine 512, each bank placed by interpolating the period, which is about linear in the load."""
    banks = list(SCAN_BANKS)
    res = ring_tuning.run_codes(session, [(n, 512) for n in banks], [1.0 / 3.5e9 + n * 10e-12 for n in banks],
                                settle=2.0, cycles=3, spare=1.0, steps=60, name=name, deck=ISF_DECK)
    periods = np.array([1.0 / r[0] for r in res])
    if not np.all(np.diff(periods) > 0):
        raise SimulationFailed(f"{name}: period not rising with the bank code: {periods}")
    def bank_for(f):
        period = 1.0 / f
        if period > periods[-1]:
            # beyond the scan (fast corner, 2 GHz): straight on from its last two codes
            slope = (periods[-1] - periods[-2]) / (banks[-1] - banks[-2])
            return banks[-1] + (period - periods[-1]) / slope
        return float(np.interp(period, periods, banks))
    return [(int(np.clip(round(bank_for(f)), 0, 127)), 512) for f in targets_hz]


def measure_isf(session, codes, q_fractions=(0.005, 0.01), kicks=32, spacing=8, lead=8e-9, c_node_guess=55e-15,
                current_step_fraction=0.02):
    """Charge kicks at p0, one run per kick size, side by side. The kick sizes are fractions of a first q_max
    guess (c_node_guess times vdd); each run returns its kicks' phases and phase shifts. The first run also
    steps a DC current into vring after its last kick (current_step_fraction of the ring's current) for the
    frequency's sensitivity to the header's current. Returns the runs and the free-run waveform facts: period,
    V_swing of p0, a reference crossing and the node voltages around it (for the frozen points)."""
    bank, fine = codes
    vdd = session.corner.vdd
    est = ring_tuning.run_codes(session, [codes], [1.0 / 3e9], settle=6.0, cycles=4, spare=1.0, steps=80,
                                lead=lead, name="isf_free", deck=ISF_DECK)[0]
    period, ring_current = 1.0 / est[0], est[1] / vdd
    tmax = min(period / 80, 3e-12)
    times = kick_times(lead + 4 * period, period, kicks, spacing)
    t_step = times[-1] + (spacing + 1) * period
    step = current_step_fraction * ring_current
    stop_kicks = times[-1] + (spacing + 1) * period
    stop_step = t_step + 40 * period
    jobs = []
    for k, fraction in enumerate(q_fractions):
        charge = fraction * c_node_guess * vdd
        with_step = k == 0
        vring_pwl = f"0 0 {t_step:.6e} 0 {t_step + 20e-12:.6e} {step:.6e}" if with_step else "0 0"
        jobs.append((k, charge, vring_pwl, stop_step if with_step else stop_kicks))

    def run(job):
        k, charge, vring_pwl, tstop = job
        worker = session.worker(f"isf{k}")
        name = f"isf_q{k}"
        worker.run(_isf_deck(bank, fine, kick_pwl(times, charge), vring_pwl, tstop, tmax, name), name=name)
        t, cols = ring_tuning._read_wave(worker.folder / f"{name}_wave.txt", 2 + len(NODES))
        return t, cols

    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        waves = list(pool.map(run, jobs))
    runs = []
    for (k, charge, _, _), (t, cols) in zip(jobs, waves):
        xs = crossings(t, cols[0])
        x, dphi = kick_response(xs, times, period)
        runs.append({"charge_c": charge, "x": x, "dphi": dphi})

    # free run before the first kick: period, swing, frozen points
    t, cols = waves[0]
    xs = crossings(t, cols[0])
    free = xs[(xs > lead) & (xs < times[0] - KICK_FLAT)]
    if len(free) < 3:
        raise SimulationFailed("ISF run: fewer than 3 crossings before the first kick")
    period_free = float(np.mean(np.diff(free)))
    window = (t >= free[0]) & (t <= free[-1])
    v_swing = float(np.max(cols[1][window]) - np.min(cols[1][window]))
    ref = float(free[-2])

    # sensitivity of the frequency to a current into vring
    after = xs[(xs > t_step + 20 * period)]
    before = xs[(xs > times[-1] + SETTLE_CYCLES * period) & (xs < t_step)]
    if len(after) < 5 or len(before) < 3:
        raise SimulationFailed("ISF run: too few crossings around the vring current step")
    f_before = (len(before) - 1) / (before[-1] - before[0])
    f_after = (len(after) - 1) / (after[-1] - after[0])
    vring = cols[-1]
    dv = float(np.mean(vring[t > t_step + 20 * period]) - np.mean(vring[(t > before[0]) & (t < t_step)]))
    return {"codes": (bank, fine), "period_s": period_free, "v_swing_v": v_swing, "runs": runs,
            "ring_current_a": ring_current, "hz_per_a": (f_after - f_before) / step, "vring_step_v": dv,
            "vring_ohm": dv / step,
            "vring_v": float(np.mean(vring[window])),
            "wave": (t, cols), "ref_crossing": ref, "tmax": tmax}


# ---- DEVICE NOISE AT FROZEN POINTS --------------------------------------------------------------------------

def frozen_points(t, cols, ref, period, count):
    """Node voltages (NODES, then vring) at `count` evenly spaced phases of one cycle after the rising
    crossing `ref` of p0 - n0. Returns (phases, [[v_node...], ...])."""
    phases = 2 * np.pi * np.arange(count) / count
    values = []
    for x in phases:
        when = ref + x / (2 * np.pi) * period
        values.append([float(np.interp(when, t, c)) for c in cols[1:]])
    return phases, values


def _noise_deck(bank, fine, points, vring_alone, name):
    text = NOISE_DECK.read_text() + ring_tuning._code_sources([0.0], [(bank, fine)])
    for node, v in zip(NODES + ("vring",), points[0]):
        text += f"Vh_{node} {node} 0 dc {v:.6f} ac {1 if node == 'p0' else 0}\n"
    text += f"Vh_alone vring_alone 0 dc {vring_alone:.6f}\n"
    text += "Hs_p0 s_p0 0 Vh_p0 1\nRs_p0 s_p0 0 1meg\nHs_alone s_alone 0 Vh_alone 1\nRs_alone s_alone 0 1meg\n"
    lines = [".control"]
    devices = " ".join(f"onoise_n.{d}_id onoise_n.{d}_1overf" for d in P0_DEVICES)
    start, stop = NOISE_FREQS[0], NOISE_FREQS[-1]
    for j, values in enumerate(points):
        for node, v in zip(NODES + ("vring",), values):
            lines.append(f"alter Vh_{node} dc = {v:.6f}")
        lines += [f"noise v(s_p0) vdd dec 1 {start:g} {stop:g} 1", f"setplot noise{2 * j + 1}",
                  f"wrdata {name}_n{j}.txt onoise_spectrum {devices}",
                  "ac lin 1 1e9 1e9", f"let c_node = abs(imag(i(vh_p0)))/(2*pi*1e9)",
                  f"echo c_node_{j} = $&c_node"]
    lines += [f"noise v(s_alone) vdd dec 1 {start:g} {stop:g} 1", f"setplot noise{2 * len(points) + 1}",
              f"wrdata {name}_bias.txt onoise_spectrum", ".endc", ".end"]
    return text + "\n".join(lines) + "\n"


def _read_spectra(path, columns):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * columns or data.shape[0] != len(NOISE_FREQS):
        raise SimulationFailed(f"{path}: unexpected noise file")
    return data[:, 0], [data[:, 2 * k + 1] ** 2 for k in range(columns)]


def white_and_flicker(freqs, psd, white_freq=WHITE_FREQ):
    """(white A^2/Hz, flicker A^2, exponent) of a PSD, S(f) = white + flicker / f: white at white_freq less the
    flicker there; flicker from the excess over white at FLICKER_FREQ, with the exponent of the excess's slope
    over the next decade (reported; the sources take it as 1/f). No excess: flicker 0, exponent nan."""
    freqs, psd = np.asarray(freqs, dtype=float), np.asarray(psd, dtype=float)
    if freqs.shape != psd.shape or not np.all(np.isfinite(psd)) or np.any(psd < 0):
        raise SimulationFailed("noise spectrum: garbled")
    tail = float(psd[np.argmin(np.abs(freqs - white_freq))])
    i = int(np.argmin(np.abs(freqs - FLICKER_FREQ)))
    e1, e2 = psd[i] - tail, psd[i + 1] - tail
    if e1 <= 0 or e2 <= 0:
        return tail, 0.0, math.nan
    exponent = float(math.log10(e1 / e2) / math.log10(freqs[i + 1] / freqs[i]))
    flicker = float(e1 * freqs[i])
    return max(tail - flicker / white_freq, 0.0), flicker, exponent


def measure_device_noise(session, codes, isf, count=16):
    """.noise of the ring frozen at `count` points of its cycle (the transient's node voltages, vring
    included), in one run. At each point: the current noise into p0 (all devices), each stage-0 device's
    drain noise (thermal and flicker) into p0, and C_node at p0 (Im Y / omega at 1 GHz). The header alone,
    its output held at the cycle's mean vring, gives its noise current."""
    t, cols = isf["wave"]
    phases, points = frozen_points(t, cols, isf["ref_crossing"], isf["period_s"], count)
    worker = session.worker("noise")
    name = "ring_noise"
    figures = worker.run(_noise_deck(*codes, points, isf["vring_v"], name), name=name)
    per_point = []
    for j, x in enumerate(phases):
        freqs, spectra = _read_spectra(worker.folder / f"{name}_n{j}.txt", 1 + 2 * len(P0_DEVICES))
        total = spectra[0]
        devices = {}
        for d, dev in enumerate(P0_DEVICES):
            thermal, flick = spectra[1 + 2 * d], spectra[2 + 2 * d]
            w = float(thermal[NOISE_FREQS.index(WHITE_FREQ)])
            _, f, e = white_and_flicker(freqs, flick)
            devices[dev] = {"white": w, "flicker": f, "exponent": e}
        w_tot, f_tot, e_tot = white_and_flicker(freqs, total)
        rest_w = max(w_tot - sum(v["white"] for v in devices.values()), 0.0)
        rest_f = max(f_tot - sum(v["flicker"] for v in devices.values()), 0.0)
        c_node = figures.get(f"c_node_{j}", math.nan)
        per_point.append({"x": float(x), "white": w_tot, "flicker": f_tot, "exponent": e_tot, "devices": devices,
                          "rest": {"white": rest_w, "flicker": rest_f}, "c_node_f": c_node})
    freqs, (bias,) = _read_spectra(worker.folder / f"{name}_bias.txt", 1)
    # the header's white is read below its gate node's pole (a few hundred MHz)
    bw, bf, be = white_and_flicker(freqs, bias, white_freq=BIAS_WHITE_FREQ)
    c_nodes = [p["c_node_f"] for p in per_point]
    if not all(math.isfinite(c) and c > 0 for c in c_nodes):
        raise SimulationFailed(f"{name}: C_node missing at some frozen point")
    return {"points": per_point, "c_node_f": float(np.mean(c_nodes)),
            "bias": {"white": bw, "flicker": bf, "exponent": be, "freqs": freqs.tolist(), "psd": bias.tolist()}}


# ---- CYCLOSTATIONARY SOURCES AND PHASE NOISE ----------------------------------------------------------------

def effective_sources(coef, points, nodes=len(NODES)):
    """Cyclostationary sources weighted by the ISF, summed over the ring's nodes (every node sees p0's
    Gamma and noise shifted in phase, so each adds the same). Returns (white, flicker) in A^2/Hz and A^2
    (the flicker PSD is flicker / f): white = mean over x of Gamma^2 S_white; flicker = sum over sources of
    (mean over x of Gamma sqrt(S_flicker))^2, each device's flicker being one process modulated by its bias."""
    x = np.array([p["x"] for p in points])
    gamma = fourier_eval(coef, x)
    white = float(np.mean(gamma ** 2 * np.array([p["white"] for p in points])))
    names = list(points[0]["devices"])
    flicker = 0.0
    for dev in names:
        flicker += float(np.mean(gamma * np.sqrt([p["devices"][dev]["flicker"] for p in points]))) ** 2
    flicker += float(np.mean(gamma * np.sqrt([p["rest"]["flicker"] for p in points]))) ** 2
    return nodes * white, nodes * flicker


def phase_noise_dbc(offset_hz, q_max, white, flicker, hz_per_a=0.0, bias_white=0.0, bias_flicker=0.0):
    """L(offset) of the free-running ring: S_phi = (white + flicker / f) / (q_max w)^2 from the ring's
    devices, plus K^2 (bias_white + bias_flicker / f) / f^2 from the header's current; L = S_phi / 2."""
    if not q_max > 0:
        raise ValueError("q_max must be positive")
    f = float(offset_hz)
    ring = (white + flicker / f) / (q_max * 2 * np.pi * f) ** 2
    bias = hz_per_a ** 2 * (bias_white + bias_flicker / f) / f ** 2
    level = lambda s: 10 * math.log10(0.5 * s) if s > 0 else -math.inf
    return level(ring + bias), level(ring), level(bias)


# ---- BENCH --------------------------------------------------------------------------------------------------

SHORT_KICKS = 12          # the short ISF run at ss and ff: one kick size, three harmonics
SHORT_HARMONICS = 3


def measure_ring_noise(session, f_hz=4.0e9, kicks=32, q_fractions=(0.005, 0.01), points=16, codes=None,
                       harmonics=HARMONICS):
    """The ring's noise inputs at the session's corner: ISF from kicks at two sizes, device noise at the
    frozen points, the header's noise and the frequency's sensitivity to its current, and the combined
    phase-noise coefficients. Returns a plain dict (see noise_section). With one kick size (the short run)
    the ISF's spread between sizes is nan."""
    started = time.time()
    plan = {}
    if codes is None:
        plan = dict(zip((8, 12, 16), codes_near(session, [2.0e9, 3.0e9, 4.0e9])))
        codes = codes_near_from(plan, f_hz)
    isf = measure_isf(session, codes, q_fractions=q_fractions, kicks=kicks)
    noise = measure_device_noise(session, codes, isf, count=points)
    q_max = noise["c_node_f"] * isf["v_swing_v"]
    fits = [isf_from_kicks(r["x"], r["dphi"], r["charge_c"], q_max, harmonics) for r in isf["runs"]]
    # both sizes in one fit for the figures; the two apart for linearity
    x_all = np.concatenate([r["x"] for r in isf["runs"]])
    g_all = np.concatenate([r["dphi"] * q_max / r["charge_c"] for r in isf["runs"]])
    both = isf_from_kicks(x_all, g_all, 1.0, 1.0, harmonics)
    grid = np.linspace(0, 2 * np.pi, 360, endpoint=False)
    spread = math.nan
    if len(fits) > 1:
        spread = float(np.sqrt(np.mean((fourier_eval(fits[0]["coef"], grid)
                                        - fourier_eval(fits[1]["coef"], grid)) ** 2)))
    white, flicker = effective_sources(both["coef"], noise["points"])
    bias = noise["bias"]
    total, ring, header = phase_noise_dbc(1e6, q_max, white, flicker, isf["hz_per_a"], bias["white"],
                                          bias["flicker"])
    corner_hz = flicker / white if white > 0 else math.nan
    result = {
        "corner": session.corner.name, "codes": tuple(int(c) for c in codes), "f_hz": 1.0 / isf["period_s"],
        "c_node_f": noise["c_node_f"], "v_swing_v": isf["v_swing_v"], "q_max_c": q_max,
        "isf_coef": both["coef"], "gamma_rms": both["gamma_rms"], "gamma_dc": both["gamma_dc"],
        "isf_residual_rms": both["residual_rms"],
        "isf_sizes_c": [r["charge_c"] for r in isf["runs"]],
        "gamma_rms_by_size": [f["gamma_rms"] for f in fits], "gamma_dc_by_size": [f["gamma_dc"] for f in fits],
        "isf_size_spread_rms": spread,
        "kick_x": [r["x"].tolist() for r in isf["runs"]], "kick_dphi": [r["dphi"].tolist() for r in isf["runs"]],
        "ring_white_a2_hz": white, "ring_flicker_a2": flicker, "ring_flicker_corner_hz": corner_hz,
        "flicker_exponent": float(np.nanmedian([p["exponent"] for p in noise["points"]])),
        "bias_white_a2_hz": bias["white"], "bias_flicker_a2": bias["flicker"],
        "hz_per_a": isf["hz_per_a"], "ring_current_a": isf["ring_current_a"], "vring_ohm": isf["vring_ohm"],
        "points": noise["points"],
        "pn_1mhz_dbc_hz": total, "pn_1mhz_ring_dbc_hz": ring, "pn_1mhz_bias_dbc_hz": header,
        "run_minutes": (time.time() - started) / 60, "scanned_codes": plan,
    }
    result["phase_psd"] = phase_psd_coefficients(result)
    result["kicks"], result["harmonics"] = int(kicks), int(harmonics)
    return result


def measure_ring_noise_short(session, f_hz=4.0e9, kicks=SHORT_KICKS, q_fraction=0.01, points=16, codes=None):
    """The ring's phase noise from a short run, for the per-decision noise where no full ISF run is made
    (ss and ff): the frozen-point .noise as in the full run, on an ISF from SHORT_KICKS kicks of one size
    fitted with SHORT_HARMONICS harmonics."""
    return measure_ring_noise(session, f_hz, kicks=kicks, q_fractions=(q_fraction,), points=points, codes=codes,
                              harmonics=SHORT_HARMONICS)


DECISION_LOW_HZ = 10e3     # flicker counted from the jitter band's low end


def accumulated_rms_s(phase_psd, f_out_hz, tau_s, f_low=DECISION_LOW_HZ):
    """Timing noise (s rms) that the free-running ring accumulates over tau_s: the variance of the phase's
    increment over tau of S_phi(f) = h2 / f^2 + h3 / f^3 (one-sided), integral of S_phi 4 sin^2(pi f tau),
    the white part 2 pi^2 h2 tau exactly, the flicker part from f_low on; in seconds at f_out."""
    h2, h3 = phase_psd["h2_rad2_hz2"], phase_psd["h3_rad2_hz3"]
    if not (h2 >= 0 and h3 >= 0 and tau_s > 0 and f_out_hz > 0):
        raise ValueError(f"accumulated noise: h2 {h2}, h3 {h3}, tau {tau_s}, f_out {f_out_hz}")
    f = np.logspace(math.log10(f_low), math.log10(1e4 / tau_s), 20000)
    flicker = float(np.trapezoid(h3 / f ** 3 * 4 * np.sin(np.pi * f * tau_s) ** 2, f))
    var_phi = 2 * np.pi ** 2 * h2 * tau_s + flicker
    return math.sqrt(var_phi) / (2 * np.pi * f_out_hz)


def phase_psd_coefficients(r):
    """S_phi(f) = h2 / f^2 + h3 / f^3 (rad^2/Hz, one-sided) of the free-running ring, ring devices and header
    together: the form the model draws its ring phase noise from."""
    q = r["q_max_c"]
    k = r["hz_per_a"]
    h2 = r["ring_white_a2_hz"] / (2 * np.pi * q) ** 2 + k ** 2 * r["bias_white_a2_hz"]
    h3 = r["ring_flicker_a2"] / (2 * np.pi * q) ** 2 + k ** 2 * r["bias_flicker_a2"]
    return {"h2_rad2_hz2": float(h2), "h3_rad2_hz3": float(h3)}


def noise_section(r, ratio=16, reference_path=()):
    """The noise section of the model's block data (model/block_data.py) from measure_ring_noise's result.
    Sources are per node (count 8, every ring node alike): stage 0's four devices on p0 and the rest of p0's
    devices, each white and flicker at the frozen points. The header's current noise goes in as vring noise
    through vring's low-frequency impedance (the DC current step's vring over its current), so the model's
    K_v^2 S_v equals K_i^2 S_i; above vring's 5 pF pole this overstates it."""
    grid = np.linspace(0.0, 2 * np.pi, 32, endpoint=False)
    gamma = fourier_eval(r["isf_coef"], grid)
    points = r["points"]
    phases = [p["x"] for p in points]
    names = {"xring.xs0.n3": "stage pMOS", "xring.xs0.n4": "stage nMOS", "xring.xs0.n7": "latch pMOS",
             "xring.xs0.n8": "latch nMOS"}
    sources = []
    for dev, label in names.items():
        sources.append({"name": label, "count": len(NODES), "phase_rad": phases,
                        "white_a2_per_hz": [p["devices"][dev]["white"] for p in points],
                        "flicker_a2": [p["devices"][dev]["flicker"] for p in points]})
    sources.append({"name": "node rest (bank, fine, injector, gate loads)", "count": len(NODES),
                    "phase_rad": phases,
                    "white_a2_per_hz": [max(p["white"] - sum(d["white"] for d in p["devices"].values()), 0.0)
                                        for p in points],
                    "flicker_a2": [p["rest"]["flicker"] for p in points]})
    ohm = abs(r["vring_ohm"])
    return {"ratio": int(ratio), "f_out_hz": float(r["f_hz"]), "q_max_c": float(r["q_max_c"]),
            "isf": {"phase_rad": grid.tolist(), "gamma": gamma.tolist()},
            "sources": sources,
            "bias": {"sensitivity_hz_per_v": abs(r["hz_per_a"]) / ohm,
                     "white_v2_per_hz": r["bias_white_a2_hz"] * ohm ** 2,
                     "flicker_v2": r["bias_flicker_a2"] * ohm ** 2},
            "reference_path": list(reference_path)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="the ring's ISF, device noise and free-running phase noise")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--kicks", type=int, default=32)
    parser.add_argument("--codes", help="bank,fine (skips the code search)")
    args = parser.parse_args(argv)
    corner = Corner.from_limits(args.corner)
    session = Session(ROOT / "build" / "dev" / "ringnoise" / f"noise-{corner.name}", corner)
    codes = tuple(int(c) for c in args.codes.split(",")) if args.codes else None
    try:
        r = measure_ring_noise(session, kicks=args.kicks, codes=codes)
    except (SimulationFailed, ValueError) as error:
        print(f"Error: ring noise bench stopped: {error}", file=sys.stderr)
        return 1
    for key in ("codes", "f_hz", "c_node_f", "v_swing_v", "q_max_c", "gamma_rms", "gamma_dc", "isf_residual_rms",
                "gamma_rms_by_size", "gamma_dc_by_size", "isf_size_spread_rms", "ring_white_a2_hz",
                "ring_flicker_a2", "ring_flicker_corner_hz", "flicker_exponent", "bias_white_a2_hz",
                "bias_flicker_a2", "hz_per_a", "ring_current_a", "pn_1mhz_dbc_hz", "pn_1mhz_ring_dbc_hz",
                "pn_1mhz_bias_dbc_hz", "phase_psd", "scanned_codes", "run_minutes"):
        print(f"{key} = {r[key]}")
    out = session.folder / "noise_section.json"
    out.write_text(json.dumps({"noise": noise_section(r)}, indent=1))
    print(f"# noise section of the block data: {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
