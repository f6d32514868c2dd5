import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import model_inputs  # noqa: E402
import pulse_timing  # noqa: E402
from simulate import SimulationFailed  # noqa: E402

CODES = list(pulse_timing.TRIM_SWEEP)


def pulse(centre_at=lambda code: 40.0 + 0.8 * code, codes=CODES):
    widths = [20.0 + 10 * w for w in range(8)]
    return {"centre_r_ps": [centre_at(c) for c in codes], "width_r_ps": widths,
            "skew_interval_ps": [1900.0 + 0.8 * c for c in pulse_timing.SKEW_SWEEP],
            "rclk_after_pulse_min_ps": 150.0}


def test_null_is_centre_less_aperture_plus_one_stage():
    assert CODES[0] == 0 and CODES[-1] == 255
    section = model_inputs.detector_section(pulse(), {"aperture_ps": 12.0, "offset_sigma_ps": 0.3})
    by_ratio = {row["ratio"]: row["null_ps"] for row in section["null"]}
    assert set(by_ratio) == {8, 12, 16}
    # tap 2 (p1): ratio 16's T_out / 8 = 31.25 ps; trim 10 and 200 lie between swept codes and are interpolated
    assert by_ratio[16][0] == pytest.approx(40.0 - 12.0 + 31.25)
    assert by_ratio[16][10] == pytest.approx(48.0 - 12.0 + 31.25)
    assert by_ratio[16][200] == pytest.approx(200.0 - 12.0 + 31.25)
    # ratio 8: twice the stage delay
    assert by_ratio[8][255] - by_ratio[16][255] == pytest.approx(31.25)
    assert section["sigma_ps"] == 0.3
    assert all(len(v) == 256 for v in by_ratio.values())


def test_null_between_swept_codes_follows_the_centre(monkeypatch):
    codes = (0, 1, 127, 128, 254, 255)
    monkeypatch.setattr(pulse_timing, "TRIM_SWEEP", codes)
    bent = lambda code: 40.0 + 0.3 * code + (20.0 if code >= 128 else 0.0)
    section = model_inputs.detector_section(pulse(bent, codes), {"aperture_ps": 0.0, "offset_sigma_ps": 0.1})
    null = section["null"][0]["null_ps"]
    assert null[64] == pytest.approx(40.0 + 0.3 * 64 + 62.5)
    assert null[191] == pytest.approx(60.0 + 0.3 * 191 + 62.5)


def test_null_refused_when_the_sweep_misses_the_trim_ends(monkeypatch):
    codes = tuple(c for c in CODES if c <= 63)
    monkeypatch.setattr(pulse_timing, "TRIM_SWEEP", codes)
    with pytest.raises(SimulationFailed, match="trim sweep covers codes 0 to 63"):
        model_inputs.detector_section(pulse(codes=codes), {"aperture_ps": 1.0, "offset_sigma_ps": 0.1})


def test_aperture_sign():
    early = model_inputs.detector_section(pulse(), {"aperture_ps": 0.0, "offset_sigma_ps": 0.1})
    late = model_inputs.detector_section(pulse(), {"aperture_ps": 5.0, "offset_sigma_ps": 0.1})
    assert early["null"][2]["null_ps"][0] - late["null"][2]["null_ps"][0] == pytest.approx(5.0)


def test_null_refused_when_centre_falls():
    with pytest.raises(SimulationFailed):
        model_inputs.detector_section(pulse(lambda code: 90.0 - 0.5 * code), {"aperture_ps": 1.0,
                                                                             "offset_sigma_ps": 0.1})


def test_null_refused_when_codes_missing():
    broken = pulse()
    broken["centre_r_ps"] = broken["centre_r_ps"][:-1]
    with pytest.raises(SimulationFailed):
        model_inputs.detector_section(broken, {"aperture_ps": 1.0, "offset_sigma_ps": 0.1})


def test_pulse_section_rclk_from_the_pulse_centre():
    section = model_inputs.pulse_section(pulse(), duty_pct=49.0)
    assert section["rclk_delay_ps"] == pytest.approx(150.0 + 50.0 / 2)
    assert section["skew"] == list(pulse_timing.SKEW_SWEEP)
    assert section["interval_ps"][0] == pytest.approx(1900.0)
    assert section["duty_pct"] == 49.0
