import argparse
import math
import random
import re
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from simulate import ERROR, Session, SimulationFailed, add_crossing_arguments, corner_from_arguments  # noqa: E402

BENCHES = Path(__file__).resolve().parent
SIGMA_VT_1FIN = 0.015  # V, threshold mismatch of a one-fin device (specification)
TAP_SWING = 0.62       # V, the ring's tap swing (0 to about vring)
TAP_EDGE = 25e-12      # s, 0-to-swing ramp of an ideal tap at 4 GHz
TAP_SLOPE = 2 * TAP_SWING / TAP_EDGE  # V/s, differential slope of a tap pair at its crossing


# ----------------------------------------------------------------------------------------------
# Mismatch copies of a leaf cell
# ----------------------------------------------------------------------------------------------

def _subckt(netlist, name):
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", netlist)
    if not match:
        raise SimulationFailed(f"no .subckt {name} in the netlist")
    return match.group(0)


def mismatch_copy(netlist, cell, seed, suffix):
    """The subcircuit `cell` (and every subcircuit it instantiates) renamed CELL_SUFFIX, each device
    given delvtrand = N(0, 15 mV / sqrt(nfin)) from random.Random(seed). Returns the text."""
    rng = random.Random(seed)
    done, out = set(), []

    def copy(name):
        if name in done:
            return
        done.add(name)
        lines = _subckt(netlist, name).split("\n")
        lines[0] = re.sub(rf"(?i)^(\.subckt\s+){re.escape(name)}\b", rf"\g<1>{name}_{suffix}", lines[0])
        for i, line in enumerate(lines):
            words = line.split()
            if not words or words[0].startswith(("*", ".")):
                continue
            if re.match(r"(?i)^[nm]", words[0]) and len(words) > 5 and re.match(r"(?i)^[np]mos_", words[5]):
                nfin = re.search(r"(?i)\bnfin\s*=\s*\{?\s*([0-9.]+)", line)
                if not nfin:
                    raise SimulationFailed(f"{name}: device without nfin: {line}")
                sigma = SIGMA_VT_1FIN / math.sqrt(float(nfin.group(1)))
                lines[i] = line + f" delvtrand={rng.gauss(0.0, sigma):.6f}"
            elif words[0][0] in "xX":
                child = words[-1]
                if re.search(rf"(?im)^\.subckt\s+{re.escape(child)}\s", netlist):
                    copy(child)
                    lines[i] = " ".join(words[:-1] + [f"{child}_{suffix}"])
        out.append("\n".join(lines))

    copy(cell)
    return "\n".join(out) + "\n"


class _WireScaled:
    """The session, with wire_scale set in every deck it runs (1 nominal, 2 for doubled wire loads; None: the
    run's own, simulate.RUN_PARAMS)."""

    def __init__(self, session, wire_scale):
        self._session, self._wire = session, wire_scale

    def __getattr__(self, name):
        return getattr(self._session, name)

    def run(self, deck, params=None, name=None, may_fail=()):
        wire = {} if self._wire is None else {"wire_scale": self._wire}
        return self._session.run(deck, dict(params or {}) | wire, name=name, may_fail=may_fail)


def _deck(name):
    return (BENCHES / name).read_text()


def _netlist(session):
    return Path(session.netlist).read_text()


def _need(figures, *names):
    for name in names:
        value = figures.get(name)
        if value is None or not math.isfinite(value):
            raise SimulationFailed(f"figure {name} missing or failed: {figures}")
    return [figures[name] for name in names]


# ----------------------------------------------------------------------------------------------
# bbpd
# ----------------------------------------------------------------------------------------------

def _bbpd_null(session, pol, ftap="4g", tedge="25p", tag="", tmax=None):
    """The detector's null (clk 50 % minus tap crossing, s) for one crossing polarity: a coarse
    vernier sweep, then a fine one around the coarse result. tmax: the decks' largest step (the
    deck's own 0.5 ps unless given)."""
    deck = BENCHES / "bbpd_offset.sp"
    base = {"pol": pol, "ftap": ftap, "tedge": tedge, "nper": 1} | ({"tmax": tmax} if tmax else {})
    coarse = session.run(deck, base | {"dstart": "-16p", "eps": "0.4p", "nev": 45},
                         name=f"bbpd_null{tag}_p{pol}_coarse")
    _need(coarse, "e_first", "e_last")
    if coarse["e_first"] > 0.1 or coarse["e_last"] < 0.5:
        raise SimulationFailed(f"bbpd null outside -16..+2 ps (pol {pol}): {coarse}")
    (d0,) = _need(coarse, "dnull_ps")
    # The fine sweep starts 1.2 ps before the coarse null: at ss and 125 C, from 0.6 ps before, its
    # first decision read 0.41 V, unresolved (notes/failures/bbpd-null-fine-sweep-ss.md).
    fine = session.run(deck, base | {"dstart": f"{d0 - 1.2:.4f}p", "eps": "0.04p", "nev": 60},
                       name=f"bbpd_null{tag}_p{pol}_fine")
    _need(fine, "e_first", "e_last")
    if fine["e_first"] > 0.1 or fine["e_last"] < 0.5:
        raise SimulationFailed(f"bbpd fine sweep missed the null (pol {pol}): {fine}")
    dnull, dly = _need(fine, "dnull_ps", "dly_null_ps")
    return dnull * 1e-12, dly * 1e-12


def _bbpd_mismatch(session, seeds, center, span=0.8e-12, eps=0.05e-12, tmax=None):
    """Nulls of mismatched copies (s), all in one deck on the same ideal taps (pol 0)."""
    netlist = _netlist(session)
    text = _deck("bbpd_offset.sp")
    inst = ("Xdut clk sel inp inn qp qn early early_f vdd 0 bbpd\nCearly early 0 {1f*cap_scale*wire_scale}\n"
            "Cearlyf early_f 0 {1f*cap_scale*wire_scale}")
    if inst not in text:
        raise SimulationFailed("bbpd_offset.sp: instance lines not found")
    cells, lines, meas = [], [], []
    for seed in seeds:
        cells.append(mismatch_copy(netlist, "bbpd", seed, f"s{seed}"))
        lines.append(f"Xdut{seed} clk sel inp inn qp qn early{seed} earlyf{seed} vdd 0 bbpd_s{seed}\n"
                     f"Cearly{seed} early{seed} 0 {{1f*cap_scale*wire_scale}}\n"
                     f"Cearlyf{seed} earlyf{seed} 0 {{1f*cap_scale*wire_scale}}")
        meas.append(f".meas tran ef{seed} find v(early{seed}) at={{tev0 + per/2}}\n"
                    f".meas tran el{seed} find v(early{seed}) at={{tev0 + (nev - 0.5)*per}}\n"
                    f".meas tran tf{seed} when v(early{seed})={{vdd/2}} rise=last\n"
                    f".meas tran dn{seed} param='(dstart + eps*(floor((tf{seed} - tev0)/per) - 0.5))*1e12'")
    body = text.replace(inst, "\n".join(lines))
    body = re.sub(r"(?m)^\.meas.*\n?", "", body)
    body = body.replace(".end", "\n".join(meas) + "\n.end")
    # the copies go in front of the deck's body (after its title line)
    title, rest = body.split("\n", 1)
    deck = title + "\n" + "".join(cells) + rest
    nev = int(round(2 * span / eps))
    figures = session.run(deck, {"pol": 0, "nper": 1, "dstart": f"{(center - span) * 1e12:.4f}p",
                                 "eps": f"{eps * 1e12:.4f}p", "nev": nev} | ({"tmax": tmax} if tmax else {}),
                          name="bbpd_mismatch")
    nulls = []
    for seed in seeds:
        first, last, dn = _need(figures, f"ef{seed}", f"el{seed}", f"dn{seed}")
        if first > 0.1 or last < 0.5:
            raise SimulationFailed(f"bbpd seed {seed}: null outside +-{span * 1e12:.1f} ps of nominal")
        nulls.append(dn * 1e-12)
    return nulls


def bbpd_nulls(session, wire_scale=None, tmax=None):
    """The detector's nulls (s, clk 50 % minus tap crossing) at a rising and a falling crossing of inp,
    ideal 4 GHz taps; tmax: the decks' largest step (the deck's own 0.5 ps unless given)."""
    session = _WireScaled(session, wire_scale)
    return _bbpd_null(session, 0, tmax=tmax)[0], _bbpd_null(session, 1, tmax=tmax)[0]


def bbpd_aperture(session, tag="", tmax=None):
    """The detector's aperture (ps): clk's 50 % point to its sampling instant, the mean of the nulls at a
    rising and a falling 4 GHz crossing, with the two nulls (ps)."""
    rise, _ = _bbpd_null(session, 0, tag=tag, tmax=tmax)
    fall, _ = _bbpd_null(session, 1, tag=tag, tmax=tmax)
    return {"aperture_ps": -0.5 * (rise + fall) * 1e12, "rise_ps": rise * 1e12, "fall_ps": fall * 1e12}


NOISE_FREQS = [10.0 ** k for k in range(3, 11)]
NOISE_WHITE_FREQ = 1e9
NOISE_FLICKER_FREQ = 1e3
NOISE_LOW_HZ = 10e3          # flicker counted from the jitter band's low end


def measure_bbpd_noise(session, aperture_ps, f_low=NOISE_LOW_HZ):
    """The detector's input-referred noise as timing noise at the tap's slope (benches/bbpd_noise.sp):
    the differential input noise density (white at 1 GHz, flicker from the excess at 1 kHz), integrated
    over the noise bandwidth of a window as long as twice the aperture (the main latch integrates from clk's
    edge to its sampling instant, the window's centre): ENBW = 1 / (4 aperture); flicker from f_low to it.
    Returns white_v2_per_hz and flicker_v2 (differential), enbw_hz, sigma_mv, rms_ps."""
    if not aperture_ps > 0:
        raise SimulationFailed(f"detector noise: aperture {aperture_ps} ps, no integration window")
    name = "bbpd_noise"
    deck = (BENCHES / "bbpd_noise.sp").read_text().replace(
        "\n.end", f"\n.control\nnoise v(sd) vinp dec 1 {NOISE_FREQS[0]:g} {NOISE_FREQS[-1]:g}\nsetplot noise1\n"
                  f"wrdata {name}_in.txt inoise_spectrum\n.endc\n.end")
    session.run(deck, name=name)
    rows = [[float(x) for x in line.split()] for line in
            (Path(session.folder) / f"{name}_in.txt").read_text().splitlines() if line.strip()]
    if len(rows) != len(NOISE_FREQS) or any(len(r) != 2 or not math.isfinite(r[1]) for r in rows):
        raise SimulationFailed(f"{name}: unexpected noise file")
    freqs = [r[0] for r in rows]
    psd = [4 * r[1] ** 2 for r in rows]          # inoise is v(inp)'s; the differential input is twice it
    white = psd[freqs.index(min(freqs, key=lambda f: abs(f - NOISE_WHITE_FREQ)))]
    low = psd[freqs.index(min(freqs, key=lambda f: abs(f - NOISE_FLICKER_FREQ)))]
    flicker = max(low - white, 0.0) * NOISE_FLICKER_FREQ
    enbw = 1.0 / (4 * aperture_ps * 1e-12)
    var = white * enbw + flicker * math.log(enbw / f_low)
    sigma = math.sqrt(var)
    return {"white_v2_per_hz": white, "flicker_v2": flicker, "enbw_hz": enbw, "sigma_mv": sigma * 1e3,
            "rms_ps": sigma / TAP_SLOPE * 1e12, "aperture_ps": aperture_ps}


R_SIGNS = (1, 0, 1, 0)   # rising-edge decisions of cycles 0..3 in bbpd_delay.sp (1 = early)
F_SIGNS = (1, 1, 0, 0)   # falling-edge decisions
STEER_SETTLE = 0.3e-9    # s, from a decision's clk edge to the first instant its output is judged


def _rising(t, v, level):
    """Rising crossings of v through level, linearly interpolated."""
    out = []
    for i in range(1, len(t)):
        if v[i - 1] < level <= v[i]:
            out.append(t[i - 1] + (level - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1]))
    return out


def _at(t, v, when):
    """v at time `when`, linearly interpolated (t ascending)."""
    lo, hi = 0, len(t) - 1
    if not t[lo] <= when <= t[hi]:
        raise SimulationFailed(f"no waveform at {when:.4g} s")
    while hi - lo > 1:
        mid = (lo + hi) // 2
        lo, hi = (mid, hi) if t[mid] <= when else (lo, mid)
    if t[hi] == t[lo]:
        return v[lo]
    return v[lo] + (v[hi] - v[lo]) * (when - t[lo]) / (t[hi] - t[lo])


def steering(t, clk, sel, early_r, early_f, vdd, r_signs=R_SIGNS, f_signs=F_SIGNS, settle=STEER_SETTLE):
    """Judge the two held decisions of a bbpd_delay.sp waveform.

    Each clk rising edge is one decision: taken while sel is high it belongs to early_r, while low to
    early_f; the k-th decision of an edge must read r_signs[k % len] (f_signs) from `settle` after its
    clk edge until the next decision of the same edge, while the other output keeps its own.
    Returns events (decisions judged), wrong (judged stretches whose level is wrong, on either output),
    glitch_mv (largest excursion of an output from its held level over those stretches, mV), and
    order_ok (1 when the decisions alternate r, f, r, ... as the deck makes them)."""
    if not (len(t) == len(clk) == len(sel) == len(early_r) == len(early_f)) or len(t) < 10:
        raise SimulationFailed("bbpd steering: waveform columns missing or of unequal length")
    edges = _rising(t, clk, vdd / 2)
    if len(edges) < 4:
        raise SimulationFailed(f"bbpd steering: {len(edges)} clk edges, at least 4 needed")
    kinds = ["r" if _at(t, sel, e) > vdd / 2 else "f" for e in edges]
    order_ok = all(k == ("r" if i % 2 == 0 else "f") for i, k in enumerate(kinds))
    wave = {"r": early_r, "f": early_f}
    signs = {"r": r_signs, "f": f_signs}
    count = {"r": 0, "f": 0}
    wrong, glitch, events = 0, 0.0, 0
    for i, (edge, kind) in enumerate(zip(edges, kinds)):
        expected = signs[kind][count[kind] % len(signs[kind])]
        count[kind] += 1
        following = [e for e, k in zip(edges[i + 1:], kinds[i + 1:]) if k == kind]
        stop = following[0] if following else t[-1]
        start = edge + settle
        if not following and start >= stop:
            continue  # a decision at the run's very end: nothing left to judge
        if start >= stop:
            raise SimulationFailed("bbpd steering: decisions closer than the settling time")
        level = expected * vdd
        v = wave[kind]
        stretch = [v[j] for j in range(len(t)) if start <= t[j] <= stop]
        if not stretch:
            raise SimulationFailed("bbpd steering: no samples between two decisions")
        worst = max(abs(x - level) for x in stretch)
        glitch = max(glitch, worst)
        wrong += 1 if worst > vdd / 2 else 0
        events += 1
    return {"events": events, "wrong": wrong, "glitch_mv": glitch * 1e3, "order_ok": 1.0 if order_ok else 0.0}


def read_steering(path, vdd):
    """steering() on a bbpd_delay.txt file (wrdata: time, clk, time, sel, time, early_r, time, early_f)."""
    rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if not rows or any(len(r) != 8 for r in rows):
        raise SimulationFailed(f"{path}: expected 8 columns (time and value of clk, sel, early_r, early_f)")
    cols = list(zip(*[[float(x) for x in r] for r in rows]))
    return steering(cols[0], cols[1], cols[3], cols[5], cols[7], vdd)


def _bbpd_delay(session, dnull, name, **params):
    """bbpd_delay.sp at dnull (s); returns its figures and the steering judgement of its waveform."""
    figures = session.run(BENCHES / "bbpd_delay.sp", {"dnull": f"{dnull * 1e12:.4f}p"} | params, name=name)
    wave = Path(session.folder) / f"{name}.txt"
    (Path(session.folder) / "bbpd_delay.txt").replace(wave)
    return figures, read_steering(wave, session.corner.vdd)


def measure_bbpd(session, seeds=range(1, 33), wire_scale=None):
    """Detector timing at the session's corner, taps as ideal 0..0.62 V trapezoids (25 ps ramps, 4 GHz).

    Returns (times in ps, charges in fC, power in uW):
      aperture_ps            clk's 50 % point to the instant the detector samples (mean of both
                             polarities): the smp trim absorbs it (systematic, same for every unit)
      aperture_2g_ps         the same with 2 GHz taps (50 ps ramps)
      polarity_skew_ps       half the difference of the nulls at a rising and a falling crossing:
                             systematic, opposite in the two lock polarities, no trim removes it
      offset_mean_ps         mean shift of the mismatched copies' nulls from the nominal one
      offset_sigma_ps        sigma of the nulls over the seeds (latch offset through the tap slope)
      offset_sigma_mv        the same as an input-referred differential voltage at the 4 GHz slope
      timing_error_ps        |polarity_skew| + |offset_mean| + 3 offset_sigma (against 2.6 ps)
      dly_rise_ps, dly_fall_ps   clk to early_r (50 %), 10 ps from the null (0.5 V differential)
      dlyf_rise_ps, dlyf_fall_ps the same for early_f
      dly_1p_ps              the slowest of the four, 1 ps from the null
      dly_null_ps            clk to early_r for the fine vernier event that crossed the null, within
                             0.02 ps (1 mV) of it: the metastable case, still decided while clk is high
      steer_events, steer_wrong, steer_glitch_mv, steer_order_ok
                             decisions at both reference edges with known alternating signs, both
                             crossing polarities, sel changing 0.5 ns after each event (clk still high)
                             and 10 ps before it: decisions judged, stretches where early_r or early_f
                             held a wrong level, the largest excursion of a held output, and 1 when
                             every run's decisions came in the deck's order
      power_uw, qkick_fc     supply power at both edges of 250 MHz, kickback charge into one tap
    """
    session = _WireScaled(session, wire_scale)
    seeds = list(seeds)
    rise, dly_r = _bbpd_null(session, 0)
    fall, dly_f = _bbpd_null(session, 1)
    rise2, _ = _bbpd_null(session, 0, ftap="2g", tedge="50p", tag="_2g")
    fall2, _ = _bbpd_null(session, 1, ftap="2g", tedge="50p", tag="_2g")
    center = 0.5 * (rise + fall)
    nulls = _bbpd_mismatch(session, seeds, rise)
    mean_shift = statistics.fmean(nulls) - rise
    sigma = statistics.stdev(nulls)
    out = {
        "aperture_ps": -center * 1e12,
        "aperture_2g_ps": -0.5 * (rise2 + fall2) * 1e12,
        "polarity_skew_ps": 0.5 * (rise - fall) * 1e12,
        "offset_mean_ps": mean_shift * 1e12,
        "offset_sigma_ps": sigma * 1e12,
        "offset_sigma_mv": sigma * TAP_SLOPE * 1e3,
        "seeds": len(seeds),
        "dly_null_ps": max(dly_r, dly_f) * 1e12,
    }
    out["timing_error_ps"] = abs(out["polarity_skew_ps"]) + abs(out["offset_mean_ps"]) + 3 * out["offset_sigma_ps"]
    return out | _bbpd_steering(session, rise, fall)


def measure_bbpd_steering(session, wire_scale=None):
    """The nominal detector's decision delays, power, kickback and steering (the figures of
    measure_bbpd without the mismatch seeds), with its nulls at a rising and a falling crossing."""
    session = _WireScaled(session, wire_scale)
    rise, _ = _bbpd_null(session, 0)
    fall, _ = _bbpd_null(session, 1)
    return {"null_rise_ps": rise * 1e12, "null_fall_ps": fall * 1e12} | _bbpd_steering(session, rise, fall)


def _bbpd_steering(session, rise, fall):
    out, steer = {}, []
    for pol, tsel, null in ((0, "500p", rise), (1, "500p", fall), (0, "1.99n", rise), (1, "1.99n", fall)):
        figures, judged = _bbpd_delay(session, null, f"bbpd_delay_p{pol}_{tsel.replace('.', '')}",
                                      pol=pol, tsel=tsel, dd="10p")
        steer.append(judged)
        if pol == 0 and tsel == "500p":
            out["dly_rise_ps"], out["dly_fall_ps"], out["dlyf_rise_ps"], out["dlyf_fall_ps"], out["power_uw"], \
                out["qkick_fc"] = _need(figures, "dly_rise_ps", "dly_fall_ps", "dlyf_rise_ps", "dlyf_fall_ps",
                                        "power_uw", "qkick_fc")
    near, judged = _bbpd_delay(session, rise, "bbpd_delay_1p", pol=0, dd="1p")
    steer.append(judged)
    out["dly_1p_ps"] = max(_need(near, "dly_rise_ps", "dly_fall_ps", "dlyf_rise_ps", "dlyf_fall_ps"))
    out["steer_events"] = sum(s["events"] for s in steer)
    out["steer_wrong"] = sum(s["wrong"] for s in steer)
    out["steer_glitch_mv"] = max(s["glitch_mv"] for s in steer)
    out["steer_order_ok"] = min(s["order_ok"] for s in steer)
    return out


# ----------------------------------------------------------------------------------------------
# outbuf
# ----------------------------------------------------------------------------------------------

def measure_outbuf_duty(session, seeds=range(1, 33), wire_scale=None):
    """Output duty at 4 GHz (ideal taps, 25 ps ramps; out into 20 fF plus wire), nominal and over
    mismatch seeds, all copies in one deck on the same taps. Returns (duty in %, power in uW):
      duty_nominal_pct, duty_mean_pct, duty_sigma_pct, duty_low_pct (mean - 3 sigma),
      duty_high_pct (mean + 3 sigma), duty_min_pct, duty_max_pct (over the seeds), seeds,
      power_uw (nominal, 4 GHz)."""
    session = _WireScaled(session, wire_scale)
    seeds = list(seeds)
    nominal = session.run(BENCHES / "outbuf_duty.sp", name="outbuf_duty")
    out = {"duty_nominal_pct": _need(nominal, "duty_pct")[0], "power_uw": _need(nominal, "power_uw")[0]}
    netlist = _netlist(session)
    text = _deck("outbuf_duty.sp")
    inst = "Xdut inp inn oe out vdd 0 outbuf\nCload out 0 {20f*cap_scale + 1f*cap_scale*wire_scale}"
    if inst not in text:
        raise SimulationFailed("outbuf_duty.sp: instance lines not found")
    cells, lines = [], []
    for seed in seeds:
        cells.append(mismatch_copy(netlist, "outbuf", seed, f"s{seed}"))
        lines.append(f"Xdut{seed} inp inn oe out{seed} vdd 0 outbuf_s{seed}\n"
                     f"Cload{seed} out{seed} 0 {{20f*cap_scale + 1f*cap_scale*wire_scale}}")
    body = text.replace(inst, "\n".join(lines))
    meas = [line for line in body.split("\n") if line.startswith(".meas") and "v(out)" in line]
    body = "\n".join(line for line in body.split("\n") if not line.startswith(".meas"))
    extra = []
    for seed in seeds:
        for line in meas:
            name = line.split()[2]
            extra.append(line.replace(f" {name} ", f" {name}_{seed} ", 1).replace("v(out)", f"v(out{seed})"))
        extra.append(f".meas tran duty_{seed} param='100*(hi1_{seed} + hi2_{seed} + hi3_{seed} + hi4_{seed})"
                     f"/(tr5_{seed} - tr1_{seed})'")
    body = body.replace("\n.end", "\n" + "\n".join(extra) + "\n.end")
    title, rest = body.split("\n", 1)
    figures = session.run(title + "\n" + "".join(cells) + rest, name="outbuf_duty_mismatch")
    duties = [_need(figures, f"duty_{seed}")[0] for seed in seeds]
    mean, sigma = statistics.fmean(duties), statistics.stdev(duties)
    out |= {"duty_mean_pct": mean, "duty_sigma_pct": sigma, "duty_low_pct": mean - 3 * sigma,
            "duty_high_pct": mean + 3 * sigma, "duty_min_pct": min(duties), "duty_max_pct": max(duties),
            "seeds": len(seeds)}
    return out


def _pulses(path, vdd):
    """Pulses of out in outbuf_oe.txt (time, out, time, oe): high widths, runts, out while oe low."""
    rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    t = [float(r[0]) for r in rows]
    v = [float(r[1]) for r in rows]
    oe = [float(r[3]) for r in rows]
    lo, mid, hi = 0.1 * vdd, 0.5 * vdd, 0.9 * vdd
    widths, runts, rise = [], 0, None
    state, peak_reached = "low", False
    for i in range(1, len(t)):
        if state == "low":
            if v[i] > lo >= v[i - 1]:
                state, peak_reached = "up", False
        elif state == "up":  # above 10 %: a pulse has started
            if v[i] > mid >= v[i - 1]:
                rise = t[i - 1] + (mid - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1])
            if v[i] > hi:
                peak_reached = True
            if v[i] < mid <= v[i - 1] and rise is not None:
                fall = t[i - 1] + (v[i - 1] - mid) * (t[i] - t[i - 1]) / (v[i - 1] - v[i])
                widths.append(fall - rise)
                rise = None
            if v[i] < lo <= v[i - 1]:
                if not peak_reached:
                    runts += 1
                state = "low"
    return t, v, oe, widths, runts


def measure_outbuf_oe(session, ftap="4g", dstep="6.1p", nedge=42, wire_scale=None):
    """oe toggled at nedge phases dstep apart across a tap period (benches/outbuf_oe.sp). Returns
    runts (count of runt pulses: narrower than 40 % of a period or never reaching 90 % of vdd),
    min_high_ps, max_high_ps, pulses, oe_low_vmax (highest out once oe has been low 3 periods,
    over every low phase of oe), power_uw. The enable itself passes ideal (20 ps edges)."""
    session = _WireScaled(session, wire_scale)
    figures = session.run(BENCHES / "outbuf_oe.sp", {"ftap": ftap, "dstep": dstep, "nedge": nedge},
                          name="outbuf_oe")
    _need(figures, "power_uw")
    vdd = session.corner.vdd
    t, v, oe, widths, runts = _pulses(Path(session.folder) / "outbuf_oe.txt", vdd)
    freq = float(re.sub("g$", "e9", ftap)) if isinstance(ftap, str) else float(ftap)
    period = 1.0 / freq
    narrow = sum(1 for w in widths if w < 0.4 * period)
    # out while oe has been low for at least 3 tap periods
    worst, low_since = 0.0, None
    for i in range(len(t)):
        if oe[i] < 0.5 * vdd:
            low_since = t[i] if low_since is None else low_since
            if t[i] - low_since > 3 * period:
                worst = max(worst, v[i])
        else:
            low_since = None
    if not widths:
        raise SimulationFailed("outbuf_oe: no pulse on out")
    return {"runts": runts + narrow, "min_high_ps": min(widths) * 1e12, "max_high_ps": max(widths) * 1e12,
            "pulses": len(widths), "oe_low_vmax": worst, "power_uw": figures["power_uw"]}


# ----------------------------------------------------------------------------------------------
# div
# ----------------------------------------------------------------------------------------------

def _div_ok(session, nsel, fclk, name):
    """True when four consecutive output periods all equal nsel clk periods (benches/div_ratio.sp)."""
    try:
        figures = session.run(BENCHES / "div_ratio.sp", {"nsel": nsel, "fclk": f"{fclk:.6g}"}, name=name)
    except SimulationFailed:
        # out did not toggle four times: the divider failed at this frequency. Any other error stands.
        log = (Path(session.folder) / f"{name}.log").read_text(errors="replace")
        errors = [line for line in log.splitlines() if ERROR.search(line)]
        if errors and all(line.strip().startswith("Error: measure") for line in errors):
            return False, {}
        raise
    ratios = [figures.get(f"r{k}") for k in range(1, 5)]
    return all(r is not None and math.isfinite(r) and abs(r - nsel) < 0.05 for r in ratios), figures


def measure_div(session, f_use=4e9, f_low=1.5e9, f_search=(4e9, 48e9), bisect=7, wire_scale=None):
    """Divider at the session's corner, clk an ideal tap (0..0.62 V, ramps a tenth of the period).
    Returns: ratios_ok (1 when N = 8..16 all divide exactly at f_use and at f_low), power_uw
    (N = 16 at f_use), fmax_ghz (highest clk frequency, found by bisection in f_search, at which
    N = 8, 9, 15 and 16 all divide exactly; if every step passes, it is the search's own limit and
    fmax_at_limit is 1), fmax_all_ok (1 when all N = 8..16 divide at fmax)."""
    session = _WireScaled(session, wire_scale)
    out = {}
    ok = True
    for f in (f_use, f_low):
        for nsel in range(8, 17):
            good, figures = _div_ok(session, nsel, f, f"div_ratio_{nsel}_{f / 1e9:.2f}g")
            ok &= good
            if nsel == 16 and f == f_use:
                out["power_uw"] = _need(figures, "power_uw")[0]
    out["ratios_ok"] = 1.0 if ok else 0.0
    lo, hi = f_search
    for k in range(bisect):
        mid = math.sqrt(lo * hi)
        if all(_div_ok(session, n, mid, f"div_fmax_{k}_{n}")[0] for n in (8, 9, 15, 16)):
            lo = mid
        else:
            hi = mid
    out["fmax_ghz"] = lo / 1e9
    out["fmax_at_limit"] = 1.0 if hi == f_search[1] else 0.0
    out["fmax_all_ok"] = 1.0 if all(_div_ok(session, n, lo, f"div_fmax_all_{n}")[0] for n in range(8, 17)) else 0.0
    return out


def _edges(path, vdd):
    rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    edges = []
    for (t0, v0, *_), (t1, v1, *_) in zip(rows, rows[1:]):
        t0, v0, t1, v1 = float(t0), float(v0), float(t1), float(v1)
        if v0 < vdd / 2 <= v1:
            edges.append(t0 + (vdd / 2 - v0) * (t1 - t0) / (v1 - v0))
    return edges


def measure_div_hop(session, pairs=((8, 16), (15, 16), (8, 15), (10, 13), (12, 11), (9, 14)), fclk=4e9,
                    nchange=16, nhold=3, wire_scale=None):
    """N switched between each pair nchange times per run, each change at a phase of the division
    cycle further along a golden-ratio sequence (benches/div_hop.sp). Across each change the
    periods must run old..., new...: the change takes effect at one division boundary. A change
    that arrives while the program latches close (their aperture, tens of ps before a boundary)
    may leave one period of a third value at that boundary, a mix of old and new bits; it is
    counted apart. Returns changes (tested), bad_changes (any other pattern: a short or long
    period away from the boundary, a return to the old ratio, no change), bad_cycles (periods of
    neither ratio, boundary mixes excluded), boundary_mixed (changes that left one mixed period
    at their boundary), latency_max_cycles (output periods from a change to the first period at
    the new ratio, the period holding the change counted as 1)."""
    session = _WireScaled(session, wire_scale)
    tclk = 1.0 / fclk
    tfirst = 300e-12 + 3 * 16 * tclk + 0.37 * tclk   # as in the deck (tshift 0)
    thold = nhold * 16 * tclk
    change = [tfirst + k * thold + ((0.618 * k) % 1.0) * 16 * tclk for k in range(nchange + 1)]
    bad_cycles = bad_changes = changes = latency = mixed = 0
    failures = []
    for na, nb in pairs:
        name = f"div_hop_{na}_{nb}"
        figures = session.run(BENCHES / "div_hop.sp", {"na": na, "nb": nb, "fclk": f"{fclk:.6g}",
                                                       "nchange": nchange, "nhold": nhold}, name=name)
        _need(figures, "nrise_t")
        wave = Path(session.folder) / f"{name}.txt"
        (Path(session.folder) / "div_hop.txt").replace(wave)
        edges = _edges(wave, session.corner.vdd)
        periods = [((b - a) / tclk, b) for a, b in zip(edges, edges[1:]) if a > tfirst - 2 * 16 * tclk]
        odd = sum(1 for p, _ in periods if abs(p - round(p)) > 0.05 or round(p) not in (na, nb))
        for k in range(nchange):
            old, new = (na, nb) if k % 2 == 0 else (nb, na)
            # periods ending after change k and up to change k + 1 (the one holding it included)
            seen = [round(p) for p, end in periods if change[k] < end <= change[k + 1]]
            changes += 1
            first_new = next((i for i, v in enumerate(seen) if v == new), None)
            head = seen[:first_new] if first_new is not None else seen
            clean = first_new is not None and all(v == new for v in seen[first_new:])
            if clean and all(v == old for v in head):
                latency = max(latency, first_new + 1)
            elif clean and head and all(v == old for v in head[:-1]) and head[-1] not in (old, new):
                mixed += 1
                odd -= 1
                latency = max(latency, first_new + 1)
                failures.append((na, nb, k, seen[:6], "mixed at the boundary"))
            else:
                bad_changes += 1
                failures.append((na, nb, k, seen[:6], "bad"))
        bad_cycles += odd
    for na, nb, k, seen, what in failures:
        print(f"div hop {na}<->{nb}, change {k}: periods after it {seen} ({what})", file=sys.stderr)
    return {"changes": changes, "bad_changes": bad_changes, "bad_cycles": bad_cycles,
            "boundary_mixed": mixed, "latency_max_cycles": latency}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Detector, output buffer and divider figures at one corner.")
    parser.add_argument("what", nargs="*", default=["bbpd", "outbuf", "div"],
                        help="bbpd, bbpd_steer (bbpd without the mismatch seeds), outbuf, div")
    add_crossing_arguments(parser)
    parser.add_argument("--folder", type=Path)
    parser.add_argument("--seeds", type=int, default=32)
    parser.add_argument("--wire-scale", type=float, default=1.0)
    args = parser.parse_args(argv)
    session = Session(args.folder, corner_from_arguments(args))
    seeds = range(1, args.seeds + 1)
    results = {}
    if "bbpd" in args.what:
        results.update({f"bbpd_{k}": v for k, v in measure_bbpd(session, seeds, wire_scale=args.wire_scale).items()})
    if "bbpd_steer" in args.what:
        results.update({f"bbpd_{k}": v for k, v in measure_bbpd_steering(session, wire_scale=args.wire_scale).items()})
    if "outbuf" in args.what:
        results.update({f"outbuf_{k}": v for k, v in measure_outbuf_duty(session, seeds, wire_scale=args.wire_scale).items()})
        results.update({f"outbuf_oe_{k}": v for k, v in measure_outbuf_oe(session, wire_scale=args.wire_scale).items()})
    if "div" in args.what:
        results.update({f"div_{k}": v for k, v in measure_div(session, wire_scale=args.wire_scale).items()})
        results.update({f"div_hop_{k}": v for k, v in measure_div_hop(session, wire_scale=args.wire_scale).items()})
    for key, value in results.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    main()
