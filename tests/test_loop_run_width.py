import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loop_run  # noqa: E402
import pulse_timing  # noqa: E402
from simulate import SimulationFailed  # noqa: E402
from model import width as width_rule  # noqa: E402

# pulse widths (ps) of codes 0..7 and the ring at the fixed code, a made-up die
WIDTHS = [30.0, 40.0, 50.0, 60.0, 70.0, 80.0, 90.0, 100.0]
RUNS = [{"process": "x", "temp": 25.0, "widths_ps": WIDTHS, "f_fixed_hz": 5e9},
        {"process": "x", "temp": 125.0, "widths_ps": [1.1 * w for w in WIDTHS], "f_fixed_hz": 4.5e9}]
LIMITS = width_rule.width_limits(RUNS, fraction=0.2)


# ---- the logic's width --------------------------------------------------------------------------

def test_logic_width_of_a_known_die():
    # 33 ps hot at code 0 on a 5 GHz ring: within 0.2 of 250 ps up to code 1 (44 ps hot), of 500 ps up to 6
    code, out = loop_run.logic_width(5e9, WIDTHS, 16, LIMITS)
    assert (code, out["width_ps"], out["width_speed_count"], out["width_over"]) == (1, 40.0, 5120, 0)
    assert out["width_share"] == pytest.approx(0.16)
    assert loop_run.logic_width(5e9, WIDTHS, 8, LIMITS)[0] == 6


def test_logic_width_catches_a_factor_of_two_both_ways():
    assert loop_run.logic_width(10e9, WIDTHS, 16, LIMITS)[0] == 6
    code, out = loop_run.logic_width(2.5e9, WIDTHS, 16, LIMITS)
    assert (code, out["width_over"]) == (0, 1)


def test_logic_width_takes_the_ratio_not_the_widths_order():
    assert loop_run.logic_width(5e9, WIDTHS, 12, LIMITS)[0] == 3
    assert loop_run.logic_width(5e9, [w + 1 for w in WIDTHS], 12, LIMITS)[1]["width_ps"] == 61.0


@pytest.mark.parametrize("widths", [
    WIDTHS[:7],                                         # a code missing
    WIDTHS + [108.0],                                   # one too many
    WIDTHS[:3] + [math.nan] + WIDTHS[4:],               # a failed measurement
    list(reversed(WIDTHS)),                             # codes swapped end for end
    WIDTHS[:2] + [WIDTHS[3], WIDTHS[2]] + WIDTHS[4:],
    [0.0] + WIDTHS[1:],
    [],
])
def test_logic_width_refuses_garbled_widths(widths):
    with pytest.raises(SimulationFailed):
        loop_run.logic_width(5e9, widths, 16, LIMITS)


@pytest.mark.parametrize("f", [0.0, -5e9, math.nan, math.inf])
def test_logic_width_refuses_a_garbled_speed(f):
    with pytest.raises(SimulationFailed):
        loop_run.logic_width(f, WIDTHS, 16, LIMITS)


def test_logic_width_on_the_reset_limits_follows_the_die():
    slow, fast = (loop_run.logic_width(f, WIDTHS, 16)[0] for f in (3e9, 9e9))
    assert slow < fast


# ---- the width deck's reading -------------------------------------------------------------------

class FakeSession:
    def __init__(self, tmp_path):
        self.folder = tmp_path

    def worker(self, name):
        return self


def fake_rows(widths_r, widths_f, codes=None):
    codes = list(pulse_timing.W_CODES) if codes is None else codes
    return [{"codes": pulse_timing._codes(w=c), "rising": {"width": r * 1e-12}, "falling": {"width": f * 1e-12}}
            for c, r, f in zip(codes, widths_r, widths_f)]


def test_measure_widths_averages_both_edges(monkeypatch, tmp_path):
    rising = [30.0 + 10 * w for w in range(8)]
    falling = [32.0 + 10 * w for w in range(8)]
    asked = {}

    def run_chains(session, chains, cycles, tag, params=None, netlist_extra=""):
        asked["codes"] = [codes["w"] for codes in chains[0][2]]
        asked["trim"] = {codes["trim"] for codes in chains[0][2]}
        return {"a": fake_rows(rising, falling)}

    monkeypatch.setattr(pulse_timing, "_run_chains", run_chains)
    widths = loop_run.measure_widths(FakeSession(tmp_path))
    assert widths == pytest.approx([31.0 + 10 * w for w in range(8)])
    assert asked == {"codes": list(range(8)), "trim": {loop_run.TRIM_MID}}


def test_measure_widths_refuses_garbled_codes(monkeypatch, tmp_path):
    codes = [0, 1, 2, 4, 3, 5, 6, 7]
    monkeypatch.setattr(pulse_timing, "_run_chains",
                        lambda *args, **kw: {"a": fake_rows(WIDTHS, WIDTHS, codes)})
    with pytest.raises(SimulationFailed):
        loop_run.measure_widths(FakeSession(tmp_path))


def test_measure_widths_raises_when_the_deck_fails(monkeypatch, tmp_path):
    def failing(*args, **kw):
        raise SimulationFailed("pulse_width_codes.sp: Timestep too small")

    monkeypatch.setattr(pulse_timing, "_run_chains", failing)
    with pytest.raises(SimulationFailed):
        loop_run.measure_widths(FakeSession(tmp_path))
