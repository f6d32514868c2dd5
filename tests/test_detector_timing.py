import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import detector_timing as dt  # noqa: E402
from simulate import SimulationFailed  # noqa: E402

VDD = 0.7
TREF = 4e-9


def steering_wave(ncyc=6, swap=False, invert_sel=False, glitch_at=None, late_write=None):
    """A bbpd_delay.sp-like waveform: clk at both edges, sel high in the rising half, each output
    taking its edge's decision 50 ps after its clk edge (R_SIGNS, F_SIGNS)."""
    t = np.arange(0, ncyc * TREF + 2e-9, 2e-12)
    clk = np.zeros_like(t)
    sel = np.zeros_like(t)
    er = np.zeros_like(t)
    ef = np.zeros_like(t)
    for k in range(ncyc):
        tr, tf = 1e-9 + k * TREF, 1e-9 + (k + 0.5) * TREF
        clk[(t >= tr) & (t < tr + 1e-9)] = VDD
        clk[(t >= tf) & (t < tf + 1e-9)] = VDD
        sel[(t >= tr - 0.5e-9) & (t < tf - 0.5e-9)] = VDD
        delay_r = late_write if (late_write is not None and k == 2) else 50e-12
        er[t >= tr + delay_r] = dt.R_SIGNS[k % 4] * VDD
        ef[t >= tf + 50e-12] = dt.F_SIGNS[k % 4] * VDD
    if swap:
        er, ef = ef, er
    if invert_sel:
        sel = VDD - sel
    if glitch_at is not None:
        ef[(t >= glitch_at) & (t < glitch_at + 60e-12)] = VDD - ef[(t >= glitch_at) & (t < glitch_at + 60e-12)]
    return t, clk, sel, er, ef


def test_correct_steering_has_no_error():
    res = dt.steering(*steering_wave(), VDD)
    assert res["events"] == 12
    assert res["wrong"] == 0
    assert res["glitch_mv"] < 1
    assert res["order_ok"] == 1.0


def test_swapped_outputs_are_wrong():
    res = dt.steering(*steering_wave(swap=True), VDD)
    assert res["wrong"] >= 4


def test_a_glitch_on_the_other_output_is_caught():
    # early_f flips for 60 ps just after the rising-edge decision of cycle 3 (it holds 0 there)
    t, clk, sel, er, ef = steering_wave(glitch_at=1e-9 + 3 * TREF + 0.4e-9)
    res = dt.steering(t, clk, sel, er, ef, VDD)
    assert res["glitch_mv"] == pytest.approx(700, abs=5)
    assert res["wrong"] == 1


def test_a_decision_written_too_late_is_wrong():
    # cycle 2's rising decision (early) reaches early_r only 0.5 ns after its clk edge
    res = dt.steering(*steering_wave(late_write=0.5e-9), VDD)
    assert res["wrong"] == 1


def test_sel_inverted_breaks_the_order():
    res = dt.steering(*steering_wave(invert_sel=True), VDD)
    assert res["order_ok"] == 0.0
    assert res["wrong"] > 0


def test_missing_or_short_columns_fail():
    t, clk, sel, er, ef = steering_wave()
    with pytest.raises(SimulationFailed):
        dt.steering(t, clk, sel, er[:-5], ef, VDD)
    with pytest.raises(SimulationFailed):
        dt.steering(t[:3], clk[:3], sel[:3], er[:3], ef[:3], VDD)


def test_no_clk_edges_fail():
    t, clk, sel, er, ef = steering_wave()
    with pytest.raises(SimulationFailed):
        dt.steering(t, np.zeros_like(t), sel, er, ef, VDD)


def test_read_steering_refuses_a_garbled_file(tmp_path):
    path = tmp_path / "bbpd_delay.txt"
    path.write_text("0 0 0 0 0 0\n1e-12 0 1e-12 0 1e-12 0\n")
    with pytest.raises(SimulationFailed):
        dt.read_steering(path, VDD)
    t, clk, sel, er, ef = steering_wave()
    rows = np.column_stack([t, clk, t, sel, t, er, t, ef])
    np.savetxt(path, rows)
    assert dt.read_steering(path, VDD)["wrong"] == 0


def test_mismatch_copy_gives_every_device_its_own_shift():
    netlist = (".subckt bbpd clk sel a b vdd vss\nN1 x clk vss vss nmos_lvt l=20n nfin=4\n"
               "N2 y clk vdd vdd pmos_lvt l=20n nfin=1\n.ends\n")
    text = dt.mismatch_copy(netlist, "bbpd", 3, "s3")
    assert ".subckt bbpd_s3 " in text
    shifts = [float(line.split("delvtrand=")[1]) for line in text.splitlines() if "delvtrand=" in line]
    assert len(shifts) == 2 and shifts[0] != shifts[1]
    assert dt.mismatch_copy(netlist, "bbpd", 3, "s3") == text
    with pytest.raises(SimulationFailed):
        dt.mismatch_copy(netlist, "nokit", 3, "s3")


def test_a_decision_at_the_very_end_is_not_judged():
    t, clk, sel, er, ef = steering_wave()
    keep = t <= 1e-9 + 5 * TREF + 0.5 * TREF + 0.1e-9
    res = dt.steering(t[keep], clk[keep], sel[keep], er[keep], ef[keep], VDD)
    assert res["events"] == 11
    assert res["wrong"] == 0


def test_bbpd_nulls_pass_the_largest_step_to_both_polarities(monkeypatch):
    seen = []
    monkeypatch.setattr(dt, "_bbpd_null", lambda session, pol, tmax=None: (seen.append((pol, tmax)) or (pol * 1e-12, 0.0)))
    assert dt.bbpd_nulls(object(), tmax="2p") == (0.0, 1e-12)
    assert seen == [(0, "2p"), (1, "2p")]
    seen.clear()
    dt.bbpd_nulls(object())
    assert seen == [(0, None), (1, None)]
