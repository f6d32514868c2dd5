import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import ring_noise  # noqa: E402
import ring_tuning  # noqa: E402
from simulate import SimulationFailed  # noqa: E402

PERIOD = 250e-12
Q_MAX = 38e-15


def gamma_true(x):
    return 0.12 + 0.55 * np.sin(x + 0.4) - 0.15 * np.cos(2 * x)


def kicked_crossings(times, charge, q_max=Q_MAX, period=PERIOD, jitter=0.0, seed=5, stop_after=None):
    """Rising crossings of a ring whose phase jumps by gamma_true(x) charge / q_max at each kick (x: the
    kick's phase after the last crossing), with optional white timing noise."""
    rng = np.random.default_rng(seed)
    xs, phase, t, k = [], 0.0, 0.0, 0
    end = times[-1] + 9 * period
    m = 0
    while True:
        crossing = (m - phase / (2 * np.pi)) * period
        while k < len(times) and times[k] < crossing:
            x = np.mod(2 * np.pi * times[k] / period + phase, 2 * np.pi)
            phase += gamma_true(x) * charge / q_max
            k += 1
            crossing = (m - phase / (2 * np.pi)) * period
        if crossing > end or (stop_after is not None and crossing > stop_after):
            break
        xs.append(crossing + jitter * rng.standard_normal())
        m += 1
    return np.array(xs)


def synthetic_kicks(count=32, fraction=0.01, jitter=5e-15):
    times = ring_noise.kick_times(6.3 * PERIOD, PERIOD, count, 8)
    charge = fraction * Q_MAX
    xs = kicked_crossings(times, charge, jitter=jitter)
    return times, charge, xs


# ---- ISF ----------------------------------------------------------------------------------------------------

def test_sinusoidal_isf_recovered_from_kicks():
    times, charge, xs = synthetic_kicks()
    x, dphi = ring_noise.kick_response(xs, times, PERIOD)
    fit = ring_noise.isf_from_kicks(x, dphi, charge, Q_MAX)
    grid = np.linspace(0, 2 * np.pi, 720, endpoint=False)
    want_rms = float(np.sqrt(np.mean(gamma_true(grid) ** 2)))
    assert fit["gamma_rms"] == pytest.approx(want_rms, rel=0.05)
    assert fit["gamma_dc"] == pytest.approx(0.12, abs=0.02)
    # phase of the first harmonic: 0.55 sin(x + 0.4), so its peak sits at x = pi/2 - 0.4
    peak = grid[np.argmax(ring_noise.fourier_eval(fit["coef"], grid))]
    assert abs(np.angle(np.exp(1j * (peak - (np.pi / 2 - 0.4 + 0.0))))) < 0.35


def test_kick_phases_fill_the_cycle():
    times, charge, xs = synthetic_kicks()
    x, _ = ring_noise.kick_response(xs, times, PERIOD)
    assert np.all((x >= 0) & (x < 2 * np.pi))
    assert np.max(np.diff(np.sort(x))) < 0.5


def test_isf_sign_follows_the_phase_shift():
    times, charge, xs = synthetic_kicks(jitter=0.0)
    x, dphi = ring_noise.kick_response(xs, times, PERIOD)
    np.testing.assert_allclose(dphi, gamma_true(x) * charge / Q_MAX, atol=2e-5)
    flipped = ring_noise.isf_from_kicks(x, -dphi, charge, Q_MAX)
    assert flipped["gamma_dc"] == pytest.approx(-0.12, abs=0.01)


def test_q_max_factor_of_two_is_caught():
    times, charge, xs = synthetic_kicks(jitter=0.0)
    x, dphi = ring_noise.kick_response(xs, times, PERIOD)
    right = ring_noise.isf_from_kicks(x, dphi, charge, Q_MAX)
    wrong = ring_noise.isf_from_kicks(x, dphi, charge, 2 * Q_MAX)
    grid = np.linspace(0, 2 * np.pi, 720, endpoint=False)
    want_rms = float(np.sqrt(np.mean(gamma_true(grid) ** 2)))
    assert right["gamma_rms"] == pytest.approx(want_rms, rel=0.03)
    assert wrong["gamma_rms"] / want_rms == pytest.approx(2.0, rel=0.03)
    white = 1e-23
    low = ring_noise.phase_noise_dbc(1e6, Q_MAX, white, 0.0)[0]
    high = ring_noise.phase_noise_dbc(1e6, 2 * Q_MAX, white, 0.0)[0]
    assert low - high == pytest.approx(20 * math.log10(2), abs=0.01)


def test_two_kick_sizes_agree_when_linear():
    fits = []
    for fraction in (0.005, 0.01):
        times, charge, xs = synthetic_kicks(fraction=fraction, jitter=5e-15)
        x, dphi = ring_noise.kick_response(xs, times, PERIOD)
        fits.append(ring_noise.isf_from_kicks(x, dphi, charge, Q_MAX))
    assert fits[0]["gamma_rms"] == pytest.approx(fits[1]["gamma_rms"], rel=0.05)


def test_stopped_ring_fails():
    times = ring_noise.kick_times(6.3 * PERIOD, PERIOD, 16, 8)
    xs = kicked_crossings(times, 0.01 * Q_MAX, stop_after=times[8])
    with pytest.raises(SimulationFailed):
        ring_noise.kick_response(xs, times, PERIOD)


def test_garbled_isf_input_fails():
    x = np.linspace(0, 2 * np.pi, 20, endpoint=False)
    y = np.sin(x)
    y[3] = np.nan
    with pytest.raises(ValueError):
        ring_noise.isf_from_kicks(x, y, 1e-16, Q_MAX)
    with pytest.raises(ValueError):
        ring_noise.isf_from_kicks(x[:5], np.sin(x[:5]), 1e-16, Q_MAX)
    with pytest.raises(ValueError):
        ring_noise.isf_from_kicks(x, np.sin(x), 1e-16, 0.0)
    with pytest.raises(ValueError):
        ring_noise.isf_from_kicks(x, np.sin(x)[:-1], 1e-16, Q_MAX)


# ---- DEVICE NOISE AND SOURCES -------------------------------------------------------------------------------

def test_white_and_flicker_split():
    f = np.array(ring_noise.NOISE_FREQS)
    white, flicker = 3e-23, 2e-16
    w, fl, e = ring_noise.white_and_flicker(f, white + flicker / f)
    assert w == pytest.approx(white, rel=0.01)
    assert fl == pytest.approx(flicker, rel=0.01)
    assert e == pytest.approx(1.0, abs=0.02)


def test_effective_sources_known_answers():
    x = 2 * np.pi * np.arange(16) / 16

    def points(white, flicker):
        return [{"x": float(a), "white": float(w), "devices": {"d": {"flicker": float(f)}},
                 "rest": {"flicker": 0.0}} for a, w, f in zip(x, white, flicker)]
    flat = [0.5, 0, 0, 0, 0, 0, 0, 0, 0]
    white, flicker = ring_noise.effective_sources(flat, points(np.full(16, 2e-23), np.full(16, 1e-16)))
    assert white == pytest.approx(8 * 0.25 * 2e-23, rel=1e-6)
    assert flicker == pytest.approx(8 * 0.25 * 1e-16, rel=1e-6)
    # a zero-mean ISF against a steady flicker source gives no flicker, but does take the white
    sine = [0.0, 0.0, 0.6, 0, 0, 0, 0, 0, 0]
    white, flicker = ring_noise.effective_sources(sine, points(np.full(16, 2e-23), np.full(16, 1e-16)))
    assert flicker == pytest.approx(0.0, abs=1e-30)
    assert white == pytest.approx(8 * 0.18 * 2e-23, rel=1e-6)
    # the same ISF against a source that is on only where Gamma is positive: flicker returns
    on = (np.sin(x) > 0).astype(float) * 1e-16
    _, flicker = ring_noise.effective_sources(sine, points(np.full(16, 2e-23), on))
    assert flicker > 0.1 * 8 * 0.25 * 1e-16 * 0.6 ** 2


def test_phase_noise_known_answer():
    # L = Gamma_rms^2 S / (2 q_max^2 w^2) for white noise; here white already holds Gamma^2 S
    q, s, f = 40e-15, 1e-23, 1e6
    want = 10 * math.log10(s / (2 * q ** 2 * (2 * math.pi * f) ** 2))
    assert ring_noise.phase_noise_dbc(f, q, s, 0.0)[0] == pytest.approx(want, abs=1e-9)
    # bias: K^2 S_i / f^2, halved
    k, si = 2e12, 1e-22
    total, ring, bias = ring_noise.phase_noise_dbc(f, q, 0.0, 0.0, k, si, 0.0)
    assert bias == pytest.approx(10 * math.log10(0.5 * k ** 2 * si / f ** 2), abs=1e-9)
    with pytest.raises(ValueError):
        ring_noise.phase_noise_dbc(f, -q, s, 0.0)


def test_garbled_spectrum_fails():
    f = np.array(ring_noise.NOISE_FREQS)
    psd = 3e-23 + 2e-16 / f
    psd[2] = np.nan
    with pytest.raises(SimulationFailed):
        ring_noise.white_and_flicker(f, psd)
    with pytest.raises(SimulationFailed):
        ring_noise.white_and_flicker(f, -np.abs(psd))


def test_white_only_has_no_flicker():
    f = np.array(ring_noise.NOISE_FREQS)
    w, fl, e = ring_noise.white_and_flicker(f, np.full(len(f), 3e-23))
    assert w == pytest.approx(3e-23) and fl == 0.0 and math.isnan(e)


def test_garbled_noise_file_fails(tmp_path):
    bad = tmp_path / "n.txt"
    bad.write_text("1e3 1e-10\n1e4 3e-11\n")
    with pytest.raises(SimulationFailed):
        ring_noise._read_spectra(bad, 1)


# ---- INJECTION CURVE ----------------------------------------------------------------------------------------

def skewed_curve(theta, offset=0.5, amplitude=1.0, shift=0.3):
    return offset + amplitude * np.sin(2 * (np.asarray(theta) - shift))


def test_dual_edge_figures_known_curve():
    theta = np.array(ring_tuning.dual_edge_phases(16))
    beta = skewed_curve(theta)
    fig = ring_tuning.injection_figures(theta, beta, 16)
    assert fig["fit_beta_max"] == pytest.approx(1.5, abs=1e-3)
    assert fig["fit_beta_min"] == pytest.approx(-0.5, abs=1e-3)
    # dual edge: two corrections a reference cycle
    assert fig["dual_below_pct"] == pytest.approx(100 * 1.5 / (np.pi * 16), rel=1e-3)
    assert fig["dual_above_pct"] == pytest.approx(100 * 0.5 / (np.pi * 16), rel=1e-3)
    assert fig["reference_below_pct"] == pytest.approx(fig["dual_below_pct"] / 2, rel=0.02)
    # rising zero: sin(2 u) = -1/2 on the rising side, u = -pi/12; slope 2 cos(pi/6)
    assert fig["neutral_theta"] == pytest.approx(np.mod(0.3 - np.pi / 12, np.pi), abs=1e-3)
    assert fig["slope_at_neutral"] == pytest.approx(2 * np.cos(np.pi / 6), rel=1e-3)
    assert not fig["slope_in_budget"]
    assert fig["fit_residual"] < 1e-9


def test_dual_edge_figures_mirrored_curve():
    theta = np.array(ring_tuning.dual_edge_phases(16))
    fig = ring_tuning.injection_figures(theta, skewed_curve(theta, offset=-0.5), 12)
    assert fig["fit_beta_max"] == pytest.approx(0.5, abs=1e-3)
    assert fig["fit_beta_min"] == pytest.approx(-1.5, abs=1e-3)
    assert fig["dual_above_pct"] > fig["dual_below_pct"]
    small = ring_tuning.injection_figures(theta, skewed_curve(theta, offset=0.0, amplitude=0.45), 12)
    assert small["slope_at_neutral"] == pytest.approx(0.9, rel=1e-3)
    assert small["slope_in_budget"]


def test_curve_that_is_not_pi_periodic_shows_in_residual():
    theta = np.array(ring_tuning.dual_edge_phases(16))
    beta = skewed_curve(theta) + 0.3 * np.cos(theta)
    fig = ring_tuning.injection_figures(theta, beta, 16)
    assert fig["fit_residual"] > 0.15


def test_dual_edge_phases_fold_to_distinct_points():
    phases = np.array(ring_tuning.dual_edge_phases(16))
    folded = np.sort(np.mod(phases, np.pi))
    np.testing.assert_allclose(np.diff(folded), np.pi / 16, atol=1e-12)
    assert np.sum(phases >= np.pi) == 8


def test_garbled_curve_fails():
    theta = np.array(ring_tuning.dual_edge_phases(16))
    beta = skewed_curve(theta)
    beta[4] = np.nan
    with pytest.raises(ValueError):
        ring_tuning.injection_figures(theta, beta, 16)
    with pytest.raises(ValueError):
        ring_tuning.injection_figures(theta[:10], skewed_curve(theta), 16)


# ---- BLOCK DATA ---------------------------------------------------------------------------------------------

def synthetic_result():
    x = 2 * np.pi * np.arange(16) / 16
    devices = ("xring.xs0.n3", "xring.xs0.n4", "xring.xs0.n7", "xring.xs0.n8")
    points = []
    for a in x:
        on = {d: 0.5 + 0.5 * np.cos(a - k * np.pi / 2) for k, d in enumerate(devices)}
        points.append({"x": float(a), "white": sum(4e-24 * v for v in on.values()) + 1e-25,
                       "devices": {d: {"white": 4e-24 * v, "flicker": 1e-16 * v} for d, v in on.items()},
                       "rest": {"white": 1e-25, "flicker": 1e-19}})
    coef = [0.05, 0.1, 0.5, -0.05, 0.02, 0, 0, 0, 0]
    return {"isf_coef": coef, "points": points, "f_hz": 4.0e9, "q_max_c": 40e-15, "hz_per_a": 2e12,
            "vring_ohm": 150.0, "bias_white_a2_hz": 1e-23, "bias_flicker_a2": 1e-16}


def test_noise_section_loads_in_the_model_and_agrees():
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
    from model import block_data, jitter
    r = synthetic_result()
    path = [{"name": name, "white_s2_per_hz": 1e-35, "flicker_s2": 1e-31}
            for name in block_data.REFERENCE_PATH_SOURCES]
    section = ring_noise.noise_section(r, ratio=16, reference_path=path)
    noise = block_data._noise({"noise": section})
    assert noise.q_max_c == pytest.approx(40e-15)
    assert len(noise.sources) == 5 and all(s.count == 8 for s in noise.sources)
    # the model's ring phase PSD against this bench's own sum, at 1 MHz
    white, flicker = ring_noise.effective_sources(r["isf_coef"], r["points"])
    f = 1e6
    ours = (white + flicker / f) / (r["q_max_c"] * 2 * np.pi * f) ** 2
    model = sum(float(jitter.ring_source_psd(noise, s, np.array([f]))[0]) for s in noise.sources)
    assert model == pytest.approx(ours, rel=0.1)
    # the header: K_v^2 S_v equals K_i^2 S_i
    bias = float(jitter.bias_psd(noise, np.array([f]))[0])
    assert bias == pytest.approx(2e12 ** 2 * (1e-23 + 1e-16 / f) / f ** 2, rel=1e-6)
