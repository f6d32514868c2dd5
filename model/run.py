import argparse
import json
import sys
import time
from pathlib import Path

import numpy as np

from . import figures
from .jitter import jitter as jitter_figures
from .block_data import BlockDataError, load


def operating_slope(data, table, ratio):
    """beta' where tracking holds the ring at `ratio`: the null of the entry's tap and trim."""
    entries, _, _ = figures.check_table(table)
    theta = figures.null_phase(data, entries, ratio)
    return float(data.injection.slope(theta, ratio)), theta


def compute(data, table, calibration=None, dual=True, duty_pct=50.0, seeds=32, step_ps=20.0, step_ratio=16,
            hops=True, speed=True, jitter=True):
    """Every model figure at one corner on one code table; duty_pct is the reference duty the table was
    searched at. jitter=False leaves out the jitter, for block data without noise (ss and ff)."""
    figures.check_table(table)
    if jitter:
        data.require_noise()
    out = {"corner": data.corner, "dual": dual, "duty_pct": duty_pct,
           "decision_noise_ps": data.decision_noise.rms_ps, "decision_noise_source": data.decision_noise.source}
    out.update(figures.lock_range(data))
    start = time.process_time()
    if hops:
        out.update(figures.hop_settle(data, table, batch=seeds, dual=dual, duty_pct=duty_pct,
                                      calibration=calibration))
        out["hop_cpu_s"] = time.process_time() - start
    mark = time.process_time()
    _, _, kgain = figures.check_table(table)
    bandwidth = figures.track_bandwidth(data, table, dual=dual, duty_pct=duty_pct, judged=kgain)
    out.update(bandwidth)
    out["track_cpu_s"] = time.process_time() - mark
    out.update(figures.phase_step(data, table, ratio=step_ratio, step_ps=step_ps, dual=dual, duty_pct=duty_pct))
    if jitter:
        slope, theta = operating_slope(data, table, data.noise.ratio)
        out["operating_theta_rad"] = theta
        out.update(jitter_figures(data, slope, edges=2 if dual else 1, kgain=bandwidth["track_kgain"],
                                  tracking_pole=float(np.exp(-1.0 / bandwidth["track_tau_cycles"]))))
    if speed:
        out.update(figures.run_speed(data, table))
    out["model_cpu_s"] = time.process_time() - start
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m model", description="Loop model figures at one corner.")
    parser.add_argument("block_data", help="block-data JSON of the corner")
    parser.add_argument("--table", help="code table JSON (the one the RTL's band search wrote); without it the "
                                        "model runs its own count search on the block data")
    parser.add_argument("--out", help="write the figures here as JSON")
    parser.add_argument("--calibrated-on", help="block-data JSON of the corner the table was searched on; the hops "
                                                "then run on this corner's ring with the drift that tracking holds")
    parser.add_argument("--exact-table", action="store_true",
                        help="without --table, store exact codes instead of running the count search")
    parser.add_argument("--duty", type=float, default=50.0, help="reference duty, %% (default 50)")
    parser.add_argument("--single", action="store_true", help="single-edge injection")
    parser.add_argument("--seeds", type=int, default=32, help="start phases per hop pair (default 32)")
    parser.add_argument("--step-ps", type=float, default=20.0, help="reference phase step, ps (default 20)")
    parser.add_argument("--step-ratio", type=int, default=16, help="ratio of the phase step (default 16)")
    parser.add_argument("--skip-hops", action="store_true", help="leave out the hop sweep (its figure is then absent)")
    parser.add_argument("--no-jitter", action="store_true",
                        help="leave out the jitter (block data without noise, as at ss and ff)")
    args = parser.parse_args(argv)
    try:
        data = load(args.block_data)
        if args.table:
            try:
                table = json.loads(Path(args.table).read_text())
            except (OSError, json.JSONDecodeError) as exc:
                raise BlockDataError(f"{args.table}: {exc}") from None
        calibration = load(args.calibrated_on) if args.calibrated_on else None
        if not args.table:
            search = figures.search_table if args.exact_table else figures.count_search_table
            table = search(calibration or data, duty_pct=args.duty)
        out = {"block_data": str(args.block_data), "calibrated_on": args.calibrated_on,
               "table": args.table or table["source"]}
        out.update(compute(data, table, calibration, dual=not args.single, duty_pct=args.duty, seeds=args.seeds,
                           step_ps=args.step_ps, step_ratio=args.step_ratio, hops=not args.skip_hops,
                           jitter=not args.no_jitter))
    except (BlockDataError, ValueError) as exc:
        print(f"model: {exc}", file=sys.stderr)
        return 2
    text = json.dumps(out, indent=1, default=float)
    if args.out:
        Path(args.out).write_text(text + "\n")
    summary = {k: v for k, v in out.items() if k not in ("hops", "lock_range", "hop_nulls", "jitter_spectra")}
    print(json.dumps(summary, indent=1, default=float))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
