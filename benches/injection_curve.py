import json
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import loop_run  # noqa: E402
import ring_tuning  # noqa: E402
from simulate import ROOT, SimulationFailed  # noqa: E402

# The injection curve beta(theta) in the whole deck: the pulse generator drives the injector from the
# reference's edges, both detectors clocked by its smp, the divider and the output buffer running, the
# controls held. Each reference edge, rising or falling, gives one pulse (dual on); the edges are placed
# one at a time so that each pulse lands at a chosen phase of a free-running ring, as
# ring_tuning.measure_injection_curve places its gate pulses. Two transients a ratio: a scatter pass
# (the ring's period and phase, each edge's delay to its pulse, the curve's rough shape), then a pass
# aimed at the neutral point and the stretch a reference phase step crosses; a third, over the widest gap
# between the scatter pass's samples, only where those never rise through zero.

DECK = ROOT / "benches" / "loop_cycles.sp"
KOKINJ = ROOT / "blocks" / "kokinj.spice"
KOKINJ_INCLUDE = ".include $ROOT/blocks/kokinj.spice"
F_REF = 250e6
TSTEP = 3e-12             # largest time step, as the loop bench's transistor cycles
GAP = 9                   # output cycles from one pulse to the next: 4 to settle, 4 to read
LEAD = 4e-9               # the ring's start from its initial condition, injection idle
# The blocks bench's curves: 4 cycles to settle and 4 to read, no spare, and the free count from 2.5 ns,
# where the ring's period has settled to 0.02 % at every corner (notes/failures/blocks-ci-cost.md)
BLOCKS_GAP, BLOCKS_LEAD = 8, 2.5e-9
# and the loop deck's charge tolerance ten times larger: a third fewer steps, the ring's period 0.002 %
# and the samples about the neutral point 1.4 mrad rms off those at 1e-17 C at tt
# (notes/failures/blocks-cost-injection-chgtol.md)
BLOCKS_CHGTOL = 1e-16
DECK_CHGTOL = ".options chgtol=1e-17"
FREE_CYCLES = 12          # then counted free: its period and phase
EDGE = 125e-12            # the reference's edges, as the deck's own source
SCATTER = 10              # pulses of the first pass, spread over the half turn
NEAR = 10                 # pulses of the second pass, about the neutral point
NEAR_SPAN = (-0.4, 0.4)   # rad about the neutral point, the second pass's spread
PROBES = ("xtop.p0", "xtop.n0", "xtop.pulse")


def reference_pwl(edges, vdd_expr="{vdd}"):
    """The reference as a PWL: low, then alternately rising and falling ramps centred on `edges`."""
    points = ["0 0"]
    level = 0
    for t in edges:
        a, b = t - EDGE / 2, t + EDGE / 2
        new = 1 - level
        points.append(f"{a:.6e} {vdd_expr if level else 0} {b:.6e} {vdd_expr if new else 0}")
        level = new
    return f"vrefin ref_in 0 pwl({' '.join(points)})"


def deck(ratio, codes, width_code, trim, skew, edges, tstop, name, divider_input=False, chgtol=None):
    """The whole deck with its controls held and the reference's edges at `edges`; with divider_input, the
    divider as its clock input stage alone (the curve needs its load on p2, not its count); chgtol (C) in
    place of the deck's charge tolerance."""
    text = DECK.read_text()
    if chgtol is not None:
        if text.count(DECK_CHGTOL) != 1:
            raise SimulationFailed(f"{DECK.name}: no single charge tolerance line to replace")
        text = text.replace(DECK_CHGTOL, f".options chgtol={chgtol:.0e}")
    if divider_input:
        if text.count(KOKINJ_INCLUDE) != 1:
            raise SimulationFailed(f"{DECK.name}: no single include of kokinj.spice to replace")
        text = text.replace(KOKINJ_INCLUDE, loop_run.divider_input_only(KOKINJ.read_text()))
    lines = text.split("\n")
    found = [i for i, line in enumerate(lines) if line.startswith("vrefin ")]
    if len(found) != 1:
        raise SimulationFailed(f"{DECK.name}: no single vrefin line to replace")
    lines[found[0]] = reference_pwl(edges)
    levels = loop_run.control_levels(ratio, width_code, trim, inj_en=1, dual=1, skew=skew)
    text = "\n".join(lines) + loop_run.level_sources(levels) + loop_run.level_sources(loop_run.code_levels(*codes))
    text += (".control\n"
             f"tran {TSTEP:.1e} {tstop:.6e} 0 {TSTEP:.1e} uic\n"
             "rusage tranpoints\n"
             "let vd = v(xtop.p0)-v(xtop.n0)\n"
             f"wrdata {name}_wave.txt vd v(xtop.pulse)\n"
             ".endc\n")
    return text


def pulses(t, gate, level):
    """(centre, width) of each gate pulse, from its crossings of `level`."""
    up = ring_tuning.crossings(t, gate - level)
    down = ring_tuning.crossings(t, level - gate)
    out = []
    for a in up:
        later = down[down > a]
        if len(later):
            out.append((0.5 * (a + later[0]), later[0] - a))
    return out


def run_pass(session, ratio, codes, width_code, trim, skew, edges, name, divider_input=False, gap=GAP, chgtol=None):
    """One transient; returns the ring's rising crossings, the pulses (centre, width) and the run's cost."""
    t_out = 1 / (ratio * F_REF)
    tstop = edges[-1] + (gap + 1) * t_out
    started = time.time()
    session.run(deck(ratio, codes, width_code, trim, skew, edges, tstop, name, divider_input, chgtol), name=name)
    seconds = time.time() - started
    t, (vd, gate) = ring_tuning._read_wave(session.folder / f"{name}_wave.txt", 2)
    xs = ring_tuning.crossings(t, vd)
    found = pulses(t, gate, 0.5 * session.corner.vdd)
    return xs, found, {"seconds": seconds, "points": loop_run.time_points(session, name), "tstop": tstop}


def free_line(xs, t_first, lead=LEAD):
    """Period and the time of a reference crossing from the ring's free run over the FREE_CYCLES cycles
    before t_first."""
    free = xs[(xs < t_first) & (xs > lead)]
    if len(free) < FREE_CYCLES // 2:
        raise SimulationFailed(f"{len(free)} ring crossings in the free run: the ring did not start")
    k = np.arange(len(free))
    period, start = np.polyfit(k, free, 1)
    return float(period), float(start + k[-1] * period)


def samples(xs, found, edges, t0, gap=GAP):
    """theta and beta of each pulse (ring_tuning's reading: lines through the crossings before and after it),
    and each edge's delay to its pulse centre. A pulse is matched to the edge before it."""
    theta, beta, delay, widths = [], [], [[], []], []
    for k, e in enumerate(edges):
        mine = [c for c, w in found if e < c < e + 0.6 * gap * t0]
        if not mine:
            raise SimulationFailed(f"no pulse after reference edge {k} at {e * 1e9:.3f} ns")
        c, w = mine[0], [w for c2, w in found if c2 == mine[0]][0]
        r = ring_tuning._pulse_response(xs, c, w, gap, t0)
        if r is None:
            raise SimulationFailed(f"too few ring crossings about pulse {k} (ring stopped?)")
        theta.append(r[0])
        beta.append(r[1])
        delay[k % 2].append(c - e)
        widths.append(w)
    return np.array(theta), np.array(beta), [float(np.mean(d)) for d in delay], float(np.mean(widths))


def place(t_start, period, phase_ref, targets, delays, model=None, limits=None, gap=GAP):
    """Reference edges that put pulse k at target phase targets[k] (rad after a rising crossing), gap cycles
    apart, with each pulse's retard predicted by `model` for the ones before it."""
    edges, retard = [], 0.0
    first = math.ceil((t_start - phase_ref) / period) + 1
    for k, want in enumerate(targets):
        centre = phase_ref + (first + k * gap) * period + (want % (2 * math.pi)) / (2 * math.pi) * period + retard
        edges.append(centre - delays[k % 2])
        if model is not None:
            retard += float(np.clip(model(want), *limits)) / (2 * math.pi) * period
    return edges


def gap_targets(theta, count):
    """count phases spread evenly inside the widest gap between the folded samples theta (the pi-periodic
    curve's), alternately on the rising and on the falling crossing's half, in a scrambled order."""
    th = np.sort(np.mod(np.asarray(theta, dtype=float), np.pi))
    if len(th) < 2 or not np.all(np.isfinite(th)) or count < 1:
        raise ValueError(f"gap targets: {len(th)} finite samples and {count} targets; two and one needed")
    gaps = np.diff(np.append(th, th[0] + np.pi))
    i = int(np.argmax(gaps))
    inside = [th[i] + gaps[i] * (k + 1) / (count + 1) for k in range(count)]
    targets = [float(np.mod(x, np.pi) + (np.pi if k % 2 else 0.0)) for k, x in enumerate(inside)]
    return [targets[j] for j in ring_tuning._scrambled(count)]


def measure_one(session, ratio, codes, width_code, trim=loop_run.TRIM_MID, skew=loop_run.SKEW_MID, prior=None,
                near_span=NEAR_SPAN, scatter=SCATTER, near=NEAR, divider_input=False, gap=GAP, lead=LEAD, chgtol=None):
    """beta(theta) at one ratio in the whole deck: the scatter pass, then the pass about the neutral point."""
    name = f"inj_r{ratio}"
    t_out = 1 / (ratio * F_REF)
    t_first = lead + FREE_CYCLES * t_out
    # SCATTER PASS: each edge a little over gap cycles after the one before, moved by a golden-ratio share of a
    # cycle, so that the pulses scatter over the half turn whether the injector nearly resets the ring's phase
    # (each pulse then lands a share of a cycle after the last one's reset) or moves it little
    edges = [t_first]
    for k in range(1, scatter):
        edges.append(edges[-1] + (gap + (k * 0.6180339887) % 1.0) * t_out)
    xs, found, cost0 = run_pass(session, ratio, codes, width_code, trim, skew, edges, name + "_scatter",
                                divider_input, gap, chgtol)
    t0, phase_ref = free_line(xs, edges[0], lead)
    theta0, beta0, delays, width = samples(xs, found, edges, t0, gap)
    seen_t, seen_b = list(theta0), list(beta0)
    if prior is not None:
        seen_t, seen_b = seen_t + list(prior[0]), seen_b + list(prior[1])
    passes = [(theta0, beta0, width, cost0)]
    try:
        centre = ring_tuning.neutral_guess(seen_t, seen_b)
    except ValueError:
        # SECOND SCATTER PASS: where a pulse nearly resets the ring's phase the scatter pass's samples can cluster and miss
        # the curve's falling branch (at ss, ratio 16); as many pulses again, over the widest gap between them
        targets = gap_targets(seen_t, scatter)
        model = ring_tuning.sample_curve(seen_t, seen_b)
        edges2 = place(t_first, t0, phase_ref, targets, delays, model, (float(np.min(seen_b)), float(np.max(seen_b))),
                       gap)
        xs2, found2, cost2 = run_pass(session, ratio, codes, width_code, trim, skew, edges2, name + "_gap",
                                      divider_input, gap, chgtol)
        theta2, beta2, _, width2 = samples(xs2, found2, edges2, t0, gap)
        passes.append((theta2, beta2, width2, cost2))
        seen_t, seen_b = seen_t + list(theta2), seen_b + list(beta2)
        centre = ring_tuning.neutral_guess(seen_t, seen_b)
    # AIMED PASS: the same free run, then pulses over the neutral point's span, alternately on each crossing,
    # each placed on the curve that every sample so far gives
    offsets = np.linspace(near_span[0], near_span[1], near)
    targets = [float(np.mod(centre + x, np.pi) + (np.pi if k % 2 else 0.0)) for k, x in enumerate(offsets)]
    order = ring_tuning._scrambled(len(targets))
    targets = [targets[i] for i in order]
    model = ring_tuning.sample_curve(seen_t, seen_b)
    edges1 = place(t_first, t0, phase_ref, targets, delays, model, (float(np.min(seen_b)), float(np.max(seen_b))),
                   gap)
    xs1, found1, cost1 = run_pass(session, ratio, codes, width_code, trim, skew, edges1, name + "_near",
                                  divider_input, gap, chgtol)
    theta1, beta1, _, width1 = samples(xs1, found1, edges1, t0, gap)
    passes.append((theta1, beta1, width1, cost1))
    theta, beta = np.concatenate([p[0] for p in passes]), np.concatenate([p[1] for p in passes])
    figures = ring_tuning.injection_figures(theta, beta, ratio)
    # the local fit about the neutral point that every sample gives: a guess from the first pass's samples
    # alone can sit 0.3 rad off and leave the fit few samples (tt ratio 12, ff ratio 16 in earlier runs)
    fit = ring_tuning.neutral_local(theta, beta, ring_tuning.neutral_guess(theta, beta))
    points = sum(p[3]["points"] for p in passes)
    seconds = sum(p[3]["seconds"] for p in passes)
    out = {"codes": [int(c) for c in codes], "theta": theta.tolist(), "beta": beta.tolist(), **figures,
           "fit_neutral_theta": figures["neutral_theta"], "fit_slope_at_neutral": figures["slope_at_neutral"],
           "neutral_guess": centre, "neutral_theta": fit["theta"], "slope_at_neutral": fit["slope"],
           "slope_neutral_se": fit["slope_se"], "neutral_points": fit["points"], "neutral_residual": fit["residual"],
           "slope_in_budget": bool(ring_tuning.SLOPE_BUDGET[0] <= fit["slope"] <= ring_tuning.SLOPE_BUDGET[1]),
           "width_code": int(width_code), "width_ps": float(np.mean([p[2] for p in passes])) * 1e12,
           "delay_rising_ps": delays[0] * 1e12, "delay_falling_ps": delays[1] * 1e12, "trim": int(trim),
           "skew": int(skew), "aim_miss_rad": float(np.max(np.abs(np.angle(np.exp(2j * (theta1 - np.array(targets)))))
                                                           / 2)),
           "time_points": points, "seconds": seconds, "ms_per_point": 1e3 * seconds / max(points, 1),
           "source": f"whole deck{' (the divider as its clock input stage)' if divider_input else ''}, pulse "
                     f"generator on the injector, both detectors clocked, width code {width_code}, "
                     f"trim {trim}, skew {skew}, {len(theta)} pulses in {len(passes)} transients"}
    (session.folder / f"{name}.json").write_text(json.dumps(out, indent=1))
    return out


def measure(session, ratios, width_code, codes=None, trim=loop_run.TRIM_MID, skew=loop_run.SKEW_MID, prior=None,
            near_span=NEAR_SPAN, workers=3, divider_input=False, gap=GAP, lead=LEAD, chgtol=None):
    """beta(theta) at each ratio, in the whole deck at the width code given (the logic's at the corner), each
    ratio in a folder of its own, `workers` side by side; with divider_input, the divider as its clock input
    stage alone; gap output cycles from one pulse to the next, the free count from lead. codes: {ratio: (bank, fine)}, else ring_tuning's
    find_codes (the curve is taken pulse by pulse: the ring's load matters, its exact frequency does not).
    prior: {ratio: (theta, beta)} of a curve taken before, which joins the first pass's samples in placing the
    second. Returns {ratio: dict} with ring_tuning.measure_injection's keys (theta, beta, slope_at_neutral,
    slope_neutral_se, neutral_theta, neutral_points, fit_slope_at_neutral and injection_figures')."""
    def one(ratio):
        worker = session.worker(f"inj_r{ratio}")
        code = (codes or {}).get(ratio)
        if code is None:
            code = ring_tuning.find_codes(worker, ratio * F_REF, name=f"inj_r{ratio}_codes")[0]
        return ratio, measure_one(worker, ratio, code, width_code, trim, skew, (prior or {}).get(ratio),
                                  near_span=near_span, divider_input=divider_input, gap=gap, lead=lead,
                                  chgtol=chgtol)

    with ThreadPoolExecutor(max_workers=max(1, min(workers, len(ratios)))) as pool:
        return dict(pool.map(one, ratios))
