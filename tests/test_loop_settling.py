import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loop_run  # noqa: E402
import loop_settling  # noqa: E402
from simulate import SimulationFailed  # noqa: E402

T_REF = loop_settling.T_REF
VDD = 0.7


def pulse_fit(**change):
    found = {"width_s": 50e-12, "centre_s": 300e-12, "rclk_s": 450e-12, "interval_excess_s": 30e-12,
             "skew_step_s": 0.7e-12}
    return found | change


def sine_curve(neutral, amplitude=0.5, count=12):
    """beta = amplitude sin(2 (theta - neutral)): slope 2 amplitude at the neutral point."""
    theta = np.array(loop_run.ring_tuning.dual_edge_phases(count))
    return theta, amplitude * np.sin(2 * (theta - neutral))


def python_ternary(text):
    """Each bracketed 'c ? a : b' of a B-source expression as Python's '(a if c else b)'."""
    out, i = "", 0
    while i < len(text):
        if text[i] != "(":
            out += text[i]
            i += 1
            continue
        depth, j, marks = 0, i, {}
        while True:
            depth += {"(": 1, ")": -1}.get(text[j], 0)
            if depth == 1 and text[j] in "?:" and text[j] not in marks:
                marks[text[j]] = j
            if depth == 0:
                break
            j += 1
        inner = text[i + 1:j]
        if "?" in marks:
            q, c = marks["?"] - i - 1, marks[":"] - i - 1
            out += (f"({python_ternary(inner[q + 1:c])} if {python_ternary(inner[:q])} "
                    f"else {python_ternary(inner[c + 1:])})")
        else:
            out += "(" + python_ternary(inner) + ")"
        i = j + 1
    return out


def evaluate(expression, values):
    """A deck's B-source expression in Python: v(name) from values, pi, the deck's functions."""
    text = re.sub(r"v\((\w+)\)", lambda m: repr(float(values[m.group(1)])), expression)
    return eval(python_ternary(text), {"pi": math.pi, "cos": math.cos, "sin": math.sin, "tanh": math.tanh,
                                       "floor": math.floor, "pwl": pwl})


def pwl(x, *points):
    """ngspice's pwl() of a B source: linear between the points, extended linearly past the ends."""
    xs, ys = np.array(points[0::2]), np.array(points[1::2])
    i = int(np.clip(np.searchsorted(xs, x) - 1, 0, len(xs) - 2))
    return float(ys[i] + (ys[i + 1] - ys[i]) * (x - xs[i]) / (xs[i + 1] - xs[i]))


# ---- FREQUENCY ERROR -------------------------------------------------------------------------------

def ramp(f_out, cycles=60, start=0.0):
    times = np.linspace(0, cycles * T_REF, cycles * 40 + 1)
    return times, start + f_out * times


@pytest.mark.parametrize("ratio, ppm", [(16, 25.0), (16, -40.0), (8, 3.0)])
def test_frequency_error_known_ramp(ratio, ppm):
    times, ph = ramp(ratio * 250e6 * (1 + ppm * 1e-6))
    assert loop_settling.frequency_error_ppm(times, ph, 50 * T_REF, 32, ratio) == pytest.approx(ppm, abs=1e-6)


def test_frequency_error_judges_only_its_window():
    # 1000 ppm fast for the first 10 cycles, exact after: a window of the last 32 sees none of it
    times = np.linspace(0, 60 * T_REF, 2401)
    f = 16 * 250e6
    ph = f * times + 1e-3 * f * np.minimum(times, 10 * T_REF)
    assert loop_settling.frequency_error_ppm(times, ph, 60 * T_REF, 32, 16) == pytest.approx(0.0, abs=1e-6)
    assert loop_settling.frequency_error_ppm(times, ph, 42 * T_REF, 42, 16) == pytest.approx(1000 * 10 / 42, rel=1e-6)


def test_frequency_error_catches_the_wrong_ratio():
    times, ph = ramp(8 * 250e6)
    assert loop_settling.frequency_error_ppm(times, ph, 50 * T_REF, 32, 16) == pytest.approx(-0.5e6, rel=1e-9)


def test_frequency_error_outside_the_run_fails():
    times, ph = ramp(16 * 250e6, cycles=20)
    with pytest.raises(SimulationFailed):
        loop_settling.frequency_error_ppm(times, ph, 30 * T_REF, 32, 16)
    with pytest.raises(SimulationFailed):
        loop_settling.frequency_error_ppm(times, ph, 20 * T_REF, 32, 16)


# ---- LOCK FLAG -------------------------------------------------------------------------------------

def flag(rise_cycle, cycles=100, fall_cycle=None):
    times = np.linspace(0, cycles * T_REF, cycles * 20 + 1)
    high = times >= rise_cycle * T_REF + 0.1e-9
    if fall_cycle is not None:
        high &= times < fall_cycle * T_REF + 0.1e-9
    return times, np.where(high, VDD, 0.0)


@pytest.mark.parametrize("cycle", [0, 37, 86])
def test_lock_cycle_known(cycle):
    times, locked = flag(cycle)
    assert loop_settling.lock_cycle(times, locked, VDD, 0.0, 100) == cycle


def test_lock_cycle_counts_from_the_start_given():
    times, locked = flag(60)
    assert loop_settling.lock_cycle(times, locked, VDD, 20 * T_REF, 80) == 40


def test_lock_cycle_never():
    times, locked = flag(200)
    assert loop_settling.lock_cycle(times, locked, VDD, 0.0, 100) == -1


def test_held_from_after_a_drop():
    high = np.array([1, 1, 0, 0, 1, 1, 1], dtype=bool)
    assert loop_settling.held_from(high) == 4
    assert loop_settling.held_from(high[:4]) == -1
    assert loop_settling.held_from(np.ones(5, bool)) == 0
    assert loop_settling.held_from(np.array([], bool)) == -1


# ---- PHASE AND SKEW ---------------------------------------------------------------------------------

@pytest.mark.parametrize("angle, folded", [(0.3, 0.3), (-0.3, -0.3), (math.pi + 0.3, 0.3), (math.pi - 0.3, -0.3),
                                           (1.2, 1.2), (2.0, 2.0 - math.pi)])
def test_wrap_half(angle, folded):
    assert loop_settling.wrap_half(angle) == pytest.approx(folded)


def test_skew_code_sign_and_size():
    # the falling pulse 40 ps early at 49 % duty with no path excess: 40 ps later at 0.5 ps a code
    assert loop_settling.skew_code(pulse_fit(interval_excess_s=0.0, skew_step_s=0.5e-12)) == 208
    # 40 ps late of half a period: earlier, a smaller code
    assert loop_settling.skew_code(pulse_fit(interval_excess_s=80e-12, skew_step_s=1e-12)) == 88
    assert loop_settling.skew_code(pulse_fit(interval_excess_s=40e-12, skew_step_s=1e-12)) == 128


def test_skew_code_out_of_range_fails():
    with pytest.raises(SimulationFailed):
        loop_settling.skew_code(pulse_fit(interval_excess_s=0.0, skew_step_s=0.1e-12))


def test_pulse_fit_checks():
    assert loop_settling.check_pulse(pulse_fit())["width_s"] == 50e-12
    for bad in (pulse_fit(width_s=2e-12), pulse_fit(width_s=math.nan), pulse_fit(skew_step_s=-0.7e-12),
                pulse_fit(skew_step_s=14e-12), pulse_fit(rclk_s=250e-12)):
        with pytest.raises(SimulationFailed):
            loop_settling.check_pulse(bad)


def test_pulse_centres_follow_the_skew():
    fit = {"pulse": pulse_fit()}
    rising, falling = loop_settling.pulse_centres(fit, 128, 3)
    assert np.diff(rising) == pytest.approx([T_REF, T_REF])
    assert falling[0] - rising[0] == pytest.approx(1.96e-9 + 30e-12)
    later = loop_settling.pulse_centres(fit, 138, 3)[1]
    assert later[0] - falling[0] == pytest.approx(7e-12)


# ---- INJECTION FIT ---------------------------------------------------------------------------------

@pytest.mark.parametrize("neutral", [0.4, 2.1])
def test_injection_entry_known_curve(neutral):
    theta, beta = sine_curve(neutral, count=24)
    entry = loop_settling.injection_entry(theta, beta, 16)
    assert entry["neutral"] == pytest.approx(neutral, abs=5e-3)
    assert entry["slope"] == pytest.approx(1.0, rel=0.02)
    expr = loop_settling.beta_expression(entry, "h")
    for x in (0.0, 0.7, 1.9, 2.8, 2.8 + math.pi, 5000 * math.pi + 0.7):
        assert evaluate(expr, {"h": x / (2 * math.pi)}) == pytest.approx(0.5 * math.sin(2 * (x - neutral)), abs=0.01)


def test_injection_entry_reversed_curve_moves_its_neutral_point():
    theta, beta = sine_curve(0.4, count=24)
    entry = loop_settling.injection_entry(theta, -beta, 16)
    assert loop_settling.wrap_half(entry["neutral"] - 0.4 - math.pi / 2) == pytest.approx(0.0, abs=5e-3)


def test_injection_entry_near_reset_read_modulo_two_pi():
    # a wide pulse: beta = theta + 1.0 rad, read in (-pi, pi]; the lock point is where theta + 1 is 0 mod pi
    theta = np.array(loop_run.ring_tuning.dual_edge_phases(24))
    beta = np.angle(np.exp(1j * (np.mod(theta, np.pi) + 1.0)))
    entry = loop_settling.injection_entry(theta, beta, 16)
    assert entry["neutral"] == pytest.approx(math.pi - 1.0, abs=1e-6)
    assert entry["slope"] == pytest.approx(1.0)


def test_injection_entry_picks_the_pulling_zero():
    # two rising zeros: 0.5 (slope 3, pushes away) and 2.0 (slope 0.8)
    theta = np.linspace(0, math.pi, 25, endpoint=False)
    beta = np.interp(theta, [0, 0.4, 0.6, 1.5, 2.0, 2.5, math.pi], [-0.2, -0.3, 0.3, -0.4, 0.0, 0.4, -0.2])
    entry = loop_settling.injection_entry(theta, beta, 16)
    assert entry["neutral"] == pytest.approx(2.0, abs=0.02)
    assert 0 < entry["slope"] < 2


def test_fold_half_turn():
    assert loop_settling.fold_half_turn([0.3, 2.6, -2.6, math.pi / 2, -math.pi / 2]) == pytest.approx(
        [0.3, 2.6 - math.pi, math.pi - 2.6, math.pi / 2, math.pi / 2])


def test_injection_entry_refuses_a_flat_or_garbled_curve():
    theta, beta = sine_curve(0.4)
    with pytest.raises(SimulationFailed):
        loop_settling.injection_entry(theta, 0 * beta + 0.3, 16)
    with pytest.raises(SimulationFailed):
        loop_settling.injection_entry(theta, 4 * beta, 16)
    with pytest.raises(SimulationFailed):
        loop_settling.injection_entry(theta[:4], beta[:4], 16)
    with pytest.raises(SimulationFailed):
        loop_settling.injection_entry(theta, np.where(np.arange(len(beta)) == 3, math.nan, beta), 16)


# ---- DECK EQUATIONS --------------------------------------------------------------------------------

def two_ratio_fit():
    return {"corner": "tt", "width_code": 3, "pulse": pulse_fit(),
            "ring": {16: {"bank": 17, "fine": 500, "exact": 500.3, "gain": 4.3e-5},
                     8: {"bank": 90, "fine": 300, "exact": 300.4, "gain": 2.0e-5}},
            "injection": {16: {"theta_pwl": [-0.1, 0.0, 3.0, math.pi], "beta_pwl": [0.5, 0.6, -0.3, 0.5],
                               "neutral": 0.8},
                          8: {"theta_pwl": [-0.1, 1.0, math.pi], "beta_pwl": [0.1, 0.2, 0.3], "neutral": 0.3}}}


def test_load_terms_give_each_ratio_at_its_codes():
    fit = two_ratio_fit()
    expr = loop_settling.load_terms(fit)
    per_bank = loop_run.FINE_PER_BANK
    assert evaluate(expr, {"load": 17 * per_bank + 500.3}) == pytest.approx(4.0)
    assert evaluate(expr, {"load": 90 * per_bank + 300.4}) == pytest.approx(2.0)
    # more load, slower, by the fitted gain per LSB
    assert evaluate(expr, {"load": 17 * per_bank + 510.3}) == pytest.approx(4.0 / (1 + 10 * 4.3e-5))
    assert evaluate(expr, {"load": 90 * per_bank + 290.4}) == pytest.approx(2.0 / (1 - 10 * 2.0e-5))


def test_beta_and_neutral_taken_by_ratio():
    inj = two_ratio_fit()["injection"]
    expr = loop_settling.beta_by_ratio(inj, "h")
    h = (0.5 + 40 * math.pi) / (2 * math.pi)
    assert evaluate(expr, {"h": h, "ndivv": 16}) == pytest.approx(0.6 - 0.9 * 0.5 / 3.0)
    assert evaluate(expr, {"h": h, "ndivv": 8}) == pytest.approx(0.1 + 0.1 * 0.6 / 1.1)
    fit = two_ratio_fit()
    assert evaluate(loop_settling.null_by_ratio(fit), {"ndivv": 8}) == pytest.approx(0.3)
    assert evaluate(loop_settling.null_by_ratio(fit), {"ndivv": 16}) == pytest.approx(0.8)


def test_each_detector_output_carries_the_decision_as_its_tap_reads_it():
    # tap 1 at ratio 8 reads NOT early_even, tap 2 at ratio 16 reads early_odd; with no taps in the fit
    # the logic's reset taps hold (1 at ratio 8, 2 at 16)
    for fit in (two_ratio_fit() | {"detector": {8: {"tap": 1, "trim": 100}, 16: {"tap": 2, "trim": 20}}},
                two_ratio_fit()):
        for ratio in (8, 16):
            levels = {"early_r": 0.7, "ndivv": ratio}
            odd = evaluate(loop_settling.output_by_ratio(fit, "odd", "r", 0.7), levels)
            even = evaluate(loop_settling.output_by_ratio(fit, "even", "r", 0.7), levels)
            read = (0.7 - even) if ratio == 8 else odd
            assert read == pytest.approx(0.7)
    fit = two_ratio_fit() | {"detector": {8: {"tap": 0, "trim": 100}, 16: {"tap": 3, "trim": 20}}}
    levels = {"early_r": 0.0}
    assert evaluate(loop_settling.output_by_ratio(fit, "odd", "r", 0.7), levels | {"ndivv": 8}) == pytest.approx(0.7)
    assert evaluate(loop_settling.output_by_ratio(fit, "even", "r", 0.7), levels | {"ndivv": 16}) == pytest.approx(0.0)


def test_window_area_is_its_width():
    expr = loop_settling.window("v(x)", -25e-12, 25e-12)
    xs = np.linspace(-100e-12, 100e-12, 4001)
    area = np.trapezoid([evaluate(expr, {"x": x}) for x in xs], xs)
    assert area == pytest.approx(50e-12, rel=1e-4)
    assert evaluate(expr, {"x": 0.0}) == pytest.approx(1.0)
    assert evaluate(expr, {"x": 40e-12}) == pytest.approx(0.0, abs=1e-6)


def test_deck_links_the_logic_as_the_transistor_deck():
    deck = loop_settling.settling_deck(two_ratio_fit(), VDD, 0.1, 100e-9)
    top = loop_settling.TOP_DECK.read_text()
    section = loop_settling.logic_section()
    assert section in top and section in deck
    assert 'sim_args=["kokinj_logic.vvp"]' in section
    for node in ("rclk", "div_clk", "early_r", "early_f"):
        assert re.search(rf"(?m)^\S+ {node} 0 ", deck) or re.search(rf"(?m)^\S+ 0 {node} ", deck), node


def test_logic_section_missing_fails(monkeypatch, tmp_path):
    broken = tmp_path / "loop_top.sp"
    broken.write_text("* a deck without its logic\n.end\n")
    monkeypatch.setattr(loop_settling, "TOP_DECK", broken)
    with pytest.raises(SimulationFailed):
        loop_settling.logic_section()


# ---- REGISTER PORT ---------------------------------------------------------------------------------

def test_hop_lines_match_the_stimulus_vectors():
    lines = loop_settling.hop_lines(150, 8).strip().split("\n")
    own = loop_run.regport_stimulus([(0x01, 8)]).strip().split("\n")
    assert lines[0].split(None, 1)[1] == own[4].split(None, 1)[1]
    assert lines[1].split(None, 1)[1] == own[5].split(None, 1)[1]
    t_write = float(lines[0].split()[0])
    # presented half a cycle before the reference edge 150, whose rclk takes it
    assert t_write == pytest.approx(loop_run.REF_DELAY + 149.5 * T_REF)
    assert float(lines[1].split()[0]) - t_write == pytest.approx(T_REF)
    assert "0s 0s 0s 0s 0s 0s 0s 1s" in lines[0]


def test_stimulus_hop_after_the_warm_start():
    writes = [(0x02, 3), (0x01, 16), (0x00, 3)]
    text = loop_settling.stimulus(writes, hop_cycle=140)
    times = [float(line.split()[0]) for line in text.strip().split("\n") if not line.startswith("*")]
    assert times == sorted(times)
    assert loop_settling.stimulus(writes) == loop_run.regport_stimulus(writes)


# ---- FIRST INJECTION -------------------------------------------------------------------------------

def waves_for_start(theta_first, t_on=30e-9, dual=1):
    times = np.linspace(0, 50e-9, 5001)
    hold = np.full_like(times, theta_first / (2 * math.pi))
    return times, {"inj_en": np.where(times > t_on, VDD, 0.0), "dual": np.full_like(times, dual * VDD),
                   "hold_r": hold, "hold_f": hold + 0.1, "skewv": np.full_like(times, 128.0)}


def test_first_injection_error_known():
    fit = {"pulse": pulse_fit(), "injection": {16: {"neutral": 0.8}}}
    times, cols = waves_for_start(1.3, t_on=30e-9 + 0.5e-9, dual=0)
    error, t_first = loop_settling.first_injection_error(fit, times, cols, VDD, 16)
    assert error == pytest.approx(0.5)
    assert t_first == pytest.approx(loop_run.REF_DELAY + 25e-12 + 300e-12 + 8 * T_REF)


def test_first_injection_takes_the_falling_pulse_when_dual():
    fit = {"pulse": pulse_fit(), "injection": {16: {"neutral": 0.8}}}
    times, cols = waves_for_start(1.3, t_on=30e-9 + 0.5e-9, dual=1)
    error, t_first = loop_settling.first_injection_error(fit, times, cols, VDD, 16)
    assert t_first == pytest.approx(loop_run.REF_DELAY + 25e-12 + 300e-12 + 7 * T_REF + 1.96e-9 + 30e-12)
    assert error == pytest.approx(loop_settling.wrap_half(1.3 + 0.2 * math.pi - 0.8))


def test_first_injection_never_enabled_fails():
    fit = {"pulse": pulse_fit(), "injection": {16: {"neutral": 0.8}}}
    times, cols = waves_for_start(1.3, t_on=80e-9)
    with pytest.raises(SimulationFailed):
        loop_settling.first_injection_error(fit, times, cols, VDD, 16)


# ---- THE RUN'S OWN CHECKS --------------------------------------------------------------------------

class ShortSession:
    """Stands in for a Session whose ngspice run stops at `stop` of the asked time."""

    def __init__(self, folder, stop):
        self.folder, self.stop = folder, stop
        self.corner = type("C", (), {"vdd": VDD, "name": "tt"})()

    def run(self, text, name, timeout_minutes):
        tstop = float(re.search(r"(?m)^tran \S+ (\S+)", text).group(1))
        times = np.linspace(0, self.stop * tstop, 50)
        rows = np.column_stack([np.column_stack([times, np.zeros_like(times)]) for _ in loop_settling.WAVE])
        np.savetxt(self.folder / f"{name}_wave.txt", rows)
        return {}


def test_run_deck_refuses_a_run_that_stopped_early(tmp_path, monkeypatch):
    monkeypatch.setattr(loop_run, "link_logic", lambda folder: None)
    fit = two_ratio_fit()
    times, cols = loop_settling.run_deck(ShortSession(tmp_path, 1.0), fit, [(0x02, 3)], 0.0, 100e-9)
    assert set(cols) == set(loop_settling.WAVE) and times[-1] == pytest.approx(100e-9)
    with pytest.raises(SimulationFailed):
        loop_settling.run_deck(ShortSession(tmp_path, 0.8), fit, [(0x02, 3)], 0.0, 100e-9)




# ---- SETTLED --------------------------------------------------------------------------------------

def test_fine_span_reads_the_last_cycles_only():
    times = np.arange(0, 400) * T_REF
    fine = np.where(np.arange(400) < 250, np.arange(400) * 0.1, 690 + (np.arange(400) // 50) % 2)
    skew = np.full(400, 128.0)
    span = loop_settling.fine_span(times, {"finev": fine, "skewv": skew}, times[-1], "r16")
    assert span["fine_span_r16"] == 1.0 and span["skew_mean_r16"] == 128.0
    walking = loop_settling.fine_span(times, {"finev": np.arange(400) / 8.0, "skewv": skew}, times[-1], "r8")
    assert walking["fine_span_r8"] >= 11


# ---- TIME STEP -----------------------------------------------------------------------------------

def test_window_corners_cover_each_edge_windows():
    centre_r, centre_f, width = 1.36e-9, 3.33e-9, 50e-12
    text = "\n".join(loop_settling.window_corners(centre_r, centre_f, width))
    corners = []
    for match in re.finditer(r"pulse\(0 1 (\S+) (\S+) (\S+) (\S+) (\S+)\)", text):
        td, tr, tf, pw, per = (float(x) for x in match.groups())
        assert per == pytest.approx(T_REF)
        corners += [td, td + tr, td + tr + pw, td + tr + pw + tf]
    corners = np.sort(corners)
    gap = loop_settling.WINDOW_CORNERS
    for centre in (centre_r, centre_f):
        mine = corners[np.abs(corners - centre) < 0.5e-9]
        opening = centre - width / 2 - loop_settling.SAMPLE_LEAD[0]
        assert mine[0] < opening - 3 * loop_settling.EDGE and mine[-1] > centre + width / 2 + 3 * loop_settling.EDGE
        assert np.max(np.diff(mine)) == pytest.approx(gap, rel=1e-6)


def test_run_deck_steps_up_to_the_gap_between_windows(tmp_path, monkeypatch):
    monkeypatch.setattr(loop_run, "link_logic", lambda folder: None)
    texts = []

    class Recording(ShortSession):
        def run(self, text, name, timeout_minutes):
            texts.append(text)
            return super().run(text, name, timeout_minutes)

    loop_settling.run_deck(Recording(tmp_path, 1.0), two_ratio_fit(), [(0x02, 3)], 0.0, 100e-9)
    largest = float(re.search(r"(?m)^tran \S+ \S+ \S+ (\S+)", texts[0]).group(1))
    assert largest == pytest.approx(loop_settling.STEP_BETWEEN)
    assert "* TIME STEP: corners across the windows" in texts[0]
