import math
import os
import re
from pathlib import Path

import numpy as np

import ring_tuning
from simulate import ROOT, SimulationFailed

F_REF = 250e6
T_REF = 1 / F_REF
VVP = ROOT / "build" / "rtl" / "kokinj_logic.vvp"
DECK = ROOT / "benches" / "loop_top.sp"
STATIC_DECK = ROOT / "benches" / "top_static.sp"

# The whole deck's largest time step: 83 steps a cycle at 4 GHz. At 4 ps and more the reference
# buffer's input edge stops the transient ("timestep too small" on ref_in or ref_inv), at ff even
# at 3 ps, and every deck of this bench uses the same step so that the codes it finds hold in the
# loop run.
TSTEP = 3e-12

# Register-port timing: a write is presented half a reference cycle before the rclk edge
# that takes it (rclk is the reference delayed by the pulse generator, about 0.1 ns).
REF_DELAY = 1e-9          # the first reference rising edge
WRITE_START_CYCLES = 2    # reset is held low from t = 0; writes start after this many cycles

WIDTH_CODE = 3            # pulse width code (about 50 ps at tt, 77 ps at ss, 34 ps at ff)
TRIM_MID = 8              # trim at which the detector's alignment is measured
KGAIN = 0                 # tracking gain k: the fastest setting, 2^-20 of frequency a cycle
WINDOW = 64               # lock window W = 4 N at N = 16
FREQ_WINDOW = 32          # reference cycles over which the output frequency is judged
RUN_CYCLES = 100          # after reset: lock flag at about 93 (TRACK at 19, 8 blanking, W = 64)


# ---- stimulus and waveforms -------------------------------------------------------------------

def regport_stimulus(writes, release_cycle):
    """d_source lines: rst_n, reg_we, reg_addr[7:0], reg_wdata[15:0] (26 bits, MSB first).

    writes: [(addr, data)], one a reference cycle while reset is low; rst_n rises at
    release_cycle (a reference cycle count), after the last write."""
    def vector(rst_n, we, addr, data):
        bits = [rst_n, we] + [(addr >> b) & 1 for b in range(7, -1, -1)] + [(data >> b) & 1 for b in range(15, -1, -1)]
        return " ".join(f"{bit}s" for bit in bits)

    if release_cycle <= WRITE_START_CYCLES + len(writes):
        raise ValueError("reset must be released after the last write")
    lines = ["* time rst_n reg_we reg_addr[7:0] reg_wdata[15:0]"]
    lines.append(f"0 {vector(0, 0, 0, 0)}")
    for n, (addr, data) in enumerate(writes):
        start = REF_DELAY + (WRITE_START_CYCLES + n) * T_REF + T_REF / 2
        lines.append(f"{start:.6e} {vector(0, 1, addr, data)}")
    end = REF_DELAY + (WRITE_START_CYCLES + len(writes)) * T_REF + T_REF / 2
    lines.append(f"{end:.6e} {vector(0, 0, 0, 0)}")
    lines.append(f"{REF_DELAY + release_cycle * T_REF + T_REF / 2:.6e} {vector(1, 0, 0, 0)}")
    return "\n".join(lines) + "\n"


def edges(times, volts, level):
    """Rising crossings of a level, linearly interpolated."""
    above = volts >= level
    idx = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1, v0, v1 = times[idx], times[idx + 1], volts[idx], volts[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def all_crossings(t, v):
    """Rising and falling zero crossings of v(t), linearly interpolated: (times, +1 rising / -1 falling)."""
    s = np.signbit(v)
    i = np.nonzero(s[:-1] != s[1:])[0]
    times = t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
    return times, np.where(v[i + 1] > v[i], 1, -1)


def read_wrdata(path):
    """ngspice wrdata columns: time value [time value ...]; returns time and the value columns."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] < 2 or data.shape[1] % 2:
        raise SimulationFailed(f"{path}: no waveform")
    return data[:, 0], data[:, 1::2]


def frequency_error_ppm(times, clk, level, ratio, t_from, ref_cycles):
    """Mean output frequency over ref_cycles whole reference cycles from t_from, against N f_ref, in
    ppm: from the first rising edge after t_from to the first after t_from + ref_cycles T_ref, so
    that both ends sit at the same phase of the reference cycle and the injection's periodic
    disturbance of the edges cancels. Returns (ppm, the edges counted)."""
    found = edges(times, clk, level)
    t_to = t_from + ref_cycles * T_REF
    first = found[found >= t_from]
    last = found[found >= t_to]
    if len(first) == 0 or len(last) == 0:
        return math.inf, found
    e1, e2 = first[0], last[0]
    counted = found[(found >= e1) & (found < e2)]
    if len(counted) < 2:
        return math.inf, counted
    f = len(counted) / (e2 - e1)
    return (f / (ratio * F_REF) - 1) * 1e6, counted


def cycle_table(times, tap, ratio, ref_edges):
    """Per reference cycle k: the output's mean frequency error (ppm) from the first rising crossing
    after edge k to the first after edge k + 1, and its phase at edge k (radians of the output, that
    first crossing against the edge, wrapped to +-pi about its final value)."""
    xs = edges(times, tap, 0.0)
    t_out = 1 / (ratio * F_REF)
    first = [xs[xs >= e][0] if np.any(xs >= e) else math.nan for e in ref_edges]
    rows = []
    for k in range(len(ref_edges) - 1):
        a, b = first[k], first[k + 1]
        if not (math.isfinite(a) and math.isfinite(b)) or b - a < t_out / 2:
            rows.append((k, math.nan, math.nan))
            continue
        cycles = np.count_nonzero((xs >= a) & (xs < b))
        rows.append((k, (cycles / (b - a) / (ratio * F_REF) - 1) * 1e6, 2 * math.pi * (a - ref_edges[k]) / t_out))
    phases = np.array([r[2] for r in rows])
    final = phases[np.isfinite(phases)][-1] if np.any(np.isfinite(phases)) else 0.0
    wrapped = (phases - final + math.pi) % (2 * math.pi) - math.pi
    return [(k, f, p) for (k, f, _), p in zip(rows, wrapped)]


def link_logic(folder):
    """ngspice lowers the case of sim_args paths: link the compiled logic into the run folder."""
    if not VVP.is_file():
        raise FileNotFoundError(f"{VVP} is missing: run `make rtl`")
    place = Path(folder) / "kokinj_logic.vvp"
    if place.is_symlink() or place.exists():
        place.unlink()
    os.symlink(VVP, place)


def time_points(session, name):
    """The accepted time points of a run, as its `rusage tranpoints` line gives them."""
    found = re.search(r"Transient timepoints\s*=\s*(\d+)", (session.folder / f"{name}.log").read_text(errors="replace"))
    if not found:
        raise SimulationFailed(f"{name}: no time-point count in its log")
    return int(found.group(1))


# ---- warm start and the loop run ---------------------------------------------------------------

def warm_start_writes(entries, ratio, width, kgain, window):
    """The register writes of a warm start (doc/registers.md, section Warm start).

    entries: {N: {"bank", "fine", "gain" (fraction per fine LSB), "trim", "step_up", "step_dn"
    (fine LSBs, may be 0)}} measured by this bench."""
    writes = [(0x00, 0x8000)]
    for n, entry in sorted(entries.items()):
        gain = int(round(entry["gain"] * 2 ** 28))
        if not 1024 <= gain <= 65535:
            raise ValueError(f"fine gain {entry['gain']:.3g} of N = {n} does not fit the GAIN register")
        base = 8 * n
        writes += [(base + 0, entry["bank"]), (base + 1, entry["fine"]), (base + 2, gain), (base + 3, entry["trim"]),
                   (base + 4, int(round(4 * entry.get("step_up", 0))) & 0xFFF),
                   (base + 5, int(round(4 * entry.get("step_dn", 0))) & 0xFFF)]
    writes += [(0x02, width), (0x03, kgain), (0x04, window), (0x01, ratio), (0x00, 0x0003)]
    return writes


def run_deck(session, writes, cycles_after_release, name="loop", params=None, minutes=80):
    """benches/loop_top.sp: reset held through the writes, released, then cycles_after_release
    reference cycles. Returns the deck's figures, the kept waveform and the times of interest."""
    release = WRITE_START_CYCLES + len(writes) + 1
    t_release = REF_DELAY + release * T_REF + T_REF / 2
    tstop = t_release + cycles_after_release * T_REF
    twin = tstop - (FREQ_WINDOW + 1) * T_REF
    (session.folder / "regport.txt").write_text(regport_stimulus(writes, release))
    link_logic(session.folder)
    text = DECK.read_text() + "".join(f".param {k}={v}\n" for k, v in (params or {}).items())
    supplies = ("ref", "ring", "det", "div", "out")
    # XSPICE's A devices cut trtol from 7 to 1 unless xtrtol is set; keep 7, the calibration decks' value
    text += (".control\n"
             "set xtrtol=7\n"
             f"tran {TSTEP:.1e} {tstop:.6e} {t_release - T_REF:.6e} {TSTEP:.1e} uic\n"
             "rusage tranpoints\n"
             f"meas tran lock_flag find v(locked) at={tstop:.6e}\n"
             + "".join(f"meas tran i_{s} avg i(v{s}_sup) from={twin:.6e} to={tstop:.6e}\n" for s in supplies)
             + "let tap = v(xtop.p2)-v(xtop.n2)\n"
             "let fine = (" + " + ".join(f"{2 ** b}*v(fine{b})" for b in range(10)) + f")/{session.corner.vdd}\n"
             f"wrdata {name}_wave.txt v(clk_out) v(locked) v(oe) tap v(early) fine v(div_clk)\n"
             ".endc\n")
    figures = session.run(text, name=name, timeout_minutes=minutes)
    times, columns = read_wrdata(session.folder / f"{name}_wave.txt")
    at = {"release_cycle": release, "t_release": t_release, "tstop": tstop, "twin": twin,
          "points": time_points(session, name)}
    return figures, times, columns, at


# ---- the whole deck with its controls held (no logic) ------------------------------------------

def level_sources(values):
    """DC sources at full logic swing: values = {node: 0 or 1}."""
    return "".join(f"vc_{node} {node} 0 {{{int(bit)}*vdd}}\n" for node, bit in values.items())


def control_levels(ratio, width, trim, inj_en, oe=1, bias_en=1):
    """The logic's static outputs other than bank and fine, as levels."""
    levels = {f"ndiv{b}": (ratio >> b) & 1 for b in range(5)}
    levels |= {f"w{b}": (width >> b) & 1 for b in range(3)}
    levels |= {f"trim{b}": (trim >> b) & 1 for b in range(4)}
    levels |= {"inj_en": inj_en, "oe": oe, "bias_en": bias_en}
    return levels


def code_levels(bank, fine):
    return {f"bank{b}": (bank >> b) & 1 for b in range(7)} | {f"fine{b}": (fine >> b) & 1 for b in range(10)}


def measure_loaded_frequency(session, codes, periods, ratio, *, cycles, settle_cycles, name):
    """Free-running frequency of the ring in the whole deck's loading (injection off) at each
    (bank, fine) of codes, stepped in one transient. periods: an upper estimate of each code's
    period. Returns the frequencies and the run's time points."""
    holds = [(settle_cycles + cycles + 2) * p for p in periods]
    lead = 4e-9
    starts = list(lead + np.cumsum([0.0] + holds[:-1]))
    tstop = lead + sum(holds)
    text = STATIC_DECK.read_text()
    text += ring_tuning._code_sources(starts, codes)
    text += level_sources(control_levels(ratio, WIDTH_CODE, TRIM_MID, inj_en=0))
    text += ".ic v(xtop.p0)=0 v(xtop.n0)={vdd}\n"
    text += (".control\n"
             f"tran {TSTEP:.1e} {tstop:.6e} 0 {TSTEP:.1e} uic\n"
             "rusage tranpoints\n"
             "let vd = v(xtop.p0)-v(xtop.n0)\n"
             f"wrdata {name}_wave.txt vd\n"
             ".endc\n")
    session.run(text, name=name)
    time, (vd,) = ring_tuning._read_wave(session.folder / f"{name}_wave.txt", 1)
    xs = ring_tuning.crossings(time, vd)
    out = []
    for start, code, p, hold in zip(starts, codes, periods, holds):
        m = xs[(xs > start + settle_cycles * p) & (xs < start + hold)]
        if len(m) < cycles + 1:
            raise SimulationFailed(f"{name}: code {code} gave {len(m)} crossings; the ring stopped or is too slow")
        out.append(cycles / (m[cycles] - m[0]))
    return out, time_points(session, name)


def measure_alignment(session, bank, fine, ratio, trim, ref_cycles=8, last=4, name="top_align"):
    """The ring injection-locked at fixed codes (no tracking): the detector tap's (p1 - n1) crossing
    against smp's rising edge, and the detector's output, over the last reference cycles.

    Returns {"dt_ps": mean of (crossing - smp), "dt_spread_ps", "early": [...], "freq_error_ppm",
    "points"}."""
    tstop = REF_DELAY + ref_cycles * T_REF
    text = STATIC_DECK.read_text()
    text += level_sources(code_levels(bank, fine) | control_levels(ratio, WIDTH_CODE, trim, inj_en=1))
    text += ".ic v(xtop.p0)=0 v(xtop.n0)={vdd}\n"
    text += (".control\n"
             f"tran {TSTEP:.1e} {tstop:.6e} {tstop - last * T_REF - T_REF / 2:.6e} {TSTEP:.1e} uic\n"
             "rusage tranpoints\n"
             "let vd = v(xtop.p1)-v(xtop.n1)\n"
             "let vq = v(xtop.p0)-v(xtop.n0)\n"
             f"wrdata {name}_wave.txt vd v(xtop.smp) v(early) vq\n"
             ".endc\n")
    session.run(text, name=name)
    t, (vd, smp, early, vq) = ring_tuning._read_wave(session.folder / f"{name}_wave.txt", 4)
    vdd = session.corner.vdd
    t_smp = edges(t, smp, vdd / 2)
    if len(t_smp) < 3:
        raise SimulationFailed(f"{name}: {len(t_smp)} smp edges in the judged cycles")
    xs, _ = all_crossings(t, vd)
    dts, signs = [], []
    for ts in t_smp[:-1]:
        near = xs[np.argmin(np.abs(xs - ts))]
        dts.append(near - ts)
        later = (t > ts + 0.5e-9) & (t < ts + 1.5e-9)
        signs.append(int(np.mean(early[later]) > vdd / 2))
    ppm, _ = frequency_error_ppm(t, vq, 0.0, ratio, t_smp[0], len(t_smp) - 2)
    return {"dt_ps": float(np.mean(dts)) * 1e12, "dt_spread_ps": float(np.ptp(dts)) * 1e12, "early": signs,
            "freq_error_ppm": ppm, "points": time_points(session, name)}


# ---- the loop bench's flow at one corner -------------------------------------------------------

def period_guess(bank, fine):
    """An upper estimate of the ring's period at a code, good at every corner (ss with everything
    on is the slowest, about 0.8 GHz): period about linear in the load."""
    return 1.25 * (0.23e-9 + 0.0075e-9 * (bank + fine / FINE_PER_BANK))


FINE_PER_BANK = 460       # fine LSBs in one bank code's load, by design (2.3 aF against 1.05 fF a node)


def find_codes(session, ratio):
    """The ring's codes for N f_ref in the whole deck's own loading (injection off).

    One run through the range's ends and its middle, (0, 0), (64, 512), (127, 1023): the period is
    about linear in the load, bank + fine / FINE_PER_BANK, so a straight line through the three
    places the bank. Then two fine codes at that bank and the fine code interpolated between them;
    where it falls outside the fine range the bank moves by the fine codes missing. Returns the
    entry {bank, fine, gain}, the range's ends and the time points spent."""
    target = ratio * F_REF
    ends = [(0, 0), (64, 512), (127, 1023)]
    f_ends, points = measure_loaded_frequency(session, ends, [period_guess(*c) for c in ends], ratio,
                                              cycles=4, settle_cycles=2, name=f"top_range_r{ratio}")
    if not f_ends[2] < target < f_ends[0]:
        raise SimulationFailed(f"N = {ratio}: {target / 1e9:.3f} GHz is outside the ring's range "
                               f"({f_ends[2] / 1e9:.3f} to {f_ends[0] / 1e9:.3f} GHz)")
    slope, offset = np.polyfit([n + m / FINE_PER_BANK for n, m in ends], [1 / f for f in f_ends], 1)

    def period_at(bank):
        return offset + slope * (bank + 512 / FINE_PER_BANK)

    bank = int(min(max(round((1 / target - offset) / slope - 512 / FINE_PER_BANK), 0), 127))
    tried = set()
    while True:
        tried.add(bank)
        entry, spent = refine_codes(session, bank, ratio, 1.2 * max(period_at(bank), 1 / target))
        points += spent
        if 0 <= entry["exact"] <= 1023:
            return entry, {"fmax_hz": f_ends[0], "fmin_hz": f_ends[2]}, points
        move = int(round((entry["exact"] - 512) / FINE_PER_BANK)) or (1 if entry["exact"] > 1023 else -1)
        bank = int(min(max(bank + move, 0), 127))
        if bank in tried:
            raise SimulationFailed(f"N = {ratio}: no bank code holds {target / 1e9:.3f} GHz within its fine range")


def refine_codes(session, bank, ratio, period, step_lsb=128):
    """Two fine codes about mid fine at one bank, and the fine code for N f_ref interpolated
    (more code, more load: slower)."""
    target = ratio * F_REF
    lo, hi = 512 - step_lsb, 512 + step_lsb
    (f_lo, f_hi), points = measure_loaded_frequency(session, [(bank, lo), (bank, hi)], [period] * 2, ratio,
                                                    cycles=16, settle_cycles=4, name=f"top_fine_r{ratio}_b{bank}")
    per_lsb = (f_lo - f_hi) / (hi - lo)
    if per_lsb <= 0:
        raise SimulationFailed(f"fine code does not slow the ring at bank {bank}: {f_lo:.6g} -> {f_hi:.6g} Hz")
    exact = lo + (f_lo - target) / per_lsb
    entry = {"bank": bank, "fine": int(min(max(round(exact), 0), 1023)), "exact": exact, "gain": per_lsb / target,
             "step_up": 0, "step_dn": 0}
    return entry, points


def calibrate_trim(session, entry, ratio, trim_step_ps):
    """Place the detector's instant on its tap's crossing with the ring centred (free-running at
    N f_ref, so injection is neutral): the crossing against smp at the middle trim, then the trim
    that cancels it. Returns the trim, the residual timing error of the trim's rounding (ps) and
    the alignment run."""
    found = measure_alignment(session, entry["bank"], entry["fine"], ratio, TRIM_MID, name=f"top_align_r{ratio}")
    shift = found["dt_ps"] / trim_step_ps
    trim = int(min(max(round(TRIM_MID + shift), 0), 15))
    residual = found["dt_ps"] - (trim - TRIM_MID) * trim_step_ps
    return trim, residual, found


def run_loop(session, trim_step_ps, ratio=16, cycles_after_release=RUN_CYCLES):
    """Warm start at ratio N from this run's own measurements, then the loop for a number of
    reference cycles. Returns the figures of the run and its per-cycle table."""
    entry, ends, points = find_codes(session, ratio)
    trim, residual, align = calibrate_trim(session, entry, ratio, trim_step_ps)
    points += align["points"]
    entry["trim"] = trim
    writes = warm_start_writes({ratio: entry}, ratio, WIDTH_CODE, KGAIN, WINDOW)
    figures, times, columns, at = run_deck(session, writes, cycles_after_release, name=f"loop_r{ratio}")
    vdd = session.corner.vdd
    clk, locked, oe, tap, early, fine, div_clk = columns.T
    t_from = at["tstop"] - (FREQ_WINDOW + 1) * T_REF
    # judged at the output buffer's input (the tap pair that it buffers), whether or not oe passes it
    ppm, counted = frequency_error_ppm(times, tap, 0.0, ratio, t_from, FREQ_WINDOW)
    if not math.isfinite(ppm):
        raise SimulationFailed(f"loop_r{ratio}: the ring's tap has no edges to count in the judged cycles")
    judged = times >= at["tstop"] - FREQ_WINDOW * T_REF
    out_edges = len(edges(times[judged], clk[judged], vdd / 2))
    div_edges = len(edges(times[judged], div_clk[judged], vdd / 2))
    supplies = ("i_ref", "i_ring", "i_det", "i_div", "i_out")
    missing = [s for s in ("lock_flag",) + supplies if not math.isfinite(figures.get(s, math.nan))]
    if missing:
        raise SimulationFailed(f"loop_r{ratio}: no value for {', '.join(missing)}")
    ref_edges = REF_DELAY + np.arange(at["release_cycle"], at["release_cycle"] + cycles_after_release + 1) * T_REF
    table = cycle_table(times, tap, ratio, ref_edges)
    flags = [(float(np.interp(e + T_REF / 2, times, locked)) > vdd / 2,
              float(np.interp(e + T_REF / 2, times, oe)) > vdd / 2,
              float(np.interp(e + T_REF / 2, times, fine))) for e in ref_edges[:-1]]
    lock_at = next((k for k, (lk, _, _) in enumerate(flags) if lk), -1)
    # the detector's decision, held from its sample until the next; read mid-cycle
    early_late = [float(np.interp(e + T_REF / 2, times, early)) > vdd / 2 for e in ref_edges[-FREQ_WINDOW - 1:-1]]
    result = {
        f"freq_error_r{ratio}_ppm": abs(ppm),
        f"lock_r{ratio}": 1 if figures["lock_flag"] > vdd / 2 else 0,
        f"lock_cycle_r{ratio}": lock_at,
        f"edges_counted_r{ratio}": len(counted),
        f"clk_out_edges_r{ratio}": out_edges,
        f"div_edges_r{ratio}": div_edges,
        f"early_share_r{ratio}": sum(early_late) / len(early_late),
        f"bank_r{ratio}": entry["bank"], f"fine_r{ratio}": entry["fine"], f"trim_r{ratio}": trim,
        f"trim_residual_r{ratio}_ps": residual,
        f"fine_end_r{ratio}": flags[-1][2],
        "sim_ref_cycles": at["release_cycle"] + cycles_after_release,
        "sim_points": at["points"],
        "calibration_points": points,
        "ring_fmax_ghz": ends["fmax_hz"] / 1e9,
        "ring_fmin_ghz": ends["fmin_hz"] / 1e9,
    }
    if ratio == 16:
        result["power_mw"] = -sum(figures[s] for s in supplies) * vdd * 1e3
        result |= {f"power_{s[2:]}_mw": -figures[s] * vdd * 1e3 for s in supplies}
    rows = [(k, f, p, int(lk), int(o), fc) for (k, f, p), (lk, o, fc) in zip(table, flags)]
    return result, rows
