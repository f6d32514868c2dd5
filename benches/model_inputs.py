import heapq
import itertools
import json
import math
import os
import statistics
import sys
import threading
import time
from concurrent.futures import Future, ThreadPoolExecutor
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
from model.loop import RECENTRE_DRIFT_DEFAULT, Logic  # noqa: E402

F_REF = 250e6
RATIOS = (8, 12, 16)
TRIMS = range(block_data.TRIM_CODES)
MAIN_TAP_STAGES = 1       # stored null: tap 2, the odd detector's main latch on p1/n1, one stage after p0
REFERENCE_DUTY_PCT = 49.0  # the loop bench's reference duty
NOISE_F_HZ = 4.0e9         # the ring's noise is taken near 4 GHz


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


# THE DETECTOR'S NULL OVER TEMPERATURE (DESIGN REVIEW R12, R32)
NULL_RATIO = 16                 # the trim in use: ratio 16's neutral point, tap 2 (the logic's tap there)
TRIM_STEP_SPAN = 32             # half a trim step: the largest step within this many codes of a null's trim


def null_per_trim(centres_ps, aperture_ps, ratio=NULL_RATIO, codes=pulse_timing.TRIM_TEMP_SWEEP):
    """Tap 2's null at every trim code (ps), as detector_section forms it, from centres at `codes`."""
    stage_ps = 1e12 / (ratio * F_REF) / 8
    per_code = np.interp(np.asarray(list(TRIMS), dtype=float), np.asarray(codes, dtype=float),
                         np.asarray(centres_ps, dtype=float))
    return per_code - aperture_ps + MAIN_TAP_STAGES * stage_ps


def trim_for(null_ps, target_ps):
    """The trim code whose null lies nearest target_ps."""
    return int(np.argmin(np.abs(np.asarray(null_ps) - target_ps)))


def neutral_target_ps(null_ps, neutral_theta, ratio=NULL_RATIO):
    """Where the null must sit: the injection's neutral point at `ratio` (rad of the output after the rising
    crossing of p0 - n0), in ps, moved by whole half periods (a short cannot tell the two polarities) to the
    value the trim reaches nearest."""
    if not math.isfinite(neutral_theta):
        raise SimulationFailed(f"no neutral point at ratio {ratio}: the trim in use cannot be placed")
    half = 1e12 / (ratio * F_REF) / 2
    base = neutral_theta / (2 * math.pi * ratio * F_REF) * 1e12
    candidates = [base + k * half for k in range(-4, 8)]
    null_ps = np.asarray(null_ps)
    return min(candidates, key=lambda c: float(np.min(np.abs(null_ps - c))))


def largest_step_near(codes, centres_ps, trims, span=TRIM_STEP_SPAN):
    """The largest step between neighbouring measured codes within `span` codes of any of `trims` (ps)."""
    steps = [centres_ps[i + 1] - centres_ps[i] for i in range(len(codes) - 1)
             if codes[i + 1] - codes[i] == 1 and any(abs(codes[i] - t) <= span for t in trims)]
    if not steps:
        raise SimulationFailed(f"no neighbouring trim codes measured within {span} codes of {sorted(set(trims))}")
    return max(steps)


def null_over_temperature(centres, apertures, ring, neutral_theta, own_temp):
    """The null at the trim in use over temperature. centres: {temp: rising centres at TRIM_TEMP_SWEEP},
    apertures: {temp: ps}, ring: measure_temperature_drift's result (taken at the same temperatures),
    neutral_theta: ratio 16's neutral point at the corner's own temperature. The trim in use puts the null on
    the neutral point at the corner's own temperature. Returns, per temperature, the null at that trim, its
    drift from the corner's own, the trim that nulls it there and the ring's drift there (the smallest
    magnitude over its codes: the drift word moves least there, so the null moves most per unit of it), and
    the largest null drift per unit of ring drift (ps per unit fraction)."""
    temps = sorted(centres)
    if own_temp not in centres or set(temps) - set(ring["frac"]):
        raise SimulationFailed(f"null over temperature: centres at {temps}, ring at {sorted(ring['frac'])}, "
                               f"corner at {own_temp}")
    nulls = {t: null_per_trim(centres[t], apertures[t]) for t in temps}
    target = neutral_target_ps(nulls[own_temp], neutral_theta)
    trim_use = trim_for(nulls[own_temp], target)
    at_use = {t: float(nulls[t][trim_use]) for t in temps}
    out = {"trim_use": trim_use, "target_ps": target, "temps": temps, "null_at_use_ps": at_use,
           "drift_ps": {t: at_use[t] - at_use[own_temp] for t in temps},
           "trim_null": {t: trim_for(nulls[t], at_use[own_temp]) for t in temps},
           "ring_frac": {t: float(min(ring["frac"][t], key=abs)) for t in temps}}
    per_unit = [abs(out["drift_ps"][t] / out["ring_frac"][t]) for t in temps
                if t != own_temp and out["ring_frac"][t] != 0]
    if not per_unit:
        raise SimulationFailed("null over temperature: no temperature where the ring moved")
    out["span_ps"] = max(at_use.values()) - min(at_use.values())
    out["ps_per_unit_drift"] = max(per_unit)
    return out


def count_centring_residue_ps(slope, window=Logic.BAND_WINDOW, f_ref=F_REF):
    """The trim search's error after a count: one count in the band window leaves the free-running ring
    1 / window off N f_ref; over half a reference period (a pulse at each edge) that is T_ref / (2 window) of
    timing, which the injection takes back at the slope beta' of its curve, so the ring sits that much over
    beta' from the neutral point while the trim is searched."""
    return 1e12 / (2 * f_ref * window) / slope


def timing_error_budget(bbpd, pulse, null_temp, slope, recentre=RECENTRE_DRIFT_DEFAULT):
    """blocks.detector_timing_error_ps and its parts (ps): the detector's systematic error (polarity skew and
    the seeds' mean offset), three sigma of its offset over the seeds, half the largest trim step near the
    nulls' trims, the count-centring residue (one count in the band window, at the injection curve's slope
    at ratio 16) and the null's drift allowed between re-centrings (its measured drift per unit of ring
    drift times the re-centring trigger)."""
    codes = list(pulse_timing.TRIM_SWEEP)
    trims = [null_temp["trim_use"], *null_temp["trim_null"].values()]
    parts = {"systematic_ps": abs(bbpd["polarity_skew_ps"]) + abs(bbpd["offset_mean_ps"]),
             "offset_3sigma_ps": 3 * bbpd["offset_sigma_ps"],
             "half_trim_step_ps": 0.5 * largest_step_near(codes, pulse["centre_r_ps"], trims),
             "count_centring_ps": count_centring_residue_ps(slope),
             "recentre_drift_ps": null_temp["ps_per_unit_drift"] * recentre}
    return sum(parts.values()), parts


def decision_noise_section(bbpd_noise, ring_noise_result, full_isf, tau_s=0.5 / F_REF):
    """The per-decision timing noise at smp: the detector's from its .noise at the tap's slope, the ring's
    accumulated over half a reference period since the last injection."""
    ring_s = ring_noise.accumulated_rms_s(ring_noise_result["phase_psd"], ring_noise_result["f_hz"], tau_s)
    isf = ("the full ISF run (kicks at two sizes)" if full_isf else
           f"a short ISF run ({ring_noise_result['kicks']} kicks at one size, {ring_noise_result['harmonics']} "
           "harmonics)")
    return {"detector_rms_ps": float(bbpd_noise["rms_ps"]), "ring_rms_ps": ring_s * 1e12,
            "source": (f"detector: .noise of its main latch frozen at the start of integration, "
                       f"{bbpd_noise['sigma_mv']:.3f} mV differential over {bbpd_noise['enbw_hz'] / 1e9:.1f} GHz "
                       f"(a window twice the {bbpd_noise['aperture_ps']:.1f} ps aperture), at the ideal tap's "
                       f"slope {detector_timing.TAP_SLOPE * 1e-9:.1f} mV/ps; ring: .noise at 16 frozen points of "
                       f"its cycle on {isf}, at {ring_noise_result['f_hz'] / 1e9:.2f} GHz, accumulated over "
                       f"{tau_s * 1e9:.1f} ns, flicker from {ring_noise.DECISION_LOW_HZ / 1e3:.0f} kHz")}


def check_new_sections(doc, with_noise):
    """The schema-2 sections this bench adds (the design's interfaces, item 1), checked before the model
    reads them."""
    problems = []
    dn = doc.get("decision_noise", {})
    for key in ("detector_rms_ps", "ring_rms_ps"):
        if not (isinstance(dn.get(key), float) and math.isfinite(dn[key]) and dn[key] > 0):
            problems.append(f"decision_noise.{key}: {dn.get(key)!r}, a positive number expected")
    if not (isinstance(dn.get("source"), str) and dn["source"]):
        problems.append("decision_noise.source: missing")
    td = doc.get("ring", {}).get("temperature_drift", {})
    for key in ("cold_frac", "hot_frac"):
        if not (isinstance(td.get(key), float) and math.isfinite(td[key])):
            problems.append(f"ring.temperature_drift.{key}: {td.get(key)!r}")
    if not td.get("codes") or any(len(c) != 2 for c in td["codes"]):
        problems.append("ring.temperature_drift.codes: not a list of [bank, fine]")
    if with_noise:
        path = doc.get("noise", {}).get("reference_path", [])
        names = {e.get("name") for e in path}
        if not {"refbuf", "pulse_ramp_rise", "pulse_ramp_fall"} <= names:
            problems.append(f"noise.reference_path: sources {sorted(n for n in names if n)}")
        for e in path:
            if not all(isinstance(e.get(k), float) and e[k] >= 0 for k in ("white_s2_per_hz", "flicker_s2")):
                problems.append(f"noise.reference_path {e.get('name')}: PSD missing")
    elif "noise" in doc:
        problems.append("noise: written without the full ISF run")
    if problems:
        raise SimulationFailed("block data: " + "; ".join(problems))


# AT MOST FIVE NGSPICE RUNS AT A TIME
SLOTS = 5
RANK_TUNING = 0            # tuning, the injection curves, the reference path's kick run: the longest chains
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
# the copies' vernier: +-3 ps about the nominal null in 0.1 ps steps (at ss five of 16 seeds lay beyond
# +-0.8 ps: notes/failures/bbpd-mismatch-span-ss.md); the step adds 0.03 ps rms of rounding to each null
BBPD_SPAN = 3e-12
BBPD_EPS = 0.1e-12
# the vernier decks' largest step: at 2 ps every null of the 0.5 ps step holds but the rising one, a step of the
# fine sweep (0.04 ps) off; at 4 ps the seeds' nulls move (notes/failures/bbpd-vernier-step.md)
BBPD_TMAX = "2p"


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
    rise, dly_r = detector_timing._bbpd_null(scaled(session), 0, tmax=BBPD_TMAX)
    groups = [seeds[k::parts] for k in range(parts) if seeds[k::parts]]
    with ThreadPoolExecutor(max_workers=len(groups) + 1) as pool:
        falling = pool.submit(detector_timing._bbpd_null, scaled(session.worker("fall")), 1, tmax=BBPD_TMAX)
        copies = [pool.submit(detector_timing._bbpd_mismatch, scaled(session.worker(f"seeds{k}")), group, rise,
                              BBPD_SPAN, BBPD_EPS, BBPD_TMAX)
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
def measure_null_temperature(session, temp):
    """The rising pulse's centres over the trim (TRIM_TEMP_SWEEP) and the detector's aperture at another
    temperature, the corner's devices, supply and capacitors, the two side by side."""
    there = ring_tuning.at_temperature(session, temp, f"null_{temp:g}C")
    with ThreadPoolExecutor(max_workers=2) as pool:
        centres = pool.submit(pulse_timing.trim_centres, there.worker("pulse"))
        aperture = pool.submit(detector_timing.bbpd_aperture, detector_timing._WireScaled(there.worker("bbpd"), 1),
                               tmax=BBPD_TMAX)
        return {"centres": centres.result(), **aperture.result()}


def measure_block_data(session, slots=SLOTS, log=None, full_isf=True, pulse_seeds=pulse_timing.MISMATCH_SEEDS):
    """The ring's tuning and every block measurement the model needs at the session's corner, at most
    `slots` ngspice runs at a time, each part in a folder of its own: the tuning (in the session's folder,
    as without the model), pulse timing (the pulse bench's, with pulse_seeds mismatch seeds and the skew dither
    pairs) and the detector side by side with it, ring noise and the injection
    curve (once the pulse's width is there) on codes from the tuning's coarse sweep, the ring at its codes at the other
    temperatures once the tuning is there, the null's parts at the other temperatures, the detector's
    .noise once its aperture is there, and with full_isf (tt) the full ISF run and the reference path's
    noise; without it a short ISF run serves the per-decision noise and the block data carry no noise
    section. A part that fails stops the others from starting runs and raises. Returns (block data, tuning
    table, {part: result}, curves, {part: minutes from the start})."""
    shared = Slots(slots)
    root = SlottedSession(session, shared, RANK_TUNING)
    started = time.time()
    minutes = {}
    own = float(session.corner.temp)
    others = [t for t in ring_tuning.TEMP_POINTS if abs(t - own) > 0.5]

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

    coarse = Future()

    def tune():
        try:
            return ring_tuning.measure_tuning(root, workers=3, coarse_done=coarse.set_result)
        except BaseException as error:
            if not coarse.done():
                coarse.set_exception(error)
            raise

    def noise_codes():
        # the ISF's code near 4 GHz from the tuning's coarse sweep, in place of a scan of its own
        return ring_tuning.coarse_code(coarse.result(), NOISE_F_HZ)

    with ThreadPoolExecutor(max_workers=12) as pool:
        tuning = pool.submit(timed("tuning", tune))
        # the pulse bench's whole measurement (mismatch seeds, skew dither pairs): the model takes the sweeps,
        # the bench prints the rest
        pulse = pool.submit(timed("pulse", lambda: pulse_timing.measure_pulse_timing(
            root.worker("model_pulse", RANK_PULSE), seeds=pulse_seeds, jobs=4, dither=True)))
        if full_isf:
            noise = pool.submit(timed("noise", lambda: ring_noise.measure_ring_noise(
                root.worker("model_noise", RANK_NOISE), NOISE_F_HZ, codes=noise_codes())))
            refpath = pool.submit(timed("reference path", lambda: pulse_timing.measure_reference_path(
                root.worker("model_refpath", RANK_TUNING))))
        else:
            noise = pool.submit(timed("noise", lambda: ring_noise.measure_ring_noise_short(
                root.worker("model_noise", RANK_NOISE), NOISE_F_HZ, codes=noise_codes())))
        bbpd = pool.submit(timed("detector", lambda: measure_detector(root.worker("model_bbpd", RANK_DETECTOR))))
        bbpd_noise = pool.submit(timed("detector noise", lambda: detector_timing.measure_bbpd_noise(
            root.worker("model_bbpd_noise", RANK_DETECTOR), bbpd.result()["aperture_ps"])))
        away = {t: pool.submit(timed(f"null at {t:g} C", lambda t=t: measure_null_temperature(
            root.worker("model_null_temp", RANK_DETECTOR), t))) for t in others}
        drift = pool.submit(timed("ring over temperature", lambda: ring_tuning.measure_temperature_drift(
            root.worker("model_ring_temp", RANK_TUNING), tuning.result())))

        def injection():
            # the whole deck's curve at the width code the logic chooses at this corner, the divider as its
            # clock input stage (its load on p2, not its count), on codes from the tuning's coarse sweep: the
            # curve is taken pulse by pulse, where the ring's load matters and its exact frequency does not,
            # and the chain does not wait for the whole tuning
            worker = root.worker("model_injection", RANK_TUNING)
            width_code, _ = loop_run.corner_width(worker)
            codes = {r: ring_tuning.coarse_code(coarse.result(), r * F_REF) for r in RATIOS}
            return injection_curve.measure(worker, RATIOS, width_code, codes=codes, workers=3, divider_input=True,
                                           gap=injection_curve.BLOCKS_GAP, lead=injection_curve.BLOCKS_LEAD,
                                           chgtol=injection_curve.BLOCKS_CHGTOL)
        curves = pool.submit(timed("injection", injection))
        parts = {"tuning": tuning, "pulse": pulse, "noise": noise, "bbpd": bbpd, "bbpd_noise": bbpd_noise,
                 "drift": drift, "injection": curves}
        if full_isf:
            parts["refpath"] = refpath
        got = {}
        for name, future in parts.items():
            got[name] = future.result()
        got["null_away"] = {t: future.result() for t, future in away.items()}
    table, curves = got.pop("tuning"), got.pop("injection")
    width_ps = curves[NULL_RATIO]["width_ps"]

    # the null over temperature, the trim in use placed on ratio 16's neutral point
    sweep = list(pulse_timing.TRIM_SWEEP)
    centres = {own: [got["pulse"]["centre_r_ps"][sweep.index(c)] for c in pulse_timing.TRIM_TEMP_SWEEP]}
    apertures = {own: got["bbpd"]["aperture_ps"]}
    for t, away_t in got["null_away"].items():
        centres[t], apertures[t] = away_t["centres"], away_t["aperture_ps"]
    got["null_temp"] = null_over_temperature(centres, apertures, got["drift"],
                                             curves[NULL_RATIO]["neutral_theta"], own)
    got["null_temp"]["aperture_ps"] = apertures
    got["timing_error"] = timing_error_budget(got["bbpd"], got["pulse"], got["null_temp"],
                                              curves[NULL_RATIO]["slope_at_neutral"])

    drift = got["drift"]
    ring = block_data.ring_section(table)
    ring["temperature_drift"] = {"cold_frac": drift["cold_frac"], "hot_frac": drift["hot_frac"],
                                 "codes": drift["codes"]}
    data = {"schema": block_data.SCHEMA, "corner": session.corner.name, "f_ref_hz": F_REF,
            "ring": ring,
            "injection": block_data.injection_section(curves, width_ps),
            "detector": detector_section(got["pulse"], got["bbpd"]),
            "pulse": pulse_section(got["pulse"]),
            "decision_noise": decision_noise_section(got["bbpd_noise"], got["noise"], full_isf)}
    if full_isf:
        data["noise"] = ring_noise.noise_section(got["noise"], reference_path=got["refpath"]["sources"])
    check_new_sections(data, full_isf)
    minutes["busiest_slots"] = shared.busiest
    return data, table, got, curves, minutes


def block_figures(session, measured, say, note):
    """The figures of the block data that this bench adds (the null over temperature, the detector's
    timing-error budget, the per-decision noise, the ring's drift over temperature), and the block data
    file, written before the model reads it."""
    data_doc, _, got, _, _ = measured
    nt = got["null_temp"]
    own = float(session.corner.temp)
    note(f"the null at ratio {NULL_RATIO}, tap 2: trim in use {nt['trim_use']} puts it on the neutral point "
         f"({nt['target_ps']:.2f} ps) at {own:g} C")
    for t in nt["temps"]:
        tag = f"{t:g}".replace("-", "m")
        say(f"null_at_trim_{tag}c_ps", nt["null_at_use_ps"][t])
        say(f"null_drift_{tag}c_ps", nt["drift_ps"][t])
        say(f"null_trim_{tag}c", nt["trim_null"][t])
        say(f"ring_drift_{tag}c_pct", 100 * nt["ring_frac"][t])
        note(f"{t:g} C: aperture {nt['aperture_ps'][t]:.2f} ps, null at trim {nt['trim_use']} "
             f"{nt['null_at_use_ps'][t]:.2f} ps, trim {nt['trim_null'][t]} nulls it")
    say("null_span_ps", nt["span_ps"])
    say("null_ps_per_pct_ring_drift", nt["ps_per_unit_drift"] / 100)
    total, parts = got["timing_error"]
    for name, value in parts.items():
        say(f"detector_timing_{name}", value)
    say("detector_timing_error_ps", total)
    say("recentre_trigger", RECENTRE_DRIFT_DEFAULT)
    fits = (2.6 - (total - parts["recentre_drift_ps"])) / nt["ps_per_unit_drift"]
    say("recentre_trigger_fit", fits)
    note(f"the re-centring trigger that spends the rest of 2.6 ps on the null's drift: {fits:.4f} "
         f"(fraction of frequency; {RECENTRE_DRIFT_DEFAULT} in the logic)")
    dn = data_doc["decision_noise"]
    say("decision_noise_detector_ps", dn["detector_rms_ps"])
    say("decision_noise_ring_ps", dn["ring_rms_ps"])
    td = data_doc["ring"]["temperature_drift"]
    say("ring_drift_cold_pct", 100 * td["cold_frac"])
    say("ring_drift_hot_pct", 100 * td["hot_frac"])
    for ratio, code, *_ in zip(got["drift"]["ratios"], got["drift"]["codes"]):
        note(f"ring at ratio {ratio}'s code {code}: " + ", ".join(
            f"{t:g} C {got['drift']['f_hz'][t][got['drift']['ratios'].index(ratio)] / 1e9:.4f} GHz"
            for t in got["drift"]["temps"]))
    if "refpath" in got:
        for source in got["refpath"]["sources"]:
            note(f"reference path, {source['name']}: white {source['white_s2_per_hz']:.3e} s^2/Hz, "
                 f"flicker {source['flicker_s2']:.3e} s^2")
    path = session.folder / "block_data.json"
    path.write_text(json.dumps(data_doc, indent=1) + "\n")
    note(f"block data: {path}")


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
    with_jitter = session.corner.name == "tt"
    try:
        figures = run.compute(data, table, dual=True, duty_pct=REFERENCE_DUTY_PCT, jitter=with_jitter)
    except ValueError as error:
        raise SimulationFailed(f"the model stopped: {error}") from None
    note(f"the model took {(time.time() - started) / 60:.1f} min ({figures['model_cpu_s'] / 60:.1f} CPU min: hops "
         f"{figures['hop_cpu_s'] / 60:.1f}, tracking {figures['track_cpu_s'] / 60:.1f})")
    (session.folder / "model_figures.json").write_text(json.dumps(figures, indent=1, default=float) + "\n")
    say("hop_settle_cycles", figures["hop_settle_cycles"])
    note(f"hop worst: {figures['hop_worst']}; ring drifts "
         f"{', '.join(f'{100 * d:+.2f} %' for d in figures['hop_drifts'])}, reference duty {REFERENCE_DUTY_PCT} %")
    say("track_bw_mhz", figures["track_bw_mhz"])
    say("track_bw_estimate_mhz", figures["track_bw_estimate_mhz"])
    note(f"tracking bandwidth at the logic's reset shift {figures['track_kgain']}, worst with T/2 "
         f"{figures['track_worst_position']:+.2f} of a skew code ({figures['track_skew_step_ps']:.3f} ps) from the "
         f"code, per-decision noise {figures['track_sigma_ps']:.3f} ps ({data.decision_noise.source})")
    for shift, row in sorted(figures["track_bw_by_gain"].items()):
        say(f"track_bw_k{shift}_mhz", row["fit_mhz"])
        say(f"track_bw_estimate_k{shift}_mhz", row["estimate_mhz"])
    over = figures["track_gains_over_1mhz"]
    note(f"tracking shifts whose bandwidth passes 1 MHz: {', '.join(map(str, over)) if over else 'none'}")
    say("lock_range_predicted_pct", figures["lock_range_predicted_pct"])
    if with_jitter:
        for name in ("jitter_rms_ps", "jitter_ref_rms_ps", "jitter_path_rms_ps"):
            say(name, figures[name])
        for source, value in figures["jitter_by_source_ps"].items():
            note(f"jitter by source, {source}: {value:.3f} ps rms (model estimate from simulated sensitivities)")
    else:
        note(f"no jitter at {session.corner.name}: the model's jitter is a tt figure (block data without an ISF run)")
    note(f"model figures: {session.folder / 'model_figures.json'}")
