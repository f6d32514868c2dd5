import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from simulate import Session, SimulationFailed, add_crossing_arguments, corner_from_arguments  # noqa: E402

BENCHES = Path(__file__).resolve().parent

PERIOD = 4e-9
FIRST_EDGE = 0.1e-9                # the source's first rising edge starts here
CODE_CHANGE = 1.0e-9               # codes move this long after a rising edge starts: after rclk, as the register does
CODE_EDGE = 20e-12
WINDOW = 1.5e-9                    # an edge's smp and pulse must fall inside this window after it
W_CODES = range(8)
TRIM_FULL = 255
SKEW_MID = 128
DEFAULT_W, DEFAULT_TRIM = 3, 128
# every carry into trim bit 5 or above, the first carries into bits 2 to 4, the two lowest bits in full,
# and both ends
TRIM_SWEEP = (0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 95, 96, 127, 128, 159, 160, 191, 192, 223, 224, 254, 255)
# the null over temperature: both ends, every carry into bit 5 or above (a subset of TRIM_SWEEP)
TRIM_TEMP_SWEEP = (0, 31, 32, 63, 64, 95, 96, 127, 128, 159, 160, 191, 192, 223, 224, 255)
# every carry into skew bit 4 or above, the two lowest bits in full, and both ends
SKEW_SWEEP = (0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 95, 96, 127, 128, 129, 159, 160, 191, 192,
              223, 224, 254, 255)
# k / k+1 dither at the middle and at both ends: each code held two cycles, four judged cycles a pair
SKEW_DITHER = ((0, 1), (127, 128), (254, 255))
MISMATCH_SKEWS = (0, SKEW_MID, 255)
MISMATCH_SEEDS = range(16)
SIGMA_VT_1FIN = 0.015              # V, threshold mismatch of a one-fin device
PINS = ("w2", "w1", "w0", "t7", "t6", "t5", "t4", "t3", "t2", "t1", "t0",
        "s7", "s6", "s5", "s4", "s3", "s2", "s1", "s0", "dual", "en")
NODES = ("ref", "smp", "pulse", "rclk", "rise")


def _need(figures, names, deck):
    """The figures a deck must have printed; a missing or failed one voids the run."""
    missing = [name for name in names if not math.isfinite(figures.get(name, math.nan))]
    if missing:
        raise SimulationFailed(f"{deck}: no value for {', '.join(missing)}")
    return [figures[name] for name in names]


# WAVEFORM MEASUREMENTS

def crossings(t, v, level):
    """Times where v crosses level, linearly interpolated, with +1 for a rising and -1 for a falling one."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2 or not np.all(np.isfinite(v)) or np.any(np.diff(t) < 0):
        raise SimulationFailed("waveform garbled: unequal, too short, unordered or not finite")
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    out = []
    for i in index:
        f = (level - v[i]) / (v[i + 1] - v[i])
        out.append((float(t[i] + f * (t[i + 1] - t[i])), 1 if v[i + 1] > v[i] else -1))
    return out


def _after(events, start, stop, sense):
    return [time for time, s in events if start < time <= stop and s == sense]


def edge_timing(t, waves, vdd, edge_time, sense, pulse_expected):
    """One reference edge (ref at pulsegen's input crossing vdd/2 near edge_time, rising if sense > 0):
    smp must rise exactly once in the window after it, the pulse must come once after smp (or never
    when it is gated off). Times in s; raises on anything else."""
    level = vdd / 2
    ref = crossings(t, waves["ref"], level)
    found = [time for time, s in ref if s == sense and abs(time - edge_time) < 0.6e-9]
    if len(found) != 1:
        raise SimulationFailed(f"ref edge near {edge_time * 1e9:.2f} ns: {len(found)} found")
    t_ref = found[0]
    stop = t_ref + WINDOW
    smp_rise = _after(crossings(t, waves["smp"], level), t_ref, stop, 1)
    if len(smp_rise) != 1:
        raise SimulationFailed(f"{len(smp_rise)} smp edges after the ref edge at {t_ref * 1e9:.3f} ns")
    pulse = crossings(t, waves["pulse"], level)
    rises, falls = _after(pulse, t_ref, stop, 1), _after(pulse, t_ref, stop, -1)
    out = {"ref": t_ref, "smp": smp_rise[0]}
    if not pulse_expected:
        if rises or falls:
            raise SimulationFailed(f"a pulse at the gated-off edge at {t_ref * 1e9:.3f} ns")
        inside = (np.asarray(t) > t_ref) & (np.asarray(t) <= stop)
        out["peak_off"] = float(np.max(np.asarray(waves["pulse"])[inside]))
        return out
    if len(rises) != 1 or len(falls) != 1 or falls[0] <= rises[0]:
        raise SimulationFailed(f"pulse after the ref edge at {t_ref * 1e9:.3f} ns: {len(rises)} rising, "
                               f"{len(falls)} falling edges")
    if rises[0] <= out["smp"]:
        raise SimulationFailed(f"the pulse at {rises[0] * 1e9:.4f} ns starts before its smp")
    out.update(pulse_rise=rises[0], pulse_fall=falls[0])
    out["width"] = falls[0] - rises[0]
    out["lead"] = rises[0] - out["smp"]
    out["centre"] = (rises[0] + falls[0]) / 2 - out["smp"]
    rise = crossings(t, waves["rise"], level)
    before = [time for time, s in rise if s == sense and time < out["smp"] and time > t_ref - 0.3e-9]
    later = [time for time, s in rise if time > out["smp"]]
    if len(before) != 1:
        raise SimulationFailed(f"rise has {len(before)} edges before smp at {out['smp'] * 1e9:.3f} ns")
    out["rise_setup"] = out["smp"] - before[0]
    out["rise_hold"] = (later[0] if later else t[-1]) - out["smp"]
    return out


def code_steps(codes, values):
    """Worst step between neighbouring codes, mean step, range and monotonicity of values measured
    at codes (sorted, unique). Raises if fewer than two neighbouring codes were measured."""
    codes, values = list(codes), list(values)
    if len(codes) != len(values) or len(codes) < 2 or sorted(set(codes)) != codes:
        raise SimulationFailed("code sweep garbled: codes unsorted, repeated, or not one value each")
    if not all(math.isfinite(v) for v in values):
        raise SimulationFailed("code sweep holds a value that is not finite")
    unit = [values[i + 1] - values[i] for i in range(len(codes) - 1) if codes[i + 1] - codes[i] == 1]
    if not unit:
        raise SimulationFailed("code sweep has no neighbouring codes")
    return {"step_max": max(unit), "step_min": min(unit),
            "step_mean": (values[-1] - values[0]) / (codes[-1] - codes[0]),
            "range": values[-1] - values[0],
            "monotonic": all(b > a for a, b in zip(values, values[1:]))}


# DECKS

def _circuit():
    text = (BENCHES / "pulse_timing.sp").read_text()
    if "\n* CODES" not in text:
        raise SimulationFailed("pulse_timing.sp has no '* CODES' section")
    return text.split("\n* CODES", 1)[0] + "\n"


def _bits(code, count):
    return [(code >> k) & 1 for k in reversed(range(count))]


def _pin_levels(codes):
    """Pin levels (0/1, in PINS order) for one cycle's codes {w, trim, skew, dual, en}."""
    return _bits(codes["w"], 3) + _bits(codes["trim"], 8) + _bits(codes["skew"], 8) + [codes["dual"], codes["en"]]


def _pwl(levels, vdd):
    """A code pin's source: level k from the code change in cycle k's high half (level 0 from the start)."""
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            change = FIRST_EDGE + k * PERIOD + CODE_CHANGE
            points += [(change, levels[k - 1]), (change + CODE_EDGE, levels[k])]
    return "pwl(" + " ".join(f"{time:.6e} {level * vdd:.4f}" for time, level in points) + ")"


def cycle_edges(k):
    """Cycle k's falling and rising source edges (start of each ramp): cycle k's codes hold for both."""
    falling = FIRST_EDGE + k * PERIOD + PERIOD / 2
    return falling, falling + PERIOD / 2


def _deck(session, chains, cycles, tag, netlist_extra=""):
    """chains: list of (name, subckt or None, [codes per cycle]). Returns deck text and the data file."""
    vdd = session.corner.vdd
    circuit = _circuit()
    lines = [netlist_extra, "* CODES"]
    for name, gen, seq in chains:
        if len(seq) != cycles:
            raise ValueError(f"chain {name}: {len(seq)} code sets for {cycles} cycles")
        levels = [_pin_levels(codes) for codes in seq]
        for p, pin in enumerate(PINS):
            lines.append(f"V{pin}_{name} {pin}_{name} 0 {_pwl([row[p] for row in levels], vdd)}")
        chain = "chain" if gen is None else f"chain_{gen}"
        pins = " ".join(f"{pin}_{name}" for pin in PINS)
        lines.append(f"X{name} ref_in {pins} pulse_{name} smp_{name} rise_{name} rclk_{name} ref_{name} vdd vddp "
                     f"{chain}")
    stop = cycle_edges(cycles - 1)[1] + 1.0e-9
    data = session.folder / f"{tag}.txt"
    vectors = " ".join(f"v({node}_{name})" for name, _, _ in chains for node in NODES)
    lines += ["* analysis", f".tran 1p {stop:.4e} 0 3p uic", ".control", "run", f"wrdata {data} {vectors}",
              ".endc", ".end"]
    return circuit + "\n".join(lines) + "\n", data


def _waves(data, chains):
    if not data.exists():
        raise SimulationFailed(f"{data.name}: no waveform written")
    rows = np.loadtxt(data, ndmin=2)
    expected = 2 * len(chains) * len(NODES)
    if rows.shape[1] != expected or rows.shape[0] < 100:
        raise SimulationFailed(f"{data.name}: {rows.shape} values, expected {expected} columns")
    out, col = {}, 0
    for name, _, _ in chains:
        out[name] = {}
        for node in NODES:
            out[name][node] = rows[:, col + 1]
            col += 2
    return rows[:, 0], out


def _run_chains(session, chains, cycles, tag, params=None, netlist_extra=""):
    text, data = _deck(session, chains, cycles, tag, netlist_extra)
    if data.exists():
        data.unlink()
    session.run(text, params, name=tag)
    t, waves = _waves(data, chains)
    vdd = session.corner.vdd
    result = {}
    for name, _, seq in chains:
        rows = []
        for k, codes in enumerate(seq):
            falling, rising = cycle_edges(k)
            # ref at pulsegen's input crosses about 80 ps after the source edge starts
            f = edge_timing(t, waves[name], vdd, falling + 80e-12, -1, bool(codes["en"] and codes["dual"]))
            r = edge_timing(t, waves[name], vdd, rising + 80e-12, 1, bool(codes["en"]))
            rclk = _after(crossings(t, waves[name]["rclk"], vdd / 2), r["ref"], r["ref"] + WINDOW, 1)
            if len(rclk) != 1:
                raise SimulationFailed(f"{tag}: {len(rclk)} rclk edges after the rising edge of cycle {k}")
            r["rclk"] = rclk[0]
            if k < len(seq) - 1 and rclk[0] > rising + CODE_CHANGE:
                raise SimulationFailed(f"{tag}: rclk of cycle {k} comes after the bench changes the codes")
            rows.append({"codes": codes, "falling": f, "rising": r})
        result[name] = rows
    return result


def _mismatch_netlist(session, seed):
    """pulsegen renamed pulsegen_mSEED with delvtrand = N(0, 15 mV/sqrt(nfin)) on every device, and a
    chain subcircuit that uses it."""
    rng = np.random.default_rng(seed)
    netlist = Path(session.netlist).read_text()
    match = re.search(r"(?ims)^\.subckt\s+pulsegen\s.*?^\.ends\b[^\n]*", netlist)
    if not match:
        raise SimulationFailed("no .subckt pulsegen in the netlist")
    lines = match.group(0).split("\n")
    lines[0] = re.sub(r"(?i)^(\.subckt\s+)pulsegen\b", rf"\g<1>pulsegen_m{seed}", lines[0])
    devices = 0
    for i, line in enumerate(lines):
        if re.match(r"(?i)^n\S*\s.*\s[np]mos_\w+", line):
            nfin = re.search(r"(?i)\bnfin\s*=\s*\{?\s*([0-9.]+)", line)
            if not nfin:
                raise SimulationFailed(f"pulsegen device without nfin: {line}")
            lines[i] = line + f" delvtrand={rng.normal(0.0, SIGMA_VT_1FIN / math.sqrt(float(nfin.group(1)))):.6f}"
            devices += 1
    if devices < 50:
        raise SimulationFailed(f"pulsegen: {devices} devices found for mismatch")
    chain = re.search(r"(?ims)^\.subckt\s+chain\s.*?^\.ends\b[^\n]*", _circuit()).group(0)
    chain = re.sub(r"(?i)^(\.subckt\s+)chain\b", rf"\g<1>chain_m{seed}", chain)
    chain = re.sub(r"(?im)(^Xgen\s.*\s)pulsegen\s*$", rf"\g<1>pulsegen_m{seed}", chain)
    return "\n".join(lines) + "\n" + chain + "\n"


# RUNS

def _codes(w=DEFAULT_W, trim=DEFAULT_TRIM, skew=SKEW_MID, dual=1, en=1):
    return {"w": w, "trim": trim, "skew": skew, "dual": dual, "en": en}


def _width_run(session, params):
    seq = [_codes(w=w, trim=0) for w in W_CODES] + [_codes(w=w, trim=TRIM_FULL) for w in W_CODES]
    seq += [_codes(w=7, dual=0), _codes(w=7, en=0), _codes(w=7, dual=0, en=0)]
    return _run_chains(session, [("a", None, seq)], len(seq), "pulse_width", params)["a"]


def held(seq):
    """Each cycle's codes twice: the first cycle after a change settles, the second is judged."""
    return [codes for codes in seq for _ in range(2)]


def judged(rows):
    """The second cycle of each held code."""
    if len(rows) % 2 or any(a["codes"] != b["codes"] for a, b in zip(rows[0::2], rows[1::2])):
        raise SimulationFailed("held code run garbled: codes not in pairs")
    return rows[1::2]


def dither_codes():
    """k, k+1, k, k+1 for each pair of SKEW_DITHER, each held two cycles."""
    return [code for low, high in SKEW_DITHER for code in (low, high, low, high)]


def _trim_run(session, width, params, codes=TRIM_SWEEP, tag=""):
    seq = held([_codes(w=width, trim=code) for code in codes])
    return judged(_run_chains(session, [("a", None, seq)], len(seq), f"pulse_trim_w{width}{tag}", params)["a"])


def _skew_run(session, params, dither=True):
    """The sweep's rows, then, with dither, the dither rows."""
    seq = held([_codes(skew=code) for code in SKEW_SWEEP + tuple(dither_codes() if dither else ())])
    return judged(_run_chains(session, [("a", None, seq)], len(seq), "pulse_skew", params)["a"])


def _mismatch_run(session, seeds, params):
    # one deck a seed: with eight chains in one deck the DC solution did not converge
    seq = held([_codes(skew=code) for code in MISMATCH_SKEWS])
    out = {}
    for seed in seeds:
        extra = _mismatch_netlist(session, seed)
        rows = _run_chains(session, [(f"m{seed}", f"m{seed}", seq)], len(seq), f"pulse_mismatch_s{seed}", params,
                           netlist_extra=extra)
        out[seed] = judged(rows[f"m{seed}"])
    return out


def _centre(edge):
    return (edge["pulse_rise"] + edge["pulse_fall"]) / 2


def pulse_interval(row):
    """Rising pulse's centre to the falling pulse's centre (s) in one reference period, from one cycle's
    falling edge and the rising edge after it (same codes, exact period); the same for smp, and ref's
    own high time at pulsegen's input."""
    f, r = row["falling"], row["rising"]
    return {"pulse": PERIOD - (_centre(r) - _centre(f)), "smp": PERIOD - (r["smp"] - f["smp"]),
            "ref_high": PERIOD - (r["ref"] - f["ref"])}


def summarise(width_rows, trim_rows, skew_rows, mismatch=None, width=DEFAULT_W):
    """Figures (ps) from the runs' rows. Raises where a run does not hold the codes it should."""
    ps = 1e12
    out = {}
    if [row["codes"]["w"] for row in width_rows[:16]] != list(W_CODES) * 2:
        raise SimulationFailed("width run garbled")
    for edge in ("rising", "falling"):
        key = edge[0]
        out[f"width_{key}_ps"] = [width_rows[w][edge]["width"] * ps for w in W_CODES]
        out[f"centre_{key}_trim0_ps"] = [width_rows[w][edge]["centre"] * ps for w in W_CODES]
        out[f"centre_{key}_trim_full_ps"] = [width_rows[8 + w][edge]["centre"] * ps for w in W_CODES]
        out[f"lead_{key}_trim0_ps"] = [width_rows[w][edge]["lead"] * ps for w in W_CODES]
    out["width_match_ps"] = max((abs(a - b) for a, b in zip(out["width_r_ps"], out["width_f_ps"])), key=abs)
    gated = width_rows[16:19]
    if [(row["codes"]["dual"], row["codes"]["en"]) for row in gated] != [(0, 1), (1, 0), (0, 0)]:
        raise SimulationFailed("width run: gating cycles garbled")
    peaks = [gated[0]["falling"]["peak_off"]] + [row[e]["peak_off"] for row in gated[1:] for e in ("rising", "falling")]
    out["pulse_peak_off_mv"] = max(peaks) * 1e3

    codes = [row["codes"]["trim"] for row in trim_rows]
    if codes != list(TRIM_SWEEP) or any(row["codes"]["w"] != width for row in trim_rows):
        raise SimulationFailed("trim run garbled")
    for edge in ("rising", "falling"):
        key = edge[0]
        steps = code_steps(codes, [row[edge]["lead"] * ps for row in trim_rows])
        out[f"trim_step_max_{key}_ps"] = steps["step_max"]
        out[f"trim_step_min_{key}_ps"] = steps["step_min"]
        out[f"trim_step_mean_{key}_ps"] = steps["step_mean"]
        out[f"trim_range_{key}_ps"] = steps["range"]
        out[f"trim_monotonic_{key}"] = int(steps["monotonic"])
        out[f"centre_{key}_ps"] = [row[edge]["centre"] * ps for row in trim_rows]
    diffs = [(row["rising"]["centre"] - row["falling"]["centre"]) * ps for row in trim_rows]
    out["match_centre_ps"] = max(diffs, key=abs)
    out["match_lead_ps"] = max(((row["rising"]["lead"] - row["falling"]["lead"]) * ps for row in trim_rows), key=abs)
    out["match_centre_mean_ps"] = sum(diffs) / len(diffs)

    codes = [row["codes"]["skew"] for row in skew_rows]
    if codes not in (list(SKEW_SWEEP) + dither_codes(), list(SKEW_SWEEP)):
        raise SimulationFailed("skew run garbled")
    dither_rows, skew_rows, codes = skew_rows[len(SKEW_SWEEP):], skew_rows[:len(SKEW_SWEEP)], list(SKEW_SWEEP)
    for p, (low, high) in enumerate(SKEW_DITHER if dither_rows else ()):
        values = [pulse_interval(row)["pulse"] * ps for row in dither_rows[4 * p:4 * p + 4]]
        out[f"skew_dither_step_{low}_ps"] = (values[1] + values[3] - values[0] - values[2]) / 2
        out[f"skew_dither_repeat_{low}_ps"] = max(values[2] - values[0], values[3] - values[1], key=abs)
    intervals = [pulse_interval(row) for row in skew_rows]
    pulse = [i["pulse"] * ps for i in intervals]
    steps = code_steps(codes, pulse)
    mid = codes.index(SKEW_MID)
    out["skew_interval_ps"] = pulse
    out["skew_below_ps"] = pulse[mid] - pulse[0]
    out["skew_above_ps"] = pulse[-1] - pulse[mid]
    out["skew_step_max_ps"] = steps["step_max"]
    out["skew_step_min_ps"] = steps["step_min"]
    out["skew_step_mean_ps"] = steps["step_mean"]
    out["skew_monotonic"] = int(steps["monotonic"])
    out["interval_mid_ps"] = pulse[mid]
    out["interval_mid_minus_ref_high_ps"] = pulse[mid] - intervals[mid]["ref_high"] * ps
    out["pulse_minus_smp_interval_ps"] = max(((i["pulse"] - i["smp"]) * ps for i in intervals), key=abs)

    rows = width_rows + trim_rows + skew_rows
    with_pulse = [row for row in rows if row["codes"]["en"]]
    out["rclk_after_pulse_min_ps"] = min((row["rising"]["rclk"] - row["rising"]["pulse_fall"]) * ps
                                         for row in with_pulse)
    out["rclk_delay_max_ps"] = max((row["rising"]["rclk"] - row["rising"]["ref"]) * ps for row in rows)
    timed = [row[e] for row in with_pulse for e in ("rising", "falling") if "rise_setup" in row[e]]
    out["rise_setup_min_ps"] = min(edge["rise_setup"] for edge in timed) * ps
    out["rise_hold_min_ps"] = min(edge["rise_hold"] for edge in timed) * ps
    out["smp_after_ref_r_ps"] = skew_rows[mid]["rising"]["smp"] * ps - skew_rows[mid]["rising"]["ref"] * ps

    if mismatch:
        nominal = {code: pulse[codes.index(code)] for code in MISMATCH_SKEWS}
        dev, match = [], []
        for seed_rows in mismatch.values():
            for row in seed_rows:
                dev.append(pulse_interval(row)["pulse"] * ps - nominal[row["codes"]["skew"]])
                match.append((row["rising"]["centre"] - row["falling"]["centre"]) * ps)
        out["mismatch_seeds"] = len(mismatch)
        out["mismatch_interval_sigma_ps"] = float(np.std(dev, ddof=1)) if len(dev) > 1 else math.nan
        out["mismatch_interval_worst_ps"] = max(dev, key=abs)
        out["mismatch_match_sigma_ps"] = float(np.std(match, ddof=1)) if len(match) > 1 else math.nan
        out["mismatch_match_worst_ps"] = max(match, key=abs)
    return out


def measure_pulse_timing(session, params=None, seeds=MISMATCH_SEEDS, jobs=1, dither=True):
    """Both edges' pulse width and smp-to-pulse timing over w, trim and skew, rclk and rise timing,
    the gated pulse, and the pulse-to-pulse interval over mismatch seeds, at the session's corner.
    Every run goes in a folder of its own; jobs runs that many side by side. Figures in ps. Without
    dither the skew run leaves out the dither pairs and their figures."""
    tasks = {"width": lambda s: _width_run(s, params),
             "trim": lambda s: _trim_run(s, DEFAULT_W, params),
             "skew": lambda s: _skew_run(s, params, dither)}
    if seeds:
        tasks["mismatch"] = lambda s: _mismatch_run(s, list(seeds), params)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {name: pool.submit(task, session.worker(f"pulse_{name}")) for name, task in tasks.items()}
        rows = {name: future.result() for name, future in futures.items()}
    out = {"corner": session.corner.name}
    out.update(summarise(rows["width"], rows["trim"], rows["skew"], rows.get("mismatch")))
    deck = BENCHES / "pulse_enable.sp"
    figures = session.worker("pulse_enable").run(deck, params, name="pulse_enable")
    out["power_uw"], out["power_off_uw"], out["power_single_uw"] = _need(
        figures, ["power_on_uw", "power_off_uw", "power_single_uw"], deck.name)
    return out


def measure_trim_step(session, width, params=None):
    """The smp trim's mean step (ps per code) at one width code: the rising edge's smp-to-pulse delay,
    (full trim - trim 0) / full trim."""
    rows = _trim_run(session.worker(f"pulse_trim_w{width}"), width, params)
    steps = code_steps([row["codes"]["trim"] for row in rows], [row["rising"]["lead"] * 1e12 for row in rows])
    return steps["step_mean"]


def trim_centres(session, codes=TRIM_TEMP_SWEEP, width=DEFAULT_W, params=None):
    """The rising pulse's centre after its smp (ps) at each trim code of `codes`, each code held two
    cycles and judged on the second."""
    rows = _trim_run(session, width, params, codes=codes, tag="_centres")
    if [row["codes"]["trim"] for row in rows] != list(codes):
        raise SimulationFailed("trim centre run garbled")
    return [row["rising"]["centre"] * 1e12 for row in rows]


def _analysis_free(deck):
    """A deck's circuit without its own analysis (everything from the '* analysis' line on)."""
    text = deck.read_text()
    head = text.split("\n* analysis", 1)[0]
    return head + "\n"


# The kick runs' largest step, and the time between kick instants: the kick's own edges are breakpoints; at
# 0.25 ps and 2 ps the buffer's jitter is 5 % above that of 0.05 ps and 1 ps, 0.001 ps of the jitter at tt
# (notes/failures/reference-path-kicks.md). The nominal run keeps 0.05 ps for its node voltages.
REFBUF_KICK_TSTEP = 0.25e-12
REFBUF_KICK_STEP = 2e-12


def measure_refbuf_jitter(session, tr_in=125e-12, kick_q=0.01e-15, step=REFBUF_KICK_STEP, f_low=10e3, f_high=125e6,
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
    kick_step = f"{REFBUF_KICK_TSTEP * 1e12:g}p"
    lines = [".control", f"tran {kick_step} {stop} 0 {kick_step}", f"meas tran base when v(ref)={vdd / 2} rise=1"]
    for node in (1, 2):
        for k, tau in enumerate(taus):
            lines += [f"alter @ik{node}[pulse] = [ 0 {amp} {tau} 0.05p 0.05p 0.15p 1 ]",
                      f"tran {kick_step} {stop} 0 {kick_step}", f"meas tran c{node}_{k} when v(ref)={vdd / 2} rise=1"]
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


# REFERENCE PATH NOISE (DESIGN REVIEW R20)
RAMPS = {"rising": ("ctr", "leadr", "wr"), "falling": ("skw", "leadr", "wr")}   # each edge's own ramp, shared
RAMP_KICK_Q = 1e-16          # C: about 2.5 mV on the 40 fF ramps, 10 mV on wr's 10 fF
RAMP_KICK_STEP = 8e-12       # s between kick instants: at 4 ps the edges' white variance is 4 to 6 % lower
RAMP_KICK_LEAD = 20e-12      # kicks from this long before ref's crossing to the pulse's end
RAMP_BASELINE_EVERY = 8      # every eighth cycle unkicked: the edges' baseline (its spread is 1 to 3 fs at tt)
# Kick a ramp from 5 % of vdd until it passes 75 %: past its comparator's threshold (about 0.45 V at tt) a kick
# moves the pulse by under 0.2 % of the largest shift, and the ramp runs on to 0.67 V
RAMP_KICK_BAND = (0.05, 0.75)
# capacitor nodes joined to a ramp by a switch that is on at the codes w 3, trim 128, skew 128: left free, so
# the switch's channel noise circulates inside the ramp's capacitance as it does, not into the held ramp
RAMP_JOINED = ("ccap", "scap7", "tcr7", "wcr0", "wcr1")
PULSEGEN_PORTS = ("ref", "w2", "w1", "w0", "trim7", "trim6", "trim5", "trim4", "trim3", "trim2", "trim1", "trim0",
                  "skew7", "skew6", "skew5", "skew4", "skew3", "skew2", "skew1", "skew0", "dual", "en", "pulse",
                  "smp", "rise", "rclk", "vdd", "vss")
PATH_F_LOW, PATH_F_HIGH = 10e3, 125e6
F_REF = 1 / PERIOD


def _pulsegen_nodes(netlist):
    """pulsegen's internal nodes (every device terminal that is not a port)."""
    match = re.search(r"(?ims)^\.subckt\s+pulsegen\s.*?^\.ends\b", netlist)
    if not match:
        raise SimulationFailed("no .subckt pulsegen in the netlist")
    nodes = set()
    for line in match.group(0).split("\n"):
        words = line.split()
        if not words or words[0][0] in "*.+":
            continue
        if words[0][0] in "nNmM":
            nodes.update(w.lower() for w in words[1:5])
        elif words[0][0] in "cCrR":
            nodes.update(w.lower() for w in words[1:3])
    return sorted(nodes - set(PULSEGEN_PORTS) - {"0"})


def _kick_sources(kicks):
    """PWL currents into the chain's ramp nodes: kicks [(node, t_centre)], 0.25 ps wide at half height (0.2 ps
    flat, 0.05 ps edges), RAMP_KICK_Q each."""
    amp = RAMP_KICK_Q / 0.25e-12
    lines = []
    for node in sorted({n for n, _ in kicks}):
        pts = ["0 0"]
        for _, c in sorted(k for k in kicks if k[0] == node):
            # ten digits: past 100 ns six would round the kick's 0.05 ps corners to 0.1 ps
            pts.append(f"{c - 0.15e-12:.9e} 0 {c - 0.1e-12:.9e} {amp:.6e} {c + 0.1e-12:.9e} {amp:.6e} "
                       f"{c + 0.15e-12:.9e} 0")
        lines.append(f"Ik_{node} 0 xa.xgen.{node} pwl({' '.join(pts)})")
    return "\n".join(lines) + "\n"


def _edge_centres(t, waves, vdd, k):
    """The pulse's centre after ref's crossing (s) at cycle k's falling and rising edges."""
    falling, rising = cycle_edges(k)
    out = {}
    for edge, start, sense in (("falling", falling, -1), ("rising", rising, 1)):
        e = edge_timing(t, waves, vdd, start + 80e-12, sense, True)
        out[edge] = (_centre(e) - e["ref"], e)
    return out


def ramp_sensitivity(session, params=None):
    """The pulse centre's shift per charge kicked into each ramp node (s/C) against the kick's time after ref's
    crossing, at each edge: a nominal run for the edges' timing and every node's voltage, then one run in which
    every cycle's two edges each take one kick (one node, one instant), every RAMP_BASELINE_EVERY-th cycle
    none. A node is kicked only while it moves below its comparator's threshold (within RAMP_KICK_BAND of vdd
    in the nominal run, RAMP_KICK_STEP beyond at each end); below, its driver holds it, above, the pulse's
    edge is already decided. Returns {'taus': {(edge, node): [s]}, 'g': {(edge,
    node): [s/C]}, 'nominal': (t, {node: v}), 'ref': {edge: s}, 'spread_s': {edge: s}}."""
    vdd = session.corner.vdd
    internal = _pulsegen_nodes(Path(session.netlist).read_text())
    codes = [_codes()] * 3
    text, data = _deck(session, [("a", None, codes)], len(codes), "ramp_nominal")
    probe = session.folder / "ramp_nominal_nodes.txt"
    text = text.replace("wrdata ", f"wrdata {probe} " + " ".join(f"v(xa.xgen.{n})" for n in internal)
                        + "\nwrdata ", 1).replace(" 0 3p uic", " 0 1p uic")
    session.run(text, params, name="ramp_nominal")
    t, waves = _waves(data, [("a", None, codes)])
    nominal = _edge_centres(t, waves["a"], vdd, 2)
    rows = np.loadtxt(probe, ndmin=2)
    if rows.shape[1] != 2 * len(internal):
        raise SimulationFailed(f"ramp_nominal: {rows.shape[1] // 2} node columns, {len(internal)} expected")
    volts = {n: rows[:, 2 * i + 1] for i, n in enumerate(internal)}
    tn = rows[:, 0]
    taus = {}
    for edge, (_, e) in nominal.items():
        for node in RAMPS[edge]:
            if node not in volts:
                raise SimulationFailed(f"pulsegen has no node {node}")
            k = (tn > e["ref"] - RAMP_KICK_LEAD) & (tn < e["pulse_fall"])
            low, high = RAMP_KICK_BAND
            moving = tn[k][(volts[node][k] > low * vdd) & (volts[node][k] < high * vdd)]
            if not len(moving):
                raise SimulationFailed(f"ramp {node} does not move at the {edge} edge")
            taus[(edge, node)] = list(np.arange(moving[0] - RAMP_KICK_STEP, moving[-1] + RAMP_KICK_STEP,
                                                RAMP_KICK_STEP) - e["ref"])
    frozen = (tn, volts | {n: np.interp(tn, t, waves["a"][n]) for n in ("ref", "smp", "pulse", "rise", "rclk")})
    plan = {edge: [(node, tau) for node in RAMPS[edge] for tau in taus[(edge, node)]] for edge in RAMPS}
    count = max(len(v) for v in plan.values())
    slots, k = [], 1                                  # cycle 0 settles
    while len(slots) < count:
        if k % RAMP_BASELINE_EVERY:
            slots.append(k)
        k += 1
    total = k + 1
    kicks, where = [], {}
    for edge in RAMPS:
        offset = nominal[edge][1]["ref"] - cycle_edges(2)[0 if edge == "falling" else 1]
        for (node, tau), cycle in zip(plan[edge], slots):
            kicks.append((node, cycle_edges(cycle)[0 if edge == "falling" else 1] + offset + tau))
            where[(edge, node, tau)] = cycle
    codes = [_codes()] * total
    text, data = _deck(session, [("a", None, codes)], total, "ramp_kicks", netlist_extra=_kick_sources(kicks))
    session.run(text.replace(" 0 3p uic", " 0 1p uic"), params, name="ramp_kicks")
    t, waves = _waves(data, [("a", None, codes)])
    centres = {c: _edge_centres(t, waves["a"], vdd, c) for c in range(1, total)}
    unkicked = [c for c in range(1, total) if c % RAMP_BASELINE_EVERY == 0]
    base = {edge: float(np.mean([centres[c][edge][0] for c in unkicked])) for edge in RAMPS}
    g = {(edge, node): [(centres[where[(edge, node, tau)]][edge][0] - base[edge]) / RAMP_KICK_Q
                        for tau in taus[(edge, node)]] for edge in RAMPS for node in RAMPS[edge]}
    return {"taus": taus, "g": g, "nominal": frozen, "ref": {e: nominal[e][1]["ref"] for e in RAMPS},
            "spread_s": {edge: float(np.std([centres[c][edge][0] for c in unkicked])) for edge in RAMPS},
            "cycles": total}


def ramp_noise(session, sens, params=None):
    """The noise current into each ramp node with every node of pulsegen held at its voltage at each kick
    instant (benches/ramp_noise.sp's circuit) but the capacitors switched onto the ramps (RAMP_JOINED), white
    at 1 GHz and flicker from the excess at 10 kHz, then each
    edge's timing noise: white variance sum of integral G^2 S / 2 over the nodes, flicker PSD times f the sum
    of (integral G sqrt(K))^2 (a node's devices taken as fully correlated: an upper bound)."""
    t, volts = sens["nominal"]
    missing = [n for n in RAMP_JOINED if n not in volts]
    if missing:
        raise SimulationFailed(f"pulsegen has no node {', '.join(missing)}")
    holds = sorted(set(volts) - set(RAMP_JOINED))
    outside = ("ref", "smp", "pulse", "rise", "rclk")
    lines, names = [], []
    for (edge, node), taus in sens["taus"].items():
        for k, tau in enumerate(taus):
            when = sens["ref"][edge] + tau
            for n in holds:
                lines.append(f"alter vh_{n} dc = {float(np.interp(when, t, volts[n])):.6f}")
            tag = f"{edge[0]}{node}_{k}"
            lines += [f"noise v(s_{node}) vdd dec 1 {PATH_F_LOW:g} 1e9", "setplot previous",
                      f"let l_{tag} = onoise_spectrum[0]", f"let w_{tag} = onoise_spectrum[5]",
                      f"print l_{tag} w_{tag}", "setplot next"]
            names += [f"l_{tag}", f"w_{tag}"]
    sources = "\n".join(f"Vh_{n} {n if n in outside else 'xg.' + n} 0 dc 0" for n in holds)
    ramps = sorted({x for r in RAMPS.values() for x in r})
    sense = "\n".join(f"Hs_{n} s_{n} 0 Vh_{n} 1\nRs_{n} s_{n} 0 1meg" for n in ramps)
    deck = (BENCHES / "ramp_noise.sp").read_text().replace("\n.end", "")
    text = deck + "\n" + sources + "\n" + sense + "\n.control\n" + "\n".join(lines) + "\n.endc\n.end\n"
    figures = session.run(text, params, name="ramp_noise")
    dens = dict(zip(names, _need(figures, names, "ramp_noise")))
    out = {edge: {"white_var_s2": 0.0, "flicker_s2": 0.0} for edge in RAMPS}
    for (edge, node), g in sens["g"].items():
        white = [dens[f"w_{edge[0]}{node}_{k}"] ** 2 for k in range(len(g))]
        flick = [max(dens[f"l_{edge[0]}{node}_{k}"] ** 2 - white[k], 0.0) * PATH_F_LOW for k in range(len(g))]
        out[edge]["white_var_s2"] += sum(gk * gk * w / 2 for gk, w in zip(g, white)) * RAMP_KICK_STEP
        out[edge]["flicker_s2"] += (sum(gk * math.sqrt(f) for gk, f in zip(g, flick)) * RAMP_KICK_STEP) ** 2
    return out


def measure_reference_path(session, params=None):
    """The reference path's own timing noise as one-sided PSDs of each edge's timing (s^2/Hz; flicker as
    S(f) = flicker_s2 / f): the buffer's rising edge (measure_refbuf_jitter, standing for both of its edges)
    and each edge's ramps in the pulse generator (kicks and frozen-point .noise). A per-edge white variance
    sigma^2, once a reference period, is 2 sigma^2 / f_ref over 0 to f_ref / 2."""
    buf = measure_refbuf_jitter(session.worker("refbuf"), f_low=PATH_F_LOW, f_high=PATH_F_HIGH, params=params)
    ramps = session.worker("ramps")
    sens = ramp_sensitivity(ramps, params)
    noise = ramp_noise(ramps, sens, params)
    sources = [{"name": "refbuf", "white_s2_per_hz": 2 * (buf["white_fs"] * 1e-15) ** 2 / F_REF,
                "flicker_s2": (buf["flicker_fs"] * 1e-15) ** 2 / math.log(PATH_F_HIGH / PATH_F_LOW)}]
    for edge, name in (("rising", "pulse_ramp_rise"), ("falling", "pulse_ramp_fall")):
        sources.append({"name": name, "white_s2_per_hz": 2 * noise[edge]["white_var_s2"] / F_REF,
                        "flicker_s2": noise[edge]["flicker_s2"]})
    return {"sources": sources, "refbuf": buf, "ramp_noise": noise,
            "ramp_g_peak_ps_per_fc": {f"{e}_{n}": max(abs(x) for x in g) * 1e-3 for (e, n), g in sens["g"].items()},
            "kick_cycles": sens["cycles"],
            "baseline_spread_ps": {e: v * 1e12 for e, v in sens["spread_s"].items()}}


def _table(timing):
    lines = [f"corner {timing['corner']}",
             f"w  width r/f (ps)   smp to pulse centre r/f, trim 0 and {TRIM_FULL} (ps)   lead r/f, trim 0 (ps)"]
    for w in W_CODES:
        lines.append(f"{w}  {timing['width_r_ps'][w]:5.1f} {timing['width_f_ps'][w]:5.1f}   "
                     f"{timing['centre_r_trim0_ps'][w]:6.1f} {timing['centre_f_trim0_ps'][w]:6.1f}  "
                     f"{timing['centre_r_trim_full_ps'][w]:6.1f} {timing['centre_f_trim_full_ps'][w]:6.1f}   "
                     f"{timing['lead_r_trim0_ps'][w]:5.2f} {timing['lead_f_trim0_ps'][w]:5.2f}")
    lines.append("skew code: interval (ps)  " + "  ".join(
        f"{c}:{v:.1f}" for c, v in zip(SKEW_SWEEP, timing["skew_interval_ps"])))
    for key, value in timing.items():
        if not isinstance(value, (list, str)):
            lines.append(f"{key} = {value:.4g}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="pulsegen timing (and refbuf jitter) at one corner")
    add_crossing_arguments(parser)
    parser.add_argument("--folder", type=Path)
    parser.add_argument("--seeds", type=int, default=len(MISMATCH_SEEDS), help="mismatch seeds (0 for none)")
    parser.add_argument("--jobs", type=int, default=1, help="runs side by side")
    parser.add_argument("--jitter", action="store_true", help="also run measure_refbuf_jitter")
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE")
    args = parser.parse_args(argv)
    session = Session(args.folder, corner_from_arguments(args))
    params = dict(item.split("=", 1) for item in args.param)
    print(_table(measure_pulse_timing(session, params, seeds=range(args.seeds), jobs=args.jobs)))
    if args.jitter:
        for key, value in measure_refbuf_jitter(session, params=params).items():
            print(f"{key} = {value}")


if __name__ == "__main__":
    main()
