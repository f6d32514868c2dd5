import copy
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import block_data  # noqa: E402
from model.block_data import BlockDataError, parse, ring_section  # noqa: E402

EXAMPLE = ROOT / "tests" / "cases" / "model_block_data_example.json"


@pytest.fixture
def doc():
    return json.loads(EXAMPLE.read_text())


def test_example_loads(doc):
    data = parse(doc)
    assert data.corner == "tt"
    assert sorted(data.injection.curves) == [8, 12, 16]


# ---- missing and garbled figures ----------------------------------------------------------------

def _drop(doc, path):
    *head, last = path.split(".")
    node = doc
    for key in head:
        node = node[key]
    del node[last]


@pytest.mark.parametrize("path", ["corner", "f_ref_hz", "ring.f_fine0_hz", "injection.width_ps", "detector.sigma_ps",
                                  "pulse.interval_ps", "pulse.rclk_delay_ps", "noise.q_max_c", "noise.isf.gamma",
                                  "noise.bias.sensitivity_hz_per_v", "noise.reference_path",
                                  "decision_noise.detector_rms_ps", "decision_noise.ring_rms_ps",
                                  "decision_noise.source", "ring.temperature_drift.cold_frac",
                                  "ring.temperature_drift.hot_frac", "ring.temperature_drift.codes"])
def test_missing_figure_is_named(doc, path):
    _drop(doc, path)
    with pytest.raises(BlockDataError, match=path.replace(".", r"\.")):
        parse(doc)


def test_missing_ratio_is_named(doc):
    doc["injection"]["curves"] = [c for c in doc["injection"]["curves"] if c["ratio"] != 12]
    with pytest.raises(BlockDataError, match="injection.curves: no entry for ratio 12"):
        parse(doc)


@pytest.mark.parametrize("edit, match", [
    (lambda d: d["injection"]["curves"][0]["beta_rad"].__setitem__(3, "nan"), r"injection\.curves\[0\]\.beta_rad\[3\]"),
    (lambda d: d["injection"]["curves"][1]["beta_rad"].pop(), r"injection\.curves\[1\]\.beta_rad: 23 values"),
    (lambda d: d["detector"]["null"][2]["null_ps"].reverse(), r"detector\.null\[2\]\.null_ps: must rise"),
    (lambda d: d["detector"]["null"][1].__setitem__("null_ps", d["detector"]["null"][1]["null_ps"][:64]),
     r"detector\.null\[1\]\.null_ps: 64 values, 256 expected"),
    (lambda d: d["ring"].__setitem__("f_fine1023_hz", d["ring"]["f_fine0_hz"]), r"ring\.f_fine1023_hz"),
    (lambda d: d["ring"]["f_fine0_hz"].reverse(), r"ring\.f_fine"),
    (lambda d: d["pulse"]["interval_ps"].reverse(), r"pulse\.interval_ps: must rise"),
    (lambda d: d["noise"]["sources"][0].__setitem__("white_a2_per_hz", [1e-23]), r"noise\.sources\[0\]\.white_a2"),
    (lambda d: d.__setitem__("schema", "kokinj.block_data.0"), "schema"),
    (lambda d: d["noise"].__setitem__("q_max_c", None), r"noise\.q_max_c"),
    (lambda d: d["noise"].__setitem__("reference_path", []), r"noise\.reference_path: not a non-empty list"),
    (lambda d: d["noise"]["reference_path"].pop(0), r"noise\.reference_path: no source 'refbuf'"),
    (lambda d: d["noise"].__setitem__("sources", []), r"noise\.sources: not a non-empty list"),
    (lambda d: d["decision_noise"].__setitem__("ring_rms_ps", 0.0), r"decision_noise\.ring_rms_ps: must be above"),
    (lambda d: d["decision_noise"].__setitem__("source", ""), r"decision_noise\.source"),
    (lambda d: d["ring"]["temperature_drift"]["codes"].append([3]), r"ring\.temperature_drift\.codes\[2\]"),
    (lambda d: d["ring"]["temperature_drift"].__setitem__("hot_frac", "-4 %"), r"ring\.temperature_drift\.hot_frac"),
])
def test_garbled_figure_is_named(doc, edit, match):
    edit(doc)
    with pytest.raises(BlockDataError, match=match):
        parse(doc)


def test_command_line_fails_with_the_name(tmp_path, doc):
    _drop(doc, "detector.sigma_ps")
    path = tmp_path / "broken.json"
    path.write_text(json.dumps(doc))
    for module in ("model.block_data", "model"):
        run = subprocess.run([sys.executable, "-m", module, str(path)], cwd=ROOT, capture_output=True, text=True)
        assert run.returncode == 2
        assert "detector.sigma_ps" in run.stderr
    run = subprocess.run([sys.executable, "-m", "model.block_data", str(tmp_path / "absent.json")], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 2 and "absent.json" in run.stderr
    (tmp_path / "half.json").write_text(EXAMPLE.read_text()[:500])
    run = subprocess.run([sys.executable, "-m", "model", str(tmp_path / "half.json")], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 2 and "not JSON" in run.stderr


def test_schema_one_is_refused(doc):
    assert block_data.SCHEMA == "kokinj.block_data.2"
    doc["schema"] = "kokinj.block_data.1"
    with pytest.raises(BlockDataError, match="kokinj.block_data.2' expected"):
        parse(doc)


def test_noise_is_optional_until_the_jitter_asks_for_it(doc):
    del doc["noise"]
    data = parse(doc)
    assert data.noise is None
    with pytest.raises(BlockDataError, match="noise: missing"):
        data.require_noise()
    assert data.decision_noise.rms_ps == pytest.approx(math.hypot(0.15, 0.4))
    assert data.ring.temperature_drift.span() == (-0.05, -0.025, 0.0, 0.015, 0.03)


def _model(tmp_path, doc, *args):
    path = tmp_path / "data.json"
    path.write_text(json.dumps(doc))
    return subprocess.run([sys.executable, "-m", "model", str(path), *args], cwd=ROOT, capture_output=True,
                          text=True)


def test_command_stops_on_a_missing_noise_source(tmp_path, doc):
    doc["noise"]["reference_path"] = [e for e in doc["noise"]["reference_path"] if e["name"] != "pulse_ramp_fall"]
    run = _model(tmp_path, doc, "--skip-hops")
    assert run.returncode == 2
    assert "noise.reference_path: no source 'pulse_ramp_fall'" in run.stderr
    doc["noise"]["reference_path"] = []
    run = _model(tmp_path, doc, "--skip-hops")
    assert run.returncode == 2 and "noise.reference_path: not a non-empty list" in run.stderr
    del doc["noise"]
    run = _model(tmp_path, doc, "--skip-hops")
    assert run.returncode == 2 and "noise: missing" in run.stderr


def test_command_stops_on_a_garbled_curve(tmp_path, doc):
    beta = doc["injection"]["curves"][2]["beta_rad"]
    doc["injection"]["curves"][2]["beta_rad"] = beta[:5] + ["0.3 rad"] + beta[6:]
    run = _model(tmp_path, doc, "--skip-hops", "--no-jitter")
    assert run.returncode == 2 and "injection.curves[2].beta_rad[5]: not a finite number" in run.stderr
    doc["injection"]["curves"][2]["beta_rad"] = [abs(x) + 0.01 for x in beta]
    run = _model(tmp_path, doc, "--skip-hops", "--no-jitter")
    assert run.returncode == 2 and "no zero crossing" in run.stderr


# ---- the detector ----------------------------------------------------------------------------------

def test_null_of_each_tap_is_a_stage_apart(doc):
    detector = parse(doc).detector
    stored = {row["ratio"]: row["null_ps"] for row in doc["detector"]["null"]}
    assert detector.null(200, 12) == pytest.approx(stored[12][200] * 1e-12)
    assert detector.null(200, 12, tap=2) == detector.null(200, 12)
    for ratio in (8, 10, 16):
        stage = 1 / (8 * ratio * 250e6)
        for tap in range(4):
            assert detector.null(17, ratio, tap) - detector.null(17, ratio) == pytest.approx((2 - tap) * stage)
    # between the stored ratios linear in the ratio; every code at once
    assert detector.null(255, 10) == pytest.approx(0.5 * (stored[8][255] + stored[12][255]) * 1e-12)
    codes = np.arange(256)
    assert detector.null(codes, 16, 1) == pytest.approx([detector.null(c, 16, 1) for c in codes])


# ---- the ring ---------------------------------------------------------------------------------

def test_ring_codes_slow_the_ring(doc):
    ring = parse(doc).ring
    assert ring.frequency(40, 0) > ring.frequency(40, 1) > ring.frequency(40, 1023) > ring.frequency(41, 1023)
    assert ring.frequency(40, 0) > ring.frequency(41, 0)
    assert ring.frequency(40, 0, drift=0.01) == pytest.approx(1.01 * ring.frequency(40, 0), rel=1e-12)
    assert ring.frequency(40, 1023) == pytest.approx(doc["ring"]["f_fine1023_hz"][40], rel=1e-9)


def test_ring_section_from_tuning_table():
    f0 = [math.nan] * 128
    f1 = [math.nan] * 128
    for n, (a, b) in {10: (5.0e9, 4.9e9), 11: (4.95e9, 4.85e9), 40: (4.0e9, 3.93e9)}.items():
        f0[n], f1[n] = a, b
    f1[20] = 4.5e9                                          # one end alone is not a measured code
    table = {"f_fine0_hz": f0, "f_fine1023_hz": f1,
             "fine": [{"bank": 40, "weight": [1e-5 * 2 ** b for b in range(10)], "range": 0.0175}]}
    section = ring_section(table, {"cold_frac": 0.02, "hot_frac": -0.04, "codes": [(40, 512)]})
    assert section["bank"] == [10, 11, 40]
    assert section["f_fine1023_hz"] == [4.9e9, 4.85e9, 3.93e9]
    doc = json.loads(EXAMPLE.read_text())
    doc["ring"] = section
    ring = parse(doc).ring
    assert ring.temperature_drift.codes == [(40, 512)]
    # unmeasured codes interpolate in period
    assert 1 / ring.frequency(25, 0) == pytest.approx(0.5 * (1 / 4.95e9 + 1 / 4.0e9), rel=1e-9)
    assert ring.frequency(40, 1023) == pytest.approx(3.93e9, rel=1e-9)
    # the measured bit weights shape the fine word: bit 9 against bit 0
    loads = ring.bit_loads(40)
    assert loads[9] / loads[0] == pytest.approx(512, rel=0.01)


def test_command_runs_and_refuses_a_broken_table(tmp_path):
    table = tmp_path / "table.json"
    table.write_text(json.dumps({"entries": {"8": {"bank": 3}}}))
    run = subprocess.run([sys.executable, "-m", "model", str(EXAMPLE), "--table", str(table)], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 2 and "entry 8.fine" in run.stderr
    out = tmp_path / "figures.json"
    run = subprocess.run([sys.executable, "-m", "model", str(EXAMPLE), "--skip-hops", "--out", str(out)], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    figures = json.loads(out.read_text())
    for key in ("track_bw_mhz", "track_bw_estimate_mhz", "lock_range_predicted_pct", "phase_step_error_ps",
                "jitter_rms_ps", "jitter_ref_rms_ps", "jitter_path_rms_ps", "speed_ring_step_cycles_per_s"):
        assert math.isfinite(figures[key] if not isinstance(figures[key], list) else figures[key][0])
    assert "hop_settle_cycles" not in figures
    assert sorted(int(k) for k in figures["track_bw_by_gain"]) == list(range(14))
    assert isinstance(figures["track_gains_over_1mhz"], list)
    assert {"reference path: refbuf", "reference path: pulse_ramp_rise",
            "reference path: pulse_ramp_fall"} <= set(figures["jitter_by_source_ps"])


def test_command_without_jitter_needs_no_noise(tmp_path, doc):
    del doc["noise"]
    out = tmp_path / "figures.json"
    run = _model(tmp_path, doc, "--skip-hops", "--no-jitter", "--out", str(out))
    assert run.returncode == 0, run.stderr
    figures = json.loads(out.read_text())
    assert figures["track_bw_mhz"] > 0 and "jitter_rms_ps" not in figures


# ---- injection curve between samples ---------------------------------------------------------------

def test_beta_is_straight_between_samples_and_wraps_at_pi():
    theta = [-1.0, 0.0, 1.0, 1.0 + math.pi]         # the last folds onto 1.0
    beta = [-0.4, 0.2, 0.8, 0.8]
    x, y = block_data.periodic_samples(theta, beta)
    assert list(np.round(x, 6)) == [-1.0, 0.0, 1.0]
    assert list(y) == [-0.4, 0.2, 0.8]
    assert block_data.periodic_linear(x, y, -0.5) == pytest.approx(-0.1)
    assert block_data.periodic_linear(x, y, 0.5) == pytest.approx(0.5)
    # across the wrap: from 0.8 at 1.0 to -0.4 at -1.0 + pi
    gap = math.pi - 2.0
    assert block_data.periodic_linear(x, y, 1.0 + gap / 4) == pytest.approx(0.8 - 1.2 / 4)
    assert block_data.periodic_linear(x, y, 1.0 + gap / 4 - math.pi) == pytest.approx(0.8 - 1.2 / 4)


def test_repeated_phases_are_averaged_and_the_gap_reported(doc):
    x, y = block_data.periodic_samples([0.3, 0.3 + math.pi, -0.2, 0.9], [0.1, 0.3, -0.1, 0.5])
    assert list(np.round(x, 6)) == [-0.2, 0.3, 0.9]
    assert y[1] == pytest.approx(0.2)
    curve = doc["injection"]["curves"][0]
    curve["theta_rad"] = [-1.2, -0.6, 0.0, 0.6, 1.2, 0.3, -0.3, 0.9]
    curve["beta_rad"] = [-0.3, -0.2, 0.1, 0.5, 0.2, 0.3, -0.05, 0.4]
    data = parse(doc)
    assert data.injection.largest_gap(curve["ratio"]) == pytest.approx(math.pi - 2.4)
