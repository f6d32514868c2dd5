import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop_bench  # noqa: E402
from simulate import SimulationFailed  # noqa: E402

F_OUT = 16 * loop_bench.F_REF


def edges_with_pm(amplitude_rad, harmonic, cycles=10):
    """Output rising edges at 4 GHz phase-modulated at harmonic x f_ref."""
    k = np.arange(16 * cycles)
    t = k / F_OUT
    return t + amplitude_rad / (2 * np.pi * F_OUT) * np.sin(2 * np.pi * harmonic * loop_bench.F_REF * t)


# ---- SPUR ----------------------------------------------------------------------------------------

def test_spur_of_a_known_phase_modulation():
    # 0.02 rad peak at f_ref: each sideband 20 log10(0.01) = -40 dBc
    ref, ref2, ref3, ref4 = loop_bench.spur_dbc(edges_with_pm(0.02, 1), 0.0, 10 * loop_bench.T_REF)
    assert ref == pytest.approx(-40.0, abs=0.2)
    assert max(ref2, ref3, ref4) < -80


def test_spur_at_twice_the_reference():
    ref, ref2, _, _ = loop_bench.spur_dbc(edges_with_pm(0.05, 2), 0.0, 10 * loop_bench.T_REF)
    assert ref2 == pytest.approx(20 * math.log10(0.025), abs=0.2)
    assert ref < -80


def test_spur_at_four_times_the_reference():
    found = loop_bench.spur_dbc(edges_with_pm(0.01, 4), 0.0, 10 * loop_bench.T_REF)
    assert found[3] == pytest.approx(20 * math.log10(0.005), abs=0.2)
    assert max(found[:3]) < -80


# ---- THE OPERATING POINT -------------------------------------------------------------------------

def test_operating_reference_is_49_percent_through_50_ohm():
    text = loop_bench.operating_reference(3, step_cycle=2, step_s=20e-12)
    assert "rrefin ref_src ref_in 50" in text
    values = [float(x) for x in text.split("pwl(")[1].split(")")[0].replace("{vdd}", "1").split()]
    times = values[2::2]
    assert times[2] - times[0] == pytest.approx(1.96e-9)
    assert times[8] - times[4] == pytest.approx(4e-9 + 20e-12)


def settling_fit():
    theta = np.linspace(0, np.pi, 9)
    return {"ring": {16: {"bank": 20, "fine": 500, "exact": 500.0, "gain": 6e-5}},
            "injection": {16: {"neutral": 1.0, "detector_null": 1.0, "theta_pwl": list(theta),
                               "beta_pwl": list(theta - 1.0)}},
            "detector": {16: {"tap": 2, "trim": 100}}}


def test_an_error_after_the_null_moves_the_null_behind():
    # smp 2.6 ps after the null: the null 0.065 rad behind, where beta is negative: a ring held there runs slow
    fit = json.loads(json.dumps(settling_fit()))
    shifted = loop_bench.error_fit(fit, 2.6)
    assert shifted["injection"][16]["detector_null"] == pytest.approx(1.0 - 2 * np.pi * 4e9 * 2.6e-12)
    assert shifted["ring"][16]["fine"] == 500
    assert loop_bench.predicted_offset(shifted) == pytest.approx(-2 * 2 * np.pi * 4e9 * 2.6e-12 / (2 * np.pi * 16))
    assert fit["injection"]["16"]["detector_null"] == 1.0


def test_settled_offset_reads_the_fine_mean():
    fit = settling_fit()
    offset = loop_bench.settled_offset(fit, {"bank_end_r16": 20.0, "fine_mean_r16": 510.0})
    assert offset == pytest.approx(1 / (1 + 6e-5 * 10) - 1)


def ring_with_lags(lags_ps, cycles_per_edge=16):
    """Rising ring crossings at 4 GHz whose lag behind reference edge k is lags_ps[k], the cycle's crossings
    evenly spread to the next edge's."""
    ring = []
    for k, (a, b) in enumerate(zip(lags_ps[:-1], lags_ps[1:])):
        start, end = k * loop_bench.T_REF + a * 1e-12, (k + 1) * loop_bench.T_REF + b * 1e-12
        ring += list(start + np.arange(cycles_per_edge) * (end - start) / cycles_per_edge)
    return np.array(ring + [len(lags_ps) * loop_bench.T_REF - loop_bench.T_REF + lags_ps[-1] * 1e-12])


REF_EDGES = np.arange(5) * loop_bench.T_REF


def test_point_spur_judges_only_settled_cycles():
    # the tt +2.6 ps point of the CI run of 9fa3273: 82, then 130 ps, holding at 138 to 139 ps
    ring = ring_with_lags([82.0, 130.0, 138.0, 138.6, 138.9])
    found = loop_bench.point_spur(ring, ring, REF_EDGES, 16, "point_plus")
    assert found["settled_cycles"] == 2
    assert found["phase_spread_ps"] == pytest.approx(0.6, abs=0.01)
    assert found["freq_error_ppm"] == pytest.approx(-0.9e-12 / (2 * loop_bench.T_REF) * 1e6, rel=1e-3)


def test_point_spur_keeps_every_cycle_of_a_settled_ring():
    ring = ring_with_lags([12.0, 12.2, 12.1, 12.3, 12.2])
    found = loop_bench.point_spur(ring, ring, REF_EDGES, 16, "point_nominal")
    assert found["settled_cycles"] == 4
    assert found["lags_ps"] == pytest.approx([12.0, 12.2, 12.1, 12.3, 12.2], abs=1e-6)


def test_point_spur_reads_a_lag_across_the_wrap():
    # lags about 0: the first crossing after some edges is a whole output period later
    ring = ring_with_lags([0.3, -0.2, 0.2, -0.1, 0.1])
    ring = ring[ring >= 0]
    found = loop_bench.point_spur(ring, ring, REF_EDGES, 16, "point_nominal")
    assert found["settled_cycles"] == 4
    assert found["phase_spread_ps"] == pytest.approx(0.5, abs=0.05)


def test_point_spur_with_no_settled_cycle_fails():
    # the lag still moving 3 ps a cycle at the window's end
    ring = ring_with_lags([64.0, 70.0, 73.0, 76.0, 79.0])
    with pytest.raises(SimulationFailed, match="no judged cycle has settled"):
        loop_bench.point_spur(ring, ring, REF_EDGES, 16, "point_plus")


def test_spur_needs_edges():
    with pytest.raises(SimulationFailed):
        loop_bench.spur_dbc(np.arange(5) / F_OUT, 0.0, 1e-9)


# ---- CODES AND COUNTS ----------------------------------------------------------------------------

def test_whole_deck_codes_interpolate_in_period():
    # period linear in the fine code: 4.012 GHz at 700, 3.988 GHz at 900
    fines, freqs = [700, 900], [4.012e9, 3.988e9]
    (fast, off_fast), (exact, off_exact), (slow, off_slow) = loop_bench.whole_deck_codes(
        fines, freqs, [4.012e9, 4.0e9, 3.988e9])
    assert (fast, slow) == (700, 900)
    assert 795 <= exact <= 805
    assert off_fast == pytest.approx(0.003, abs=1e-6)
    assert abs(off_exact) < 1e-4


def test_whole_deck_codes_refuse_a_flat_slope():
    with pytest.raises(SimulationFailed):
        loop_bench.whole_deck_codes([700, 700], [4e9, 4e9], [4e9])


def test_whole_deck_codes_at_ratio_eight():
    (exact, offset), = loop_bench.whole_deck_codes([400, 600], [2.006e9, 1.994e9], [2.0e9], ratio=8)
    assert 495 <= exact <= 505
    assert abs(offset) < 1e-4


def test_probe_tap_trim_by_the_logics_rule():
    # trim step 1 ps: tap 1 (the reset tap at 8) wants 128 - 200 < 0, tap 2 wants 128 - 40 = 88
    errors = {0: (330.0, 0.0), 1: (200.0, 0.0), 2: (40.3, 0.0), 3: (-60.0, 0.0)}
    tap, trim, wanted, residual = loop_bench.probe_tap_trim(errors, 1.0, 8)
    assert tap == 2
    assert trim == 88
    assert wanted[1] == pytest.approx(-72.0)
    assert residual == pytest.approx(0.3)


def test_count_cycles():
    edges = np.array([0.1, 0.2, 1.1, 1.5, 1.9, 2.5])
    assert loop_bench.count_cycles(edges, [0.0, 1.0, 2.0, 3.0]) == [2, 3, 1]



def test_a_reference_step_past_the_rings_crossing_keeps_sixteen_a_window():
    # ring 18 ps behind each edge, the reference stepped 20 ps later from cycle 3 on, the ring following
    # one cycle later: the crossing before the stepped edge stays in its own cycle's window
    t_ref, t_out = 4e-9, 250e-12
    edges = np.arange(6) * t_ref
    edges[3:] += 20e-12
    ring = []
    for k in range(6):
        shift = 20e-12 if k >= 4 else 0.0
        ring += list(k * t_ref + 18e-12 + shift + np.arange(16) * t_out)
    ring = np.array(ring + [6 * t_ref + 38e-12])
    bounds = loop_bench.count_bounds(ring, edges, t_out, 3)
    assert loop_bench.count_cycles(ring, bounds) == [16] * 5


def test_a_ring_that_stops_before_the_last_edge_fails():
    with pytest.raises(SimulationFailed):
        loop_bench.count_bounds(np.arange(10) * 250e-12, np.array([0.0, 4e-9]), 250e-12, 1)

# ---- STEP ----------------------------------------------------------------------------------------

def linear_curve(slope):
    """A pi-periodic curve with a straight rising branch through a neutral point at 1.0 rad."""
    theta = np.linspace(0.0, np.pi, 60, endpoint=False)
    beta = slope * (((theta - 1.0 + np.pi / 2) % np.pi) - np.pi / 2)
    return {"theta": list(theta), "beta": list(beta), "theta_pwl": list(theta), "beta_pwl": list(beta),
            "neutral": 1.0, "detector_null": 1.0, "width_ps": 50.0}


def test_model_step_on_the_bench_block_data_decays_by_the_slope():
    # slope 0.5 at the neutral point, a pulse at each edge: the error falls to a quarter each cycle
    curve = linear_curve(0.5)
    fit = {"injection": {16: curve}, "detector": {16: {"tap": 2, "trim": 100}}, "trim_step_ps": 0.7,
           "pulse": {"interval_excess_s": 0.0, "skew_step_s": 1e-12, "rclk_s": 200e-12, "centre_s": 100e-12}}
    data = loop_bench.model_block_data("tt", [400, 600], [4.004e9, 3.996e9], 20, curve, fit)
    assert data.ring.frequency(20, 500) == pytest.approx(4e9, rel=1e-5)
    table = loop_bench.model_table(data, 20, 500, fit, 128)
    step = loop_bench.model_figures.phase_step(data, table, ratio=16, step_ps=5.0, cycles=3, duty_pct=50.0)
    assert step["phase_step_error_ps"] == pytest.approx([5.0, 1.25, 0.3125], abs=0.02)


def test_ring_phase_before_rising_reads_a_shift():
    t_out = 1 / F_OUT
    ring = np.arange(0, 3 * loop_bench.T_REF, t_out) + 30e-12
    edges = np.array([loop_bench.T_REF, 2 * loop_bench.T_REF])
    phase = loop_bench.ring_phase_before_rising(ring, edges, 16)
    assert phase == pytest.approx([30e-12, 30e-12], abs=1e-15)
