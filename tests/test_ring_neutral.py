import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import ring_tuning  # noqa: E402

NEUTRAL = 2.45


def sawtooth(theta, slope=0.9, neutral=NEUTRAL, curvature=0.1):
    """pi-periodic: a rising branch through zero at `neutral`, then a steep fall from about 2 to -1 rad."""
    u = np.mod(np.asarray(theta, dtype=float) - neutral + 1.3, np.pi) - 1.3
    return slope * u + curvature * u ** 2


def samples(slope=0.9, neutral=NEUTRAL, noise=0.0):
    coarse = np.array(ring_tuning.dual_edge_phases(12))
    near = np.array(ring_tuning.neutral_phases(ring_tuning.neutral_guess(coarse, sawtooth(coarse, slope, neutral))))
    theta = np.concatenate([coarse, near])
    wobble = noise * np.sin(7.3 * np.arange(len(theta)))
    return theta, sawtooth(theta, slope, neutral) + wobble


def test_guess_lies_near_the_rising_zero():
    theta = np.array(ring_tuning.dual_edge_phases(12))
    guess = ring_tuning.neutral_guess(theta, sawtooth(theta))
    assert guess == pytest.approx(NEUTRAL, abs=0.1)


def test_guess_ignores_the_steep_fall():
    # the fall from +2 to -1 passes zero too, falling: not the neutral point
    theta = np.array(ring_tuning.dual_edge_phases(12))
    guess = ring_tuning.neutral_guess(theta, sawtooth(theta, neutral=1.0))
    assert guess == pytest.approx(1.0, abs=0.1)


def test_neutral_phases_around_the_centre_on_both_crossings():
    phases = np.array(ring_tuning.neutral_phases(2.0))
    folded = np.mod(phases, np.pi)
    assert np.all(np.abs(folded - 2.0) <= ring_tuning.NEUTRAL_SPAN + 1e-12)
    assert np.sum(phases >= np.pi) == len(phases) // 2
    wrapped = np.mod(np.array(ring_tuning.neutral_phases(0.1)) - 0.1 + np.pi / 2, np.pi) - np.pi / 2
    assert np.max(np.abs(wrapped)) <= ring_tuning.NEUTRAL_SPAN + 1e-12


def test_local_slope_known_curve():
    theta, beta = samples()
    fit = ring_tuning.neutral_local(theta, beta, ring_tuning.neutral_guess(theta, beta))
    assert fit["slope"] == pytest.approx(0.9, rel=1e-6)
    assert fit["theta"] == pytest.approx(NEUTRAL, abs=1e-6)
    assert fit["points"] >= 10


def test_local_slope_twice_as_steep():
    theta, beta = samples(slope=1.8)
    fit = ring_tuning.neutral_local(theta, beta, ring_tuning.neutral_guess(theta, beta))
    assert fit["slope"] == pytest.approx(1.8, rel=1e-6)


def test_local_slope_across_the_fold():
    theta, beta = samples(neutral=0.05)
    fit = ring_tuning.neutral_local(theta, beta, ring_tuning.neutral_guess(theta, beta))
    assert fit["slope"] == pytest.approx(0.9, rel=1e-6)
    assert min(fit["theta"], np.pi - fit["theta"]) == pytest.approx(0.05, abs=1e-6)


def test_local_slope_resolved_where_the_fourier_fit_rings():
    theta, beta = samples()
    fourier = ring_tuning.injection_figures(theta, beta, 16)["slope_at_neutral"]
    assert abs(fourier - 0.9) > 0.09
    noisy = ring_tuning.neutral_local(*samples(noise=0.02), NEUTRAL)
    assert noisy["slope"] == pytest.approx(0.9, abs=0.1)
    assert 0 < noisy["slope_se"] < 0.1


def test_local_fit_refuses_too_few_samples():
    theta = np.array(ring_tuning.dual_edge_phases(12))
    with pytest.raises(ValueError):
        ring_tuning.neutral_local(theta, sawtooth(theta), NEUTRAL)


def test_refuses_a_curve_that_never_rises_through_zero():
    theta = np.array(ring_tuning.dual_edge_phases(12))
    with pytest.raises(ValueError):
        ring_tuning.neutral_guess(theta, 0.5 + 0.1 * np.sin(2 * theta))


def test_refuses_garbled_input():
    theta, beta = samples()
    with pytest.raises(ValueError):
        ring_tuning.neutral_local(theta[:-1], beta, NEUTRAL)
    beta[3] = np.nan
    with pytest.raises(ValueError):
        ring_tuning.neutral_local(theta, beta, NEUTRAL)
    with pytest.raises(ValueError):
        ring_tuning.neutral_guess(theta, beta)


def test_sample_curve_straight_between_samples_and_periodic():
    theta = np.array([0.5, 1.5, 2.5])
    beta = np.array([1.0, -1.0, 0.0])
    curve = ring_tuning.sample_curve(theta + np.array([0.0, np.pi, 0.0]), beta)
    assert curve(1.0) == pytest.approx(0.0)
    assert curve(2.0) == pytest.approx(-0.5)
    # across the fold: from 2.5 on to 0.5 + pi
    across = 0.5 / (np.pi - 2.0)
    assert curve(3.0) == pytest.approx(across)
    assert curve(3.0 + np.pi) == pytest.approx(across)
    assert curve(0.25) == pytest.approx((0.25 + np.pi - 2.5) / (np.pi - 2.0))
    with pytest.raises(ValueError):
        ring_tuning.sample_curve(theta, beta[:-1])
