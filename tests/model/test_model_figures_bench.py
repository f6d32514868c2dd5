import json
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model_inputs  # noqa: E402
from model import figures, run  # noqa: E402
from model.block_data import load  # noqa: E402
from simulate import SimulationFailed  # noqa: E402

EXAMPLE = ROOT / "tests" / "cases" / "model_block_data_example.json"


def measured(doc):
    """What measure_block_data returns, around the example's block data."""
    got = {"noise": {"gamma_rms": 0.3, "gamma_dc": 0.02, "pn_1mhz_dbc_hz": -110.0},
           "bbpd": {"timing_error_ps": 1.0, "seeds": 16},
           "pulse": {"skew_below_ps": 70.0, "skew_above_ps": 70.0}}
    curves = {r: {"slope_at_neutral": 0.8, "slope_neutral_se": 0.01, "neutral_theta": 0.1, "neutral_points": 5,
                  "fit_slope_at_neutral": 0.82} for r in (8, 12, 16)}
    return doc, None, got, curves, {"tuning": 1.0, "busiest_slots": 5}


@pytest.fixture
def bench(tmp_path, monkeypatch):
    data = load(EXAMPLE)
    table = figures.count_search_table(data)
    monkeypatch.setattr(model_inputs, "searched_table", lambda folder, path: (dict(table, landing_worst_pct=0.01),
                                                                              "pass"))
    quick = figures.hop_settle
    monkeypatch.setattr(figures, "hop_settle", lambda *a, **kw: quick(*a, **dict(kw, batch=2, drifts=(0.0,))))
    bandwidth = figures.track_bandwidth
    monkeypatch.setattr(figures, "track_bandwidth", lambda *a, **kw: bandwidth(*a, **dict(kw, batch=12)))
    said, notes = {}, []

    def go(corner, doc):
        session = SimpleNamespace(folder=tmp_path, corner=SimpleNamespace(name=corner))
        model_inputs.model_figures(session, measured(doc), lambda name, value: said.__setitem__(name, value),
                                   notes.append)
        return said, notes, json.loads((tmp_path / "model_figures.json").read_text())
    return go


def test_typical_corner_says_the_judged_figures(bench):
    said, notes, out = bench("tt", json.loads(EXAMPLE.read_text()))
    for name in ("hop_settle_cycles", "track_bw_mhz", "track_bw_estimate_mhz", "jitter_rms_ps", "jitter_ref_rms_ps",
                 "jitter_path_rms_ps", "inj_slope_neutral_r16", "track_bw_k2_mhz", "track_bw_estimate_k13_mhz"):
        assert name in said, name
    assert said["track_bw_mhz"] == said["track_bw_k2_mhz"]
    assert any(n.startswith("hop worst: ") and "seed" in n for n in notes)
    assert any(n.startswith("tracking shifts whose bandwidth passes 1 MHz: ") for n in notes)
    assert any("reference path: pulse_ramp_rise" in n for n in notes)
    assert out["jitter_spectra"]["dbc_per_hz"]


def test_slow_corner_runs_without_noise(bench):
    doc = json.loads(EXAMPLE.read_text())
    doc["corner"] = "ss"
    del doc["noise"]
    said, notes, out = bench("ss", doc)
    assert "hop_settle_cycles" in said and "track_bw_mhz" in said
    assert not any(name.startswith("jitter") for name in said)
    assert any(n.startswith("no jitter at ss") for n in notes)


def test_typical_corner_without_noise_fails(bench):
    doc = json.loads(EXAMPLE.read_text())
    del doc["noise"]
    with pytest.raises(SimulationFailed, match="noise: missing"):
        bench("tt", doc)


def test_model_refused_by_the_bench_when_fit_and_estimate_part(bench):
    doc = json.loads(EXAMPLE.read_text())
    doc["decision_noise"].update(detector_rms_ps=0.02, ring_rms_ps=0.03)
    with pytest.raises(SimulationFailed, match="the model stopped: tracking bandwidth at shift"):
        bench("tt", doc)


def test_phase_noise_plot_from_the_figures(tmp_path, monkeypatch):
    bandwidth = figures.track_bandwidth
    monkeypatch.setattr(figures, "track_bandwidth", lambda *a, **kw: bandwidth(*a, **dict(kw, shifts=(2,), batch=8)))
    data = load(EXAMPLE)
    out = run.compute(data, figures.count_search_table(data), hops=False, speed=False)
    path = tmp_path / "model_figures.json"
    path.write_text(json.dumps(out, default=float))
    png = tmp_path / "pn.png"
    script = ROOT / "doc" / "phase_noise_by_source.py"
    done = subprocess.run([sys.executable, str(script), str(path), "--out", str(png), "--run", "a test"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert png.stat().st_size > 1000
    del out["jitter_spectra"]
    path.write_text(json.dumps(out, default=float))
    done = subprocess.run([sys.executable, str(script), str(path), "--out", str(png)], capture_output=True, text=True)
    assert done.returncode != 0 and "no jitter spectra" in done.stderr
