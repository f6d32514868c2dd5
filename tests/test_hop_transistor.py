import csv
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import hop_transistor as hop  # noqa: E402
from simulate import SimulationFailed  # noqa: E402

T_REF = hop.T_REF
E0 = 1e-9
SWITCH = 0.05e-9          # the ring's step at each rising pulse, after the edge
LAG16, LAG8 = 30e-12, 60e-12
BUFFER = 20e-12           # the output's edge after the ring's rising crossing


def ring_after(d, before=4, after=16):
    """Ring crossings (both senses) and output rising edges: locked at 16 before the write, at 8 from its
    rising pulse, the ring's lag d[k] (s) held from the rising pulse of cycle k - 1 to that of cycle k
    (d[0] unused). Returns crossings, output edges and the reference edges."""
    edges = E0 + np.arange(before + after + 1) * T_REF
    t16, t8 = 1 / (16 * hop.F_REF), 1 / (8 * hop.F_REF)
    spans = [(edges[0] - 2e-9, edges[before] + SWITCH, edges[0] + LAG16, t16)]
    spans += [(edges[before + k] + SWITCH, edges[before + k + 1] + SWITCH, edges[before + k] + LAG8 + d[k + 1], t8)
              for k in range(after)]
    ring, rising = [], []
    for a, b, first, period in spans:
        m = np.arange(np.floor((a - first) / (period / 2)) - 1, np.ceil((b - first) / (period / 2)) + 1)
        x = first + m * period / 2
        keep = (x > a) & (x <= b)
        ring += list(x[keep])
        rising += list(x[keep & (m % 2 == 0)])
    return np.array(ring), np.array(rising) + BUFFER, edges


def halving(after=16, first=48e-12):
    return np.r_[0.0, first * 0.5 ** np.arange(after)]


def test_reading_on_synthetic_edges():
    d = halving()
    ring, out, edges = ring_after(d)
    rows, counts = hop.hop_reading(ring, out, edges, 4)
    assert list(rows["cycle"]) == list(range(-4, 16))
    before = rows["cycle"] < 0
    assert np.allclose(rows["phase_error_ps"][before], 0.0, atol=0.01)
    assert np.allclose(rows["freq_error_ppm"][before], 0.0, atol=0.1)
    settled = np.mean(d[-4:])
    for k in range(1, 16):
        i = 4 + k
        # a later crossing: the ring behind, a negative error
        assert rows["phase_error_ps"][i] == pytest.approx(-(d[k] - settled) * 1e12, abs=0.05)
        assert rows["phase_error_f_ps"][i - 1] == pytest.approx(-(d[k] - settled) * 1e12, abs=0.05)
        if k < 15:
            expected = (T_REF / (T_REF + d[k + 1] - d[k]) - 1) * 1e6
            assert rows["freq_error_ppm"][i] == pytest.approx(expected, rel=1e-3, abs=0.5)
    # phase over 5 ps up to cycle 4's pulse, frequency over 0.1 % up to cycle 3: settled from cycle 4
    assert counts["settle_cycles"] == 4
    assert counts["settle_freq_cycles"] == 4
    assert counts["settle_phase_cycles"] == 4
    assert counts["settle_phase_f_cycles"] == 4
    assert counts["before_spread_ps"] < 0.01
    assert counts["settled_spread_ps"] < 0.1


def test_a_static_offset_at_the_end_is_the_settled_phase():
    # the ring left 20 ps behind where it sat: judged against its own end, it settles
    d = np.r_[0.0, 20e-12 + 48e-12 * 0.5 ** np.arange(16)]
    ring, out, edges = ring_after(d)
    rows, counts = hop.hop_reading(ring, out, edges, 4)
    assert counts["settle_cycles"] == 4
    assert abs(rows["phase_error_ps"][-1]) < 0.05


def test_a_ring_that_never_settles_counts_the_whole_run():
    # 10 ps either way at every pulse: 5 ps past the mean at each, 0.5 % either way over each cycle
    d = np.r_[0.0, 10e-12 * (-1.0) ** np.arange(16)]
    ring, out, edges = ring_after(d)
    _, counts = hop.hop_reading(ring, out, edges, 4)
    assert counts["settle_cycles"] == 16
    assert counts["settle_freq_cycles"] == 16
    assert counts["settled_spread_ps"] == pytest.approx(20.0, abs=0.1)


def test_frequency_over_each_cycle():
    f = 8 * hop.F_REF * (1 + 100e-6)
    edges = np.arange(200) / f
    marks = np.arange(5) * T_REF + 0.3e-9
    ppm = hop.cycle_frequency_ppm(edges, marks, [8] * 4)
    assert np.allclose(ppm, 100.0, atol=0.01)


def test_a_ring_that_stops_fails():
    ring, out, edges = ring_after(halving())
    stop = edges[10]
    with pytest.raises(SimulationFailed, match="stopped"):
        hop.hop_reading(ring[ring < stop], out[out < stop], edges, 4)
    with pytest.raises(SimulationFailed, match="stopped"):
        hop.hop_reading(ring[ring < stop], out, edges, 4)


def test_too_few_cycles_fail():
    ring, out, edges = ring_after(halving())
    with pytest.raises(SimulationFailed, match="cycles"):
        hop.hop_reading(ring, out, edges[:9], 4)
    with pytest.raises(SimulationFailed, match="cycles"):
        hop.hop_reading(ring, out, edges, 0)
    assert hop.main(["--after", "8"]) == 2


def test_trace_has_the_plots_columns(tmp_path):
    rows = {"cycle": np.array([-1, 0, 1]), "freq_error_ppm": np.array([0.1, 2.5e4, -3.0]),
            "phase_error_ps": np.array([0.2, 40.0, -1.5])}
    path = tmp_path / "trace.csv"
    hop.write_trace(path, rows)
    with open(path, newline="") as stream:
        read = list(csv.DictReader(stream))
    assert list(read[0]) == ["cycle", "freq_error_ppm", "phase_error_ps"]
    assert [int(r["cycle"]) for r in read] == [-1, 0, 1]
    assert float(read[1]["freq_error_ppm"]) == pytest.approx(2.5e4)


def test_register_timing_reads_the_write_edge():
    vdd, t_write = 0.7, 25e-9
    t = np.arange(20e-9, 30e-9, 1e-12)
    rclk = np.where(((t - t_write - 120e-12) % T_REF) < T_REF / 2, vdd, 0.0)
    moved = np.where(t > t_write + 126e-12, vdd, 0.0)
    after_edge, after_rclk = hop.register_timing({"t": t, "rclk": rclk, "regq_rc": moved}, vdd, t_write)
    assert after_edge == pytest.approx(120, abs=1.5)
    assert after_rclk == pytest.approx(6, abs=1.5)
    with pytest.raises(SimulationFailed, match="one of each"):
        hop.register_timing({"t": t, "rclk": rclk, "regq_rc": np.zeros_like(t)}, vdd, t_write)


class Folder:
    def worker(self, name):
        return self


def test_placement_feeds_each_ratio_its_own_runs(monkeypatch):
    calls = []
    widths = {16: 1, 8: 5}
    banks = {16: 23, 8: 72}

    def find_codes(session, instance, targets):
        ratio = round(targets[1] / hop.F_REF)
        fines = {targets[0]: 300, targets[1]: 500, targets[2]: 700}
        return {f: (banks[ratio], m) for f, m in fines.items()}, {"bank": banks[ratio]}

    def neutral_probe(session, instance, name, code, trim, skew, null, width, ratio=16):
        calls.append((name, code, trim, skew, width, ratio))
        if ratio == 8:
            return {k: (10.0 + 30 * (1 - k), 0.0) for k in range(4)}
        # tap 2 nulled at trim 44 by a step of 1 ps, the falling edge's skew step 0.7 ps
        base = 20.0 if trim == 64 else 20.0 + 128 + 0.7 * 32
        return {k: (base + 30 * (2 - k) + (0.0 if trim == 64 else -0.7 * 32), base + 30 * (2 - k)) for k in range(4)}

    def whole_deck_free(session, bank, fines, width, name="whole_free", ratio=16):
        calls.append(("free", bank, tuple(fines), width, ratio))
        f0 = ratio * hop.F_REF
        return [f0 / 0.997, f0 / 1.003]              # N f_ref midway in period

    monkeypatch.setattr(hop.loop_run, "measure_widths", lambda session: [40.0] * 8)
    monkeypatch.setattr(hop.loop_run, "fixed_code_speed", lambda session, name: (6e9, 100))
    monkeypatch.setattr(hop.loop_run, "logic_width", lambda f, w, ratio: (widths[ratio], {"width_code": widths[ratio]}))
    monkeypatch.setattr(hop.detector_sign, "bbpd_nulls", lambda session: (-7e-12, -8e-12))
    monkeypatch.setattr(hop.detector_sign, "find_codes", find_codes)
    monkeypatch.setattr(hop.loop_bench, "neutral_probe", neutral_probe)
    monkeypatch.setattr(hop.loop_bench, "whole_deck_free", whole_deck_free)
    monkeypatch.setattr(hop.loop_settling, "fit_pulse",
                        lambda session, width: {"interval_excess_s": -5e-12, "skew_step_s": 0.7e-12})
    placed, figures = hop.place_codes(Folder(), "Xpulse")
    e16, e8 = placed["entries"][16], placed["entries"][8]
    assert (e16["width"], e16["bank"], e16["tap"], e16["trim"], e16["fine"]) == (1, 23, 2, 44, 500)
    assert (e8["width"], e8["bank"], e8["tap"], e8["trim"], e8["fine"]) == (5, 72, 1, 118, 500)
    # 40 ps of the 49 % duty and 5 ps of the pulse generator's own, at 0.7 ps a code
    assert placed["skew"] == 128 + round(45 / 0.7)
    assert placed["nulls"] == [-7e-12, -8e-12]
    assert figures["trim_in_range"] == 1
    probes = [c for c in calls if c[0].startswith("neutral")]
    assert [(c[4], c[5]) for c in probes] == [(1, 16), (1, 16), (5, 8)]
    assert ("free", 72, (300, 700), 5, 8) in calls and ("free", 23, (300, 700), 1, 16) in calls
