import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import drivers  # noqa: E402
from simulate import Corner, Session, SimulationFailed  # noqa: E402


@pytest.fixture(scope="module")
def session(tmp_path_factory):
    return Session(tmp_path_factory.mktemp("drivers"), Corner.from_limits("tt"))


def levels(value=0):
    return {line: value for line in drivers.LINES}


# ---- RC MODEL ----

@pytest.mark.parametrize("r, ramp, load", [(2000, 30e-12, 50e-15), (300, 15e-12, 27e-15), (3500, 0.0, 1.2e-15),
                                           (800, 200e-12, 10e-15)])
def test_the_fit_gives_back_a_known_resistor_and_ramp(r, ramp, load):
    edge1 = drivers.model_edge(r * load, ramp)
    edge2 = drivers.model_edge(2 * r * load, ramp)
    fitted_r, fitted_ramp = drivers.fit_driver(load, edge1, edge2)
    assert fitted_r == pytest.approx(r, rel=1e-3)
    assert fitted_ramp == pytest.approx(ramp, rel=1e-3, abs=1e-14)


def test_a_step_through_rc_has_its_textbook_edge_and_delay():
    tau = 1e-10
    assert drivers.model_edge(tau, 0.0) == pytest.approx(tau * math.log(9), rel=1e-9)
    assert drivers.crossing(tau, 0.0, 0.5) == pytest.approx(tau * math.log(2), rel=1e-9)
    assert drivers.model_edge(1e-16, 100e-12) == pytest.approx(80e-12, rel=1e-3)


def test_a_second_edge_no_longer_than_the_first_fails():
    with pytest.raises(SimulationFailed, match="longer"):
        drivers.fit_driver(10e-15, 30e-12, 30e-12)
    with pytest.raises(SimulationFailed, match="longer"):
        drivers.fit_driver(10e-15, 30e-12, 20e-12)


def test_a_known_resistor_on_a_known_capacitor_is_measured_in_ngspice(session):
    # the input's own 25 ps ramp through 2 kohm rising and 1 kohm falling into 40 fF and 80 fF
    line, load, tin = "fine9", 40e-15, 25e-12
    hold = 1e-9
    t_fall = drivers.CELL_START + hold
    text = drivers.CELL_DECK.read_text()
    for k in (1, 2):
        text += (f"e_{k} src_{k} 0 a 0 1\n"
                 f"r_{k} src_{k} y_{line}_{k} r={{time < {t_fall:.4e} ? 2000 : 1000}}\n"
                 f"c_{k} y_{line}_{k} 0 {k * load:.6e}\n")
    text += drivers.edge_meas(line, hold) + f"\n.tran 0.25p {drivers.CELL_START + 2 * hold:.4e} 0 0.5p\n"
    figures = session.run(text, params={"t_rise": drivers.CELL_START, "t_fall": t_fall}, name="known_rc")
    driver = drivers.read_drivers(figures, {line: "known"}, {line: load}, session.corner.vdd)[line]
    assert driver.r_rise == pytest.approx(2000, rel=0.03)
    assert driver.r_fall == pytest.approx(1000, rel=0.03)
    assert driver.edge_rise == pytest.approx(drivers.model_edge(2000 * load, tin), rel=0.01)
    assert driver.edge_fall == pytest.approx(drivers.model_edge(1000 * load, tin), rel=0.01)
    # the ramp starts half the input's edge before the input's 50 % crossing
    assert driver.start_rise == pytest.approx(-tin / 2, abs=1.5e-12)
    assert driver.start_fall == pytest.approx(-tin / 2, abs=1.5e-12)


def test_a_line_that_does_not_settle_in_the_hold_fails():
    figures = {f"{kind}_fine9_{k}": 1e-11 * k for kind in ("er", "ef") for k in (1, 2)}
    figures |= {"dr_fine9": 1e-11, "df_fine9": 1e-11, "hi_fine9_1": 0.7, "hi_fine9_2": 0.695, "lo_fine9_1": 0.0,
                "lo_fine9_2": 0.0}
    drivers.read_drivers(figures, {"fine9": "BUFx2"}, {"fine9": 1e-14}, 0.7)
    for name, level in (("hi_fine9_2", 0.68), ("lo_fine9_1", 0.02)):
        with pytest.raises(SimulationFailed, match="not settled"):
            drivers.read_drivers(figures | {name: level}, {"fine9": "BUFx2"}, {"fine9": 1e-14}, 0.7)
    del figures["ef_fine9_2"]
    with pytest.raises(SimulationFailed, match="ef_fine9_2"):
        drivers.read_drivers(figures, {"fine9": "BUFx2"}, {"fine9": 1e-14}, 0.7)


# ---- LOADS ----

def test_known_capacitors_on_the_lines_are_measured_as_their_loads(session):
    caps = {"fine9": 150e-15, "bank6": 30e-15, "trim0": 1.5e-15, "oe": 2e-15}
    text = "* known loads\n" + "".join(f"c_{line} {line} 0 {c:.4e}\n" for line, c in caps.items())
    slots = [["fine9", "trim0"], ["bank6"], ["oe"]]
    load_text, _ = drivers.line_load_text(slots)
    loads = drivers.line_loads(session.run(text + load_text, name="known_loads"), session.corner.vdd, caps)
    for line, c in caps.items():
        assert loads[line] == pytest.approx(c, rel=0.005), line


@pytest.mark.parametrize("rise, fall", [(-2e-15, 1e-15), (-1e-15, 2e-15)])
def test_a_line_load_is_the_larger_of_its_two_charges_in_either_order(rise, fall):
    loads = drivers.line_loads({"q_oe_r": rise, "q_oe_f": fall}, 0.5, ["oe"])
    assert loads["oe"] == pytest.approx(4e-15)


@pytest.mark.parametrize("figures", [{"q_oe_r": 1e-15, "q_oe_f": 1e-15}, {"q_oe_r": -1e-15, "q_oe_f": -1e-15},
                                     {"q_oe_r": -1e-15}, {"q_oe_r": math.nan, "q_oe_f": 1e-15}])
def test_a_charge_missing_or_of_the_wrong_sign_fails(figures):
    with pytest.raises(SimulationFailed, match="oe"):
        drivers.line_loads(figures, 0.7, ["oe"])


def test_every_line_is_stepped_once_and_codes_that_share_a_node_never_together():
    slots = drivers.load_slots()
    placed = [line for slot in slots for line in slot]
    assert sorted(placed) == sorted(drivers.LINES)
    for slot in slots:
        for group in drivers.SHARED:
            assert len(set(slot) & set(group)) <= 1
    assert slots[-1] == ["bias_en"]


# ---- RULE AND CHOICE ----

def test_the_edge_limits_follow_each_bit_weight():
    limit, reason = drivers.edge_limit("fine9")
    assert reason == "carry" and limit == pytest.approx(5e-12 * math.log(9) / math.log(2) / (512 * 6.6e-5))
    assert drivers.edge_limit("bank6")[0] == pytest.approx(drivers.edge_limit("bank5")[0] / 2)
    settle = 1e-9 * math.log(9) / math.log(100)
    for line in ("fine8", "bank0", "trim7", "oe", "bias_en"):
        assert drivers.edge_limit(line) == (pytest.approx(settle), "settle")


FINS = {"BUFx2": 16, "BUFx3": 24, "BUFx5": 36, "BUFx24": 168}


@pytest.mark.parametrize("order", [1, -1])
def test_the_smallest_cell_meeting_the_limit_is_chosen_whatever_the_order(order):
    edges = {"BUFx2": (500e-12, 300e-12), "BUFx3": (400e-12, 470e-12), "BUFx5": (300e-12, 200e-12),
             "BUFx24": (100e-12, 90e-12)}
    edges = dict(list(edges.items())[::order])
    # BUFx3 misses by its falling edge alone: the slower edge counts
    assert drivers.smallest_meeting(edges, 450e-12, FINS) == ("BUFx5", True)
    assert drivers.smallest_meeting(edges, 510e-12, FINS) == ("BUFx2", True)
    assert drivers.smallest_meeting(edges, 50e-12, FINS) == ("BUFx24", False)


def test_the_kit_buffers_are_ordered_by_their_fins():
    _, fins = drivers.kit_cells(drivers.BUFFERS)
    assert fins["BUFx2"] == 16 and fins["BUFx24"] == 168
    order = drivers.by_size(drivers.BUFFERS, fins)
    assert order[0] == "BUFx2" and order[-1] == "BUFx24"
    assert [fins[c] for c in order] == sorted(fins.values())


def test_a_kit_cell_loads_as_n_instances_with_junctions_and_no_width():
    text, _ = drivers.kit_cells(["BUFx2"])
    devices = [line for line in text.splitlines() if line.startswith("N")]
    assert len(devices) == 4
    assert all("w=" not in line and "asej=" in line and "nfin=" in line for line in devices)


# ---- BAD INPUT ----

def test_a_missing_kit_netlist_stops_with_its_name(tmp_path):
    with pytest.raises(SystemExit, match="nokit"):
        drivers.kit_cells(["BUFx2"], tmp_path / "nokit.cdl")


def test_a_cell_missing_from_the_kit_stops_with_its_name():
    with pytest.raises(SystemExit, match="BUFx2_nokit"):
        drivers.kit_cells(["BUFx2_nokit"])


def test_the_command_with_a_missing_kit_netlist_exits_non_zero(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "drivers.py"), "--corner", "tt",
                             "--netlist", str(tmp_path / "nokit.cdl")], capture_output=True, text=True,
                            env={k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")})
    assert result.returncode != 0
    assert "nokit.cdl not found" in result.stderr


def test_the_command_stops_with_a_clear_message_when_ngspice_fails(tmp_path):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho 'Error: no such thing'\nexit 1\n")
    fake.chmod(0o755)
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env["PATH"] = f"{fake.parent}:{env['PATH']}"
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "drivers.py"), "--corner", "tt"],
                            capture_output=True, text=True, env=env, cwd=tmp_path)
    assert result.returncode != 0
    assert "driver_load" in result.stderr and "Error" in result.stderr


# ---- STIMULUS ----

def known_driver():
    return drivers.Driver("BUFx2", 40e-15, 0, 0, 0, 0, r_rise=2000.0, r_fall=1000.0, ramp_rise=20e-12,
                          ramp_fall=10e-12, start_rise=5e-12, start_fall=3e-12)


def test_a_fed_line_has_its_driver_edges_and_delays_in_ngspice(session):
    d = known_driver()
    text = "* stimulus\n" + drivers.stimulus({line: d for line in drivers.LINES}, levels(),
                                             [(1e-9, {"fine9": 1}), (3e-9, {"fine9": 0})])
    text += "".join(f"c_{line} {line} 0 40f\n" for line in drivers.LINES)
    text += (".meas tran rise trig v(fine9) val={0.1*vdd} rise=1 targ v(fine9) val={0.9*vdd} rise=1\n"
             ".meas tran fall trig v(fine9) val={0.9*vdd} fall=1 targ v(fine9) val={0.1*vdd} fall=1\n"
             ".meas tran up when v(fine9)={0.5*vdd} rise=1\n"
             ".meas tran down when v(fine9)={0.5*vdd} fall=1\n"
             ".meas tran held find v(fine8) at=2n\n"
             ".tran 0.25p 5n 0 0.5p\n")
    f = session.run(text, name="stimulus")
    assert f["rise"] == pytest.approx(drivers.model_edge(2000 * 40e-15, 20e-12), rel=0.01)
    assert f["fall"] == pytest.approx(drivers.model_edge(1000 * 40e-15, 10e-12), rel=0.01)
    assert f["up"] == pytest.approx(1e-9 + 5e-12 + drivers.crossing(2000 * 40e-15, 20e-12, 0.5), abs=0.5e-12)
    assert f["down"] == pytest.approx(3e-9 + 3e-12 + drivers.crossing(1000 * 40e-15, 10e-12, 0.5), abs=0.5e-12)
    assert abs(f["held"]) < 1e-6


def test_a_line_held_high_sits_on_its_pull_up_and_a_changing_one_swaps_at_its_edges():
    d = known_driver()
    text = drivers.stimulus({line: d for line in drivers.LINES}, levels(1), [(2e-9, {"oe": 0}), (4e-9, {"oe": 1})])
    assert "rdrv_fine9 drv_fine9 fine9 2000.0" in text
    oe = next(line for line in text.splitlines() if line.startswith("rdrv_oe"))
    assert oe == ("rdrv_oe drv_oe oe r={(time < 2.003000e-09 ? 2000.0 : "
                  "(time < 4.005000e-09 ? 1000.0 : 2000.0))}")


def test_a_change_to_the_level_already_held_makes_no_edge():
    d = known_driver()
    text = drivers.stimulus({line: d for line in drivers.LINES}, levels(), [(1e-9, {"fine9": 0})])
    assert "vdrv_fine9 drv_fine9 0 pwl(0.000000e+00 {0*vdd})" in text


@pytest.mark.parametrize("given, changes, message", [
    ({line: 0 for line in drivers.LINES if line != "oe"}, [], "no level for oe"),
    (levels() | {"fine10": 1}, [], "fine10"),
    (levels(), [(1e-9, {"clk": 1})], "clk"),
    (levels(), [(1e-9, {"fine9": 1}), (1.01e-9, {"fine9": 0})], "before its last edge ends"),
])
def test_bad_levels_or_changes_are_refused(given, changes, message):
    d = known_driver()
    with pytest.raises(ValueError, match=message):
        drivers.stimulus({line: d for line in drivers.LINES}, given, changes)


def test_rclk_is_loaded_by_the_clock_buffer_from_the_kit():
    text = drivers.rclk_load()
    assert f".SUBCKT {drivers.CLOCK_BUFFER}_ASAP7_75t_R" in text
    assert f"xrclk_buffer rclk vdd_logic 0 rclk_tree {drivers.CLOCK_BUFFER}_ASAP7_75t_R" in text
