import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import pulse_timing as pt  # noqa: E402
from simulate import SimulationFailed  # noqa: E402

VDD = 0.7
PS = 1e-12


def ramp(t, t50, edge=10 * PS, rising=True):
    """A linear edge through vdd/2 at t50."""
    v = np.clip((t - t50) / edge + 0.5, 0.0, 1.0) * VDD
    return v if rising else VDD - v


def edge_waves(t_ref=1.0e-9, smp=100 * PS, start=150 * PS, width=50 * PS, rise=10 * PS, sense=1, pulse=True):
    """ref, smp, pulse and rise around one reference edge, times after t_ref."""
    t = np.arange(0.0, 4.0e-9, 1 * PS)
    ref = ramp(t, t_ref, rising=sense > 0)
    waves = {"ref": ref, "rise": ramp(t, t_ref + rise, rising=sense > 0),
             "smp": ramp(t, t_ref + smp) * (t < t_ref + 0.6e-9),
             "pulse": (ramp(t, t_ref + start) - ramp(t, t_ref + start + width)) if pulse else 0.01 * ref / VDD,
             "rclk": np.zeros_like(t)}
    return t, waves


# CROSSINGS

def test_crossings_of_a_known_triangle():
    t = np.linspace(0, 4e-9, 4001)
    v = VDD * (1 - np.abs((t % 2e-9) - 1e-9) / 1e-9)
    found = pt.crossings(t, v, VDD / 2)
    assert [s for _, s in found] == [1, -1, 1, -1]
    assert np.allclose([time for time, _ in found], [0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9], atol=1e-15)


@pytest.mark.parametrize("case", ["short", "unequal", "nan", "unordered"])
def test_crossings_refuse_garbled_waves(case):
    t = np.linspace(0, 1e-9, 11)
    v = np.linspace(0, VDD, 11)
    if case == "short":
        t, v = t[:1], v[:1]
    elif case == "unequal":
        v = v[:-1]
    elif case == "nan":
        v[3] = math.nan
    else:
        t = t[::-1]
    with pytest.raises(SimulationFailed):
        pt.crossings(t, v, VDD / 2)


# ONE EDGE

@pytest.mark.parametrize("sense", [1, -1])
def test_edge_timing_of_a_known_edge(sense):
    t, waves = edge_waves(sense=sense)
    edge = pt.edge_timing(t, waves, VDD, 1.0e-9, sense, True)
    assert edge["width"] == pytest.approx(50 * PS, abs=0.05 * PS)
    assert edge["lead"] == pytest.approx(50 * PS, abs=0.05 * PS)
    assert edge["centre"] == pytest.approx(75 * PS, abs=0.05 * PS)
    assert edge["rise_setup"] == pytest.approx(90 * PS, abs=0.05 * PS)


def test_edge_timing_tells_lead_from_width():
    t, waves = edge_waves(start=130 * PS, width=80 * PS)
    edge = pt.edge_timing(t, waves, VDD, 1.0e-9, 1, True)
    assert edge["lead"] == pytest.approx(30 * PS, abs=0.05 * PS)
    assert edge["width"] == pytest.approx(80 * PS, abs=0.05 * PS)


def test_a_pulse_before_its_smp_fails():
    t, waves = edge_waves(smp=200 * PS, start=150 * PS)
    with pytest.raises(SimulationFailed, match="before its smp"):
        pt.edge_timing(t, waves, VDD, 1.0e-9, 1, True)


def test_a_missing_smp_fails():
    t, waves = edge_waves()
    waves["smp"] = np.zeros_like(t)
    with pytest.raises(SimulationFailed, match="smp"):
        pt.edge_timing(t, waves, VDD, 1.0e-9, 1, True)


def test_a_second_pulse_fails():
    t, waves = edge_waves()
    waves["pulse"] = waves["pulse"] + ramp(t, 1.4e-9) - ramp(t, 1.45e-9)
    with pytest.raises(SimulationFailed, match="pulse"):
        pt.edge_timing(t, waves, VDD, 1.0e-9, 1, True)


def test_a_pulse_at_a_gated_edge_fails_and_a_held_pulse_gives_its_peak():
    t, waves = edge_waves()
    with pytest.raises(SimulationFailed, match="gated-off"):
        pt.edge_timing(t, waves, VDD, 1.0e-9, 1, False)
    t, waves = edge_waves(pulse=False)
    edge = pt.edge_timing(t, waves, VDD, 1.0e-9, 1, False)
    assert edge["peak_off"] == pytest.approx(0.01, abs=1e-4)


def test_a_wrong_edge_sense_fails():
    t, waves = edge_waves(sense=1)
    with pytest.raises(SimulationFailed, match="ref edge"):
        pt.edge_timing(t, waves, VDD, 1.0e-9, -1, True)


# CODE SWEEPS

def test_code_steps_of_a_known_line():
    codes = [0, 1, 2, 7, 8, 63]
    steps = pt.code_steps(codes, [10 + 1.5 * c for c in codes])
    assert steps["step_max"] == pytest.approx(1.5)
    assert steps["step_mean"] == pytest.approx(1.5)
    assert steps["range"] == pytest.approx(94.5)
    assert steps["monotonic"]


@pytest.mark.parametrize("order", [0, 1])
def test_code_steps_pick_the_worst_step_either_way(order):
    codes = [0, 1, 2, 3]
    values = [0.0, 1.0, 3.0, 3.5] if order == 0 else [0.0, 2.0, 3.0, 3.5]
    steps = pt.code_steps(codes, values)
    assert steps["step_max"] == pytest.approx(2.0)
    assert steps["step_min"] == pytest.approx(0.5 if order == 0 else 0.5)


def test_code_steps_catch_a_step_back():
    steps = pt.code_steps([0, 1, 2, 3], [0.0, 1.0, 0.9, 2.0])
    assert not steps["monotonic"]
    assert steps["step_min"] == pytest.approx(-0.1)


@pytest.mark.parametrize("codes, values", [([1, 0], [0.0, 1.0]), ([0, 2], [0.0, 1.0]), ([0, 1], [0.0]),
                                           ([0, 1], [0.0, math.nan]), ([0], [0.0])])
def test_code_steps_refuse_garbled_sweeps(codes, values):
    with pytest.raises(SimulationFailed):
        pt.code_steps(codes, values)


# CODES ON THE PINS

def test_pin_levels_are_msb_first():
    levels = pt._pin_levels({"w": 3, "trim": 161, "skew": 129, "dual": 0, "en": 1})
    assert len(levels) == len(pt.PINS)
    assert levels[:3] == [0, 1, 1]
    assert levels[3:11] == [1, 0, 1, 0, 0, 0, 0, 1]
    assert levels[11:19] == [1, 0, 0, 0, 0, 0, 0, 1]
    assert levels[19:] == [0, 1]


def test_trim_sweep_holds_both_ends_every_high_carry_and_the_low_bits():
    sweep = list(pt.TRIM_SWEEP)
    assert sweep[0] == 0 and sweep[-1] == pt.TRIM_FULL == 255
    assert sweep == sorted(set(sweep))
    for code in range(32, pt.TRIM_FULL + 1, 32):
        assert code - 1 in sweep and code in sweep
    assert {0, 1, 2, 3, 4} <= set(sweep)


def test_codes_change_in_the_high_half_before_their_falling_edge():
    source = pt._pwl([0, 1, 1, 0], VDD)
    numbers = [float(x) for x in source[4:-1].split()]
    times = numbers[0::2]
    assert times[1] == pytest.approx(pt.FIRST_EDGE + pt.PERIOD + pt.CODE_CHANGE)
    assert times[3] == pytest.approx(pt.FIRST_EDGE + 3 * pt.PERIOD + pt.CODE_CHANGE)
    for k in (1, 3):
        falling, _ = pt.cycle_edges(k)
        assert pt.FIRST_EDGE + k * pt.PERIOD < times[k] < falling


# INTERVAL AND SUMMARY

def edge_row(t_ref, smp, start, width, rclk=None):
    edge = {"ref": t_ref, "smp": t_ref + smp, "pulse_rise": t_ref + start, "pulse_fall": t_ref + start + width,
            "width": width, "lead": start - smp, "centre": start + width / 2 - smp,
            "rise_setup": smp - 10 * PS, "rise_hold": 1.9e-9}
    if rclk is not None:
        edge["rclk"] = t_ref + rclk
    return edge


def cycle_row(k, codes, lead_r=20 * PS, lead_f=20 * PS, width=50 * PS, falling_delay=100 * PS):
    falling, rising = pt.cycle_edges(k)
    return {"codes": codes,
            "falling": edge_row(falling, falling_delay, falling_delay + lead_f, width),
            "rising": edge_row(rising, 100 * PS, 100 * PS + lead_r, width, rclk=400 * PS)}


def test_interval_grows_when_the_falling_pulse_comes_later():
    early = pt.pulse_interval(cycle_row(0, {}, falling_delay=100 * PS))
    late = pt.pulse_interval(cycle_row(0, {}, falling_delay=130 * PS))
    assert early["pulse"] == pytest.approx(pt.PERIOD / 2)
    assert late["pulse"] - early["pulse"] == pytest.approx(30 * PS)
    assert late["smp"] - early["smp"] == pytest.approx(30 * PS)


def synthetic_runs(skew_ps_per_code=0.5, trim_ps_per_code=0.25, lead_offset_f=0.0):
    codes = pt._codes
    lead_full = (20 + trim_ps_per_code * pt.TRIM_FULL) * PS
    width_rows = [cycle_row(k, codes(w=w, trim=0), width=(20 + 10 * w) * PS) for k, w in enumerate(pt.W_CODES)]
    width_rows += [cycle_row(8 + k, codes(w=w, trim=pt.TRIM_FULL), lead_r=lead_full, lead_f=lead_full,
                             width=(20 + 10 * w) * PS)
                   for k, w in enumerate(pt.W_CODES)]
    for k, (dual, en) in enumerate([(0, 1), (1, 0), (0, 0)]):
        row = cycle_row(16 + k, codes(w=7, dual=dual, en=en))
        row["falling"]["peak_off"] = 0.02
        if not en:
            row["rising"]["peak_off"] = 0.03
        width_rows.append(row)
    trim_rows = [cycle_row(k, codes(trim=c), lead_r=(20 + trim_ps_per_code * c) * PS,
                           lead_f=(20 + lead_offset_f + trim_ps_per_code * c) * PS)
                 for k, c in enumerate(pt.TRIM_SWEEP)]
    skew_codes = list(pt.SKEW_SWEEP) + pt.dither_codes()
    skew_rows = [cycle_row(k, codes(skew=c), falling_delay=(100 + skew_ps_per_code * (c - 128)) * PS + 100 * PS)
                 for k, c in enumerate(skew_codes)]
    return width_rows, trim_rows, skew_rows


def test_summary_of_known_runs():
    out = pt.summarise(*synthetic_runs())
    assert out["width_r_ps"][3] == pytest.approx(50.0)
    assert out["trim_step_max_r_ps"] == pytest.approx(0.25)
    assert out["trim_step_mean_r_ps"] == pytest.approx(0.25)
    assert out["trim_range_f_ps"] == pytest.approx(63.75)
    assert out["centre_r_trim_full_ps"][3] - out["centre_r_trim0_ps"][3] == pytest.approx(63.75)
    assert out["trim_monotonic_r"] == 1
    assert out["skew_below_ps"] == pytest.approx(64.0)
    assert out["skew_above_ps"] == pytest.approx(63.5)
    assert out["skew_step_max_ps"] == pytest.approx(0.5)
    assert out["skew_monotonic"] == 1
    assert out["interval_mid_ps"] == pytest.approx(2100.0)
    assert out["pulse_peak_off_mv"] == pytest.approx(30.0)
    assert out["rclk_after_pulse_min_ps"] == pytest.approx(400 - (100 + 83.75 + 90))
    assert out["match_centre_ps"] == pytest.approx(0.0, abs=1e-9)


def test_summary_signs_the_edges_difference_and_skew_direction():
    out = pt.summarise(*synthetic_runs(lead_offset_f=2.0))
    assert out["match_centre_ps"] == pytest.approx(-2.0)
    assert out["match_lead_ps"] == pytest.approx(-2.0)
    out = pt.summarise(*synthetic_runs(skew_ps_per_code=-0.5))
    assert out["skew_monotonic"] == 0
    assert out["skew_below_ps"] < 0


def test_dither_steps_read_both_directions_and_the_repeat():
    width_rows, trim_rows, skew_rows = synthetic_runs(skew_ps_per_code=0.5)
    out = pt.summarise(width_rows, trim_rows, skew_rows)
    for low, _ in pt.SKEW_DITHER:
        assert out[f"skew_dither_step_{low}_ps"] == pytest.approx(0.5)
        assert out[f"skew_dither_repeat_{low}_ps"] == pytest.approx(0.0, abs=1e-9)
    first = len(pt.SKEW_SWEEP) + 4  # the 127/128 pair: 127, 128, 127, 128
    # the repeated 127 comes 2 ps later, or the repeated 128 1.5 ps earlier: the repeat keeps its sign
    for shift, later in ((2, 2.0), (3, -1.5)):
        rows = [dict(row, falling=dict(row["falling"])) for row in skew_rows]
        for edge in ("pulse_rise", "pulse_fall"):
            rows[first + shift]["falling"][edge] += later * PS
        out = pt.summarise(width_rows, trim_rows, rows)
        assert out["skew_dither_repeat_127_ps"] == pytest.approx(later)
        assert out["skew_dither_step_127_ps"] == pytest.approx(0.5 + (later if shift == 3 else -later) / 2)
        assert out["skew_dither_step_0_ps"] == pytest.approx(0.5)


def test_held_codes_judge_the_second_cycle_and_refuse_unpaired_rows():
    seq = pt.held([pt._codes(skew=1), pt._codes(skew=2)])
    assert [c["skew"] for c in seq] == [1, 1, 2, 2]
    rows = [{"codes": c, "n": k} for k, c in enumerate(seq)]
    assert [row["n"] for row in pt.judged(rows)] == [1, 3]
    with pytest.raises(SimulationFailed):
        pt.judged(rows[1:])
    with pytest.raises(SimulationFailed):
        pt.judged(rows[:3])


def test_summary_refuses_a_run_with_the_wrong_codes():
    width_rows, trim_rows, skew_rows = synthetic_runs()
    with pytest.raises(SimulationFailed):
        pt.summarise(width_rows, trim_rows[1:], skew_rows)
    with pytest.raises(SimulationFailed):
        pt.summarise(width_rows, trim_rows, skew_rows[::-1])


# MISMATCH COPIES

def test_mismatch_copy_gives_every_device_its_own_seeded_shift(tmp_path):
    devices = "\n".join(f"N{k} d g s b nmos_lvt l=20n nfin={1 + k % 4}" for k in range(60))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f".subckt pulsegen a b\n{devices}\nC1 a b {{1f*cap_scale}}\n.ends\n")
    session = SimpleNamespace(netlist=netlist)
    first, again, other = (pt._mismatch_netlist(session, seed) for seed in (3, 3, 4))
    assert first == again and first != other
    shifts = [float(line.split("delvtrand=")[1]) for line in first.split("\n") if "delvtrand=" in line]
    assert len(shifts) == 60
    assert 0.005 < np.std(shifts) < 0.02
    assert ".subckt pulsegen_m3 " in first and "chain_m3" in first and "pulsegen_m3\n" in first


def test_mismatch_copy_refuses_a_device_without_fins(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pulsegen a b\nN1 d g s b nmos_lvt l=20n\n.ends\n")
    with pytest.raises(SimulationFailed):
        pt._mismatch_netlist(SimpleNamespace(netlist=netlist), 0)


def test_summary_without_dither_keeps_the_sweep_figures():
    width_rows, trim_rows, skew_rows = synthetic_runs()
    full = pt.summarise(width_rows, trim_rows, skew_rows)
    short = pt.summarise(width_rows, trim_rows, skew_rows[:len(pt.SKEW_SWEEP)])
    assert short["skew_below_ps"] == full["skew_below_ps"] and short["skew_step_max_ps"] == full["skew_step_max_ps"]
    assert "skew_dither_step_127_ps" in full and "skew_dither_step_127_ps" not in short
    # half the dither pairs is neither run
    with pytest.raises(SimulationFailed):
        pt.summarise(width_rows, trim_rows, skew_rows[:len(pt.SKEW_SWEEP) + 4])


# RAMP KICKS

def kick_charges(text, node):
    """The charge of each trapezoid in a node's PWL kick source."""
    line = next(l for l in text.split("\n") if l.startswith(f"Ik_{node} "))
    values = [float(v) for v in line.split("pwl(")[1].rstrip(")").split()]
    t, i = np.array(values[0::2]), np.array(values[1::2])
    assert np.all(np.diff(t) > 0), "kick corners out of order"
    starts = np.where((i[:-1] == 0) & (i[1:] > 0))[0]
    return [float(np.trapezoid(i[s:s + 4], t[s:s + 4])) for s in starts]


@pytest.mark.parametrize("centre", [20e-9, 301.23456789e-9])
def test_each_ramp_kick_carries_its_charge_early_and_late(centre):
    text = pt._kick_sources([("ctr", centre), ("ctr", centre + 4e-9), ("wr", centre + 2e-9)])
    for node, count in (("ctr", 2), ("wr", 1)):
        charges = kick_charges(text, node)
        assert len(charges) == count
        assert charges == pytest.approx([pt.RAMP_KICK_Q] * count, rel=1e-3)
