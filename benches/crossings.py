#!/usr/bin/env python3
import argparse
import json
import math
import statistics
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import detector_timing  # noqa: E402
import pulse_timing  # noqa: E402
from simulate import Session, SimulationFailed, add_crossing_arguments, corner_from_arguments  # noqa: E402

BENCHES = Path(__file__).resolve().parent
RING_GUESS = 3e9          # Hz, first pass of the free ring: its run length is set from this
RING_TOLERANCE = 0.02     # a second pass when the first is further off than this
BLOCKS = ("ring", "refbuf", "pulse", "bbpd", "div", "outbuf")


class TapSwing:
    """The session, with the ring's own tap swing (vsw) set in every deck it runs."""

    def __init__(self, session, swing):
        self._session, self._swing = session, swing

    def __getattr__(self, name):
        return getattr(self._session, name)

    def run(self, deck, params=None, name=None, may_fail=()):
        return self._session.run(deck, dict(params or {}) | {"vsw": f"{self._swing:.4f}"}, name=name,
                                 may_fail=may_fail)


def _need(figures, names, deck):
    missing = [n for n in names if not math.isfinite(figures.get(n, math.nan))]
    if missing:
        raise SimulationFailed(f"{deck}: no value for {', '.join(missing)}")
    return [figures[n] for n in names]


# BLOCKS

def ring_fastest(session):
    """The free ring at bank 0, fine 0 (its fastest code): frequency (Hz) and vring (V). The deck's
    time step and length follow the frequency it is told to expect, so a first pass that is more than
    RING_TOLERANCE off is run again at its own result."""
    expect = RING_GUESS
    for attempt in range(3):
        figures = session.run(BENCHES / "ring_free.sp", {"bank": 0, "fine": 0, "fexp": f"{expect:.6g}"},
                              name=f"ring_free_{attempt}")
        freq, vring, power = _need(figures, ["freq_ghz", "vring_v", "power_mw"], "ring_free.sp")
        if abs(freq * 1e9 / expect - 1) <= RING_TOLERANCE:
            return {"ring_fmax_ghz": freq, "ring_vring_v": vring, "ring_power_mw": power}
        expect = freq * 1e9
    raise SimulationFailed(f"ring_free.sp: frequency did not settle near its expected value ({freq} GHz)")


def refbuf(session):
    figures = session.run(BENCHES / "refbuf_timing.sp", name="refbuf_timing")
    names = ["delay_rise", "delay_fall", "out_rise", "out_fall", "out_duty_pct", "power_uw", "in_rise"]
    return dict(zip((f"refbuf_{n}" for n in names), _need(figures, names, "refbuf_timing.sp")))


PULSE_KEEP = ("trim_step_max_r_ps", "trim_step_max_f_ps", "trim_range_r_ps", "trim_range_f_ps", "trim_monotonic_r",
              "trim_monotonic_f", "match_centre_ps", "skew_below_ps", "skew_above_ps", "skew_step_max_ps",
              "skew_step_min_ps", "skew_monotonic", "skew_dither_step_127_ps", "interval_mid_ps",
              "rise_setup_min_ps", "rise_hold_min_ps", "rclk_after_pulse_min_ps", "rclk_delay_max_ps",
              "smp_after_ref_r_ps", "pulse_peak_off_mv", "width_match_ps", "power_uw", "power_off_uw")


def pulse(session):
    figures = pulse_timing.measure_pulse_timing(session, seeds=(), jobs=1)
    out = {f"pulse_{n}": figures[n] for n in PULSE_KEEP}
    for w in pulse_timing.W_CODES:
        out[f"pulse_width_w{w}_r_ps"] = figures["width_r_ps"][w]
        out[f"pulse_width_w{w}_f_ps"] = figures["width_f_ps"][w]
        out[f"pulse_centre_w{w}_r_trim0_ps"] = figures["centre_r_trim0_ps"][w]
        out[f"pulse_centre_w{w}_r_trim255_ps"] = figures["centre_r_trim_full_ps"][w]
    return out


def steering(session, rise, fall):
    """The steering decks of measure_bbpd with sel changing 0.5 ns after each event, at both crossing
    polarities 10 ps from the null and at a rising crossing 1 ps from it (the 1.99 ns cases, sel's
    setup before the next event, are left out to keep the run short)."""
    out, judged = {}, []
    cases = (("p0_500p", rise, dict(pol=0, tsel="500p", dd="10p")), ("p1_500p", fall, dict(pol=1, tsel="500p", dd="10p")),
             ("1p", rise, dict(pol=0, dd="1p")))
    for name, null, params in cases:
        figures, judgement = detector_timing._bbpd_delay(session, null, f"bbpd_delay_{name}", **params)
        judged.append(judgement)
        delays = _need(figures, ["dly_rise_ps", "dly_fall_ps", "dlyf_rise_ps", "dlyf_fall_ps"], f"bbpd_delay_{name}")
        if name == "p0_500p":
            out["dly_rise_ps"], out["dly_fall_ps"], out["dlyf_rise_ps"], out["dlyf_fall_ps"] = delays
            out["power_uw"], out["qkick_fc"] = _need(figures, ["power_uw", "qkick_fc"], "bbpd_delay_p0_500p")
        elif name == "p1_500p":
            out["dly_p1_max_ps"] = max(delays)
        else:
            out["dly_1p_ps"] = max(delays)
    out["steer_events"] = sum(j["events"] for j in judged)
    out["steer_wrong"] = sum(j["wrong"] for j in judged)
    out["steer_glitch_mv"] = max(j["glitch_mv"] for j in judged)
    out["steer_order_ok"] = min(j["order_ok"] for j in judged)
    return out


def bbpd(session, swing, seeds, null=None):
    """The detector's nulls at a rising and a falling 4 GHz crossing, its decision delays and
    steering at both edges, and the spread of its null over mismatch seeds (measure_bbpd without
    the 2 GHz nulls). A null given in s replaces both vernier sweeps, for a point where their
    100 ps clk pulse is shorter than a decision near the null."""
    tapped = detector_timing._WireScaled(TapSwing(session, swing), 1)
    if null is None:
        rise, _ = detector_timing._bbpd_null(tapped, 0)
        fall, _ = detector_timing._bbpd_null(tapped, 1)
        out = {"null_rise_ps": rise * 1e12, "null_fall_ps": fall * 1e12,
               "aperture_ps": -0.5 * (rise + fall) * 1e12, "polarity_skew_ps": 0.5 * (rise - fall) * 1e12}
    else:
        rise = fall = null
        out = {"null_given_ps": null * 1e12}
    out |= steering(tapped, rise, fall)
    seeds = list(seeds)
    if seeds:
        nulls = detector_timing._bbpd_mismatch(tapped, seeds, rise)
        out["offset_mean_ps"] = (statistics.fmean(nulls) - rise) * 1e12
        out["offset_sigma_ps"] = statistics.stdev(nulls) * 1e12
        out["seeds"] = len(seeds)
        if "polarity_skew_ps" in out:
            out["timing_error_ps"] = (abs(out["polarity_skew_ps"]) + abs(out["offset_mean_ps"])
                                      + 3 * out["offset_sigma_ps"])
    return {f"bbpd_{n}": v for n, v in out.items()}


def div(session, swing, fclk):
    """The divider on a tap of the ring's swing at the ring's fastest frequency: 1 where four
    consecutive output periods are exactly N clk periods, at N = 8 and 16."""
    out = {"div_fclk_ghz": fclk / 1e9}
    tapped = TapSwing(session, swing)
    for n in (8, 16):
        good, figures = detector_timing._div_ok(tapped, n, fclk, f"div_ratio_{n}_fastest")
        out[f"div_ok_n{n}"] = 1.0 if good else 0.0
        if figures:
            out[f"div_periods_n{n}"] = [figures.get(f"r{k}") for k in range(1, 5)]
            if n == 16:
                out["div_power_uw"] = figures.get("power_uw", math.nan)
    return out


def outbuf(session, swing, oe=True):
    tapped = TapSwing(session, swing)
    figures = tapped.run(BENCHES / "outbuf_duty.sp", name="outbuf_duty")
    duty, period, power, vmax, vmin = _need(figures, ["duty_pct", "period_ps", "power_uw", "vmax", "vmin"],
                                            "outbuf_duty.sp")
    out = {"outbuf_duty_pct": duty, "outbuf_period_ps": period, "outbuf_power_uw": power,
           "outbuf_vmax": vmax, "outbuf_vmin": vmin}
    if oe:
        enable = detector_timing.measure_outbuf_oe(tapped)
        out |= {f"outbuf_oe_{n}": v for n, v in enable.items()}
    return out


def measure(session, blocks=BLOCKS, seeds=(), log=print, save=None, oe=True, null=None):
    """Every block's shortest bench at the session's corner. The tap-fed benches (detector, divider,
    output buffer) take the ring's own swing, vring at its fastest code, in place of the decks'
    nominal 0.62 V."""
    out = {"corner": session.corner.name, "temp": session.corner.temp, "vdd": session.corner.vdd,
           "cap_scale": session.corner.params.get("cap_scale", 1.0)}
    started = time.time()
    ring = ring_fastest(session.worker("ring"))
    out |= ring
    swing, fclk = ring["ring_vring_v"], ring["ring_fmax_ghz"] * 1e9
    runs = {"refbuf": lambda s: refbuf(s), "pulse": lambda s: pulse(s),
            "bbpd": lambda s: bbpd(s, swing, seeds, null), "div": lambda s: div(s, swing, fclk),
            "outbuf": lambda s: outbuf(s, swing, oe)}
    for block in blocks:
        if block == "ring":
            continue
        try:
            out |= runs[block](session.worker(block))
        except SimulationFailed as error:
            out[f"{block}_failed"] = str(error)
        out[f"{block}_minutes"] = (time.time() - started) / 60
        started = time.time()
        log(f"# {block} done at {session.corner.name}")
        if save:
            save(out)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="Each block's shortest bench once at one corner or crossing")
    add_crossing_arguments(parser)
    parser.add_argument("--folder", type=Path)
    parser.add_argument("--blocks", default=",".join(BLOCKS))
    parser.add_argument("--seeds", type=int, default=0, help="detector mismatch seeds")
    parser.add_argument("--null-ps", type=float, help="detector: this null (ps, clk 50 %% minus the crossing) in "
                                                      "place of the vernier sweeps")
    parser.add_argument("--no-oe", dest="oe", action="store_false", help="output buffer: duty only, no enable sweep")
    args = parser.parse_args(argv)
    session = Session(args.folder, corner_from_arguments(args))
    blocks = [b for b in args.blocks.split(",") if b]
    unknown = set(blocks) - set(BLOCKS)
    if unknown:
        parser.error(f"unknown blocks: {', '.join(sorted(unknown))}")
    def save(out):
        (session.folder / "crossing.json").write_text(json.dumps(out, indent=1))

    null = None if args.null_ps is None else args.null_ps * 1e-12
    out = measure(session, blocks, range(1, args.seeds + 1), print, save, args.oe, null)
    save(out)
    for key, value in out.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")
    return 1 if any(key.endswith("_failed") for key in out) else 0


if __name__ == "__main__":
    sys.exit(main())
