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

import ring_tuning  # noqa: E402
from loop_run import period_guess  # noqa: E402
from ring_tuning import crossings  # noqa: E402
from simulate import ROOT, Corner, Session, SimulationFailed, add_run_arguments, apply_run_arguments  # noqa: E402

DECK = ROOT / "benches" / "range.sp"

# (bank, fine) at each end, and the frequencies that the run's length and time step are sized for:
# the run holds CYCLES whole cycles at the lower bound, at STEPS steps a cycle at the upper one
ENDS = {"top": ((0, 0), 3.0e9, 12.0e9), "bottom": ((127, 1023), 0.7e9, 4.0e9)}
LEAD = 3e-9
CYCLES = 12
STEPS = 50
STEP_MAX = 3e-12           # the whole deck's start-up stops at larger steps (ring_tuning.run_codes)
GATE_LOW = 0.1             # the injector's gate stays under this fraction of vdd


# ---- MEASUREMENT ----

def read_wave(path, columns):
    """wrdata's (time, value) pairs, one pair a vector: time and the value columns. Anything else fails."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SimulationFailed(f"{path}: unreadable waveform ({error})") from error
    if data.shape[0] < 4 or data.shape[1] != 2 * columns or not np.all(np.isfinite(data)):
        raise SimulationFailed(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, "
                               f"{2 * columns} finite columns expected")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def ring_frequency(time, vd, start, cycles=CYCLES, stop=math.inf):
    """Frequency of vd over its first `cycles` whole cycles after `start` (all before `stop`), from
    rising zero crossings, with the first and last crossing of that window."""
    if len(time) != len(vd) or np.any(np.diff(time) <= 0):
        raise SimulationFailed("waveform: time and value differ in length, or time does not rise")
    xs = crossings(np.asarray(time, dtype=float), np.asarray(vd, dtype=float))
    xs = xs[(xs > start) & (xs < stop)]
    if len(xs) < cycles + 1:
        until = f" and before {stop * 1e9:.2f}" if math.isfinite(stop) else ""
        raise SimulationFailed(f"the ring gave {len(xs)} rising crossings after {start * 1e9:.2f}{until} ns, "
                               f"{cycles + 1} needed (stopped, or slower than the run allows)")
    first, last = xs[0], xs[cycles]
    return cycles / (last - first), first, last


def half_period_frequency(time, vd, start, stop=math.inf):
    """Frequency of vd from its first half period after `start` (before `stop`): the two sides of the
    ring swing alike, so half a period reads the whole one (to 0.01 % in the whole deck)."""
    if len(time) != len(vd) or np.any(np.diff(time) <= 0):
        raise SimulationFailed("waveform: time and value differ in length, or time does not rise")
    time, vd = np.asarray(time, dtype=float), np.asarray(vd, dtype=float)
    xs = np.sort(np.concatenate([crossings(time, vd), crossings(time, -vd)]))
    xs = xs[(xs > start) & (xs < stop)]
    if len(xs) < 2:
        until = f" and before {stop * 1e9:.2f}" if math.isfinite(stop) else ""
        raise SimulationFailed(f"the ring gave {len(xs)} crossings after {start * 1e9:.2f}{until} ns, "
                               "2 needed (stopped, or slower than the run allows)")
    return 0.5 / (xs[1] - xs[0])


def measure_end(session, name, code, f_low, f_high, params=None):
    """One end code: frequency, the ring's supply power (header and ring) and vring over the measured
    cycles, and the injector gate's highest level."""
    tmax = min(1.0 / (STEPS * f_high), STEP_MAX)
    tstop = LEAD + (CYCLES + 2) / f_low
    text = DECK.read_text()
    text += (".control\n"
             f"tran {tmax:.4e} {tstop:.6e} 0 {tmax:.4e} uic\n"
             "let vd = v(xtop.p0)-v(xtop.n0)\n"
             "let iring = -i(vring_sup)\n"
             f"wrdata {name}_wave.txt vd iring v(xtop.vring) v(xtop.pulse)\n"
             ".endc\n.end\n")
    session.run(text, params={"bank": code[0], "fine": code[1], **(params or {})}, name=name)
    time_s, (vd, iring, vring, gate) = read_wave(session.folder / f"{name}_wave.txt", 4)
    freq, first, last = ring_frequency(time_s, vd, LEAD)
    if freq > f_high:
        raise SimulationFailed(f"{name}: {freq / 1e9:.3f} GHz, above the {f_high / 1e9:.1f} GHz that its time step allows")
    window = (time_s >= first) & (time_s <= last)
    vdd = session.corner.vdd
    gate_peak = float(np.max(gate[time_s >= LEAD]))
    if gate_peak > GATE_LOW * vdd:
        raise SimulationFailed(f"{name}: the injector's gate reached {gate_peak:.3f} V with injection off")
    power = vdd * np.trapezoid(iring[window], time_s[window]) / (last - first)
    return {"freq_hz": freq, "power_w": float(power), "vring_v": float(np.mean(vring[window])),
            "gate_peak_v": gate_peak}


def measure_range(session, params=None):
    """Both end codes side by side, each in a folder of its own."""
    def one(item):
        name, (code, f_low, f_high) = item
        return name, measure_end(session.worker(name), f"range_{name}", code, f_low, f_high, params)

    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(pool.map(one, ENDS.items()))


# ---- SUPPLY PUSHING ----
# The ring's frequency at its 4 GHz and 2 GHz codes with every supply (and the logic's levels) 10 mV
# below the corner's, then 10 mV above it: a droop of the shared supply moves them all. The header
# runs in triode, so vring follows vdd.

F_REF = 250e6
PUSH_RATIOS = (16, 8)
PUSH_MV = 10.0
PROBES = [(0, 0), (64, 0), (127, 0)]          # fine 0, so that the bank code is their abscissa
# vring's 5 pF through the header (about 50 ohm in triode) settles in about 0.25 ns. From a cold
# start the ring is within 0.01 % of its frequency after 2 ns; after the 20 mV step within 0.01 %
# after 1.2 ns (ss, bank 2 and bank 31).
PUSH_LEAD = 2e-9
PUSH_SETTLE = 1.5e-9
PUSH_COUNTED = 1e-9         # counted at each supply: 4 cycles at 4 GHz, 2 at 2 GHz
PROBE_LEAD = 1e-9           # the first probe: within 1 % of its frequency from a cold start
PROBE_SETTLE = 0.5e-9       # after a step of 64 bank codes: within 1 %, enough to place a bank code
BANK_LEAD = 1.3e-9          # a bank code's fine 0 from a cold start: within 0.2 %
BANK_SETTLE = 0.4e-9        # after its fine range's step: within 0.05 %
PROBE_HOLD = 1.1            # half a period read: at most one period after the settling, on an upper estimate
CODE_TOLERANCE = 0.005      # a code within 0.5 % of N f_ref, inside the locking range there
CODE_ROUNDS = 3


def pushing(f_low, f_high, dv_mv=PUSH_MV):
    """The ring's change over its supply moved from -dv_mv to +dv_mv: (% of the mean a mV, Hz a mV, mean)."""
    values = [f_low, f_high, dv_mv]
    if not all(isinstance(v, (int, float)) and math.isfinite(v) and v > 0 for v in values):
        raise SimulationFailed(f"pushing: frequencies and step must be positive numbers, not {values}")
    mean = (f_low + f_high) / 2
    return 100 * (f_high - f_low) / mean / (2 * dv_mv), (f_high - f_low) / (2 * dv_mv), mean


def bank_for(points, f_hz, log=False):
    """Where the ring at fine 0 reaches f_hz, in bank codes (fractional), from [(bank, frequency at
    fine 0)]: a parabola through the nearest points on either side of it and the next nearest (a
    line through two), its root between the two; in the period's logarithm with log. Beyond the last
    bank code: that code."""
    if len(points) < 2 or not all(math.isfinite(x) and math.isfinite(f) and f > 0 for x, f in points):
        raise SimulationFailed(f"no frequencies to place a bank code by: {points}")
    axis = (lambda f: -math.log(f)) if log else (lambda f: 1 / f)
    f_top, f_bottom = max(f for _, f in points), min(f for _, f in points)
    points = sorted((x, axis(f)) for x, f in points)
    if np.any(np.diff([x for x, _ in points]) <= 0) or np.any(np.diff([t for _, t in points]) <= 0):
        raise SimulationFailed(f"the ring does not slow with its bank code: {points}")
    period = axis(f_hz)
    if points[-1][0] == ring_tuning.BANK_CODES - 1 and period > points[-1][1]:
        return float(points[-1][0])
    faster = [p for p in points if p[1] <= period]
    slower = [p for p in points if p[1] >= period]
    if not faster or not slower:
        raise SimulationFailed(f"{f_hz / 1e9:.3f} GHz is outside the ring's range at fine 0 "
                               f"({f_bottom / 1e9:.3f} to {f_top / 1e9:.3f} GHz)")
    low, high = faster[-1], slower[0]
    if low == high:
        return low[0]
    rest = sorted((p for p in points if p not in (low, high)), key=lambda p: abs(p[1] - period))
    chosen = [low, high] + rest[:1]
    fit = np.polyfit([x for x, _ in chosen], [t for _, t in chosen], len(chosen) - 1)
    fit[-1] -= period
    roots = [r.real for r in np.roots(fit) if abs(r.imag) < 1e-9 and low[0] - 1e-9 <= r.real <= high[0] + 1e-9]
    if not roots:
        raise SimulationFailed(f"no bank code between {low[0]} and {high[0]} reaches {f_hz / 1e9:.3f} GHz")
    return roots[0]


def fine_for(first, second, f_hz):
    """The fine word for f_hz at one bank code, the period linear in the word through two measured
    (word, frequency); outside 0 to 1023 where the bank's range misses it."""
    (m0, f0), (m1, f1) = first, second
    if not all(math.isfinite(v) for v in (m0, f0, m1, f1)) or f0 <= 0 or f1 <= 0 or m0 == m1 or f0 == f1:
        raise SimulationFailed(f"no fine slope between {first} and {second}")
    if (f0 - f1) * (m1 - m0) <= 0:
        raise SimulationFailed(f"the fine word does not slow the ring: {first}, {second}")
    return m0 + (m1 - m0) * (1 / f_hz - 1 / f0) / (1 / f1 - 1 / f0)


def deck_with_codes(starts, codes):
    """range.sp with its bank and fine lines stepped through `codes` from `starts` (at the corner's
    supply), in place of the ones that follow .param bank and fine."""
    text = DECK.read_text()
    lines = [line for line in text.split("\n") if not re.match(r"(?i)e(b|f)\d\s", line)]
    if len(text.split("\n")) - len(lines) != 17:
        raise SimulationFailed(f"{DECK}: not the seven bank and ten fine lines to replace")
    return "\n".join(lines) + ring_tuning._code_sources(starts, codes)


def probe_codes(session, codes, params=None, name="push_probe", lead=PROBE_LEAD, settle=PROBE_SETTLE, periods=None):
    """The ring's frequency at each code, stepped in one transient at the corner's supply: half a
    period read `lead` after the cold start at the first code, `settle` after each step to the next.
    periods: an upper estimate of each code's period (period_guess by default)."""
    periods = periods or [period_guess(*c) for c in codes]
    waits = [lead] + [settle] * (len(codes) - 1)
    holds = [w + PROBE_HOLD * p for w, p in zip(waits, periods)]
    starts = list(np.cumsum([0.0] + holds[:-1]))
    tstop = starts[-1] + holds[-1]
    text = deck_with_codes(starts, codes)
    text += (".control\n"
             f"tran {STEP_MAX:.4e} {tstop:.6e} 0 {STEP_MAX:.4e} uic\n"
             "let vd = v(xtop.p0)-v(xtop.n0)\n"
             f"wrdata {name}_wave.txt vd\n"
             ".endc\n.end\n")
    session.run(text, params=params, name=name)
    time_s, (vd,) = read_wave(session.folder / f"{name}_wave.txt", 1)
    return [half_period_frequency(time_s, vd, start + wait, start + hold)
            for start, wait, hold in zip(starts, waits, holds)]


def measure_pushing(session, code, f_hz, params=None, name="push"):
    """The ring at `code` (about f_hz) free-running at vdd - PUSH_MV, then stepped to vdd + PUSH_MV:
    the frequency and vring's mean over each counted window."""
    tmax = min(1.0 / (STEPS * f_hz), STEP_MAX)
    cycles = int(PUSH_COUNTED * f_hz)
    # the first crossing and the cycles, the ring up to 2 % slow at the lower supply
    span = (cycles + 1.5) / f_hz
    t_step = PUSH_LEAD + span
    tstop = t_step + PUSH_SETTLE + span
    text = DECK.read_text()
    text += (".control\n"
             f"tran {tmax:.4e} {tstop:.6e} 0 {tmax:.4e} uic\n"
             "let vd = v(xtop.p0)-v(xtop.n0)\n"
             f"wrdata {name}_wave.txt vd v(xtop.vring)\n"
             ".endc\n.end\n")
    dv = PUSH_MV / 1e3
    session.run(text, params={"bank": code[0], "fine": code[1], "dv0": -dv, "dv1": dv, "tsupply": f"{t_step:.6e}",
                              **(params or {})}, name=name)
    time_s, (vd, vring) = read_wave(session.folder / f"{name}_wave.txt", 2)
    out = []
    for start, stop in ((PUSH_LEAD, t_step), (t_step + PUSH_SETTLE, tstop)):
        freq, first, last = ring_frequency(time_s, vd, start, cycles, stop)
        window = (time_s >= first) & (time_s <= last)
        out.append((freq, float(np.mean(vring[window]))))
    return out


def place_code(session, ratio, probes, params=None):
    """ratio x F_REF's code: the bank code below where the fine-0 frequencies reach it (a parabola in
    the period's logarithm through the probes around it), whose fine range then holds it (neighbouring
    ranges overlap), and that bank's two fine ends in one short run, the fine word between them.
    Where the range misses, the bank's own fine-0 point joins the probes. Returns the code and the
    bank's two ends."""
    target, points, tried = ratio * F_REF, list(probes), []
    for k in range(CODE_ROUNDS):
        bank = min(int(math.floor(bank_for(points, target, log=True) + 1e-9)), ring_tuning.BANK_CODES - 1)
        if bank in tried:
            bank = tried[-1] + (1 if target < ends[1][1] else -1)
        if bank in tried or not 0 <= bank < ring_tuning.BANK_CODES:
            break
        tried.append(bank)
        codes = [(bank, 0), (bank, ring_tuning.FINE_FULL)]
        found = probe_codes(session, codes, params, name=f"push_bank_r{ratio}_{k}", lead=BANK_LEAD,
                            settle=BANK_SETTLE, periods=[1.25 / target] * 2)
        ends = [(m, f) for (_, m), f in zip(codes, found)]
        fine = round(fine_for(*ends, target))
        if 0 <= fine <= ring_tuning.FINE_FULL:
            return (bank, int(fine)), ends
        if all(x != bank for x, _ in points):
            points.append((bank, ends[0][1]))
    raise SimulationFailed(f"ratio {ratio}: no bank code holds {target / 1e9:.3f} GHz in its fine range "
                           f"(banks tried {tried})")


def push_at_ratio(session, ratio, probes, params=None):
    """The pushing at ratio x F_REF's code. Where the run's mean frequency misses N f_ref by more than
    CODE_TOLERANCE, the fine word moves by the secant through the bank's two nearest points."""
    target = ratio * F_REF
    (bank, fine), points = place_code(session, ratio, probes, params)
    for k in range(CODE_ROUNDS):
        (f_low, v_low), (f_high, v_high) = measure_pushing(session, (bank, fine), target, params,
                                                           name=f"push_r{ratio}_{k}")
        pct, hz, mean = pushing(f_low, f_high)
        if abs(mean / target - 1) <= CODE_TOLERANCE:
            return {"code": (bank, fine), "freq_hz": mean, "pct_per_mv": pct, "hz_per_mv": hz,
                    "vring_per_vdd": (v_high - v_low) / (2 * PUSH_MV / 1e3), "rounds": k + 1}
        points.append((fine, mean))
        near = sorted(points, key=lambda p: abs(1 / p[1] - 1 / target))[:2]
        fine = int(round(min(max(fine_for(*near, target), 0), ring_tuning.FINE_FULL)))
        if any(m == fine for m, _ in points):
            break
    raise SimulationFailed(f"ratio {ratio}: no code within {100 * CODE_TOLERANCE:g} % of {target / 1e9:.3f} GHz "
                           f"(bank {bank}, last {mean / 1e9:.4f} GHz)")


def measure_push(session, params=None):
    """The probes, then each ratio's pushing side by side, each in a folder of its own."""
    found = probe_codes(session.worker("push_probe"), PROBES, params)
    points = [(bank, f) for (bank, _), f in zip(PROBES, found)]
    with ThreadPoolExecutor(max_workers=len(PUSH_RATIOS)) as pool:
        found = pool.map(lambda ratio: push_at_ratio(session.worker(f"push_r{ratio}"), ratio, points, params),
                         PUSH_RATIOS)
        return dict(zip(PUSH_RATIOS, found))


# ---- COMMAND ----

def main(argv=None):
    parser = argparse.ArgumentParser(description="the ring's two end codes in the whole deck's loading, at one corner; "
                                     "or its supply pushing at its 4 GHz and 2 GHz codes")
    parser.add_argument("mode", nargs="?", choices=("ends", "pushing"), default="ends")
    parser.add_argument("--corner", help="run from the command line at this corner (not under signoff)")
    parser.add_argument("--temp", type=float, help="with --corner: its devices, supply and capacitors at this temperature (C)")
    parser.add_argument("--folder", type=Path, help="with --corner: the work folder (build/dev/MODE-CORNER-TEMP by default)")
    add_run_arguments(parser)
    args = parser.parse_args(argv)
    apply_run_arguments(args)
    name = "range" if args.mode == "ends" else "pushing"
    if args.corner:
        corner = Corner.from_limits(args.corner)
        if args.temp is not None:
            corner.temp = args.temp
        session = Session(args.folder or ROOT / "build" / "dev" / f"{name}-{corner.name}-{corner.temp:g}", corner)
    elif "SIGNOFF_HEADER" in os.environ:
        session = Session()
    else:
        print("Error: no $SIGNOFF_HEADER: run under signoff, or give --corner", file=sys.stderr)
        return 2
    print(f"# {name} bench at corner {session.corner.name}, {session.corner.temp:g} C, work folder {session.folder}",
          flush=True)
    started = time.time()
    try:
        if args.mode == "ends":
            ends = measure_range(session)
            top, bottom = ends["top"], ends["bottom"]
            figures = {"ring_fmax_ghz": top["freq_hz"] / 1e9, "ring_fmin_ghz": bottom["freq_hz"] / 1e9,
                       "vring_top_v": top["vring_v"], "vring_bottom_v": bottom["vring_v"],
                       "ring_power_top_mw": 1e3 * top["power_w"], "ring_power_bottom_mw": 1e3 * bottom["power_w"]}
        else:
            figures = {}
            for ratio, found in measure_push(session).items():
                tag = f"{ratio * F_REF / 1e9:.1f}".replace(".", "g")
                figures |= {f"pushing_{tag}_pct_per_mv": found["pct_per_mv"],
                            f"pushing_{tag}_mhz_per_mv": found["hz_per_mv"] / 1e6,
                            f"pushing_{tag}_ghz": found["freq_hz"] / 1e9,
                            f"pushing_{tag}_bank": found["code"][0], f"pushing_{tag}_fine": found["code"][1],
                            f"pushing_{tag}_vring_per_vdd": found["vring_per_vdd"],
                            f"pushing_{tag}_rounds": found["rounds"]}
    except (SimulationFailed, FileNotFoundError, ValueError) as error:
        print(f"Error: {name} bench stopped: {error}", file=sys.stderr)
        return 1
    figures |= {"temp_c": session.corner.temp, "bench_minutes": (time.time() - started) / 60}
    for key, value in figures.items():
        if not math.isfinite(value):
            print(f"Error: {name} bench stopped: {key} is not a number", file=sys.stderr)
            return 1
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
