import math
import sys
from types import SimpleNamespace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import lockrange_bench  # noqa: E402
from simulate import SimulationFailed  # noqa: E402


def fake_round(edges, calls, error=0.0):
    """A lock test with its edge at a known offset on each side; the measured offset misses the planned
    one by `error` (%)."""
    def run_round(plan):
        calls.append({side: list(offsets) for side, offsets in plan.items()})
        return {side: [(x + error, x + error <= edges[side]) for x in offsets] for side, offsets in plan.items()}
    return run_round


# ---- EDGE SEARCH ----

@pytest.mark.parametrize("below, above, predicted", [(2.93, 0.97, (3.05, 0.93)), (1.31, 0.84, (1.2, 1.0)),
                                                      (3.10, 0.62, (3.0, 0.9))])
def test_the_search_brackets_a_known_edge_on_both_sides(below, above, predicted):
    calls = []
    found = lockrange_bench.search(fake_round({"below": below, "above": above}, calls),
                                   {"below": (0.8, predicted[0]), "above": (0.8, predicted[1])}, count=3)
    for side, edge in (("below", below), ("above", above)):
        res = found[side]
        print(side, res["locked"], res["unlocked"], res["width"])
        assert res["locked"] <= edge < res["unlocked"]
        assert res["ok"] and res["width"] <= 0.1 + 1e-9
        assert len(res["tests"]) <= 6
    assert len(calls) <= 2
    assert 0.8 in calls[0]["below"] and 0.8 in calls[0]["above"]


def test_the_first_round_tests_the_limit_and_brackets_the_prediction():
    offsets = lockrange_bench.first_round(0.8, 1.0, 3)
    assert offsets == pytest.approx([0.8, 0.94, 1.06])
    assert lockrange_bench.first_round(0.8, 3.0, 4) == pytest.approx([0.8, 2.82, 3.0, 3.18])


def test_the_figure_is_the_measured_offset_not_the_planned_one():
    calls = []
    found = lockrange_bench.search(fake_round({"below": 2.0, "above": 1.0}, calls, error=0.013),
                                   {"below": (0.8, 2.0), "above": (0.8, 1.0)}, count=3)
    for side in found.values():
        assert all(abs(round(x - 0.013, 6) - round(x - 0.013, 3)) < 1e-9 for x, _, _ in side["tests"])
        assert side["locked"] in [x for x, ok, _ in side["tests"] if ok]


def test_a_bracket_left_wide_fails_the_figure():
    # the first round's lowest test slips, and one round is all there is
    calls = []
    found = lockrange_bench.search(fake_round({"below": 0.5, "above": 1.0}, calls),
                                   {"below": (0.8, 3.0), "above": (0.8, 1.0)}, count=3, rounds=1)
    assert not found["below"]["ok"] and found["below"]["locked"] == 0.0
    assert found["below"]["unlocked"] == pytest.approx(0.8)
    assert found["above"]["ok"] is False or found["above"]["width"] <= 0.1


def test_a_lock_past_a_slip_is_not_counted():
    assert lockrange_bench.bracket([(0.8, True), (0.9, False), (1.0, True)]) == (0.8, 0.9)
    assert lockrange_bench.bracket([(1.0, True), (0.9, False), (0.8, True)]) == (0.8, 0.9)
    assert lockrange_bench.bracket([(0.8, True), (0.9, True)]) == (0.9, math.inf)
    assert lockrange_bench.bracket([(0.8, False)]) == (0.0, 0.8)


def test_the_second_round_narrows_each_kind_of_bracket():
    assert lockrange_bench.next_round(0.8, 1.1, 3) == pytest.approx([0.875, 0.95, 1.025])
    assert lockrange_bench.next_round(0.8, 2.8, 3, estimate=2.3) == pytest.approx([2.21, 2.30, 2.39])
    assert lockrange_bench.next_round(0.8, 2.8, 3, estimate=3.5) == pytest.approx([1.71, 1.80, 1.89])
    assert lockrange_bench.next_round(0.8, 2.8, 3, estimate=0.82) == pytest.approx([0.89, 0.98, 1.07])
    assert lockrange_bench.next_round(1.0, math.inf, 2) == pytest.approx([1.09, 1.18])
    assert lockrange_bench.next_round(0.0, 0.8, 3) == pytest.approx([0.53, 0.62, 0.71])


def adler_round(edges, calls, judged=8):
    """A lock test with its edge at a known offset on each side, which slips at the mean walk of a
    sinusoidal injection past it."""
    def run_round(plan):
        calls.append({side: list(offsets) for side, offsets in plan.items()})
        out = {}
        for side, offsets in plan.items():
            rate = 2 * np.pi * 16 / 100
            out[side] = [(x, x <= edges[side], math.sqrt(max((rate * x) ** 2 - (rate * edges[side]) ** 2, 0.0)))
                         for x in offsets]
        return out
    return run_round


def test_the_slip_rate_gives_back_a_sinusoidal_edge():
    rate = 2 * np.pi * 16 / 100
    walk = math.sqrt((rate * 2.8) ** 2 - (rate * 2.3) ** 2)
    assert lockrange_bench.slip_estimate(2.8, walk) == pytest.approx(2.3)
    assert lockrange_bench.slip_estimate(2.8, 1.5 * walk) < 2.0
    assert math.isnan(lockrange_bench.slip_estimate(2.8, rate * 2.9))
    assert math.isnan(lockrange_bench.slip_estimate(2.8, math.nan))


def test_a_prediction_far_off_is_mended_by_the_slip_rate():
    # the injection curve says 3.02 % below, the deck slips past 2.3 % (as the whole deck at ss did)
    calls = []
    found = lockrange_bench.search(adler_round({"below": 2.3, "above": 1.02}, calls),
                                   {"below": (0.8, 3.02), "above": (0.8, 1.06)}, count=3)
    for side, edge in (("below", 2.3), ("above", 1.02)):
        res = found[side]
        print(side, res["locked"], res["unlocked"], res["width"], res["estimate"], calls)
        assert res["locked"] <= edge < res["unlocked"] and res["ok"]
    assert len(calls) == 2 and len(calls[1].get("below", [])) >= 3
    assert sum(len(v) for v in calls[1].values()) <= 6


def test_a_round_that_loses_a_test_stops_the_search():
    def short(plan):
        return {side: [(x, True) for x in offsets[:-1]] for side, offsets in plan.items()}
    with pytest.raises(SimulationFailed):
        lockrange_bench.search(short, {"below": (0.8, 2.0), "above": (0.8, 1.0)})


def test_a_garbled_offset_stops_the_search():
    with pytest.raises(SimulationFailed):
        lockrange_bench.bracket([(0.8, True), (math.nan, False)])
    with pytest.raises(ValueError):
        lockrange_bench.first_round(0.8, math.nan, 3)
    with pytest.raises(ValueError):
        lockrange_bench.first_round(0.8, 1.0, 1)


# ---- JUDGED CYCLES ----

def test_the_judged_cycles_catch_an_offset_just_past_the_edge():
    theta, beta = curve(1.51, 0.51)
    below, above = lockrange_bench.predicted_range(theta, beta, pulses=2)
    cycles, slowest = lockrange_bench.judged_cycles(theta, beta, (below, above), past=0.1, bound=np.pi / 4)
    # two pulses a cycle: the slowest walk is 2 pi N 0.1 % a reference cycle
    assert slowest == pytest.approx(2 * np.pi * 16 * 0.001, rel=0.03)
    assert cycles == 8 and cycles * slowest > np.pi / 4


def test_the_walk_runs_each_way_past_each_edge():
    theta, beta = curve(1.51, 0.51)
    below, above = lockrange_bench.predicted_range(theta, beta, pulses=2)
    assert np.all(lockrange_bench.phase_walk(theta, beta, above + 0.1) < 0)
    assert np.all(lockrange_bench.phase_walk(theta, beta, -(below + 0.1)) > 0)
    inside = lockrange_bench.phase_walk(theta, beta, above - 0.1)
    assert np.any(inside < 0) and np.any(inside > 0)


def test_a_curve_that_holds_lock_past_its_edge_fails():
    theta, beta = curve(1.51, 0.51)
    with pytest.raises(SimulationFailed):
        lockrange_bench.judged_cycles(theta, beta, (1.0, 0.5))


# ---- LOCK FROM THE RING'S EDGES ----

def ring_edges(offset_pct, slip_after=None, cycles=12):
    """Rising crossings of a ring at N f_ref (1 + offset), 1 ns in, whose phase steps by pi at a cycle."""
    t_out = 1 / (16 * 250e6 * (1 + offset_pct / 100))
    xs = 0.9e-9 + np.arange(16 * cycles + 32) * t_out
    if slip_after is not None:
        xs[xs > 1e-9 + slip_after * 4e-9] += t_out / 2
    return xs


def test_the_phase_reads_a_locked_ring_flat_and_a_slip_as_pi():
    edges = 1e-9 + np.arange(9) * 4e-9
    flat = lockrange_bench.ring_phase(ring_edges(0.0), edges)
    assert np.ptp(flat) < 1e-9
    walking = lockrange_bench.ring_phase(ring_edges(0.1), edges)
    assert walking[-1] == pytest.approx(2 * np.pi * 16 * 8 * 0.1e-2 / 1.001, rel=1e-3)
    slipped = lockrange_bench.ring_phase(ring_edges(0.0, slip_after=4.5), edges)
    assert np.ptp(slipped) == pytest.approx(-np.pi, abs=1e-6) or np.ptp(slipped) == pytest.approx(np.pi, abs=1e-6)


def test_a_run_with_no_edges_stops():
    with pytest.raises(SimulationFailed):
        lockrange_bench.ring_phase(np.array([]), [1e-9, 5e-9])
    with pytest.raises(SimulationFailed):
        lockrange_bench.free_frequency(np.array([1e-9, 1.25e-9]), 0.0, 2e-9)


def test_the_free_run_gives_the_offset_with_its_sign():
    xs = 1e-9 + np.arange(20) / 3.96e9
    f = lockrange_bench.free_frequency(xs, 0.0, 10e-9)
    assert f == pytest.approx(3.96e9)
    assert 100 * (4e9 / f - 1) == pytest.approx(1.0101, rel=1e-3)


def test_a_failed_ngspice_run_stops_the_bench(monkeypatch, capsys, tmp_path):
    def failing(*args, **kwargs):
        raise SimulationFailed("pulse_width_codes.sp: exit code 1")
    monkeypatch.setattr(lockrange_bench, "pulse_width_code", failing)
    session = SimpleNamespace(corner=SimpleNamespace(name="ss"), folder=tmp_path)
    monkeypatch.setattr(lockrange_bench, "open_session", lambda corner, folder=None: session)
    assert lockrange_bench.main(["--corner", "ss"]) != 0
    assert "lockrange bench stopped: pulse_width_codes.sp: exit code 1" in capsys.readouterr().err


def test_the_code_table_places_an_offset_in_the_right_bank():
    table = {3: (4.10e9, 3.95e9), 4: (4.02e9, 3.88e9), 5: (3.94e9, 3.80e9)}
    bank, fine = lockrange_bench.codes_for(table, 4.0e9, 4)
    assert bank == 4 and 0 < fine < 1023
    assert lockrange_bench.codes_for(table, 4.08e9, 4)[0] == 3
    assert lockrange_bench.codes_for(table, 3.85e9, 4)[0] == 5
    faster, slower = lockrange_bench.codes_for(table, 4.01e9, 4), lockrange_bench.codes_for(table, 3.99e9, 4)
    assert faster[1] < slower[1]
    with pytest.raises(SimulationFailed):
        lockrange_bench.codes_for(table, 4.2e9, 4)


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


def test_a_garbled_curve_stops_the_bench(monkeypatch, capsys, tmp_path):
    theta = np.linspace(-np.pi, np.pi, 24, endpoint=False)
    beta = np.where(np.arange(24) == 5, math.nan, 0.5 * np.sin(2 * theta))
    place = {"bank": 2, "table": {2: (4.1e9, 3.86e9)}, "tap": 2, "trim": 36, "skew": 132, "trim_wanted": 35.7,
             "width_s": 53e-12, "theta": list(theta), "beta": list(beta), "slope": 0.9}
    session = SimpleNamespace(corner=SimpleNamespace(name="ss"), folder=tmp_path)
    monkeypatch.setattr(lockrange_bench, "open_session", lambda corner, folder=None: session)
    monkeypatch.setattr(lockrange_bench, "pulse_width_code", lambda session: (0, {"width_code": 0}))
    monkeypatch.setattr(lockrange_bench, "placement", lambda session, pool, width: place)
    assert lockrange_bench.main(["--corner", "ss"]) != 0
    assert "lockrange bench stopped: injection curve missing or garbled" in capsys.readouterr().err
