#!/usr/bin/env python3
import argparse
import csv
import json
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import detector_sign  # noqa: E402
import injection_curve  # noqa: E402
import loop_run  # noqa: E402
import loop_settling  # noqa: E402
import ring_tuning  # noqa: E402
from simulate import ROOT, Corner, Session, SimulationFailed, add_run_arguments, apply_run_arguments  # noqa: E402

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from model import block_data, figures as model_figures  # noqa: E402

# The loop bench is the specification's two runs in place of one transistor loop run to lock (over
# two hours a corner here): the settling run, behavioural ring, injection, detector and divider
# fitted to their benches at the corner (the injection at 16 to the whole deck's own curve, which
# the model's block data also take) with the RTL through d_cosim, and reference cycles of the
# whole transistor deck with its codes held. The sign test's cycles (the ring 0.3 % fast, then slow)
# show the count and the correction's sign; the operating point's cycles carry what the settling run
# settles to (its codes, trim and skew) onto the whole deck, nominal and, at the spur row's corner
# alone, with the detector's whole timing-error budget inserted either way; the nominal one ends with
# a reference phase step, against model/'s own step on this run's block data.

F_REF = loop_run.F_REF
T_REF = loop_run.T_REF
RATIO = 16
HOP_RATIO = 8
CYCLES_DECK = ROOT / "benches" / "loop_cycles.sp"
START_CYCLES = 2          # pull-in from the first reference edge, injection on
FAST_CYCLES = 5           # judged with the ring 0.3 % fast, then a cycle to settle on the slow code
SLOW_CYCLES = 5           # judged slow: with the fast ones, the specification's ten cycles on transistors
SPUR_CYCLES = 4           # judged at the operating point: every k f_ref, k = 1 to 4, over whole cycles
SETTLED_PS = 1.0          # a judged cycle has settled when the ring's lag behind each edge from its own on holds within this
STEP_CYCLES = 3           # after the reference's phase step
HARMONICS = (1, 2, 3, 4)  # the spur row's offsets, k f_ref
TSTEP = 3e-12             # largest time step, as the detector's sign deck
REF_EDGE0 = 1e-9 + 62.5e-12   # the sign test's source: its first rising 50 % point (1 ns, 125 ps edge)
REF_HIGH = 1.96e-9        # the operating point's reference: 49 % duty,
REF_EDGE = 50e-12         # 50 ps edges, through 50 ohm
REF_EDGE0_OP = 1e-9 + REF_EDGE / 2
FREE_CYCLES = (2, 8)      # whole-deck free run: ring cycles settled, then counted, per code
OFFSET = detector_sign.OFFSET
TIMING_ERROR_PS = 2.6     # the detector's timing-error budget (the architecture, Budgets), inserted either way
SPUR_CORNERS = ("ss",)    # the spur row's corner: the error points run there alone
ERROR_SIGNS = {1: "plus", -1: "minus"}
ERROR_RUN_CYCLES = 800    # settling runs with the error inserted: at ss tracking walked the fine code 16 codes and
                          # held it from cycle 561 (+2.6 ps) and 537 (-2.6 ps); the last 96 cycles are read
SUPPLIES = ("ref", "ring", "det", "div", "out")
WORKERS = 3               # ngspice runs side by side, one thread each
R8_PROBE_TRIM = 128       # the ratio-8 neutral probe's trim: the middle; the r16 probes give the step
STEP_PS = 20.0            # reference phase step at the operating point, for the model's agreement (row model_match)
NEAR_SPAN = (-0.3, 0.7)   # rad about the neutral point: the injection curve's second pass, over the step's 0.5 rad
NULL_TMAX = "2p"          # the null decks' largest step, the blocks bench's (notes/failures/bbpd-vernier-step.md)
REFERENCE_DUTY_PCT = 100 * REF_HIGH / T_REF


def say(name, value):
    print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def note(text):
    print(f"# {text}", flush=True)


# ---- THE WHOLE DECK ON TRANSISTORS ---------------------------------------------------------------

def whole_deck_free(session, bank, fines, width, name="whole_free", ratio=RATIO):
    """Free-running frequency of the whole deck (injection off) at each fine code of one bank, stepped in
    one transient: the sign deck's codes moved onto the whole deck's own loading (the divider at N)."""
    codes = [(bank, fine) for fine in fines]
    period = 1 / (ratio * F_REF)
    hold = (sum(FREE_CYCLES) + 2) * period
    lead = 3e-9
    starts = [lead + k * hold for k in range(len(codes))]
    tstop = lead + len(codes) * hold
    levels = loop_run.control_levels(ratio, width, loop_run.TRIM_MID, inj_en=0)
    text = CYCLES_DECK.read_text() + ring_tuning._code_sources(starts, codes) + loop_run.level_sources(levels)
    text += (".control\n"
             f"tran {TSTEP:.1e} {tstop:.6e} 0 {TSTEP:.1e} uic\n"
             "rusage tranpoints\n"
             "let vd = v(xtop.p0)-v(xtop.n0)\n"
             f"wrdata {name}_wave.txt vd\n"
             ".endc\n")
    session.run(text, name=name)
    t, (vd,) = ring_tuning._read_wave(session.folder / f"{name}_wave.txt", 1)
    xs = ring_tuning.crossings(t, vd)
    stops = [s + hold for s in starts]
    windows = ring_tuning.code_windows(xs, starts, codes, [1.05 * period] * len(codes), stops,
                                       FREE_CYCLES[0], FREE_CYCLES[1], name)
    return [FREE_CYCLES[1] / (b - a) for a, b in windows]


def whole_deck_codes(fines, freqs, targets, ratio=RATIO):
    """Fine codes for the target frequencies, interpolated in period between two measured fine codes of
    one bank; the offsets from N f_ref (fraction) that the rounded codes give."""
    (m1, m2), (p1, p2) = fines, (1 / freqs[0], 1 / freqs[1])
    if m1 == m2 or p1 == p2:
        raise SimulationFailed(f"whole-deck free runs do not tell the fine code's slope: {fines}, {freqs}")
    out = []
    for f in targets:
        exact = m1 + (1 / f - p1) * (m2 - m1) / (p2 - p1)
        code = int(min(max(round(exact), 0), 1023))
        period = p1 + (code - m1) * (p2 - p1) / (m2 - m1)
        out.append((code, 1 / period / (ratio * F_REF) - 1))
    return out


def count_cycles(edges, bounds):
    """Edges in each window [bounds[k], bounds[k + 1])."""
    return [int(np.count_nonzero((edges >= a) & (edges < b))) for a, b in zip(bounds[:-1], bounds[1:])]


def count_bounds(edges, ref_edges, t_out, settled, name="cycles"):
    """Count windows that hold a signal's locked phase in their middle: each reference edge plus the
    signal's mean lag behind it over the first `settled` cycles (circular, in one output period), less
    half an output period. A bound from each cycle's own first edge fails when a reference step moves the
    edge past that crossing (tt: the ring crosses 18 ps after the edge, the step is 20 ps)."""
    edges, ref_edges = np.asarray(edges, dtype=float), np.asarray(ref_edges, dtype=float)
    if len(edges) < 2 or edges[-1] < ref_edges[-1]:
        raise SimulationFailed(f"{name}: the edges stop within the judged cycles")
    lags = [edges[edges >= e][0] - e for e in ref_edges[:settled]]
    lag = float(np.angle(np.mean(np.exp(2j * np.pi * np.array(lags) / t_out)))) * t_out / (2 * np.pi)
    return ref_edges + lag - t_out / 2


def spur_dbc(edges, t_from, t_to, harmonics=HARMONICS):
    """Reference sidebands of the output from its rising edges over whole reference cycles: each edge's
    time less a straight line through them is the output's phase (rad); its Fourier components at k f_ref,
    over the window's whole cycles, give each sideband as 20 log10(|phi_k| / 2) (dBc, narrow-band phase
    modulation). One figure a harmonic, in the order given."""
    e = edges[(edges >= t_from) & (edges < t_to)]
    if len(e) < 16:
        raise SimulationFailed(f"{len(e)} output edges in the spur's window")
    k = np.arange(len(e))
    slope, offset = np.polyfit(k, e, 1)
    phase = 2 * np.pi * (e - (offset + slope * k)) / slope
    out = []
    for harmonic in harmonics:
        comp = 2 / len(e) * np.sum(phase * np.exp(-2j * np.pi * harmonic * F_REF * e))
        out.append(20 * math.log10(max(abs(comp) / 2, 1e-12)))
    return out


def operating_reference(cycles, step_cycle=None, step_s=0.0):
    """The operating point's reference, as the specification's: 49 % duty, 50 ps edges, from a 50 ohm
    source; a PWL whose edges from reference cycle step_cycle on (counted from the first, 0) come step_s
    later."""
    points = ["0 0"]
    for k in range(cycles):
        late = step_s if step_cycle is not None and k >= step_cycle else 0.0
        t0 = 1e-9 + k * T_REF + late
        points.append(f"{t0:.6e} 0 {t0 + REF_EDGE:.6e} {{vdd}} {t0 + REF_HIGH:.6e} {{vdd}} "
                      f"{t0 + REF_HIGH + REF_EDGE:.6e} 0")
    return f"vrefin ref_src 0 pwl({' '.join(points)})\nrrefin ref_src ref_in 50"


def ring_phase_before_rising(t_ring, ref_edges, ratio):
    """The ring's phase (s, circular mean over its crossings) in the free stretch between the falling pulse
    and each reference cycle's rising one, against that cycle's reference edge: the phase the rising pulse
    meets, as the model's theta at each rising pulse."""
    t_out = 1 / (ratio * F_REF)
    out = []
    for e in ref_edges:
        x = t_ring[(t_ring > e - 1.2e-9) & (t_ring < e - 0.05e-9)]
        if len(x) < 3:
            raise SimulationFailed("the ring stopped within the judged cycles")
        out.append(float(np.angle(np.mean(np.exp(2j * np.pi * (x - e) / t_out)))) * t_out / (2 * np.pi))
    return np.array(out)


def deck_cycles_text(name, levels, reference=None, extra=""):
    """loop_cycles.sp with the controls at `levels`, the reference line replaced where given, and `extra`
    sources."""
    text = CYCLES_DECK.read_text()
    if reference is not None:
        text, replaced = re.subn(r"(?m)^vrefin .*$", lambda _: reference, text)
        if replaced != 1:
            raise SimulationFailed(f"{CYCLES_DECK.name}: no single vrefin line to replace")
    return text + loop_run.level_sources(levels) + extra


def whole_deck_cycles(session, name, bank, fine_fast, fine_slow, trim, skew, width, dual=1, ratio=RATIO, tap=2):
    """The sign test: the whole transistor deck with its controls held at the loop's codes, injection on from
    the first reference edge, the sign deck's reference (ideal, 50 %, with the probes' skew), in one
    transient: START_CYCLES of pull-in and FAST_CYCLES judged with the ring free-running fast, the fine code
    moved to slow within a cycle left to settle, then SLOW_CYCLES judged slow. Every cycle from the first
    judged one: ring and output edges, divider edges; each judged part: the detector's decisions, supply power
    by block, the output's reference sidebands."""
    t_fast = REF_EDGE0 + START_CYCLES * T_REF
    t_switch = t_fast + FAST_CYCLES * T_REF + T_REF / 4      # after the settling cycle's rising pulse
    t_slow = t_fast + (FAST_CYCLES + 1) * T_REF
    t_end = t_slow + SLOW_CYCLES * T_REF
    tstop = t_end + 0.6e-9
    codes_fast, codes_slow = loop_run.code_levels(bank, fine_fast), loop_run.code_levels(bank, fine_slow)
    levels = loop_run.control_levels(ratio, width, trim, inj_en=1, dual=dual, skew=skew)
    node = detector_sign.tap_node(tap)
    ring_nodes = ["p0", "n0"] + ([f"p{node}", f"n{node}"] if node else [])
    names = ring_nodes + ["smp", "sel", "pulse", "rclk", "early_odd_r", "early_odd_f", "early_even_r",
                          "early_even_f", "div_clk", "clk_out"]
    probes = [f"xtop.{n}" for n in ring_nodes] + ["xtop.smp", "xtop.rise", "xtop.pulse", "rclk", "early_odd_r",
                                                  "early_odd_f", "early_even_r", "early_even_f", "div_clk", "clk_out"]
    text = deck_cycles_text(name, levels, extra=loop_run.stepped_sources(codes_fast, codes_slow, t_switch))
    parts = {"fast": (t_fast, t_fast + FAST_CYCLES * T_REF), "slow": (t_slow, t_end)}
    text += (".control\n"
             f"tran {TSTEP:.1e} {tstop:.6e} {t_fast - T_REF:.6e} {TSTEP:.1e} uic\n"
             "rusage tranpoints\n"
             + "".join(f"meas tran i_{s}_{part} avg i(v{s}_sup) from={a:.6e} to={b:.6e}\n"
                       for part, (a, b) in parts.items() for s in SUPPLIES)
             + f"wrdata {name}_wave.txt " + " ".join(f"v({p})" for p in probes) + "\n"
             ".endc\n")
    started = time.time()
    figures = session.run(text, name=name)
    seconds = time.time() - started
    t, cols = ring_tuning._read_wave(session.folder / f"{name}_wave.txt", len(probes))
    wave = dict(zip(names, cols))
    wave["t"] = t
    vdd = session.corner.vdd
    missing = [k for k in (f"i_{s}_{part}" for part in parts for s in SUPPLIES)
               if not math.isfinite(figures.get(k, math.nan))]
    if missing:
        raise SimulationFailed(f"{name}: no supply current for {', '.join(missing)}")
    t_out = 1 / (ratio * F_REF)
    ring = ring_tuning.crossings(t, wave["p0"] - wave["n0"])
    out_edges = detector_sign.rising(t, wave["clk_out"], vdd / 2)
    div_edges = detector_sign.rising(t, wave["div_clk"], vdd / 2)
    cycles = FAST_CYCLES + 1 + SLOW_CYCLES
    ref_edges = t_fast + np.arange(cycles + 1) * T_REF
    # each signal counted in windows about its own locked phase: the output lags the ring by its buffer
    ring_counts = count_cycles(ring, count_bounds(ring, ref_edges, t_out, FAST_CYCLES, name))
    out_counts = count_cycles(out_edges, count_bounds(out_edges, ref_edges, t_out, FAST_CYCLES, name))
    div_in = div_edges[(div_edges >= ref_edges[0]) & (div_edges < ref_edges[-1])]
    ring_per_div = count_cycles(ring, div_in) if len(div_in) >= 2 else []
    rows = detector_sign.decisions(wave, vdd, t_fast - 0.3 * T_REF, ratio, tap)
    found = {"count_ok": int(all(c == ratio for c in ring_counts) and all(c == ratio for c in out_counts)
                             and len(div_in) == cycles and len(ring_per_div) == cycles - 1
                             and all(c == ratio for c in ring_per_div)),
             "counted_cycles": cycles, "seconds_per_cycle": seconds / ((tstop - REF_EDGE0) / T_REF + 0.25)}
    record = {"ring_counts": ring_counts, "out_counts": out_counts, "ring_per_div": ring_per_div}
    for part, (a, b) in parts.items():
        mine = [r for r in rows if a - 0.3 * T_REF <= r[0] < b - 0.3 * T_REF]
        found |= {f"{part}_{k}_{kind}": v for kind in ("r", "f") for k, v in detector_sign.edge_summary(mine, kind).items()}
        lag = np.array([ring[ring >= e][0] for e in np.arange(a, b - T_REF / 2, T_REF)]) - np.arange(a, b - T_REF / 2, T_REF)
        found[f"{part}_phase_spread_ps"] = float(np.ptp((lag - lag[0] + t_out / 2) % t_out - t_out / 2)) * 1e12
        found[f"{part}_freq_error_ppm"] = loop_run.frequency_error_ppm(t, wave["p0"] - wave["n0"], 0.0, ratio, a,
                                                                       round((b - a) / T_REF))[0]
        found[f"{part}_power_mw"] = -sum(figures[f"i_{s}_{part}"] for s in SUPPLIES) * vdd * 1e3
        found |= {f"{part}_power_{s}_mw": -figures[f"i_{s}_{part}"] * vdd * 1e3 for s in SUPPLIES}
        found |= {f"{part}_spur_{k}_dbc": v for k, v in zip(HARMONICS, spur_dbc(out_edges, a, b))}
    (session.folder / f"{name}_cycles.json").write_text(json.dumps(record, indent=1))
    return found


def lags_behind(ring, ref_edges, t_out):
    """The ring's lag behind each reference edge (s): its first rising crossing after the edge, unwrapped
    about the last edge's lag within half an output period (a lag near 0 reads on either side)."""
    ring = np.asarray(ring, dtype=float)
    if len(ring) == 0 or ring[-1] < ref_edges[-1]:
        raise SimulationFailed("the ring's crossings stop within the judged cycles")
    lags = np.array([ring[ring >= e][0] - e for e in ref_edges])
    return lags[-1] + (lags - lags[-1] + t_out / 2) % t_out - t_out / 2


def settled_cycles(lags, name, steady=SETTLED_PS * 1e-12):
    """The first judged cycle from which the ring's phase has settled: its lag behind every reference edge
    from that cycle's start to the window's end holds within `steady`. Raises where no judged cycle has."""
    for first in range(len(lags) - 1):
        if np.ptp(lags[first:]) <= steady:
            return first
    raise SimulationFailed(f"{name}: no judged cycle has settled: the ring's lag behind the reference edges is "
                           + ", ".join(f"{x * 1e12:.1f}" for x in lags)
                           + f" ps, steady within {steady * 1e12:g} ps over a whole cycle to the end needed")


def point_spur(ring, out_edges, ref_edges, ratio, name):
    """The operating point's figures over the judged cycles whose phase has settled (settled_cycles): the
    output's sidebands at k f_ref, the ring's frequency against N f_ref from its first crossing after the first
    settled edge to its first after the last, and the spread of its lag at those cycles' own edges."""
    t_out = 1 / (ratio * F_REF)
    lags = lags_behind(ring, ref_edges, t_out)
    first = settled_cycles(lags, name)
    a, b = ref_edges[first], ref_edges[-1]
    found = {f"spur_{k}_dbc": v for k, v in zip(HARMONICS, spur_dbc(out_edges, a, b))}
    i_a, i_b = (int(np.argmin(np.abs(ring - c))) for c in (a + lags[first], b + lags[-1]))
    found["freq_error_ppm"] = ((i_b - i_a) / (ring[i_b] - ring[i_a]) / (ratio * F_REF) - 1) * 1e6
    found["phase_spread_ps"] = float(np.ptp(lags[first:-1])) * 1e12
    found["settled_cycles"] = len(lags) - 1 - first
    found["lags_ps"] = [float(x) * 1e12 for x in lags]
    return found


def whole_deck_point(session, name, bank, fine, trim, skew, width, step_s=None, ratio=RATIO):
    """The whole transistor deck held at an operating point (codes, trim and skew as the settling run left
    them), the specification's reference (49 %, 50 ps edges, 50 ohm), injection on from the first reference
    edge: START_CYCLES of pull-in, SPUR_CYCLES judged (the output's sidebands at k f_ref, the ring's frequency
    against N f_ref, its phase spread, over the judged cycles whose phase has settled); with step_s, the reference then steps step_s later and STEP_CYCLES
    follow: the ring's phase before each rising pulse against the stepped reference (positive: the ring ahead
    of where it sat before the step), the first at the first stepped rising edge."""
    t_judge = REF_EDGE0_OP + START_CYCLES * T_REF
    t_step = t_judge + SPUR_CYCLES * T_REF
    step_cycle = START_CYCLES + SPUR_CYCLES
    cycles = step_cycle + (STEP_CYCLES + 1 if step_s is not None else 0)
    tstop = (REF_EDGE0_OP + (cycles - 1) * T_REF + (step_s or 0.0) + 0.05e-9 if step_s is not None
             else t_step + 0.3e-9)
    levels = loop_run.control_levels(ratio, width, trim, inj_en=1, dual=1, skew=skew) | loop_run.code_levels(bank, fine)
    reference = operating_reference(cycles + 1, step_cycle if step_s is not None else None, step_s or 0.0)
    text = deck_cycles_text(name, levels, reference)
    text += (".control\n"
             f"tran {TSTEP:.1e} {tstop:.6e} {REF_EDGE0_OP - T_REF / 4:.6e} {TSTEP:.1e} uic\n"
             "rusage tranpoints\n"
             f"wrdata {name}_wave.txt v(xtop.p0) v(xtop.n0) v(clk_out)\n"
             ".endc\n")
    started = time.time()
    session.run(text, name=name)
    seconds = time.time() - started
    t, (p0, n0, clk) = ring_tuning._read_wave(session.folder / f"{name}_wave.txt", 3)
    t_out = 1 / (ratio * F_REF)
    ring = ring_tuning.crossings(t, p0 - n0)
    out_edges = detector_sign.rising(t, clk, session.corner.vdd / 2)
    found = point_spur(ring, out_edges, t_judge + np.arange(SPUR_CYCLES + 1) * T_REF, ratio, name)
    # the pull-in, for the record: the lag behind every edge before the judged ones
    pull_in = lags_behind(ring, REF_EDGE0_OP + np.arange(START_CYCLES + 1) * T_REF, t_out)
    (session.folder / f"{name}_lags.json").write_text(json.dumps(
        {"pull_in_ps": [float(x) * 1e12 for x in pull_in], "judged_ps": found["lags_ps"]}, indent=1))
    found["seconds_per_cycle"] = seconds / ((tstop - 1e-9) / T_REF)
    found["time_points"] = loop_run.time_points(session, name)
    if step_s is not None:
        edges = REF_EDGE0_OP + np.arange(START_CYCLES + 1, cycles) * T_REF
        edges[edges >= t_step - T_REF / 4] += step_s
        phase = ring_phase_before_rising(ring, edges, ratio)
        before = SPUR_CYCLES - 1
        ahead = -((phase - np.mean(phase[:before]) + t_out / 2) % t_out - t_out / 2)
        found["step_response_ps"] = [float(x) * 1e12 for x in ahead[before:]]
        found["step_before_spread_ps"] = float(np.ptp(ahead[:before])) * 1e12
    return found


# ---- THE DETECTOR'S NULL BY NEUTRAL PROBES -------------------------------------------------------

def neutral_probe(session, instance, name, code, trim, skew, null, width, ratio=RATIO):
    """Each tap's sampling error against the detector's null (ps, rising and falling edge) in an injected run
    of the sign deck at these codes with the falling pulse off (detector_sign.tap_errors_ps)."""
    res = detector_sign.injected_run(session.worker(name), instance, name, *code, trim, skew, 0, True,
                                     ratio=ratio, width=width, other_taps=detector_sign.TAPS)
    return detector_sign.tap_errors_ps(res, null)


def probe_tap_trim(errors, step_ps, ratio, probe_trim=R8_PROBE_TRIM):
    """A ratio's tap and trim from one neutral probe at probe_trim, each tap moved to its code by the ratio-16
    probes' trim step (ps a code): the logic's tap rule, the trim held to its range. Returns the tap, the
    trim, each tap's wanted trim and the error left at the tap and trim chosen (ps)."""
    wanted = {k: probe_trim - e[0] / step_ps for k, e in errors.items()}
    tap = detector_sign.choose_tap(wanted, ratio)
    trim = int(min(max(round(wanted[tap]), 0), detector_sign.TRIM_FULL))
    return tap, trim, wanted, errors[tap][0] + (trim - probe_trim) * step_ps


# ---- THE SETTLING RUN'S FIT ----------------------------------------------------------------------

def ring_entry(search, ratio):
    """The behavioural ring's fit at one ratio from the sign deck's free runs at fine 0 and 1023 of the
    bank that holds N f_ref: period linear in the fine code between them."""
    f0 = ratio * F_REF
    p_lo, p_hi = 1 / search["f_fine0_hz"], 1 / search["f_fine1023_hz"]
    exact = (1 / f0 - p_lo) / (p_hi - p_lo) * 1023
    gain = f0 * (p_hi - p_lo) / 1023
    return {"bank": search["bank"], "fine": int(min(max(round(exact), 0), 1023)), "exact": float(exact),
            "gain": float(gain), "fmax_hz": search["f_fine0_hz"], "fmin_hz": search["f_fine1023_hz"]}


def null_shifted(entry, error_ps, ratio):
    """The injection entry with the detector's null where the transistors put it: an error e (smp after
    the null, ps) at the neutral point flips the decision at a ring phase 2 pi N f_ref e behind it."""
    shifted = dict(entry)
    shifted["detector_null"] = float(entry["neutral"] - 2 * math.pi * ratio * F_REF * error_ps * 1e-12)
    return shifted


def error_fit(fit, error_ps, ratio=RATIO):
    """The settling fit at ratio 16 alone with the detector's timing error e (ps, smp after the null) added to
    its null: the decision flips at a ring phase 2 pi N f_ref e behind the null the probes found. The ring
    starts from the nominal run's warm start; tracking walks it to the new null."""
    shifted = json.loads(json.dumps(fit))
    shifted["ring"] = {ratio: shifted["ring"][str(ratio)]}
    shifted["injection"] = {ratio: shifted["injection"][str(ratio)]}
    shifted["detector"] = {ratio: shifted["detector"][str(ratio)]}
    entry = shifted["injection"][ratio]
    entry["detector_null"] = float(loop_settling.detector_null(entry) - 2 * math.pi * ratio * F_REF * error_ps * 1e-12)
    return shifted


def predicted_offset(fit, ratio=RATIO):
    """The free-running offset (fraction) at which the fit's injection holds the ring on its detector's null:
    edges x beta(null) / (2 pi N), two edges; beside the settled figure, a check of it."""
    entry = fit["injection"][ratio]
    null = loop_settling.detector_null(entry)
    beta = float(np.interp(np.mod(null, np.pi), entry["theta_pwl"], entry["beta_pwl"]))
    return 2 * beta / (2 * math.pi * ratio)


def settled_offset(fit, settled, ratio=RATIO):
    """The behavioural ring's free-running offset from N f_ref (fraction) at the codes the settling run
    settled to: the fine code's mean over its last cycles, at the bank it ended on."""
    ring = fit["ring"][ratio]
    load = (round(settled["bank_end_r16"]) - ring["bank"]) * loop_run.FINE_PER_BANK + settled["fine_mean_r16"]
    return 1 / (1 + ring["gain"] * (load - ring["exact"])) - 1


# ---- THE MODEL ON THIS RUN'S BLOCK DATA -----------------------------------------------------------

def model_block_data(corner, free_fines, free_hz, bank, curve16, fit, entry8=None, ring8=None):
    """Block data of this corner from this run's own measurements: the ring at the bank in use, period
    linear in the fine code through the whole deck's two free runs (extended to fine 0 and 1023); the
    injection curve taken in the whole deck at ratio 16 (and the settling fit's at 8, whose weight at 16
    is nil); the detector's null where the probes put it, a trim step a code about the trim in use; the
    pulse interval against the skew code from the pulse fit. No decision noise: the step is judged over
    cycles far shorter than tracking's time constant."""
    (m1, m2), (p1, p2) = free_fines, (1 / free_hz[0], 1 / free_hz[1])
    period = lambda m: p1 + (m - m1) * (p2 - p1) / (m2 - m1)
    ring = block_data.Ring(np.array([bank]), np.array([1 / period(0)]), np.array([1 / period(1023)]), {})
    curves = {RATIO: (np.asarray(curve16["theta"]), np.asarray(curve16["beta"]))}
    entries = {RATIO: (fit["injection"][RATIO], fit["detector"][RATIO])}
    if entry8 is not None:
        curves[HOP_RATIO] = (np.asarray(entry8["theta"]), np.asarray(entry8["beta"]))
        entries[HOP_RATIO] = (entry8, fit["detector"][HOP_RATIO])
    else:
        curves[HOP_RATIO] = curves[RATIO]          # no ratio-8 curve in a run without the hop: 16's stands in
        entries[HOP_RATIO] = entries[RATIO]
    injection = block_data.Injection(float(curve16["width_ps"]), curves)
    nulls = {}
    step = fit["trim_step_ps"]
    for ratio, (entry, found) in entries.items():
        f_out = ratio * F_REF
        tap, trim = found["tap"], found["trim"]
        at_trim = loop_settling.detector_null(entry) / (2 * math.pi * f_out) - (2 - tap) / (8 * f_out)
        nulls[ratio] = (at_trim + (np.arange(block_data.TRIM_CODES) - trim) * step * 1e-12) * 1e12
    detector = block_data.Detector(nulls, 0.0, F_REF)
    pulse = fit["pulse"]
    skew = np.array([0, 255])
    interval = (T_REF / 2 + pulse["interval_excess_s"] + (skew - 128) * pulse["skew_step_s"]) * 1e12
    pulses = block_data.Pulse(skew, interval, 50.0, (pulse["rclk_s"] - pulse["centre_s"]) * 1e12)
    return block_data.BlockData(corner, F_REF, ring, injection, detector, pulses, None)


def model_table(data, bank, fine, fit, skew):
    """The twin's table for the step at ratio 16: the codes the whole deck holds, the fine gain of its ring
    line, the tap and trim in use, tracking at the settling run's gain. The twin needs an entry at every ratio;
    the step never leaves 16, so the others repeat its codes (ratio 8 its own where the run has them)."""
    f = data.ring.frequency(bank, fine)
    gain = abs(1 - data.ring.frequency(bank, fine + 1) / f)
    entry = {"bank": int(bank), "fine": int(fine), "gain": int(round(gain * 2 ** 28)),
             "trim": int(fit["detector"][RATIO]["trim"]), "tap": int(fit["detector"][RATIO]["tap"]),
             "step_up": 0, "step_dn": 0}
    entries = {n: dict(entry) for n in model_figures.HOP_RATIOS}
    if HOP_RATIO in fit["detector"]:
        entries[HOP_RATIO] |= {"trim": int(fit["detector"][HOP_RATIO]["trim"]),
                               "tap": int(fit["detector"][HOP_RATIO]["tap"])}
    return {"entries": entries, "skew": int(skew), "kgain": loop_run.KGAIN, "source": "the loop bench's own codes"}


# ---- THE BENCH -----------------------------------------------------------------------------------

def run_bench(session, hop=True):
    netlist = Path(session.netlist).read_text()
    instance, both = detector_sign.pulsegen_lines(detector_sign.subckt_ports(netlist, "pulsegen"))
    if not both:
        raise SimulationFailed("the loop bench needs the dual-edge pulse generator")
    out = {}
    width, width_figures = detector_sign.corner_width(session)
    out |= width_figures
    f16, f8 = RATIO * F_REF, HOP_RATIO * F_REF
    targets = [f16 * (1 + OFFSET), f16, f16 * (1 - OFFSET)]
    detector_sign.WORKERS = 1
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        # the range's free runs once, for both ratios' bank searches
        range_hz = pool.submit(detector_sign.free_runs, session.worker("codes_range"), instance,
                               detector_sign.RANGE_CODES, "free_ends")
        nulls = pool.submit(detector_sign.bbpd_nulls, session.worker("nulls"), tmax=NULL_TMAX)
        pulse = pool.submit(loop_settling.fit_pulse, session.worker("settling_pulse"), width)
        codes16 = pool.submit(lambda: detector_sign.find_codes(session.worker("codes_r16"), instance, targets,
                                                               range_hz=range_hz.result()))
        codes8 = pool.submit(lambda: detector_sign.find_codes(session.worker("codes_r8"), instance, [f8],
                                                              range_hz=range_hz.result())) if hop else None
        (c16, search16), (rise, fall) = codes16.result(), nulls.result()
        null = {1: rise, -1: fall}
        fast, exact, slow = (c16[f] for f in targets)
        out |= {"bank_r16": search16["bank"], "fine_exact_r16": exact[1]}

        t_a, t_b = detector_sign.TRIM_PROBE[8]
        skew_b = detector_sign.SKEW_MID + detector_sign.SKEW_PROBE
        probe_a = pool.submit(neutral_probe, session, instance, f"neutral_t{t_a}", exact, t_a, detector_sign.SKEW_MID,
                              null, width)
        probe_b = pool.submit(neutral_probe, session, instance, f"neutral_t{t_b}_s{skew_b}", exact, t_b, skew_b,
                              null, width)
        free = pool.submit(whole_deck_free, session.worker("whole_free"), search16["bank"], [fast[1], slow[1]], width)
        pulse_fit = pulse.result()
        if hop:
            c8, search8 = codes8.result()
            probe8 = pool.submit(neutral_probe, session, instance, f"neutral_r8_t{R8_PROBE_TRIM}", c8[f8],
                                 R8_PROBE_TRIM, detector_sign.SKEW_MID, null, width, HOP_RATIO)
            inj8 = pool.submit(loop_settling.fit_injection, session, HOP_RATIO, c8[f8], pulse_fit["width_s"])
        e_a, e_b = probe_a.result(), probe_b.result()
        tap, found = detector_sign.tap_and_codes(e_a, e_b, t_a, t_b, skew_b, RATIO)
        trim, skew = found["trim"], found["skew"]
        full = detector_sign.TRIM_FULL
        out |= {"tap_r16": tap, "trim_r16": trim, "skew_r16": skew, "trim_wanted_r16": found["trim_wanted"],
                "trim_residual_r16_ps": found["residual_r_ps"], "skew_residual_r16_ps": found["residual_f_ps"],
                "trim_step_ps": found["trim_step_ps"], "skew_step_ps": found["skew_step_ps"]}
        out |= {f"trim_wanted_r16_tap{k}": found[f"trim_wanted_tap{k}"] for k in detector_sign.TAPS}
        in_range = [0 <= found["trim_wanted"] <= full]
        # the whole deck's own injection curve at the codes and trim in use, with the blocks bench's divider
        # stage, gap and lead (the loop deck's charge tolerance kept): the settling run's fit at ratio 16 and
        # the model's block data
        curve = pool.submit(injection_curve.measure, session.worker("injection_curve"), (RATIO,), width,
                            codes={RATIO: exact}, trim=trim, skew=skew, near_span=NEAR_SPAN, workers=1,
                            divider_input=True, gap=injection_curve.BLOCKS_GAP, lead=injection_curve.BLOCKS_LEAD)
        freqs = free.result()
        whole = whole_deck_codes([fast[1], slow[1]], freqs, targets)
        (fine_fast, off_fast), (fine_exact, off_exact), (fine_slow, off_slow) = whole
        out |= {"whole_fine_fast": fine_fast, "whole_fine_exact": fine_exact, "whole_fine_slow": fine_slow,
                "whole_free_fast_pct": 100 * off_fast, "whole_free_exact_pct": 100 * off_exact,
                "whole_free_slow_pct": 100 * off_slow}
        sign = pool.submit(whole_deck_cycles, session.worker("cycles"), "cycles", search16["bank"], fine_fast,
                           fine_slow, trim, skew, width, tap=tap)
        curve16 = curve.result()[RATIO]
        entry16 = loop_settling.injection_entry(curve16["theta"], curve16["beta"], RATIO)
        fit = {"corner": session.corner.name, "width_code": width, "pulse": pulse_fit,
               "ring": {RATIO: ring_entry(search16, RATIO)},
               "injection": {RATIO: null_shifted(entry16, found["residual_r_ps"], RATIO)},
               "detector": {RATIO: {"tap": tap, "trim": trim}}, "trim_step_ps": found["trim_step_ps"]}
        signs = ERROR_SIGNS if session.corner.name in SPUR_CORNERS else {}
        errors = {sign_: pool.submit(loop_settling.run_settling, session.worker(f"settling_{name}"),
                                     error_fit(fit, sign_ * TIMING_ERROR_PS), cycles=ERROR_RUN_CYCLES)
                  for sign_, name in signs.items()}
        if hop:
            # the ratio-8 probe at the middle trim, moved by the ratio-16 probes' step to each tap's code
            e8 = probe8.result()
            tap8, trim8, wanted8, residual8 = probe_tap_trim(e8, found["trim_step_ps"], HOP_RATIO)
            in_range.append(0 <= wanted8[tap8] <= full)
            fit["ring"][HOP_RATIO] = ring_entry(search8, HOP_RATIO)
            fit["injection"][HOP_RATIO] = null_shifted(inj8.result(), residual8, HOP_RATIO)
            fit["detector"][HOP_RATIO] = {"tap": tap8, "trim": trim8}
            out |= {"tap_r8": tap8, "trim_r8": trim8, "trim_wanted_r8": wanted8[tap8], "null_error_r8_ps": residual8,
                    f"null_error_r8_t{R8_PROBE_TRIM}_ps": e8[tap8][0], f"null_error_f_r8_t{R8_PROBE_TRIM}_ps": e8[tap8][1]}
            out |= {f"trim_wanted_r8_tap{k}": v for k, v in wanted8.items()}
        out["trim_in_range"] = int(all(in_range))
        (session.folder / "settling_fit.json").write_text(json.dumps(fit, indent=1))
        nominal = pool.submit(loop_settling.run_settling, session.worker("settling"), fit, hop=hop)
        settling = nominal.result()

        # THE OPERATING POINT: the settled codes' free-running offset carried onto the whole deck
        settled = {0: settling} | {k: f.result() for k, f in errors.items()}
        points = {}
        for sign_, res in settled.items():
            offset = settled_offset(fit, res)
            (fine_op, off_op), = whole_deck_codes([fast[1], slow[1]], freqs, [f16 * (1 + offset)])
            skew_op = int(round(res["skew_mean_r16"]))
            points[sign_] = {"offset": offset, "fine": fine_op, "whole_offset": off_op, "skew": skew_op,
                             "span": res["fine_span_r16"], "settled_fine": res["fine_mean_r16"],
                             "predicted": predicted_offset(error_fit(fit, sign_ * TIMING_ERROR_PS))}
        decks = {sign_: pool.submit(whole_deck_point, session.worker(f"point_{name}"), f"point_{name}",
                                    search16["bank"], points[sign_]["fine"], trim, points[sign_]["skew"], width,
                                    step_s=STEP_PS * 1e-12 if sign_ == 0 else None)
                 for sign_, name in ({0: "nominal"} | signs).items()}
        cycles = sign.result()
        at_point = {k: f.result() for k, f in decks.items()}
    out |= {f"settling_{k}" if not k.startswith(("lock_r", "freq_error_r")) else k: v for k, v in settling.items()}

    # SPUR: the worst of k f_ref, k = 1 to 4, over both signs of the inserted error (at the row's corner)
    for sign_, res in at_point.items():
        tag = ({0: "nominal"} | ERROR_SIGNS)[sign_]
        pt = points[sign_]
        out |= {f"point_{tag}_free_offset_pct": 100 * pt["offset"], f"point_{tag}_whole_fine": pt["fine"],
                f"point_{tag}_whole_free_pct": 100 * pt["whole_offset"], f"point_{tag}_skew": pt["skew"],
                f"point_{tag}_settled_fine_span": pt["span"], f"point_{tag}_settled_fine": pt["settled_fine"],
                f"point_{tag}_predicted_offset_pct": 100 * pt["predicted"], f"point_{tag}_freq_error_ppm": res["freq_error_ppm"],
                f"point_{tag}_phase_spread_ps": res["phase_spread_ps"],
                f"point_{tag}_settled_cycles": res["settled_cycles"]}
        out |= {f"point_{tag}_spur_{k}fref_dbc": res[f"spur_{k}_dbc"] for k in HARMONICS}
        out[f"spur_{tag}_dbc"] = max(res[f"spur_{k}_dbc"] for k in HARMONICS)
    if signs:
        worst = max(((res[f"spur_{k}_dbc"], k, sign_) for sign_, res in at_point.items() if sign_ != 0
                     for k in HARMONICS))
        out["spur_dbc"], out["spur_worst_k"] = worst[0], worst[1]
        out["spur_worst_sign"] = "+" if worst[2] > 0 else "-"
        out["spur_inserted_error_ps"] = TIMING_ERROR_PS
    out["point_seconds_per_cycle"] = max(res["seconds_per_cycle"] for res in at_point.values())

    # MODEL MATCH: model/'s phase step on this run's block data against the whole deck's
    measured = at_point[0]["step_response_ps"]
    data = model_block_data(session.corner.name, [fast[1], slow[1]], freqs, search16["bank"], curve16, fit,
                            fit["injection"].get(HOP_RATIO))
    table = model_table(data, search16["bank"], points[0]["fine"], fit, points[0]["skew"])
    step = model_figures.phase_step(data, table, ratio=RATIO, step_ps=STEP_PS, cycles=len(measured),
                                    duty_pct=REFERENCE_DUTY_PCT)
    model = step["phase_step_error_ps"]
    out["phase_step_error_pct"] = model_figures.phase_step_agreement(model, measured, STEP_PS)
    out |= {f"step_measured_c{k}_ps": x for k, x in enumerate(measured)}
    out |= {f"step_model_c{k}_ps": m for k, m in enumerate(model)}
    out["step_before_spread_ps"] = at_point[0]["step_before_spread_ps"]
    out |= {f"curve_{k}": curve16[k] for k in ("neutral_theta", "slope_at_neutral", "slope_neutral_se",
                                                "neutral_points", "beta_max", "beta_min", "width_ps",
                                                "delay_rising_ps", "delay_falling_ps", "aim_miss_rad", "seconds",
                                                "ms_per_point")}
    (session.folder / "model_step.json").write_text(json.dumps(
        {"model_ps": model, "measured_ps": measured, "table": table, "curve": curve16}, indent=1, default=float))

    # THE SIGN TEST: the ring 0.3 % fast, then slow, on the sign deck's reference
    out |= {f"cycles_{k}": v for k, v in cycles.items()}
    fast_res = {k[5:]: v for k, v in cycles.items() if k.startswith("fast_")}
    slow_res = {k[5:]: v for k, v in cycles.items() if k.startswith("slow_")}
    out["p1_sign_ok"] = detector_sign.sign_ok(fast_res, slow_res, True)
    out["cycles_count_ok"] = cycles["count_ok"]
    out["power_mw"] = 0.5 * (fast_res["power_mw"] + slow_res["power_mw"])
    for s in SUPPLIES:
        out[f"power_{s}_mw"] = 0.5 * (fast_res[f"power_{s}_mw"] + slow_res[f"power_{s}_mw"])
    for k in HARMONICS:
        label = "fref" if k == 1 else f"{k}fref"
        out[f"sign_test_spur_{label}_dbc"] = max(fast_res[f"spur_{k}_dbc"], slow_res[f"spur_{k}_dbc"])
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="kokinj's loop bench at one corner: the settling run and ten "
                                                 "transistor reference cycles started in lock")
    parser.add_argument("--corner", help="run from the command line at this corner (not under signoff)")
    parser.add_argument("--folder", type=Path, help="with --corner: the work folder")
    parser.add_argument("--no-hop", dest="hop", action="store_false", help="ratio 16 only (while designing)")
    add_run_arguments(parser)
    args = parser.parse_args(argv)
    apply_run_arguments(args)
    if args.corner:
        corner = Corner.from_limits(args.corner)
        session = Session(args.folder or ROOT / "build" / "dev" / f"bench-loop2-{corner.name}", corner)
    elif "SIGNOFF_HEADER" in os.environ:
        session = Session()
    else:
        print("Error: no $SIGNOFF_HEADER: run under signoff, or give --corner", file=sys.stderr)
        return 2
    note(f"loop bench at corner {session.corner.name}, work folder {session.folder}")
    started = time.time()
    try:
        figures = run_bench(session, hop=args.hop)
    except (SimulationFailed, FileNotFoundError, ValueError, KeyError) as error:
        print(f"Error: loop bench stopped: {error}", file=sys.stderr)
        return 1
    bad = [k for k, v in figures.items() if isinstance(v, float) and not math.isfinite(v)]
    if bad:
        print(f"Error: loop bench: figures not finite: {', '.join(bad)}", file=sys.stderr)
        return 1
    note("freq_error_r16_ppm, lock_r16, freq_error_r8_ppm, lock_r8: the settling run (folder settling)")
    note("power, sign_test_spur_*, p1_sign_ok, cycles_count_ok: the sign test's transistor cycles, five with the "
         "ring 0.3 % fast and five slow (folder cycles)")
    if session.corner.name in SPUR_CORNERS:
        note(f"spur_dbc: the worst of k f_ref, k = 1 to 4, over the whole deck at the operating points that the "
             f"settling runs reach with {TIMING_ERROR_PS} ps added to the detector's null and taken from it "
             f"(folders settling_plus, settling_minus, point_plus, point_minus); spur_nominal_dbc with no error "
             f"(folders settling, point_nominal); each over the judged cycles whose phase has settled")
    else:
        note(f"spur_nominal_dbc: the worst of k f_ref, k = 1 to 4, over the whole deck at the nominal operating "
             f"point (folders settling, point_nominal), over the judged cycles whose phase has settled. The error "
             f"points ({TIMING_ERROR_PS} ps added to the detector's null and taken from it) and spur_dbc are run at "
             f"{', '.join(SPUR_CORNERS)} only, the spur row's corner: not at {session.corner.name}")
    note("phase_step_error_pct: the whole deck's reference step at the nominal operating point (folder "
         "point_nominal) against model/'s phase_step on this run's block data (the whole deck's ring line and "
         "injection curve, folder injection_curve; model_step.json)")
    for key, value in figures.items():
        say(key, value)
    say("bench_minutes", (time.time() - started) / 60)
    return 0


if __name__ == "__main__":
    sys.exit(main())
