import json
import math
import re
from pathlib import Path

import pytest

from model import width

ROOT = Path(__file__).resolve().parents[2]
WIDTHS = [30.0, 40.0, 50.0, 60.0, 70.0, 80.0, 90.0, 100.0]
# one die: its ring fastest where its pulse is narrowest, the pulse 10 % wider at the other end
COOL = {"process": "x", "temp": 25.0, "widths_ps": WIDTHS, "f_fixed_hz": 5e9}
HOT = {"process": "x", "temp": 125.0, "widths_ps": [1.1 * w for w in WIDTHS], "f_fixed_hz": 4.5e9}


def limits(runs=(COOL, HOT)):
    return width.width_limits(runs, fraction=0.2)


def test_limit_of_a_known_die():
    # code 0: the widest pulse, 33 ps, against the fastest ring, 5 GHz: 0.165 of a ring period;
    # 4096 x 0.165 / 0.2 = 3379.2
    assert limits()[0] == 3380
    assert limits()[7] == math.ceil(4096 * 0.55 / 0.2)
    assert width.margins([COOL, HOT]) == pytest.approx([0.1] * 8)


def test_speed_count_of_a_known_ring():
    assert width.speed_count(5e9) == 5120
    assert width.speed_count(5e9 - 1e6) == 5118


def test_choice_keeps_the_pulse_within_the_share():
    # calibrated cool, the pulse must stay within 0.2 of 250 ps, 50 ps, when hot: code 1 (44 ps hot) fits,
    # code 2 (55 ps) does not; at ratio 8, within 100 ps: code 6 (99 ps)
    count = width.speed_count(5e9)
    assert width.choose(count, 16, limits()) == (1, False)
    assert width.choose(count, 8, limits()) == (6, False)
    assert width.choose(count, 12, limits()) == (3, False)


def test_choice_follows_the_die_both_ways():
    # twice as fast: every pulse half as wide, so code 6 (45 ps) fits at 16; half as fast: none fits
    count = width.speed_count(5e9)
    assert width.choose(2 * count, 16, limits()) == (6, False)
    assert width.choose(count // 2, 16, limits()) == (0, True)


def test_worst_die_sets_each_limit_in_either_order():
    slow = {"process": "y", "temp": 25.0, "widths_ps": [1.2 * w for w in WIDTHS], "f_fixed_hz": 5e9}
    assert limits((COOL, HOT, slow)) == limits((slow, HOT, COOL)) == limits((slow,))
    assert limits((COOL, HOT, slow))[0] > limits()[0]
    assert limits((HOT, COOL)) == limits()


def test_temperature_swing_is_taken_within_a_die_only():
    # the same two runs as two dies: each die's product alone, no swing
    apart = [dict(COOL, process="a"), dict(HOT, process="b")]
    assert limits(apart)[0] == math.ceil(4096 * 0.15 / 0.2)
    assert width.margins(apart) == pytest.approx([0.0] * 8)


def test_share_of_a_known_pulse():
    assert width.share(62.5, 16) == pytest.approx(0.25)
    assert width.share(62.5, 8) == pytest.approx(0.125)


@pytest.mark.parametrize("widths", [WIDTHS[:7], WIDTHS[::-1], [math.nan] + WIDTHS[1:], [0.0] + WIDTHS[1:],
                                    WIDTHS[:3] + [WIDTHS[2]] + WIDTHS[4:]])
def test_garbled_widths_are_refused(widths):
    with pytest.raises(ValueError):
        width.width_limits([COOL, dict(HOT, widths_ps=widths)])


@pytest.mark.parametrize("f", [0.0, -5e9, math.nan, math.inf])
def test_garbled_speed_is_refused(f):
    with pytest.raises(ValueError):
        width.width_limits([COOL, dict(HOT, f_fixed_hz=f)])
    with pytest.raises(ValueError):
        width.speed_count(f)


def test_a_run_without_its_fields_is_refused():
    with pytest.raises(KeyError):
        width.width_limits([{"process": "x", "widths_ps": WIDTHS}])


def test_empty_or_bad_rule_is_refused():
    with pytest.raises(ValueError):
        width.width_limits([])
    with pytest.raises(ValueError):
        width.choose(5120, 7, limits())
    with pytest.raises(ValueError):
        width.choose(5120, 16, limits()[:7])


def test_reset_values_come_from_the_measured_widths_and_counts():
    measured = json.loads((ROOT / "tests" / "cases" / "width_rule_measured.json").read_text())
    assert width.width_limits(measured["runs"]) == width.RESET_LIMITS


def test_reset_values_are_the_logics():
    text = (ROOT / "rtl" / "kokinj_regs.sv").read_text()
    match = re.search(r"WLIMIT_0\s*=\s*\{([^}]*)\}", text)
    assert match, "no WLIMIT_0 in the register file"
    values = [int(v) for v in re.findall(r"16'd(\d+)", match.group(1))]
    assert tuple(reversed(values)) == width.RESET_LIMITS
