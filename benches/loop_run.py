import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import pulse_timing
import ring_tuning
from simulate import ROOT, SimulationFailed

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from model import width as width_rule  # noqa: E402  the logic's width rule and its reset limits

F_REF = 250e6
T_REF = 1 / F_REF
VVP = ROOT / "build" / "rtl" / "kokinj_logic.vvp"
DECK = ROOT / "benches" / "loop_top.sp"
STATIC_DECK = ROOT / "benches" / "top_static.sp"

# The whole deck's largest time step: 50 steps a cycle at 4 GHz. The decks' charge tolerance
# lets the truncation error set the step below it on every edge; every deck of this bench uses
# the same step and options so that the codes it finds hold in the loop run.
TSTEP = 5e-12
# The decks without the logic run at the loop deck's trtol of 1 (ngspice's own where XSPICE devices
# are present): at ff, at the default of 7, the range and fine decks stopped 35 ps into a reference
# edge, "timestep too small" on ref_in (notes/failures/loop-bench-ff-range-deck.md). It costs about
# 2.3 times the time points.
STATIC_OPTIONS = ".options trtol=1\n"
# The width rule's speed count at ngspice's own trtol of 7: the deck holds bank 0, fine 0, where the ring is
# fastest and the ff stop does not occur, and at 7 it takes 0.4 of the points for the same count (the margins
# to the nearest limits are in notes/failures/width-probe-trtol.md)
WIDTH_SPEED_OPTIONS = ".options trtol=7\n"
WIDTH_SPEED_LEAD = 2.5e-9   # the ring's start before its code's hold: its period settles to 0.02 % in 2 ns

# Register-port timing: a write is presented half a reference cycle before the rclk edge
# that takes it (rclk is the reference delayed by the pulse generator, about 0.1 ns). A write
# while rst_n is low is lost, and the logic releases its reset through two rclk flops: rst_n
# rises half a cycle after the first reference edge and the first write is taken at edge 4.
REF_DELAY = 1e-9          # the first reference rising edge
WRITE_START_CYCLES = 3    # rclk edges before the first write's (two synchroniser edges, one spare)
RESET_EDGE = 0.5e-9      # rst_n's power-on fall (design review D10); at 10 ps d_cosim missed it

WIDTH_CODE = 3            # a width code for decks whose injection is off
TRIM_MID = 128            # trim at which the detector's alignment is measured
SKEW_MID = 128            # the skew code's middle
KGAIN = 0                 # tracking gain k: the fastest setting, 2^-20 of frequency a cycle
WINDOW = 96               # lock window W = 6 N at N = 16, the least the logic takes
FREQ_WINDOW = 16          # reference cycles over which the output frequency is judged: the last, all after pull-in
RUN_CYCLES = 44           # after the EN write: TRACK at 24, then FREQ_WINDOW judged; the lock flag (TRACK + 8 + W) does not fit
# rclk edges from the EN write to TRACK in the benches' warm start: their writes come on every clock, so the
# entry's reciprocals fill only after the last one and BIAS waits for them (doc/registers.md, Warm start);
# inj_en rose 21 edges after EN at tt, ss and ff in the settling pre-runs of e5e5ceb's sign-off, TRACK 3 later
ENABLE_TO_TRACK = 24


# ---- stimulus and waveforms -------------------------------------------------------------------

def regport_stimulus(writes):
    """d_source lines: rst_n, reg_we, reg_addr[7:0], reg_wdata[15:0] (26 bits, MSB first).

    rst_n falls at RESET_EDGE, as a power-on reset does (every domain's flops, the divider count's too,
    reset on that edge even with their clocks still), released half a cycle after the first reference
    edge; then writes [(addr, data)], one a reference cycle, the first taken at rclk edge
    WRITE_START_CYCLES + 1."""
    def vector(rst_n, we, addr, data):
        bits = [rst_n, we] + [(addr >> b) & 1 for b in range(7, -1, -1)] + [(data >> b) & 1 for b in range(15, -1, -1)]
        return " ".join(f"{bit}s" for bit in bits)

    lines = ["* time rst_n reg_we reg_addr[7:0] reg_wdata[15:0]"]
    lines.append(f"0 {vector(1, 0, 0, 0)}")
    lines.append(f"{RESET_EDGE:.6e} {vector(0, 0, 0, 0)}")
    lines.append(f"{REF_DELAY + T_REF / 2:.6e} {vector(1, 0, 0, 0)}")
    for n, (addr, data) in enumerate(writes):
        start = REF_DELAY + (WRITE_START_CYCLES + n) * T_REF + T_REF / 2
        lines.append(f"{start:.6e} {vector(1, 1, addr, data)}")
    end = REF_DELAY + (WRITE_START_CYCLES + len(writes)) * T_REF + T_REF / 2
    lines.append(f"{end:.6e} {vector(1, 0, 0, 0)}")
    return "\n".join(lines) + "\n"


def enable_cycle(writes):
    """The reference edge (counted from the first, 0) whose rclk takes the last write."""
    return WRITE_START_CYCLES + len(writes)


def edges(times, volts, level):
    """Rising crossings of a level (ring_tuning's crossing finder)."""
    return ring_tuning.crossings(times, volts - level)


def all_crossings(t, v):
    """Rising and falling zero crossings of v(t), in time order: (times, +1 rising / -1 falling)."""
    up, down = ring_tuning.crossings(t, v), ring_tuning.crossings(t, -v)
    times = np.concatenate([up, down])
    order = np.argsort(times)
    return times[order], np.concatenate([np.ones(len(up), int), -np.ones(len(down), int)])[order]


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

def warm_start_writes(entries, ratio, width, kgain, window, dual=0, skew=SKEW_MID):
    """The register writes of a warm start (doc/registers.md, section Warm start).

    entries: {N: {"bank", "fine", "gain" (fraction per fine LSB), "trim", "tap" (2 where not given),
    "step_up", "step_dn" (fine LSBs, may be 0), "width" (the width argument where not given)}} measured
    by this bench; the TRIM field takes the tap in bits 9..8 and the trim in bits 7..0. After reset,
    each entry with its width first (a new width clears that entry's trim), then its codes and its trim
    (a TRIM write sets its found bit, which reads back as bit 15; a written bit 15 would be refused as
    out of field), DUAL and SKEW (a SKEW write sets its found bit), the settings, then EN and WARM. A
    bank step of 0, a width of 0 and DUAL 0 are the reset values and are not written, each write
    costing a reference cycle of the deck."""
    writes = []
    for n, entry in sorted(entries.items()):
        code = entry.get("width", width)
        if not 0 <= code <= 7:
            raise ValueError(f"width code {code} of N = {n} does not fit the entry's WIDTH field")
        if code:
            writes.append((8 * n + 6, code))
        gain = int(round(entry["gain"] * 2 ** 28))
        if not 1024 <= gain <= 65535:
            raise ValueError(f"fine gain {entry['gain']:.3g} of N = {n} does not fit the GAIN register")
        tap = entry.get("tap", 2)
        if not (0 <= entry["trim"] <= 255 and 0 <= tap <= 3):
            raise ValueError(f"trim {entry['trim']} and tap {tap} of N = {n} do not fit the TRIM field")
        base = 8 * n
        writes += [(base + 0, entry["bank"]), (base + 1, entry["fine"]), (base + 2, gain),
                   (base + 3, (tap << 8) | entry["trim"])]
        for field, key in ((4, "step_up"), (5, "step_dn")):
            step = int(round(4 * entry.get(key, 0)))
            if not 0 <= step <= 4095:
                raise ValueError(f"{key} {entry[key]} of N = {n} does not fit its field")
            if step:
                writes.append((base + field, step))
    if dual:
        if not 0 <= skew <= 255:
            raise ValueError(f"skew {skew} does not fit the SKEW field")
        writes += [(0x12, 1), (0x13, skew)]
    writes += [(0x03, kgain), (0x04, window), (0x01, ratio), (0x00, 0x0003)]
    return writes


def run_deck(session, writes, cycles_after_enable, name="loop", params=None, minutes=None):
    """benches/loop_top.sp: reset, its release, the writes, then cycles_after_enable reference
    cycles after the edge that takes the EN write. Returns the deck's figures, the kept waveform
    and the times of interest."""
    enable = enable_cycle(writes)
    t_enable = REF_DELAY + enable * T_REF
    tstop = t_enable + cycles_after_enable * T_REF
    twin = tstop - (FREQ_WINDOW + 1) * T_REF
    (session.folder / "regport.txt").write_text(regport_stimulus(writes))
    link_logic(session.folder)
    text = DECK.read_text() + "".join(f".param {k}={v}\n" for k, v in (params or {}).items())
    supplies = ("ref", "ring", "det", "div", "out")
    # ngspice cuts trtol from 7 to 1 where XSPICE A devices are present; kept, since at 7 this deck
    # stops at ff at the first reference edges (notes/failures/loop-bench-charge-tolerance.md)
    text += (".control\n"
             f"tran {TSTEP:.1e} {tstop:.6e} {max(t_enable - T_REF, 0):.6e} {TSTEP:.1e} uic\n"
             "rusage tranpoints\n"
             f"meas tran lock_flag find v(locked) at={tstop:.6e}\n"
             + "".join(f"meas tran i_{s} avg i(v{s}_sup) from={twin:.6e} to={tstop:.6e}\n" for s in supplies)
             + "let tap = v(xtop.p2)-v(xtop.n2)\n"
             "let fine = (" + " + ".join(f"{2 ** b}*v(fine{b})" for b in range(10)) + f")/{session.corner.vdd}\n"
             "let skew = (" + " + ".join(f"{2 ** b}*v(skew{b})" for b in range(8)) + f")/{session.corner.vdd}\n"
             f"wrdata {name}_wave.txt v(clk_out) v(locked) v(oe) tap v(early_odd_r) v(early_odd_f) fine v(div_clk) skew\n"
             ".endc\n")
    try:
        figures = session.run(text, name=name, timeout_minutes=minutes)
    except subprocess.TimeoutExpired:
        raise SimulationFailed(f"{name}: ngspice still running after {minutes} minutes, stopped") from None
    times, columns = ring_tuning._read_wave(session.folder / f"{name}_wave.txt", 9)
    at = {"enable_cycle": enable, "t_enable": t_enable, "tstop": tstop, "twin": twin,
          "points": time_points(session, name)}
    return figures, times, columns, at


# ---- the pulse width the logic chooses ---------------------------------------------------------
# The logic's band search counts the ring at bank 0, fine 0 with injection off and gives each ratio the
# widest width code whose pulse stays within a share of its output period over temperature
# (model/width.py). The benches do the same on their own count at that code in the whole deck's
# loading, and write the code into the entry in the warm start.

def measure_widths(session, name="pulse_width_codes"):
    """Each width code's pulse width (ps), the mean of both edges, from the pulse bench's chain
    (reference buffer, pulse generator, injection gate) at this corner, one reference cycle a code
    at the middle trim and skew."""
    seq = [pulse_timing._codes(w=w) for w in pulse_timing.W_CODES]
    rows = pulse_timing._run_chains(session.worker(name), [("a", None, seq)], len(seq), name)["a"]
    if [row["codes"]["w"] for row in rows] != list(pulse_timing.W_CODES):
        raise SimulationFailed(f"{name}: width codes garbled")
    return [(row["rising"]["width"] + row["falling"]["width"]) / 2 * 1e12 for row in rows]


def fixed_code_speed(session, name="width_speed"):
    """The ring's free-running frequency (Hz) at the logic's fixed code for its speed count (bank 0,
    fine 0, injection off) in the whole deck's loading, and the run's time points."""
    (f,), points = measure_loaded_frequency(session, [(0, 0)], [period_guess(0, 0)], 16, cycles=8,
                                            settle_cycles=4, name=name, width=WIDTH_CODE,
                                            options=WIDTH_SPEED_OPTIONS, lead=WIDTH_SPEED_LEAD)
    return f, points


def logic_width(f_fixed_hz, widths, ratio, limits=width_rule.RESET_LIMITS):
    """The width code that the logic gives ratio N on a ring at f_fixed_hz at its fixed code, and the
    figures to print: the code, its pulse at this corner (ps, and as a share of the output period), the
    speed count that chose it, and 1 when even code 0 is past the limit (the logic's error flag)."""
    try:
        count = width_rule.speed_count(f_fixed_hz)
        code, over = width_rule.choose(count, ratio, limits)
        widths = width_rule.checked_widths(widths)
    except ValueError as exc:
        raise SimulationFailed(f"width rule: {exc}") from exc
    return code, {"width_code": code, "width_ps": widths[code], "width_share": width_rule.share(widths[code], ratio),
                  "width_speed_count": count, "width_fixed_ghz": f_fixed_hz / 1e9, "width_over": int(over)}


def corner_width(session, ratio=16, name="width_speed"):
    """The logic's width code for ratio N at this corner, from a short pulse deck and a short whole-deck
    run at the fixed code. Returns (code, figures)."""
    widths = measure_widths(session)
    f, _ = fixed_code_speed(session.worker(name), name)
    return logic_width(f, widths, ratio)


# ---- the whole deck with its controls held (no logic) ------------------------------------------

def level_sources(values):
    """DC sources at full logic swing: values = {node: 0 or 1}."""
    return "".join(f"vc_{node} {node} 0 {{{int(bit)}*vdd}}\n" for node, bit in values.items())


def control_levels(ratio, width, trim, inj_en, oe=1, bias_en=1, dual=0, skew=SKEW_MID):
    """The logic's static outputs other than bank and fine, as levels."""
    levels = {f"ndiv{b}": (ratio >> b) & 1 for b in range(5)}
    levels |= {f"w{b}": (width >> b) & 1 for b in range(3)}
    levels |= {f"trim{b}": (trim >> b) & 1 for b in range(8)}
    levels |= {f"skew{b}": (skew >> b) & 1 for b in range(8)}
    levels |= {"inj_en": inj_en, "dual": dual, "oe": oe, "bias_en": bias_en}
    return levels


def code_levels(bank, fine):
    return {f"bank{b}": (bank >> b) & 1 for b in range(7)} | {f"fine{b}": (fine >> b) & 1 for b in range(10)}


# DIVIDER AS A LOAD
# For a deck whose figures need the divider's load on p2 but not its count: the divider's own clock
# inverter (3 + 3 fins lvt, as div's first devices) on a stub, and div_clk held low by one fin.
DIVIDER_INPUT = """\
Ndi_p ck0_div p2 vdd_div vdd_div pmos_lvt l=20n nfin=3 asej={3*27e-9*34e-9} adej={3*27e-9*34e-9} psej={3*27e-9+68e-9} pdej={3*27e-9+68e-9}
Ndi_n ck0_div p2 vss vss nmos_lvt l=20n nfin=3 asej={3*27e-9*34e-9} adej={3*27e-9*34e-9} psej={3*27e-9+68e-9} pdej={3*27e-9+68e-9}
cw_ck0_div ck0_div vss {0.15f*cap_scale*wire_scale}
Ndi_hold div_clk vdd_div vss vss nmos_lvt l=20n nfin=1 asej={27e-9*34e-9} adej={27e-9*34e-9} psej={27e-9+68e-9} pdej={27e-9+68e-9}
"""


def divider_input_only(kokinj_text):
    """blocks/kokinj.spice's text with the divider cell replaced by its clock input stage alone."""
    text, count = re.subn(r"(?im)^xdiv\s+p2\s.*\bdiv\s*$", DIVIDER_INPUT.rstrip("\n"), kokinj_text)
    if count != 1:
        raise SimulationFailed(f"kokinj: {count} divider instances on p2, one expected")
    return text


def measure_loaded_frequency(session, codes, periods, ratio, *, cycles, settle_cycles, name, width=WIDTH_CODE,
                             options=STATIC_OPTIONS, lead=4e-9):
    """Free-running frequency of the ring in the whole deck's loading (injection off) at each
    (bank, fine) of codes, stepped in one transient. periods: an upper estimate of each code's
    period. Returns the frequencies and the run's time points."""
    holds = [(settle_cycles + cycles + 2) * p for p in periods]
    starts = list(lead + np.cumsum([0.0] + holds[:-1]))
    tstop = lead + sum(holds)
    text = STATIC_DECK.read_text()
    text += ring_tuning._code_sources(starts, codes)
    text += level_sources(control_levels(ratio, width, TRIM_MID, inj_en=0))
    text += ".ic v(xtop.p0)=0 v(xtop.n0)={vdd}\n" + options
    text += (".control\n"
             f"tran {TSTEP:.1e} {tstop:.6e} 0 {TSTEP:.1e} uic\n"
             "rusage tranpoints\n"
             "let vd = v(xtop.p0)-v(xtop.n0)\n"
             f"wrdata {name}_wave.txt vd\n"
             ".endc\n")
    session.run(text, name=name)
    time, (vd,) = ring_tuning._read_wave(session.folder / f"{name}_wave.txt", 1)
    xs = ring_tuning.crossings(time, vd)
    stops = [start + hold for start, hold in zip(starts, holds)]
    windows = ring_tuning.code_windows(xs, starts, codes, periods, stops, settle_cycles, cycles, name)
    return [cycles / (b - a) for a, b in windows], time_points(session, name)


def stepped_sources(before, after, t_step):
    """Levels that change from `before` to `after` at t_step (20 ps edges); the rest held."""
    lines = []
    for node, b0 in before.items():
        b1 = after.get(node, b0)
        if b1 == b0:
            lines.append(f"vc_{node} {node} 0 {{{int(b0)}*vdd}}\n")
        else:
            lines.append(f"vc_{node} {node} 0 pwl(0 {{{int(b0)}*vdd}} {t_step:.6e} {{{int(b0)}*vdd}} "
                         f"{t_step + 20e-12:.6e} {{{int(b1)}*vdd}})\n")
    return "".join(lines)


REGISTER_TAU = 9e-12      # 20 ps edges (2.2 tau), as the logic's drivers


def clocked_sources(before, after, clock, t_open):
    """Levels that change from `before` to `after` at the first rising crossing of `clock` through vdd/2
    after it has been low past t_open, as the logic's output register takes them at that edge; the rest
    held. Two latches held by their own RC: regarm, set while the clock is low past t_open, and regq, set
    while regarm is and the clock is high; regq_rc (REGISTER_TAU) moves every changed line."""
    def high(node):
        return f"0.5*(1+tanh((v({node})-{{vdd/2}})/0.01))"

    lines = [f"bregarm regarm 0 v = {{vdd}}*max(u(time-{t_open:.6e})*(1-{high(clock)}), {high('regarm_rc')})\n",
             "rregarm regarm regarm_rc 1k\n",
             "cregarm regarm_rc 0 1e-15\n",
             f"bregq regq 0 v = {{vdd}}*max({high('regarm_rc')}*{high(clock)}, {high('regq_rc')})\n",
             "rregq regq regq_rc 1k\n",
             f"cregq regq_rc 0 {REGISTER_TAU / 1e3:.3e}\n"]
    moved = {node: (int(b0), int(after[node])) for node, b0 in before.items() if after.get(node, b0) != b0}
    lines += [f"bc_{node} {node} 0 v = {{{b0}*vdd}} + ({b1 - b0})*v(regq_rc)\n" for node, (b0, b1) in moved.items()]
    return "".join(lines) + level_sources({node: b for node, b in before.items() if node not in moved})


def smp_offsets(t, vd, smp, rise, vdd):
    """Each smp rising edge: the main tap's nearest crossing less the edge (s), and whether the
    reference was high there (a rising-edge smp). Returns (times, offsets, rising)."""
    t_smp = edges(t, smp, vdd / 2)
    xs, _ = all_crossings(t, vd)
    if len(xs) == 0:
        return t_smp, np.full(len(t_smp), math.nan), np.zeros(len(t_smp), bool)
    near = np.array([xs[np.argmin(np.abs(xs - ts))] for ts in t_smp])
    rising = np.interp(t_smp, t, rise) > vdd / 2
    return t_smp, near - t_smp, rising


def crossing_shift(before, after, ratio):
    """How far an offset to the nearest crossing moved (s). The tap crosses every half ring period,
    so an offset carried past a quarter period reads from the crossing on the other side: the
    shift is taken within +-T/4."""
    half = 0.5 / (ratio * F_REF)
    return (after - before + half / 2) % half - half / 2


ALIGN_CYCLES = (7, 5)      # reference cycles at the middle codes, then at the stepped codes
ALIGN_JUDGED = 3           # the last cycles of each part that are judged
TRIM_STEP = 16             # trim codes stepped in the second part
SKEW_STEP = 32             # skew codes stepped in the second part


def measure_alignment(session, bank, fine, ratio, name="top_align", width=WIDTH_CODE):
    """The ring injection-locked by the rising-edge pulses at fixed codes (no tracking), first at
    the middle trim and skew, then at trim + TRIM_STEP and skew + SKEW_STEP: the detector's main
    tap (p1 - n1) crossing against each smp, rising-edge and falling-edge apart.

    A larger trim delays the pulse against smp, and the locked ring with it: the rising-edge
    offset grows by the trim step. A larger skew delays the falling-edge smp: its offset shrinks
    by the skew step (and grows by the trim's shift of the ring). Returns {"dt_r_ps", "dt_f_ps"
    (crossing less smp at the middle codes), "trim_step_ps" (ring delay against smp a trim code),
    "skew_step_ps" (falling smp delay a skew code), "early_r", "early_f" (decisions at the middle
    codes), "freq_error_ppm", "points"}."""
    first, second = ALIGN_CYCLES
    t_step = REF_DELAY + first * T_REF + T_REF / 4
    tstop = REF_DELAY + (first + second) * T_REF
    judged = [(REF_DELAY + (first - ALIGN_JUDGED) * T_REF, REF_DELAY + first * T_REF),
              (tstop - ALIGN_JUDGED * T_REF, tstop)]
    codes = code_levels(bank, fine)
    middle = control_levels(ratio, width, TRIM_MID, inj_en=1)
    stepped = control_levels(ratio, width, TRIM_MID + TRIM_STEP, inj_en=1, skew=SKEW_MID + SKEW_STEP)
    text = STATIC_DECK.read_text()
    text += level_sources(codes) + stepped_sources(middle, stepped, t_step)
    text += ".ic v(xtop.p0)=0 v(xtop.n0)={vdd}\n" + STATIC_OPTIONS
    text += (".control\n"
             f"tran {TSTEP:.1e} {tstop:.6e} {judged[0][0] - T_REF / 2:.6e} {TSTEP:.1e} uic\n"
             "rusage tranpoints\n"
             "let vd = v(xtop.p1)-v(xtop.n1)\n"
             "let vq = v(xtop.p0)-v(xtop.n0)\n"
             f"wrdata {name}_wave.txt vd v(xtop.smp) v(xtop.rise) v(early_odd_r) v(early_odd_f) vq\n"
             ".endc\n")
    session.run(text, name=name)
    t, (vd, smp, rise, early_r, early_f, vq) = ring_tuning._read_wave(session.folder / f"{name}_wave.txt", 6)
    vdd = session.corner.vdd
    t_smp, dt, rising = smp_offsets(t, vd, smp, rise, vdd)
    found = {}
    for part, (a, b) in enumerate(judged):
        inside = (t_smp >= a) & (t_smp < b)
        for edge, mask in (("r", rising), ("f", ~rising)):
            picked = dt[inside & mask]
            if len(picked) < ALIGN_JUDGED - 1 or not np.all(np.isfinite(picked)):
                raise SimulationFailed(f"{name}: {len(picked)} {'rising' if edge == 'r' else 'falling'}-edge smp "
                                       f"offsets in judged part {part + 1}")
            found[(part, edge)] = float(np.mean(picked))
    moved = {edge: crossing_shift(found[(0, edge)], found[(1, edge)], ratio) for edge in ("r", "f")}
    trim_step = moved["r"] / TRIM_STEP
    skew_step = (moved["r"] - moved["f"]) / SKEW_STEP
    first_part = (t_smp >= judged[0][0]) & (t_smp < judged[0][1])
    decisions = {"r": [], "f": []}
    for ts, up in zip(t_smp[first_part], rising[first_part]):
        held = (t > ts + 0.6e-9) & (t < ts + 1.4e-9)
        decisions["r" if up else "f"].append(int(np.mean((early_r if up else early_f)[held]) > vdd / 2))
    ppm, _ = frequency_error_ppm(t, vq, 0.0, ratio, judged[0][0], ALIGN_JUDGED - 1)
    return {"dt_r_ps": found[(0, "r")] * 1e12, "dt_f_ps": found[(0, "f")] * 1e12,
            "trim_step_ps": trim_step * 1e12, "skew_step_ps": skew_step * 1e12,
            "early_r": decisions["r"], "early_f": decisions["f"], "freq_error_ppm": ppm,
            "points": time_points(session, name)}


def preload_codes(found):
    """Trim and skew from an alignment: the trim that puts the rising-edge smp on its crossing,
    then the skew that puts the falling-edge one on its own. Returns (trim, skew, residual_r_ps,
    residual_f_ps) (the rounding's timing errors)."""
    if not found["trim_step_ps"] > 0:
        raise SimulationFailed(f"a larger trim moved the pulse {found['trim_step_ps']:.3g} ps against smp; "
                               f"the pulse generator's interface asks for a later pulse (smp earlier)")
    if not found["skew_step_ps"] > 0:
        raise SimulationFailed(f"a larger skew moved the falling-edge smp {found['skew_step_ps']:.3g} ps; "
                               f"the pulse generator's interface asks for later")
    trim = int(min(max(round(TRIM_MID - found["dt_r_ps"] / found["trim_step_ps"]), 0), 255))
    residual_r = found["dt_r_ps"] + (trim - TRIM_MID) * found["trim_step_ps"]
    skew_error = found["dt_f_ps"] + (trim - TRIM_MID) * found["trim_step_ps"]
    skew = int(min(max(round(SKEW_MID + skew_error / found["skew_step_ps"]), 0), 255))
    residual_f = skew_error - (skew - SKEW_MID) * found["skew_step_ps"]
    if abs(residual_r) > found["trim_step_ps"] or abs(residual_f) > found["skew_step_ps"]:
        raise SimulationFailed(f"the detector's tap crosses {found['dt_r_ps']:.1f} ps after the rising-edge smp "
                               f"and {found['dt_f_ps']:.1f} ps after the falling-edge one; trim {trim} and skew "
                               f"{skew} leave {residual_r:.1f} and {residual_f:.1f} ps (steps "
                               f"{found['trim_step_ps']:.2f} and {found['skew_step_ps']:.2f} ps): out of range")
    return trim, skew, residual_r, residual_f


# ---- the loop bench's flow at one corner -------------------------------------------------------

def period_guess(bank, fine):
    """An upper estimate of the ring's period at a code, good at every corner (ss with everything
    on is the slowest, about 0.8 GHz): period about linear in the load."""
    return 1.25 * (0.23e-9 + 0.0075e-9 * (bank + fine / FINE_PER_BANK))


FINE_PER_BANK = 460       # fine LSBs in one bank code's load, by design (2.3 aF against 1.05 fF a node)


def find_codes(session, ratio, width=WIDTH_CODE):
    """The ring's codes for N f_ref in the whole deck's own loading (injection off).

    One run through the range's ends and its middle, (0, 0), (64, 512), (127, 1023): the period is
    about linear in the load, bank + fine / FINE_PER_BANK, so a straight line through the three
    places the bank. Then two fine codes at that bank and the fine code interpolated between them;
    where it falls outside the fine range the bank moves by the fine codes missing. Returns the
    entry {bank, fine, gain}, the range's ends and the time points spent."""
    target = ratio * F_REF
    ends = [(0, 0), (64, 512), (127, 1023)]
    f_ends, points = measure_loaded_frequency(session, ends, [period_guess(*c) for c in ends], ratio,
                                              cycles=4, settle_cycles=2, name=f"top_range_r{ratio}", width=width)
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
        entry, spent = refine_codes(session, bank, ratio, 1.2 * max(period_at(bank), 1 / target), width=width)
        points += spent
        if 0 <= entry["exact"] <= 1023:
            return entry, {"fmax_hz": f_ends[0], "fmin_hz": f_ends[2]}, points
        move = int(round((entry["exact"] - 512) / FINE_PER_BANK)) or (1 if entry["exact"] > 1023 else -1)
        bank = int(min(max(bank + move, 0), 127))
        if bank in tried:
            raise SimulationFailed(f"N = {ratio}: no bank code holds {target / 1e9:.3f} GHz within its fine range")


def refine_codes(session, bank, ratio, period, step_lsb=128, width=WIDTH_CODE):
    """Two fine codes about mid fine at one bank, and the fine code for N f_ref interpolated
    (more code, more load: slower)."""
    target = ratio * F_REF
    lo, hi = 512 - step_lsb, 512 + step_lsb
    (f_lo, f_hi), points = measure_loaded_frequency(session, [(bank, lo), (bank, hi)], [period] * 2, ratio,
                                                    cycles=16, settle_cycles=4, name=f"top_fine_r{ratio}_b{bank}",
                                                    width=width)
    per_lsb = (f_lo - f_hi) / (hi - lo)
    if per_lsb <= 0:
        raise SimulationFailed(f"fine code does not slow the ring at bank {bank}: {f_lo:.6g} -> {f_hi:.6g} Hz")
    exact = lo + (f_lo - target) / per_lsb
    entry = {"bank": bank, "fine": int(min(max(round(exact), 0), 1023)), "exact": exact, "gain": per_lsb / target,
             "step_up": 0, "step_dn": 0}
    return entry, points


def run_loop(session, ratio=16, cycles_after_enable=RUN_CYCLES, dual=1):
    """Warm start at ratio N from this run's own measurements (width, codes, trim and skew), then
    the loop for a number of reference cycles, with dual-edge injection when dual is 1. The width
    code is the logic's choice from the ring's speed at its fixed code (logic_width). Returns the
    figures of the run and its per-cycle table."""
    widths = measure_widths(session)
    entry, ends, points = find_codes(session, ratio, WIDTH_CODE)
    # the range run's fastest code is the logic's fixed code
    width, width_figures = logic_width(ends["fmax_hz"], widths, ratio)
    align = measure_alignment(session, entry["bank"], entry["fine"], ratio, name=f"top_align_r{ratio}", width=width)
    points += align["points"]
    trim, skew, residual_r, residual_f = preload_codes(align)
    entry["trim"] = trim
    writes = warm_start_writes({ratio: entry}, ratio, width, KGAIN, WINDOW, dual=dual, skew=skew)
    figures, times, columns, at = run_deck(session, writes, cycles_after_enable, name=f"loop_r{ratio}")
    vdd = session.corner.vdd
    clk, locked, oe, tap, early_r, early_f, fine, div_clk, skew_code = columns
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
    ref_edges = REF_DELAY + np.arange(at["enable_cycle"], at["enable_cycle"] + cycles_after_enable + 1) * T_REF
    table = cycle_table(times, tap, ratio, ref_edges)
    flags = [(float(np.interp(e + T_REF / 2, times, locked)) > vdd / 2,
              float(np.interp(e + T_REF / 2, times, oe)) > vdd / 2,
              float(np.interp(e + T_REF / 2, times, fine)),
              float(np.interp(e + T_REF / 2, times, skew_code))) for e in ref_edges[:-1]]
    lock_at = next((k for k, (lk, _, _, _) in enumerate(flags) if lk), -1)
    # each edge's decision, held from its sample until its own next one; read before the next
    # rising edge (both decisions of the cycle are in by then)
    last = ref_edges[-FREQ_WINDOW - 1:-1] + 0.9 * T_REF
    share_r = float(np.mean(np.interp(last, times, early_r) > vdd / 2))
    share_f = float(np.mean(np.interp(last, times, early_f) > vdd / 2))
    decided = ref_edges[:-1] + 0.9 * T_REF
    per_cycle_r = (np.interp(decided, times, early_r) > vdd / 2).astype(int)
    per_cycle_f = (np.interp(decided, times, early_f) > vdd / 2).astype(int)
    # a run too short for the judged cycles to lie in TRACK also gets its error over TRACK alone
    track_cycles = cycles_after_enable - ENABLE_TO_TRACK - 1
    ppm_track = math.nan
    if track_cycles >= 2:
        ppm_track, _ = frequency_error_ppm(times, tap, 0.0, ratio, at["t_enable"] + ENABLE_TO_TRACK * T_REF, track_cycles)
    result = {
        f"freq_error_r{ratio}_ppm": abs(ppm),
        f"judged_from_cycle_r{ratio}": cycles_after_enable - FREQ_WINDOW,
        f"freq_error_track_r{ratio}_ppm": abs(ppm_track),
        f"track_cycles_r{ratio}": track_cycles,
        f"lock_r{ratio}": 1 if figures["lock_flag"] > vdd / 2 else 0,
        f"lock_cycle_r{ratio}": lock_at,
        f"edges_counted_r{ratio}": len(counted),
        f"clk_out_edges_r{ratio}": out_edges,
        f"div_edges_r{ratio}": div_edges,
        f"early_r_share_r{ratio}": share_r,
        f"early_f_share_r{ratio}": share_f,
        f"dual_r{ratio}": dual,
        f"width_code_r{ratio}": width, f"pulse_width_r{ratio}_ps": widths[width],
        f"width_speed_count_r{ratio}": width_figures["width_speed_count"],
        f"width_over_r{ratio}": width_figures["width_over"],
        f"bank_r{ratio}": entry["bank"], f"fine_r{ratio}": entry["fine"],
        f"trim_r{ratio}": trim, f"skew_r{ratio}": skew,
        f"trim_residual_r{ratio}_ps": residual_r, f"skew_residual_r{ratio}_ps": residual_f,
        f"trim_step_r{ratio}_ps": align["trim_step_ps"], f"skew_step_r{ratio}_ps": align["skew_step_ps"],
        f"align_dt_r_r{ratio}_ps": align["dt_r_ps"], f"align_dt_f_r{ratio}_ps": align["dt_f_ps"],
        f"align_early_r_r{ratio}": float(np.mean(align["early_r"])) if align["early_r"] else math.nan,
        f"align_early_f_r{ratio}": float(np.mean(align["early_f"])) if align["early_f"] else math.nan,
        f"fine_end_r{ratio}": flags[-1][2],
        f"skew_end_r{ratio}": flags[-1][3],
        "sim_ref_cycles": at["enable_cycle"] + cycles_after_enable,
        "sim_points": at["points"],
        "calibration_points": points,
        "ring_fmax_ghz": ends["fmax_hz"] / 1e9,
        "ring_fmin_ghz": ends["fmin_hz"] / 1e9,
    }
    if ratio == 16:
        result["power_mw"] = -sum(figures[s] for s in supplies) * vdd * 1e3
        result |= {f"power_{s[2:]}_mw": -figures[s] * vdd * 1e3 for s in supplies}
    rows = [(k, f, p, int(lk), int(o), fc, sk, int(er), int(ef))
            for (k, f, p), (lk, o, fc, sk), er, ef in zip(table, flags, per_cycle_r, per_cycle_f)]
    return result, rows
