import os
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
