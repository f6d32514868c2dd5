import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import figures  # noqa: E402
from model.block_data import load  # noqa: E402

EXAMPLE = ROOT / "tests" / "cases" / "model_block_data_example.json"
PNG_MAX_BYTES = 80_000


def plot(script, *args):
    return subprocess.run([sys.executable, str(ROOT / "doc" / script), *map(str, args)], capture_output=True,
                          text=True)


def corner_folder(run_dir, corner):
    folder = run_dir / "spec" / "blocks" / corner
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def assert_png(done, png):
    assert done.returncode == 0, done.stderr
    assert 1000 < png.stat().st_size < PNG_MAX_BYTES


def assert_stops(done, *words):
    assert done.returncode != 0
    assert "Traceback" not in done.stderr
    for word in words:
        assert word in done.stderr


@pytest.fixture
def example_run(tmp_path):
    """The example block data as a run's tt and ff."""
    for corner in ("tt", "ff"):
        shutil.copy(EXAMPLE, corner_folder(tmp_path, corner) / "block_data.json")
    return tmp_path


# TUNING CURVES

def tuning_doc(scale):
    bank = [0, 16, 32, 48, 64, 96, 127]
    f0 = [scale * 6e9 / (1 + 0.02 * b) for b in bank]
    f1 = [0.95 * f for f in f0]
    f0[2], f1[4] = None, math.nan                                 # unmeasured codes
    return {"ring": {"bank": bank, "f_fine0_hz": f0, "f_fine1023_hz": f1}}


def test_tuning_curves_skip_unmeasured_codes(tmp_path):
    for corner, scale in (("tt", 1.0), ("ss", 0.7)):
        (corner_folder(tmp_path, corner) / "block_data.json").write_text(json.dumps(tuning_doc(scale)))
    png = tmp_path / "tuning.png"
    done = plot("tuning_curves.py", "--run-dir", tmp_path, "--corners", "tt,ss", "--out", png, "--run", "a test")
    assert_png(done, png)
    assert "tt, ss" in done.stdout


def test_tuning_curves_stop_on_a_missing_or_garbled_file(tmp_path):
    png = tmp_path / "tuning.png"
    done = plot("tuning_curves.py", "--run-dir", tmp_path, "--corners", "ss", "--out", png)
    assert_stops(done, "ss/block_data.json")
    path = corner_folder(tmp_path, "ss") / "block_data.json"
    path.write_text('{"ring": {"bank": [0, 1]')
    assert_stops(plot("tuning_curves.py", "--run-dir", tmp_path, "--corners", "ss", "--out", png), str(path))
    doc = tuning_doc(1.0)
    doc["ring"]["f_fine1023_hz"].pop()
    path.write_text(json.dumps(doc))
    assert_stops(plot("tuning_curves.py", "--run-dir", tmp_path, "--corners", "ss", "--out", png), "length")
    doc = tuning_doc(1.0)
    doc["ring"]["f_fine0_hz"][1] = "fast"
    path.write_text(json.dumps(doc))
    assert_stops(plot("tuning_curves.py", "--run-dir", tmp_path, "--corners", "ss", "--out", png), "not a number")
    assert not png.exists()


# INJECTION CURVES

def test_injection_curves_with_and_without_neutral_points(example_run):
    nulls = [{"ratio": n, "neutral_rad": 0.1 + 0.01 * n, "null_rad": 0.1} for n in figures.HOP_RATIOS]
    (example_run / "spec" / "blocks" / "tt" / "model_figures.json").write_text(json.dumps({"hop_nulls": nulls}))
    png = example_run / "injection.png"
    done = plot("injection_curves.py", "--run-dir", example_run, "--corners", "tt,ff", "--out", png)
    assert_png(done, png)


def test_injection_curves_stop_on_a_missing_or_garbled_file(example_run):
    png = example_run / "injection.png"
    done = plot("injection_curves.py", "--run-dir", example_run, "--corners", "ss", "--out", png)
    assert_stops(done, "ss/block_data.json")
    doc = json.loads(EXAMPLE.read_text())
    del doc["injection"]["curves"][1]["beta_rad"]
    path = example_run / "spec" / "blocks" / "ff" / "block_data.json"
    path.write_text(json.dumps(doc))
    done = plot("injection_curves.py", "--run-dir", example_run, "--corners", "ff", "--out", png)
    assert_stops(done, str(path), "beta_rad")
    figures_path = example_run / "spec" / "blocks" / "tt" / "model_figures.json"
    figures_path.write_text(json.dumps({"hop_nulls": [{"ratio": 8, "neutral_rad": "none"}]}))
    done = plot("injection_curves.py", "--run-dir", example_run, "--corners", "tt", "--out", png)
    assert_stops(done, str(figures_path), "garbled")
    assert not png.exists()


# HOP IN THE MODEL

SHORT_HOP = ("--corner", "tt", "--rings", "2", "--before", "8", "--after", "16")


def test_hop_plot_on_a_table_and_a_second_trace(example_run):
    table = figures.search_table(load(EXAMPLE))
    (example_run / "spec" / "blocks" / "tt" / "table_rtl.json").write_text(json.dumps(table))
    trace = example_run / "transistors.csv"
    trace.write_text("cycle,freq_error_ppm,phase_error_ps\n-2,0.5,0.2\n0,900000,30\n1,-800,-4\n5,0.1,0.3\n")
    png = example_run / "hop.png"
    done = plot("hop_model.py", "--run-dir", example_run, *SHORT_HOP, "--transistor-trace", trace, "--out", png)
    assert_png(done, png)
    done = plot("hop_model.py", "--run-dir", example_run, *SHORT_HOP, "--search", "count", "--out", png)
    assert_png(done, png)


def test_hop_plot_stops_on_a_missing_or_garbled_file(example_run):
    png = example_run / "hop.png"
    done = plot("hop_model.py", "--run-dir", example_run, *SHORT_HOP, "--out", png)
    assert_stops(done, "table_rtl.json")
    table = example_run / "spec" / "blocks" / "tt" / "table_rtl.json"
    table.write_text('{"entries": {"8": {"bank": 3}}}')
    done = plot("hop_model.py", "--run-dir", example_run, *SHORT_HOP, "--out", png)
    assert_stops(done, str(table), "entry 8")
    (example_run / "spec" / "blocks" / "tt" / "block_data.json").write_text("{")
    done = plot("hop_model.py", "--run-dir", example_run, *SHORT_HOP, "--search", "count", "--out", png)
    assert_stops(done, "tt/block_data.json")
    trace = example_run / "transistors.csv"
    trace.write_text("cycle,freq_error_ppm,phase_error_ps\n0,fast,1\n")
    done = plot("hop_model.py", "--run-dir", example_run, "--corner", "ff", "--search", "count",
                "--transistor-trace", trace, "--out", png)
    assert_stops(done, str(trace))
    done = plot("hop_model.py", "--run-dir", example_run, "--corner", "ff", "--search", "count",
                "--transistor-trace", example_run / "none.csv", "--out", png)
    assert_stops(done, "none.csv")
    assert not png.exists()
