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
                                   {"below": predicted[0], "above": predicted[1]}, count=3)
    for side, edge in (("below", below), ("above", above)):
        res = found[side]
        print(side, res["locked"], res["unlocked"], res["width"])
        assert res["locked"] <= edge < res["unlocked"]
        assert res["ok"] and res["width"] <= 0.1 + 1e-9
        assert len(res["tests"]) <= 6
    assert len(calls) <= 2
    assert calls[0]["below"] == pytest.approx(lockrange_bench.first_round(predicted[0], 3))


def test_an_edge_near_its_prediction_is_found_in_one_round():
    calls = []
    found = lockrange_bench.search(fake_round({"below": 2.61, "above": 1.12}, calls),
                                   {"below": 2.60, "above": 1.064}, count=3)
    assert len(calls) == 1
    assert (found["below"]["locked"], found["below"]["unlocked"]) == pytest.approx((2.60, 2.68))
    assert (found["above"]["locked"], found["above"]["unlocked"]) == pytest.approx((1.064, 1.144))


def test_the_second_round_runs_only_the_open_side_and_only_what_it_needs():
    # below is bracketed by the first round; above locks at every test, then at 1.224 slips
    calls = []
    found = lockrange_bench.search(fake_round({"below": 2.61, "above": 1.2}, calls),
                                   {"below": 2.60, "above": 1.064}, count=3)
    assert len(calls) == 2 and list(calls[1]) == ["above"]
    assert calls[1]["above"] == pytest.approx([1.224, 1.304, 1.384])
    assert (found["above"]["locked"], found["above"]["unlocked"]) == pytest.approx((1.144, 1.224))
    # a test that lands 0.03 % past its plan leaves a bracket a little too wide: one test in its middle
    calls = []

    def landing_late(plan):
        calls.append(plan)
        edges = {"below": 2.61, "above": 1.1}
        return {side: [(x + (0.03 if x > 1.1 and side == "above" else 0.0), x <= edges[side]) for x in offsets]
                for side, offsets in plan.items()}
    found = lockrange_bench.search(landing_late, {"below": 2.60, "above": 1.064}, count=3)
    assert len(calls) == 2 and calls[1] == {"above": pytest.approx([1.119])}
    assert (found["above"]["locked"], found["above"]["unlocked"]) == pytest.approx((1.064, 1.149))
    assert found["above"]["ok"]


def test_the_first_round_is_centred_on_the_prediction_a_grid_step_apart():
    assert lockrange_bench.first_round(1.0, 3) == pytest.approx([0.92, 1.0, 1.08])
    assert lockrange_bench.first_round(3.0, 4) == pytest.approx([2.88, 2.96, 3.04, 3.12])
    assert lockrange_bench.first_round(0.05, 3) == pytest.approx([0.05, 0.13])


def test_the_figure_is_the_measured_offset_not_the_planned_one():
    calls = []
    found = lockrange_bench.search(fake_round({"below": 2.0, "above": 1.0}, calls, error=0.013),
                                   {"below": 2.0, "above": 1.0}, count=3)
    for side in found.values():
        assert all(abs(round(x - 0.013, 6) - round(x - 0.013, 3)) < 1e-9 for x, _, _ in side["tests"])
        assert side["locked"] in [x for x, ok, _ in side["tests"] if ok]


def test_a_bracket_left_wide_fails_the_figure():
    # the first round's lowest test slips, and one round is all there is
    calls = []
    found = lockrange_bench.search(fake_round({"below": 0.5, "above": 1.0}, calls),
                                   {"below": 3.0, "above": 1.0}, count=3, rounds=1)
    assert not found["below"]["ok"] and found["below"]["locked"] == 0.0
    assert found["below"]["unlocked"] == pytest.approx(2.92)
    assert found["above"]["ok"] is False or found["above"]["width"] <= 0.1


def test_a_lock_past_a_slip_is_not_counted():
    assert lockrange_bench.bracket([(0.8, True), (0.9, False), (1.0, True)]) == (0.8, 0.9)
    assert lockrange_bench.bracket([(1.0, True), (0.9, False), (0.8, True)]) == (0.8, 0.9)
    assert lockrange_bench.bracket([(0.8, True), (0.9, True)]) == (0.9, math.inf)
    assert lockrange_bench.bracket([(0.8, False)]) == (0.0, 0.8)


def test_the_second_round_narrows_each_kind_of_bracket():
    assert lockrange_bench.next_round(0.8, 1.1, 3) == pytest.approx([0.875, 0.95, 1.025])
    assert lockrange_bench.next_round(1.0, 1.12, 6) == pytest.approx([1.06])
    assert lockrange_bench.next_round(1.0, 1.16, 6) == pytest.approx([1.08])
    assert lockrange_bench.next_round(1.0, 1.09, 6) == []
    assert lockrange_bench.next_round(0.8, 2.8, 3, estimate=2.3) == pytest.approx([2.22, 2.30, 2.38])
    assert lockrange_bench.next_round(0.8, 2.8, 3, estimate=3.5) == pytest.approx([1.72, 1.80, 1.88])
    assert lockrange_bench.next_round(0.8, 2.8, 3, estimate=0.82) == pytest.approx([0.88, 0.96, 1.04])
    assert lockrange_bench.next_round(1.0, math.inf, 6, each=2) == pytest.approx([1.08, 1.16])
    assert lockrange_bench.next_round(0.0, 0.8, 6, each=3) == pytest.approx([0.56, 0.64, 0.72])
    assert lockrange_bench.next_round(0.0, 2.94, 3, estimate=2.3) == pytest.approx([2.22, 2.30, 2.38])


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
                                   {"below": 3.02, "above": 1.06}, count=3)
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
        lockrange_bench.search(short, {"below": 2.0, "above": 1.0})


def test_a_garbled_offset_stops_the_search():
    with pytest.raises(SimulationFailed):
        lockrange_bench.bracket([(0.8, True), (math.nan, False)])
    with pytest.raises(ValueError):
        lockrange_bench.first_round(math.nan, 3)
    with pytest.raises(ValueError):
        lockrange_bench.first_round(1.0, 0)


# ---- JUDGED CYCLES ----

def adler_slip(edge, past, bound=np.pi / 4, ratio=16):
    """Cycles to walk `bound` centred on the slowest point of d phi/dk = D - A cos 2 phi, closed form."""
    a, d = 2 * np.pi * ratio * edge / 100, 2 * np.pi * ratio * (edge + past) / 100
    return 2 / math.sqrt(d * d - a * a) * math.atan(math.sqrt((d + a) / (d - a)) * math.tan(bound / 2))


@pytest.mark.parametrize("edge, past", [(1.064, 0.1), (2.603, 0.1), (0.8, 0.05), (1.0, 0.2)])
def test_the_slip_time_is_adlers(edge, past):
    assert lockrange_bench.slip_cycles(edge, past) == pytest.approx(adler_slip(edge, past), rel=1e-5)


def test_with_no_injection_the_slip_time_is_the_offset_walk():
    # 0.1 % at ratio 16 walks 2 pi 16 0.001 rad a cycle: pi/4 takes 7.8125 cycles
    assert lockrange_bench.slip_cycles(1e-9, 0.1) == pytest.approx(7.8125, rel=1e-6)


def test_the_judged_cycles_follow_the_narrower_side_in_either_order():
    narrow, wide = lockrange_bench.slip_cycles(1.064), lockrange_bench.slip_cycles(2.603)
    assert narrow > wide
    assert lockrange_bench.judged_cycles((2.603, 1.064)) == (math.ceil(narrow), pytest.approx(narrow))
    assert lockrange_bench.judged_cycles((1.064, 2.603)) == (math.ceil(narrow), pytest.approx(narrow))
    assert lockrange_bench.judged_cycles((2.603, 1.064))[0] == 5
    assert lockrange_bench.slip_cycles(1.064, 0.05) > narrow


def test_a_garbled_edge_has_no_slip_time():
    for edge, past in ((math.nan, 0.1), (0.0, 0.1), (1.0, 0.0)):
        with pytest.raises(SimulationFailed):
            lockrange_bench.slip_cycles(edge, past)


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
        lockrange_bench.free_frequency(np.array([1e-9, 1.25e-9]), 0.0)
    # a run that stops before the reference cycle is over
    with pytest.raises(SimulationFailed):
        lockrange_bench.free_frequency(1e-9 + np.arange(12) / 3.96e9, 1e-9)


def test_the_free_run_gives_the_offset_with_its_sign():
    xs = 1e-9 + np.arange(40) / 3.96e9
    f = lockrange_bench.free_frequency(xs, 1.1e-9)
    assert f == pytest.approx(3.96e9)
    assert 100 * (4e9 / f - 1) == pytest.approx(1.0101, rel=1e-3)


def kicked_ring(period, kick, ns=40):
    """Crossings of a ring of `period` delayed by `kick` 0.3 ns after each reference edge (every 2 ns)."""
    xs, t = [], 0.0
    while t < ns * 1e-9:
        xs.append(t)
        before = t
        t += period
        if math.floor((t - 0.3e-9) / 2e-9) > math.floor((before - 0.3e-9) / 2e-9):
            t += kick
    return np.array(xs)


def test_the_free_run_counts_each_edges_kick_once():
    # 252.4 ps with 3.5 ps at each reference edge, as the whole deck at ss: the mean over a long run
    xs = kicked_ring(252.4e-12, 3.5e-12)
    mean = (len(xs) - 1) / (xs[-1] - xs[0])
    for start in (1.5e-9, 5.5e-9, 9.6e-9, 13.2e-9):
        assert lockrange_bench.free_frequency(xs, start) == pytest.approx(mean, rel=3e-5)
    # windows of 2.2 ns from 1 ns after a quarter cycle, as the bench had, miss by up to a tenth of the kick
    misses = []
    for edge in np.arange(4e-9, 30e-9, 4e-9):
        window = xs[(xs >= edge + 2e-9) & (xs <= edge + 4.2e-9)]
        misses.append(abs((len(window) - 1) / (window[-1] - window[0]) / mean - 1))
    assert max(misses) > 1e-4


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
    monkeypatch.setattr(lockrange_bench, "pulse_width_code", lambda session, pool: (0, {"width_code": 0}))
    monkeypatch.setattr(lockrange_bench, "placement", lambda session, pool, width: place)
    assert lockrange_bench.main(["--corner", "ss"]) != 0
    assert "lockrange bench stopped: injection curve missing or garbled" in capsys.readouterr().err


# ---- THE DECK ----

def test_the_deck_takes_the_divider_as_its_input_stage(tmp_path):
    text = lockrange_bench.deck_text(SimpleNamespace(folder=tmp_path))
    assert ".include kokinj_divider_input.spice" in text and ".include $ROOT/blocks/kokinj.spice" not in text
    top = (tmp_path / "kokinj_divider_input.spice").read_text()
    assert ".subckt kokinj" in top and "Ndi_p ck0_div p2" in top
    assert not any(line.lower().startswith("xdiv") for line in top.splitlines())


def test_the_width_code_is_the_logics_rule_on_the_benchs_own_free_run(monkeypatch):
    from concurrent.futures import ThreadPoolExecutor
    widths = [52.9, 68.0, 83.0, 98.0, 113.0, 128.0, 143.0, 158.0]
    monkeypatch.setattr(lockrange_bench.loop_run, "measure_widths", lambda session: widths)
    asked = []

    def free_runs(session, codes, name, width):
        asked.append(codes)
        return [4.27e9]
    monkeypatch.setattr(lockrange_bench, "free_runs", free_runs)
    session = SimpleNamespace(worker=lambda name: name)
    with ThreadPoolExecutor(2) as pool:
        code, figures = lockrange_bench.pulse_width_code(session, pool)
    assert asked == [[(0, 0)]]
    assert (code, figures) == lockrange_bench.loop_run.logic_width(4.27e9, widths, 16)
    assert figures["width_fixed_ghz"] == pytest.approx(4.27)
