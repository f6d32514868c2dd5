import json
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import figures  # noqa: E402
from model.block_data import load, parse  # noqa: E402

EXAMPLE = ROOT / "tests" / "cases" / "model_block_data_example.json"


@pytest.fixture(scope="module")
def data():
    return load(EXAMPLE)


@pytest.fixture(scope="module")
def table(data):
    return figures.count_search_table(data)


@pytest.fixture(scope="module")
def two_shifts(data, table):
    return figures.track_bandwidth(data, table, shifts=(0, 1), judged=0, batch=32)


def test_shifts_are_the_registers():
    regs = (ROOT / "rtl" / "kokinj_regs.sv").read_text()
    reset = re.search(r"KGAIN_0\s*=\s*\d+'d(\d+)", regs)
    top = re.search(r"TRACK_SHIFT_MAX\s*=\s*(?:\d+'d)?(\d+)", regs)
    lowest = re.search(r"TRACK_SHIFT_MIN\s*=\s*(?:\d+'d)?(\d+)", regs)
    assert reset and top, "the KGAIN register's reset value or its refusal not found in the RTL"
    assert figures.TRACK_SHIFT_RESET == int(reset.group(1))
    assert figures.TRACK_SHIFT_MAX == int(top.group(1))
    assert figures.TRACK_SHIFT_MIN == (int(lowest.group(1)) if lowest else 0)
    assert figures.TRACK_SHIFTS[0] == figures.TRACK_SHIFT_MIN and figures.TRACK_SHIFTS[-1] == 13


def test_first_order_fit_with_a_latency():
    k = np.arange(3000)
    tau, delay = 240.0, 9
    response = np.where(k < delay, 0.0, 1.0 - np.exp(-(k - delay) / tau))
    assert figures.first_order_fit(response) == pytest.approx(tau, rel=1e-6)
    # a run shorter than its time constant: the first part of the rise
    slow = np.where(k < delay, 0.0, 1.0 - np.exp(-(k - delay) / 40000.0))
    assert figures.first_order_fit(slow) == pytest.approx(40000.0, rel=1e-6)
    with pytest.raises(ValueError, match="too short"):
        figures.first_order_fit(np.zeros(10))


def test_bandwidth_of_the_discrete_pole():
    # a slow pole: f3dB = f_ref / (2 pi tau)
    assert figures.bandwidth_hz(1000.0, 250e6) == pytest.approx(250e6 / (2 * math.pi * 1000), rel=1e-3)


def test_estimate_halves_with_each_shift(two_shifts):
    rows = two_shifts["track_bw_by_gain"]
    assert rows[0]["estimate_mhz"] == pytest.approx(2 * rows[1]["estimate_mhz"])
    assert rows[0]["fit_mhz"] / rows[1]["fit_mhz"] == pytest.approx(2.0, rel=0.25)
    for row in rows.values():
        assert 0.5 <= row["fit_mhz"] / row["estimate_mhz"] <= 2.0
        assert row["fit_mhz"] == max(row["by_position_mhz"].values())
        assert set(row["by_position_mhz"]) == set(figures.TRACK_POSITIONS)


def test_noise_per_decision_is_the_block_datas(data, two_shifts):
    assert two_shifts["track_sigma_ps"] == pytest.approx(data.decision_noise.rms_ps)
    assert data.decision_noise.rms_ps != data.detector.sigma_ps


def test_step_passes_the_dead_band(two_shifts):
    steps = two_shifts["track_step_ps"]
    sigma, slope, code = two_shifts["track_sigma_ps"], two_shifts["track_slope"], two_shifts["track_skew_step_ps"]
    assert steps[0.0] == pytest.approx(0.5 * sigma)
    assert steps[0.5] == pytest.approx(0.5 * code / (2 - slope) + 0.5 * sigma)
    assert steps[-0.5] == steps[0.5]


def test_gains_over_the_limit_are_listed(data, table, monkeypatch):
    monkeypatch.setattr(figures, "TRACK_BW_MAX_MHZ", 0.1)
    out = figures.track_bandwidth(data, table, shifts=(0, 3), judged=0, batch=16)
    assert out["track_gains_over_1mhz"] == [0]


def test_fit_far_from_the_estimate_stops_the_model(table):
    # decisions ten times quieter than a skew code: the skew loop's dither leaves the two edges a code apart
    # for whole windows and the tracking crawls in the dead band
    doc = json.loads(EXAMPLE.read_text())
    doc["decision_noise"].update(detector_rms_ps=0.03, ring_rms_ps=0.05)
    with pytest.raises(ValueError, match="more than a factor of two apart"):
        figures.track_bandwidth(parse(doc), table, shifts=(2,), judged=2, batch=16)


def test_no_rise_at_any_position_stops_the_model(data, table, monkeypatch):
    def stuck(response, start=0):
        raise ValueError("tracking step response too short to fit")
    monkeypatch.setattr(figures, "first_order_fit", stuck)
    with pytest.raises(ValueError, match="shift 2: the drift does not follow the step at any position"):
        figures.track_bandwidth(data, table, shifts=(2,), judged=2, batch=4)
