import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import figures  # noqa: E402
from model.block_data import load, parse  # noqa: E402
from model import width as width_rule  # noqa: E402
from model.loop import TWO_PI, Logic, Loop, Ring, RingStep, reset_tap, tap_decision, wrap_half  # noqa: E402

EXAMPLE = ROOT / "tests" / "cases" / "model_block_data_example.json"
THETA0 = 1.1


@pytest.fixture(scope="module")
def data():
    return load(EXAMPLE)


@pytest.fixture(scope="module")
def table(data):
    return figures.search_table(data)


def linear_beta(slope):
    return lambda self, theta, ratio: slope * wrap_half(theta - THETA0)


def exact_ring(data, ratio, phase):
    """A ring at exactly ratio x f_ref: codes that give it, with the drift making up the rest."""
    entry = figures.search_table(data)["entries"][ratio]
    ring = Ring(data, batch=1, phase=phase)
    ring.set_codes(entry["bank"], entry["fine"])
    ring.drift[:] = ratio * data.f_ref_hz / ring.f_now[0] - 1.0
    ring.set_codes(entry["bank"], entry["fine"])
    return ring, entry


# ---- injection: the textbook pull-in ----------------------------------------------------------------

@pytest.mark.parametrize("slope", [0.5, 0.8])
@pytest.mark.parametrize("dual", [False, True])
def test_linear_beta_pull_in(data, monkeypatch, slope, dual):
    monkeypatch.setattr(Ring, "beta", linear_beta(slope))
    ring, entry = exact_ring(data, 16, phase=(THETA0 + 0.3) / TWO_PI)
    half_period_skew = float(np.interp(2000.0, data.pulse.interval_ps, data.pulse.skew))
    errors = []
    for _ in range(4):
        errors.append(float(wrap_half(ring.theta()[0] - THETA0)))
        ring.rising(entry["trim"], True)
        ring.rest(entry["bank"], entry["fine"], True, dual, entry["trim"], half_period_skew)
    per_cycle = (1 - slope) ** (2 if dual else 1)
    for a, b in zip(errors, errors[1:]):
        assert b / a == pytest.approx(per_cycle, rel=1e-3)
    assert errors[0] == pytest.approx(0.3, abs=1e-9)


def test_injection_retards_the_ring(data):
    ring = Ring(data, batch=1, phase=0.0)
    ring.set_codes(28, 600)
    theta = np.array([0.5])
    beta = ring.beta(theta, np.array([16.0]))[0]
    before = ring.phase.copy()
    ring.phase[:] = theta / TWO_PI
    ring.inject(np.array([True]))
    assert ring.phase[0] == pytest.approx(theta[0] / TWO_PI - beta / TWO_PI)
    assert data.injection.beta(0.5, 16) == pytest.approx(beta)


def test_beta_interpolates_in_ratio(data):
    ring = Ring(data, batch=3)
    theta = np.full(3, 0.3)
    b = ring.beta(theta, np.array([8.0, 10.0, 12.0]))
    assert b[1] == pytest.approx(0.5 * (b[0] + b[2]))
    assert b[0] != pytest.approx(b[2])


# ---- detector ----------------------------------------------------------------------------------------

def test_detector_sign_and_polarity(data):
    ring = Ring(data, batch=6)
    ring.sigma_s = 0.0
    ring.set_codes(28, 600)
    null = TWO_PI * ring.f_now[0] * ring.null(24, ring.f_now / data.f_ref_hz)[0]
    offsets = np.array([0.05, -0.05, math.pi + 0.05, math.pi - 0.05, 0.5 * math.pi + 0.05, -0.5 * math.pi - 0.05])
    ring.phase[:] = (null + offsets) / TWO_PI
    odd, even = ring.decide(24)
    assert list(odd) == [True, False, True, False, False, True]
    # the even detector (p0) crosses T/8 earlier: early from a quarter of pi before the odd one's null
    ring.phase[:] = (null - 0.25 * math.pi + offsets) / TWO_PI
    odd, even = ring.decide(24)
    assert list(even) == [True, False, True, False, False, True]


def test_each_tap_balances_at_its_own_null(data):
    """Tap t's decision turns early where theta passes null(trim, ratio, t), T/8 apart, and only there: its
    other flip, a quarter period on, turns late (the unstable null)."""
    ring = Ring(data, batch=8)
    ring.sigma_s = 0.0
    ratio = 16
    entry = figures.search_table(data)["entries"][ratio]
    ring.set_codes(entry["bank"], entry["fine"])
    ring.drift[:] = ratio * data.f_ref_hz / ring.f_now[0] - 1.0      # exactly N f_ref: the taps' stages T/8
    ring.set_codes(entry["bank"], entry["fine"])
    f = ring.f_now[0]
    step = 0.02
    nulls = []
    for tap in range(4):
        null = TWO_PI * f * data.detector.null(24, ratio, tap)
        nulls.append(null)
        points = np.array([-step, step, 0.25 * math.pi - step, 0.25 * math.pi + step,
                           0.5 * math.pi - step, 0.5 * math.pi + step, math.pi - step, math.pi + step])
        ring.phase[:] = (null + points) / TWO_PI
        decision = tap_decision(tap, *ring.decide(24))
        assert list(decision) == [False, True, True, True, True, False, False, True]
    assert np.diff(nulls) == pytest.approx([-0.25 * math.pi] * 3)


def test_larger_trim_reads_less_early(data):
    ring = Ring(data, batch=64)
    ring.sigma_s = 0.0
    ring.set_codes(28, 600)
    ring.phase[:] = TWO_PI * ring.f_now[0] * data.detector.null(30, 16) / TWO_PI
    early = [bool(ring.decide(t)[0][0]) for t in (28, 32)]
    assert early == [True, False]


def test_detector_noise_is_drawn_for_each_detector(data):
    ring = Ring(data, batch=4000, seed=5)
    ring.set_codes(28, 600)
    ring.phase[:] = ring.f_now * ring.null(30, ring.f_now / data.f_ref_hz)
    odd, even = ring.decide(30)
    # at the odd null each detector is a coin; the even one sits T/8 past its null, far beyond its noise
    assert 0.45 < odd.mean() < 0.55
    assert even.all()
    ring.phase[:] -= 0.125
    odd, even = ring.decide(30)
    assert odd.mean() == 0 and 0.45 < even.mean() < 0.55


def tap2(r, f):
    """Signs for a tap-2 entry: the odd detector's, and the even detector's opposite, which tap 2 ignores."""
    odd_r, odd_f = np.array([bool(r)]), np.array([bool(f)])
    return odd_r, odd_f, ~odd_r, ~odd_f


# ---- logic twin ----------------------------------------------------------------------------------------

ENTRY = {"bank": 40, "fine": 500, "gain": 4096, "trim": 20, "tap": 2, "step_up": 2600, "step_dn": 2620}


def test_tracking_sign_both_orders():
    for early, direction in ((True, 1), (False, -1)):
        logic = Logic({16: ENTRY}, ratio=16, kgain=0)
        logic.recentre = 0                        # 0.3 % of drift: past the reset trigger
        fine0 = int(logic.fine[0])
        for _ in range(1600):
            logic.step(*tap2(early, early))
        assert np.sign(int(logic.fine[0]) - fine0) == direction
        assert int(logic.bank[0]) == 40
        # two decisions a cycle, each 2^-20 of frequency, in fine LSBs of 4096 * 2^-28, less the edges that
        # the synchroniser and the conversion keep out (at most 16)
        per_edge = 2 * 2.0 ** -20 / (4096 * 2.0 ** -28)
        assert 1600 * per_edge - 16 * per_edge - 1 <= abs(int(logic.fine[0]) - fine0) <= 1600 * per_edge


# codes from the logic's conversion rule (fine offset D / g truncated to quarter LSBs, carry at 991 and 32,
# nearest fine code), worked out once with the logic bench's stand-in ring model
@pytest.mark.parametrize("fraction, codes", [(0.0012, (40, 579)), (-0.0009, (40, 441)), (0.0027, (40, 677)),
                                             (-0.0031, (40, 297)), (0.0041, (40, 769)), (0.0080, (41, 374)),
                                             (-0.0085, (39, 598))])
def test_conversion_matches_the_logic_rule(fraction, codes):
    logic = Logic({16: ENTRY}, ratio=16)
    logic.load_drift(fraction)
    assert (int(logic.bank[0]), int(logic.fine[0])) == codes


def test_carry_hysteresis_and_many_carries():
    entry = dict(ENTRY, fine=900)
    logic = Logic({16: entry}, ratio=16)
    lsb = entry["gain"] * 2.0 ** -28
    logic.load_drift(95 * lsb)                    # 995: carry up
    assert int(logic.bank[0]) == 41
    balanced = tap2(True, False)
    logic.drift[:] = int(round(70 * lsb / Logic.DRIFT_LSB))     # 970: inside the hysteresis, keep
    for _ in range(30):
        logic.step(*balanced)
    assert int(logic.bank[0]) == 41
    logic.drift[:] = int(round(55 * lsb / Logic.DRIFT_LSB))     # 955: back
    for _ in range(30):
        logic.step(*balanced)
    assert int(logic.bank[0]) == 40
    logic.load_drift(0.08)                         # 8 %: several bank codes
    carries = int(logic.bank[0]) - 40
    assert carries > 2
    remainder = 900 + 0.08 / lsb - carries * entry["step_up"] / 4
    assert int(logic.fine[0]) == pytest.approx(remainder, abs=1)
    logic.load_drift(-0.08)
    assert int(logic.bank[0]) < 40 - 2


def test_skew_loop_sign_and_dead_band():
    # the window's end is at edge 64 (its first two edges see the synchroniser's reset), the skew register
    # moves at edge 65
    cases = [((1, 0), 129), ((0, 1), 127), ((1, 1), 128), ((0, 0), 128)]
    for (r, f), want in cases:
        logic = Logic({16: ENTRY}, ratio=16, window=64)
        for _ in range(64):
            logic.step(*tap2(r, f))
        assert int(logic.skew[0]) == 128
        logic.step(*tap2(r, f))
        assert int(logic.skew[0]) == want


def test_signs_reach_the_drift_two_edges_late():
    logic = Logic({16: ENTRY}, ratio=16, kgain=0)
    balanced, early = tap2(True, False), tap2(True, True)
    for _ in range(4):
        logic.step(*balanced)
    start = int(logic.drift[0])
    moves = []
    for _ in range(4):
        logic.step(*early)
        moves.append(int(logic.drift[0]) - start)
    assert moves == [0, 0, 2 * 2 ** 13, 4 * 2 ** 13]       # 2^-20 of frequency a decision, LSB 2^-33


def test_codes_follow_the_drift_one_conversion_late():
    # one entry: a conversion starts every 4 edges on the drift held before it, lands 3 edges later and
    # reaches the output register at the next edge, so a drift written between edges shows 5 to 8 edges on
    latencies = set()
    for warm in range(4):
        logic = Logic({16: ENTRY}, ratio=16)
        balanced = tap2(True, False)
        for _ in range(warm):
            logic.step(*balanced)
        logic.drift[:] = int(round(0.002 / Logic.DRIFT_LSB))
        fine = [int(logic.step(*balanced)[1][0]) for _ in range(16)]
        latencies.add(next(k for k, v in enumerate(fine) if v != 500) + 1)
        assert fine[-1] == 500 + round(0.002 / (4096 * 2.0 ** -28))
    assert latencies == set(range(5, 9))


def test_hop_blanks_tracking_for_eight_edges():
    logic = Logic({16: ENTRY, 8: dict(ENTRY, bank=110)}, ratio=16, kgain=0)
    early = tap2(True, True)
    for _ in range(10):
        logic.step(*early)
    logic.write_ratio(8)
    drift = [int(logic.drift[0])]
    for _ in range(12):
        logic.step(*early)
        drift.append(int(logic.drift[0]))
    moved = [b - a > 0 for a, b in zip(drift, drift[1:])]
    assert moved == [True, True] + [False] * 8 + [True, True]


def test_skew_held_through_the_first_window_after_a_hop():
    logic = Logic({16: ENTRY, 8: dict(ENTRY, bank=110)}, ratio=16, window=64)
    rising_only = tap2(True, False)
    for _ in range(66):
        logic.step(*rising_only)
    assert int(logic.skew[0]) == 129
    logic.write_ratio(8)
    for _ in range(2 + 8 + 64 + 1):                  # hop, blank, the first window, the register
        logic.step(*rising_only)
    assert int(logic.skew[0]) == 129
    for _ in range(64):
        logic.step(*rising_only)
    assert int(logic.skew[0]) == 130


def test_hop_waits_for_the_next_rclk():
    logic = Logic({16: ENTRY, 8: dict(ENTRY, bank=110)}, ratio=16)
    logic.write_ratio(8)
    assert logic.step(*tap2(True, True))[2] == 16
    assert logic.step(*tap2(True, True))[2] == 8
    assert int(logic.bank[0]) == 110
    with pytest.raises(ValueError):
        logic.write_ratio(7)


def test_hop_applies_the_width_with_n_and_the_codes():
    logic = Logic({16: dict(ENTRY, width=1), 8: dict(ENTRY, bank=110, trim=30, width=6)}, ratio=16)
    assert logic.step(*tap2(True, True))[6] == 1
    logic.write_ratio(8)
    out = logic.step(*tap2(True, True))
    assert (out[2], out[6]) == (16, 1)
    out = logic.step(*tap2(True, True))
    assert (out[2], int(out[0][0]), out[3], out[6]) == (8, 110, 30, 6)
    assert logic.width == 6


def test_widths_by_the_rule_from_the_speed_count():
    widths = [30.0, 40.0, 50.0, 60.0, 70.0, 80.0, 90.0, 100.0]
    limits = width_rule.width_limits([{"process": "x", "temp": 25.0, "widths_ps": widths, "f_fixed_hz": 5e9},
                                      {"process": "x", "temp": 125.0, "widths_ps": [1.1 * w for w in widths],
                                       "f_fixed_hz": 4.5e9}], fraction=0.2)
    table = {n: dict(ENTRY) for n in (8, 12, 16)}
    logic = Logic(table, ratio=16, speed=5120, limits=limits)
    assert [int(w) for w in logic.tab_width] == [6, 3, 1]
    # half as fast: code 1 at 8, code 0 at 12, and at 16 not even code 0 fits
    assert logic.choose_widths(2560, limits) == [16]
    assert [int(w) for w in logic.tab_width] == [1, 0, 0]
    assert Logic(table, ratio=16, speed=5120, limits=limits, width_override=5).step(*tap2(True, True))[6] == 5


# ---- closed loop ----------------------------------------------------------------------------------------

def test_skew_loop_finds_the_duty(data, table):
    entries, skew, kgain = figures.check_table(table)
    loop = Loop(data, entries, batch=1, ratio=16, kgain=kgain, skew=skew, duty_pct=49.8, window=64)
    loop.run(64 * 24)
    want = np.interp(2000 + 8.0, data.pulse.interval_ps, data.pulse.skew)
    assert want > skew + 5
    assert abs(int(loop.logic.skew[0]) - want) <= 2


def test_ring_step_for_the_logic_bench(data, table):
    entry = table["entries"][16]
    step = RingStep(data, seed=2, phase=0.3, bank=entry["bank"], fine=entry["fine"], ndiv=16)
    edges = []
    for _ in range(40):
        *signs, e = step.step(entry["bank"], entry["fine"], 16, True, True, entry["trim"], table["skew"])
        assert len(signs) == 4 and all(isinstance(sign, bool) for sign in signs)
        edges.append(e)
    assert [len(e) for e in edges[10:]] == [1] * 30
    counts = [len(step.step(entry["bank"], entry["fine"], 8, True, True, entry["trim"], table["skew"])[-1])
              for _ in range(20)]
    assert counts[-10:] == [2] * 10
    assert all(0 <= t < 4e-9 for e in edges for t in e)


def test_settle_count_and_worst_in_both_orders():
    cycles, ratio, f_ref = 10, 16, 250e6
    theta = np.zeros((cycles, 2))
    advance = np.full((cycles, 2), 16.0)
    theta[:4, 0] = 0.5                             # phase off until pulse 3
    advance[:6, 1] = 16.1                          # frequency off over cycles 0..5
    out = figures.settle_cycles(theta, advance, ratio, f_ref, 0.0)
    assert list(out) == [3, 6]
    assert list(figures.settle_cycles(theta[:, ::-1], advance[:, ::-1], ratio, f_ref, 0.0)) == [6, 3]


def test_lock_range_sides(data, monkeypatch):
    theta = np.linspace(-math.pi / 2, math.pi / 2, 12, endpoint=False)
    beta = np.array([-0.2, 0.0, 0.2, 0.4, 0.6, 0.8, 1.0, -0.5, -0.4, -0.3, -0.3, -0.25])
    curves = dict(data.injection.curves)
    curves[16] = (theta, beta)
    monkeypatch.setattr(data.injection, "curves", curves)
    out = figures.lock_range(data)["lock_range"][16]
    assert out["single_below_pct"] == pytest.approx(100 / (TWO_PI * 16))
    assert out["single_above_pct"] == pytest.approx(50 / (TWO_PI * 16))
    assert out["dual_above_pct"] == pytest.approx(2 * out["single_above_pct"])
    assert figures.lock_range(data)["lock_range_predicted_pct"] == pytest.approx(100 / (TWO_PI * 16))


def test_phase_step_follows_the_slope(data, table, monkeypatch):
    monkeypatch.setattr(Ring, "beta", linear_beta(0.6))
    out = figures.phase_step(data, table, step_ps=10.0, cycles=5)
    error = out["phase_step_error_ps"]
    assert error[0] == pytest.approx(10.0, abs=0.3)
    assert error[1] / error[0] == pytest.approx(0.4 ** 2, rel=0.15)


def test_hop_worst_in_both_orders(data, table, monkeypatch):
    for slow in ((9, 14), (14, 9)):
        def fake(data, entries, skew, kgain, a, b, **kw):
            return np.array([7 if (a, b) == slow else 2, 3]), None, None, 0.0
        monkeypatch.setattr(figures, "hop", fake)
        out = figures.hop_settle(data, table, drifts=(0.0, 0.01))
        assert out["hop_settle_cycles"] == 7
        assert (out["hop_worst_row"]["from"], out["hop_worst_row"]["to"]) == slow
        assert out["hop_worst"].startswith(f"{slow[0]} to {slow[1]} at ring drift +0.00 %, seed ")
        assert "(ring 0 of 32): 7 cycles" in out["hop_worst"]
        assert len(out["hops"]) == 2 * 72


def test_hop_register_saturates_with_the_drift_word(data, table, monkeypatch):
    seen = []

    def fake(data, entries, skew, kgain, a, b, drift=0.0, register=None, **kw):
        seen.append((drift, register))
        return np.array([2]), None, None, 0.0
    monkeypatch.setattr(figures, "hop", fake)
    out = figures.hop_settle(data, table, drifts=(-0.26, 0.02), batch=1)
    assert {d for d, _ in seen} == {-0.26, 0.02}
    assert {r for d, r in seen if d == 0.02} == {0.02}
    assert all(r == pytest.approx(-0.25, abs=1e-9) for d, r in seen if d == -0.26)
    assert {row["register"] for row in out["hops"] if row["drift"] == 0.02} == {0.02}


def test_hop_drifts_span_the_temperature_drift(data, table, monkeypatch):
    seen = []

    def fake(data, entries, skew, kgain, a, b, drift=0.0, seed=1, sigma_s=None, duty_pct=50.0, **kw):
        seen.append((drift, seed, sigma_s, duty_pct))
        return np.array([2, 3]), None, None, 0.0
    monkeypatch.setattr(figures, "hop", fake)
    out = figures.hop_settle(data, table, duty_pct=49.0)
    drifts = sorted({d for d, *_ in seen})
    assert drifts == [-0.05, -0.025, 0.0, 0.015, 0.03] == out["hop_drifts"]
    assert len({s for _, s, *_ in seen}) == len(seen) == 5 * 72          # a fixed seed of its own each
    assert {x for *_, x, _ in seen} == {data.decision_noise.rms_ps * 1e-12}
    assert {d for *_, d in seen} == {49.0}


def test_hop_settles_on_the_searched_table(data, table):
    entries, skew, kgain = figures.check_table(table)
    cycles, theta, advance, settled = figures.hop(data, entries, skew, kgain, 16, 8, batch=8)
    assert 1 <= cycles.max() <= 12
    assert abs(advance[0, 0] / 8 - 2.0) < 0.02          # the write's own cycle still runs at 16


def test_hop_trace_adds_the_cycles_before_the_write(data, table):
    entries, skew, kgain = figures.check_table(table)
    plain = figures.hop(data, entries, skew, kgain, 16, 8, batch=4, before=30, after=20)
    *traced, (theta_before, advance_before) = figures.hop(data, entries, skew, kgain, 16, 8, batch=4, before=30,
                                                          after=20, trace=True)
    for a, b in zip(plain, traced):
        assert np.array_equal(a, b)                       # the same run
    assert theta_before.shape == advance_before.shape == (30, 4)
    assert np.all(np.abs(advance_before[-10:] / 16 - 1.0) < 1e-3)


def test_hop_from_a_landing_out_of_range_does_not_settle(data, table):
    entries, skew, kgain = figures.check_table(table)
    entries = {n: dict(e) for n, e in entries.items()}
    entries[8]["bank"] += 6                               # about 3.5 % slow at ratio 8
    cycles, *_ = figures.hop(data, entries, skew, kgain, 16, 8, batch=4, after=40)
    assert cycles.min() >= 20


def test_table_check_names_the_field(table):
    broken = {"entries": {n: dict(e) for n, e in table["entries"].items()}}
    del broken["entries"][13]["step_dn"]
    with pytest.raises(ValueError, match="entry 13.step_dn"):
        figures.check_table(broken)
    broken = {"entries": {n: dict(e) for n, e in table["entries"].items() if n != 9}}
    with pytest.raises(ValueError, match="entry 9 missing"):
        figures.check_table(broken)


def test_phase_step_agreement():
    model = [20.0, 4.0, 0.8, 0.2]
    measured = [20.0, 6.0, 1.0]
    assert figures.phase_step_agreement(model, measured, 20.0) == pytest.approx(10.0)
    assert figures.phase_step_agreement(measured, model, 20.0) == pytest.approx(10.0)
    assert figures.phase_step_agreement(model, [-x for x in model], 20.0) == pytest.approx(200.0)
    with pytest.raises(ValueError):
        figures.phase_step_agreement(model, [20.0, math.nan], 20.0)
    with pytest.raises(ValueError):
        figures.phase_step_agreement([], measured, 20.0)


def test_hop_on_a_drifted_ring_counts_the_static_offset(data, table):
    doc = json.loads(EXAMPLE.read_text())
    for key in ("f_fine0_hz", "f_fine1023_hz"):
        doc["ring"][key] = [f * (0.95 - 0.01 * n / 127) for n, f in zip(doc["ring"]["bank"], doc["ring"][key])]
    hot = parse(doc)
    flat = figures.hop_settle(data, table, drifts=(0.0,), batch=2)
    tilted = figures.hop_settle(hot, table, drifts=(0.0,), batch=2, calibration=data)
    assert flat["hop_settle_cycles"] <= 12
    # tracking needs thousands of cycles to remove a landing error of 0.1 %
    assert tilted["hop_settle_cycles"] > 12
    assert tilted["hop_pairs_with_carry"] > 0


def test_ring_step_stops_without_bias():
    step = RingStep.from_file(EXAMPLE, seed=1, phase=0.2)
    before = float(step.ring.phase[0])
    assert step.step(28, 600, 16, True, True, 24, 128, bias_en=False) == (False, False, False, False, [])
    assert float(step.ring.phase[0]) == before


def test_count_search_lands_within_the_budget(data):
    for seed in (1, 2):
        table = figures.count_search_table(data, seed=seed)
        entries, _, _ = figures.check_table(table)
        for n, entry in entries.items():
            error = data.ring.frequency(entry["bank"], entry["fine"]) / (n * data.f_ref_hz) - 1.0
            assert abs(error) < 5e-4
            exact = figures.search_table(data)["entries"][n]
            assert entry["gain"] == pytest.approx(exact["gain"], rel=0.05)
            assert entry["step_up"] == pytest.approx(exact["step_up"], rel=0.1)


def test_count_search_on_a_ring_out_of_reach_fails(data):
    doc = json.loads(EXAMPLE.read_text())
    doc["ring"]["f_fine0_hz"] = [f * 0.5 for f in doc["ring"]["f_fine0_hz"]]
    doc["ring"]["f_fine1023_hz"] = [f * 0.5 for f in doc["ring"]["f_fine1023_hz"]]
    with pytest.raises(ValueError, match="ratio"):
        figures.count_search_table(parse(doc))


@pytest.mark.parametrize("ratio_seen, locked", [(16.0, True), (16.5, False)])
def test_lock_needs_the_exact_count(data, table, ratio_seen, locked):
    entries, skew, kgain = figures.check_table(table)
    loop = Loop(data, entries, batch=1, ratio=16, kgain=kgain, dual=False, skew=skew, window=64, seed=4)
    loop.logic.tracking = False
    f = data.ring.frequency(entries[16]["bank"], entries[16]["fine"])
    # the locked ring runs off 16 f_ref by what injection holds at the detector's null, so the signs balance
    hold = float(data.injection.beta(figures.null_phase(data, entries, 16), 16)) / TWO_PI if locked else 0.0
    loop.ring.drift[:] = (ratio_seen + hold) * data.f_ref_hz / f - 1.0
    loop.ring.set_codes(*loop.ring.codes)
    theta, advance = loop.run(3 * 64)
    assert abs(advance[-1, 0] - ratio_seen) < 1e-3          # injection holds it there, single-edge
    assert bool(loop.logic.locked[0]) == locked


def test_ring_step_runs_as_the_batch_ring(data, table):
    """The cocotb step's scalar path against Ring, same seed, codes and ratio changing on the way."""
    entries = table["entries"]
    step = RingStep(data, seed=9, phase=0.37, bank=entries[16]["bank"], fine=entries[16]["fine"])
    ring = Ring(data, batch=1, seed=9, phase=0.37)
    ring.set_codes(entries[16]["bank"], entries[16]["fine"])
    step.ring.diffusion = ring.diffusion = 1e7
    for k in range(60):
        n = 16 if k < 30 else 12
        e = entries[n]
        dual = k % 7 != 3
        a = step.step(e["bank"], e["fine"], n, True, dual, e["trim"], 120 + k % 5)
        odd_r, even_r = ring.rising(e["trim"], True)
        odd_f, even_f = ring.rest(e["bank"], e["fine"], True, dual, e["trim"], 120 + k % 5)
        assert a[:4] == (bool(odd_r[0]), bool(odd_f[0]), bool(even_r[0]), bool(even_f[0]))
        assert step.ring.phase[0] == pytest.approx(ring.phase[0], abs=1e-9)


# ---- hop judgement against the detector's null --------------------------------------------------------

def test_settle_count_of_a_hop_that_never_settles():
    cycles, ratio, f_ref = 10, 16, 250e6
    theta = np.zeros((cycles, 2))
    advance = np.full((cycles, 2), 16.0)
    theta[:, 0] = 0.5                              # off at every pulse
    theta[-1, 1] = 0.5                             # off only at the last
    out = figures.settle_cycles(theta, advance, ratio, f_ref, 0.0)
    assert list(out) == [10, 10]
    theta[-1, 1] = 0.0
    theta[:8, 1] = 0.5                             # last miss at pulse 7, judged as cycle 6
    assert list(figures.settle_cycles(theta, advance, ratio, f_ref, 0.0)) == [10, 7]


def test_null_offset_follows_the_trim(data, table):
    entries, _, _ = figures.check_table(table)
    entries = {n: dict(e) for n, e in entries.items()}
    searched = figures.null_check(data, entries, 12)
    assert abs(searched["null_offset_ps"]) < 1.0 and searched["reachable"]
    step_ps = (data.detector.null(entries[12]["trim"] + 1, 12) - data.detector.null(entries[12]["trim"], 12)) * 1e12
    for codes in (-8, 8):
        moved = dict(entries)
        moved[12] = dict(entries[12], trim=entries[12]["trim"] + codes)
        check = figures.null_check(data, moved, 12)
        assert check["null_offset_ps"] - searched["null_offset_ps"] == pytest.approx(codes * step_ps, rel=0.05)
        # a later null asks for a faster ring (beta > 0 there), an earlier one for a slower ring
        assert np.sign(check["detune_pct"]) == np.sign(codes)


def test_null_where_beta_falls_is_unreachable(data, table, monkeypatch):
    entries, _, _ = figures.check_table(table)
    f_out = 12 * data.f_ref_hz
    neutral = figures.lock_theta(data, f_out, 12)
    low, high = figures.rising_span(data, 12, neutral)
    assert low < neutral < high
    for theta, reachable in ((0.5 * (neutral + high), True), (high + 0.1, False), (low - 0.1, False)):
        monkeypatch.setattr(figures, "null_phase", lambda data, entries, ratio, theta=theta: float(wrap_half(theta)))
        assert figures.null_check(data, entries, 12)["reachable"] == reachable


def test_hop_to_a_null_off_the_neutral_point_does_not_settle(data, table):
    entries, skew, kgain = figures.check_table(table)
    step_ps = (data.detector.null(31, 12) - data.detector.null(30, 12)) * 1e12
    codes = int(math.ceil(20.0 / step_ps))
    moved = {n: dict(e) for n, e in entries.items()}
    moved[12]["trim"] = entries[12]["trim"] + codes    # about 20 ps late
    good, *_ = figures.hop(data, entries, skew, kgain, 16, 12, batch=4)
    bad, *_ = figures.hop(data, moved, skew, kgain, 16, 12, batch=4)
    assert good.max() <= 12
    assert list(bad) == [60] * 4


# ---- tap and trim chosen together ------------------------------------------------------------------------

def test_reset_taps_reach_the_lock_point_on_the_example(data, table):
    entries, _, _ = figures.check_table(table)
    for n, entry in entries.items():
        assert entry["tap"] == reset_tap(n) == (1 if n <= 12 else 2)
        check = figures.null_check(data, entries, n)
        step_ps = (data.detector.null(entry["trim"] + 1, n) - data.detector.null(entry["trim"], n)) * 1e12
        assert abs(check["null_offset_ps"]) <= 0.5 * step_ps + 0.2 and check["tap"] == entry["tap"]


def straight_nulls(first_ps, step_ps):
    """The example with one straight null line at every ratio, ps."""
    doc = json.loads(EXAMPLE.read_text())
    for row in doc["detector"]["null"]:
        row["null_ps"] = [first_ps + step_ps * k for k in range(256)]
    return parse(doc)


@pytest.mark.parametrize("first_ps, tap, trim", [
    (0.0, 1, round((93.5 - 62.5) / 0.3)),        # tap 1 reaches: its null is tap 2's plus T/8 (62.5 ps at 2 GHz)
    (-80.0, 0, round((93.5 - 125.0 + 80.0) / 0.3)),  # tap 1 needs more lead than code 255 gives: tap 0
    (50.0, 2, round((93.5 - 50.0) / 0.3)),        # tap 1 needs less lead than code 0 gives: tap 2
])
def test_tap_steps_where_its_null_is_out_of_reach(first_ps, tap, trim):
    data = straight_nulls(first_ps, 0.3)
    f = 8 * data.f_ref_hz
    theta = TWO_PI * f * 93.5e-12
    assert figures.tap_and_trim(data, 8, f, theta) == (tap, trim, True)


def test_tap_wraps_from_zero_to_three():
    # at ratio 8 (T/8 = 62.5 ps) over a 10 ps trim: tap 1's nulls at 62.5 to 72.5 ps and tap 0's at 125 to
    # 135 ps come before 190 ps (more lead); tap 0 less one is tap 3, at 187.5 to 197.5 ps (T/2 on)
    data = straight_nulls(0.0, 10.0 / 255)
    f = 8 * data.f_ref_hz
    tap, trim, reached = figures.tap_and_trim(data, 8, f, TWO_PI * f * 190e-12)
    assert (tap, reached) == (3, True) and trim == pytest.approx(2.5 * 25.5, abs=1)


def test_no_tap_in_reach_keeps_the_nearest():
    data = straight_nulls(0.0, 0.01)                  # 2.6 ps of trim: no tap reaches most phases
    f = 8 * data.f_ref_hz
    tap, trim, reached = figures.tap_and_trim(data, 8, f, TWO_PI * f * 93.5e-12)
    assert not reached
    nearest = min(((t, c) for t in range(4) for c in (0, 255)),
                  key=lambda tc: abs(wrap_half(TWO_PI * f * (data.detector.null(tc[1], 8, tc[0]) - 93.5e-12))))
    assert (tap, trim) == nearest


def test_table_refuses_a_missing_tap_and_trim_beyond_255(table):
    for edit, match in ((lambda e: e.pop("tap"), "entry 10.tap"), (lambda e: e.update(tap=4), "entry 10.tap"),
                        (lambda e: e.update(trim=256), "entry 10.trim")):
        broken = {"entries": {n: dict(e) for n, e in table["entries"].items()}}
        edit(broken["entries"][10])
        with pytest.raises(ValueError, match=match):
            figures.check_table(broken)


def test_the_logic_switches_the_tap_with_the_trim():
    """After a hop the decision follows the new entry's tap from the edge after the register takes it."""
    logic = Logic({16: ENTRY, 8: dict(ENTRY, bank=110, tap=1)}, ratio=16, kgain=0)
    odd_early = (np.array([True]), np.array([True]), np.array([True]), np.array([True]))
    logic.step(*odd_early)
    assert logic.tap == 2
    logic.write_ratio(8)
    logic.step(*odd_early)                            # the ratio is taken
    out = logic.step(*odd_early)                      # its codes reach the output register
    assert out[4] == 1 and logic.tap == 1
    # tap 1 reads NOT even: both detectors early is a late sign
    logic.step(*odd_early)
    logic.step(*odd_early)
    assert list(logic.sync[1][0]) == [False]
