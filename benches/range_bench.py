#!/usr/bin/env python3
import argparse
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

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


def ring_frequency(time, vd, start, cycles=CYCLES):
    """Frequency of vd over its first `cycles` whole cycles after `start`, from rising zero crossings,
    with the first and last crossing of that window."""
    if len(time) != len(vd) or np.any(np.diff(time) <= 0):
        raise SimulationFailed("waveform: time and value differ in length, or time does not rise")
    xs = crossings(np.asarray(time, dtype=float), np.asarray(vd, dtype=float))
    xs = xs[xs > start]
    if len(xs) < cycles + 1:
        raise SimulationFailed(f"the ring gave {len(xs)} rising crossings after {start * 1e9:.2f} ns, "
                               f"{cycles + 1} needed (stopped, or slower than the run allows)")
    first, last = xs[0], xs[cycles]
    return cycles / (last - first), first, last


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


# ---- COMMAND ----

def main(argv=None):
    parser = argparse.ArgumentParser(description="the ring's two end codes in the whole deck's loading, at one corner")
    parser.add_argument("--corner", help="run from the command line at this corner (not under signoff)")
    parser.add_argument("--temp", type=float, help="with --corner: its devices, supply and capacitors at this temperature (C)")
    parser.add_argument("--folder", type=Path, help="with --corner: the work folder (build/dev/range-CORNER-TEMP by default)")
    add_run_arguments(parser)
    args = parser.parse_args(argv)
    apply_run_arguments(args)
    if args.corner:
        corner = Corner.from_limits(args.corner)
        if args.temp is not None:
            corner.temp = args.temp
        session = Session(args.folder or ROOT / "build" / "dev" / f"range-{corner.name}-{corner.temp:g}", corner)
    elif "SIGNOFF_HEADER" in os.environ:
        session = Session()
    else:
        print("Error: no $SIGNOFF_HEADER: run under signoff, or give --corner", file=sys.stderr)
        return 2
    print(f"# range bench at corner {session.corner.name}, {session.corner.temp:g} C, work folder {session.folder}",
          flush=True)
    started = time.time()
    try:
        ends = measure_range(session)
    except (SimulationFailed, FileNotFoundError, ValueError) as error:
        print(f"Error: range bench stopped: {error}", file=sys.stderr)
        return 1
    top, bottom = ends["top"], ends["bottom"]
    figures = {"ring_fmax_ghz": top["freq_hz"] / 1e9, "ring_fmin_ghz": bottom["freq_hz"] / 1e9,
               "vring_top_v": top["vring_v"], "vring_bottom_v": bottom["vring_v"],
               "ring_power_top_mw": 1e3 * top["power_w"], "ring_power_bottom_mw": 1e3 * bottom["power_w"],
               "temp_c": session.corner.temp, "bench_minutes": (time.time() - started) / 60}
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"Error: range bench stopped: {name} is not a number", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
