import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import range_bench  # noqa: E402
from simulate import SimulationFailed  # noqa: E402


def wave(freq, stop=10e-9, steps=50, phase=0.3):
    time = np.arange(0.0, stop, 1.0 / (steps * freq))
    return time, np.sin(2 * np.pi * freq * time + phase)


# ---- FREQUENCY ----

@pytest.mark.parametrize("freq", [4.25e9, 1.9e9])
def test_a_known_frequency_is_read_over_whole_cycles(freq):
    time, vd = wave(freq)
    measured, first, last = range_bench.ring_frequency(time, vd, start=1e-9, cycles=8)
    assert measured == pytest.approx(freq, rel=1e-5)
    assert first > 1e-9 and last - first == pytest.approx(8 / freq, rel=1e-5)


def test_a_swapped_sign_reads_the_same_frequency_and_not_twice_it():
    time, vd = wave(3.0e9)
    up, _, _ = range_bench.ring_frequency(time, vd, start=1e-9, cycles=8)
    down, _, _ = range_bench.ring_frequency(time, -vd, start=1e-9, cycles=8)
    assert up == pytest.approx(3.0e9, rel=1e-5) and down == pytest.approx(3.0e9, rel=1e-5)


@pytest.mark.parametrize("freq", [6.3e9, 1.2e9])
def test_half_a_period_reads_a_known_frequency_from_either_edge(freq):
    for phase in (0.3, 0.3 + math.pi):
        time, vd = wave(freq, stop=3e-9, phase=phase)
        assert range_bench.half_period_frequency(time, vd, start=1e-9) == pytest.approx(freq, rel=1e-4)


def test_half_a_period_after_its_window_fails():
    time, vd = wave(2.0e9, stop=3e-9)
    with pytest.raises(SimulationFailed, match="crossings"):
        range_bench.half_period_frequency(time, vd, start=1e-9, stop=1.2e-9)


def test_a_ring_with_no_edges_fails():
    time = np.linspace(0.0, 10e-9, 2000)
    with pytest.raises(SimulationFailed, match="rising crossings"):
        range_bench.ring_frequency(time, np.full_like(time, 0.2), start=1e-9)


def test_a_ring_that_stops_before_its_cycles_fails():
    time, vd = wave(2.0e9, stop=4e-9)
    with pytest.raises(SimulationFailed, match="rising crossings"):
        range_bench.ring_frequency(time, vd, start=1e-9, cycles=12)


# ---- WAVEFORM FILE ----

def test_a_waveform_file_is_read_by_its_columns(tmp_path):
    time, vd = wave(4.0e9, stop=2e-9)
    path = tmp_path / "w.txt"
    np.savetxt(path, np.column_stack([time, vd, time, 2 * vd]))
    t, (a, b) = range_bench.read_wave(path, 2)
    assert np.allclose(t, time) and np.allclose(b, 2 * vd)


@pytest.mark.parametrize("text", ["", "1e-12 0.1 1e-12\n2e-12 0.2 2e-12\n", "time value\nnan inf\n",
                                  "1e-12 0.1 1e-12 0.3\n2e-12 garbled 2e-12 0.3\n"])
def test_a_garbled_waveform_file_fails(tmp_path, text):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(SimulationFailed):
        range_bench.read_wave(path, 2)


def test_a_missing_waveform_file_fails(tmp_path):
    with pytest.raises(SimulationFailed):
        range_bench.read_wave(tmp_path / "none.txt", 4)


# ---- COMMAND ----

def test_a_failed_run_stops_the_bench_with_a_message(monkeypatch, capsys):
    def failed(*args, **kwargs):
        raise SimulationFailed("range_top.sp: Error: simulation(s) aborted")
    monkeypatch.setattr(range_bench, "measure_range", failed)
    monkeypatch.setattr(range_bench, "Session", lambda *args, **kwargs: type("S", (), {
        "corner": range_bench.Corner.from_limits("ss"), "folder": Path("nowhere")})())
    assert range_bench.main(["--corner", "ss"]) != 0
    out = capsys.readouterr()
    assert "range bench stopped" in out.err and "aborted" in out.err
    assert " = " not in out.out


def test_the_bench_without_its_corner_stops():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "range_bench.py")], env=env,
                          capture_output=True, text=True)
    assert done.returncode != 0 and "SIGNOFF_HEADER" in done.stderr
    assert " = " not in done.stdout


# ---- THROUGH NGSPICE, ON IDEAL STAND-INS FOR THE DECK ----

from test_bench_tools import session_for  # noqa: E402



def stand_in(tmp_path, p0):
    # the deck's own nets sit inside its instance xtop, as the whole deck's do
    deck = tmp_path / "stand_in.sp"
    deck.write_text("* stand-in for the whole deck: p0 as given, n0 at ground, 1 mA from the ring's supply\n"
                    ".param bank=0 fine=0\n.subckt fake vdd\n"
                    f"{p0}\nrn n0 0 1k\nrv vdd vring 1k\nrl vring 0 1k\nrp pulse 0 1k\n.ends\n"
                    "vring_sup vdd 0 {vdd}\nxtop vdd fake\n")
    return deck


def test_a_known_ring_frequency_comes_through_the_simulator(tmp_path, monkeypatch):
    monkeypatch.setattr(range_bench, "DECK", stand_in(tmp_path, "vp p0 0 sin(0 0.3 4.2e9)"))
    end = range_bench.measure_end(session_for(tmp_path), "known", (0, 0), 3.0e9, 12.0e9)
    assert end["freq_hz"] == pytest.approx(4.2e9, rel=1e-4)
    assert end["power_w"] == pytest.approx(0.7 * 0.7 / 2e3, rel=1e-3)
    assert end["vring_v"] == pytest.approx(0.35, rel=1e-3)


def test_a_still_ring_in_the_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(range_bench, "DECK", stand_in(tmp_path, "rp0 p0 vdd 1k\nrp1 p0 0 1k"))
    with pytest.raises(SimulationFailed, match="rising crossings"):
        range_bench.measure_end(session_for(tmp_path), "still", (0, 0), 3.0e9, 12.0e9)


def test_an_ngspice_error_fails_the_end(tmp_path, monkeypatch):
    monkeypatch.setattr(range_bench, "DECK", stand_in(tmp_path, "rp0 p0 0 {nosuchparam}"))
    with pytest.raises(SimulationFailed):
        range_bench.measure_end(session_for(tmp_path), "broken", (0, 0), 3.0e9, 12.0e9)


# ---- SUPPLY PUSHING ----

def test_pushing_of_a_known_pair():
    pct, hz, mean = range_bench.pushing(3.9e9, 4.1e9, 10.0)
    assert pct == pytest.approx(0.25) and hz == pytest.approx(10e6) and mean == pytest.approx(4.0e9)


def test_pushing_keeps_its_sign_when_the_runs_swap():
    pct, hz, _ = range_bench.pushing(4.1e9, 3.9e9, 10.0)
    assert pct == pytest.approx(-0.25) and hz == pytest.approx(-10e6)


@pytest.mark.parametrize("pair", [(math.nan, 4e9), (4e9, None), (-3.9e9, 4.1e9), (3.9e9, 0.0), (3.9e9, math.inf)])
def test_pushing_refuses_a_missing_or_garbled_frequency(pair):
    with pytest.raises(SimulationFailed):
        range_bench.pushing(*pair)


def linear_ring(load):
    return 1 / (0.2e-9 + 5e-12 * load)


@pytest.mark.parametrize("order", [1, -1])
def test_a_bank_code_is_placed_on_a_known_line_whatever_the_order(order):
    points = [(x, linear_ring(x)) for x in (0, 64, 127)][::order]
    assert range_bench.bank_for(points, 4e9) == pytest.approx(10.0, abs=1e-6)
    assert range_bench.bank_for(points, 2e9) == pytest.approx(60.0, abs=1e-6)


def test_a_bank_code_is_placed_on_a_known_parabola_from_the_points_around_it():
    def curved(load):
        return 1 / (0.2e-9 + 3e-12 * load + 0.04e-12 * load ** 2)
    points = [(x, curved(x)) for x in (0, 64, 127, 100)]
    # 4 GHz where 3 x + 0.04 x^2 = 50 ps, from banks 0, 64 and 100
    assert range_bench.bank_for(points, 4e9) == pytest.approx((-75 + math.sqrt(75 ** 2 + 4 * 1250)) / 2, abs=1e-6)


def test_a_bank_code_is_placed_on_a_known_exponential_in_the_period_logarithm():
    def exponential(load):
        return 1 / (0.16e-9 * math.exp(0.015 * load))
    points = [(x, exponential(x)) for x in (0, 64, 127)]
    assert range_bench.bank_for(points, 4e9, log=True) == pytest.approx(math.log(2.5 / 1.6) / 0.015, abs=1e-6)
    assert range_bench.bank_for(points, 2e9, log=True) == pytest.approx(math.log(5.0 / 1.6) / 0.015, abs=1e-6)


def test_a_frequency_below_the_last_bank_code_at_fine_0_takes_that_code():
    points = [(x, linear_ring(x)) for x in (0, 64, 127)]
    assert range_bench.bank_for(points, 0.99 * linear_ring(127)) == 127


@pytest.mark.parametrize("points", [
    [(0, 4.3e9)],
    [(0, 4.3e9), (64, math.nan), (127, 0.8e9)],
    [(0, 4.3e9), (64, 4.4e9), (127, 0.8e9)],
    [(0, 4.3e9), (0, 4.2e9), (127, 0.8e9)],
])
def test_a_code_search_on_garbled_probes_fails(points):
    with pytest.raises(SimulationFailed):
        range_bench.bank_for(points, 2e9)


def test_a_frequency_above_the_ring_fails():
    points = [(x, linear_ring(x)) for x in (0, 64, 127)]
    with pytest.raises(SimulationFailed, match="outside"):
        range_bench.bank_for(points, 5.5e9)


@pytest.mark.parametrize("order", [1, -1])
def test_a_fine_word_is_placed_between_a_bank_codes_ends(order):
    ends = [(0, linear_ring(9)), (1023, linear_ring(9 + 1023 / 460))][::order]
    assert range_bench.fine_for(*ends, 4e9) == pytest.approx(460, abs=1e-6)
    # beyond the bank's range: below 0 where the ring must run faster than its fine 0
    assert range_bench.fine_for(*ends, linear_ring(8.5)) == pytest.approx(-230, abs=1e-6)


@pytest.mark.parametrize("ends", [[(0, 4.1e9), (1023, 4.2e9)], [(0, 4.1e9), (0, 3.9e9)], [(0, math.nan), (1023, 3.9e9)],
                                  [(0, 4.1e9), (1023, -3.9e9)]])
def test_a_fine_word_from_garbled_ends_fails(ends):
    with pytest.raises(SimulationFailed):
        range_bench.fine_for(*ends, 4e9)


def test_the_probe_deck_replaces_every_code_line():
    text = range_bench.deck_with_codes([0.0, 1e-9], [(3, 5), (64, 512)])
    assert not [line for line in text.split("\n") if re.match(r"e[bf]\d ", line)]
    assert "ebias bias_en" in text and text.count("pwl(") == 17 + 1      # the codes' lines and the supply's own


def test_a_deck_without_its_code_lines_fails(tmp_path, monkeypatch):
    deck = tmp_path / "range.sp"
    deck.write_text(range_bench.DECK.read_text().replace("eb6 bank6", "* eb6 bank6"))
    monkeypatch.setattr(range_bench, "DECK", deck)
    with pytest.raises(SimulationFailed, match="bank and ten fine"):
        range_bench.deck_with_codes([0.0], [(0, 0)])


def vco(tmp_path, pct_per_mv=0.2, period="0.2n + 5p*load", still=False, fine_per_bank=460):
    """A stand-in for the whole deck: a ring whose period follows its load in bank codes (read from the
    deck's own code lines, fine_per_bank fine LSBs a bank code) and whose frequency moves pct_per_mv % a
    mV of vsup; vring follows 0.8 of it."""
    code_lines = [line for line in range_bench.DECK.read_text().split("\n") if re.match(r"e[bf]\d ", line)]
    supply = [line for line in range_bench.DECK.read_text().split("\n") if line.startswith(("vsup ", ".param dv0"))]
    load = " + ".join([f"{2 ** b}*v(bank{b})" for b in range(7)]
                      + [f"{2 ** b / fine_per_bank:.12g}*v(fine{b})" for b in range(10)])
    ports = " ".join([f"bank{b}" for b in range(7)] + [f"fine{b}" for b in range(10)])
    p0 = "rp0 p0 0 1k" if still else "bp0 p0 0 v = 0.3*sin(2*pi*v(ph))"
    deck = tmp_path / "vco.sp"
    deck.write_text("\n".join([
        "* stand-in for the whole deck: an ideal ring oscillator on the deck's codes and supply",
        ".param bank=0 fine=0", *supply, *code_lines,
        f".subckt fake {ports} vsup",
        f"bload load 0 v = ({load})/v(vsup)",
        f"bf f 0 v = (1 + {pct_per_mv * 10:g}*(v(vsup)-{{vdd}}))/({period.replace('load', 'v(load)')})",
        "bph 0 ph i = v(f)", "cph ph 0 1",
        p0, "rn0 n0 0 1k", "bvr vring 0 v = 0.6 + 0.8*(v(vsup)-{vdd})",
        ".ends", f"xtop {ports} vsup fake", ""]))
    return deck


def test_a_known_pushing_comes_through_the_simulator(tmp_path, monkeypatch):
    monkeypatch.setattr(range_bench, "DECK", vco(tmp_path))
    (f_low, v_low), (f_high, v_high) = range_bench.measure_pushing(session_for(tmp_path), (10, 0), 4e9)
    assert f_low == pytest.approx(4e9 * 0.98, rel=2e-5) and f_high == pytest.approx(4e9 * 1.02, rel=2e-5)
    assert (v_high - v_low) / 0.02 == pytest.approx(0.8, rel=1e-3)
    assert range_bench.pushing(f_low, f_high)[0] == pytest.approx(0.2, rel=2e-3)


def test_a_still_ring_fails_its_pushing(tmp_path, monkeypatch):
    monkeypatch.setattr(range_bench, "DECK", vco(tmp_path, still=True))
    with pytest.raises(SimulationFailed, match="rising crossings"):
        range_bench.measure_pushing(session_for(tmp_path), (10, 0), 4e9)


def test_the_probes_and_codes_come_through_the_simulator(tmp_path, monkeypatch):
    monkeypatch.setattr(range_bench, "DECK", vco(tmp_path, pct_per_mv=0.12))
    found = range_bench.measure_push(session_for(tmp_path))
    # 4 GHz at a load of 10 bank codes (10, 0 or 9, 460), 2 GHz at 60
    for ratio, load in ((16, 10), (8, 60)):
        bank, fine = found[ratio]["code"]
        assert bank + fine / 460 == pytest.approx(load, abs=1.5 / 460)
    for ratio in (16, 8):
        assert found[ratio]["freq_hz"] == pytest.approx(ratio * 250e6, rel=1e-3)
        assert found[ratio]["pct_per_mv"] == pytest.approx(0.12, rel=3e-3)
        assert found[ratio]["hz_per_mv"] == pytest.approx(0.12e-2 * ratio * 250e6, rel=3e-3)
        assert found[ratio]["vring_per_vdd"] == pytest.approx(0.8, rel=1e-3)
        assert found[ratio]["rounds"] == 1


@pytest.mark.parametrize("fine_per_bank", [230, 460, 920])
def test_a_bent_ring_lands_within_the_tolerance(tmp_path, monkeypatch, fine_per_bank):
    # the period bends with the load, and the fine range spans 4.4, 2.2 or 1.1 bank codes
    period = "0.2n + 1p*load + 0.0005p*load*load*load"
    monkeypatch.setattr(range_bench, "DECK", vco(tmp_path, period=period, fine_per_bank=fine_per_bank))
    session = session_for(tmp_path)
    points = [(bank, f) for (bank, _), f in zip(range_bench.PROBES, range_bench.probe_codes(session, range_bench.PROBES))]
    for ratio in (16, 8):
        found = range_bench.push_at_ratio(session, ratio, points)
        assert abs(found["freq_hz"] / (ratio * 250e6) - 1) <= range_bench.CODE_TOLERANCE


def test_a_ratio_no_bank_holds_fails(tmp_path, monkeypatch):
    # a ring whose fine word does nothing: no bank code holds N f_ref in its fine range
    monkeypatch.setattr(range_bench, "DECK", vco(tmp_path, fine_per_bank=1e9))
    session = session_for(tmp_path)
    with pytest.raises(SimulationFailed):
        range_bench.place_code(session, 16, [(x, linear_ring(x + 0.5)) for x in (0, 64, 127)])


def test_a_failed_pushing_run_stops_the_bench_with_a_message(monkeypatch, capsys):
    def failed(*args, **kwargs):
        raise SimulationFailed("push_r16_0.sp: Timestep too small")
    monkeypatch.setattr(range_bench, "measure_push", failed)
    monkeypatch.setattr(range_bench, "Session", lambda *args, **kwargs: type("S", (), {
        "corner": range_bench.Corner.from_limits("ss"), "folder": Path("nowhere")})())
    assert range_bench.main(["pushing", "--corner", "ss"]) != 0
    out = capsys.readouterr()
    assert "pushing bench stopped" in out.err and "Timestep" in out.err
    assert " = " not in out.out
