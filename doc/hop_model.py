#!/usr/bin/env python3
import argparse
import csv
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import FixedLocator  # noqa: E402

from plot_inputs import FIGSIZE, ROOT, add_run_arguments, corner_file, finish, load_block_data, read_json  # noqa: E402

from model import figures  # noqa: E402
from model.loop import TWO_PI, wrap_half  # noqa: E402

TRACE_KEYS = ("cycle", "freq_error_ppm", "phase_error_ps")
CYCLES_SHOWN_BEFORE = 16        # the start's own lock left out
FREQ_LINEAR_PPM = 1.0
FREQ_TICKS_PPM = (-1e6, -1e4, -1e2, 0.0, 1e2, 1e4, 1e6)
PHASE_LINEAR_PS = 0.1
PHASE_TICKS_PS = (-100.0, -10.0, -1.0, 0.0, 1.0, 10.0, 100.0)


def read_table(path):
    table = read_json(path)
    try:
        figures.check_table(table)
    except ValueError as error:
        raise SystemExit(f"{path}: {error}")
    return table


def read_trace(path):
    """A second hop's rows: reference cycles from the ratio write, frequency error (ppm), phase error (ps)."""
    try:
        with open(path, newline="") as stream:
            rows = list(csv.DictReader(stream))
    except OSError as error:
        raise SystemExit(f"{path}: {error}")
    if not rows or any(key not in rows[0] for key in TRACE_KEYS):
        raise SystemExit(f"{path}: no rows with the columns {', '.join(TRACE_KEYS)}")
    try:
        columns = [np.array([float(row[key]) for row in rows]) for key in TRACE_KEYS]
    except (TypeError, ValueError) as error:
        raise SystemExit(f"{path}: {error}")
    if not all(np.all(np.isfinite(c)) for c in columns):
        raise SystemExit(f"{path}: a value that is not finite")
    return columns


def errors(data, entries, ratio, theta, advance):
    """Frequency error over each cycle, ppm, and phase at each rising pulse less the entry's null, ps."""
    null = figures.null_phase(data, entries, ratio)
    freq_ppm = 1e6 * (advance / ratio - 1.0)
    phase_ps = wrap_half(theta - null) / (TWO_PI * ratio * data.f_ref_hz) * 1e12
    return freq_ppm, phase_ps


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot of a hop in the loop model (model/figures.py's hop): "
                                                 "frequency and phase error against reference cycles, before "
                                                 "and after the ratio write, on one corner's block data")
    add_run_arguments(parser, None, corners=False)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--start", type=int, default=16, choices=figures.HOP_RATIOS)
    parser.add_argument("--stop", type=int, default=8, choices=figures.HOP_RATIOS)
    tables = parser.add_mutually_exclusive_group()
    tables.add_argument("--table", type=Path,
                        help="code table JSON (default: the corner's table_rtl.json, the one the RTL's search wrote)")
    tables.add_argument("--search", choices=("count", "exact"),
                        help="the model's own search on the block data instead of a table")
    parser.add_argument("--duty", type=float, default=49.0,
                        help="reference duty, %%, the table was searched at (default 49, the blocks bench's)")
    parser.add_argument("--drift", type=float, default=0.0, help="ring drift, %%, preloaded in the drift register")
    parser.add_argument("--rings", type=int, default=8,
                        help="rings of the batch, half with a random ring phase at the write (default 8)")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--before", type=int, default=40, help="cycles at the start ratio (default 40)")
    parser.add_argument("--after", type=int, default=60, help="cycles after the write (default 60)")
    parser.add_argument("--transistor-trace", type=Path,
                        help="CSV of the same hop from a transistor run, columns " + ", ".join(TRACE_KEYS))
    args = parser.parse_args(argv)
    if not abs(args.drift) <= 100 * figures.DRIFT_WORD:
        raise SystemExit(f"--drift: {args.drift} % outside the drift word's +-{100 * figures.DRIFT_WORD:g} %")
    if args.rings < 1 or args.before < 1 or args.after < 2:
        raise SystemExit("--rings and --before at least 1, --after at least 2")
    out = args.out or ROOT / "doc" / f"hop_{args.start}_to_{args.stop}_{args.corner}.png"
    data = load_block_data(corner_file(args.run_dir, args.corner))
    if args.search:
        search = figures.count_search_table if args.search == "count" else figures.search_table
        try:
            table = search(data, duty_pct=args.duty)
        except ValueError as error:
            raise SystemExit(f"{args.search} search: {error}")
    else:
        table = read_table(args.table or corner_file(args.run_dir, args.corner, "table_rtl.json"))
    second = read_trace(args.transistor_trace) if args.transistor_trace else None

    # MODEL RUN
    entries, skew, kgain = figures.check_table(table)
    cycles, theta, advance, _, (theta_before, advance_before) = figures.hop(
        data, entries, skew, kgain, args.start, args.stop, drift=args.drift / 100, batch=args.rings, seed=args.seed,
        before=args.before, after=args.after, duty_pct=args.duty, random_phase=args.rings > 1,
        sigma_s=figures.decision_sigma_s(data), trace=True)
    freq_before, phase_before = errors(data, entries, args.start, theta_before, advance_before)
    freq_after, phase_after = errors(data, entries, args.stop, theta, advance)
    k = np.arange(-args.before, args.after)
    freq = np.vstack([freq_before, freq_after])
    phase = np.vstack([phase_before, phase_after])

    # PLOT
    fig, (top, bottom) = plt.subplots(2, 1, figsize=FIGSIZE, sharex=True)
    for ring in range(args.rings):
        label = f"model, {args.rings} rings" if ring == 0 else None
        top.plot(k, freq[:, ring], "-", color="tab:blue", lw=0.7, alpha=0.7, label=label)
        bottom.plot(k, phase[:, ring], "-", color="tab:blue", lw=0.7, alpha=0.7, label=label)
    if second is not None:
        top.plot(second[0], second[1], ".-", color="black", ms=3, lw=0.9, label="transistors")
        bottom.plot(second[0], second[2], ".-", color="black", ms=3, lw=0.9, label="transistors")
    for ax, limit, linear, ticks in ((top, 1e6 * figures.FREQ_LIMIT, FREQ_LINEAR_PPM, FREQ_TICKS_PPM),
                                     (bottom, figures.PHASE_LIMIT_S * 1e12, PHASE_LINEAR_PS, PHASE_TICKS_PS)):
        ax.axhspan(-limit, limit, color="tab:green", alpha=0.15, lw=0, label="settled: within 0.1 % and 5 ps")
        ax.axvline(0, color="grey", lw=0.8, ls="--")
        ax.set_yscale("symlog", linthresh=linear)
        ax.yaxis.set_major_locator(FixedLocator(ticks))
        ax.grid(True, which="major", lw=0.3)
    top.set_xlim(-min(args.before, CYCLES_SHOWN_BEFORE) - 0.5, args.after - 0.5)
    top.set_ylabel("frequency error\nover the cycle (ppm)")
    bottom.set_ylabel("phase at the pulse\nless the null (ps)")
    bottom.set_xlabel(f"reference cycle from the ratio write (N = {args.start} before 0, N = {args.stop} from 0)")
    top.legend(fontsize=7, loc="upper right")
    settled = int(cycles.max())
    verdict = (f"every ring within 0.1 % and 5 ps from cycle {settled}" if settled < args.after
               else f"unsettled after {args.after} cycles")
    source = f"model {args.search} search" if args.search else table.get("source", "table")
    fig.suptitle(f"kokinj hop {args.start} to {args.stop} in the loop model, {args.corner}, drift {args.drift:+g} %: "
                 f"{verdict}\ntable: {source}", fontsize=9)
    finish(fig, "hop_model.py", args.run, out)
    print(f"wrote {out} ({args.rings} rings, settled at {settled})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
