#!/usr/bin/env python3
import argparse
import csv
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import loop_run  # noqa: E402
import model_inputs  # noqa: E402
import pulse_timing  # noqa: E402
import ring_tuning  # noqa: E402
from simulate import ROOT, Corner, Session, SimulationFailed, add_run_arguments, apply_run_arguments  # noqa: E402

LOOP_TABLE = "loop_cycles_r16.csv"


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def note(text):
    print(f"# {text}", flush=True)


# ---- BENCHES ------------------------------------------------------------------------------------

FULL_ISF_CORNERS = ("tt",)     # the jitter row's corner: the full ISF run and the reference path's noise


def blocks(session, with_model=True):
    if with_model:
        full_isf = session.corner.name in FULL_ISF_CORNERS
        if not full_isf:
            note(f"no full ISF run at {session.corner.name}: a short one serves the per-decision noise, and the "
                 "block data carry no noise section (the model runs with jitter off)")
        measured = model_inputs.measure_block_data(session, log=note, full_isf=full_isf,
                                                   pulse_seeds=range(PULSE_SEEDS))
        table = measured[1]
    else:
        table = ring_tuning.measure_tuning(session)
    summary = table["summary"]
    for name in ("ring_fmin_ghz", "ring_fmax_ghz", "band_overlap_pct"):
        say(name, summary[name])
    say("bank_step_max_near4g_pct", 100 * summary["bank_step_max_near4g"])
    say("fine_lsb_near4g_ppm", 1e6 * summary["fine_lsb_near4g"])
    say("fine_range_near4g_pct", 100 * summary["fine_range_near4g"])
    say("fine_dnl_worst_lsb", max(abs(v) for v in summary["fine_dnl_lsb_near4g"].values()))
    say("bank_near4g", summary["bank_near4g"])
    say("plan_covered", int(summary["plan_covered"]))
    say("bank_monotonic", int(summary["monotonic_bank"]))
    if with_model:
        pulse_figures(measured[2]["pulse"])
        model_inputs.block_figures(session, measured, say, note)
        model_inputs.model_figures(session, measured, say, note)
    return 0


PULSE_SEEDS = 16
PULSE_FIGURES = ("trim_step_max_r_ps", "trim_step_max_f_ps", "trim_range_r_ps", "trim_monotonic_r", "trim_monotonic_f",
                 "match_centre_ps", "skew_below_ps", "skew_above_ps", "skew_step_max_ps", "skew_dither_step_127_ps",
                 "skew_monotonic", "interval_mid_ps", "mismatch_interval_sigma_ps", "mismatch_match_sigma_ps",
                 "rise_setup_min_ps", "rise_hold_min_ps", "rclk_after_pulse_min_ps", "pulse_peak_off_mv", "power_uw")


def pulse_figures(figures):
    """The pulse bench's figures, under the same names in both benches."""
    for name in PULSE_FIGURES:
        say(name, figures[name])
    say("width_w3_r_ps", figures["width_r_ps"][pulse_timing.DEFAULT_W])
    say("mismatch_match_3sigma_ps", 3 * figures["mismatch_match_sigma_ps"])
    say("mismatch_seeds", figures["mismatch_seeds"])


def pulse(session):
    # the blocks bench runs the same measurement; this mode serves while designing the pulse generator
    pulse_figures(pulse_timing.measure_pulse_timing(session, seeds=range(PULSE_SEEDS), jobs=2))
    return 0


def loop(session, cycles=loop_run.RUN_CYCLES, dual=1):
    result, rows = loop_run.run_loop(session, ratio=16, cycles_after_enable=cycles, dual=dual)
    with open(session.folder / LOOP_TABLE, "w", newline="") as stream:
        out = csv.writer(stream)
        out.writerow(["ref_cycle", "freq_error_ppm", "phase_rad", "locked", "oe", "fine", "skew", "early_r", "early_f"])
        for k, f, p, lk, oe, fine, skew, er, ef in rows:
            out.writerow([k, f"{f:.3f}", f"{p:.5f}", lk, oe, f"{fine:.1f}", f"{skew:.1f}", er, ef])
    for key, value in result.items():
        say(key, value)
    note(f"per-cycle table: {session.folder / LOOP_TABLE}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="kokinj's command benches: blocks, loop or pulse, at one corner")
    parser.add_argument("mode", choices=("blocks", "loop", "pulse"))
    parser.add_argument("--corner", help="run from the command line at this corner (not under signoff)")
    parser.add_argument("--cycles", type=int, default=loop_run.RUN_CYCLES,
                        help="loop: reference cycles after the EN write (a shorter run while designing)")
    parser.add_argument("--single-edge", action="store_true", help="loop: inject at rising edges only")
    parser.add_argument("--folder", type=Path,
                        help="with --corner: the work folder (build/dev/bench-MODE-CORNER-CYCLES by default)")
    parser.add_argument("--no-model", dest="model", action="store_false",
                        help="blocks: the ring's tuning only, without the model's block benches, the RTL's search "
                             "and the model's figures (while designing)")
    parser.add_argument("--model-corners", default="tt,ss,ff",
                        help="blocks: the corners at which the model runs, comma-separated (the tuning runs at all)")
    add_run_arguments(parser)
    args = parser.parse_args(argv)
    apply_run_arguments(args)
    if args.corner:
        corner = Corner.from_limits(args.corner)
        tag = "-single" if args.single_edge else ""
        folder = args.folder or ROOT / "build" / "dev" / f"bench-{args.mode}-{corner.name}-{args.cycles}{tag}"
        session = Session(folder, corner)
    elif "SIGNOFF_HEADER" in os.environ:
        session = Session()
    else:
        print("Error: no $SIGNOFF_HEADER: run under signoff, or give --corner", file=sys.stderr)
        return 2
    note(f"kokinj {args.mode} bench at corner {session.corner.name}, work folder {session.folder}")
    started = time.time()
    try:
        if args.mode == "blocks":
            with_model = args.model and session.corner.name in args.model_corners.split(",")
            if args.model and not with_model:
                note(f"the model's block benches are not run at {session.corner.name} (--model-corners {args.model_corners})")
            status = blocks(session, with_model)
        elif args.mode == "pulse":
            status = pulse(session)
        else:
            status = loop(session, args.cycles, 0 if args.single_edge else 1)
    except (SimulationFailed, FileNotFoundError, ValueError) as error:
        print(f"Error: {args.mode} bench stopped: {error}", file=sys.stderr)
        return 1
    say("bench_minutes", (time.time() - started) / 60)
    return status


if __name__ == "__main__":
    sys.exit(main())
