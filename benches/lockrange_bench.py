#!/usr/bin/env python3
import argparse
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import duty_bench  # noqa: E402
import loop_run  # noqa: E402
import ring_tuning  # noqa: E402
from duty_bench import F_REF, RATIO, SimulationFailed, has_dual, note, say  # noqa: E402

CURVE_PHASES = 12         # injection curve points over one output cycle
CURVE_SPACING = RATIO     # output cycles between the curve's pulses, one reference cycle
CURVE_PASSES = 1          # each pulse is read at the phase it met, so one pass gives a curve
SETTLE_CYCLES = 2         # reference cycles after a frequency step before lock is judged
JUDGE_CYCLES = 4          # reference cycles over which the phase must stay bounded
COLD_CYCLES = (3, 1)      # settle and judge of the cold start at 250 MHz
TESTS_PER_EDGE = 3        # the predicted edge, 1.5 times it, then the bracket's middle


# ---- EDGE SEARCH ------------------------------------------------------------------------------

def edge_search(test, predicted, steps):
    """The largest offset that still locks, by a count of tests: first the predicted edge, then 1.5
    times the largest locked offset until one fails, then halving the bracket. test(offset) -> bool;
    offset 0 locks by definition. Returns (largest locked, smallest unlocked or inf, tests made)."""
    if not predicted > 0 or steps < 1:
        raise ValueError(f"edge search needs a positive predicted edge and a step: {predicted}, {steps}")
    locked, unlocked, made = 0.0, math.inf, []
    for _ in range(steps):
        if not made:
            offset = predicted
        elif math.isinf(unlocked):
            offset = 1.5 * locked
        else:
            offset = 0.5 * (locked + unlocked)
        ok = bool(test(offset))
        made.append((offset, ok))
        if ok:
            locked = max(locked, offset)
        else:
            unlocked = min(unlocked, offset)
    return locked, unlocked, made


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


# ---- PULSE WIDTH AT THE CORNER ----------------------------------------------------------------

def pulse_width_code(session):
    """The width code that the logic gives ratio 16 at this corner (its rule on the ring's speed at the
    fixed code), with the code's pulse and the count that chose it printed."""
    code, figures = loop_run.corner_width(session, RATIO)
    for name, value in figures.items():
        say(name, value)
    return code


# ---- THE BENCH --------------------------------------------------------------------------------

def lockrange_bench(session, dual=None, tests_per_edge=TESTS_PER_EDGE, workers=2):
    started = time.time()
    cells = Path(session.netlist).read_text()
    dual = has_dual(cells) if dual is None else bool(dual)
    say("dual", int(dual))
    target = RATIO * F_REF
    width_code = pulse_width_code(session)
    codes, _ = duty_bench.find_codes(session, target, workers=workers)
    say("bank", codes[0])
    say("fine", codes[1])
    nodes = list(duty_bench.warm_state(session.worker("nodes"), codes, cycles=0.2, dual=dual, width=width_code,
                                       name="nodes"))

    # free run and a cold lock side by side
    def free():
        return duty_bench.measure_free(session.worker("free"), codes)

    def cold():
        begun = time.time()
        run = duty_bench.locked_run(session.worker("cold"), codes, settle_cycles=COLD_CYCLES[0],
                                    judge_cycles=COLD_CYCLES[1], dual=dual, keep=nodes, width=width_code,
                                    bound=duty_bench.PHASE_BOUND, name="cold")
        return run, time.time() - begun

    with ThreadPoolExecutor(max_workers=workers) as pool:
        got_free, got_cold = pool.submit(free), pool.submit(cold)
        f_free, (warm, warm_seconds) = got_free.result(), got_cold.result()
    if not warm["locked"]:
        raise SimulationFailed("the ring does not lock at 250 MHz from a cold start at its own codes")
    width = float(np.median(warm["pulse_widths"])) if warm["pulse_widths"] else math.nan
    if not 5e-12 < width < 200e-12:
        raise SimulationFailed(f"injection pulse width {width} s out of reason")
    say("free_ghz", f_free / 1e9)
    say("free_error_pct", 100 * (f_free / target - 1))
    say("pulse_width_ps", width * 1e12)
    seconds_per_ns = warm_seconds / (sum(COLD_CYCLES) / F_REF * 1e9 + 1.4)
    say("seconds_per_simulated_ns", seconds_per_ns)

    # injection curve on the same codes and pulse width
    phases = np.linspace(0.0, 2 * np.pi, CURVE_PHASES, endpoint=False)
    theta, beta = ring_tuning.measure_injection_curve(session.worker("curve"), RATIO, width * 1e12, phases,
                                                      codes=codes, name="curve", passes=CURVE_PASSES,
                                                      spacing=CURVE_SPACING)
    pulses = 2 if dual else 1
    pred_below, pred_above = predicted_range(theta, beta, pulses)
    say("predicted_below_pct", pred_below)
    say("predicted_above_pct", pred_above)
    say("predicted_pct", min(pred_below, pred_above))

    # both edges side by side, each test from the state of the side's last lock
    run_ns = (SETTLE_CYCLES + JUDGE_CYCLES) / F_REF * 1e9 + 0.9
    say("run_seconds_estimate", run_ns * seconds_per_ns)
    say("tests_per_edge", tests_per_edge)

    def side(sign, predicted):
        worker = session.worker("below" if sign < 0 else "above")
        state = {"now": warm["state"]}

        def test(offset):
            fref = f_free / RATIO * (1 + sign * offset / 100)
            run = duty_bench.locked_run(worker, codes, settle_cycles=SETTLE_CYCLES, judge_cycles=JUDGE_CYCLES,
                                        fref=fref, dual=dual, state=state["now"], keep=nodes, width=width_code,
                                        bound=duty_bench.PHASE_BOUND, name=f"test{len(tests)}")
            tests.append((offset, run["locked"], float(np.ptp(run["phases"]))))
            note(f"{'below' if sign < 0 else 'above'} {offset:.4f} %: {'locked' if run['locked'] else 'not locked'}, "
                 f"phase span {np.ptp(run['phases']):.3f} rad")
            if run["locked"]:
                state["now"] = run["state"]
            return run["locked"]
        tests = []
        return edge_search(test, predicted, tests_per_edge)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        below = pool.submit(side, -1, pred_below)
        above = pool.submit(side, +1, pred_above)
        (below_ok, below_bad, _), (above_ok, above_bad, _) = below.result(), above.result()
    say("below_pct", below_ok)
    say("above_pct", above_ok)
    say("below_unlocked_pct", below_bad)
    say("above_unlocked_pct", above_bad)
    say("bench_minutes", (time.time() - started) / 60)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="locking range at ratio 16, codes held, reference swept to both edges")
    parser.add_argument("--corner", help="run from the command line at this corner (not under signoff)")
    parser.add_argument("--dual", type=int, choices=(0, 1), help="injection mode (default: dual-edge where the "
                        "pulsegen has a dual port)")
    parser.add_argument("--tests", type=int, default=TESTS_PER_EDGE, help="lock tests on each side (a count)")
    parser.add_argument("--folder", type=Path, help="work folder with --corner (build/dev/benches/lockrange-CORNER "
                        "unless told)")
    args = parser.parse_args(argv)
    session = duty_bench.open_session(args.corner, "lockrange", args.folder)
    note(f"lockrange bench at corner {session.corner.name}, work folder {session.folder}")
    try:
        return lockrange_bench(session, args.dual, args.tests)
    except (SimulationFailed, FileNotFoundError, ValueError) as error:
        print(f"Error: lockrange bench stopped: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
