import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import detector_sign as ds  # noqa: E402
from simulate import SimulationFailed  # noqa: E402

VDD = 0.7
F_TAP = 4e9
TREF = 4e-9


def test_frequency_of_a_known_tone():
    t = np.arange(0, 6e-9, 1e-12)
    vd = np.sin(2 * np.pi * 4.012e9 * t + 0.3)
    assert ds.frequency(t, vd, 1e-9, 5e-9) == pytest.approx(4.012e9, rel=1e-5)
    with pytest.raises(SimulationFailed):
        ds.frequency(t, vd, 1e-9, 1.3e-9)


def locked_wave(lead_r=3e-12, lead_f=-4e-12, early_r=1, early_f=0, ncyc=4, swap=False):
    """A locked ring's main tap (p1 - n1 at 4 GHz) with smp at each reference edge, lead_r / lead_f
    after a tap crossing, a 50 ps pulse 40 ps after smp (its centre 65 ps after smp), and the two
    held outputs."""
    t = np.arange(0, ncyc * TREF + 0.5e-9, 0.2e-12)
    phase = 2 * np.pi * F_TAP * t
    wave = {"t": t, "p1": 0.3 + 0.3 * np.sin(phase), "n1": 0.3 - 0.3 * np.sin(phase),
            "p0": 0.3 + 0.3 * np.sin(phase - 0.7), "n0": 0.3 - 0.3 * np.sin(phase - 0.7)}
    smp, pulse, sel, rclk = np.zeros_like(t), np.zeros_like(t), np.zeros_like(t), np.zeros_like(t)
    er, ef = np.zeros_like(t), np.zeros_like(t)
    for k in range(ncyc):
        # tap crossings sit at multiples of 125 ps; the reference edges on crossings 8k*... apart
        tr = k * TREF + 1e-9 + lead_r
        tf = k * TREF + 3e-9 + lead_f
        for ts in (tr, tf):
            smp[(t >= ts) & (t < ts + 80e-12)] = VDD
            pulse[(t >= ts + 40e-12) & (t < ts + 90e-12)] = VDD
        rclk[(t >= tr + 150e-12) & (t < tr + 1e-9)] = VDD
        sel[(t >= tr - 0.5e-9) & (t < tf - 0.5e-9)] = VDD
        er[t >= tr + 60e-12] = early_r * VDD
        ef[t >= tf + 60e-12] = early_f * VDD
    # start-up: the other level before the first decision
    er[t < 1e-9] = (1 - early_r) * VDD
    ef[t < 3e-9] = (1 - early_f) * VDD
    if swap:
        er, ef = ef, er
    # the odd detector (p1, tap 2) holds the decisions; the even one the opposite levels
    wave |= {"smp": smp, "pulse": pulse, "sel": sel, "rclk": rclk, "early_odd_r": er, "early_odd_f": ef,
             "early_even_r": VDD - er, "early_even_f": VDD - ef,
             "p2": 0.3 + 0.3 * np.sin(phase - np.pi / 4), "n2": 0.3 - 0.3 * np.sin(phase - np.pi / 4)}
    return wave


def test_decisions_read_timing_and_signs_per_edge():
    rows = ds.decisions(locked_wave(), VDD, 0.0)
    r = ds.edge_summary(rows, "r")
    f = ds.edge_summary(rows, "f")
    assert r["smp_to_cross_ps"] == pytest.approx(3.0, abs=0.15)
    assert f["smp_to_cross_ps"] == pytest.approx(-4.0, abs=0.15)
    assert r["smp_to_pulse_ps"] == pytest.approx(40.0, abs=1.0)
    assert r["smp_to_rclk_ps"] == pytest.approx(150.0, abs=1.0)
    assert (r["early_frac"], f["early_frac"]) == (1.0, 0.0)
    assert r["decisions"] == 3 and f["decisions"] == 3


def test_tap_one_reads_the_even_detector_inverted_at_p2():
    # p2 lags p1 by an eighth of a cycle: tap 1 samples it T/8 less before the pulse centre, and the
    # logic takes NOT early_even, which here equals the odd detector's levels
    rows = ds.decisions(locked_wave(), VDD, 0.0, tap=1)
    r, f = ds.edge_summary(rows, "r"), ds.edge_summary(rows, "f")
    assert (r["early_frac"], f["early_frac"]) == (1.0, 0.0)
    assert r["smp_to_cross_ps"] == pytest.approx(3.0 - 31.25, abs=0.3)


def test_the_logic_rule_picks_the_tap():
    assert ds.choose_tap({0: 10, 1: 130, 2: 250, 3: 370}, 8) == 1
    assert ds.choose_tap({0: 10, 1: 130, 2: 250, 3: 370}, 16) == 2
    assert ds.choose_tap({0: 140, 1: 300, 2: 460, 3: 620}, 12) == 0
    assert ds.choose_tap({0: -200, 1: -80, 2: 40, 3: 160}, 8) == 2
    assert ds.choose_tap({0: -200, 1: -80, 2: -10, 3: 100}, 16) == 3


def test_swapped_outputs_swap_the_signs():
    rows = ds.decisions(locked_wave(swap=True), VDD, 0.0)
    assert (ds.edge_summary(rows, "r")["early_frac"], ds.edge_summary(rows, "f")["early_frac"]) == (0.0, 1.0)


def test_the_crossing_polarity_is_reported():
    rows = ds.decisions(locked_wave(), VDD, 0.0)
    # at 1 ns the tap pair crosses rising (sin phase 8 pi); at 3 ns too
    assert ds.edge_summary(rows, "r")["cross_sense"] == 1
    rows = ds.decisions(locked_wave(lead_r=128e-12), VDD, 0.0)
    assert ds.edge_summary(rows, "r")["cross_sense"] == -1


def test_an_edge_without_decisions_fails():
    wave = locked_wave()
    wave["sel"] = np.full_like(wave["t"], VDD)
    rows = ds.decisions(wave, VDD, 0.0)
    with pytest.raises(SimulationFailed):
        ds.edge_summary(rows, "f")
    wave["smp"] = np.zeros_like(wave["t"])
    with pytest.raises(SimulationFailed):
        ds.decisions(wave, VDD, 0.0)


def test_pulsegen_ports_pick_the_instance():
    netlist = ".subckt pulsegen " + " ".join(ds.DUAL_PORTS[:20]) + "\n+ " + " ".join(ds.DUAL_PORTS[20:]) + "\n.ends\n"
    ports = ds.subckt_ports(netlist, "pulsegen")
    line, dual = ds.pulsegen_lines(ports)
    assert dual and " smp sel rclk " in line
    line, dual = ds.pulsegen_lines(ds.SINGLE_PORTS)
    assert not dual and "Vsel sel 0 {vdd}" in line
    with pytest.raises(SimulationFailed):
        ds.pulsegen_lines(ds.SINGLE_PORTS[:-1])
    with pytest.raises(SimulationFailed):
        ds.subckt_ports(netlist, "nokit")


def test_deck_text_places_the_instance_and_the_transient():
    text = ds.deck_text("Xpulse a b pulsegen", 28e-9)
    assert "PULSEGEN_INSTANCE" not in text and "Xpulse a b pulsegen" in text
    assert "tran 3.0000e-12 2.800000e-08" in text and "wrdata detector_sign.txt v(p0)" in text


def test_read_wave_refuses_missing_columns(tmp_path):
    path = tmp_path / "w.txt"
    np.savetxt(path, np.zeros((200, 2 * len(ds.WAVE) - 2)))
    with pytest.raises(SimulationFailed):
        ds.read_wave(path)
    np.savetxt(path, np.zeros((200, 2 * len(ds.WAVE))))
    assert set(ds.read_wave(path)) == set(ds.WAVE) | {"t"}


def test_find_codes_on_a_model_ring(monkeypatch):
    # period linear in the load, 1.9 % a bank code near 4 GHz
    def model(bank, fine):
        return 1 / (0.2e-9 + 0.0045e-9 * (bank + fine / ds.FINE_PER_BANK))

    monkeypatch.setattr(ds, "free_runs", lambda session, instance, codes, name: [model(*c) for c in codes])
    targets = [4e9 * 1.003, 4e9, 4e9 * 0.997]
    codes, search = ds.find_codes(None, "", targets)
    for f in targets:
        assert model(*codes[f]) == pytest.approx(f, rel=2e-4)
    assert codes[targets[0]][1] < codes[targets[1]][1] < codes[targets[2]][1]
    codes_rev, _ = ds.find_codes(None, "", targets[::-1])
    assert codes_rev == codes


def test_find_codes_takes_the_range_from_another_search(monkeypatch):
    def model(bank, fine):
        return 1 / (0.2e-9 + 0.0045e-9 * (bank + fine / ds.FINE_PER_BANK))

    calls = []

    def runs(session, instance, codes, name):
        calls.append(list(codes))
        return [model(*c) for c in codes]

    monkeypatch.setattr(ds, "free_runs", runs)
    range_hz = [model(*c) for c in ds.RANGE_CODES]
    for targets in ([4e9], [2e9]):
        alone, _ = ds.find_codes(None, "", targets)
        calls.clear()
        shared, _ = ds.find_codes(None, "", targets, range_hz=range_hz)
        assert shared == alone
        assert ds.RANGE_CODES not in calls
    # the range run at the fast end too slow for the target: refused as when run here
    with pytest.raises(SimulationFailed):
        ds.find_codes(None, "", [4e9], range_hz=[3e9, 2.5e9])


def test_find_codes_out_of_range_fails(monkeypatch):
    monkeypatch.setattr(ds, "free_runs", lambda session, instance, codes, name: [3e9 for _ in codes])
    with pytest.raises(SimulationFailed):
        ds.find_codes(None, "", [4e9])


def test_neutral_codes_from_two_probes():
    # trim: -1.5 ps a code on both edges; skew: +0.8 ps a code on the falling edge only
    def errors(trim, skew, e_r0=12.0, e_f0=-5.0):
        return (e_r0 - 1.5 * (trim - 16), e_f0 - 1.5 * (trim - 16) + 0.8 * (skew - 128))

    found = ds.neutral_codes(errors(16, 128), errors(48, 160), 16, 48, 160)
    assert found["trim_step_ps"] == pytest.approx(-1.5)
    assert found["skew_step_ps"] == pytest.approx(0.8)
    assert found["trim"] == 24
    assert abs(found["residual_r_ps"]) <= 0.75
    assert abs(found["residual_f_ps"]) <= 0.4
    assert errors(found["trim"], found["skew"])[1] == pytest.approx(found["residual_f_ps"])
    with pytest.raises(SimulationFailed):
        ds.neutral_codes(errors(16, 128), errors(16, 160), 16, 16 + 0, 160)


def test_neutral_codes_refuse_a_skew_that_does_not_delay():
    with pytest.raises(SimulationFailed):
        ds.neutral_codes((12.0, -5.0), (-36.0, -53.0 - 10.0), 16, 48, 160)


def test_find_codes_walks_from_a_far_start_bank(monkeypatch):
    def model(bank, fine):
        return 1 / (0.2e-9 + 0.0045e-9 * (bank + fine / ds.FINE_PER_BANK))

    calls = []

    def runs(session, instance, codes, name):
        calls.append(codes)
        return [model(*c) for c in codes]

    monkeypatch.setattr(ds, "free_runs", runs)
    codes, search = ds.find_codes(None, "", [2e9], bank=120)
    assert model(*codes[2e9]) == pytest.approx(2e9, rel=2e-4)
    assert len(calls) <= 3


def test_neutral_codes_hold_the_trim_to_its_range():
    # the null lies 40 ps after smp at trim 16, 1 ps a code earlier per code: trim -24 wanted
    def errors(trim, skew):
        return (-40.0 - 1.0 * (trim - 16), -40.0 - 1.0 * (trim - 16) + 0.8 * (skew - 128))

    found = ds.neutral_codes(errors(16, 128), errors(48, 160), 16, 48, 160, 63)
    assert found["trim_wanted"] == pytest.approx(-24.0)
    assert found["trim"] == 0
    assert found["residual_r_ps"] == pytest.approx(-24.0)


def test_the_skew_aligns_the_falling_edge_with_the_rising_one():
    # rising 30 ps before its null at the trim's end, falling 10 ps later than the rising edge
    def errors(trim, skew):
        return (-30.0 - 1.0 * (trim - 0), -20.0 - 1.0 * (trim - 0) + 0.5 * (skew - 128))

    found = ds.neutral_codes(errors(0, 128), errors(32, 160), 0, 32, 160, 63)
    assert found["trim"] == 0
    assert found["skew"] == 108
    assert found["residual_f_ps"] == pytest.approx(found["residual_r_ps"]) == pytest.approx(-30.0)


def test_the_crossing_three_eighths_before_the_pulse_centre_is_sampled():
    # the crossing 55 ps after smp is nearer smp and the pulse's start; the one 70 ps before smp lies
    # nearer 3T/8 (93.75 ps) before the pulse centre (65 ps after smp)
    rows = ds.decisions(locked_wave(lead_r=-55e-12, lead_f=-55e-12), VDD, 0.0)
    assert ds.edge_summary(rows, "r")["smp_to_cross_ps"] == pytest.approx(70.0, abs=0.2)
    assert ds.edge_summary(rows, "f")["smp_to_cross_ps"] == pytest.approx(70.0, abs=0.2)


def test_the_sampled_crossing_follows_the_ratio():
    # at ratio 8, 3T/8 is 187.5 ps: the crossing 128 ps before smp, not the one 3 ps before
    rows = ds.decisions(locked_wave(), VDD, 0.0, ratio=8)
    assert ds.edge_summary(rows, "r")["smp_to_cross_ps"] == pytest.approx(128.0, abs=0.2)
    rows = ds.decisions(locked_wave(), VDD, 0.0, ratio=16)
    assert ds.edge_summary(rows, "r")["smp_to_cross_ps"] == pytest.approx(3.0, abs=0.2)


def test_a_run_without_pulses_fails():
    wave = locked_wave()
    wave["pulse"] = np.zeros_like(wave["t"])
    with pytest.raises(SimulationFailed):
        ds.decisions(wave, VDD, 0.0)


def sign_figures(**change):
    figures = {"pulsegen_dual": 1, "p1_sign_ok": 1, "fast_early_frac_r": 1.0, "slow_early_frac_r": 0.0,
               "fast_early_frac_f": 1.0, "slow_early_frac_f": 0.0, "trim_wanted": 31.6}
    return figures | change


def test_checked_figures_pass_whole_and_fail_garbled():
    assert ds.checked(sign_figures()) == sign_figures()
    with pytest.raises(SimulationFailed):
        ds.checked(sign_figures(slow_early_frac_f=math.nan))
    with pytest.raises(SimulationFailed):
        ds.checked(sign_figures(trim_wanted=math.inf))
    missing = sign_figures()
    del missing["fast_early_frac_f"]
    with pytest.raises(SimulationFailed):
        ds.checked(missing)
    single = sign_figures(pulsegen_dual=0)
    del single["fast_early_frac_f"], single["slow_early_frac_f"]
    assert ds.checked(single) == single


def test_main_without_a_corner_or_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert ds.main([]) == 2


def test_main_fails_when_a_run_fails_and_prints_figures_when_it_runs(monkeypatch, tmp_path, capsys):
    def stopped(session, **kw):
        raise SimulationFailed("ngspice stopped")

    monkeypatch.setattr(ds, "run_corner", stopped)
    assert ds.main(["--corner", "tt", "--folder", str(tmp_path / "a")]) == 1
    monkeypatch.setattr(ds, "run_corner", lambda session, **kw: sign_figures(slow_early_frac_r=1.0, p1_sign_ok=0))
    assert ds.main(["--corner", "tt", "--folder", str(tmp_path / "b")]) == 0
    out = capsys.readouterr().out
    assert "p1_sign_ok = 0\n" in out and "slow_early_frac_r = 1\n" in out and "bench_minutes = " in out
    monkeypatch.setattr(ds, "run_corner", lambda session, **kw: sign_figures(fast_early_frac_r=math.nan))
    assert ds.main(["--corner", "tt", "--folder", str(tmp_path / "c")]) == 1


def test_sign_ok_needs_early_fast_and_late_slow_on_each_edge():
    fast = {"early_frac_r": 1.0, "early_frac_f": 1.0}
    slow = {"early_frac_r": 0.0, "early_frac_f": 0.0}
    assert ds.sign_ok(fast, slow, True) == 1
    assert ds.sign_ok(slow, fast, True) == 0
    assert ds.sign_ok(fast, slow | {"early_frac_f": 0.5}, True) == 0
    assert ds.sign_ok(fast | {"early_frac_f": 0.0}, slow, False) == 1
    assert ds.sign_ok(fast | {"early_frac_f": 0.0}, slow, True) == 0


class FakeCorner:
    vdd = VDD
    temp = 25.0


class FakeSession:
    def __init__(self, netlist):
        self.netlist, self.corner = netlist, FakeCorner()

    def worker(self, name):
        return self


def model_corner(monkeypatch, tmp_path, null_at_trim16_ps, fast_shift_ps=5.0, slow_shift_ps=-7.0):
    """run_corner on a model: smp against the null moves -0.8 ps a trim code on both edges and +0.6 ps
    a skew code on the falling one; the fast ring's locked phase moves it by fast_shift_ps, the slow
    one's by slow_shift_ps; a decision reads early when smp comes after the null."""
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pulsegen " + " ".join(ds.DUAL_PORTS) + "\n.ends\n")
    fine = {"fast": 700, "exact": 800, "slow": 900}
    monkeypatch.setattr(ds, "find_codes", lambda session, instance, targets, bank=None: (
        dict(zip(targets, [(18, fine["fast"]), (18, fine["exact"]), (18, fine["slow"])])),
        {"bank": 18, "f_fine0_hz": 4.02e9, "f_fine1023_hz": 3.98e9}))
    monkeypatch.setattr(ds, "bbpd_nulls", lambda session: (-5e-12, -6e-12))

    def run(session, instance, name, bank, fine_code, trim, skew, dual, both, ratio=ds.RATIO, width=ds.WIDTH, tap=2,
            other_taps=()):
        assert width == 2
        shift = {fine["fast"]: fast_shift_ps, fine["exact"]: 0.0, fine["slow"]: slow_shift_ps}[fine_code]

        def errors(t):
            # tap t's crossing lies (t - 2) eighths of a 4 GHz cycle before p1's
            e_r = null_at_trim16_ps - 0.8 * (trim - 16) + shift + (t - 2) * 31.25
            return e_r, e_r + 4.0 + 0.6 * (skew - 128)

        out = {"f_locked_offset_ppm": 0.0, "tap": tap}
        # both edges sample a falling crossing here: the falling crossing's null (-6 ps) holds for both
        for k, e in zip(("r", "f"), errors(tap)):
            out |= {f"early_frac_{k}": 1.0 if e > 0 else 0.0, f"decisions_{k}": 2, f"smp_to_cross_ps_{k}": e - 6.0,
                    f"smp_to_pulse_ps_{k}": 40.0, f"smp_to_rclk_ps_{k}": 320.0, f"cross_sense_{k}": -1}
        for other in other_taps:
            for k, e in zip(("r", "f"), errors(other)):
                out |= {f"smp_to_cross_ps_{k}_tap{other}": e - 6.0, f"cross_sense_{k}_tap{other}": -1}
        return out

    monkeypatch.setattr(ds, "injected_run", run)
    # the logic's choice at this corner, with its pulse
    monkeypatch.setattr(ds.loop_run, "corner_width", lambda session, ratio: (2, {"width_code": 2, "width_ps": 62.0}))
    return ds.run_corner(FakeSession(netlist))


def test_run_corner_centres_the_trim_and_reads_the_signs(monkeypatch, tmp_path):
    out = model_corner(monkeypatch, tmp_path, 18.0)
    assert out["tap"] == 2 and out["trim_neutral"] == 38 and out["trim_wanted"] == pytest.approx(38.5)
    assert out["trim_step_ps"] == pytest.approx(-0.8)
    assert out["skew_step_ps"] == pytest.approx(0.6)
    assert out["fast_null_error_r_ps"] == pytest.approx(out["residual_r_ps"] + 5.0)
    assert out["slow_null_error_f_ps"] == pytest.approx(out["residual_f_ps"] - 7.0, abs=1e-9)
    assert (out["p1_sign_ok"], out["trim_in_range"]) == (1, 1)
    assert (out["width_code"], out["width_ps"]) == (2, 62.0)


def test_run_corner_moves_to_the_next_tap_when_the_null_lies_below_the_trim(monkeypatch, tmp_path):
    # the null 30 ps before smp's latest code at tap 2: trim 0 leaves smp 17 ps early; tap 3, a crossing
    # an eighth of a cycle earlier, puts it at trim 18
    out = model_corner(monkeypatch, tmp_path, -17.0 - 0.8 * 16)
    assert out["tap"] == 3 and out["trim_wanted_tap2"] < 0
    assert out["trim_neutral"] == 18 and out["trim_wanted"] == pytest.approx(-21.25 + 31.25 / 0.8)
    assert (out["p1_sign_ok"], out["trim_in_range"]) == (1, 1)


def test_injected_runs_carry_the_width_code(monkeypatch):
    seen = []

    def deck(session, name, params, tstop, instance):
        seen.append(params)
        return locked_wave(ncyc=7)

    monkeypatch.setattr(ds, "run_deck", deck)
    out = ds.injected_run(FakeSession(None), "", "fast", 18, 700, 40, 128, 1, True)
    ds.injected_run(FakeSession(None), "", "fast", 18, 700, 40, 128, 1, True, width=1)
    assert [p["w"] for p in seen] == [3, 1]
    assert seen[0]["trim"] == 40 and seen[0]["fine"] == 700
    assert (out["early_frac_r"], out["early_frac_f"]) == (1.0, 0.0)


def test_a_given_width_code_is_kept_and_none_is_measured(monkeypatch):
    def measured(session, ratio):
        raise AssertionError("a width was measured although one was given")
    monkeypatch.setattr(ds.loop_run, "corner_width", measured)
    assert ds.corner_width(None, 3) == (3, {"width_code": 3})
    monkeypatch.setattr(ds.loop_run, "corner_width", lambda session, ratio: (ratio - 12, {"width_code": ratio - 12}))
    assert ds.corner_width(None) == (4, {"width_code": 4})
    assert ds.corner_width(None, ratio=13) == (1, {"width_code": 1})
