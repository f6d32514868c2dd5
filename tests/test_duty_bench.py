import math
import random
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import duty_bench  # noqa: E402
from simulate import SimulationFailed  # noqa: E402


def square(duty, period=250e-12, cycles=20, step=1e-12, edge=10e-12, vdd=0.7, delay=37e-12):
    """A trapezoid clock: `duty` of each period above vdd/2, linear edges."""
    t = np.arange(0.0, cycles * period, step)
    high = duty * period
    low = period - high
    phase = np.mod(t - delay + low / 2, period) - low / 2
    v = np.clip(np.minimum((phase + edge / 2) / edge, (high + edge / 2 - phase) / edge), 0.0, 1.0) * vdd
    return t, v


# ---- DUTY ----

@pytest.mark.parametrize("duty", [0.30, 0.47, 0.50, 0.53, 0.70])
def test_duty_of_a_known_square_wave(duty):
    t, v = square(duty)
    found, cycles = duty_bench.duty_cycle(t, v, 0.35, 1e-9, 4e-9)
    assert found == pytest.approx(100 * duty, abs=0.05)
    assert cycles == 12


def test_duty_is_not_its_complement():
    t, v = square(0.40)
    found, _ = duty_bench.duty_cycle(t, v, 0.35, 1e-9, 4.5e-9)
    inverted, _ = duty_bench.duty_cycle(t, 0.7 - v, 0.35, 1e-9, 4.5e-9)
    assert found == pytest.approx(40, abs=0.05)
    assert inverted == pytest.approx(60, abs=0.05)


def test_every_output_cycle_of_the_span_counts_once():
    t, v = square(0.5)
    period = 250e-12
    wide = np.mod(t - 37e-12 + 62.5e-12, period) - 62.5e-12
    # one cycle in every four is high for 60 % of its period
    cycle = np.floor((t - 37e-12 + 62.5e-12) / period)
    high = np.where(np.mod(cycle, 4) == 0, 0.6, 0.5) * period
    v = np.where((wide >= 0) & (wide < high), 0.7, 0.0)
    found, cycles = duty_bench.duty_cycle(t, v, 0.35, 0.9e-9, 0.9e-9 + 8 * period)
    assert cycles == 8
    assert found == pytest.approx(52.5, abs=0.3)


def test_a_flat_or_missing_wave_fails():
    t = np.linspace(0, 5e-9, 1000)
    with pytest.raises(SimulationFailed):
        duty_bench.duty_cycle(t, np.full_like(t, 0.7), 0.35, 1e-9, 4e-9)
    with pytest.raises(SimulationFailed):
        duty_bench.duty_cycle([], [], 0.35, 1e-9, 4e-9)


def test_a_garbled_wave_fails():
    t, v = square(0.5)
    v = v.copy()
    v[1000] = math.nan
    with pytest.raises(SimulationFailed):
        duty_bench.duty_cycle(t, v, 0.35, 1e-9, 4.5e-9)
    with pytest.raises(SimulationFailed):
        duty_bench.duty_cycle(t[::-1], v, 0.35, 1e-9, 4.5e-9)


def test_an_unreadable_wave_file_fails(tmp_path):
    bad = tmp_path / "w.txt"
    bad.write_text("1e-9 0.3 1e-9\nnot numbers\n")
    with pytest.raises(SimulationFailed):
        duty_bench.read_wave(bad, 2)
    with pytest.raises(SimulationFailed):
        duty_bench.read_wave(tmp_path / "missing.txt", 2)


def test_the_worst_duty_is_picked_in_either_order():
    duties = [49.0, 50.0, 51.5, 50.2, 49.8]
    for order in (duties, duties[::-1]):
        low, high, mean, sigma = duty_bench.duty_limits(order)
        assert mean == pytest.approx(50.1)
        assert low == pytest.approx(min(49.0, mean - 3 * sigma))
        assert high == pytest.approx(max(51.5, mean + 3 * sigma))
        assert low < 49.0 - 0.5 and high > 51.5 + 0.5


def test_an_outlier_seed_sets_the_limit():
    low, high, _, _ = duty_bench.duty_limits([50.0] * 31 + [44.0])
    assert low == pytest.approx(44.0)
    assert high < 53


def test_duty_limits_refuse_a_missing_seed():
    with pytest.raises(SimulationFailed):
        duty_bench.duty_limits([50.0, math.nan, 49.0])
    with pytest.raises(SimulationFailed):
        duty_bench.duty_limits([50.0])


# ---- PHASE AGAINST THE REFERENCE ----

def ring_edges(f_ring, t_end, jitter=None, phase=0.0):
    k = np.arange(int(t_end * f_ring) + 2)
    return (k + phase) / f_ring


def test_a_ring_at_n_f_ref_stays_bounded():
    ref = 1e-9 + np.arange(6) * 4e-9
    xs = ring_edges(4e9, 30e-9, phase=0.3)
    phases = duty_bench.ring_phase(xs, ref, 16)
    assert np.ptp(phases) < 1e-9
    assert duty_bench.phase_bounded(phases)


def test_a_ring_off_frequency_walks_with_the_right_sign():
    ref = 1e-9 + np.arange(6) * 4e-9
    fast = duty_bench.ring_phase(ring_edges(4e9 * 1.01, 30e-9), ref, 16)
    slow = duty_bench.ring_phase(ring_edges(4e9 * 0.99, 30e-9), ref, 16)
    step = 2 * math.pi * 16 * 0.01
    assert np.diff(fast) == pytest.approx([step] * 5, rel=1e-6)
    assert np.diff(slow) == pytest.approx([-step] * 5, rel=1e-6)
    assert not duty_bench.phase_bounded(fast)
    assert not duty_bench.phase_bounded(slow)


def test_a_ring_locked_at_half_a_ratio_off_walks():
    ref = 1e-9 + np.arange(6) * 4e-9
    phases = duty_bench.ring_phase(ring_edges(16.5 * 250e6, 30e-9), ref, 16)
    assert not duty_bench.phase_bounded(phases)


def test_a_small_drift_passes_the_wide_bound_but_not_the_duty_bench_one():
    ref = 1e-9 + np.arange(2) * 4e-9
    phases = duty_bench.ring_phase(ring_edges(4e9 * 1.004, 12e-9), ref, 16)
    assert duty_bench.phase_bounded(phases, duty_bench.PHASE_BOUND)
    assert not duty_bench.phase_bounded(phases, duty_bench.DRIFT_BOUND)


def test_phase_needs_ring_edges_around_every_reference_edge():
    with pytest.raises(SimulationFailed):
        duty_bench.ring_phase(ring_edges(4e9, 10e-9), [1e-9, 5e-9, 20e-9], 16)
    with pytest.raises(SimulationFailed):
        duty_bench.phase_bounded([0.0])


# ---- NETLIST COPIES AND PORTS ----

CELLS = """.subckt dcell inp inn outp outn vdd vss
N1 outn inp vdd vdd pmos_slvt l=20n nfin=28
N2 outn inp vss vss nmos_slvt l=20n nfin=28
.ends
.subckt bankunit node en vss vdd
N1 node en x vss nmos_slvt l=20n nfin={nfin}
N2 vss en x vdd pmos_slvt l=20n nfin=1
C1 x vss {c*cap_scale} m=1
.param c=1f nfin=1
.ends
.subckt fineunit node en vss
C1 node x {cf*cap_scale} m=1
N1 x en vss vss nmos_rvt l=20n nfin={nfin}
.param cf=0.02f cp=0.05f nfin=1
.ends
.subckt pulsegen ref w2 w1 w0 trim3 trim2 trim1 trim0 en pulse smp rclk vdd vss
.ends
.subckt bbpd clk inp inn qp qn early vdd vss
.ends
"""

NEW_PORTS = """.subckt pulsegen ref w2 w1 w0 trim5 trim4 trim3 trim2 trim1 trim0 skew7 skew6 skew5 skew4 skew3
+ skew2 skew1 skew0 dual en pulse smp rise rclk vdd vss
.ends
.subckt bbpd clk sel inp inn qp qn early_r early_f vdd vss
.ends
"""


def test_every_ring_device_gets_its_own_draw_and_seeds_repeat():
    first = duty_bench.ring_copy(CELLS, 7, "s7")
    again = duty_bench.ring_copy(CELLS, 7, "s7")
    other = duty_bench.ring_copy(CELLS, 8, "s8")
    assert first == again and first.replace("s7", "s8") != other
    assert ".subckt ring_s7 " in first and "dcell_s7" in first
    units = [line for line in first.split("\n") if line.startswith("Xb") or line.startswith("Xf")]
    assert len(units) == 7 * 8 + 10 * 8
    assert all(" z1=" in line for line in units)
    assert all(" z2=" in line for line in units if line.startswith("Xb"))
    assert "delvtrand={z1*0.015/sqrt(nfin)}" in first
    assert "delvtrand={z2*0.015/sqrt(1)}" in first
    dcell = first[first.index(".subckt dcell_s7"):first.index(".ends")]
    assert dcell.count("delvtrand=") == 2


def stage_draws(text, stage):
    body = text[text.index(f".subckt dcell_s7{stage} "):]
    return [float(line.split("delvtrand=")[1]) for line in body[:body.index(".ends")].split("\n")
            if "delvtrand=" in line]


def test_each_ring_stage_carries_its_own_draw():
    text = duty_bench.ring_copy(CELLS, 7, "s7")
    stages = [line.split() for line in text.split("\n") if line.startswith("Xs")]
    assert [words[-1] for words in stages] == ["dcell_s7xs0", "dcell_s7xs1", "dcell_s7xs2", "dcell_s7xs3"]
    assert [words[1:5] for words in stages] == [["n3", "p3", "p0", "n0"], ["p0", "n0", "p1", "n1"],
                                                ["p1", "n1", "p2", "n2"], ["p2", "n2", "p3", "n3"]]
    draws = [stage_draws(text, f"xs{k}") for k in range(4)]
    assert all(len(d) == 2 for d in draws)
    assert len({tuple(d) for d in draws}) == 4 and len({x for d in draws for x in d}) == 8
    # stage 0 keeps the draw that one copy gave all four stages; the sigma is 15 mV / sqrt(28)
    assert draws[0] == [float(line.split("delvtrand=")[1]) for line in duty_bench.mismatch_copy(
        CELLS, "dcell", "7/dcell", "s7xs0").split("\n") if "delvtrand=" in line]
    rng = random.Random("7/dcell/xs2")
    assert draws[2] == [round(rng.gauss(0.0, 0.015 / math.sqrt(28)), 6) for _ in range(2)]


def test_a_ring_without_its_four_stages_is_refused(monkeypatch, tmp_path):
    ring = tmp_path / "ring.spice"
    ring.write_text(duty_bench.RING.read_text().replace("Xs3 p2 n2 p3 n3 vring vss dcell", "Rs3 p3 n3 1k"))
    monkeypatch.setattr(duty_bench, "RING", ring)
    with pytest.raises(SimulationFailed, match="dcell stages"):
        duty_bench.ring_copy(CELLS, 7, "s7")


WHOLE_CELLS = CELLS.split(".subckt pulsegen")[0] + """.subckt refbuf ref_in ref_out vdd vss
N1 ref_out ref_in vss vss nmos_lvt l=20n nfin=4
.ends
.subckt pulsegen ref w2 w1 w0 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 skew7 skew6 skew5 skew4
+ skew3 skew2 skew1 skew0 dual en pulse smp rise rclk vdd vss
N1 pulse ref vss vss nmos_lvt l=20n nfin=2
.ends
.subckt inj a b g vss
N1 a g b vss nmos_lvt l=20n nfin=96
.ends
.subckt bias en vdd vring vss
N1 vring en vdd vdd pmos_lvt l=20n nfin=8
.ends
.subckt bbpd clk sel inp inn qp qn early_r early_f vdd vss
N1 x inp vss vss nmos_slvt l=20n nfin=12
.ends
.subckt div clk n4 n3 n2 n1 n0 out vdd vss
N1 out clk vss vss nmos_lvt l=20n nfin=3
.ends
.subckt outbuf inp inn oe out vdd vss
N1 out inp vss vss nmos_lvt l=20n nfin=2
.ends
"""


def instances(text, name):
    body = text[text.index(f".subckt {name} "):]
    body = body[:body.index(".ends")]
    return [line.split() for line in body.split("\n")[1:] if line[:1] and line[0] in "xX"]


def test_the_nominal_chain_is_the_whole_deck_with_its_detectors_precharged():
    text, name = duty_bench.whole_copy(WHOLE_CELLS)
    assert name == "kokinj_nominal" and "delvtrand" not in text
    found = instances(text, name)
    assert sorted(words[-1] for words in found) == sorted(
        ["refbuf", "pulsegen", "inj", "bias", "ring", "bbpd_idle", "bbpd_idle", "outbuf"])
    assert text.count(".subckt bbpd_idle ") == 1
    # the divider is p2's load only: its clock input stage stands in for it
    stage = [line for line in duty_bench.loop_run.DIVIDER_INPUT.split("\n") if line]
    assert len(stage) == 4 and all(line in text.split("\n") for line in stage)
    detectors = [words for words in found if words[-1] == "bbpd_idle"]
    assert [words[1] for words in detectors] == ["vss", "vss"]
    assert all(words[3:5] in (["p1", "n1"], ["p0", "n0"]) for words in detectors)
    # the dummy gates on the ring nodes stay as the whole deck has them
    whole = duty_bench.KOKINJ.read_text()
    dummies = [line for line in whole.split("\n") if line[:1] and line[0] in "nN"]
    assert len(dummies) >= 26 and all(line in text for line in dummies)


def test_a_seed_draws_every_device_of_its_own_chain_and_repeats():
    text, name = duty_bench.whole_copy(WHOLE_CELLS, 7)
    again, _ = duty_bench.whole_copy(WHOLE_CELLS, 7)
    other, _ = duty_bench.whole_copy(WHOLE_CELLS, 8)
    assert text == again and text.replace("s7", "s8") != other
    assert name == "kokinj_s7"
    cells = [words[-1] for words in instances(text, name)]
    assert all(cell.endswith(("_s7", "_s7odd", "_s7even")) for cell in cells)
    assert {"bbpd_s7odd", "bbpd_s7even", "ring_s7", "outbuf_s7"} <= set(cells) and "div_s7" not in cells
    for cell in set(cells) - {"ring_s7"}:
        assert f".subckt {cell} " in text
    odd = text[text.index(".subckt bbpd_s7odd"):]
    even = text[text.index(".subckt bbpd_s7even"):]
    assert odd[:odd.index(".ends")].split("delvtrand=")[1] != even[:even.index(".ends")].split("delvtrand=")[1]
    body = text[text.index(".subckt kokinj_s7"):]
    dummies = [line for line in body[:body.index(".ends")].split("\n") if line[:1] and line[0] in "nN"]
    assert dummies and all(" delvtrand=" in line for line in dummies)


def test_the_divider_input_stage_keeps_the_draws_of_the_divider_cell():
    text, _ = duty_bench.whole_copy(WHOLE_CELLS, 7)
    stage = [line for line in text.split("\n") if line.split()[:1] and line.split()[0].startswith("Ndi_")]
    assert [line.split()[0] for line in stage] == ["Ndi_p", "Ndi_n", "Ndi_hold"]
    draws = [float(line.split("delvtrand=")[1]) for line in stage]
    assert len(set(draws)) == 3
    # the cell's own copy: its clock inverter is its first device (here the only one)
    cell = duty_bench.mismatch_copy(WHOLE_CELLS, "div", "7/div", "s7")
    assert draws[0] == float(cell.split("delvtrand=")[1].split()[0])
    # the dummy gates draw from their own sequence, as with the whole divider in place
    rng = random.Random("7/dummies")
    dummies = [line for line in text.split("\n") if line.startswith(("Ndd_", "Ndo_"))]
    assert len(dummies) == 26
    for line in dummies:
        nfin = float(line.split("nfin=")[1].split()[0])
        assert float(line.split("delvtrand=")[1]) == round(rng.gauss(0.0, 0.015 / math.sqrt(nfin)), 6)


def test_an_idle_detector_keeps_the_devices_on_its_inputs_with_their_draws():
    cells = Path(ROOT / "build" / "cells" / "bbpd.spice").read_text()
    full = duty_bench.mismatch_copy(cells, "bbpd", "7/xbbpd_odd", "s7odd")
    idle = duty_bench.idle_detector(full)
    devices = {line.split()[0]: line for line in idle.split("\n") if line[:1] in ("N", "n")}
    # both pairs' inputs, their tails and precharge, and the gates on sel
    assert set(devices) == {"N101", "N102", "N103", "N110", "N111", "N201", "N202", "N203", "N210", "N211",
                            "N607", "N608", "N609", "N611"}
    assert all(line in full.split("\n") for line in devices.values())
    assert idle.startswith(".subckt bbpd_s7odd clk sel inp inn qp qn early_r early_f vdd vss\n")
    assert "Ridle_early_r early_r vss 1k" in idle and idle.rstrip().endswith(".ends")


def test_a_detector_with_nothing_on_its_inputs_is_refused():
    with pytest.raises(SimulationFailed):
        duty_bench.idle_detector(".subckt bbpd clk sel inp inn qp qn early_r early_f vdd vss\n"
                                 "N1 x clk vss vss nmos_lvt l=20n nfin=1\n.ends\n")


def test_a_detector_without_its_clock_first_is_refused():
    cells = WHOLE_CELLS.replace(".subckt bbpd clk sel", ".subckt bbpd sel clk")
    with pytest.raises(SimulationFailed):
        duty_bench.whole_copy(cells)


def test_the_chain_is_wired_by_port_name_and_every_control_is_held():
    line = duty_bench.top_line("kokinj_s3")
    words = line.split()
    assert words[0] == "xtop" and words[-1] == "kokinj_s3"
    assert words[1:3] == ["ref_in", "clk_out"] and "0" in words and "vss" not in words
    assert "bank6" in words and "fine0" in words and "c_inj_en" in words and "c_w0" in words
    sources = duty_bench.control_sources(width=5, dual=True, inject=False)
    held = {line.split()[1]: line.split()[3] for line in sources.splitlines()}
    assert set(held) == {w for w in words[1:-1] if w.startswith("c_")}
    assert [held[f"c_w{b}"] for b in (2, 1, 0)] == ["{1*vdd}", "{0*vdd}", "{1*vdd}"]
    assert held["c_inj_en"] == "{0*vdd}" and held["c_dual"] == "{1*vdd}" and held["c_ndiv4"] == "{1*vdd}"


def test_a_state_is_read_from_the_last_point(tmp_path):
    raw = tmp_path / "s.raw"
    raw.write_text("Title: t\nNo. Variables: 3\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n"
                   "\t2\ti(v1)\tcurrent\nValues:\n 0\t1e-9\n\t0.1\n\t-1e-3\n\n 1\t2e-9\n\t0.2\n\t-2e-3\n")
    with pytest.raises(SimulationFailed):
        duty_bench.read_state(raw)                     # too few nodes to be a circuit's state
    names = "".join(f"\t{k + 1}\tv(n{k})\tvoltage\n" for k in range(12))
    values = "".join(f"\t{0.01 * k}\n" for k in range(12))
    raw.write_text(f"Title: t\nNo. Variables: 13\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\n{names}"
                   f"Values:\n 0\t1e-9\n{values}")
    state = duty_bench.read_state(raw)
    assert state["n0"] == 0 and state["n11"] == pytest.approx(0.11)
    raw.write_text(raw.read_text()[:-10])
    with pytest.raises(SimulationFailed):
        duty_bench.read_state(raw)


# ---- EACH SEED'S OWN CODES ----

def linear_ring(per_lsb=1e-14):
    """A ring whose period is 250 ps at bank 19, fine 500, and grows by per_lsb each fine LSB of load."""
    def period(load):
        return 250e-12 + per_lsb * (load - (19 * 460 + 500))
    table = {"f_fine0_hz": [math.nan] * 128, "f_fine1023_hz": [math.nan] * 128, "fine": []}
    table["f_fine0_hz"][19] = 1 / period(19 * 460)
    table["f_fine1023_hz"][19] = 1 / period(19 * 460 + 1023)
    return period, table


@pytest.mark.parametrize("ratio, codes", [(1.0, (19, 500)), (0.985, (19, 125)), (1.01, (19, 750)),
                                          (0.97, (18, 210)), (1.03, (20, 790))])
def test_a_seed_is_brought_back_to_the_target(ratio, codes):
    period, table = linear_ring()
    f_nominal = 1 / period(19 * 460 + 500)
    assert duty_bench.recentred_codes((19, 500), table, f_nominal, ratio * f_nominal, 4e9) == codes


def test_a_nominal_chain_off_target_is_centred_too():
    period, table = linear_ring()
    f_nominal = 1 / period(19 * 460 + 500)
    # the chain runs 250 ps at these codes; 251 ps needs 100 LSBs more load
    assert duty_bench.recentred_codes((19, 500), table, f_nominal, f_nominal, 1 / 251e-12) == (19, 600)


def test_recentring_refuses_missing_figures():
    period, table = linear_ring()
    f_nominal = 1 / period(19 * 460 + 500)
    with pytest.raises(SimulationFailed):
        duty_bench.recentred_codes((19, 500), table, f_nominal, math.nan, 4e9)
    with pytest.raises(SimulationFailed):
        duty_bench.recentred_codes((19, 500), table, None, f_nominal, 4e9)
    with pytest.raises(SimulationFailed):
        duty_bench.recentred_codes((20, 500), table, f_nominal, f_nominal, 4e9)   # no fine range at bank 20


def test_a_seed_beyond_every_code_fails():
    period, table = linear_ring()
    f_nominal = 1 / period(19 * 460 + 500)
    with pytest.raises(SimulationFailed):
        duty_bench.recentred_codes((19, 500), table, f_nominal, 0.2 * f_nominal, 4e9)


def test_a_restart_holds_the_circuit_but_not_the_codes():
    state = {"xtop.p0": 0.123, "xtop.n0": 0.6, "bank3": 0.7, "fine9": 0.0, "c_w0": 0.7, "xtop.xring.xb3p0.x": 0.2,
             "xtop.xring.xf9n3.x": 0.1, "xtop.xpulse.a1": 0.35, "xtop.vring": 0.55}
    lines = duty_bench.restart_ic(state).splitlines()
    assert lines == [".ic v(xtop.p0)=0.123", ".ic v(xtop.n0)=0.6", ".ic v(xtop.xpulse.a1)=0.35", ".ic v(xtop.vring)=0.55"]


# ---- CODES FOR N F_REF ----

class FakeSession:
    def worker(self, name):
        return self


def bent_ring(load):
    """A ring whose period bends over the load: the probes' line misplaces the bank, as at ff."""
    return 1 / (108e-12 + 0.004e-12 * load + 8.1e-20 * load ** 2)


def test_the_codes_are_found_where_the_probes_line_misplaces_the_bank(monkeypatch):
    calls = []

    def free_run(session, codes, periods, **kw):
        calls.append(codes)
        return [bent_ring(n * duty_bench.LOAD_PER_BANK + m) for n, m in codes]
    monkeypatch.setattr(duty_bench, "free_run", free_run)
    f_probe = [bent_ring(0), bent_ring(32 * duty_bench.LOAD_PER_BANK)]
    (bank, fine), table = duty_bench.find_codes(FakeSession(), 4e9, f_probe, workers=1)
    assert len(calls) > 2                                   # the first pair missed
    assert table["f_fine1023_hz"][bank] <= 4e9 <= table["f_fine0_hz"][bank]
    assert bent_ring(bank * duty_bench.LOAD_PER_BANK + fine) == pytest.approx(4e9, rel=2e-3)


def test_codes_out_of_reach_fail(monkeypatch):
    monkeypatch.setattr(duty_bench, "free_run", lambda session, codes, periods, **kw: [3e9 for _ in codes])
    with pytest.raises(SimulationFailed):
        duty_bench.find_codes(FakeSession(), 4e9, [3.0e9, 2.9e9], workers=1)


# ---- FREE RUNS ----

class WaveSession:
    """Writes a ring of frequency f (stopping at t_stop) where the deck asks for its wave."""

    def __init__(self, folder, f, t_stop=None):
        self.folder, self.f, self.t_stop, self.decks = folder, f, t_stop, []

    def run(self, text, params=None, name=None):
        self.decks.append((text, params))
        words = text.split("tran ", 1)[1].split()
        t = np.arange(0.0, float(words[1]), 1e-12)
        vd = 0.6 * np.sin(2 * math.pi * self.f * t + 1.0)
        if self.t_stop is not None:
            vd[t > self.t_stop] = -0.3
        np.savetxt(self.folder / f"{name}_wave.txt", np.column_stack([t, vd]))
        return {}


def test_a_free_run_counts_the_ring_at_its_step_with_the_reference_held_low(tmp_path, monkeypatch):
    monkeypatch.setattr(duty_bench, "deck_text", lambda session, seed, **kw: kw["control"])
    session = WaveSession(tmp_path, 4.03e9)
    f = duty_bench.seed_free_run(session, (23, 700), 5, {}, dual=True, width=1)
    assert f == pytest.approx(4.03e9, rel=1e-4)
    text, params = session.decks[0]
    step, t_stop = (float(x) for x in text.split("tran ", 1)[1].split()[:2])
    assert step == duty_bench.FREE_STEP and float(params["tref0"]) > t_stop
    duty_bench.seed_free_run(session, (23, 700), 5, {}, dual=True, width=1, step=duty_bench.TSTEP)
    assert float(session.decks[1][0].split("tran ", 1)[1].split()[0]) == duty_bench.TSTEP


def test_a_free_run_whose_ring_stops_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(duty_bench, "deck_text", lambda session, seed, **kw: kw["control"])
    with pytest.raises(SimulationFailed):
        duty_bench.seed_free_run(WaveSession(tmp_path, 4e9, t_stop=1.2e-9), (23, 700), 5, {}, dual=True, width=1)
