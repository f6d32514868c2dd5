"""Timing, power and added jitter of kokinj's reference path (refbuf and pulsegen) at one corner.

    from simulate import Session
    from pulse_timing import measure_pulse_timing, measure_refbuf_jitter
    timing = measure_pulse_timing(Session())      # about 1 minute a corner on one core
    jitter = measure_refbuf_jitter(Session())     # about 2 minutes a corner on one core

Both run the decks beside this file at the session's corner (under signoff, the corner signoff gives)
and raise simulate.SimulationFailed when a run fails or a measurement is missing: no figure is ever
filled in. Times are in ps, power in uW, unless the key says otherwise.

Run from the command line for a table:  python3 benches/pulse_timing.py --corner tt [--jitter]
"""

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from simulate import Corner, Session, SimulationFailed  # noqa: E402

BENCHES = Path(__file__).resolve().parent
W_CODES = range(8)
TRIM_CODES = range(16)
K_BOLTZMANN = 1.380649e-23


def _need(figures, names, deck):
    """The figures a deck must have printed; a missing or failed one voids the run."""
    missing = [name for name in names if not math.isfinite(figures.get(name, math.nan))]
    if missing:
        raise SimulationFailed(f"{deck}: no value for {', '.join(missing)}")
    return [figures[name] for name in names]


def measure_pulse_timing(session, params=None):
    """Pulse width, smp and rclk timing, enable behaviour, power and refbuf timing at the session's corner.

    params: extra deck parameters for every run, e.g. {"wire_scale": 2} for the doubled wire loads.

    Returns a dict:
      width_ps[w]            pulse width at the injection gate, 50 % to 50 %, w = 0..7 (trim 0)
      lead_ps[w]             ref (pulsegen input) rising 50 % to pulse rising 50 %
      smp_delay_ps[w][trim]  smp rising 50 % after the pulse's falling 50 %, w = 0..7, trim = 0..15
      smp_step_ps            mean trim step, (trim 15 - trim 0) / 15, averaged over w
      smp_step_max_ps        largest single trim step over all w
      smp_range_ps           trim 15 - trim 0, averaged over w
      rclk_delay_ps          ref rising to rclk rising (mean over w; it does not depend on w)
      rclk_after_widest_ps   pulse's falling edge at w=7 to rclk rising (must stay positive)
      chain_delay_ps         ref_in rising to ref rising (refbuf delay in the chain)
      power_uw               pulsegen supply power, en high, w=7, trim=15 (the most switched capacitance)
      power_off_uw           the same with en low
      pulse_peak_off_mv      highest voltage of the held-low pulse with en low
      smp_shift_off_ps       smp with en low minus smp with en high (smp keeps running)
      smp_high_ns            smp's high time (evaluate phase of the detector)
      refbuf_delay_rise_ps, refbuf_delay_fall_ps, refbuf_out_rise_ps, refbuf_out_fall_ps (10-90 %),
      refbuf_out_duty_pct, refbuf_power_uw, refbuf_in_rise_ps (10-90 % of the 125 ps input ramp)
    """
    out = {"corner": session.corner.name, "width_ps": [], "lead_ps": [], "smp_delay_ps": []}
    rclk, after = [], None
    for w in W_CODES:
        deck = BENCHES / "pulse_timing.sp"
        figures = session.run(deck, {**(params or {}), "w": w}, name=f"pulse_timing_w{w}")
        width, lead, rclk_delay, rclk_after, chain = _need(
            figures, ["width", "lead", "rclk_delay", "rclk_after", "chain_delay"], deck.name)
        out["width_ps"].append(width)
        out["lead_ps"].append(lead)
        out["smp_delay_ps"].append(_need(figures, [f"smp_t{k}" for k in TRIM_CODES], deck.name))
        rclk.append(rclk_delay)
        after = rclk_after
        out["chain_delay_ps"] = chain
    rows = out["smp_delay_ps"]
    out["smp_range_ps"] = sum(row[-1] - row[0] for row in rows) / len(rows)
    out["smp_step_ps"] = out["smp_range_ps"] / (len(TRIM_CODES) - 1)
    out["smp_step_max_ps"] = max(b - a for row in rows for a, b in zip(row, row[1:]))
    out["rclk_delay_ps"] = sum(rclk) / len(rclk)
    out["rclk_after_widest_ps"] = after

    deck = BENCHES / "pulse_enable.sp"
    figures = session.run(deck, params, name="pulse_enable")
    (out["power_uw"], out["power_off_uw"], out["pulse_peak_off_mv"], out["smp_shift_off_ps"],
     out["smp_high_ns"]) = _need(figures, ["power_on_uw", "power_off_uw", "pulse_peak_off_mv", "smp_shift_off",
                                           "smp_high_ns"], deck.name)

    deck = BENCHES / "refbuf_timing.sp"
    figures = session.run(deck, params, name="refbuf_timing")
    names = ["delay_rise", "delay_fall", "out_rise", "out_fall", "out_duty_pct", "power_uw", "in_rise"]
    for name, value in zip(names, _need(figures, names, deck.name)):
        out["refbuf_" + (name if name.endswith(("pct", "uw")) else name + "_ps")] = value
    return out


def measure_trim_step(session, width, params=None):
    """The smp trim's mean step (ps) at one width code: (trim 15 - trim 0) / 15."""
    deck = BENCHES / "pulse_timing.sp"
    figures = session.run(deck, {**(params or {}), "w": width}, name=f"pulse_timing_w{width}")
    first, last = _need(figures, ["smp_t0", f"smp_t{TRIM_CODES[-1]}"], deck.name)
    return (last - first) / (len(TRIM_CODES) - 1)


def _analysis_free(deck):
    """A deck's circuit without its own analysis (everything from the '* analysis' line on)."""
    text = deck.read_text()
    head = text.split("\n* analysis", 1)[0]
    return head + "\n"


def measure_refbuf_jitter(session, tr_in=125e-12, kick_q=0.01e-15, step=1e-12, f_low=10e3, f_high=125e6,
                          params=None):
    """Jitter that refbuf adds to the reference's rising edge, from its impulse sensitivity and noise.

    refbuf_jitter's circuit is run once without a kick (the nominal crossing and the node voltages), then
    once for each kick time from the input passing 0.2 V to the crossing, every `step`, on each of the
    buffer's two nodes: the crossing's shift per charge is the impulse sensitivity G(tau). refbuf_noise gives,
    at each of those instants with the nodes frozen, the white noise current density S(tau) on each node
    and its flicker part K(tau)/f. Then, per rising edge:
        white:   sigma^2 = sum over nodes of integral G^2 S/2 dtau       (all of it lies below f_ref/2)
        flicker: sigma^2 = sum over nodes of (integral G sqrt(K) dtau)^2 * ln(f_high/f_low)
    (the flicker of a node's devices taken as fully correlated: an upper bound). Returns fs rms.
    params: extra deck parameters, e.g. {"wire_scale": 2}.
    """
    vdd = session.corner.vdd
    base = _analysis_free(BENCHES / "refbuf_jitter.sp")
    extra = dict(params or {})
    params = {**extra, "tr_in": tr_in, "kick_q": kick_q, "kick_node": 0}
    wave = session.folder / "refbuf_jitter_nominal.txt"
    nominal = base + "\n".join([
        ".control", "tran 0.05p 300p 0 0.05p", f"meas tran cross when v(ref)={vdd / 2} rise=1",
        f"wrdata {wave} v(ref_in) v(xbuf.ref_inv) v(ref)", ".endc", ".end"])
    figures = session.run(nominal, params, name="refbuf_jitter_nominal")
    (cross,) = _need(figures, ["cross"], "refbuf_jitter_nominal")
    rows = [[float(x) for x in line.split()] for line in wave.read_text().splitlines() if line.strip()]
    t = [r[0] for r in rows]
    v_in, v_inv, v_out = [r[1] for r in rows], [r[3] for r in rows], [r[5] for r in rows]
    start = next(ti for ti, vi in zip(t, v_in) if vi > 0.2)
    taus = []
    tau = start
    while tau < cross + 1e-12:
        taus.append(tau)
        tau += step

    stop = cross + 15e-12
    amp = kick_q / 0.2e-12
    lines = [".control", f"tran 0.05p {stop} 0 0.05p", f"meas tran base when v(ref)={vdd / 2} rise=1"]
    for node in (1, 2):
        for k, tau in enumerate(taus):
            lines += [f"alter @ik{node}[pulse] = [ 0 {amp} {tau} 0.05p 0.05p 0.15p 1 ]",
                      f"tran 0.05p {stop} 0 0.05p", f"meas tran c{node}_{k} when v(ref)={vdd / 2} rise=1"]
        lines.append(f"alter @ik{node}[pulse] = [ 0 0 1 0.05p 0.05p 0.15p 1 ]")
    lines += [".endc", ".end"]
    figures = session.run(base + "\n".join(lines), params, name="refbuf_jitter_isf")
    names = ["base"] + [f"c{node}_{k}" for node in (1, 2) for k in range(len(taus))]
    values = dict(zip(names, _need(figures, names, "refbuf_jitter_isf")))
    sens = {node: [(values[f"c{node}_{k}"] - values["base"]) / kick_q for k in range(len(taus))] for node in (1, 2)}

    def at(series, tau):
        i = next(j for j, tj in enumerate(t) if tj >= tau)
        if i == 0:
            return series[0]
        f = (tau - t[i - 1]) / (t[i] - t[i - 1])
        return series[i - 1] + f * (series[i] - series[i - 1])

    noise = _analysis_free(BENCHES / "refbuf_noise.sp")
    lines = [".control"]
    for k, tau in enumerate(taus):
        lines += [f"alter vin dc={at(v_in, tau)}", f"alter vf1 dc={at(v_inv, tau)}", f"alter vf2 dc={at(v_out, tau)}"]
        for node in (1, 2):
            lines += [f"noise v(s{node}) vin dec 1 {f_low} 1e10", "setplot previous",
                      f"let n{node}l_{k} = onoise_spectrum[0]", f"let n{node}w_{k} = onoise_spectrum[6]",
                      f"print n{node}l_{k} n{node}w_{k}", "setplot next"]
    lines += [".endc", ".end"]
    figures = session.run(noise + "\n".join(lines), extra, name="refbuf_noise_loop")
    names = [f"n{node}{kind}_{k}" for node in (1, 2) for kind in "lw" for k in range(len(taus))]
    dens = dict(zip(names, _need(figures, names, "refbuf_noise_loop")))

    white, flicker, per_node = 0.0, 0.0, {}
    for node in (1, 2):
        s_white = [dens[f"n{node}w_{k}"] ** 2 for k in range(len(taus))]
        k_flick = [max(dens[f"n{node}l_{k}"] ** 2 - s_white[k], 0.0) * f_low for k in range(len(taus))]
        var_w = sum(g * g * s / 2 for g, s in zip(sens[node], s_white)) * step
        amp_f = sum(g * math.sqrt(kf) for g, kf in zip(sens[node], k_flick)) * step
        var_f = amp_f ** 2 * math.log(f_high / f_low)
        per_node[node] = math.sqrt(var_w + var_f) * 1e15
        white += var_w
        flicker += var_f
    return {"corner": session.corner.name, "jitter_fs": math.sqrt(white + flicker) * 1e15,
            "white_fs": math.sqrt(white) * 1e15, "flicker_fs": math.sqrt(flicker) * 1e15,
            "ref_inv_fs": per_node[1], "ref_fs": per_node[2], "kicks": len(taus),
            "isf_peak_ps_per_fc": max(abs(g) for node in (1, 2) for g in sens[node]) * 1e12 * 1e-15}


def _table(timing):
    lines = [f"corner {timing['corner']}",
             "w  width  lead   smp after trailing edge, trim 0 .. 15 (ps)"]
    for w in W_CODES:
        row = timing["smp_delay_ps"][w]
        lines.append(f"{w}  {timing['width_ps'][w]:5.1f}  {timing['lead_ps'][w]:4.1f}   "
                     + " ".join(f"{x:5.1f}" for x in row))
    for key, value in timing.items():
        if not isinstance(value, (list, str)):
            lines.append(f"{key} = {value:.4g}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", type=Path)
    parser.add_argument("--jitter", action="store_true", help="also run measure_refbuf_jitter")
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE")
    args = parser.parse_args(argv)
    session = Session(args.folder, Corner.from_limits(args.corner))
    params = dict(item.split("=", 1) for item in args.param)
    print(_table(measure_pulse_timing(session, params)))
    if args.jitter:
        for key, value in measure_refbuf_jitter(session, params=params).items():
            print(f"{key} = {value}")


if __name__ == "__main__":
    main()
