import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import detector_timing  # noqa: E402
import pulse_timing  # noqa: E402
import ring_noise  # noqa: E402
import ring_tuning  # noqa: E402
from simulate import ROOT, SimulationFailed  # noqa: E402

sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "logic"))

from model import block_data, run  # noqa: E402

F_REF = 250e6
RATIOS = (8, 12, 16)
TRIMS = range(64)
MAIN_TAP_STAGES = 1       # the detector's main latch sits on p1/n1, one stage after the injected stage
REFERENCE_DUTY_PCT = 49.0  # the loop bench's reference duty


# BLOCK DATA FROM THE BENCHES' RESULTS
def pulse_section(pulse, duty_pct=50.0, width_code=pulse_timing.DEFAULT_W):
    """Pulse-to-pulse interval against the skew code, and rclk after the rising pulse's centre."""
    width = pulse["width_r_ps"][width_code]
    return {"skew": list(pulse_timing.SKEW_SWEEP), "interval_ps": [float(v) for v in pulse["skew_interval_ps"]],
            "duty_pct": float(duty_pct), "rclk_delay_ps": float(pulse["rclk_after_pulse_min_ps"] + width / 2)}


def detector_section(pulse, bbpd, ratios=RATIOS):
    """The null per trim code, in the ring's frame: the pulse centre after the rising crossing of p0 - n0 at
    which the main tap crosses exactly at the detector's sampling instant. The tap crosses MAIN_TAP_STAGES
    stage delays (T_out / 8 each) after p0, the detector samples `aperture` after smp's edge, and the pulse
    centre comes `centre` after smp, so null = centre - aperture + stages T_out / 8. The centre is measured
    at the trim codes of the pulse bench's sweep and interpolated between them."""
    codes = np.asarray(pulse_timing.TRIM_SWEEP, dtype=float)
    centre = np.asarray(pulse["centre_r_ps"], dtype=float)
    if len(centre) != len(codes) or np.any(np.diff(centre) <= 0):
        raise SimulationFailed(f"pulse centre against trim is not rising: {centre.tolist()}")
    per_code = np.interp(np.asarray(list(TRIMS), dtype=float), codes, centre)
    null = []
    for ratio in ratios:
        stage_ps = 1e12 / (ratio * F_REF) / 8
        values = per_code - bbpd["aperture_ps"] + MAIN_TAP_STAGES * stage_ps
        null.append({"ratio": int(ratio), "null_ps": [float(v) for v in values]})
    return {"null": null, "sigma_ps": float(bbpd["offset_sigma_ps"])}


def measure_block_data(session, tuning, say=None):
    """Every block measurement the model needs at the session's corner, each in a folder of its own: pulse
    timing, ring noise and detector timing side by side, then the injection curve at the pulse's own width."""
    jobs = {"pulse": lambda: pulse_timing.measure_pulse_timing(session.worker("model_pulse"), seeds=()),
            "noise": lambda: ring_noise.measure_ring_noise(session.worker("model_noise")),
            "bbpd": lambda: detector_timing.measure_bbpd(session.worker("model_bbpd"))}
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = {name: pool.submit(job) for name, job in jobs.items()}
        got = {name: future.result() for name, future in futures.items()}
    width_ps = got["pulse"]["width_r_ps"][pulse_timing.DEFAULT_W]
    curves = ring_tuning.measure_injection(session.worker("model_injection"), width_ps=width_ps,
                                           table=tuning)
    data = {"schema": block_data.SCHEMA, "corner": session.corner.name, "f_ref_hz": F_REF,
            "ring": block_data.ring_section(tuning),
            "injection": block_data.injection_section(curves, width_ps),
            "detector": detector_section(got["pulse"], got["bbpd"]),
            "pulse": pulse_section(got["pulse"]),
            "noise": ring_noise.noise_section(got["noise"])}
    return data, got, curves


# THE RTL'S OWN SEARCH, IN THE MODEL
def searched_table(folder, data_path):
    """The table that the RTL's band, trim and skew searches write on the model's ring of this corner
    (cocotb case band_search_table). A simulator that stops raises; a search that fails returns None with
    the reason."""
    import logic_sim
    folder = Path(folder).resolve()
    out = folder / "table_rtl.json"
    build = folder / "logic"
    os.environ["KOKINJ_BLOCK_DATA"] = str(data_path)
    os.environ["KOKINJ_TABLE_OUT"] = str(out)
    runner = logic_sim.build(build_dir=build)
    ok, detail = logic_sim.run_case(runner, "band_search_table", build_dir=build)
    if detail == "no results file" or detail.startswith("simulator:"):
        raise SimulationFailed(f"band_search_table: {detail}")
    if not ok:
        return None, detail
    return json.loads(out.read_text()), "pass"


def model_figures(session, tuning, say, note):
    """Block data of this corner, the RTL's table on it, and the model's figures."""
    data_doc, got, curves = measure_block_data(session, tuning)
    for name in ("gamma_rms", "gamma_dc", "pn_1mhz_dbc_hz"):
        say(f"ring_{name}", got["noise"][name])
    for ratio, curve in sorted(curves.items()):
        if "slope_at_neutral" in curve:
            say(f"inj_slope_neutral_r{ratio}", curve["slope_at_neutral"])
    say("bbpd_timing_error_ps", got["bbpd"]["timing_error_ps"])
    say("skew_below_ps", got["pulse"]["skew_below_ps"])
    say("skew_above_ps", got["pulse"]["skew_above_ps"])
    path = session.folder / "block_data.json"
    path.write_text(json.dumps(data_doc, indent=1) + "\n")
    note(f"block data: {path}")
    try:
        data = block_data.load(path)
    except block_data.BlockDataError as error:
        note(f"model not run: the block data is refused: {error}")
        return
    table, detail = searched_table(session.folder, path)
    if table is None:
        note(f"model not run: the RTL's search on this corner's ring failed: {detail}")
        return
    say("rtl_landing_worst_pct", table["landing_worst_pct"])
    figures = run.compute(data, table, dual=True, duty_pct=REFERENCE_DUTY_PCT)
    (session.folder / "model_figures.json").write_text(json.dumps(figures, indent=1, default=float) + "\n")
    for name in ("jitter_rms_ps", "jitter_ref_rms_ps", "hop_settle_cycles", "track_bw_mhz",
                 "lock_range_predicted_pct"):
        say(name, figures[name])
    for source, value in figures["jitter_by_source_ps"].items():
        note(f"jitter by source, {source}: {value:.3f} ps rms (model estimate from simulated sensitivities)")
    note(f"model figures: {session.folder / 'model_figures.json'}")
