#!/usr/bin/env python3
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

import detector_sign  # noqa: E402
import loop_run  # noqa: E402
import loop_settling  # noqa: E402
import ring_tuning  # noqa: E402
from detector_timing import bbpd_nulls  # noqa: E402
from simulate import ROOT, Corner, Session, SimulationFailed, add_run_arguments, apply_run_arguments  # noqa: E402

DECK = ROOT / "benches" / "lockrange.sp"
F_REF = 250e6
T_REF = 1 / F_REF
RATIO = 16
TSTEP = 3e-12             # the whole deck's step, as the loop bench's transistor cycles
REF_EDGE0 = 1e-9 + 50e-12  # the source's first rising 50 % point (tref0, 100 ps edge)
LIMIT_PCT = 0.8           # the specification's locking range, each side
LIMIT_AIM_PCT = 0.02      # the limit's test aimed past it (the table's interpolation missed by 0.015 % at ss)
RESOLUTION_PCT = 0.1      # widest bracket a figure may stand on
PER_ROUND = 3             # tests a side in each round
ROUNDS = 2
SPREAD = 0.06             # the first round's bracket about the predicted edge, a fraction of it
PULL_IN_CYCLES = 2        # injection on at the neutral codes, from a cold start
SETTLE_CYCLES = 3         # after the step to the test's codes, before lock is judged
PHASE_BOUND = math.pi / 4  # largest phase span over the judged cycles of a locked test, rad of the output
PAST_EDGE_PCT = 0.1       # an offset this far past the edge must walk past PHASE_BOUND within the judged cycles
TAIL_NS = (1.0, 3.2)      # injection off after the judged cycles: free run settled, then measured to the end
FREE_CYCLES = (2, 8)      # code table's free runs: ring cycles settled, then counted, per code
WORKERS = 6               # ngspice runs side by side


def say(name, value):
    print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def note(text):
    print(f"# {text}", flush=True)


# ---- EDGE SEARCH ------------------------------------------------------------------------------

def first_round(limit, predicted, count, spread=SPREAD):
    """The first round's offsets (%): the row's limit and count - 1 points spread about the predicted
    edge, within spread of it."""
    if not (limit > 0 and predicted > 0 and count >= 2 and math.isfinite(predicted)):
        raise ValueError(f"a first round needs a limit, a predicted edge and two tests: {limit}, {predicted}, {count}")
    around = np.linspace(predicted * (1 - spread), predicted * (1 + spread), count - 1) if count > 2 else [predicted]
    return distinct([limit] + list(around))


def distinct(offsets, apart=0.005):
    kept = []
    for x in sorted(float(o) for o in offsets):
        if x > 0 and (not kept or x - kept[-1] > apart):
            kept.append(x)
    return kept


def bracket(results):
    """(largest locked offset below the smallest unlocked one, smallest unlocked offset) from
    [(offset, locked)]; 0 when nothing below the first slip locked, inf when nothing slipped. A lock
    past a slip is not counted: the range is the locked span from zero out."""
    results = [(float(x), bool(ok)) for x, ok in results]
    if not all(math.isfinite(x) for x, _ in results):
        raise SimulationFailed(f"lock test offsets not finite: {results}")
    unlocked = min((x for x, ok in results if not ok), default=math.inf)
    locked = max((x for x, ok in results if ok and x < unlocked), default=0.0)
    return locked, unlocked


def slip_estimate(offset, walk, ratio=RATIO):
    """The edge (%) that an unlocked test's mean phase walk (rad a reference cycle) implies, as for a
    sinusoidal injection (Adler): the walk is the root of the difference of the squares of the offset's
    and the edge's phase rates. nan where the walk is not below the offset's own rate."""
    rate = 2 * math.pi * ratio * offset / 100
    if not (math.isfinite(walk) and math.isfinite(rate) and 0 <= walk < rate):
        return math.nan
    return 100 * math.sqrt(rate ** 2 - walk ** 2) / (2 * math.pi * ratio)


def next_round(locked, unlocked, count, resolution=RESOLUTION_PCT, estimate=math.nan):
    """Offsets (%) that narrow a bracket to the resolution: evenly inside it where count tests do it,
    else count tests 0.9 resolution apart about the estimate (the middle without one), inside the
    bracket; past the largest lock a test a step when nothing slipped; below the first slip when
    nothing locked."""
    step = 0.9 * resolution
    if math.isinf(unlocked):
        return [locked + step * k for k in range(1, count + 1)]
    if locked <= 0:
        return distinct(unlocked - step * k for k in range(1, count + 1))
    if unlocked - locked <= (count + 1) * step:
        return distinct(np.linspace(locked, unlocked, count + 2)[1:-1])
    centre = estimate if locked < estimate < unlocked else 0.5 * (locked + unlocked)
    low = min(max(centre - step * (count - 1) / 2, locked + step), unlocked - step * count)
    return distinct(low + step * k for k in range(count))


def search(run_round, sides, count=PER_ROUND, rounds=ROUNDS, resolution=RESOLUTION_PCT):
    """Both edges, side by side, in at most `rounds` rounds. sides: {side: (limit, predicted)};
    run_round({side: [offsets]}) -> {side: [(measured offset, locked, walk)]}, every test of a round at
    once, walk the mean phase walk over the judged cycles (rad a cycle, nan if not known). A later round
    runs only for a side whose bracket is still wider than resolution, with the round's tests shared
    among those sides, aimed at the edge that the nearest slip's walk implies.
    Returns {side: {"locked", "unlocked", "width", "ok", "estimate", "tests": [(offset, locked, round)]}}."""
    found = {side: [] for side in sides}
    estimates = {side: math.nan for side in sides}
    plan = {side: first_round(limit, predicted, count) for side, (limit, predicted) in sides.items()}
    for k in range(rounds):
        plan = {side: offsets for side, offsets in plan.items() if offsets}
        if not plan:
            break
        got = run_round(plan)
        for side, offsets in plan.items():
            results = got.get(side, [])
            if len(results) != len(offsets):
                raise SimulationFailed(f"{side}: {len(results)} lock tests came back of {len(offsets)}")
            found[side] += [(float(r[0]), bool(r[1]), k + 1, float(r[2]) if len(r) > 2 else math.nan)
                            for r in results]
        wide = {}
        for side in sides:
            locked, unlocked = bracket([(x, ok) for x, ok, _, _ in found[side]])
            slips = [(x, walk) for x, ok, _, walk in found[side] if not ok and x == unlocked]
            estimates[side] = slip_estimate(*slips[0]) if slips else math.nan
            if unlocked - locked > resolution + 1e-9:
                wide[side] = (locked, unlocked)
        plan = {}
        for n, (side, (locked, unlocked)) in enumerate(sorted(wide.items(), key=lambda item: item[1][0] - item[1][1])):
            share = count * len(sides) // len(wide) + (1 if n < count * len(sides) % len(wide) else 0)
            tried = [x for x, _, _, _ in found[side]]
            plan[side] = [x for x in next_round(locked, unlocked, share, resolution, estimates[side])
                          if min(abs(x - t) for t in tried) > 0.005]
    out = {}
    for side in sides:
        locked, unlocked = bracket([(x, ok) for x, ok, _, _ in found[side]])
        out[side] = {"locked": locked, "unlocked": unlocked, "width": unlocked - locked,
                     "ok": unlocked - locked <= resolution + 1e-9, "estimate": estimates[side],
                     "tests": [(x, ok, r) for x, ok, r, _ in found[side]]}
    return out


# ---- PREDICTION AND THE JUDGED CYCLES FROM THE INJECTION CURVE -------------------------------

def fold_half_turn(beta):
    """beta into (-pi/2, pi/2]. A shorting injector acts alike on the rising and the falling crossing,
    so a ring shifted by pi is the same lock state: beta counts modulo pi. Read modulo 2 pi, a wide
    pulse's near reset (beta = theta + constant over most of the cycle) shows every point as a retard."""
    beta = np.asarray(beta, dtype=float)
    if beta.ndim != 1 or len(beta) < 5 or not np.all(np.isfinite(beta)):
        raise SimulationFailed(f"injection curve missing or garbled: {beta}")
    return np.pi / 2 - np.mod(np.pi / 2 - beta, np.pi)


def predicted_range(theta, beta, pulses):
    """Locking range from the injection curve's extremes (beta folded modulo pi), % of output, with
    `pulses` corrections a reference cycle: (below, above)."""
    figures = ring_tuning.injection_figures(theta, fold_half_turn(beta), RATIO)
    below, above = pulses * figures["reference_below_pct"], pulses * figures["reference_above_pct"]
    if not (below > 0 and above > 0):
        raise SimulationFailed(f"injection curve has no rising branch through zero: below {below}, above {above}")
    return below, above


def phase_walk(theta, beta, offset_pct, ratio=RATIO, points=1440):
    """The ring's phase change over one reference cycle (two pulses) at each phase of a half turn, on the
    folded curve, with the reference offset_pct above the free-running frequency (negative: below):
    between pulses the ring gains pi N eps, eps its free-running frequency over N f_ref less 1."""
    th, be = loop_settling.periodic_curve(theta, beta)
    eps = 1 / (1 + offset_pct / 100) - 1
    drift = np.pi * ratio * eps

    def pulse(x):
        return x + drift - np.interp(np.mod(x + drift, np.pi), th, be)

    grid = np.linspace(0.0, np.pi, points, endpoint=False)
    return pulse(pulse(grid)) - grid


def judged_cycles(theta, beta, edges, past=PAST_EDGE_PCT, bound=PHASE_BOUND, ratio=RATIO):
    """Reference cycles to judge so that an offset `past` % beyond each predicted edge walks further than
    `bound` within them from any phase. edges: (below, above) in %. Returns (cycles, the slowest walk, rad
    a cycle)."""
    slowest = math.inf
    for sign, edge in ((-1, edges[0]), (1, edges[1])):
        walk = phase_walk(theta, beta, sign * (edge + past), ratio)
        if not (np.all(walk > 0) or np.all(walk < 0)):
            raise SimulationFailed(f"the injection curve holds lock {past} % past its own edge at {sign * edge:.3f} %")
        slowest = min(slowest, float(np.min(np.abs(walk))))
    return int(math.floor(bound / slowest)) + 1, slowest


# ---- CODES, TRIM, TAP AND SKEW AS THE LOOP BENCH PLACES THEM ---------------------------------

def pulse_width_code(session):
    """The width code that the logic gives ratio 16 at this corner (its rule on the ring's speed at the
    fixed code). Returns (code, figures: the code's pulse and the count that chose it)."""
    return loop_run.corner_width(session, RATIO)


def code_table(session, bank, pool, width):
    """The whole deck's free-running frequency at fine 0 and 1023 of the bank that holds N f_ref and of
    its two neighbours (injection off), two runs side by side. Returns {bank: (f at 0, f at 1023)}."""
    banks = [b for b in (bank - 1, bank, bank + 1) if 0 <= b < ring_tuning.BANK_CODES]
    codes = [(b, f) for b in banks for f in (0, ring_tuning.FINE_FULL)]
    half = (len(codes) + 1) // 2
    runs = [pool.submit(free_runs, session.worker(f"table{k}"), part, f"table{k}", width)
            for k, part in enumerate((codes[:half], codes[half:]))]
    freqs = [f for run in runs for f in run.result()]
    table = {}
    for b in banks:
        f0, f1 = freqs[codes.index((b, 0))], freqs[codes.index((b, ring_tuning.FINE_FULL))]
        if not f0 > f1 > 0:
            raise SimulationFailed(f"bank {b}: fine 1023 does not slow the ring ({f0:.5g} against {f1:.5g} Hz)")
        table[b] = (f0, f1)
    return table


def codes_for(table, f_hz, prefer):
    """(bank, fine) whose free run comes nearest f_hz, the period linear in the fine code between a bank's
    ends: the preferred bank where its fine range holds f_hz, else the nearest bank that does."""
    holding = [b for b, (f0, f1) in table.items() if f1 <= f_hz <= f0]
    if not holding:
        raise SimulationFailed(f"{f_hz / 1e9:.5f} GHz lies outside the fine ranges of banks {sorted(table)}")
    bank = min(holding, key=lambda b: abs(b - prefer))
    f0, f1 = table[bank]
    fine = (1 / f_hz - 1 / f0) / (1 / f1 - 1 / f0) * ring_tuning.FINE_FULL
    return bank, int(min(max(round(fine), 0), ring_tuning.FINE_FULL))


def free_runs(session, codes, name, width):
    """The whole deck's free-running frequency (injection off) at each code, stepped in one transient."""
    period = 1.05 / (RATIO * F_REF)
    hold = (sum(FREE_CYCLES) + 2) * period
    lead = 3e-9
    starts = [lead + k * hold for k in range(len(codes))]
    tstop = lead + len(codes) * hold
    text = DECK.read_text() + ring_tuning._code_sources(starts, codes)
    text += loop_run.level_sources(loop_run.control_levels(RATIO, width, loop_run.TRIM_MID, inj_en=0, dual=1))
    text += (".control\n"
             f"tran {TSTEP:.1e} {tstop:.6e} 0 {TSTEP:.1e} uic\n"
             "let vd = v(xtop.p0)-v(xtop.n0)\n"
             f"wrdata {name}_wave.txt vd\n"
             ".endc\n")
    session.run(text, name=name)
    t, (vd,) = ring_tuning._read_wave(session.folder / f"{name}_wave.txt", 1)
    xs = ring_tuning.crossings(t, vd)
    windows = ring_tuning.code_windows(xs, starts, codes, [period] * len(codes), [s + hold for s in starts],
                                       FREE_CYCLES[0], FREE_CYCLES[1], name)
    return [FREE_CYCLES[1] / (b - a) for a, b in windows]


def placement(session, pool, width):
    """Trim, tap and skew where the logic's searches put them, from the loop bench's two neutral probes and
    the logic's tap rule; the sign deck's codes for N f_ref; the whole deck's code table; the injection curve
    at those codes and the pulse width. Returns a dict."""
    netlist = Path(session.netlist).read_text()
    instance, both = detector_sign.pulsegen_lines(detector_sign.subckt_ports(netlist, "pulsegen"))
    if not both:
        raise SimulationFailed("the lockrange bench needs the dual-edge pulse generator")
    f16 = RATIO * F_REF
    detector_sign.WORKERS = 1
    codes = pool.submit(detector_sign.find_codes, session.worker("codes_r16"), instance, [f16])
    nulls = pool.submit(bbpd_nulls, session.worker("nulls"))
    pulse = pool.submit(loop_settling.fit_pulse, session.worker("pulse"), width)
    found, search16 = codes.result()
    exact = found[f16]

    def probe(name, trim, skew):
        rise, fall = nulls.result()
        res = detector_sign.injected_run(session.worker(name), instance, name, *exact, trim, skew, 0, True,
                                         ratio=RATIO, width=width, other_taps=detector_sign.TAPS)
        return detector_sign.tap_errors_ps(res, {1: rise, -1: fall})

    t_a, t_b = detector_sign.TRIM_PROBE[8]
    skew_b = detector_sign.SKEW_MID + detector_sign.SKEW_PROBE
    probe_a = pool.submit(probe, f"neutral_t{t_a}", t_a, detector_sign.SKEW_MID)
    probe_b = pool.submit(probe, f"neutral_t{t_b}_s{skew_b}", t_b, skew_b)
    table = code_table(session, search16["bank"], pool, width)
    width_s = pulse.result()["width_s"]
    curve = pool.submit(injection_curve, session.worker("curve"), exact, width_s)
    tap, codes_found = detector_sign.tap_and_codes(probe_a.result(), probe_b.result(), t_a, t_b, skew_b, RATIO)
    theta, beta = curve.result()
    entry = loop_settling.injection_entry(theta, beta, RATIO)
    return {"bank": search16["bank"], "table": table, "tap": tap, "trim": codes_found["trim"],
            "skew": codes_found["skew"], "trim_wanted": codes_found["trim_wanted"], "width_s": width_s,
            "theta": entry["theta"], "beta": entry["beta"], "slope": entry["slope"]}


def injection_curve(session, codes, width_s):
    """beta(theta) at these codes and pulse width, both crossings, every pass kept, as the loop bench fits
    it but with one reference cycle between pulses: at ss, ten output cycles apart, its first pass
    stopped at 36 ns (time step too small; notes/failures/lockrange-curve-spacing-ss.md)."""
    return ring_tuning.measure_injection_curve(session, RATIO, width_s * 1e12,
                                               ring_tuning.dual_edge_phases(loop_settling.INJ_PHASES), codes=codes,
                                               name="curve", spacing=RATIO, passes=2, tol=0.2, every_pass=True)


# ---- ONE LOCK TEST ----------------------------------------------------------------------------

def schedule_sources(levels, changes):
    """Held levels, some stepped: levels {node: bit} from time 0, changes [(time, {node: bit})] in time
    order, 20 ps edges."""
    lines = []
    for node, bit in levels.items():
        points, now = [f"0 {{{int(bit)}*vdd}}"], int(bit)
        for t, after in changes:
            new = int(after.get(node, now))
            if new != now:
                points.append(f"{t:.6e} {{{now}*vdd}} {t + 20e-12:.6e} {{{new}*vdd}}")
                now = new
        lines.append(f"vc_{node} {node} 0 " + (f"pwl({' '.join(points)})" if len(points) > 1 else f"{{{now}*vdd}}"))
    return "\n".join(lines) + "\n"


def ring_phase(crossings, edges, ratio=RATIO):
    """The ring's phase at each reference edge, radians of the output, from the first: its cycles counted
    up to the edge (with the fraction in progress) less `ratio` a reference cycle, so a slip shows whole."""
    xs = np.asarray(crossings, dtype=float)
    out = []
    for edge in edges:
        i = int(np.searchsorted(xs, edge))
        if i < 1 or i >= len(xs):
            raise SimulationFailed(f"no ring crossing on both sides of the reference edge at {edge:.6g} s")
        out.append(i - (xs[i] - edge) / (xs[i] - xs[i - 1]))
    out = np.array(out)
    return 2 * math.pi * (out - out[0] - ratio * np.arange(len(out)))


def free_frequency(crossings, t_from, t_to):
    xs = np.asarray(crossings, dtype=float)
    xs = xs[(xs >= t_from) & (xs <= t_to)]
    if len(xs) < 5:
        raise SimulationFailed(f"{len(xs)} ring cycles in the free run after the judged cycles (ring stopped?)")
    return (len(xs) - 1) / (xs[-1] - xs[0])


def lock_test(session, name, place, neutral, codes, width, judged):
    """The whole deck injection-locked at the neutral codes from a cold start, the codes stepped to `codes`
    a quarter cycle after a rising edge, SETTLE_CYCLES, `judged` cycles judged, then injection off and the
    ring's free run at `codes` measured. Returns the offset (%: the reference above the free-running
    frequency, negative below), the phase at each judged edge, its span and lock."""
    t_step = REF_EDGE0 + PULL_IN_CYCLES * T_REF + T_REF / 4
    first = PULL_IN_CYCLES + SETTLE_CYCLES
    edges = REF_EDGE0 + np.arange(first, first + judged + 1) * T_REF
    t_off = edges[-1] + T_REF / 4
    tstop = t_off + TAIL_NS[1] * 1e-9
    levels = loop_run.control_levels(RATIO, width, place["trim"], inj_en=1, dual=1, skew=place["skew"])
    levels |= loop_run.code_levels(*neutral)
    text = DECK.read_text() + schedule_sources(levels, [(t_step, loop_run.code_levels(*codes)),
                                                        (t_off, {"inj_en": 0})])
    text += (".control\n"
             f"tran {TSTEP:.1e} {tstop:.6e} {t_step - T_REF / 4:.6e} {TSTEP:.1e} uic\n"
             "rusage tranpoints\n"
             "let vd = v(xtop.p0)-v(xtop.n0)\n"
             f"wrdata {name}_wave.txt vd\n"
             ".endc\n")
    session.run(text, name=name)
    t, (vd,) = ring_tuning._read_wave(session.folder / f"{name}_wave.txt", 1)
    xs = ring_tuning.crossings(t, vd)
    if len(xs) < 10:
        raise SimulationFailed(f"{name}: {len(xs)} ring edges (ring stopped?)")
    phases = ring_phase(xs, edges)
    f_free = free_frequency(xs, t_off + TAIL_NS[0] * 1e-9, tstop)
    offset = 100 * (RATIO * F_REF / f_free - 1)
    span = float(np.ptp(phases))
    return {"offset_pct": offset, "phases": phases, "span": span, "locked": span < PHASE_BOUND,
            "free_hz": f_free, "points": loop_run.time_points(session, name)}


# ---- THE BENCH --------------------------------------------------------------------------------

def lockrange_bench(session, workers=WORKERS, per_round=PER_ROUND):
    started = time.time()
    f16 = RATIO * F_REF
    with ThreadPoolExecutor(max_workers=workers) as pool:
        width, width_figures = pulse_width_code(session)
        for key, value in width_figures.items():
            say(key, value)
        place = placement(session, pool, width)
    for key in ("bank", "tap", "trim", "skew", "trim_wanted"):
        say(key, place[key])
    say("pulse_width_ps", place["width_s"] * 1e12)
    say("inj_slope_neutral", place["slope"])
    table = place["table"]
    for b, (f0, f1) in sorted(table.items()):
        note(f"bank {b}: {f0 / 1e9:.5f} GHz at fine 0, {f1 / 1e9:.5f} GHz at fine 1023 (whole deck, injection off)")
    neutral = codes_for(table, f16, place["bank"])
    say("neutral_bank", neutral[0])
    say("neutral_fine", neutral[1])
    say("placement_minutes", (time.time() - started) / 60)

    pred_below, pred_above = predicted_range(place["theta"], place["beta"], 2)
    say("predicted_below_pct", pred_below)
    say("predicted_above_pct", pred_above)
    say("predicted_pct", min(pred_below, pred_above))
    judged, slowest = judged_cycles(place["theta"], place["beta"], (pred_below, pred_above))
    say("judged_cycles", judged)
    say("slowest_walk_past_edge_rad", slowest)
    say("phase_bound_rad", PHASE_BOUND)
    note(f"each test: {PULL_IN_CYCLES} cycles of pull-in at the neutral codes, {SETTLE_CYCLES} after the step, "
         f"{judged} judged; an offset {PAST_EDGE_PCT} % past the predicted edge walks at least {slowest:.3f} rad "
         f"a cycle, {judged * slowest:.3f} rad over the judged cycles, against a bound of {PHASE_BOUND:.3f}")

    runs = []

    def run_round(plan):
        jobs = []
        for side, offsets in plan.items():
            sign = 1 if side == "above" else -1
            for x in offsets:
                codes = codes_for(table, f16 / (1 + sign * x / 100), neutral[0])
                jobs.append((side, x, codes, f"{side}_{len(runs) + len(jobs)}"))

        def one(job):
            side, x, codes, name = job
            begun = time.time()
            res = lock_test(session.worker(name), name, place, neutral, codes, width, judged)
            sign = 1 if side == "above" else -1
            res |= {"side": side, "planned": x, "codes": codes, "minutes": (time.time() - begun) / 60,
                    "measured": sign * res["offset_pct"]}
            note(f"{name}: planned {x:.3f} %, codes {codes}, measured {res['measured']:.4f} %, "
                 f"{'locked' if res['locked'] else 'not locked'}, phase span {res['span']:.3f} rad, "
                 f"{res['points']} time points, {res['minutes']:.1f} minutes")
            return res
        done = list(pool.map(one, jobs))
        runs.extend(done)
        return {side: [(r["measured"], r["locked"], r["span"] / judged) for r in done if r["side"] == side]
                for side in plan}

    with ThreadPoolExecutor(max_workers=workers) as pool:
        found = search(run_round, {"below": (LIMIT_PCT + LIMIT_AIM_PCT, pred_below),
                               "above": (LIMIT_PCT + LIMIT_AIM_PCT, pred_above)}, per_round)

    failed = []
    for side in ("below", "above"):
        res = found[side]
        if math.isfinite(res["unlocked"]):
            say(f"{side}_unlocked_pct", res["unlocked"])
            say(f"{side}_bracket_pct", res["width"])
        else:
            note(f"{side}: every test locked, up to {res['locked']:.4f} %")
        say(f"{side}_bracket_ok", int(res["ok"]))
        if res["ok"]:
            say(f"{side}_pct", res["locked"])
        else:
            say(f"{side}_pct_unbracketed", res["locked"])
            failed.append(f"{side}: locked at {res['locked']:.4f} %, slipped at {res['unlocked']:.4f} %, a bracket "
                          f"wider than {RESOLUTION_PCT} %: no figure")
    cycles = PULL_IN_CYCLES + SETTLE_CYCLES + judged
    say("tests", len(runs))
    say("rounds", max(r for side in found.values() for _, _, r in side["tests"]))
    say("sim_cycles_per_test", cycles)
    say("sim_cycles", len(runs) * cycles)
    say("test_minutes_mean", float(np.mean([r["minutes"] for r in runs])))
    say("seconds_per_cycle", 60 * float(np.mean([r["minutes"] for r in runs])) / (cycles + TAIL_NS[1] / 4))
    say("workers", workers)
    say("bench_minutes", (time.time() - started) / 60)
    for text in failed:
        note(text)
    return 0


def open_session(corner_name, folder=None):
    """Under signoff its work folder and corner; from the command line the corner given and `folder`."""
    if corner_name:
        corner = Corner.from_limits(corner_name)
        return Session(folder or ROOT / "build" / "dev" / "benches" / f"lockrange-{corner.name}", corner)
    if "SIGNOFF_HEADER" in os.environ:
        return Session()
    raise SystemExit("no $SIGNOFF_HEADER: run under signoff, or give --corner")


def main(argv=None):
    parser = argparse.ArgumentParser(description="locking range at ratio 16 on the whole deck, codes held, both "
                                                 "edges bracketed")
    parser.add_argument("--corner", help="run from the command line at this corner (not under signoff)")
    parser.add_argument("--folder", type=Path, help="work folder with --corner")
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice runs side by side")
    parser.add_argument("--per-round", type=int, default=PER_ROUND, help="lock tests a side in each round")
    add_run_arguments(parser)
    args = parser.parse_args(argv)
    apply_run_arguments(args)
    session = open_session(args.corner, args.folder)
    note(f"lockrange bench at corner {session.corner.name}, work folder {session.folder}")
    try:
        return lockrange_bench(session, args.workers, args.per_round)
    except (SimulationFailed, FileNotFoundError, ValueError, KeyError) as error:
        print(f"Error: lockrange bench stopped: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
