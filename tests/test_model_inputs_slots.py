import statistics
import sys
import threading
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import model_inputs  # noqa: E402
from simulate import Session, SimulationFailed  # noqa: E402


def wait_for(condition, limit=2000):
    for _ in range(limit):
        if condition():
            return
        time.sleep(0.001)
    raise AssertionError("condition never met")


def test_free_slot_goes_to_the_lowest_rank_first():
    slots = model_inputs.Slots(1)
    slots.acquire(0)
    order = []

    def ask(rank):
        slots.acquire(rank)
        order.append(rank)
        slots.release()

    threads = []
    for rank in (2, 0, 1):
        threads.append(threading.Thread(target=ask, args=(rank,)))
        threads[-1].start()
        wait_for(lambda: len(slots.waiting) == len(threads))
    slots.release()
    for t in threads:
        t.join(5)
    assert order == [0, 1, 2]


def test_never_more_runs_than_slots():
    slots = model_inputs.Slots(2)
    running, peak, lock = [0], [0], threading.Lock()

    def job():
        slots.acquire(0)
        with lock:
            running[0] += 1
            peak[0] = max(peak[0], running[0])
        time.sleep(0.01)
        with lock:
            running[0] -= 1
        slots.release()

    threads = [threading.Thread(target=job) for _ in range(6)]
    for t in threads:
        t.start()
    for t in threads:
        t.join(5)
    assert peak[0] == 2 and slots.busiest == 2 and slots.free == 2


def test_stop_refuses_the_waiting_runs():
    slots = model_inputs.Slots(1)
    slots.acquire(0)
    errors = []

    def ask():
        try:
            slots.acquire(1)
        except SimulationFailed as error:
            errors.append(str(error))

    t = threading.Thread(target=ask)
    t.start()
    wait_for(lambda: len(slots.waiting) == 1)
    slots.stop("noise failed")
    t.join(5)
    assert errors and "noise failed" in errors[0]
    with pytest.raises(SimulationFailed):
        slots.acquire(0)


def test_no_slots_refused():
    with pytest.raises(ValueError):
        model_inputs.Slots(0)


def test_workers_share_the_slots_and_keep_their_rank(tmp_path, monkeypatch):
    base = object.__new__(Session)
    base.folder, base.runs = tmp_path, 0
    slots = model_inputs.Slots(1)
    root = model_inputs.SlottedSession(base, slots, rank=0)
    seen = []
    monkeypatch.setattr(Session, "run", lambda self, deck, params=None, **kw: seen.append((self.rank, slots.free)))
    worker = root.worker("part", rank=2)
    inner = worker.worker("inner")
    inner.run("deck")
    root.run("deck")
    assert seen == [(2, 0), (0, 0)]
    assert slots.free == 1
    assert inner.folder == tmp_path / "part" / "inner" and inner.slots is slots


def test_failed_run_gives_its_slot_back(tmp_path, monkeypatch):
    base = object.__new__(Session)
    base.folder, base.runs = tmp_path, 0
    slots = model_inputs.Slots(1)

    def fails(self, deck, params=None, **kw):
        raise SimulationFailed("deck stopped")
    monkeypatch.setattr(Session, "run", fails)
    with pytest.raises(SimulationFailed):
        model_inputs.SlottedSession(base, slots).run("deck")
    assert slots.free == 1


# ---- DETECTOR FIGURES ----------------------------------------------------------------------------

OFFSETS_PS = [0.1, -0.1, 0.3, -0.3, 0.2, 0.0]


def test_detector_figures_known_nulls():
    rise, fall = -10e-12, -14e-12
    nulls = [rise + 0.05e-12 + d * 1e-12 for d in OFFSETS_PS]
    out = model_inputs.detector_figures(rise, fall, nulls)
    assert out["aperture_ps"] == pytest.approx(12.0)
    assert out["polarity_skew_ps"] == pytest.approx(2.0)
    assert out["offset_mean_ps"] == pytest.approx(0.05 + statistics.fmean(OFFSETS_PS))
    sigma = statistics.stdev(OFFSETS_PS)
    assert out["offset_sigma_ps"] == pytest.approx(sigma)
    assert out["timing_error_ps"] == pytest.approx(2.0 + abs(out["offset_mean_ps"]) + 3 * sigma)
    assert out["seeds"] == len(OFFSETS_PS)


def test_detector_figures_swapped_polarities():
    out = model_inputs.detector_figures(-14e-12, -10e-12, [-14e-12, -14.2e-12])
    assert out["polarity_skew_ps"] == pytest.approx(-2.0)
    assert out["offset_mean_ps"] == pytest.approx(-0.1)


def test_detector_figures_refuse_missing_nulls():
    with pytest.raises(SimulationFailed):
        model_inputs.detector_figures(-10e-12, -14e-12, [-10e-12])
    with pytest.raises(SimulationFailed):
        model_inputs.detector_figures(-10e-12, float("nan"), [-10e-12, -11e-12])


def test_detector_needs_seeds_and_decks():
    with pytest.raises(ValueError):
        model_inputs.measure_detector(None, seeds=[1], parts=4)
    with pytest.raises(ValueError):
        model_inputs.measure_detector(None, seeds=range(1, 33), parts=0)
