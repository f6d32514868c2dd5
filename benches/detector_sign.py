import argparse
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop_run  # noqa: E402
from detector_timing import bbpd_nulls  # noqa: E402
from simulate import ROOT, Corner, Session, SimulationFailed  # noqa: E402
sys.path.insert(0, str(ROOT))
from model.loop import reset_tap  # noqa: E402  the logic's tap after reset

BENCHES = Path(__file__).resolve().parent
DECK = BENCHES / "detector_sign.sp"
F_REF = 250e6
T_REF = 1 / F_REF
RATIO = 16
WIDTH = 3                 # pulse width code where none is chosen at the corner (tt's, 59.5 ps)
OFFSET = 0.003            # the ring's free-running offset in the sign runs, fast and slow
TSTEP = 3e-12             # largest time step, as the whole deck's (the reference edge needs it)
T_FREE = (2.5e-9, 5e-9)   # free runs (injection off): frequency measured over this span
T_ON = 0.05e-9            # injected runs: en rises before the first reference edge
LOCK_CYCLES = 6           # reference cycles of an injected run (about 5 minutes of one core at tt)
JUDGE_CYCLES = 3          # the last ones, judged
FINE_FULL = 1023
FINE_PER_BANK = 460       # fine LSBs in one bank code's load, by design (2.3 aF against 1.05 fF a node)
TRIM_FULL = 255
TRIM_PROBE = {8: (64, 192), 4: (4, 12)}  # two trim codes that place the null, by trim width
TAPS = (0, 1, 2, 3)
WAVE = ["p0", "n0", "p1", "n1", "p2", "n2", "p3", "n3", "smp", "sel", "pulse", "rclk",
        "early_odd_r", "early_odd_f", "early_even_r", "early_even_f"]


def tap_node(tap):
    """The ring pair whose crossing tap `tap` samples: p3, p2, p1, p0 for taps 0 to 3."""
    return 3 - tap


def tap_lead(tap):
    """The sampled crossing lies (tap + 1) / 8 of a ring period before the pulse centre at the
    neutral point, less the crossing's own lag behind the centre."""
    return (tap + 1) / 8


def tap_decision(wave, kind, tap):
    """The decision the logic takes for this tap, as a level: the even detector for odd taps, the odd
    one for even taps, inverted for taps 0 and 1 (the quadrature pair's crossing)."""
    level = wave[f"early_{'even' if tap & 1 else 'odd'}_{kind}"]
    return level if tap >> 1 else wave["vdd"] - level


def choose_tap(wanted, ratio, trim_full=TRIM_FULL):
    """The logic's rule: the reset tap, stepped down while its trim lies above the range (more lead
    than the trim gives), up while below. wanted: {tap: trim code that nulls it}."""
    tap = reset_tap(ratio)
    for _ in range(3):
        if wanted[tap] > trim_full and tap > 0:
            tap -= 1
        elif wanted[tap] < 0 and tap < 3:
            tap += 1
        else:
            break
    return tap


DUAL_PORTS = ("ref w2 w1 w0 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 skew7 skew6 skew5 skew4 skew3 skew2 skew1 skew0 "
              "dual en pulse smp rise rclk vdd vss").split()
SINGLE_PORTS = "ref w2 w1 w0 trim3 trim2 trim1 trim0 en pulse smp rclk vdd vss".split()


# ---- the deck ----------------------------------------------------------------------------------

def subckt_ports(netlist, name):
    """Ports of .subckt `name` in a netlist text (continuation lines joined)."""
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s+(.*(?:\n\+.*)*)", netlist)
    if not match:
        raise SimulationFailed(f"no .subckt {name} in the netlist")
    words = match.group(1).replace("\n+", " ").split()
    return [w for w in words if "=" not in w]


def pulsegen_lines(ports):
    """The pulse generator's instance for its port list, and whether it fires at both edges. With the
    single-edge generator sel is tied high: every decision goes to early_r."""
    if ports == DUAL_PORTS:
        return ("Xpulse refb w2 w1 w0 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 skew7 skew6 skew5 skew4 skew3 skew2 "
                "skew1 skew0 dual en pulse smp sel rclk vdd 0 pulsegen"), True
    if ports == SINGLE_PORTS:
        return "Xpulse refb w2 w1 w0 trim3 trim2 trim1 trim0 en pulse smp rclk vdd 0 pulsegen\nVsel sel 0 {vdd}", False
    raise SimulationFailed(f"pulsegen ports not known to this bench: {' '.join(ports)}")


def deck_text(instance, tstop, tstep=TSTEP):
    text = DECK.read_text()
    if "PULSEGEN_INSTANCE" not in text:
        raise SimulationFailed("detector_sign.sp: no PULSEGEN_INSTANCE line")
    text = text.replace("PULSEGEN_INSTANCE", instance)
    probes = " ".join(f"v({name})" for name in WAVE)
    return text + (f".control\ntran {tstep:.4e} {tstop:.6e} 0 {tstep:.4e} uic\n"
                   f"wrdata detector_sign.txt {probes}\n.endc\n.end\n")


def read_wave(path):
    """wrdata columns (time, value) per probe in WAVE order: {name: array, 't': time}."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 100 or data.shape[1] != 2 * len(WAVE):
        raise SimulationFailed(f"{path}: expected {2 * len(WAVE)} columns and a waveform, got {data.shape}")
    wave = {name: data[:, 2 * i + 1] for i, name in enumerate(WAVE)}
    wave["t"] = data[:, 0]
    return wave


def run_deck(session, name, params, tstop, instance):
    session.run(deck_text(instance, tstop), params, name=name)
    path = Path(session.folder) / f"{name}.txt"
    (Path(session.folder) / "detector_sign.txt").replace(path)
    return read_wave(path)


# ---- waveform measures -------------------------------------------------------------------------

def crossings(t, v, level=0.0):
    """Crossings of v through level, linearly interpolated: (times, +1 rising / -1 falling)."""
    above = v >= level
    i = np.nonzero(above[:-1] != above[1:])[0]
    times = t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
    return times, np.where(v[i + 1] > v[i], 1, -1)


def rising(t, v, level):
    times, sense = crossings(t, v, level)
    return times[sense > 0]


def falling(t, v, level):
    times, sense = crossings(t, v, level)
    return times[sense < 0]


def frequency(t, vd, t_from, t_to):
    """Mean frequency of vd from its rising zero crossings in [t_from, t_to]."""
    edges = rising(t, vd, 0.0)
    edges = edges[(edges >= t_from) & (edges <= t_to)]
    if len(edges) < 4:
        raise SimulationFailed(f"{len(edges)} ring cycles between {t_from:.3g} and {t_to:.3g} s")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def decisions(wave, vdd, t_from, ratio=RATIO, tap=2):
    """One row per smp rising edge at or after t_from: (time, edge 'r' or 'f', polarity of the sampled
    crossing of the tap's pair (+1 rising), smp minus that crossing (s), the first pulse edge after smp
    minus smp (s, nan if none within 0.5 ns), decision (1 early, the tap's decision read on the edge's
    own outputs just before the next smp of the same edge; None for the last of each edge), the next
    rclk edge minus smp (s, when the logic samples)). The sampled crossing is the one nearest
    tap_lead(tap) of a ring period before the pulse centre (the run's median smp-to-centre delay after
    smp, whether or not this edge's pulse is on): the ring locks to the pulse, so the trim does not
    move that crossing against it."""
    t = wave["t"]
    smp = rising(t, wave["smp"], vdd / 2)
    pulse_up = rising(t, wave["pulse"], vdd / 2)
    pulse_down = falling(t, wave["pulse"], vdd / 2)
    rclk = rising(t, wave["rclk"], vdd / 2)
    node = tap_node(tap)
    cross, sense = crossings(t, wave[f"p{node}"] - wave[f"n{node}"])
    if len(smp) < 2 or len(cross) < 2:
        raise SimulationFailed("detector_sign: no smp edges or no tap crossings")
    centres = []
    for ts in smp:
        up = pulse_up[(pulse_up > ts) & (pulse_up < ts + 0.5e-9)]
        down = pulse_down[pulse_down > up[0]] if len(up) else []
        if len(down):
            centres.append(0.5 * (up[0] + down[0]) - ts)
    if not centres:
        raise SimulationFailed("detector_sign: no whole pulse after any smp edge")
    to_tap = float(np.median(centres)) - tap_lead(tap) / (ratio * F_REF)
    rows = []
    for k, ts in enumerate(smp):
        if ts < t_from:
            continue
        kind = "r" if np.interp(ts, t, wave["sel"]) > vdd / 2 else "f"
        j = int(np.argmin(np.abs(cross - (ts + to_tap))))
        after = pulse_up[(pulse_up > ts) & (pulse_up < ts + 0.5e-9)]
        logic = rclk[(rclk > ts) & (rclk < ts + T_REF)]
        rows.append([ts, kind, int(sense[j]), ts - cross[j], after[0] - ts if len(after) else math.nan, None,
                     logic[0] - ts if len(logic) else math.nan])
    levels = {kind: tap_decision(dict(wave, vdd=vdd), kind, tap) for kind in ("r", "f")}
    for i, row in enumerate(rows):
        later = [r for r in rows[i + 1:] if r[1] == row[1]]
        if later:
            row[5] = 1 if np.interp(later[0][0] - 20e-12, t, levels[row[1]]) > vdd / 2 else 0
    return rows


def finite_mean(values):
    """Mean of the finite values; nan when there is none (an edge without its pulse)."""
    kept = [v for v in values if math.isfinite(v)]
    return float(np.mean(kept)) if kept else math.nan


def edge_summary(rows, kind):
    """early fraction, decisions, mean smp-to-crossing (ps) and mean smp-to-pulse (ps) of one edge."""
    mine = [r for r in rows if r[1] == kind]
    judged = [r[5] for r in mine if r[5] is not None]
    if not judged:
        raise SimulationFailed(f"detector_sign: no judged decision on edge {kind}")
    return {"early_frac": sum(judged) / len(judged), "decisions": len(judged),
            "smp_to_cross_ps": float(np.mean([r[3] for r in mine])) * 1e12,
            "smp_to_pulse_ps": finite_mean([r[4] for r in mine]) * 1e12,
            "smp_to_rclk_ps": finite_mean([r[6] for r in mine]) * 1e12,
            "cross_sense": int(round(np.mean([r[2] for r in mine])))}


# ---- codes -------------------------------------------------------------------------------------

WORKERS = 1               # ngspice runs side by side (signoff gives a bench one core)


def free_runs(session, instance, codes, name):
    """Free-running frequency (Hz) at each (bank, fine), WORKERS runs side by side."""
    def one(job):
        i, (bank, fine) = job
        worker = session.worker(f"{name}_{i}")
        wave = run_deck(worker, f"{name}_{i}", {"bank": bank, "fine": fine, "ton": "1"}, T_FREE[1], instance)
        return frequency(wave["t"], wave["p0"] - wave["n0"], *T_FREE)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(one, enumerate(codes)))


RANGE_CODES = [(0, 0), (32, 512)]


def find_codes(session, instance, targets, bank=None, range_hz=None):
    """(bank, fine) for each target frequency, from short free runs in this deck's loading: the range's
    codes (0, 0) and (32, 512) place the bank (period about linear in the load) unless a start bank is given, then fine 0
    and 1023 at that bank, the fine code interpolated in period; the bank moves by one while the targets
    fall outside its fine range. range_hz: the free runs' frequencies at RANGE_CODES where a search for
    another ratio has run them. Returns {target: (bank, fine)} and the runs' frequencies."""
    centre = float(np.mean(targets))
    if bank is None:
        ends = RANGE_CODES
        f_ends = free_runs(session, instance, ends, "free_ends") if range_hz is None else range_hz
        if not f_ends[1] < f_ends[0] or max(targets) > f_ends[0]:
            raise SimulationFailed(f"{max(targets):.4g} Hz is above the ring's fastest code ({f_ends[0]:.4g} Hz), "
                                   f"or the load does not slow it ({f_ends[1]:.4g} Hz at (32, 512))")
        load = [n + m / FINE_PER_BANK for n, m in ends]
        slope = (1 / f_ends[1] - 1 / f_ends[0]) / (load[1] - load[0])
        bank = int(min(max(round((1 / centre - 1 / f_ends[0]) / slope - 512 / FINE_PER_BANK), 0), 127))
    seen = {}
    for _ in range(8):
        f_lo, f_hi = free_runs(session, instance, [(bank, 0), (bank, FINE_FULL)], f"free_b{bank}")
        seen[bank] = (f_lo, f_hi)
        if f_hi <= min(targets) and max(targets) <= f_lo:
            break
        # the fine range's own slope places the next bank (period about linear in the load)
        per_bank = (1 / f_hi - 1 / f_lo) * FINE_PER_BANK / FINE_FULL
        move = round((1 / centre - 1 / f_lo) / per_bank - 0.5 * FINE_FULL / FINE_PER_BANK)
        bank = bank + (move or (1 if max(targets) < f_hi else -1))
        if bank in seen or not 0 <= bank <= 127:
            raise SimulationFailed(f"no bank code holds {min(targets):.4g} to {max(targets):.4g} Hz in its fine range")
    else:
        raise SimulationFailed("bank search did not converge")
    f_lo, f_hi = seen[bank]
    codes = {}
    for f in targets:
        fine = (1 / f - 1 / f_lo) / (1 / f_hi - 1 / f_lo) * FINE_FULL
        codes[f] = (bank, int(min(max(round(fine), 0), FINE_FULL)))
    return codes, {"bank": bank, "f_fine0_hz": f_lo, "f_fine1023_hz": f_hi}


# ---- the injected runs -------------------------------------------------------------------------

def injected_run(session, instance, name, bank, fine, trim, skew, dual, both_edges, ratio=RATIO, width=WIDTH,
                 tap=2, other_taps=()):
    """One injected run; figures of the judged cycles per edge, for the tap in use, and each other tap's
    sampling instant against its own crossing (keys ending _tap{t}). both_edges: the pulse generator has
    a falling-edge smp (its decisions go to early_f), whether or not dual enables the falling pulse."""
    tstop = T_ON + LOCK_CYCLES * T_REF
    wave = run_deck(session, name, {"bank": bank, "fine": fine, "trim": trim, "skew": skew, "dual": dual,
                                    "w": width, "ton": f"{T_ON:.4e}"}, tstop, instance)
    vdd = session.corner.vdd
    judged_from = tstop - JUDGE_CYCLES * T_REF - 0.5 * T_REF
    f_lock = frequency(wave["t"], wave["p0"] - wave["n0"], tstop - JUDGE_CYCLES * T_REF, tstop)
    out = {"f_locked_offset_ppm": (f_lock / (ratio * F_REF) - 1) * 1e6, "tap": tap}
    kinds = ("r", "f") if both_edges else ("r",)
    rows = decisions(wave, vdd, judged_from, ratio, tap)
    for kind in kinds:
        out |= {f"{k}_{kind}": v for k, v in edge_summary(rows, kind).items()}
    for other in other_taps:
        rows = decisions(wave, vdd, judged_from, ratio, other)
        for kind in kinds:
            summary = edge_summary(rows, kind)
            out[f"smp_to_cross_ps_{kind}_tap{other}"] = summary["smp_to_cross_ps"]
            out[f"cross_sense_{kind}_tap{other}"] = summary["cross_sense"]
    return out


SKEW_MID = 128
SKEW_PROBE = 32           # the second neutral probe's skew code lies this far above the middle


def neutral_codes(e_a, e_b, t_a, t_b, skew_b, trim_max=TRIM_FULL):
    """Trim and skew codes that put each edge's smp on the detector's null, from two neutral probes
    (ring at exactly N f_ref, falling pulse off): e_a, e_b are (rising, falling) sampling errors in ps
    (positive: smp after the null) at (trim t_a, skew SKEW_MID) and (t_b, skew_b). The trim moves both
    edges' smp alike; the skew moves the falling edge's alone (a larger code later). Returns the trim
    trim step, skew step (ps a code), the trim and skew codes (within their ranges) and their residual
    errors, and trim_wanted, the code before it was held to the range. The skew aligns the falling
    edge with the rising one (both copies' smp-to-pulse delays match), not with the null."""
    if t_a == t_b or skew_b == SKEW_MID or e_a[0] == e_b[0]:
        raise SimulationFailed("the two probes do not tell the trim's and the skew's steps apart")
    trim_step = (e_b[0] - e_a[0]) / (t_b - t_a)
    skew_step = ((e_b[1] - e_a[1]) - trim_step * (t_b - t_a)) / (skew_b - SKEW_MID)
    if skew_step <= 0:
        raise SimulationFailed(f"a larger skew code does not delay the falling smp ({skew_step:.3g} ps a code)")
    wanted = t_a - e_a[0] / trim_step
    trim = int(min(max(round(wanted), 0), trim_max))
    e_f = e_a[1] + (trim - t_a) * trim_step
    skew = int(min(max(round(SKEW_MID - (e_a[1] - e_a[0]) / skew_step), 0), 255))
    return {"trim_step_ps": trim_step, "skew_step_ps": skew_step, "trim_wanted": wanted, "trim": trim,
            "skew": skew, "residual_r_ps": e_a[0] + (trim - t_a) * trim_step,
            "residual_f_ps": e_f + (skew - SKEW_MID) * skew_step}


def sign_ok(fast, slow, both_edges):
    """1 when every judged decision reads early for the fast ring and late for the slow one, on the
    rising edge and, with a falling-edge smp, on the falling edge too."""
    edges = ("r", "f") if both_edges else ("r",)
    right = [fast[f"early_frac_{k}"] == 1.0 and slow[f"early_frac_{k}"] == 0.0 for k in edges]
    return 1 if all(right) else 0


def tap_errors_ps(res, null, kinds=("r", "f")):
    """Each tap's sampling instant against the detector's null (ps, positive: smp after it) on each
    edge, from an injected run with other_taps=TAPS. null: {+1: s, -1: s} by the crossing's sense; the
    quadrature latch is a copy of the main one, so an inverted tap takes the same nulls."""
    return {tap: tuple(res[f"smp_to_cross_ps_{k}_tap{tap}"] - null[res[f"cross_sense_{k}_tap{tap}"]] * 1e12
                       for k in kinds) for tap in TAPS}


def tap_and_codes(e_a, e_b, t_a, t_b, skew_b, ratio, trim_full=TRIM_FULL):
    """The tap the logic's search settles on and its trim and skew codes, from two neutral probes
    (tap_errors_ps of each): the trim's step is common to every tap, so each tap's trim follows from
    the probes; the logic's rule picks the tap (choose_tap)."""
    found = {tap: neutral_codes(e_a[tap], e_b[tap], t_a, t_b, skew_b, trim_full) for tap in TAPS}
    tap = choose_tap({k: v["trim_wanted"] for k, v in found.items()}, ratio, trim_full)
    return tap, found[tap] | {f"trim_wanted_tap{k}": v["trim_wanted"] for k, v in found.items()}


def corner_width(session, width=None, ratio=RATIO):
    """The pulse width code: the one given, or the logic's choice for this ratio at the corner (its
    rule on the ring's speed at the fixed code, from a short whole-deck run, with the pulse chain's
    widths). Returns (code, {figures})."""
    if width is not None:
        return width, {"width_code": width}
    return loop_run.corner_width(session, ratio)


def run_corner(session, confirm=False, bank=None, probe_trim=128, steps=None, width=None, ratio=RATIO):
    """The P1 sign test at the session's corner. steps: (trim, skew) ps a code measured at another
    corner, for one neutral probe instead of two (the codes are then an estimate). width: the pulse
    width code; by default the loop bench's choice at the corner. The tap is the one the logic's search
    settles on at this ratio (choose_tap), from the neutral probes."""
    netlist = Path(session.netlist).read_text()
    instance, both = pulsegen_lines(subckt_ports(netlist, "pulsegen"))
    if not both:
        raise SimulationFailed("the sign test needs the dual-edge pulse generator (two detectors, eight trim bits)")
    f0 = ratio * F_REF
    targets = [f0 * (1 + OFFSET), f0, f0 * (1 - OFFSET)]
    width, width_figures = corner_width(session, width, ratio)
    codes, search = find_codes(session, instance, targets, bank)
    fast, exact, slow = (codes[f] for f in targets)
    rise, fall = bbpd_nulls(session.worker("nulls"))
    null = {1: rise, -1: fall}

    def injected(jobs, tap=2, other_taps=()):
        def one(job):
            name, code, trim, skew, dual = job
            return injected_run(session.worker(name), instance, name, *code, trim, skew, dual, True, ratio=ratio,
                                width=width, tap=tap, other_taps=other_taps)
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            return list(pool.map(one, jobs))

    f_lo, f_hi = search["f_fine0_hz"], search["f_fine1023_hz"]

    def free_pct(fine):
        """The free-running offset at a fine code, interpolated in period between fine 0 and 1023."""
        return (1 / (1 / f_lo + fine / FINE_FULL * (1 / f_hi - 1 / f_lo)) / f0 - 1) * 100

    out = {"pulsegen_dual": 1, "ratio": ratio} | width_figures | {"bank": search["bank"], "fine_fast": fast[1],
           "fine_exact": exact[1], "fine_slow": slow[1], "free_fast_pct": free_pct(fast[1]),
           "free_exact_pct": free_pct(exact[1]), "free_slow_pct": free_pct(slow[1])}
    # neutral probes: rising pulse only (the falling smp still fires), ring at exactly N f_ref
    if steps is None:
        t_a, t_b = TRIM_PROBE[8]
        skew_b = SKEW_MID + SKEW_PROBE
        probe = injected([(f"neutral_t{t_a}", exact, t_a, SKEW_MID, 0), (f"neutral_t{t_b}_s{skew_b}", exact, t_b, skew_b, 0)],
                         other_taps=TAPS)
        e_a, e_b = tap_errors_ps(probe[0], null), tap_errors_ps(probe[1], null)
        tap, found = tap_and_codes(e_a, e_b, t_a, t_b, skew_b, ratio)
        out |= {f"null_error_r_t{t_a}_ps": e_a[tap][0], f"null_error_r_t{t_b}_ps": e_b[tap][0],
                f"null_error_f_t{t_a}_ps": e_a[tap][1], f"null_error_f_t{t_b}_s{skew_b}_ps": e_b[tap][1]}
    else:
        t_a = probe_trim
        e_all = tap_errors_ps(injected([(f"neutral_t{t_a}", exact, t_a, SKEW_MID, 0)], other_taps=TAPS)[0], null)
        trim_step, skew_step = steps
        tap = choose_tap({k: t_a - e[0] / trim_step for k, e in e_all.items()}, ratio)
        e_a = e_all[tap]
        wanted = t_a - e_a[0] / trim_step
        trim = int(min(max(round(wanted), 0), TRIM_FULL))
        e_f = e_a[1] + (trim - t_a) * trim_step
        found = {"trim_step_ps": trim_step, "trim_wanted": wanted, "trim": trim,
                 "residual_r_ps": e_a[0] + (trim - t_a) * trim_step, "steps_given": 1, "skew_step_ps": skew_step,
                 "skew": int(min(max(round(SKEW_MID - (e_a[1] - e_a[0]) / skew_step), 0), 255))}
        found["residual_f_ps"] = e_f + (found["skew"] - SKEW_MID) * skew_step
        out |= {f"null_error_r_t{t_a}_ps": e_a[0], f"null_error_f_t{t_a}_ps": e_a[1]}
    trim, skew = found["trim"], found["skew"]
    out |= {k: v for k, v in found.items() if k not in ("trim", "skew")} | {"trim_neutral": trim, "skew_neutral": skew,
                                                                          "tap": tap}
    if confirm:
        other = min(max(trim + (1 if found["residual_r_ps"] > 0 else -1), 0), TRIM_FULL)
        check = injected([(f"neutral_t{trim}", exact, trim, skew, 0), (f"neutral_t{other}", exact, other, skew, 0)], tap)
        out |= {"confirm_early_r": check[0]["early_frac_r"], "confirm_other_trim": other,
                "confirm_other_early_r": check[1]["early_frac_r"]}
    signs = injected([("fast", fast, trim, skew, 1), ("slow", slow, trim, skew, 1)], tap)
    for label, res in zip(("fast", "slow"), signs):
        out |= {f"{label}_{k}": v for k, v in res.items()}
        # the margin: where smp sat against the null in the sign run (positive: after it)
        out |= {f"{label}_null_error_{k}_ps": res[f"smp_to_cross_ps_{k}"] - null[res[f"cross_sense_{k}"]] * 1e12
                for k in ("r", "f")}
    out["p1_sign_ok"] = sign_ok(*signs, True)
    out["trim_in_range"] = 1 if 0 <= out["trim_wanted"] <= TRIM_FULL else 0
    return out


def neutral_nulls(session, ratio, trims, bank=None, tap=None):
    """The detector's sampling error against its null (ps, positive: smp after it) on each edge at the
    neutral point (ring at exactly ratio f_ref, rising pulse only, skew at its middle), for each trim
    code: R12's null per trim code and temperature, at the tap given or the logic's reset tap for the ratio.
    The nulls are those of ideal 4 GHz taps."""
    netlist = Path(session.netlist).read_text()
    instance, both = pulsegen_lines(subckt_ports(netlist, "pulsegen"))
    f0 = ratio * F_REF
    tap = reset_tap(ratio) if tap is None else tap
    codes, search = find_codes(session, instance, [f0], bank)
    rise, fall = bbpd_nulls(session.worker("nulls"))
    null = {1: rise, -1: fall}

    def one(trim):
        name = f"neutral_r{ratio}_t{trim}"
        res = injected_run(session.worker(name), instance, name, *codes[f0], trim, SKEW_MID, 0, both, ratio,
                           tap=tap)
        return {f"null_error_{k}_t{trim}_ps": res[f"smp_to_cross_ps_{k}"] - null[res[f"cross_sense_{k}"]] * 1e12
                for k in (("r", "f") if both else ("r",))} | {f"early_r_t{trim}": res["early_frac_r"]}

    out = {"ratio": ratio, "tap": tap, "bank": codes[f0][0], "fine": codes[f0][1], "temp_c": session.corner.temp}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for res in pool.map(one, trims):
            out |= res
    return out


JUDGED = ("p1_sign_ok", "fast_early_frac_r", "slow_early_frac_r")
JUDGED_DUAL = ("fast_early_frac_f", "slow_early_frac_f")


def checked(figures):
    """The figures to print; a judged figure missing or not finite, or any printed one not finite,
    means the bench could not measure."""
    needed = JUDGED + (JUDGED_DUAL if figures.get("pulsegen_dual") else ())
    missing = [name for name in needed if name not in figures]
    bad = [name for name, value in figures.items() if isinstance(value, float) and not math.isfinite(value)]
    if missing or bad:
        raise SimulationFailed(f"sign bench: figures missing {missing} or not finite {bad}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="P1 sign test: detector decisions with the ring injected, "
                                                 "free-running 0.3 % fast and slow, at one corner.")
    parser.add_argument("--corner", help="run from the command line at this corner (not under signoff)")
    parser.add_argument("--folder", type=Path, help="with --corner: the work folder")
    parser.add_argument("--confirm", action="store_true", help="two more runs at the neutral trim and its neighbour")
    parser.add_argument("--bank", type=int, help="start the bank search here instead of at the range's ends")
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice runs side by side")
    parser.add_argument("--steps", type=float, nargs=2, metavar=("TRIM_PS", "SKEW_PS"),
                        help="ps a trim and a skew code, from another corner: one neutral probe instead of two")
    parser.add_argument("--probe-trim", type=int, default=128, help="the trim code of that probe")
    parser.add_argument("--neutral", type=int, nargs="+", metavar="TRIM",
                        help="only the null at the neutral point for these trim codes (R12)")
    parser.add_argument("--width", type=int, help="the pulse width code of the injected runs (default: the loop "
                                                  "bench's choice at the corner)")
    parser.add_argument("--ratio", type=int, default=RATIO, help="the ratio N")
    parser.add_argument("--temp", type=float, help="with --corner and --neutral: the corner at this temperature (C)")
    args = parser.parse_args(argv)
    globals()["WORKERS"] = args.workers
    if args.corner:
        corner = Corner.from_limits(args.corner)
        if args.temp is not None:
            corner.temp = args.temp
        session = Session(args.folder or ROOT / "build" / "dev" / f"bench-sign-{corner.name}", corner)
    elif "SIGNOFF_HEADER" in os.environ:
        session = Session()
    else:
        print("Error: no $SIGNOFF_HEADER: run under signoff, or give --corner", file=sys.stderr)
        return 2
    print(f"# sign bench at corner {session.corner.name}, work folder {session.folder}", flush=True)
    started = time.time()
    try:
        if args.neutral:
            figures = neutral_nulls(session, args.ratio, args.neutral, bank=args.bank)
        else:
            figures = checked(run_corner(session, confirm=args.confirm, bank=args.bank,
                                         probe_trim=args.probe_trim, steps=args.steps, width=args.width,
                                         ratio=args.ratio))
    except (SimulationFailed, FileNotFoundError, ValueError) as error:
        print(f"Error: sign bench stopped: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")
    print(f"bench_minutes = {(time.time() - started) / 60:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
