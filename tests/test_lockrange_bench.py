import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import lockrange_bench  # noqa: E402
from simulate import SimulationFailed  # noqa: E402


def edge_at(edge):
    calls = []

    def test(offset):
        calls.append(offset)
        return offset <= edge
    return test, calls


# ---- EDGE SEARCH ----

@pytest.mark.parametrize("edge, predicted", [(0.8, 1.0), (1.3, 0.6), (0.51, 0.51), (3.0, 1.0)])
def test_the_search_brackets_a_known_edge(edge, predicted):
    test, calls = edge_at(edge)
    locked, unlocked, made = lockrange_bench.edge_search(test, predicted, 8)
    assert locked <= edge < unlocked
    assert len(calls) == 8 == len(made)
    assert calls[0] == predicted
    assert unlocked - locked < 0.1 * edge


def test_the_search_never_reports_an_unlocked_offset():
    test, _ = edge_at(0.8)
    locked, _, made = lockrange_bench.edge_search(test, 2.0, 4)
    assert locked == max(offset for offset, ok in made if ok)
    assert all(offset > 0.8 for offset, ok in made if not ok)


def test_a_search_that_never_locks_reports_zero():
    locked, unlocked, _ = lockrange_bench.edge_search(lambda offset: False, 1.0, 5)
    assert locked == 0.0 and unlocked < 0.1


def test_a_search_needs_a_prediction_and_a_count():
    with pytest.raises(ValueError):
        lockrange_bench.edge_search(lambda offset: True, 0.0, 5)
    with pytest.raises(ValueError):
        lockrange_bench.edge_search(lambda offset: True, math.nan, 5)
    with pytest.raises(ValueError):
        lockrange_bench.edge_search(lambda offset: True, 1.0, 0)


# ---- PREDICTION FROM THE INJECTION CURVE ----

def curve(retard, advance, count=24):
    """pi-periodic beta: `retard` at its top, -`advance` at its bottom."""
    theta = np.linspace(-np.pi, np.pi, count, endpoint=False)
    s = np.sin(2 * theta)
    return theta, np.where(s > 0, retard * s, advance * s)


def test_the_prediction_reads_each_side_from_its_own_extreme():
    theta, beta = curve(1.51, 0.51)
    below, above = lockrange_bench.predicted_range(theta, beta, pulses=1)
    assert below == pytest.approx(100 * 1.51 / (2 * np.pi * 16), rel=0.02)
    assert above == pytest.approx(100 * 0.51 / (2 * np.pi * 16), rel=0.02)
    theta, beta = curve(0.51, 1.51)
    below2, above2 = lockrange_bench.predicted_range(theta, beta, pulses=1)
    assert below2 == pytest.approx(above) and above2 == pytest.approx(below)


def test_dual_edge_doubles_the_prediction():
    theta, beta = curve(1.51, 0.51)
    single = lockrange_bench.predicted_range(theta, beta, pulses=1)
    dual = lockrange_bench.predicted_range(theta, beta, pulses=2)
    assert dual == pytest.approx((2 * single[0], 2 * single[1]))


def test_a_curve_that_never_advances_fails():
    theta = np.linspace(-np.pi, np.pi, 24, endpoint=False)
    with pytest.raises(SimulationFailed):
        lockrange_bench.predicted_range(theta, 0.5 + 0.2 * np.sin(2 * theta), pulses=1)


# ---- BETA MODULO PI ----

def test_beta_folds_into_a_half_turn_about_zero():
    folded = lockrange_bench.fold_half_turn([2.58, 0.996, -2.0, -0.3, 3.0, -3.0])
    assert folded == pytest.approx([2.58 - np.pi, 0.996, np.pi - 2.0, -0.3, 3.0 - np.pi, np.pi - 3.0])
    assert np.all(np.abs(folded) <= np.pi / 2)


def test_a_missing_or_garbled_curve_does_not_fold():
    with pytest.raises(SimulationFailed):
        lockrange_bench.fold_half_turn([0.1, 0.2])
    with pytest.raises(SimulationFailed):
        lockrange_bench.fold_half_turn([0.1, 0.2, math.nan, 0.3, 0.4, 0.5])


def test_a_ring_shifted_by_pi_predicts_the_same_range():
    theta, beta = curve(1.2, 0.6)
    shifted = np.where(np.arange(len(beta)) % 3 == 0, beta + np.pi, beta)
    assert lockrange_bench.predicted_range(theta, shifted, pulses=2) == pytest.approx(
        lockrange_bench.predicted_range(theta, beta, pulses=2))


def test_a_phase_reset_read_modulo_two_pi_still_locks_both_ways():
    # a wide pulse that sets the ring's phase whatever it was: beta = theta + 1 rad, read in (0, pi)
    theta = np.linspace(-np.pi, np.pi, 24, endpoint=False)
    beta = np.mod(theta + 1.0, np.pi)
    assert np.all(beta >= 0)
    below, above = lockrange_bench.predicted_range(theta, beta, pulses=2)
    reach = 100 * 2 * (np.pi / 2) / (2 * np.pi * 16)
    assert below == pytest.approx(reach, rel=0.15) and above == pytest.approx(reach, rel=0.15)
