import argparse
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import crossings  # noqa: E402
import simulate  # noqa: E402
from simulate import SimulationFailed  # noqa: E402


# ---- a corner moved to a crossing ---------------------------------------------------------------

def test_slow_devices_in_the_cold_keep_the_slow_models_and_supply():
    ss = simulate.Corner.from_limits("ss")
    cold = ss.crossed(temp=-40, cap_scale=0.9)
    header = cold.header()
    assert "7nm_SS.pm" in header and ".temp -40.0" in header
    assert ".param vdd=0.665" in header and ".param cap_scale=0.9" in header
    assert cold.name == "ss_-40C_cap0.9"
    # the locked corner itself is left as it was
    assert (ss.temp, ss.vdd, ss.params["cap_scale"], ss.name) == (125, 0.665, 1.1, "ss")


def test_fast_devices_at_low_supply_move_the_supply_alone():
    hot = simulate.Corner.from_limits("ff").crossed(temp=125, vdd=0.665)
    assert (hot.process, hot.temp, hot.vdd, hot.params["cap_scale"]) == ("ff", 125, 0.665, 0.9)
    assert hot.name == "ff_125C_0.665V"


@pytest.mark.parametrize("moved", [dict(temp=150), dict(temp=-55), dict(vdd=0.8), dict(vdd=0.6),
                                   dict(cap_scale=1.2), dict(cap_scale=0.8), dict(temp=math.nan)])
def test_a_value_outside_the_corners_envelope_is_refused(moved):
    with pytest.raises(ValueError):
        simulate.Corner.from_limits("tt").crossed(**moved)


def test_the_envelope_comes_from_the_locked_corners():
    span = simulate._ranges()
    assert span == {"temp": (-40.0, 125.0), "vdd": (0.665, 0.735), "cap_scale": (0.9, 1.1)}


def test_no_override_gives_the_locked_corner_unchanged():
    parser = argparse.ArgumentParser()
    simulate.add_crossing_arguments(parser)
    plain = simulate.corner_from_arguments(parser.parse_args(["--corner", "ss"]))
    assert (plain.name, plain.temp, plain.vdd, plain.params) == ("ss", 125, 0.665, {"cap_scale": 1.1})
    moved = simulate.corner_from_arguments(parser.parse_args(["--corner", "ff", "--temp", "125",
                                                              "--cap-scale", "1.1"]))
    assert (moved.process, moved.temp, moved.vdd, moved.params["cap_scale"]) == ("ff", 125, 0.735, 1.1)
    with pytest.raises(SystemExit):
        simulate.corner_from_arguments(parser.parse_args(["--corner", "ff", "--vdd", "0.9"]))


def test_signoff_corner_ignores_the_crossing_options(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")
    monkeypatch.setenv("SIGNOFF_VDD", "0.665")
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    monkeypatch.setenv("SIGNOFF_CAP_SCALE", "1.1")
    corner = simulate.Corner.from_signoff()
    assert (corner.temp, corner.vdd, corner.params) == (125, 0.665, {"cap_scale": 1.1})


# ---- the crossing bench's own steps ---------------------------------------------------------------

class FakeSession:
    """Returns canned figures per deck stem, and records every run's parameters."""

    def __init__(self, answers):
        self.answers, self.calls = answers, []
        self.folder = Path("/nonexistent")

    def run(self, deck, params=None, name=None, may_fail=()):
        self.calls.append((Path(deck).stem if isinstance(deck, Path) else name, dict(params or {}), name))
        answer = self.answers[Path(deck).stem if isinstance(deck, Path) else name]
        return answer(params) if callable(answer) else dict(answer)


def test_the_tap_swing_is_added_to_every_run_and_keeps_the_others():
    fake = FakeSession({"div_ratio": {}})
    crossings.TapSwing(fake, 0.5038).run(crossings.BENCHES / "div_ratio.sp", {"nsel": 16, "vsw": 0.62})
    assert fake.calls[0][1] == {"nsel": 16, "vsw": "0.5038"}


def test_the_ring_is_run_again_at_its_own_frequency():
    def ring(params):
        # the deck's reading drifts with the expected frequency it was given, as a coarse step does
        expect = float(params["fexp"])
        return {"freq_ghz": 5.3 if expect != 5.3e9 else 5.31, "vring_v": 0.626, "power_mw": 0.9}

    fake = FakeSession({"ring_free": ring})
    out = crossings.ring_fastest(fake)
    assert [float(c[1]["fexp"]) for c in fake.calls] == [3e9, 5.3e9]
    assert out == {"ring_fmax_ghz": 5.31, "ring_vring_v": 0.626, "ring_power_mw": 0.9}
    assert all(c[1]["bank"] == 0 and c[1]["fine"] == 0 for c in fake.calls)


def test_a_ring_without_a_frequency_fails():
    fake = FakeSession({"ring_free": {"freq_ghz": math.nan, "vring_v": 0.6, "power_mw": 1}})
    with pytest.raises(SimulationFailed):
        crossings.ring_fastest(fake)
    fake = FakeSession({"ring_free": {"vring_v": 0.6, "power_mw": 1}})
    with pytest.raises(SimulationFailed):
        crossings.ring_fastest(fake)


def test_the_divider_is_judged_on_every_period_at_the_ring_frequency():
    def ratio(params):
        n = params["nsel"]
        periods = [n, n, n, n] if n == 8 else [16, 15, 16, 16]   # one short period at 16
        return {f"r{k + 1}": float(p) for k, p in enumerate(periods)} | {"power_uw": 12.0}

    fake = FakeSession({"div_ratio": ratio})
    out = crossings.div(fake, 0.5, 3.38e9)
    assert out["div_ok_n8"] == 1.0 and out["div_ok_n16"] == 0.0
    assert all(float(c[1]["fclk"]) == pytest.approx(3.38e9) and c[1]["vsw"] == "0.5000" for c in fake.calls)
    # the other way round: 8 wrong and 16 right
    fake = FakeSession({"div_ratio": lambda p: {f"r{k}": (9.0 if p["nsel"] == 8 else 16.0) for k in range(1, 5)}})
    out = crossings.div(fake, 0.5, 3.38e9)
    assert out["div_ok_n8"] == 0.0 and out["div_ok_n16"] == 1.0


def test_a_refbuf_run_missing_a_figure_fails():
    good = {"delay_rise": 20.0, "delay_fall": 21.0, "out_rise": 9.0, "out_fall": 8.0, "out_duty_pct": 50.1,
            "power_uw": 30.0, "in_rise": 100.0}
    out = crossings.refbuf(FakeSession({"refbuf_timing": good}))
    assert out["refbuf_delay_rise"] == 20.0 and out["refbuf_delay_fall"] == 21.0
    with pytest.raises(SimulationFailed):
        crossings.refbuf(FakeSession({"refbuf_timing": good | {"out_duty_pct": math.nan}}))
