import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loop_run  # noqa: E402
import simulate  # noqa: E402



# ---- the deck runner --------------------------------------------------------------------------

def session_for(tmp_path):
    """A runner session at tt on an empty cell netlist (these decks use ideal elements only)."""
    session = simulate.Session.__new__(simulate.Session)
    session.corner = simulate.Corner.from_limits("tt")
    session.folder = tmp_path
    session.header = tmp_path / "header.spice"
    session.header.write_text("* tt, no models needed\n.param vdd=0.7\n.param cap_scale=1\n")
    session.netlist = tmp_path / "cells.spice"
    session.netlist.write_text("* no cells\n")
    session.env = simulate.os.environ | simulate.spiceinit(tmp_path) | {"ROOT": str(ROOT)}
    session.runs = 0
    return session


def test_cpu_of_a_run_is_the_process_own(tmp_path):
    burn = [sys.executable, "-c", "import time\nt = time.process_time()\nwhile time.process_time() - t < 0.4: pass"]
    with open(tmp_path / "out.log", "w") as stream:
        code, cpu = simulate._run_counted(burn, tmp_path, dict(os.environ), stream, None)
    assert code == 0 and 0.35 < cpu < 1.5
    with open(tmp_path / "sleep.log", "w") as stream:
        code, cpu = simulate._run_counted([sys.executable, "-c", "import time; time.sleep(0.5)"], tmp_path,
                                          dict(os.environ), stream, None)
    assert cpu < 0.2


def test_cpu_run_keeps_exit_code_and_time_out(tmp_path):
    with open(tmp_path / "out.log", "w") as stream:
        code, _ = simulate._run_counted([sys.executable, "-c", "raise SystemExit(3)"], tmp_path, dict(os.environ),
                                        stream, None)
        assert code == 3
        with pytest.raises(subprocess.TimeoutExpired):
            simulate._run_counted([sys.executable, "-c", "import time; time.sleep(30)"], tmp_path, dict(os.environ),
                                  stream, 0.3)


def test_every_deck_run_logs_its_cpu(tmp_path):
    session = session_for(tmp_path)
    session.run(wire_deck(), name="rc_deck")
    rows = (tmp_path / simulate.CPU_LOG).read_text().split()
    assert len(rows) == 1 and rows[0].startswith("rc_deck,") and float(rows[0].split(",")[1]) >= 0


def test_divider_as_load_keeps_one_input_stage():
    text = (ROOT / "blocks" / "kokinj.spice").read_text()
    loaded = loop_run.divider_input_only(text)
    assert "xdiv" not in loaded.lower() and loaded.count("Ndi_") == 3
    assert "Ndi_n ck0_div p2 vss vss nmos_lvt l=20n nfin=3" in loaded
    with pytest.raises(simulate.SimulationFailed):
        loop_run.divider_input_only(loaded)


def test_the_injection_curve_takes_the_divider_as_its_input_stage_only_when_asked():
    import injection_curve
    args = (16, (23, 512), 1, 128, 128, [5e-9, 7e-9], 9e-9, "inj")
    whole = injection_curve.deck(*args)
    light = injection_curve.deck(*args, divider_input=True)
    assert ".include $ROOT/blocks/kokinj.spice" in whole and "Ndi_" not in whole
    assert ".include $ROOT/blocks/kokinj.spice" not in light and "xdiv" not in light.lower()
    assert light.count("Ndi_") == 3 and ".subckt kokinj" in light
    # the rest of the deck is the same
    assert whole.split("\n* SUPPLIES", 1)[1] == light.split("\n* SUPPLIES", 1)[1]


def test_the_injection_curve_without_its_include_fails(monkeypatch):
    import injection_curve
    real = Path.read_text
    monkeypatch.setattr(Path, "read_text", lambda self, *a, **k: real(self, *a, **k).replace(
        ".include $ROOT/blocks/kokinj.spice", "") if self.name == "loop_cycles.sp" else real(self, *a, **k))
    with pytest.raises(simulate.SimulationFailed):
        injection_curve.deck(16, (23, 512), 1, 128, 128, [5e-9], 9e-9, "inj", divider_input=True)


def test_the_blocks_curve_sets_its_own_charge_tolerance_only():
    import injection_curve
    args = (16, (23, 512), 1, 128, 128, [5e-9, 7e-9], 9e-9, "inj")
    own = injection_curve.deck(*args)
    blocks = injection_curve.deck(*args, chgtol=injection_curve.BLOCKS_CHGTOL)
    assert own.count(".options chgtol=1e-17") == 1 and "chgtol=1e-16" not in own
    assert blocks.count(".options chgtol=1e-16") == 1 and "chgtol=1e-17" not in blocks
    assert own.replace("chgtol=1e-17", "chgtol=1e-16") == blocks


def test_gap_targets_fill_the_widest_gap_on_both_crossings():
    import injection_curve
    theta = [0.1, 0.3, 0.5, 2.5 + np.pi, 2.7]           # widest gap 0.5 to 2.5, folded
    targets = injection_curve.gap_targets(theta, 3)
    folded = sorted(np.mod(targets, np.pi))
    assert folded == pytest.approx([1.0, 1.5, 2.0])
    assert sorted(t >= np.pi for t in targets) == [False, False, True]
    # the widest gap across the fold: 2.0 to 0.2 + pi
    folded = sorted(np.mod(injection_curve.gap_targets([0.2, 1.0, 2.0], 1), np.pi))
    assert folded == pytest.approx([np.mod(2.0 + (np.pi - 1.8) / 2, np.pi)])
    with pytest.raises(ValueError):
        injection_curve.gap_targets([0.3], 4)
    with pytest.raises(ValueError):
        injection_curve.gap_targets([0.3, float("nan")], 4)


def test_coarse_code_interpolates_the_middle_period():
    import ring_tuning
    banks = [0, 16, 32]
    # periods at fine 0 and fine 1023: middle 100, 200, 300 ps
    coarse = {"banks": banks, "f_fine0_hz": [1 / 90e-12, 1 / 190e-12, 1 / 290e-12],
              "f_fine1023_hz": [1 / 110e-12, 1 / 210e-12, 1 / 310e-12]}
    # bank 8.3 of the middle, then 0.6 of bank 8's range of 140 to 160 ps
    assert ring_tuning.coarse_code(coarse, 1 / 152e-12) == (8, 614)
    assert ring_tuning.coarse_code(coarse, 1 / 268e-12) == (27, 473)
    # beyond the swept banks: held to the bank codes' and the fine word's ends
    assert ring_tuning.coarse_code(coarse, 1 / 50e-12) == (0, 0)
    assert ring_tuning.coarse_code(coarse, 1 / 900e-12) == (32, 1023)


def test_coarse_code_refuses_a_garbled_sweep():
    import ring_tuning
    good = {"banks": [0, 16], "f_fine0_hz": [4e9, 3e9], "f_fine1023_hz": [3.8e9, 2.9e9]}
    for bad in ({**good, "f_fine0_hz": [3e9, 4e9], "f_fine1023_hz": [2.9e9, 3.8e9]},
                {**good, "f_fine0_hz": [3.8e9, 2.9e9], "f_fine1023_hz": [4e9, 3e9]},
                {**good, "f_fine0_hz": [4e9, float("nan")]}, {**good, "banks": [0]}):
        with pytest.raises(simulate.SimulationFailed):
            ring_tuning.coarse_code(bad, 3.5e9)
    with pytest.raises(simulate.SimulationFailed):
        ring_tuning.coarse_code(good, 0.0)


def test_corners_come_from_the_locked_limits():
    tt, ss = simulate.Corner.from_limits("tt"), simulate.Corner.from_limits("ss")
    assert (tt.vdd, tt.temp, tt.params["cap_scale"]) == (0.70, 25, 1.0)
    assert (ss.vdd, ss.temp, ss.params["cap_scale"]) == (0.665, 125, 1.1)
    assert "7nm_SS.pm" in ss.header()


def test_an_unknown_corner_is_refused():
    with pytest.raises(SystemExit):
        simulate.Corner.from_limits("nokit")


def test_figures_are_read_and_a_failed_measure_is_nan(tmp_path):
    deck = ("* rc\n.param wire_scale=1\nv1 a 0 pulse(0 {vdd} 1n 10p 10p 5n 10n)\nr1 a b 1k\nc1 b 0 {1p*cap_scale}\n"
            ".tran 10p 20n\n.meas tran vmax max v(b)\n.meas tran never when v(b)=5\n")
    figures = session_for(tmp_path).run(deck, name="rc")
    assert figures["vmax"] == pytest.approx(0.7 * (1 - math.exp(-5)), rel=1e-3)
    assert math.isnan(figures["never"])


def test_an_ngspice_error_fails_the_run(tmp_path):
    deck = "* broken\nv1 a 0 1\nr1 a 0 {nosuchparam}\n.tran 1n 2n\n"
    with pytest.raises(simulate.SimulationFailed):
        session_for(tmp_path).run(deck, name="broken")


def wire_deck():
    return ("* wire\n.param wire_scale=1\nv1 a 0 dc {wire_scale}\nr1 a 0 1k\n"
            ".control\nop\nlet w = v(a)\nprint w\n.endc\n")


def test_the_doubled_wire_loads_reach_every_deck_and_a_runs_own_parameter_wins(tmp_path):
    parser = simulate.argparse.ArgumentParser()
    simulate.add_run_arguments(parser)
    try:
        simulate.apply_run_arguments(parser.parse_args(["--wire-scale", "2"]))
        session = session_for(tmp_path)
        assert session.run(wire_deck(), name="doubled")["w"] == 2
        assert session.run(wire_deck(), {"wire_scale": 1.5}, name="own")["w"] == 1.5
    finally:
        simulate.apply_run_arguments(parser.parse_args([]))
    assert simulate.RUN_PARAMS == {}
    assert ".param wire_scale=2" in (tmp_path / "doubled.sp").read_text()


def test_the_nominal_wire_loads_leave_a_deck_as_written(tmp_path):
    parser = simulate.argparse.ArgumentParser()
    simulate.add_run_arguments(parser)
    simulate.apply_run_arguments(parser.parse_args([]))
    session = session_for(tmp_path)
    assert session.run(wire_deck(), name="nominal")["w"] == 1
    assert ".param wire_scale=1\nv1 a" in (tmp_path / "nominal.sp").read_text()
    assert (tmp_path / "nominal.sp").read_text().count(".param wire_scale") == 1


def test_a_wire_scale_that_is_not_positive_is_refused():
    parser = simulate.argparse.ArgumentParser()
    simulate.add_run_arguments(parser)
    with pytest.raises(SystemExit):
        simulate.apply_run_arguments(parser.parse_args(["--wire-scale", "0"]))


def test_the_development_netlist_turns_device_lines_into_osdi_instances(tmp_path, monkeypatch):
    cells = tmp_path / "build" / "cells"
    cells.mkdir(parents=True)
    (cells / "inv.spice").write_text(".subckt inv a y vdd vss\nM1 y a vss vss nmos_lvt w=81n l=20n nfin=3\n.ends\n")
    monkeypatch.setattr(simulate, "ROOT", tmp_path)
    text = simulate.dev_netlist(tmp_path).read_text()
    assert "N1 y a vss vss nmos_lvt l=20n nfin=3" in text
    assert "w=" not in text


# ---- the loop bench's stimulus and measures ---------------------------------------------------

def test_the_register_port_stimulus_releases_reset_then_writes_one_word_a_cycle():
    writes = [(0x02, 3), (0x80, 19), (0x00, 0x0003)]
    lines = loop_run.regport_stimulus(writes).strip().split("\n")[1:]
    states = [line.split() for line in lines]
    assert all(len(state) == 1 + 26 for state in states)
    times = [float(state[0]) for state in states]
    assert times == sorted(times)
    # reset falls at the start, an edge that resets every domain with its clock still (design review
    # D10), and is released before every write (a write in reset is lost)
    assert states[0][1] == "1s" and states[1][1] == "0s" and times[1] < loop_run.REF_DELAY
    assert all(state[1] == "1s" for state in states[2:])
    strobes = [(t, state) for t, state in zip(times, states) if state[2] == "1s"]
    assert len(strobes) == 3 and strobes[0][0] > times[2]
    # one write a reference cycle, address and data most significant bit first
    assert [b - a for (a, _), (b, _) in zip(strobes, strobes[1:])] == pytest.approx([loop_run.T_REF] * 2)
    addr_bits = "".join(bit[0] for bit in strobes[1][1][3:11])
    data_bits = "".join(bit[0] for bit in strobes[1][1][11:27])
    assert int(addr_bits, 2) == 0x80 and int(data_bits, 2) == 19
    # the first write leaves two synchroniser edges after the release; the EN edge is the last write's
    first_edge = (strobes[0][0] + loop_run.T_REF / 2 - loop_run.REF_DELAY) / loop_run.T_REF
    release_edge = (times[2] + loop_run.T_REF / 2 - loop_run.REF_DELAY) / loop_run.T_REF
    assert first_edge - release_edge >= 2
    last_edge = (strobes[-1][0] + loop_run.T_REF / 2 - loop_run.REF_DELAY) / loop_run.T_REF
    assert last_edge == pytest.approx(loop_run.enable_cycle(writes))
    assert states[-1][2] == "0s"


def test_the_warm_start_writes_each_entrys_width_first_then_its_codes_and_enables_last():
    entry = {"bank": 19, "fine": 417, "gain": 4.0e-5, "trim": 3}
    writes = loop_run.warm_start_writes({16: entry, 8: dict(entry, width=5, bank=90)}, 16, 3, 0, 96)
    # no host width override: entry 8's own width, entry 16 the bench's; each before its trim
    assert 0x02 not in dict(writes)
    assert writes[0] == (0x46, 5) and writes[1] == (0x40, 90)
    at = writes.index((0x86, 3))
    # the TRIM field: tap (2 where none is given) in bits 9..8, trim in 7..0
    assert writes[at + 1:at + 5] == [(0x80, 19), (0x81, 417), (0x82, round(4.0e-5 * 2 ** 28)), (0x83, 0x200 | 3)]
    assert writes[-2:] == [(0x01, 16), (0x00, 0x0003)]
    assert dict(writes)[0x03] == 0 and dict(writes)[0x04] == 96
    # single-edge: DUAL stays at its reset value 0; no INIT write, no found bit written
    assert 0x12 not in dict(writes) and 0x13 not in dict(writes)
    assert all(data < 0x8000 for _, data in writes)


def test_the_warm_start_leaves_a_width_of_0_at_its_reset_value():
    entry = {"bank": 19, "fine": 417, "gain": 4.0e-5, "trim": 3, "width": 0}
    assert 0x86 not in dict(loop_run.warm_start_writes({16: entry}, 16, 3, 0, 96))
    with pytest.raises(ValueError):
        loop_run.warm_start_writes({16: dict(entry, width=8)}, 16, 3, 0, 96)


def test_the_warm_start_writes_bank_steps_only_when_present():
    entry = {"bank": 19, "fine": 417, "gain": 4.0e-5, "trim": 3, "step_up": 451.25, "step_dn": 0}
    writes = dict(loop_run.warm_start_writes({16: entry}, 16, 3, 0, 64))
    assert writes[0x84] == 1805 and 0x85 not in writes


def test_the_warm_start_writes_dual_edge_mode_and_skew_after_the_entry_and_before_enabling():
    entry = {"bank": 19, "fine": 417, "gain": 4.0e-5, "trim": 40}
    writes = loop_run.warm_start_writes({16: entry}, 16, 3, 0, 64, dual=1, skew=141)
    order = [addr for addr, _ in writes]
    assert dict(writes)[0x12] == 1 and dict(writes)[0x13] == 141 and dict(writes)[0x83] == 0x200 | 40
    assert order.index(0x86) < order.index(0x83) < order.index(0x12) < order.index(0x13) < order.index(0x00)


@pytest.mark.parametrize("bad", [{"trim": 256}, {"trim": -1}, {"skew": 256}, {"tap": 4}])
def test_a_trim_or_skew_outside_its_field_is_refused(bad):
    entry = {"bank": 19, "fine": 417, "gain": 4.0e-5, "trim": bad.get("trim", 40), "tap": bad.get("tap", 1)}
    with pytest.raises(ValueError):
        loop_run.warm_start_writes({16: entry}, 16, 3, 0, 64, dual=1, skew=bad.get("skew", 128))


def test_preload_codes_cancel_each_edge_offset_with_the_interface_senses():
    # crossing 12 ps after the rising smp, 2 ps a trim code: the ring must move 12 ps earlier, six
    # codes down; the falling smp then sits 30 - 12 = 18 ps before its crossing: 18 codes later
    found = {"dt_r_ps": 12.0, "dt_f_ps": 30.0, "trim_step_ps": 2.0, "skew_step_ps": 1.0}
    trim, skew, res_r, res_f = loop_run.preload_codes(found)
    assert (trim, skew) == (loop_run.TRIM_MID - 6, loop_run.SKEW_MID + 18)
    assert abs(res_r) < 1e-9 and abs(res_f) < 1e-9
    found = {"dt_r_ps": -12.0, "dt_f_ps": -30.0, "trim_step_ps": 2.0, "skew_step_ps": 1.0}
    trim, skew, _, _ = loop_run.preload_codes(found)
    assert (trim, skew) == (loop_run.TRIM_MID + 6, loop_run.SKEW_MID - 18)


def test_a_crossing_shift_past_a_quarter_period_reads_through_the_wrap():
    # at 4 GHz the tap crosses every 125 ps: +59.5 ps to -53.0 ps is 12.5 ps later, not 112.5 earlier
    assert loop_run.crossing_shift(59.5e-12, -53.0e-12, 16) == pytest.approx(12.5e-12, abs=1e-15)
    assert loop_run.crossing_shift(-53.0e-12, 59.5e-12, 16) == pytest.approx(-12.5e-12, abs=1e-15)
    assert loop_run.crossing_shift(-23.0e-12, -35.0e-12, 16) == pytest.approx(-12.0e-12, abs=1e-15)
    assert loop_run.crossing_shift(10e-12, 30e-12, 8) == pytest.approx(20e-12, abs=1e-15)


@pytest.mark.parametrize("dt_r, dt_f", [(120.0, 150.0), (-120.0, -120.0), (0.0, 200.0), (0.0, -200.0)])
def test_an_offset_past_the_trim_or_skew_range_fails_the_preload(dt_r, dt_f):
    # 0.78 ps a trim code reaches about +-100 ps about the middle, 0.77 ps a skew code about +-98 ps
    found = {"dt_r_ps": dt_r, "dt_f_ps": dt_f, "trim_step_ps": 0.78, "skew_step_ps": 0.77}
    with pytest.raises(simulate.SimulationFailed):
        loop_run.preload_codes(found)


@pytest.mark.parametrize("bad", [{"trim_step_ps": -2.0}, {"skew_step_ps": -1.0}, {"trim_step_ps": math.nan}])
def test_a_code_that_moves_the_wrong_way_fails_the_preload(bad):
    found = {"dt_r_ps": 1.0, "dt_f_ps": 2.0, "trim_step_ps": 2.0, "skew_step_ps": 1.0} | bad
    with pytest.raises(simulate.SimulationFailed):
        loop_run.preload_codes(found)


def test_stepped_levels_change_only_the_bits_that_differ():
    text = loop_run.stepped_sources({"trim5": 1, "trim4": 0, "dual": 1}, {"trim5": 0, "trim4": 1, "dual": 1}, 5e-9)
    lines = dict(line.split(" ", 1) for line in text.strip().split("\n"))
    assert lines["vc_dual"] == "dual 0 {1*vdd}"
    assert lines["vc_trim5"] == "trim5 0 pwl(0 {1*vdd} 5.000000e-09 {1*vdd} 5.020000e-09 {0*vdd})"
    assert lines["vc_trim4"] == "trim4 0 pwl(0 {0*vdd} 5.000000e-09 {0*vdd} 5.020000e-09 {1*vdd})"


def test_clocked_levels_follow_one_clock_edge():
    text = loop_run.clocked_sources({"ndiv4": 1, "ndiv3": 0, "dual": 1}, {"ndiv4": 0, "ndiv3": 1, "dual": 1}, "rclk",
                                    23e-9)
    lines = dict(line.split(" ", 1) for line in text.strip().split("\n"))
    assert lines["vc_dual"] == "dual 0 {1*vdd}"
    assert lines["bc_ndiv4"] == "ndiv4 0 v = {1*vdd} + (-1)*v(regq_rc)"
    assert lines["bc_ndiv3"] == "ndiv3 0 v = {0*vdd} + (1)*v(regq_rc)"
    assert "u(time-2.300000e-08)*(1-" in lines["bregarm"] and "v(rclk)" in lines["bregarm"]
    assert "v(regarm_rc)" in lines["bregq"] and "v(rclk)" in lines["bregq"] and "v(regq_rc)" in lines["bregq"]
    assert lines["cregq"] == "regq_rc 0 9.000e-15"


def test_smp_offsets_read_each_edge_and_its_half():
    vdd, f = 0.7, 4e9
    t = np.arange(0, 8e-9, 0.5e-12)
    vd = np.sin(2 * np.pi * f * t)                      # a crossing every 125 ps
    rise = np.where((t % 4e-9) < 1.96e-9, vdd, 0.0)     # 49 % duty
    # smp crossing vdd / 2 at 7 ps before a crossing (rising edges) and 9 ps after one (falling edge)
    smp = np.zeros_like(t)
    for mid in (1.0e-9 - 7e-12, 3.0e-9 + 9e-12, 5.0e-9 - 7e-12):
        smp = np.maximum(smp, np.clip((t - mid) / 10e-12 + 0.5, 0, 1) * np.clip((mid + 50e-12 - t) / 10e-12, 0, 1) * vdd)
    times, dt, rising = loop_run.smp_offsets(t, vd, smp, rise, vdd)
    assert list(rising) == [True, False, True]
    assert dt * 1e12 == pytest.approx([7.0, -9.0, 7.0], abs=0.2)


def test_a_fine_gain_that_does_not_fit_its_register_is_refused():
    with pytest.raises(ValueError):
        loop_run.warm_start_writes({16: {"bank": 1, "fine": 1, "gain": 1e-9, "trim": 0}}, 16, 3, 0, 64)


def test_frequency_error_over_whole_reference_cycles_ignores_a_periodic_disturbance():
    """A clock at exactly 16 f_ref whose edges are pulled by a disturbance once a reference
    cycle (as injection pulls them) reads 0 ppm; one 100 ppm fast reads 100 ppm."""
    f_ref, ratio = loop_run.F_REF, 16
    for offset_ppm in (0.0, 100.0):
        f = ratio * f_ref * (1 + offset_ppm * 1e-6)
        t = np.arange(0, 40 / f_ref, 1 / (f * 64))
        phase = 2 * np.pi * f * t + 0.3 * np.sin(2 * np.pi * f_ref * t) ** 8
        ppm, counted = loop_run.frequency_error_ppm(t, np.sin(phase), 0.0, ratio, 3.1e-9, 32)
        assert ppm == pytest.approx(offset_ppm, abs=0.5 if offset_ppm == 0 else 5)
        assert len(counted) == pytest.approx(32 * ratio, abs=1)


def test_no_edges_give_no_frequency():
    t = np.linspace(0, 200e-9, 1000)
    ppm, _ = loop_run.frequency_error_ppm(t, np.zeros_like(t), 0.35, 16, 10e-9, 32)
    assert ppm == math.inf


def test_the_cycle_table_reads_a_known_offset_and_phase():
    """A clock 200 ppm fast reads 200 ppm in every cycle; one that starts a quarter of an output
    period after each reference edge and is on frequency reads a phase of pi/2, wrapped to zero
    against its own final value."""
    f_ref, ratio = loop_run.F_REF, 16
    ref_edges = np.arange(0, 6) / f_ref
    t = np.arange(0, 6 / f_ref, 1 / (ratio * f_ref * 200))
    fast = np.sin(2 * np.pi * ratio * f_ref * (1 + 200e-6) * t)
    rows = loop_run.cycle_table(t, fast, ratio, ref_edges)
    assert len(rows) == 5
    assert all(f == pytest.approx(200, abs=3) for _, f, _ in rows)
    late = np.sin(2 * np.pi * ratio * f_ref * t - np.pi / 2)
    rows = loop_run.cycle_table(t, late, ratio, ref_edges)
    assert all(p == pytest.approx(0, abs=1e-3) for _, _, p in rows)
    steps = np.where(t < 3 / f_ref, 0.0, 0.5)
    stepped = np.sin(2 * np.pi * ratio * f_ref * t - np.pi / 2 - steps)
    rows = loop_run.cycle_table(t, stepped, ratio, ref_edges)
    assert rows[0][2] == pytest.approx(-0.5, abs=1e-2) and rows[-1][2] == pytest.approx(0, abs=1e-3)


def test_time_points_come_from_the_log_and_a_log_without_them_fails(tmp_path):
    session = session_for(tmp_path)
    (tmp_path / "good.log").write_text("No. of Data Rows : 12\nTransient timepoints = 4321\n")
    assert loop_run.time_points(session, "good") == 4321
    (tmp_path / "bad.log").write_text("No. of Data Rows : 12\n")
    with pytest.raises(simulate.SimulationFailed):
        loop_run.time_points(session, "bad")


def test_a_garbled_loop_waveform_fails(tmp_path):
    """The loop run reads its seven columns through ring_tuning's reader."""
    path = tmp_path / "wave.txt"
    path.write_text("0 1 0 2\n1 2 1 3\n")
    with pytest.raises(simulate.SimulationFailed):
        loop_run.ring_tuning._read_wave(path, 7)
    path.write_text("")
    with pytest.raises(simulate.SimulationFailed):
        loop_run.ring_tuning._read_wave(path, 7)


def test_crossings_of_both_directions_come_in_time_order_with_their_sense():
    t = np.linspace(0, 1e-9, 2001)
    v = np.sin(2 * np.pi * 3e9 * t + 0.3)
    times, sense = loop_run.all_crossings(t, v)
    expected = (np.arange(1, 7) * np.pi - 0.3) / (2 * np.pi * 3e9)
    assert np.allclose(times, expected, atol=1e-15)
    assert list(sense) == [-1, 1, -1, 1, -1, 1]
    up = loop_run.edges(t, 0.7 * v, 0.35)
    assert np.allclose(up, (np.arcsin(0.5) - 0.3 + 2 * np.pi * np.arange(0, 3)) / (2 * np.pi * 3e9), atol=1e-15)


def test_the_bench_without_its_corner_stops():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "kokinj_bench.py"), "loop"], env=env,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_HEADER" in done.stderr
    assert " = " not in done.stdout


def test_a_worker_session_runs_in_its_own_folder(tmp_path):
    session = session_for(tmp_path)
    one, two = session.worker("sweep0"), session.worker("sweep1")
    assert one.folder == tmp_path / "sweep0" and two.folder == tmp_path / "sweep1"
    assert one.folder.is_dir() and two.folder.is_dir()
    assert one.header == session.header and one.netlist == session.netlist and one.corner is session.corner
    assert session.folder == tmp_path


def test_code_windows_times_each_code_from_its_settled_crossings():
    import ring_tuning
    period = 250e-12
    xs = np.concatenate([np.arange(0, 40) * period, 20e-9 + np.arange(0, 40) * 2 * period])
    windows = ring_tuning.code_windows(xs, [0.0, 20e-9], ["a", "b"], [period, 2 * period],
                                       [15e-9, 40e-9], settle=2, cycles=10, name="t")
    assert [10 / (b - a) for a, b in windows] == pytest.approx([4e9, 2e9])
    with pytest.raises(ring_tuning.SimulationFailed):
        ring_tuning.code_windows(xs, [0.0], ["a"], [period], [3e-9], settle=2, cycles=10, name="t")


def test_the_blocks_and_pulse_benches_print_the_same_pulse_figures(capsys):
    import kokinj_bench
    import pulse_timing
    figures = {name: float(k) for k, name in enumerate(kokinj_bench.PULSE_FIGURES)}
    figures |= {"width_r_ps": {pulse_timing.DEFAULT_W: 64.0}, "mismatch_match_sigma_ps": 0.2, "mismatch_seeds": 16}
    kokinj_bench.pulse_figures(figures)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == set(kokinj_bench.PULSE_FIGURES) | {"width_w3_r_ps", "mismatch_match_3sigma_ps",
                                                               "mismatch_seeds"}
    assert float(printed["width_w3_r_ps"]) == 64.0
    assert float(printed["mismatch_match_3sigma_ps"]) == pytest.approx(0.6)
