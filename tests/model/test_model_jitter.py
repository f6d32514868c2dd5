import copy
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import figures, jitter  # noqa: E402
from model.block_data import load, parse  # noqa: E402

EXAMPLE = ROOT / "tests" / "cases" / "model_block_data_example.json"
TWO_PI = 2 * math.pi


def silent_doc():
    """The example with every noise input at zero."""
    doc = json.loads(EXAMPLE.read_text())
    noise = doc["noise"]
    for source in noise["sources"]:
        source["white_a2_per_hz"] = [0.0] * len(source["phase_rad"])
        source["flicker_a2"] = [0.0] * len(source["phase_rad"])
    noise["bias"].update(white_v2_per_hz=0.0, flicker_v2=0.0)
    for entry in noise["reference_path"]:
        entry.update(white_s2_per_hz=0.0, flicker_s2=0.0)
    return doc


def test_reference_profile_points():
    f = np.array([1e4, 1e5, 1e6, 1e7])
    assert list(jitter.reference_profile_dbc(f)) == pytest.approx([-130, -140, -150, -150])


def test_reference_alone_is_n_squared_its_integral():
    data = parse(silent_doc())
    out = jitter.jitter(data, slope=1.0, ratio=16)
    assert out["jitter_rms_ps"] == 0.0
    f = np.logspace(4, math.log10(125e6), 20001)
    phase = 2 * 10 ** (jitter.reference_profile_dbc(f) / 10)
    want = math.sqrt(256 * np.trapezoid(phase, f)) / (TWO_PI * 4e9) * 1e12
    assert out["jitter_ref_rms_ps"] == pytest.approx(want, rel=1e-3)
    # about 0.3 ps: N = 8 at the same output frequency gives half of it
    assert jitter.jitter(data, slope=1.0, ratio=8)["jitter_ref_rms_ps"] == pytest.approx(want / 2, rel=1e-3)


@pytest.mark.parametrize("slope", [0.5, 1.0])
def test_reference_path_first_order_bandwidth(slope):
    doc = silent_doc()
    doc["noise"]["reference_path"][0].update(white_s2_per_hz=1e-34)
    data = parse(doc)
    out = jitter.jitter(data, slope=slope, edges=1)
    # single edge: f_ref / 2 is the Nyquist frequency; the first-order loop passes slope / (2 - slope) of it
    want = (TWO_PI * 4e9) ** 2 * 1e-34 * 125e6 * slope / (2 - slope)
    assert (out["jitter_rms_ps"] * 1e-12 * TWO_PI * 4e9) ** 2 == pytest.approx(want, rel=0.01)
    assert out["jitter_ref_rms_ps"] > 0


def _one_source(gamma, white, flicker, count=1, q_max=5e-15):
    doc = silent_doc()
    noise = doc["noise"]
    phase = np.linspace(0, TWO_PI, 64, endpoint=False)
    noise["isf"] = {"phase_rad": list(phase), "gamma": list(gamma(phase))}
    noise["q_max_c"] = q_max
    noise["sources"] = [{"name": "only", "count": count, "phase_rad": [0.0], "white_a2_per_hz": [white],
                         "flicker_a2": [flicker]}]
    return parse(doc)


@pytest.mark.parametrize("slope", [0.5, 1.0])
def test_ring_white_noise_by_isf(slope):
    c, white, q = 0.4, 1e-23, 5e-15
    data = _one_source(lambda x: np.full(x.shape, c), white, 0.0, q_max=q)
    out = jitter.jitter(data, slope=slope, edges=1)
    # the ring's phase spreads by D per second (S = D / (2 pi^2 f^2)); sampled once a period T and pulled in by
    # (1 - beta') each time, its variance is D T / (1 - (1 - beta')^2)
    diffusion = 2 * math.pi ** 2 * c ** 2 * white / (q ** 2 * TWO_PI ** 2)
    want = diffusion * 4e-9 / (1 - (1 - slope) ** 2)
    got = (out["jitter_rms_ps"] * 1e-12 * TWO_PI * 4e9) ** 2
    assert got == pytest.approx(want, rel=0.02)
    double = jitter.jitter(_one_source(lambda x: np.full(x.shape, c), white, 0.0, count=2, q_max=q), slope, edges=1)
    assert double["jitter_rms_ps"] == pytest.approx(math.sqrt(2) * out["jitter_rms_ps"], rel=1e-9)
    wider = jitter.jitter(_one_source(lambda x: np.full(x.shape, c), white, 0.0, q_max=2 * q), slope, edges=1)
    assert wider["jitter_rms_ps"] == pytest.approx(out["jitter_rms_ps"] / 2, rel=1e-9)


@pytest.mark.parametrize("dual", [False, True])
def test_time_domain_noise_run_agrees(monkeypatch, dual):
    from model.loop import Ring, wrap_half
    slope, diffusion = 0.6, 2e7                   # rad^2/s: about 0.3 ps rms gathered over one period at 4 GHz
    monkeypatch.setattr(Ring, "beta", lambda self, theta, ratio: slope * wrap_half(theta - 1.1))
    data = load(EXAMPLE)
    entry = figures.search_table(data)["entries"][16]
    ring = Ring(data, batch=4000, seed=5, phase=1.1 / TWO_PI)
    ring.set_codes(entry["bank"], entry["fine"])
    ring.drift[:] = 4e9 / ring.f_now[0] - 1.0
    ring.set_codes(entry["bank"], entry["fine"])
    ring.diffusion = diffusion
    skew = float(np.interp(2000.0, data.pulse.interval_ps, data.pulse.skew))
    for _ in range(30):
        ring.rising(entry["trim"], True)
        ring.rest(entry["bank"], entry["fine"], True, dual, entry["trim"], skew)
    measured = float(np.var(wrap_half(ring.theta() - 1.1)))
    interval = 2e-9 if dual else 4e-9
    assert measured == pytest.approx(diffusion * interval / (1 - (1 - slope) ** 2), rel=0.08)
    # the same ring noise as an ISF source through the frequency-domain model
    c, q = 0.4, 5e-15
    white = diffusion * q ** 2 * TWO_PI ** 2 / (2 * math.pi ** 2 * c ** 2)
    out = jitter.jitter(_one_source(lambda x: np.full(x.shape, c), white, 0.0, q_max=q), slope,
                        edges=2 if dual else 1)
    model = (out["jitter_rms_ps"] * 1e-12 * TWO_PI * 4e9) ** 2
    # dual edge: the integral stops at 125 MHz, half of the pulse rate's Nyquist band, which holds
    # (2 / pi) atan((1 + a) / (1 - a)) of a first-order sequence with pole a = 1 - beta'
    pole = 1 - slope
    share = 2 / math.pi * math.atan((1 + pole) / (1 - pole)) if dual else 1.0
    assert model == pytest.approx(measured * share, rel=0.08)


def test_flicker_needs_a_dc_isf():
    odd = jitter.jitter(_one_source(lambda x: 0.5 * np.sin(x), 0.0, 1e-15), 0.8)
    biased = jitter.jitter(_one_source(lambda x: 0.5 * np.sin(x) + 0.05, 0.0, 1e-15), 0.8)
    assert odd["jitter_rms_ps"] < 1e-6 * biased["jitter_rms_ps"]
    assert biased["jitter_rms_ps"] > 0


def test_more_injection_suppresses_ring_noise():
    data = load(EXAMPLE)
    weak = jitter.jitter(data, 0.5)["jitter_by_source_ps"]
    strong = jitter.jitter(data, 1.0)["jitter_by_source_ps"]
    assert strong["ring: dcell inverters"] < weak["ring: dcell inverters"]
    assert strong["reference path: refbuf"] > weak["reference path: refbuf"]


def test_bias_noise_scale():
    doc = silent_doc()
    doc["noise"]["bias"].update(white_v2_per_hz=1e-16)
    one = jitter.jitter(parse(doc), 0.8)["jitter_by_source_ps"]["bias"]
    doc["noise"]["bias"]["sensitivity_hz_per_v"] *= 2
    two = jitter.jitter(parse(doc), 0.8)["jitter_by_source_ps"]["bias"]
    assert two == pytest.approx(2 * one, rel=1e-9)


def test_reference_path_share_apart_from_the_reference():
    doc = silent_doc()
    for entry in doc["noise"]["reference_path"]:
        entry.update(white_s2_per_hz=1e-34)
    out = jitter.jitter(parse(doc), slope=0.8)
    by_source = out["jitter_by_source_ps"]
    # dual edge: each ramp times every other pulse, a quarter of the buffer's power
    assert by_source["reference path: pulse_ramp_rise"] == pytest.approx(by_source["reference path: refbuf"] / 2)
    assert by_source["reference path: pulse_ramp_fall"] == pytest.approx(by_source["reference path: refbuf"] / 2)
    assert out["jitter_path_rms_ps"] == pytest.approx(math.sqrt(1.5) * by_source["reference path: refbuf"])
    assert out["jitter_rms_ps"] == pytest.approx(out["jitter_path_rms_ps"])
    assert out["jitter_ref_rms_ps"] > 0
    single = jitter.jitter(parse(doc), slope=0.8, edges=1)["jitter_by_source_ps"]
    assert single["reference path: pulse_ramp_fall"] == 0.0
    assert single["reference path: pulse_ramp_rise"] == pytest.approx(single["reference path: refbuf"])


def test_one_pulse_in_two_is_a_quarter_of_the_power():
    # white timing noise on the rising pulses alone, through the dual-edge loop, against its share of the PSD
    slope, f_ref, sigma = 0.7, 250e6, 1.0
    rng = np.random.default_rng(4)
    pulses = 400000
    u = np.zeros(pulses)
    u[::2] = sigma * rng.standard_normal(pulses // 2)
    theta = np.zeros(pulses)
    for k in range(1, pulses):
        theta[k] = (1 - slope) * theta[k - 1] + slope * u[k - 1]
    measured = float(np.var(theta[100:]))
    f = np.linspace(1.0, f_ref, 200001)                  # the whole band of the pulse rate 2 f_ref
    low, _ = jitter.transfers(f, slope, f_ref, edges=2)
    psd = 2 * sigma ** 2 / f_ref                          # the rising pulses' own sequence, one-sided
    model = jitter.path_share("pulse_ramp_rise", 2) * np.trapezoid(psd * low, f)
    assert model == pytest.approx(measured, rel=0.03)


def test_spectra_for_the_plot():
    out = jitter.jitter(load(EXAMPLE), slope=0.8, tracking_pole=0.99)
    spectra = out["jitter_spectra"]
    assert len(spectra["f_hz"]) == len(spectra["reference"]) <= 120
    assert set(spectra["dbc_per_hz"]) == set(out["jitter_by_source_ps"])
    assert spectra["f_hz"][0] == pytest.approx(1e4) and spectra["f_hz"][-1] == pytest.approx(125e6)
    assert all(math.isfinite(x) for values in spectra["dbc_per_hz"].values() for x in values)


def test_jitter_stops_without_noise():
    doc = json.loads(EXAMPLE.read_text())
    del doc["noise"]
    with pytest.raises(ValueError, match="noise: missing"):
        jitter.jitter(parse(doc), 0.8)
