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
from simulate import (CPU_LOG, ROOT, Corner, Session, SimulationFailed, add_run_arguments,  # noqa: E402
                      apply_run_arguments)

DECK = ROOT / "benches" / "lockrange.sp"
KOKINJ = ROOT / "blocks" / "kokinj.spice"
F_REF = 250e6
T_REF = 1 / F_REF
RATIO = 16
# Held by the deck's default charge tolerance: 50 steps an output cycle, the least a frequency takes. At
# 3 and 4 ps every planned test came out the same, locked or not, the brackets' ends within 0.005 % (ss)
TSTEP = 5e-12
REF_EDGE0 = 1e-9 + 50e-12  # the source's first rising 50 % point (tref0, 100 ps edge)
RESOLUTION_PCT = 0.1      # widest bracket a figure may stand on
# A test lands within about 0.01 % of its planned offset (the code table's interpolation), so tests
# planned this share of the resolution apart bracket within it
GRID = 0.8
PER_ROUND = 3             # tests a side in the first round, and in a later one where nothing bounds the edge
ROUNDS = 2
PULL_IN_CYCLES = 1        # injection on at the neutral codes, from a cold start
SETTLE_CYCLES = 1         # the first judged edge is the first after the step to the test's codes
PHASE_BOUND = math.pi / 4  # largest phase span over the judged cycles of a locked test, rad of the output
PAST_EDGE_PCT = 0.1       # an offset this far past the edge must walk past PHASE_BOUND within the judged cycles
# Free run after the judged cycles: injection off a quarter cycle after the last judged edge, the ring
# counted over one reference cycle from this long after that edge. Each reference edge still kicks the
# ring by about 3.5 ps (ss): a whole cycle holds both kicks once, and its ends lie clear of them.
FREE_FROM = 1.5e-9
FREE_CYCLES = (2, 8)      # code table's free runs: ring cycles settled, then counted, per code
WORKERS = 6               # ngspice runs side by side
NULL_TMAX = "2p"          # the null decks' largest step, the blocks bench's (notes/failures/bbpd-vernier-step.md)


def say(name, value):
    print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def note(text):
    print(f"# {text}", flush=True)


# ---- EDGE SEARCH ------------------------------------------------------------------------------

def first_round(predicted, count, resolution=RESOLUTION_PCT):
    """The first round's offsets (%): count tests a grid step apart, centred on the predicted edge."""
    if not (predicted > 0 and math.isfinite(predicted) and count >= 1):
        raise ValueError(f"a first round needs a predicted edge and a test: {predicted}, {count}")
    grid = GRID * resolution
    return distinct(predicted + grid * (k - (count - 1) / 2) for k in range(count))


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


def next_round(locked, unlocked, count, resolution=RESOLUTION_PCT, estimate=math.nan, each=PER_ROUND):
    """Offsets (%) that narrow a bracket to the resolution: the fewest, evenly inside it, that leave no gap
    wider than a grid step, where count allows; else count tests a grid step apart about the estimate (the
    middle without one), inside the bracket. Past the largest lock `each` tests a step apart when nothing
    slipped; below the first slip when nothing locked and no estimate lies below it."""
    grid = GRID * resolution
    if math.isinf(unlocked):
        return [locked + grid * k for k in range(1, each + 1)]
    if locked <= 0 and not 0 < estimate < unlocked:
        return distinct(unlocked - grid * k for k in range(1, each + 1))
    if unlocked - locked <= resolution + 1e-9:
        return []
    needed = math.ceil((unlocked - locked) / grid - 1e-9) - 1
    if needed <= count:
        return distinct(np.linspace(locked, unlocked, needed + 2)[1:-1])
    centre = estimate if locked < estimate < unlocked else 0.5 * (locked + unlocked)
    low = min(max(centre - grid * (count - 1) / 2, locked + grid), unlocked - grid * count)
    return distinct(low + grid * k for k in range(count))


def search(run_round, sides, count=PER_ROUND, rounds=ROUNDS, resolution=RESOLUTION_PCT):
    """Both edges, side by side, in at most `rounds` rounds. sides: {side: predicted edge (%)};
    run_round({side: [offsets]}) -> {side: [(measured offset, locked, walk)]}, every test of a round at
    once, walk the mean phase walk over the judged cycles (rad a cycle, nan if not known). A later round
    runs only the tests that a side whose bracket is still wider than resolution needs, at most the
    first round's tests shared among those sides, aimed at the edge that the nearest slip's walk implies.
    Returns {side: {"locked", "unlocked", "width", "ok", "estimate", "tests": [(offset, locked, round)]}}."""
    found = {side: [] for side in sides}
    estimates = {side: math.nan for side in sides}
    plan = {side: first_round(predicted, count, resolution) for side, predicted in sides.items()}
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
            plan[side] = [x for x in next_round(locked, unlocked, share, resolution, estimates[side], each=count)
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


def slip_cycles(edge, past=PAST_EDGE_PCT, bound=PHASE_BOUND, ratio=RATIO, points=2001):
    """Reference cycles that an offset `past` % beyond an edge at `edge` % takes to walk `bound` rad through
    its slowest stretch, for a sinusoidal injection of that strength (Adler): the walk a cycle is
    2 pi N (offset - edge cos 2 phi) / 100, and the slowest stretch is centred on its minimum."""
    if not (edge > 0 and past > 0 and math.isfinite(edge)):
        raise SimulationFailed(f"no slip time for an edge at {edge} % and an offset {past} % past it")
    reach, rate = 2 * math.pi * ratio * edge / 100, 2 * math.pi * ratio * (edge + past) / 100
    phi = np.linspace(-bound / 2, bound / 2, points)
    walk = rate - reach * np.cos(2 * phi)
    return float(np.sum((1 / walk[1:] + 1 / walk[:-1]) / 2 * np.diff(phi)))


def judged_cycles(edges, past=PAST_EDGE_PCT, bound=PHASE_BOUND):
    """Reference cycles to judge so that an offset `past` % beyond either predicted edge walks further than
    `bound` within them, wherever they start. edges: (below, above) in %. Returns (cycles, the longer slip
    time in cycles). The curve's own samples are too sparse at its extremes to give the slowest stretch's
    width: at ss its interpolated map walked an offset 0.1 % past each edge across the bound in 2 and 3
    cycles, the whole deck in 3 and about 4, a sinusoid of the curve's strength in 3.4 and 4.6."""
    longest = max(slip_cycles(edge, past, bound) for edge in edges)
    return math.ceil(longest), longest


# ---- CODES, TRIM, TAP AND SKEW AS THE LOOP BENCH PLACES THEM ---------------------------------

def pulse_width_code(session, pool):
    """The width code that the logic gives ratio 16 at this corner: its rule on the ring's speed at the
    fixed code (bank 0, fine 0, injection off) in this bench's deck, with the pulse chain's widths.
    Returns (code, figures: the code's pulse and the count that chose it)."""
    widths = pool.submit(loop_run.measure_widths, session)
    speed = pool.submit(free_runs, session.worker("width_speed"), [(0, 0)], "width_speed", loop_run.WIDTH_CODE)
    return loop_run.logic_width(speed.result()[0], widths.result(), RATIO)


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


def deck_text(session):
    """lockrange.sp, with the top level it includes written into the run's folder."""
    (session.folder / "kokinj_divider_input.spice").write_text(loop_run.divider_input_only(KOKINJ.read_text()))
    return DECK.read_text()


def free_runs(session, codes, name, width):
    """The whole deck's free-running frequency (injection off) at each code, stepped in one transient."""
    period = 1.05 / (RATIO * F_REF)
    hold = (sum(FREE_CYCLES) + 2) * period
    lead = 3e-9
    starts = [lead + k * hold for k in range(len(codes))]
    tstop = lead + len(codes) * hold
    text = deck_text(session) + ring_tuning._code_sources(starts, codes)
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
    nulls = pool.submit(bbpd_nulls, session.worker("nulls"), tmax=NULL_TMAX)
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
    width_s = pulse.result()["width_s"]
    curve = pool.submit(injection_curve, session.worker("curve"), exact, width_s)
    table = code_table(session, search16["bank"], pool, width)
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


def free_frequency(crossings, t_from, span=T_REF):
    """The ring's mean frequency over `span` (a whole reference cycle): its cycles from the first crossing
    after t_from to the first after t_from + span, so that both ends sit at the same phase of the
    reference and each edge's kick counts once."""
    xs = np.asarray(crossings, dtype=float)
    begin, end = np.searchsorted(xs, t_from), np.searchsorted(xs, t_from + span)
    if end >= len(xs) or end - begin < 5:
        raise SimulationFailed(f"{max(end - begin, 0)} ring cycles in the free run after the judged cycles, "
                               f"or none after it (ring stopped?)")
    return (end - begin) / (xs[end] - xs[begin])


def lock_test(session, name, place, neutral, codes, width, judged):
    """The whole deck injection-locked at the neutral codes from a cold start, the codes stepped to `codes`
    a quarter cycle after a rising edge, SETTLE_CYCLES, `judged` cycles judged, then injection off and the
    ring's free run at `codes` measured. Returns the offset (%: the reference above the free-running
    frequency, negative below), the phase at each judged edge, its span and lock, and the run's CPU."""
    t_step = REF_EDGE0 + PULL_IN_CYCLES * T_REF + T_REF / 4
    first = PULL_IN_CYCLES + SETTLE_CYCLES
    edges = REF_EDGE0 + np.arange(first, first + judged + 1) * T_REF
    t_off = edges[-1] + T_REF / 4
    t_free = edges[-1] + FREE_FROM
    tstop = t_free + T_REF + 0.5e-9
    levels = loop_run.control_levels(RATIO, width, place["trim"], inj_en=1, dual=1, skew=place["skew"])
    levels |= loop_run.code_levels(*neutral)
    text = deck_text(session) + schedule_sources(levels, [(t_step, loop_run.code_levels(*codes)),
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
    f_free = free_frequency(xs, t_free)
    offset = 100 * (RATIO * F_REF / f_free - 1)
    span = float(np.ptp(phases))
    return {"offset_pct": offset, "phases": phases, "span": span, "locked": span < PHASE_BOUND,
            "free_hz": f_free, "points": loop_run.time_points(session, name), "cpu_s": run_cpu(session, name),
            "simulated_s": tstop}


def run_cpu(session, name):
    """The CPU seconds that simulate.py logged for a run in its folder."""
    for line in reversed((session.folder / CPU_LOG).read_text().splitlines()):
        deck, _, seconds = line.partition(",")
        if deck == name:
            return float(seconds)
    raise SimulationFailed(f"{name}: no CPU time in its folder's {CPU_LOG}")


# ---- THE BENCH --------------------------------------------------------------------------------

def lockrange_bench(session, workers=WORKERS, per_round=PER_ROUND):
    started = time.time()
    f16 = RATIO * F_REF
    with ThreadPoolExecutor(max_workers=workers) as pool:
        width, width_figures = pulse_width_code(session, pool)
        for key, value in width_figures.items():
            say(key, value)
        place = placement(session, pool, width)
    for key in ("bank", "tap", "trim", "skew", "trim_wanted"):
        say(key, place[key])
    say("pulse_width_ps", place["width_s"] * 1e12)
    say("inj_slope_neutral", place["slope"])
    table = place["table"]
    for b, (f0, f1) in sorted(table.items()):
        note(f"bank {b}: {f0 / 1e9:.5f} GHz at fine 0, {f1 / 1e9:.5f} GHz at fine 1023 (the divider as its input stage, injection off)")
    neutral = codes_for(table, f16, place["bank"])
    say("neutral_bank", neutral[0])
    say("neutral_fine", neutral[1])
    say("placement_minutes", (time.time() - started) / 60)

    pred_below, pred_above = predicted_range(place["theta"], place["beta"], 2)
    say("predicted_below_pct", pred_below)
    say("predicted_above_pct", pred_above)
    say("predicted_pct", min(pred_below, pred_above))
    judged, slip = judged_cycles((pred_below, pred_above))
    say("judged_cycles", judged)
    say("slip_cycles_past_edge", slip)
    say("phase_bound_rad", PHASE_BOUND)
    note(f"each test: {PULL_IN_CYCLES} cycle of pull-in at the neutral codes, the step, {judged} cycles judged from "
         f"the first edge after it; an offset {PAST_EDGE_PCT} % past the nearer predicted edge walks "
         f"{PHASE_BOUND:.3f} rad in {slip:.2f} cycles at its slowest (a sinusoidal injection of the curve's strength)")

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
                 f"{res['points']} time points, {res['cpu_s']:.0f} CPU seconds, {res['minutes']:.1f} minutes")
            return res
        done = list(pool.map(one, jobs))
        runs.extend(done)
        return {side: [(r["measured"], r["locked"], r["span"] / judged) for r in done if r["side"] == side]
                for side in plan}

    with ThreadPoolExecutor(max_workers=workers) as pool:
        found = search(run_round, {"below": pred_below, "above": pred_above}, per_round)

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
    cycles = float(np.mean([r["simulated_s"] for r in runs])) / T_REF
    cpu = [r["cpu_s"] for r in runs]
    say("tests", len(runs))
    say("rounds", max(r for side in found.values() for _, _, r in side["tests"]))
    say("sim_cycles_per_test", cycles)
    say("sim_cycles", len(runs) * cycles)
    say("test_cpu_minutes", sum(cpu) / 60)
    say("test_minutes_mean", float(np.mean([r["minutes"] for r in runs])))
    say("seconds_per_cycle", float(np.mean(cpu)) / cycles)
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
