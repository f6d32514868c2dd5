#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import detector_sign  # noqa: E402
import loop_run  # noqa: E402
import pulse_timing  # noqa: E402
import ring_tuning  # noqa: E402
from simulate import ROOT, Corner, Session, SimulationFailed  # noqa: E402

F_REF = loop_run.F_REF
T_REF = loop_run.T_REF
TOP_DECK = ROOT / "benches" / "loop_top.sp"

RATIO = 16
HOP_RATIO = 8
RUN_CYCLES = 600          # after the EN write at ratio 16: lock at TRACK + 8 + W (about 86) at the earliest; a detector
                          # offset of 1 ps asks about 400 ppm of the fine code, about 400 cycles of tracking
HOP_CYCLES = 150          # after the hop write: 8 blanking, the pull-in window (grace), and one window judged at 8
JUDGED_CYCLES = 32        # the frequency error's window, the last reference cycles of each part
PHASE_ERROR = 1.0         # rad of the output, ahead of the neutral point at the first injection
SKEW_STEP_CODES = 32      # skew codes between the pulse fit's two settings
INJ_PHASES = 12
INJ_SPACING = 10          # output cycles between the injection fit's pulses
# The time step: corners every WINDOW_CORNERS across each pulse's windows, after each of which the step
# restarts at a tenth of the gap and doubles, so that it stays within 2.7 ps there and falls on the same
# times every cycle; between the windows the phase moves linearly and the step may grow to STEP_BETWEEN.
# A step held at 2.5 ps throughout took 3.7 times the time points for the same cycle table (ss).
WINDOW_CORNERS = 5e-12
WINDOW_MARGIN = 10e-12    # the corners this far outside the windows (the falling ones move a skew step a code)
# At ff, after the hop to 8 (fine near 1016), steps of 20 and 50 ps between the windows collapsed the
# transient past 2.8 us (no end within 30 minutes); 10 ps and 2.5 ps gave the same cycle table
# (notes: settling-run-step-collapse-ff)
STEP_BETWEEN = 10e-12
WAVE_STEP = 50e-12        # the kept waveform's grid

# BEHAVIOURAL TIMING
SAMPLE_LEAD = (30e-12, 10e-12)   # the phase is held over this window before each pulse's front
DECIDE_LEAD = (8e-12, -10e-12)   # the decision is taken over this window about the pulse's front
EDGE = 2e-12                      # tanh edge of every window
HOLD_TAU = 1e-12                  # the sample-and-hold's and the latches' time constant


# ---- FIT AT THE CORNER ---------------------------------------------------------------------------

def fit_pulse(session, width_code):
    """The pulse generator's timing at the corner from its transistor chain: the rising pulse's centre and
    rclk after the reference edge (at pulsegen's input), the pulse width, and the rising-to-falling pulse
    interval less the reference's high time at skew 128, with its step a skew code."""
    codes = [pulse_timing._codes(w=width_code, skew=128), pulse_timing._codes(w=width_code, skew=128 + SKEW_STEP_CODES)]
    rows = pulse_timing._run_chains(session, [("a", None, pulse_timing.held(codes))], 4, "settling_pulse")["a"]
    mid, stepped = pulse_timing.judged(rows)
    r = mid["rising"]
    lead_mid = pulse_timing.pulse_interval(mid)
    lead_step = pulse_timing.pulse_interval(stepped)
    found = {"width_s": 0.5 * (r["width"] + mid["falling"]["width"]),
             "centre_s": 0.5 * (r["pulse_rise"] + r["pulse_fall"]) - r["ref"],
             "rclk_s": r["rclk"] - r["ref"],
             "interval_excess_s": lead_mid["pulse"] - lead_mid["ref_high"],
             "skew_step_s": (lead_step["pulse"] - lead_mid["pulse"]) / SKEW_STEP_CODES}
    return check_pulse(found)


def check_pulse(found):
    """A pulse fit that the deck can use: a width and a step of the right sign and size."""
    if not 10e-12 < found["width_s"] < 200e-12:
        raise SimulationFailed(f"pulse width {found['width_s'] * 1e12:.3g} ps out of the pulse generator's range")
    if not 0.1e-12 < found["skew_step_s"] < 5e-12:
        raise SimulationFailed(f"skew step {found['skew_step_s'] * 1e12:.3g} ps: a larger skew must delay the "
                               f"falling pulse by about a picosecond")
    if not found["rclk_s"] > found["centre_s"] + found["width_s"] / 2:
        raise SimulationFailed("rclk comes before the rising pulse ends")
    return found


def fit_injection(session, ratio, codes, width_s):
    """beta(theta) of the transistor injector on the transistor ring at these codes (ring_tuning's injection
    curve, both crossings, every pass kept); its pi-periodic fit and neutral point."""
    worker = session.worker(f"settling_inj_r{ratio}")
    theta, beta = ring_tuning.measure_injection_curve(
        worker, ratio, width_s * 1e12, ring_tuning.dual_edge_phases(INJ_PHASES), codes=codes,
        name=f"settling_inj_r{ratio}", spacing=INJ_SPACING, passes=2, tol=0.2, every_pass=True)
    (worker.folder / "curve.json").write_text(json.dumps({"theta": list(map(float, theta)), "beta": list(map(float, beta))}))
    return injection_entry(theta, beta, ratio)


def fold_half_turn(beta):
    """beta into (-pi/2, pi/2]: a shorting injector acts alike on both crossings, so beta counts modulo
    pi; read modulo 2 pi, a wide pulse's near reset shows as a retard at every phase."""
    return np.pi / 2 - np.mod(np.pi / 2 - np.asarray(beta, dtype=float), np.pi)


def periodic_curve(theta, beta):
    """The samples folded onto one half turn, sorted by theta in [0, pi) and padded a sample either side
    across the period, so that linear interpolation holds over the whole half turn."""
    th = np.mod(np.asarray(theta, dtype=float), np.pi)
    be = fold_half_turn(beta)
    if th.shape != be.shape or len(th) < 5 or not (np.all(np.isfinite(th)) and np.all(np.isfinite(be))):
        raise SimulationFailed(f"injection curve: {len(th)} theta against {len(be)} beta, finite, at least 5 needed")
    order = np.argsort(th)
    th, be = th[order], be[order]
    return np.r_[th[-1] - np.pi, th, th[0] + np.pi], np.r_[be[-1], be, be[0]]


def injection_entry(theta, beta, ratio):
    """The deck's injection: beta folded modulo pi and interpolated linearly between the samples over the
    half turn, and its neutral point, the rising zero where the pulses pull the ring in (slope between 0
    and 2; of several, the one with the slope nearest 1)."""
    th, be = periodic_curve(theta, beta)
    zeros = []
    for i in range(len(th) - 1):
        if be[i] <= 0.0 < be[i + 1]:
            slope = (be[i + 1] - be[i]) / (th[i + 1] - th[i])
            zeros.append((float(np.mod(th[i] - be[i] / slope, np.pi)), float(slope)))
    stable = [z for z in zeros if 0 < z[1] < 2]
    if not stable:
        raise SimulationFailed(f"injection curve at N = {ratio}: no rising zero with a slope between 0 and 2 "
                               f"(rising zeros at {[(round(a, 3), round(b, 3)) for a, b in zeros]})")
    neutral, slope = min(stable, key=lambda z: abs(z[1] - 1))
    return {"neutral": neutral, "slope": slope, "beta_max": float(np.max(be)), "beta_min": float(np.min(be)),
            "theta_pwl": [float(t) for t in th], "beta_pwl": [float(b) for b in be],
            "theta": [float(t) for t in theta], "beta": [float(b) for b in beta]}


def fit_ring(session, ratio, width):
    """Codes for N f_ref in the whole deck's loading and the fine gain there (loop_run's calibration)."""
    entry, ends, _ = loop_run.find_codes(session, ratio, width=width)
    return {"bank": entry["bank"], "fine": entry["fine"], "exact": float(entry["exact"]), "gain": float(entry["gain"]),
            "fmax_hz": ends["fmax_hz"], "fmin_hz": ends["fmin_hz"]}


def fit_corner(session, ratios, say=None):
    """Every figure the behavioural deck takes, measured on transistors at the session's corner, at the width
    code that the logic gives ratio 16 there (every ratio of the run injects at it); written
    to settling_fit.json in the work folder as each part is in (a record of the run, never read back by it)."""
    width, width_figures = loop_run.corner_width(session, RATIO, name="settling_width_speed")
    fit = {"corner": session.corner.name, "width_code": width, "width": width_figures, "ring": {}, "injection": {}}
    if say:
        for name, value in width_figures.items():
            say(name, value)
    record = session.folder / "settling_fit.json"
    fit["pulse"] = fit_pulse(session.worker("settling_pulse"), width)
    record.write_text(json.dumps(fit, indent=1))
    for ratio in ratios:
        ring = fit_ring(session.worker(f"settling_ring_r{ratio}"), ratio, width)
        fit["ring"][ratio] = ring
        record.write_text(json.dumps(fit, indent=1))
        fit["injection"][ratio] = fit_injection(session, ratio, (ring["bank"], ring["fine"]), fit["pulse"]["width_s"])
        record.write_text(json.dumps(fit, indent=1))
        if say:
            say(f"fit_fine_r{ratio}", ring["exact"])
            say(f"fit_gain_r{ratio}_ppm", ring["gain"] * 1e6)
            say(f"fit_neutral_r{ratio}_rad", fit["injection"][ratio]["neutral"])
            say(f"fit_beta_max_r{ratio}_rad", fit["injection"][ratio]["beta_max"])
            say(f"fit_beta_min_r{ratio}_rad", fit["injection"][ratio]["beta_min"])
            say(f"fit_slope_r{ratio}", fit["injection"][ratio]["slope"])
    return fit


def load_fit(path):
    fit = json.loads(Path(path).read_text())
    fit["ring"] = {int(k): v for k, v in fit["ring"].items()}
    fit["injection"] = {int(k): v for k, v in fit["injection"].items()}
    return fit


# ---- THE DECK ------------------------------------------------------------------------------------

def logic_section():
    """The logic's link, word for word as the transistor loop deck has it (bridges, register port, d_cosim)."""
    text = TOP_DECK.read_text()
    found = re.search(r"(?ms)^\* LOGIC.*?^\.model bridge_out dac_bridge\([^\n]*\n", text)
    if not found:
        raise SimulationFailed(f"{TOP_DECK.name}: no LOGIC section ending in the bridge_out model")
    return found.group(0)


def bits(prefix, count):
    return " + ".join(f"{2 ** b}*v({prefix}{b})" for b in range(count - 1, -1, -1))


def beta_expression(entry, hold):
    """beta at theta = 2 pi v(hold), folded onto [0, pi): the fit's samples interpolated linearly."""
    points = ", ".join(f"{t:.6f}, {b:.6f}" for t, b in zip(entry["theta_pwl"], entry["beta_pwl"]))
    return f"pwl(pi*(2*v({hold})-floor(2*v({hold}))), {points})"


def window(x, a, b):
    """1 for a < x < b (seconds), with tanh edges."""
    return f"0.5*(tanh(({x}-({a:.4e}))/{EDGE:.1e})-tanh(({x}-({b:.4e}))/{EDGE:.1e}))"


def load_terms(fit):
    """The free-running frequency (GHz) against the load in fine LSBs, period linear in the load about each
    fitted ratio's codes; the nearer fit holds."""
    pieces = []
    for ratio, ring in sorted(fit["ring"].items()):
        load = ring["bank"] * loop_run.FINE_PER_BANK + ring["exact"]
        pieces.append((load, f"{ratio * F_REF / 1e9:.9g}/(1+({ring['gain']:.9g})*(v(load)-{load:.9g}))"))
    if len(pieces) == 1:
        return pieces[0][1]
    pieces.sort()
    expr = pieces[-1][1]
    for (l1, e1), (l2, _) in reversed(list(zip(pieces[:-1], pieces[1:]))):
        expr = f"(v(load) < {0.5 * (l1 + l2):.9g} ? {e1} : {expr})"
    return expr


def settling_deck(fit, vdd, phase0, tstop, hop=None):
    """The behavioural loop: reference, pulse timing, phase-integrating ring, injection, detector and divider
    as equations fitted at the corner; the logic through d_cosim as the transistor deck links it."""
    p = fit["pulse"]
    inj = fit["injection"]
    t_rise0 = loop_run.REF_DELAY + 25e-12               # the source's first rising 50 % crossing
    high = 1.96e-9                                      # its high time (49 %)
    centre_r = t_rise0 + p["centre_s"]
    centre_f = centre_r + high + p["interval_excess_s"]
    w = p["width_s"]
    lines = ["* kokinj settling run: behavioural ring, injection, detector and divider, fitted at the corner; "
             "the RTL through d_cosim",
             "* reference and logic timing as the transistor loop deck; phase in output cycles"]
    lines.append(f"vrefin ref_src 0 pulse(0 {{vdd}} {loop_run.REF_DELAY:.4e} 50p 50p {1.96e-9 - 50e-12:.4e} {T_REF:.4e})")
    lines.append("rrefin ref_src ref_in 50")
    lines.append(f"vrclk rclk 0 pulse(0 {{vdd}} {t_rise0 + p['rclk_s'] - 10e-12:.6e} 20p 20p 1.98n {T_REF:.4e})")
    lines.append("")
    lines.append("* CODES AS NUMBERS")
    lines.append(f"bbank bankv 0 v = ({bits('bank', 7)})/{vdd}")
    lines.append(f"bfine finev 0 v = ({bits('fine', 10)})/{vdd}")
    lines.append(f"bskew skewv 0 v = ({bits('skew', 8)})/{vdd}")
    lines.append(f"bndiv ndivv 0 v = max(({bits('ndiv', 5)})/{vdd}, 1)")
    lines.append(f"bload load 0 v = v(bankv)*{loop_run.FINE_PER_BANK} + v(finev)")
    lines.append("")
    lines.append("* FREE-RUNNING FREQUENCY (GHz): the ring's fit, running once bias_en is high")
    lines.append(f"bfree ffree 0 v = ({load_terms(fit)})*v(bias_en)/{vdd}")
    lines.append("")
    lines.append("* PULSE WINDOWS: seconds from the nearest rising and falling pulse centre (the falling one moved by skew)")
    lines.append(f"bxr xr 0 v = (time-{centre_r:.6e}) - {T_REF:.4e}*floor((time-{centre_r:.6e})/{T_REF:.4e}+0.5)")
    lines.append(f"bxf xf 0 v = (time-{centre_f:.6e}-(v(skewv)-128)*{p['skew_step_s']:.6e}) - "
                 f"{T_REF:.4e}*floor((time-{centre_f:.6e}-(v(skewv)-128)*{p['skew_step_s']:.6e})/{T_REF:.4e}+0.5)")
    front = -w / 2
    for edge, x in (("r", "v(xr)"), ("f", "v(xf)")):
        lines.append(f"bpw{edge} pw{edge} 0 v = {window(x, -w / 2, w / 2)}")
        lines.append(f"bsw{edge} sw{edge} 0 v = {window(x, front - SAMPLE_LEAD[0], front - SAMPLE_LEAD[1])}")
        lines.append(f"bdw{edge} dw{edge} 0 v = {window(x, front - DECIDE_LEAD[0], front - DECIDE_LEAD[1])}")
    lines += window_corners(centre_r, centre_f + (skew_code(p) - 128) * p["skew_step_s"], w)
    lines.append("")
    lines.append("* RING PHASE: integrates the free-running frequency and the injection's pull (phase store, no cap_scale)")
    lines.append("cph ph 0 1n")
    lines.append(".ic v(ph)={phase0}")
    lines.append("bph 0 ph i = 1e-9*(1e9*v(ffree) + v(pull))")
    lines.append("")
    lines.append("* SAMPLE AND HOLD: the phase the ring would have at each pulse's centre, held from before the pulse")
    g = 1e-9 / HOLD_TAU
    for edge in ("r", "f"):
        lines.append(f"bpc{edge} pc{edge} 0 v = v(ph) - v(ffree)*1e9*v(x{edge})")
        lines.append(f"ch{edge} hold_{edge} 0 1n")
        lines.append(f"bh{edge} 0 hold_{edge} i = {g:.4g}*v(sw{edge})*(v(pc{edge})-v(hold_{edge}))")
    lines.append(".ic v(hold_r)={phase0} v(hold_f)={phase0}")
    lines.append("")
    lines.append("* INJECTION: beta(theta) of the transistor injector, spread over each pulse (cycles per second)")
    ratio_beta = {}
    for edge in ("r", "f"):
        ratio_beta[edge] = beta_by_ratio(inj, f"hold_{edge}")
    lines.append(f"bbr betar 0 v = {ratio_beta['r']}")
    lines.append(f"bbf betaf 0 v = {ratio_beta['f']}")
    lines.append(f"bpull pull 0 v = -(v(pwr)*v(betar) + v(pwf)*v(betaf)*v(dual)/{vdd})*v(inj_en)/{vdd}"
                 f"/(2*pi*{w:.6e})")
    lines.append("")
    lines.append("* DETECTOR: the decision of the tap the logic uses at the ratio, early where the held phase lies")
    lines.append("* within a quarter cycle after its null (mod pi), taken at each edge's own decision window and held")
    lines.append("* on its own latch until the next; it reaches the logic through the detector output that tap reads,")
    lines.append("* inverted for taps 0 and 1 (the other detector's outputs carry the same level: the logic ignores them)")
    for edge in ("r", "f"):
        lines.append(f"bl{edge} lvl_{edge} 0 v = {vdd}*0.5*(1+tanh(1e4*sin(4*pi*v(hold_{edge}) - 2*v(neutral))))")
        lines.append(f"ce{edge} early_{edge} 0 1n")
        lines.append(f"be{edge} 0 early_{edge} i = {g:.4g}*v(dw{edge})*(v(lvl_{edge})-v(early_{edge}))")
        for kind in ("odd", "even"):
            lines.append(f"b{kind}{edge} early_{kind}_{edge} 0 v = {output_by_ratio(fit, kind, edge, vdd)}")
    lines.append(f"bneutral neutral 0 v = {null_by_ratio(fit)}")
    lines.append("")
    lines.append("* DIVIDER: the ring's phase over N, a rising edge at every N-th rising crossing")
    lines.append("cdiv phdiv 0 1n")
    lines.append(".ic v(phdiv)={phase0/16}")
    lines.append("bdivph 0 phdiv i = 1e-9*(1e9*v(ffree) + v(pull))/v(ndivv)")
    lines.append("* the logic's div_clk domain resets on rst_n's power-on fall (design review D10)")
    lines.append("* held low while the ring is off (bias_en low), as the divider's own output is")
    lines.append(f"bdivclk div_clk 0 v = v(bias_en)*0.5*(1+tanh(50*sin(2*pi*v(phdiv))))")
    lines.append("")
    lines.append(logic_section())
    lines.append(f".param phase0={phase0:.9g}")
    lines.append(".options method=trap reltol=1e-7 abstol=1e-15 vntol=1e-9")
    return "\n".join(lines) + "\n"


def window_corners(centre_r, centre_f, width):
    """Sources whose corners fall every WINDOW_CORNERS across each edge's windows, from the sampling window's
    opening to the pulse's end, four corners a source (a pulse source's own), one reference period apart."""
    lines = ["* TIME STEP: corners across the windows"]
    for edge, centre in (("r", centre_r), ("f", centre_f)):
        start = centre - width / 2 - SAMPLE_LEAD[0] - 3 * EDGE - WINDOW_MARGIN
        count = int(math.ceil((width + SAMPLE_LEAD[0] + 6 * EDGE + 2 * WINDOW_MARGIN) / WINDOW_CORNERS)) + 1
        for k in range(0, count, 4):
            node = f"corner{edge}{k // 4}"
            lines.append(f"v{node} {node} 0 pulse(0 1 {start + k * WINDOW_CORNERS:.6e} {WINDOW_CORNERS:.4e} "
                         f"{WINDOW_CORNERS:.4e} {WINDOW_CORNERS:.4e} {T_REF:.4e})")
            lines.append(f"r{node} {node} 0 1k")
    return lines


def beta_by_ratio(inj, hold):
    """beta at the ratio in use: each fitted ratio's curve, the nearest taken by ndiv."""
    ratios = sorted(inj)
    expr = beta_expression(inj[ratios[-1]], hold)
    for low, high in reversed(list(zip(ratios[:-1], ratios[1:]))):
        expr = f"(v(ndivv) < {0.5 * (low + high)} ? {beta_expression(inj[low], hold)} : {expr})"
    return expr


def detector_null(entry):
    """The ring phase (rad) at which the decision of the tap in use flips: the transistors' null where the
    fit gives one (detector_null), else the injection's neutral point."""
    return entry.get("detector_null", entry["neutral"])


def tap_of(fit, ratio):
    """The detector tap the logic uses at this ratio: the fit's, else the logic's reset tap."""
    return int(fit.get("detector", {}).get(ratio, {}).get("tap", detector_sign.reset_tap(ratio)))


def by_ratio(fit, value):
    """A deck expression that takes value(ratio) at the fitted ratio nearest ndiv."""
    ratios = sorted(fit["injection"])
    expr = value(ratios[-1])
    for low, high in reversed(list(zip(ratios[:-1], ratios[1:]))):
        expr = f"(v(ndivv) < {0.5 * (low + high)} ? {value(low)} : {expr})"
    return expr


def null_by_ratio(fit):
    """The null (rad) of the tap in use at the ratio in use."""
    return by_ratio(fit, lambda r: f"{detector_null(fit['injection'][r]):.9g}")


def output_by_ratio(fit, kind, edge, vdd):
    """A detector output ('odd' or 'even') as the logic reads it at the ratio in use: the decision of the tap
    in use, inverted where that tap reads this detector inverted (tap 0 the odd one, tap 1 the even one)."""
    def one(ratio):
        tap = tap_of(fit, ratio)
        inverted = (tap == 0 and kind == "odd") or (tap == 1 and kind == "even")
        return f"({vdd}-v(early_{edge}))" if inverted else f"v(early_{edge})"
    return by_ratio(fit, one)


# ---- THE RUN -------------------------------------------------------------------------------------

def warm_start(fit, ratios):
    """The warm start's writes from the fit: each ratio's codes and fine gain, its tap and trim as the loop
    bench's neutral probes found them (the behavioural detector sits where the trim search puts it), and the
    skew that puts the falling pulse half a reference period after the rising one."""
    entries = {}
    for ratio in ratios:
        ring = fit["ring"][ratio]
        found = fit.get("detector", {}).get(ratio, {})
        entries[ratio] = {"bank": ring["bank"], "fine": ring["fine"], "gain": ring["gain"],
                          "trim": int(found.get("trim", loop_run.TRIM_MID)), "tap": tap_of(fit, ratio),
                          "step_up": 0, "step_dn": 0}
    skew = skew_code(fit["pulse"])
    return loop_run.warm_start_writes(entries, RATIO, fit["width_code"], loop_run.KGAIN, loop_run.WINDOW,
                                      dual=1, skew=skew), skew


def skew_code(pulse, high=1.96e-9):
    """The skew code nearest a falling pulse half a reference period after the rising one."""
    code = 128 + (T_REF / 2 - high - pulse["interval_excess_s"]) / pulse["skew_step_s"]
    if not 0 <= round(code) <= 255:
        raise SimulationFailed(f"skew code {code:.1f} for a falling pulse T_ref/2 after the rising one: out of range")
    return int(round(code))


def hop_lines(cycle, ratio):
    """Two register-port lines: the ratio write presented half a cycle before rclk edge `cycle`, and the
    idle port a cycle later, in regport_stimulus's own vectors."""
    one = loop_run.regport_stimulus([(0x01, ratio)]).strip().split("\n")
    if len(one) != 6:
        raise SimulationFailed(f"regport_stimulus gave {len(one)} lines for one write, 6 expected")
    write, idle = one[4].split(None, 1)[1], one[5].split(None, 1)[1]
    start = loop_run.REF_DELAY + (cycle - 1) * T_REF + T_REF / 2
    return f"{start:.6e} {write}\n{start + T_REF:.6e} {idle}\n"


def stimulus(writes, hop_cycle=None):
    text = loop_run.regport_stimulus(writes)
    if hop_cycle is not None:
        text += hop_lines(hop_cycle, HOP_RATIO)
    return text


def pulse_centres(fit, skew, count):
    """Rising and falling pulse centres of reference cycles 0..count-1 at a skew code."""
    p = fit["pulse"]
    t_rise0 = loop_run.REF_DELAY + 25e-12
    k = np.arange(count)
    rising = t_rise0 + p["centre_s"] + k * T_REF
    falling = rising + 1.96e-9 + p["interval_excess_s"] + (skew - 128) * p["skew_step_s"]
    return rising, falling


def wrap_half(x):
    """An angle folded onto (-pi/2, pi/2]: the injection repeats every half output cycle."""
    return x - math.pi * math.ceil(x / math.pi - 0.5)


def first_injection_error(fit, times, cols, vdd, ratio):
    """The held phase at the first injected pulse less the neutral point (rad, folded onto +-pi/2)."""
    inj_en, dual, hold_r, hold_f, skew = cols["inj_en"], cols["dual"], cols["hold_r"], cols["hold_f"], cols["skewv"]
    on = times[inj_en > vdd / 2]
    if len(on) == 0:
        raise SimulationFailed("the logic never raised inj_en")
    t_on = on[0]
    count = int(times[-1] / T_REF) + 2
    sk = float(np.interp(t_on, times, skew))
    rising, falling = pulse_centres(fit, round(sk), count)
    dual_on = float(np.interp(t_on + T_REF, times, dual)) > vdd / 2
    candidates = [(t, hold_r) for t in rising if t > t_on] + ([(t, hold_f) for t in falling if t > t_on] if dual_on else [])
    if not candidates:
        raise SimulationFailed("no pulse after inj_en rose within the run")
    t_first, hold = min(candidates, key=lambda c: c[0])
    if t_first + 0.2e-9 > times[-1]:
        raise SimulationFailed("the run ends before its first injected pulse")
    theta = 2 * math.pi * float(np.interp(t_first + 0.1e-9, times, hold))
    return wrap_half(theta - fit["injection"][ratio]["neutral"]), t_first


WAVE = ("ph", "locked", "inj_en", "dual", "hold_r", "hold_f", "skewv", "finev", "bankv", "early_r", "early_f", "ndivv")


def run_deck(session, fit, writes, phase0, tstop, hop_cycle=None, name="settling"):
    vdd = session.corner.vdd
    (session.folder / "regport.txt").write_text(stimulus(writes, hop_cycle))
    loop_run.link_logic(session.folder)
    text = settling_deck(fit, vdd, phase0, tstop)
    text += (".control\n"
             f"tran {WAVE_STEP:.1e} {tstop:.6e} 0 {STEP_BETWEEN:.1e} uic\n"
             "rusage tranpoints\n"
             "linearize " + " ".join(f"v({n})" for n in WAVE) + "\n"
             f"wrdata {name}_wave.txt " + " ".join(f"v({n})" for n in WAVE) + "\n"
             ".endc\n")
    session.run(text, name=name, timeout_minutes=30)
    times, columns = ring_tuning._read_wave(session.folder / f"{name}_wave.txt", len(WAVE))
    if times[-1] < 0.99 * tstop:
        raise SimulationFailed(f"{name}: the run stopped at {times[-1] * 1e9:.2f} ns of {tstop * 1e9:.2f}")
    return times, dict(zip(WAVE, columns))


def frequency_error_ppm(times, ph, t_end, cycles, ratio):
    """The ring's mean frequency over the `cycles` reference cycles that end at t_end, against N f_ref
    (both ends at the same point of the reference cycle)."""
    t_from = t_end - cycles * T_REF
    if t_from < times[0] or t_end > times[-1]:
        raise SimulationFailed(f"frequency window {t_from * 1e9:.1f} to {t_end * 1e9:.1f} ns outside the run")
    cycles_out = float(np.interp(t_end, times, ph) - np.interp(t_from, times, ph))
    return (cycles_out / (cycles * T_REF) / (ratio * F_REF) - 1) * 1e6


def lock_cycle(times, locked, vdd, t_start, cycles):
    """The first reference cycle from t_start (counted from 0) in which locked is high mid-cycle; -1 if none."""
    mids = t_start + (np.arange(cycles) + 0.5) * T_REF
    high = np.interp(mids, times, locked) > vdd / 2
    return int(np.argmax(high)) if np.any(high) else -1


def run_settling(session, fit, hop=False, phase_error=PHASE_ERROR, cycles=RUN_CYCLES):
    """The settling run: warm start from the fit, EN, `cycles` at ratio 16 from a preset phase error, then
    (hop) a write of ratio 8 and HOP_CYCLES more. A short run first finds the ring's starting phase that
    gives the preset error at the first injected pulse."""
    if not -math.pi / 2 < phase_error <= math.pi / 2:
        raise ValueError(f"phase error {phase_error} rad: the injection repeats every pi, give it within +-pi/2")
    vdd = session.corner.vdd
    ratios = (RATIO, HOP_RATIO) if hop else (RATIO,)
    writes, skew = warm_start(fit, ratios)
    enable = loop_run.enable_cycle(writes)
    t_enable = loop_run.REF_DELAY + enable * T_REF
    pre_stop = t_enable + (loop_run.ENABLE_TO_TRACK + 2) * T_REF
    times, cols = run_deck(session, fit, writes, 0.0, pre_stop, name="settling_pre")
    error0, _ = first_injection_error(fit, times, cols, vdd, RATIO)
    phase0 = (phase_error - error0) / (2 * math.pi)
    end16 = t_enable + cycles * T_REF
    hop_cycle = enable + cycles + 1 if hop else None
    tstop = (end16 + (HOP_CYCLES + 1) * T_REF if hop else end16) + T_REF / 2   # the last window whole
    started = time.time()
    times, cols = run_deck(session, fit, writes, phase0, tstop, hop_cycle=hop_cycle)
    wall = time.time() - started
    error, _ = first_injection_error(fit, times, cols, vdd, RATIO)
    at_end = end16 - 0.6 * T_REF
    result = {"lock_r16": int(np.interp(at_end, times, cols["locked"]) > vdd / 2),
              "freq_error_r16_ppm": abs(frequency_error_ppm(times, cols["ph"], end16, JUDGED_CYCLES, RATIO)),
              "lock_cycle_r16": lock_cycle(times, cols["locked"], vdd, t_enable, cycles),
              "initial_phase_error_rad": error,
              "warm_skew": skew,
              "skew_end_r16": float(np.interp(at_end, times, cols["skewv"])),
              "fine_end_r16": float(np.interp(at_end, times, cols["finev"])),
              "bank_end_r16": float(np.interp(at_end, times, cols["bankv"]))}
    result |= decision_shares(times, cols, vdd, end16, "r16") | fine_span(times, cols, end16, "r16")
    if hop:
        t_hop = loop_run.REF_DELAY + hop_cycle * T_REF
        end8 = t_hop + HOP_CYCLES * T_REF
        ndiv = float(np.interp(end8 - T_REF / 2, times, cols["ndivv"]))
        if abs(ndiv - HOP_RATIO) > 0.01:
            raise SimulationFailed(f"ndiv is {ndiv:.2f} at the end of the hop part, {HOP_RATIO} written")
        locked_after = np.interp(t_hop + (np.arange(HOP_CYCLES) + 0.5) * T_REF, times, cols["locked"]) > vdd / 2
        result |= {"lock_r8": int(np.interp(end8 - 0.6 * T_REF, times, cols["locked"]) > vdd / 2),
                   "freq_error_r8_ppm": abs(frequency_error_ppm(times, cols["ph"], end8, JUDGED_CYCLES, HOP_RATIO)),
                   "unlocked_cycles_after_hop": int(np.count_nonzero(~locked_after)),
                   "lock_cycle_r8": held_from(locked_after),
                   "fine_end_r8": float(np.interp(end8 - 0.6 * T_REF, times, cols["finev"]))}
        result |= decision_shares(times, cols, vdd, end8, "r8") | fine_span(times, cols, end8, "r8")
    result |= {"sim_ref_cycles": round(tstop / T_REF), "deck_seconds": wall}
    write_table(session.folder / "settling_cycles.csv", times, cols, vdd, t_enable, tstop)
    return result


def held_from(high):
    """The first cycle from which a flag stays high to the run's end; -1 if it is low at the end."""
    high = np.asarray(high, dtype=bool)
    if len(high) == 0 or not high[-1]:
        return -1
    low = np.nonzero(~high)[0]
    return int(low[-1] + 1) if len(low) else 0


SPAN_CYCLES = 96          # the last reference cycles of each part over which the fine code's span is read


def fine_span(times, cols, t_end, tag):
    """The fine code's span (largest less smallest, codes) over the last SPAN_CYCLES cycles of a part, read
    late in each cycle: a settled bang-bang tracking loop dithers over a code or two, a walking one spans more;
    the fine and skew codes' means over the same cycles (the settled operating point)."""
    reads = t_end - (np.arange(SPAN_CYCLES) + 0.1) * T_REF
    fine = np.round(np.interp(reads, times, cols["finev"]))
    skew = np.round(np.interp(reads, times, cols["skewv"]))
    return {f"fine_span_{tag}": float(np.max(fine) - np.min(fine)), f"fine_mean_{tag}": float(np.mean(fine)),
            f"skew_mean_{tag}": float(np.mean(skew))}


def decision_shares(times, cols, vdd, t_end, tag):
    """Share of early decisions on each latch over the judged cycles (read late in each cycle)."""
    reads = t_end - (np.arange(JUDGED_CYCLES) + 0.1) * T_REF
    return {f"early_r_share_{tag}": float(np.mean(np.interp(reads, times, cols["early_r"]) > vdd / 2)),
            f"early_f_share_{tag}": float(np.mean(np.interp(reads, times, cols["early_f"]) > vdd / 2))}


def write_table(path, times, cols, vdd, t_start, t_stop):
    """Per reference cycle from t_start: output cycles, the ring's phase at the cycle's start (rad of the
    output, about its value at the last edge, +-pi), the lock flag, codes and decisions."""
    edges = np.arange(t_start, t_stop - T_REF, T_REF)
    turns = np.interp(edges, times, cols["ph"])
    phase = 2 * np.pi * ((turns - turns[-1] + 0.5) % 1.0 - 0.5)
    with open(path, "w") as out:
        out.write("ref_cycle,cycles_out,phase_rad,locked,bank,fine,skew,ndiv,early_r,early_f\n")
        for k, e in enumerate(edges):
            d = float(np.interp(e + T_REF, times, cols["ph"]) - np.interp(e, times, cols["ph"]))
            row = [np.interp(e + 0.9 * T_REF, times, cols[n]) for n in ("locked", "bankv", "finev", "skewv", "ndivv",
                                                                        "early_r", "early_f")]
            out.write(f"{k},{d:.6f},{phase[k]:.5f},{int(row[0] > vdd / 2)},{row[1]:.2f},{row[2]:.2f},{row[3]:.2f},"
                      f"{row[4]:.2f},{int(row[5] > vdd / 2)},{int(row[6] > vdd / 2)}\n")


# ---- COMMAND -------------------------------------------------------------------------------------

def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="kokinj's settling run at one corner: behavioural ring, injection, "
                                                 "detector and divider fitted on transistors, the RTL through d_cosim")
    parser.add_argument("--corner", help="run from the command line at this corner (not under signoff)")
    parser.add_argument("--folder", type=Path, help="with --corner: the work folder")
    parser.add_argument("--hop", action="store_true", help="after lock at 16, hop to 8 (fits both ratios)")
    parser.add_argument("--fit", type=Path, help="while designing: the fit a previous run of this bench wrote")
    parser.add_argument("--phase-error", type=float, default=PHASE_ERROR,
                        help="rad of the output ahead of the neutral point at the first injection (negative: behind)")
    args = parser.parse_args(argv)
    if args.corner:
        corner = Corner.from_limits(args.corner)
        session = Session(args.folder or ROOT / "build" / "dev" / "settling" / f"run-{corner.name}", corner)
    elif "SIGNOFF_HEADER" in os.environ:
        session = Session()
    else:
        print("Error: no $SIGNOFF_HEADER: run under signoff, or give --corner", file=sys.stderr)
        return 2
    print(f"# settling run at corner {session.corner.name}, work folder {session.folder}", flush=True)
    started = time.time()
    try:
        if args.fit:
            fit = load_fit(args.fit)
            if fit["corner"] != session.corner.name:
                raise SimulationFailed(f"{args.fit} was fitted at {fit['corner']}, not {session.corner.name}")
            print(f"# fit read from {args.fit}", flush=True)
        else:
            fit = fit_corner(session, (RATIO, HOP_RATIO) if args.hop else (RATIO,), say)
        say("fit_minutes", (time.time() - started) / 60)
        result = run_settling(session, fit, hop=args.hop, phase_error=args.phase_error)
    except (SimulationFailed, FileNotFoundError, ValueError, KeyError) as error:
        print(f"Error: settling run stopped: {error}", file=sys.stderr)
        return 1
    for key, value in result.items():
        say(key, value)
    say("bench_minutes", (time.time() - started) / 60)
    return 0


if __name__ == "__main__":
    sys.exit(main())
