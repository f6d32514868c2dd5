import heapq
import itertools
import json
import math
import os
import statistics
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import detector_timing  # noqa: E402
import injection_curve  # noqa: E402
import loop_run  # noqa: E402
import pulse_timing  # noqa: E402
import ring_noise  # noqa: E402
import ring_tuning  # noqa: E402
from simulate import ROOT, Session, SimulationFailed  # noqa: E402

sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "logic"))

from model import block_data, run  # noqa: E402

F_REF = 250e6
RATIOS = (8, 12, 16)
TRIMS = range(block_data.TRIM_CODES)
MAIN_TAP_STAGES = 1       # stored null: tap 2, the odd detector's main latch on p1/n1, one stage after p0
REFERENCE_DUTY_PCT = 49.0  # the loop bench's reference duty


# BLOCK DATA FROM THE BENCHES' RESULTS
def pulse_section(pulse, duty_pct=50.0, width_code=pulse_timing.DEFAULT_W):
    """Pulse-to-pulse interval against the skew code, and rclk after the rising pulse's centre."""
    width = pulse["width_r_ps"][width_code]
    return {"skew": list(pulse_timing.SKEW_SWEEP), "interval_ps": [float(v) for v in pulse["skew_interval_ps"]],
            "duty_pct": float(duty_pct), "rclk_delay_ps": float(pulse["rclk_after_pulse_min_ps"] + width / 2)}


def detector_section(pulse, bbpd, ratios=RATIOS):
    """Tap 2's null per trim code, in the ring's frame: the pulse centre after the rising crossing of p0 - n0
    at which p1 crosses exactly at the detector's sampling instant. p1 crosses MAIN_TAP_STAGES stage delays
    (T_out / 8 each) after p0, the detector samples `aperture` after smp's edge, and the pulse centre comes
    `centre` after smp, so null = centre - aperture + stages T_out / 8; the model adds the other taps' stages.
    The centre is measured at the trim codes of the pulse bench's sweep and interpolated between them; the
    sweep must reach both ends of the trim."""
    codes = np.asarray(pulse_timing.TRIM_SWEEP, dtype=float)
    centre = np.asarray(pulse["centre_r_ps"], dtype=float)
    if len(centre) != len(codes) or np.any(np.diff(centre) <= 0):
        raise SimulationFailed(f"pulse centre against trim is not rising: {centre.tolist()}")
    if codes[0] != TRIMS[0] or codes[-1] != TRIMS[-1]:
        raise SimulationFailed(f"the pulse bench's trim sweep covers codes {codes[0]:.0f} to {codes[-1]:.0f}, "
                               f"the trim {TRIMS[0]} to {TRIMS[-1]}")
    per_code = np.interp(np.asarray(list(TRIMS), dtype=float), codes, centre)
    null = []
    for ratio in ratios:
        stage_ps = 1e12 / (ratio * F_REF) / 8
        values = per_code - bbpd["aperture_ps"] + MAIN_TAP_STAGES * stage_ps
        null.append({"ratio": int(ratio), "null_ps": [float(v) for v in values]})
    return {"null": null, "sigma_ps": float(bbpd["offset_sigma_ps"])}


# AT MOST FIVE NGSPICE RUNS AT A TIME
SLOTS = 5
RANK_TUNING = 0            # tuning and the injection curves: the longest chains
RANK_NOISE = 1
RANK_PULSE = 1
RANK_DETECTOR = 2          # short runs that fill the gaps


class Slots:
    """At most `count` runs at a time; a free slot goes to the waiting run of the lowest rank, the earliest
    first. After stop(), every run that asks for a slot raises (the runs under way finish)."""

    def __init__(self, count=SLOTS):
        if count < 1:
            raise ValueError(f"{count} slots: at least one needed")
        self.free, self.waiting, self.reason = count, [], None
        self.order = itertools.count()
        self.cond = threading.Condition()
        self.busiest = 0
        self.count = count

    def acquire(self, rank):
        with self.cond:
            ticket = (rank, next(self.order))
            heapq.heappush(self.waiting, ticket)
            while True:
                if self.reason is not None:
                    self.waiting.remove(ticket)
                    heapq.heapify(self.waiting)
                    self.cond.notify_all()
                    raise SimulationFailed(f"not started: {self.reason}")
                if self.free > 0 and self.waiting[0] == ticket:
                    heapq.heappop(self.waiting)
                    self.free -= 1
                    self.busiest = max(self.busiest, self.count - self.free)
                    self.cond.notify_all()
                    return
                self.cond.wait()

    def release(self):
        with self.cond:
            self.free += 1
            self.cond.notify_all()

    def stop(self, reason):
        with self.cond:
            self.reason = self.reason or reason
            self.cond.notify_all()


class SlottedSession(Session):
    """A session whose runs, and its workers' runs, share one Slots; each worker keeps its own rank."""

    def __init__(self, session, slots, rank=0):
        self.__dict__.update(session.__dict__)
        self.slots, self.rank = slots, rank

    def worker(self, name, rank=None):
        other = object.__new__(type(self))
        other.__dict__.update(self.__dict__)
        other.folder = self.folder / name
        other.folder.mkdir(parents=True, exist_ok=True)
        other.runs = 0
        other.rank = self.rank if rank is None else rank
        return other

    def run(self, deck, params=None, name=None, may_fail=(), timeout_minutes=None):
        self.slots.acquire(self.rank)
        try:
            return Session.run(self, deck, params, name=name, may_fail=may_fail, timeout_minutes=timeout_minutes)
        finally:
            self.slots.release()


# DETECTOR: WHAT THE MODEL TAKES OF IT
BBPD_SEEDS = range(1, 17)    # a short fixed-seed run: sigma to about +-18 %
BBPD_PARTS = 4             # the seeds' copies in four decks side by side; each copy has its own output


def measure_detector(session, seeds=BBPD_SEEDS, parts=BBPD_PARTS):
    """The detector's aperture, polarity skew and offset over the mismatch seeds (the figures of
    detector_timing.measure_bbpd that the model and timing_error_ps use, from the same decks): the nulls
    at a rising and a falling 4 GHz crossing, then the seeds' copies around the rising null in `parts`
    decks side by side. measure_bbpd's 2 GHz aperture and steering runs are not made here: the model
    takes no figure of them."""
    seeds = list(seeds)
    if len(seeds) < 2 or parts < 1:
        raise ValueError(f"detector: {len(seeds)} seeds in {parts} decks; two seeds and one deck needed")
    scaled = lambda s: detector_timing._WireScaled(s, 1)
    rise, dly_r = detector_timing._bbpd_null(scaled(session), 0)
    groups = [seeds[k::parts] for k in range(parts) if seeds[k::parts]]
    with ThreadPoolExecutor(max_workers=len(groups) + 1) as pool:
        falling = pool.submit(detector_timing._bbpd_null, scaled(session.worker("fall")), 1)
        copies = [pool.submit(detector_timing._bbpd_mismatch, scaled(session.worker(f"seeds{k}")), group, rise)
                  for k, group in enumerate(groups)]
        fall, dly_f = falling.result()
        nulls = [v for future in copies for v in future.result()]
    return detector_figures(rise, fall, nulls, dly_r, dly_f)


def detector_figures(rise, fall, nulls, dly_rise=math.nan, dly_fall=math.nan):
    """measure_bbpd's aperture and offset figures (ps, mV) from the nulls (s): aperture, polarity skew,
    the copies' mean shift and sigma against the rising null, and their sum timing_error_ps."""
    if len(nulls) < 2 or not all(math.isfinite(v) for v in [rise, fall, *nulls]):
        raise SimulationFailed(f"detector: nulls missing or not finite (rise {rise}, fall {fall}, {len(nulls)} copies)")
    sigma = statistics.stdev(nulls)
    out = {"aperture_ps": -0.5 * (rise + fall) * 1e12,
           "polarity_skew_ps": 0.5 * (rise - fall) * 1e12,
           "offset_mean_ps": (statistics.fmean(nulls) - rise) * 1e12,
           "offset_sigma_ps": sigma * 1e12,
           "offset_sigma_mv": sigma * detector_timing.TAP_SLOPE * 1e3,
           "seeds": len(nulls),
           "dly_null_ps": max(dly_rise, dly_fall) * 1e12}
    out["timing_error_ps"] = abs(out["polarity_skew_ps"]) + abs(out["offset_mean_ps"]) + 3 * out["offset_sigma_ps"]
    return out


# EVERY BLOCK MEASUREMENT, SIDE BY SIDE
def measure_block_data(session, slots=SLOTS, log=None):
    """The ring's tuning and every block measurement the model needs at the session's corner, at most
    `slots` ngspice runs at a time, each part in a folder of its own: the tuning (in the session's folder,
    as without the model), pulse timing, ring noise and the detector side by side with it, and the
    injection curve as soon as the pulse's width is there, on codes of its own. A part that fails stops
    the others from starting runs and raises. Returns (block data, tuning table, {part: result}, curves,
    {part: minutes from the start})."""
    shared = Slots(slots)
    root = SlottedSession(session, shared, RANK_TUNING)
    started = time.time()
    minutes = {}

    def timed(name, job):
        def go():
            try:
                result = job()
            except BaseException as error:
                shared.stop(f"{name} failed: {error}")
                raise
            minutes[name] = (time.time() - started) / 60
            if log:
                log(f"{name} done after {minutes[name]:.1f} min")
            return result
        return go

    with ThreadPoolExecutor(max_workers=5) as pool:
        tuning = pool.submit(timed("tuning", lambda: ring_tuning.measure_tuning(root, workers=3)))
        pulse = pool.submit(timed("pulse", lambda: pulse_timing.measure_pulse_timing(
            root.worker("model_pulse", RANK_PULSE), seeds=(), jobs=3)))
        noise = pool.submit(timed("noise", lambda: ring_noise.measure_ring_noise(
            root.worker("model_noise", RANK_NOISE))))
        bbpd = pool.submit(timed("detector", lambda: measure_detector(root.worker("model_bbpd", RANK_DETECTOR))))

        def injection():
            # the whole deck's curve at the width code the logic chooses at this corner; codes from two short
            # ring runs a ratio, not the tuning's table: the curve is taken pulse by pulse, where the ring's
            # load matters and its exact frequency does not, and the chain does not wait for the whole tuning
            worker = root.worker("model_injection", RANK_TUNING)
            width_code, _ = loop_run.corner_width(worker)
            return injection_curve.measure(worker, RATIOS, width_code, workers=3)
        curves = pool.submit(timed("injection", injection))
        parts = {"tuning": tuning, "pulse": pulse, "noise": noise, "bbpd": bbpd, "injection": curves}
        got = {}
        for name, future in parts.items():
            got[name] = future.result()
    table, curves = got.pop("tuning"), got.pop("injection")
    width_ps = got["pulse"]["width_r_ps"][pulse_timing.DEFAULT_W]
    data = {"schema": block_data.SCHEMA, "corner": session.corner.name, "f_ref_hz": F_REF,
            "ring": block_data.ring_section(table),
            "injection": block_data.injection_section(curves, width_ps),
            "detector": detector_section(got["pulse"], got["bbpd"]),
            "pulse": pulse_section(got["pulse"]),
            "noise": ring_noise.noise_section(got["noise"])}
    minutes["busiest_slots"] = shared.busiest
    return data, table, got, curves, minutes


# THE RTL'S OWN SEARCH, IN THE MODEL
def searched_table(folder, data_path):
    """The table that the RTL's band, trim and skew searches write on the model's ring of this corner
    (cocotb case band_search_table). A simulator that stops raises; a search that fails returns None with
    the reason."""
    import logic_sim
    folder = Path(folder).resolve()
    out = folder / "table_rtl.json"
    build = folder / "logic"
    os.environ["KOKINJ_BLOCK_DATA"] = str(data_path)
    os.environ["KOKINJ_TABLE_OUT"] = str(out)
    runner = logic_sim.build(build_dir=build)
    ok, detail = logic_sim.run_case(runner, "band_search_table", build_dir=build)
    if detail == "no results file" or detail.startswith("simulator:"):
        raise SimulationFailed(f"band_search_table: {detail}")
    if not ok:
        return None, detail
    return json.loads(out.read_text()), "pass"


def model_figures(session, measured, say, note):
    """The model's block figures, the RTL's table on this corner's block data, and the model's figures.
    measured: what measure_block_data returned. A block datum that is refused or a search that fails
    raises: the model's figures are the bench's."""
    data_doc, _, got, curves, minutes = measured
    for name in ("gamma_rms", "gamma_dc", "pn_1mhz_dbc_hz"):
        say(f"ring_{name}", got["noise"][name])
    for ratio, curve in sorted(curves.items()):
        say(f"inj_slope_neutral_r{ratio}", curve["slope_at_neutral"])
        say(f"inj_slope_neutral_se_r{ratio}", curve["slope_neutral_se"])
        note(f"ratio {ratio}: neutral point {curve['neutral_theta']:.3f} rad from {curve['neutral_points']} "
             f"samples within {ring_tuning.NEUTRAL_WINDOW} rad; the five-harmonic fit over the whole curve puts "
             f"its slope at {curve['fit_slope_at_neutral']:.3f}")
    say("bbpd_timing_error_ps", got["bbpd"]["timing_error_ps"])
    say("bbpd_seeds", got["bbpd"]["seeds"])
    say("skew_below_ps", got["pulse"]["skew_below_ps"])
    say("skew_above_ps", got["pulse"]["skew_above_ps"])
    for name, value in minutes.items():
        if name != "busiest_slots":
            note(f"model input {name} done {value:.1f} min after the bench's start")
    path = session.folder / "block_data.json"
    path.write_text(json.dumps(data_doc, indent=1) + "\n")
    note(f"block data: {path}")
    try:
        data = block_data.load(path)
    except block_data.BlockDataError as error:
        raise SimulationFailed(f"the block data is refused: {error}") from None
    started = time.time()
    table, detail = searched_table(session.folder, path)
    if table is None:
        raise SimulationFailed(f"the RTL's search on this corner's ring failed: {detail}")
    note(f"the RTL's search took {(time.time() - started) / 60:.1f} min")
    say("rtl_landing_worst_pct", table["landing_worst_pct"])
    started = time.time()
    figures = run.compute(data, table, dual=True, duty_pct=REFERENCE_DUTY_PCT)
    note(f"the model took {(time.time() - started) / 60:.1f} min")
    (session.folder / "model_figures.json").write_text(json.dumps(figures, indent=1, default=float) + "\n")
    for name in ("jitter_rms_ps", "jitter_ref_rms_ps", "hop_settle_cycles", "track_bw_mhz",
                 "lock_range_predicted_pct"):
        say(name, figures[name])
    for source, value in figures["jitter_by_source_ps"].items():
        note(f"jitter by source, {source}: {value:.3f} ps rms (model estimate from simulated sensitivities)")
    note(f"model figures: {session.folder / 'model_figures.json'}")
