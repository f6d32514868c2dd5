import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loop_run  # noqa: E402
import pulse_timing  # noqa: E402
from simulate import SimulationFailed  # noqa: E402

# pulse widths (ps) of codes 0..7 at each corner, as the pulse chain gives them
WIDTHS = {"tt": [30.1, 39.9, 49.8, 59.7, 69.5, 79.2, 89.0, 98.7],
          "ss": [45.6, 61.0, 76.8, 92.7, 108.4, 124.4, 140.2, 155.9],
          "ff": [20.5, 27.2, 33.6, 39.8, 46.0, 52.2, 58.3, 64.4]}


# ---- the width code -------------------------------------------------------------------------------

@pytest.mark.parametrize("corner, code", [("tt", 3), ("ss", 1), ("ff", 6)])
def test_width_code_nearest_the_tt_width(corner, code):
    assert loop_run.width_code(WIDTHS[corner]) == code


def test_width_code_catches_a_factor_of_two():
    assert loop_run.width_code([2 * w for w in WIDTHS["tt"]]) == 0
    with pytest.raises(SimulationFailed):
        loop_run.width_code([w / 2 for w in WIDTHS["tt"]])


def test_width_code_picks_the_nearer_neighbour_either_way():
    widths = [10, 20, 30, 40, 50, 60, 70, 80]
    assert loop_run.width_code(widths, target_ps=34) == 2
    assert loop_run.width_code(widths, target_ps=36) == 3
    assert loop_run.width_code(widths, target_ps=44) == 3
    assert loop_run.width_code(widths, target_ps=46) == 4


@pytest.mark.parametrize("widths", [
    WIDTHS["tt"][:7],                                   # a code missing
    WIDTHS["tt"] + [108.0],                             # one too many
    WIDTHS["tt"][:3] + [math.nan] + WIDTHS["tt"][4:],   # a failed measurement
    list(reversed(WIDTHS["tt"])),                       # codes swapped end for end
    WIDTHS["tt"][:2] + [WIDTHS["tt"][3], WIDTHS["tt"][2]] + WIDTHS["tt"][4:],
    [0.0] + WIDTHS["tt"][1:],
    [],
])
def test_width_code_refuses_garbled_widths(widths):
    with pytest.raises(SimulationFailed):
        loop_run.width_code(widths)


def test_width_code_refuses_a_target_out_of_reach():
    with pytest.raises(SimulationFailed):
        loop_run.width_code(WIDTHS["tt"], target_ps=150.0)
    with pytest.raises(SimulationFailed):
        loop_run.width_code(WIDTHS["ss"], target_ps=20.0)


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
                        lambda *args, **kw: {"a": fake_rows(WIDTHS["tt"], WIDTHS["tt"], codes)})
    with pytest.raises(SimulationFailed):
        loop_run.measure_widths(FakeSession(tmp_path))


def test_measure_widths_raises_when_the_deck_fails(monkeypatch, tmp_path):
    def failing(*args, **kw):
        raise SimulationFailed("pulse_width_codes.sp: Timestep too small")

    monkeypatch.setattr(pulse_timing, "_run_chains", failing)
    with pytest.raises(SimulationFailed):
        loop_run.measure_widths(FakeSession(tmp_path))
