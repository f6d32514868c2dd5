import contextlib
import io
import os
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
# a run folder of its own when the caller gives one
BUILD = Path(os.environ.get("KOKINJ_LOGIC_BUILD") or ROOT / "build" / "logic")
SEED = 20240611

# every case of the bench, in the order it runs
CASES = [
    "reset_outputs_known",
    "warm_start",
    "warm_start_without_bank_steps",
    "warm_start_missing_trim",
    "warm_start_dual_searches_skew",
    "width_choice_three_speeds",
    "cold_start_each_ratio",
    "cold_start_duty_51",
    "hop_every_pair",
    "hop_bank_boundary",
    "hop_waits_for_reciprocals",
    "skew_loop_and_hold_at_hop",
    "refused_dual_write_in_track",
    "refused_ratio_write",
    "refused_writes_out_of_range",
    "refused_width_write",
    "init_refused_in_track",
    "track_carry_and_hysteresis",
    "track_fine_saturation",
    "track_accumulator_saturation",
    "hop_mid_window",
    "pullin_tail_after_hop",
    "beat_note_no_lock",
    "half_ratio_no_lock",
    "half_ratio_no_lock_min_window",
    "drift_loss_4pct_then_hop",
    "drift_loss_10pct",
    "drift_load_14pct_then_hop",
    "band_search_divisions",
    "unreachable_ratio",
    "trim_search_tap_step",
    "trim_search_stable_null",
    "trim_search_no_null_halts",
    "en_cleared_during_band_search",
    "recentre_temperature_drift",
    "recentre_disabled",
    "recentre_hop_waits",
    "recentre_null_drift",
    "track_shift_min",
    "track_shift_min_raised",
]

# cases that run on the logic built with one line changed: (file, line as committed, line in the case)
VARIANTS = {
    "track_shift_min_raised": ("kokinj_regs.sv", "TRACK_SHIFT_MIN = 16'd0;", "TRACK_SHIFT_MIN = 16'd3;"),
}


def _runner():
    import warnings
    warnings.filterwarnings("ignore", message="Python runners")
    from cocotb.runner import get_runner
    if str(HERE) not in sys.path:
        sys.path.insert(0, str(HERE))
    return get_runner("icarus")


def build(always=True, build_dir=BUILD, variant=None):
    """Compile the RTL (or, with always False, take the compiled one); raises on a failed
    compile. variant: (file, line, new line), the RTL with that line changed, in build_dir."""
    runner = _runner()
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise RuntimeError("no RTL in rtl/")
    build_dir.mkdir(parents=True, exist_ok=True)
    if variant is not None:
        name, line, new = variant
        copies = build_dir / "rtl"
        copies.mkdir(exist_ok=True)
        for src in sources:
            text = src.read_text()
            if src.name == name:
                if text.count(line) != 1:
                    raise RuntimeError(f"{name}: no single line {line!r} to change")
                text = text.replace(line, new)
            (copies / src.name).write_text(text)
        sources = sorted(copies.glob("*.sv"))
    with contextlib.redirect_stdout(io.StringIO()):
        runner.build(sources=sources, hdl_toplevel="kokinj_logic", build_dir=build_dir,
                     build_args=["-Wall"], always=always, log_file=build_dir / "build.log")
    if not (build_dir / "sim.vvp").is_file():
        raise RuntimeError(f"Icarus wrote no {build_dir / 'sim.vvp'}")
    return runner


def run_case(runner, name, build_dir=BUILD):
    """Run one case; returns (passed, detail). A case whose simulation ends without a result
    counts as failed."""
    if name in VARIANTS:
        build_dir = build_dir / name
        runner = build(always=True, build_dir=build_dir, variant=VARIANTS[name])
    elif runner is None:
        runner = build(always=False, build_dir=build_dir)
    results = build_dir / f"results_{name}.xml"
    log = build_dir / f"{name}.log"
    for p in (results,):
        if p.exists():
            p.unlink()
    env_pytest = os.environ.pop("PYTEST_CURRENT_TEST", None)
    try:
        with contextlib.redirect_stdout(io.StringIO()):
            runner.test(test_module="logic_cases", hdl_toplevel="kokinj_logic",
                        testcase=name, seed=SEED, build_dir=build_dir, test_dir=build_dir,
                        results_xml=str(results), log_file=log)
    except BaseException as exc:          # a crashed simulator is a failed case
        return False, f"simulator: {exc!r}"
    finally:
        if env_pytest is not None:
            os.environ["PYTEST_CURRENT_TEST"] = env_pytest
    if not results.is_file():
        return False, "no results file"
    tree = ET.parse(results)
    cases = list(tree.iter("testcase"))
    if len(cases) != 1:
        return False, f"{len(cases)} results"
    failures = list(cases[0].iter("failure")) + list(cases[0].iter("error"))
    if failures:
        return False, _first_error(log) or failures[0].get("message") or "failed"
    return True, "pass"


def _first_error(log):
    """The first exception line of a case's log, for the report."""
    try:
        lines = Path(log).read_text(errors="replace").splitlines()
    except OSError:
        return None
    for line in lines:
        text = line.strip()
        if text.startswith(("AssertionError", "Exception", "TypeError", "ValueError",
                            "AttributeError", "NameError", "KeyError", "IndexError")):
            return text[:300]
    return None
