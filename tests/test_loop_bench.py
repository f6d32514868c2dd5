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
    ref, ref2 = loop_bench.spur_dbc(edges_with_pm(0.02, 1), 0.0, 10 * loop_bench.T_REF)
    assert ref == pytest.approx(-40.0, abs=0.2)
    assert ref2 < -80


def test_spur_at_twice_the_reference():
    ref, ref2 = loop_bench.spur_dbc(edges_with_pm(0.05, 2), 0.0, 10 * loop_bench.T_REF)
    assert ref2 == pytest.approx(20 * math.log10(0.025), abs=0.2)
    assert ref < -80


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
    theta = np.linspace(-0.2, np.pi + 0.2, 200)
    beta = slope * (((theta - 1.0 + np.pi / 2) % np.pi) - np.pi / 2)
    return {"theta_pwl": list(theta), "beta_pwl": list(beta), "neutral": 1.0}


def test_model_step_decays_by_one_less_the_slope_each_pulse():
    step = 5e-12
    single = loop_bench.model_step_response(linear_curve(0.5), 16, step, 4, dual=False)
    assert single == pytest.approx([step * 0.5 ** (k + 1) for k in range(4)], rel=1e-3)
    dual = loop_bench.model_step_response(linear_curve(0.5), 16, step, 3, dual=True)
    assert dual == pytest.approx([step * 0.5 ** (2 * k + 1) for k in range(3)], rel=1e-3)


def test_stepped_reference_moves_later_edges_only():
    line = loop_bench.stepped_reference(3, 2, 20e-12)
    assert line.startswith("vrefin ref_in 0 pwl(")
    times = [float(x) for x in line[line.index("(") + 1:-1].split()[::2]]
    assert times[1] == pytest.approx(1e-9)
    assert times[1 + 8] == pytest.approx(1e-9 + 2 * loop_bench.T_REF + 20e-12)
    assert all(b > a for a, b in zip(times, times[1:]))


def test_ring_phase_after_rising_reads_a_shift():
    t_out = 1 / F_OUT
    ring = np.arange(0, 3 * loop_bench.T_REF, t_out) + 30e-12
    edges = np.array([0.0, loop_bench.T_REF])
    phase = loop_bench.ring_phase_after_rising(ring, edges, 16)
    assert phase == pytest.approx([30e-12, 30e-12], abs=1e-15)
