import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import model_inputs  # noqa: E402
import pulse_timing  # noqa: E402
import ring_noise  # noqa: E402
import ring_tuning  # noqa: E402
from simulate import Corner, Session, SimulationFailed  # noqa: E402

SWEEP = list(pulse_timing.TRIM_SWEEP)
HALF_16 = 125.0          # half an output period at ratio 16, ps


def centres(shift=0.0, codes=pulse_timing.TRIM_TEMP_SWEEP):
    return [60.0 + 0.5 * c + shift for c in codes]


def ring(cold=0.10, mid=0.05):
    return {"frac": {125.0: [0.0, 0.0], -40.0: [cold, cold + 0.02], 25.0: [mid, mid + 0.01]}}


def test_trim_in_use_sits_on_the_neutral_point_at_the_corners_own_temperature():
    apertures = {125.0: 10.0, 25.0: 10.0, -40.0: 10.0}
    theta = 2 * math.pi * 4e9 * 150e-12          # 150 ps after the crossing
    out = model_inputs.null_over_temperature({t: centres() for t in apertures}, apertures, ring(), theta, 125.0)
    # null = centre - aperture + 31.25 = 81.25 + 0.5 trim: 150 ps at trim 137.5
    assert out["trim_use"] in (137, 138)
    assert out["target_ps"] == pytest.approx(150.0)
    assert all(v == pytest.approx(0.0) for v in out["drift_ps"].values())


def test_neutral_point_moves_by_half_periods_into_the_trims_reach():
    null = [81.25 + 0.5 * t for t in range(256)]
    theta = 2 * math.pi * 4e9 * 20e-12          # 20 ps: below the trim, 145 ps within it
    assert model_inputs.neutral_target_ps(null, theta) == pytest.approx(20.0 + HALF_16)


def test_null_drift_per_unit_of_the_smallest_ring_drift():
    apertures = {125.0: 10.0, 25.0: 9.0, -40.0: 8.0}
    got = {125.0: centres(), 25.0: centres(-2.0), -40.0: centres(-6.0)}
    out = model_inputs.null_over_temperature(got, apertures, ring(), 2.0, 125.0)
    # at -40 C: centre -6, aperture -2: null -4 ps against a ring 10 % fast (the smaller of 10 and 12 %)
    assert out["drift_ps"][-40.0] == pytest.approx(-4.0)
    assert out["drift_ps"][25.0] == pytest.approx(-1.0)
    assert out["ps_per_unit_drift"] == pytest.approx(40.0)
    assert out["span_ps"] == pytest.approx(4.0)
    # the trim that nulls it again: 4 ps at 0.5 ps a code
    assert out["trim_null"][-40.0] - out["trim_use"] == 8


def test_null_over_temperature_without_the_rings_temperatures_fails():
    with pytest.raises(SimulationFailed):
        model_inputs.null_over_temperature({125.0: centres(), -40.0: centres()}, {125.0: 1.0, -40.0: 1.0},
                                           {"frac": {125.0: [0.0]}}, 2.0, 125.0)
    with pytest.raises(SimulationFailed):
        model_inputs.null_over_temperature({125.0: centres()}, {125.0: 1.0}, ring(), math.nan, 125.0)


def test_timing_error_sums_its_parts():
    pulse = {"centre_r_ps": [60.0 + 0.5 * c + (1.0 if c >= 128 else 0.0) for c in SWEEP]}
    null_temp = {"trim_use": 120, "trim_null": {-40.0: 126, 25.0: 123, 125.0: 120}, "ps_per_unit_drift": 40.0}
    bbpd = {"polarity_skew_ps": -0.2, "offset_mean_ps": 0.1, "offset_sigma_ps": 0.15}
    total, parts = model_inputs.timing_error_budget(bbpd, pulse, null_temp, 0.8, recentre=0.005)
    assert parts["systematic_ps"] == pytest.approx(0.3)
    assert parts["offset_3sigma_ps"] == pytest.approx(0.45)
    assert parts["half_trim_step_ps"] == pytest.approx(0.75)       # 127 to 128: 1.5 ps
    assert parts["count_centring_ps"] == pytest.approx(2000.0 / 4096 / 0.8)   # one count in 4096, half of 4 ns
    assert parts["recentre_drift_ps"] == pytest.approx(0.2)
    assert total == pytest.approx(sum(parts.values()))


def test_no_measured_step_near_the_null_fails():
    with pytest.raises(SimulationFailed):
        model_inputs.largest_step_near([0, 64, 128], [0.0, 30.0, 60.0], [64])


def test_accumulated_white_noise_known_answer():
    # S_phi = h2 / f^2: the phase's increment over tau has variance 2 pi^2 h2 tau
    h2, tau, f = 4e3, 2e-9, 4e9
    got = ring_noise.accumulated_rms_s({"h2_rad2_hz2": h2, "h3_rad2_hz3": 0.0}, f, tau)
    assert got == pytest.approx(math.sqrt(2 * math.pi ** 2 * h2 * tau) / (2 * math.pi * f))
    with_flicker = ring_noise.accumulated_rms_s({"h2_rad2_hz2": h2, "h3_rad2_hz3": 1e9}, f, tau)
    assert with_flicker > got


def test_new_sections_are_checked():
    good = {"decision_noise": {"detector_rms_ps": 0.02, "ring_rms_ps": 0.4, "source": "x"},
            "ring": {"temperature_drift": {"cold_frac": 0.1, "hot_frac": 0.0, "codes": [[1, 2]]}}}
    model_inputs.check_new_sections(good, with_noise=False)
    with pytest.raises(SimulationFailed):
        model_inputs.check_new_sections(good | {"decision_noise": {"detector_rms_ps": 0.0, "ring_rms_ps": 0.4,
                                                                    "source": "x"}}, with_noise=False)
    with pytest.raises(SimulationFailed):
        model_inputs.check_new_sections(good | {"noise": {"reference_path": []}}, with_noise=True)
    path = [{"name": n, "white_s2_per_hz": 1e-30, "flicker_s2": 1e-28}
            for n in ("refbuf", "pulse_ramp_rise", "pulse_ramp_fall")]
    model_inputs.check_new_sections(good | {"noise": {"reference_path": path}}, with_noise=True)


def test_session_at_another_temperature_keeps_devices_supply_and_caps(tmp_path):
    session = Session(tmp_path / "ss", Corner.from_limits("ss"))
    cold = ring_tuning.at_temperature(session, -40.0, "cold")
    text = cold.header.read_text()
    assert ".temp -40" in text and ".temp 125" not in text
    assert "vdd=0.665" in text and "cap_scale=1.1" in text and "SS" in text
    assert session.header.read_text().count(".temp 125") == 1
    with pytest.raises(ValueError):
        ring_tuning.at_temperature(session, 150.0, "beyond")
