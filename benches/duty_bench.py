#!/usr/bin/env python3
import argparse
import math
import os
import random
import resource
import re
import statistics
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import loop_run  # noqa: E402
import ring_tuning  # noqa: E402
from detector_timing import SIGMA_VT_1FIN, _subckt, mismatch_copy  # noqa: E402
from simulate import ROOT, Corner, Session, SimulationFailed, add_run_arguments, apply_run_arguments  # noqa: E402

DECK = ROOT / "benches" / "duty_lock.sp"
KOKINJ = ROOT / "blocks" / "kokinj.spice"
RING = ROOT / "blocks" / "ring.spice"
F_REF = 250e6
RATIO = 16
# The whole deck's largest step. Each seed re-centred at its step, the duty reads low against 1.5 ps
# by 0.009 to 0.014 % at 3 ps and 0.024 to 0.032 % at 4 ps, alike for every seed. At 5 ps it read
# 0.06 to 0.12 % low for six seeds of eight and 0.012 % high for two, which widens the spread
# (notes: duty-bench-step). 4 ps costs 0.84 of 3 ps. With the detectors' clocks held low it runs
# through the reference's edges.
TSTEP = 4e-12
# The free runs only give a seed's frequency against the nominal chain's, both at this step and with
# the reference held low: the ratio holds to 0.8 fine codes of the 3 ps one at tt, ss and ff, at 0.7
# of its cost. At 6 ps it moved 5 codes at ff and cost more there.
FREE_STEP = 5e-12
WIDTH_CODE = 3            # a width code for decks that do not name one; the bench takes the logic's
SKEW_MID = 128
SEEDS = range(1, 33)
FREE_SKIP = 1             # output cycles after a restart before a seed's free run is counted
FREE_CYCLES = 4           # output cycles counted: 6 move the figures by 0.004 % or less
WARM_CYCLES = 2           # reference cycles of the nominal chain's cold start: seeds from 3 differ by 1e-4 %
RESTART_LEAD = 0.25e-9    # a restart's state, this long before a reference edge (reference low): seeds 1 to 6
                          # at tt within 0.003 % of duty of a 0.5 ns lead
SETTLE_CYCLES = 0.25      # a restarted seed settles within the first pulse: 0.012 % of duty from one whole cycle
LOAD_PER_BANK = 460       # fine LSBs in one bank code's load, by design
PHASE_BOUND = math.pi / 2  # a slip of the pi-periodic injection curve moves the phase by pi
COLD_START = ".ic v(xtop.p0)=0 v(xtop.n0)={0.9*vdd} v(xtop.vring)={0.88*vdd}\n"
DRIFT_BOUND = 0.2          # rad over the duty bench's judged cycle: 0.2 % of frequency off lock


# ---- WAVEFORM MEASURES ------------------------------------------------------------------------

def level_crossings(t, v, level):
    """Rising and falling crossings of a level, linearly interpolated: (rising, falling)."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 3 or not np.all(np.isfinite(v)) or np.any(np.diff(t) <= 0):
        raise SimulationFailed("waveform missing, garbled or not in time order")
    above = v >= level
    up = np.nonzero(~above[:-1] & above[1:])[0]
    down = np.nonzero(above[:-1] & ~above[1:])[0]

    def at(i):
        return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
    return at(up), at(down)


def duty_cycle(t, v, level, t_from, t_to):
    """Share of time above level over the whole cycles from the first rising crossing after t_from
    to the first after t_to (so that a span of reference cycles counts each output cycle in it
    once), in %. Returns (duty, cycles)."""
    rising, falling = level_crossings(t, v, level)
    after = rising[rising >= t_to]
    if len(after) == 0:
        raise SimulationFailed(f"no rising edge after {t_to:.4g} s to close the judged cycles")
    r = rising[(rising >= t_from) & (rising <= after[0])]
    if len(r) < 3:
        raise SimulationFailed(f"{len(r)} rising edges between {t_from:.4g} and {t_to:.4g} s: too few to judge a duty")
    high = 0.0
    for a, b in zip(r[:-1], r[1:]):
        f = falling[(falling > a) & (falling < b)]
        if len(f) != 1:
            raise SimulationFailed(f"{len(f)} falling edges in the cycle from {a:.6g} s: not a clock")
        high += f[0] - a
    return 100.0 * high / (r[-1] - r[0]), len(r) - 1


def ring_phase(crossings, ref_edges, ratio):
    """The ring's phase against the reference at each reference edge, radians of the output: the
    ring's cycles counted up to the edge (with the fraction of the cycle in progress) less `ratio`
    a reference cycle. Bounded while locked, walking while not."""
    xs = np.asarray(crossings, dtype=float)
    out = []
    for edge in ref_edges:
        i = int(np.searchsorted(xs, edge))
        if i < 1 or i >= len(xs):
            raise SimulationFailed(f"no ring crossing on both sides of the reference edge at {edge:.6g} s")
        cycles = i - (xs[i] - edge) / (xs[i] - xs[i - 1])
        out.append(cycles)
    out = np.array(out)
    return 2 * math.pi * (out - out[0] - ratio * np.arange(len(out)))


def phase_bounded(phases, bound=PHASE_BOUND):
    """Lock: the phase spans less than `bound` over the judged cycles."""
    phases = np.asarray(phases, dtype=float)
    if len(phases) < 2 or not np.all(np.isfinite(phases)):
        raise SimulationFailed("too few judged reference cycles to tell lock")
    return bool(np.ptp(phases) < bound)


def duty_limits(duties):
    """The worse of the extremes over the seeds and mean -+ 3 sigma: (low, high, mean, sigma)."""
    duties = [float(d) for d in duties]
    if len(duties) < 2 or not all(math.isfinite(d) for d in duties):
        raise SimulationFailed(f"duty over seeds missing or not a number: {duties}")
    mean, sigma = statistics.fmean(duties), statistics.stdev(duties)
    return min(min(duties), mean - 3 * sigma), max(max(duties), mean + 3 * sigma), mean, sigma


def read_wave(path, columns):
    """wrdata columns (time, value) per vector: time and the value columns."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SimulationFailed(f"{path}: {error}") from None
    if data.shape[0] < 10 or data.shape[1] != 2 * columns:
        raise SimulationFailed(f"{path}: not a waveform of {columns} vectors")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


# ---- MISMATCH COPIES --------------------------------------------------------------------------

def ring_copy(cells, seed, suffix):
    """blocks/ring.spice's ring renamed RING_SUFFIX with every device given delvtrand: each stage its
    own mismatch copy of dcell (DCELL_SUFFIXXSK), and each bank and fine unit instance its own normal
    draws (their switch's fins are an instance parameter, so the draw is scaled inside the copied
    unit)."""
    rng = random.Random(f"{seed}/ring")
    text = RING.read_text()
    ring = re.search(r"(?ims)^\.subckt\s+ring\s.*?^\.ends\b[^\n]*", text).group(0)
    ring = re.sub(r"(?im)^(\.subckt\s+)ring\b", rf"\g<1>ring_{suffix}", ring)
    out = []

    def stage(match):
        # stage 0 keeps the draw that one copy once gave all four stages
        name = match.group(1).lower()
        out.append(mismatch_copy(cells, "dcell", f"{seed}/dcell" + ("" if name == "xs0" else f"/{name}"),
                                 suffix + name))
        return f"{match.group(1)}{match.group(2)}dcell_{suffix}{name}"
    ring = re.sub(r"(?im)^(x\S+)(\s.*\s)dcell[ \t]*$", stage, ring)
    if len(out) != 4:
        raise SimulationFailed(f"{RING}: {len(out)} dcell stages, the ring has four")
    for unit in ("bankunit", "fineunit"):
        body = re.search(rf"(?ims)^\.subckt\s+{unit}\s.*?^\.ends\b[^\n]*", cells)
        if not body:
            raise SimulationFailed(f"no .subckt {unit} in the netlist")
        lines, k = body.group(0).split("\n"), 0
        lines[0] = re.sub(rf"(?i)^(\.subckt\s+){unit}\b", rf"\g<1>{unit}_{suffix}", lines[0])
        for i, line in enumerate(lines):
            if re.match(r"(?i)^[nm]\S*\s", line) and re.search(r"(?i)\s[np]mos_\w+", line):
                fins = re.search(r"(?i)\bnfin\s*=\s*(\{[^}]*\}|[0-9.]+)", line).group(1).strip("{}")
                k += 1
                lines[i] = line + f" delvtrand={{z{k}*{SIGMA_VT_1FIN}/sqrt({fins})}}"
        params = " ".join(f"z{j}=0" for j in range(1, k + 1))
        lines.insert(-1, f".param {params}")
        out.append("\n".join(lines))

        def draw(match, count=k):
            draws = " ".join(f"z{j}={rng.gauss(0.0, 1.0):.5f}" for j in range(1, count + 1))
            return f"{unit}_{suffix} {match.group(1)} {draws}"
        ring = re.sub(rf"(?im)\b{unit}\s+(.*)$", draw, ring)
    return "\n".join(out) + "\n" + ring + "\n"


# ---- THE DECK ---------------------------------------------------------------------------------
# The whole deck (blocks/kokinj.spice) with every ring node's gates as the product has them: both
# detectors' input pairs, the divider's clock input, the output buffer and the dummy gates. The duty
# needs the divider only as p2's load, so its clock input stage stands in for it. The
# detectors' clocks are held low (precharged, as for all but tens of ps a reference cycle): clocked
# by smp at the fixed 3 ps step, the transient stops as their latches regenerate
# (notes: duty-detector-regeneration-stop). Held idle, each stands as the devices on its inputs,
# each with its own draw: a quarter less time a run, the same duty (notes: duty-bench-ci-cost).

def ports(cells, name):
    found = re.search(rf"(?im)^\.subckt\s+{name}\s+(.*(?:\n\+.*)*)", cells)
    if not found:
        raise SimulationFailed(f"no .subckt {name} in the netlist")
    return [word for word in found.group(1).replace("\n+", " ").split() if "=" not in word]


def has_dual(cells):
    return "dual" in ports(cells, "pulsegen")


def idle_detector(text):
    """A detector subcircuit held idle (clock low, precharged) as the devices that load its inputs:
    the devices gated by an input other than the clock, and the clock's devices on their channels
    (tail and precharge), each with its own draw as given; each output held low through 1 kohm. The
    latch, its write stage and the clock's own chain load no input while the clock stays low."""
    lines = text.strip().split("\n")
    if not re.match(r"(?i)^\.subckt\s", lines[0]):
        raise SimulationFailed("a detector subcircuit without its header")
    pins = lines[0].split()[2:]
    clk, vss = pins[0], pins[-1]
    outputs = [pin for pin in pins if pin.lower().startswith("early")]
    inputs = set(pins[1:-2]) - set(outputs)
    devices = [line for line in lines if re.match(r"(?i)^[nm]\S*\s", line)]
    kept = [line for line in devices if line.split()[2] in inputs]
    channels = {node for line in kept for node in (line.split()[1], line.split()[3])} - set(pins[-2:])
    kept += [line for line in devices if line.split()[2] == clk and {line.split()[1], line.split()[3]} & channels]
    if not kept or not outputs:
        raise SimulationFailed(f"a detector with {len(kept)} devices on its inputs {sorted(inputs)}")
    held = [f"Ridle_{pin} {pin} {vss} 1k" for pin in outputs]
    return "\n".join([lines[0]] + [line for line in devices if line in kept] + held + [".ends"]) + "\n"


def whole_copy(cells, seed=None):
    """The whole deck's subcircuit as kokinj_nominal (seed None) or kokinj_sSEED, its detectors'
    clocks tied to vss and its divider cut to its clock input stage (loop_run.divider_input_only).
    A seed's copy instantiates its own mismatch copy of every cell (each detector its own) and gives
    each dummy gate and each device of the divider's input stage its own delvtrand. Returns (text,
    subcircuit name)."""
    if ports(cells, "bbpd")[0] != "clk":
        raise SimulationFailed("bbpd's first port is not clk: the bench cannot hold it low")
    block = re.search(r"(?ims)^\.subckt\s+kokinj\s.*?^\.ends\b[^\n]*", loop_run.divider_input_only(KOKINJ.read_text()))
    if not block:
        raise SimulationFailed(f"no .subckt kokinj in {KOKINJ}")
    suffix = f"s{seed}" if seed is not None else None
    name = f"kokinj_{suffix or 'nominal'}"
    rng = random.Random(f"{seed}/dummies")
    # the input stage draws as the divider cell's first devices did, the dummy gates as before
    divider, divider_rng = set(loop_run.DIVIDER_INPUT.split("\n")), random.Random(f"{seed}/div")
    lines = block.group(0).replace("\n+", " ").split("\n")
    lines[0] = re.sub(r"(?i)^(\.subckt\s+)kokinj\b", rf"\g<1>{name}", lines[0])
    parts, held = [], 0
    for i, line in enumerate(lines[1:], 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0] in "xX":
            cell = words[-1]
            if cell == "bbpd":
                words[1], held = "vss", held + 1
                if suffix is None:
                    if held == 1:
                        parts.append(idle_detector(re.sub(r"(?i)^(\.subckt\s+)bbpd\b", r"\g<1>bbpd_idle",
                                                          _subckt(cells, "bbpd"))))
                    words[-1] = "bbpd_idle"
            if suffix is not None:
                if cell == "ring":
                    parts.append(ring_copy(cells, seed, suffix))
                    words[-1] = f"ring_{suffix}"
                elif cell == "bbpd":
                    own = suffix + words[0][len("xbbpd_"):]
                    parts.append(idle_detector(mismatch_copy(cells, cell, f"{seed}/{words[0]}", own)))
                    words[-1] = f"{cell}_{own}"
                else:
                    parts.append(mismatch_copy(cells, cell, f"{seed}/{cell}", suffix))
                    words[-1] = f"{cell}_{suffix}"
            lines[i] = " ".join(words)
        elif words[0][0] in "nN" and suffix is not None:
            nfin = re.search(r"(?i)\bnfin\s*=\s*([0-9.]+)", line)
            if not nfin:
                raise SimulationFailed(f"kokinj: device without nfin: {line}")
            draw = (divider_rng if line in divider else rng).gauss(0.0, SIGMA_VT_1FIN / math.sqrt(float(nfin.group(1))))
            lines[i] = line + f" delvtrand={draw:.6f}"
    if held != 2:
        raise SimulationFailed(f"kokinj holds {held} detectors, the bench expects two")
    return "".join(parts) + "\n".join(lines) + "\n", name


def top_line(name):
    """The chain's instance: signal and supply ports by their own names, vss on ground, every other
    port (the logic's static outputs) on a node c_PORT that a source holds."""
    kokinj = KOKINJ.read_text()
    words = []
    for port in ports(kokinj, "kokinj"):
        if re.fullmatch(r"(bank|fine)\d+|vdd_\w+|ref_in|clk_out|div_clk|rclk|early_\w+", port):
            words.append(port)
        elif port == "vss":
            words.append("0")
        else:
            words.append(f"c_{port}")
    return "xtop " + " ".join(words) + f" {name}\n"


def control_sources(width, dual, inject):
    """The logic's static outputs other than the codes: ratio 16, the width code, the middle trim and
    skew, injection on or off, the output and the bias enabled."""
    levels = loop_run.control_levels(RATIO, width, loop_run.TRIM_MID, inj_en=int(bool(inject)), dual=int(bool(dual)),
                                     skew=SKEW_MID)
    wanted = {port for port in ports(KOKINJ.read_text(), "kokinj")
              if not re.fullmatch(r"(bank|fine)\d+|vdd_\w+|vss|ref_in|clk_out|div_clk|rclk|early_\w+", port)}
    if set(levels) != wanted:
        raise SimulationFailed(f"kokinj's control ports {sorted(wanted ^ set(levels))} have no level or no port")
    return "".join(f"Vc_{node} c_{node} 0 {{{bit}*vdd}}\n" for node, bit in levels.items())


def deck_text(session, seed=None, *, dual=False, inject=True, levels=None, sources="", control="", width=WIDTH_CODE,
              cold=True):
    """A deck of one chain: nominal (seed None) or the seed's copy. levels: {node: 0/1} held by sources;
    cold: the ring started with one side of stage 0 low (else `sources` carries the restart)."""
    cells = Path(session.netlist).read_text()
    copies, name = whole_copy(cells, seed)
    title, body = DECK.read_text().split("\n", 1)
    lines = top_line(name) + control_sources(width, dual, inject)
    lines += "".join(f"Vl_{node} {node} 0 {{{bit}*vdd}}\n" for node, bit in (levels or {}).items())
    return (title + "\n" + copies + body + lines + (COLD_START if cold else "") + sources
            + ".control\n" + control + ".endc\n.end\n")


def code_levels(bank, fine):
    return {f"bank{b}": (bank >> b) & 1 for b in range(7)} | {f"fine{b}": (fine >> b) & 1 for b in range(10)}


# ---- CODES NEAR N F_REF IN THE BENCH'S OWN LOADING --------------------------------------------

def free_run(session, codes, periods, *, settle, cycles, name, params=None, width=WIDTH_CODE):
    """Free-running frequency of the nominal chain (injection off) at each code, stepped in one
    transient. Returns the frequencies."""
    holds = [(settle + cycles + 1.5) * p for p in periods]
    lead = 2e-9
    starts = list(lead + np.cumsum([0.0] + holds[:-1]))
    tstop = lead + sum(holds)
    control = (f"tran {TSTEP:.1e} {tstop:.6e} 0 {TSTEP:.1e} uic\n"
               "let vd = v(xtop.p0)-v(xtop.n0)\n"
               f"wrdata {name}_wave.txt vd\n")
    session.run(deck_text(session, inject=False, sources=ring_tuning._code_sources(starts, codes), control=control,
                          width=width), params=params, name=name)
    t, (vd,) = read_wave(session.folder / f"{name}_wave.txt", 1)
    xs = ring_tuning.crossings(t, vd)
    stops = [start + hold for start, hold in zip(starts, holds)]
    windows = ring_tuning.code_windows(xs, starts, codes, periods, stops, settle, cycles, name)
    return [cycles / (b - a) for a, b in windows]


def probe_codes(session, params=None, workers=2):
    """The nominal chain's free run at bank 0 and bank 32, fine 0, side by side: bank 0, fine 0 is the
    logic's fixed code for its speed count (divider at 16, injection off), counted as the loop bench
    counts it (four cycles settled, eight counted); bank 32 only places the bank search. Returns the two
    frequencies."""
    def one(job):
        k, codes, period, settle, cycles = job
        return free_run(session.worker(f"codes_probe{k}"), [codes], [period], settle=settle, cycles=cycles,
                        name="codes_probe", params=params)[0]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, [(0, (0, 0), 1 / 3.5e9, 4, 8), (1, (32, 0), 1 / 2.2e9, 1, 4)]))


def find_codes(session, f_hz, f_probe, params=None, workers=2, width=WIDTH_CODE, rounds=3):
    """(bank, fine) for f_hz in this bench's loading, two runs at a time: the two probes at fine 0 place
    the bank (the period is about linear in the load), then the two nearest bank codes at both fine
    ends make a tuning table for ring_tuning.codes_for. Where neither holds f_hz (at ff the period
    bends over the probes' 32 bank codes), the line through the measured points nearest f_hz places the
    next pair, up to `rounds` pairs. Each code settles one cycle and is counted over four: the
    seeds' re-centring corrects the nominal codes, and the fine slope needs no more. Returns the codes
    and the table."""
    def runs(jobs, name):
        def one(job):
            k, (codes, periods) = job
            return free_run(session.worker(f"{name}{k}"), codes, periods, settle=1, cycles=4, name=name,
                            params=params, width=width)
        with ThreadPoolExecutor(max_workers=workers) as pool:
            return [f for found in pool.map(one, enumerate(jobs)) for f in found]

    points = {0: 1 / f_probe[0], 32 * LOAD_PER_BANK: 1 / f_probe[1]}     # load in fine LSBs: period
    table = {"f_fine0_hz": [math.nan] * ring_tuning.BANK_CODES, "f_fine1023_hz": [math.nan] * ring_tuning.BANK_CODES,
             "fine": []}
    found = []
    for k in range(rounds):
        nearest = sorted(points, key=lambda load: abs(points[load] - 1 / f_hz))[:2]
        slope, offset = np.polyfit(nearest, [points[load] for load in nearest], 1)
        x = (1 / f_hz - offset) / slope / LOAD_PER_BANK                  # bank codes, fine 0
        if slope <= 0 or not -1023 / LOAD_PER_BANK <= x <= ring_tuning.BANK_CODES:
            raise SimulationFailed(f"{f_hz / 1e9:.3f} GHz is outside the ring's range (measured: {points})")
        bank = int(min(max(round(x - 0.5 * 1023 / LOAD_PER_BANK), 0), ring_tuning.BANK_CODES - 2))
        near = [bank, bank + 1] if x - 0.5 * 1023 / LOAD_PER_BANK >= bank else [max(bank - 1, 0), max(bank - 1, 0) + 1]
        jobs = []
        for n in near:
            codes = [(n, 0), (n, ring_tuning.FINE_FULL)]
            jobs.append((codes, [1.05 * (offset + slope * (c * LOAD_PER_BANK + m)) for c, m in codes]))
        found = runs(jobs, f"codes_near{k}_" if k else "codes_near")
        for (n, m), f in zip([c for codes, _ in jobs for c in codes], found):
            table["f_fine0_hz" if m == 0 else "f_fine1023_hz"][n] = f
            points[n * LOAD_PER_BANK + m] = 1 / f
        if any(table["f_fine1023_hz"][n] <= f_hz <= table["f_fine0_hz"][n] for n in near):
            return ring_tuning.codes_for(table, f_hz), table
    raise SimulationFailed(f"no measured bank code holds {f_hz / 1e9:.3f} GHz in its fine range: {found}")


# ---- EACH SEED RE-CENTRED AS THE LOOP DOES ---------------------------------------------------
# Mismatch moves the free-running frequency at fixed codes by up to the locking range (-1.0 to +1.3 %
# of the nominal chain over the 32 seeds at tt, ss and ff in signoff sim of 08c1a2c; 2 % on the cells
# before the bias change, where such a seed slipped by pi every reference cycle), and an off-centre
# seed locks at another phase. The product's loop keeps each part's ring centred, so each seed gets
# its own codes.

def seed_free_run(session, codes, seed, state, *, dual, width, cycles=FREE_CYCLES, skip=FREE_SKIP, step=FREE_STEP,
                  name="free"):
    """Free-running frequency of a seed's chain (injection off) at `codes`, restarted from the nominal
    state (operating point solved with the nodes held), over `cycles` output cycles after the first `skip`.
    The reference stays low, as in the state: at 6 ps its first edge stopped the run at ff ("timestep too
    small" on ref_in)."""
    tstop = (skip + cycles + 1.5) / (RATIO * F_REF)
    control = (f"tran {step:.1e} {tstop:.6e} 0 {step:.1e}\n"
               "let vd = v(xtop.p0)-v(xtop.n0)\n"
               f"wrdata {name}_wave.txt vd\n")
    text = deck_text(session, seed, dual=dual, inject=False, levels=code_levels(*codes),
                     sources=restart_ic(state), control=control, width=width, cold=False)
    session.run(text, params={"tref0": f"{2 * tstop:.3g}"}, name=name)
    t, (vd,) = read_wave(session.folder / f"{name}_wave.txt", 1)
    xs = ring_tuning.crossings(t, vd)
    xs = xs[xs > skip / (RATIO * F_REF)]
    if len(xs) < cycles + 1:
        raise SimulationFailed(f"{name}: {len(xs)} ring cycles after the restart, {cycles + 1} needed (ring stopped?)")
    return cycles / (xs[cycles] - xs[0])


def recentred_codes(codes, table, f_nominal, f_seed, target):
    """A seed's codes: the nominal chain's codes moved by the load that brings the seed's free run to
    `target`. f_nominal and f_seed: both chains' free runs at `codes`; the period is about linear in the
    load (LOAD_PER_BANK fine LSBs a bank code), its slope from the table's fine range at that bank code.
    The fine word stays within 0..1023, the bank code moving by whole steps."""
    bank, fine = int(codes[0]), int(codes[1])
    values = [f_nominal, f_seed, target]
    if not all(isinstance(v, (int, float)) and math.isfinite(v) and v > 0 for v in values):
        raise SimulationFailed(f"free-running frequencies missing or not a number: {values}")
    f0, f1023 = table["f_fine0_hz"][bank], table["f_fine1023_hz"][bank]
    if not (math.isfinite(f0) and math.isfinite(f1023) and f0 > f1023 > 0):
        raise SimulationFailed(f"no fine range measured at bank code {bank}: {f0}, {f1023}")
    slope = (1 / f1023 - 1 / f0) / ring_tuning.FINE_FULL          # s of period per fine LSB
    # the seed runs at f_seed / f_nominal of the nominal chain at any code
    load = bank * LOAD_PER_BANK + fine + ((f_seed / f_nominal) / target - 1 / f_nominal) / slope
    new_bank = bank
    while load - new_bank * LOAD_PER_BANK > ring_tuning.FINE_FULL and new_bank < ring_tuning.BANK_CODES - 1:
        new_bank += 1
    while load - new_bank * LOAD_PER_BANK < 0 and new_bank > 0:
        new_bank -= 1
    new_fine = int(round(load - new_bank * LOAD_PER_BANK))
    if not 0 <= new_fine <= ring_tuning.FINE_FULL:
        raise SimulationFailed(f"the seed's ring at {f_seed / 1e9:.4f} GHz is beyond the codes' reach")
    return new_bank, new_fine


# ---- LOCKED RUNS ------------------------------------------------------------------------------

def read_state(path):
    """Node voltages at the last point of an ascii raw file: {node: volts}."""
    try:
        text = Path(path).read_text(errors="replace")
        head, values = text.split("\nValues:\n", 1)
        names = re.findall(r"(?m)^\s+(\d+)\s+(\S+)\s+(\S+)\s*$", head.split("Variables:", 1)[1])
        points = int(re.search(r"No\. Points:\s*(\d+)", head).group(1))
        numbers = [float(x) for x in values.split()]
    except (OSError, ValueError, IndexError, AttributeError) as error:
        raise SimulationFailed(f"{path}: not an ascii raw file ({error})") from None
    width = len(names) + 1                      # each point starts with its index
    if points < 1 or len(numbers) != points * width:
        raise SimulationFailed(f"{path}: {len(numbers)} numbers for {points} points of {len(names)} vectors")
    last = numbers[(points - 1) * width + 1:]
    state = {}
    for (_, name, kind), value in zip(names, last):
        node = re.fullmatch(r"v\((.*)\)", name)
        if kind == "voltage" and node and "#" not in node.group(1) and math.isfinite(value):
            state[node.group(1)] = value
    if len(state) < 10:
        raise SimulationFailed(f"{path}: only {len(state)} node voltages")
    return state


def restart_ic(state):
    """.ic lines of a restart from `state`: every node but those a source drives (codes, controls) and
    the nodes inside the ring's bank and fine units, whose switches follow the codes; the operating
    point solves those."""
    lines = [f".ic v({node})={value:.6g}\n" for node, value in state.items()
             if not re.fullmatch(r"(?i)(bank|fine)\d+|c_\w+|xtop\.xring\.x[bf][^.]*\..*", node)]
    return "".join(lines)


def warm_state(session, codes, *, cycles, fref=F_REF, dual=False, width=WIDTH_CODE, name="warm", params=None):
    """The nominal chain injection-locked from a cold start for `cycles` reference cycles, stopped
    RESTART_LEAD before a reference edge: its node voltages there."""
    tref0 = 1e-9
    t_stop = tref0 + cycles / fref - RESTART_LEAD
    control = ("set filetype=ascii\n"
               f"tran {TSTEP:.1e} {t_stop:.6e} {t_stop - 2 * TSTEP:.6e} {TSTEP:.1e} uic\n"
               f"write {name}.raw\n")
    text = deck_text(session, None, dual=dual, levels=code_levels(*codes), control=control, width=width)
    session.run(text, params=(params or {}) | {"fref": f"{fref:.9g}", "tref0": f"{tref0:.3g}"}, name=name)
    return read_state(session.folder / f"{name}.raw")


def locked_run(session, codes, seed=None, *, settle_cycles, judge_cycles, fref=F_REF, dual=False, state=None,
               keep=None, bound=DRIFT_BOUND, width=WIDTH_CODE, name, params=None):
    """The chain injection-locked at fixed codes for settle + judge reference cycles, from a cold start
    or from `state` (node voltages RESTART_LEAD before a reference edge). Returns the clk_out duty
    over the judged cycles (%), the ring's phase at each judged reference edge (radians of the output),
    lock (phase bounded), the output frequency, the injection pulses' widths at half swing, the run's
    step count, and with `keep` (node names) their voltages RESTART_LEAD before the last judged
    reference edge, a state for the next run."""
    tref0 = RESTART_LEAD if state else 1e-9
    t_from = tref0 + settle_cycles / fref
    tstop = t_from + judge_cycles / fref + 0.3e-9       # an output cycle and more past the last edge
    # From a state, the operating point is solved with the nodes held at it (no uic), so that the
    # devices' internal nodes, which .ic cannot set, start consistent with their terminals.
    control = (f"tran {TSTEP:.1e} {tstop:.6e} {t_from - 0.5e-9:.6e} {TSTEP:.1e}{'' if state else ' uic'}\n"
               "rusage tranpoints\n"
               "let vd = v(xtop.p0)-v(xtop.n0)\n"
               f"wrdata {name}_wave.txt vd v(clk_out) v(xtop.pulse)\n")
    keep = list(keep or [])
    t_keep = t_from + judge_cycles / fref - RESTART_LEAD
    control += "".join(f"meas tran keep{k} find v({node}) at={t_keep:.6e}\n" for k, node in enumerate(keep))
    start = restart_ic(state or {})
    text = deck_text(session, seed, dual=dual, levels=code_levels(*codes), sources=start, control=control,
                     width=width, cold=not state)
    values = (params or {}) | {"fref": f"{fref:.9g}", "tref0": f"{tref0:.3g}"}
    held = bool(state)
    try:
        figures = session.run(text, params=values, name=name)
    except SimulationFailed:
        if not state:
            raise
        # no operating point with the nodes held: start from the state as it is (the internal nodes
        # then start at 0 V and kick the ring, which may slip by pi)
        held = False
        figures = session.run(text.replace(f"{TSTEP:.1e}\nrusage", f"{TSTEP:.1e} uic\nrusage", 1), params=values,
                              name=name)
    t, (vd, clk, pulse) = read_wave(session.folder / f"{name}_wave.txt", 3)
    ref_edges = tref0 + np.arange(settle_cycles, settle_cycles + judge_cycles + 1) / fref
    xs = ring_tuning.crossings(t, vd)
    phases = ring_phase(xs, ref_edges, RATIO)
    duty, cycles = duty_cycle(t, clk, session.corner.vdd / 2, ref_edges[0], ref_edges[-1])
    rising, _ = level_crossings(t, clk, session.corner.vdd / 2)
    r = rising[(rising >= ref_edges[0]) & (rising <= ref_edges[-1])]
    log = (session.folder / f"{name}.log").read_text(errors="replace")
    points = re.search(r"Transient timepoints\s*=\s*(\d+)", log)
    up, down = level_crossings(t, pulse, session.corner.vdd / 2)
    widths = [float(down[down > u][0] - u) for u in up if np.any(down > u)]
    saved = {}
    for k, node in enumerate(keep):
        value = figures.get(f"keep{k}", math.nan)
        if not math.isfinite(value):
            raise SimulationFailed(f"{name}: no voltage of {node} at the state's instant")
        saved[node] = value
    return {"duty_pct": duty, "cycles": cycles, "phases": phases, "locked": phase_bounded(phases, bound),
            "freq_hz": (len(r) - 1) / (r[-1] - r[0]), "points": int(points.group(1)) if points else -1,
            "pulse_widths": widths, "state": saved, "held_start": held}


# ---- THE BENCH --------------------------------------------------------------------------------

def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def note(text):
    print(f"# {text}", flush=True)


def core_minutes():
    """Processor time of the bench's finished ngspice runs, in minutes of one core."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (used.ru_utime + used.ru_stime) / 60


def duty_bench(session, seeds=SEEDS, warm_cycles=WARM_CYCLES, settle_cycles=SETTLE_CYCLES, judge_cycles=1, workers=2,
               dual=None):
    started = time.time()
    if dual is None:
        dual = has_dual(Path(session.netlist).read_text())
    target = RATIO * F_REF
    with ThreadPoolExecutor(max_workers=workers) as pool:
        widths = pool.submit(loop_run.measure_widths, session)
        f_probe = probe_codes(session, workers=max(workers - 1, 1))
        width, figures = loop_run.logic_width(f_probe[0], widths.result(), RATIO)
    for name, value in figures.items():
        say(name, value)
    codes, table = find_codes(session, target, f_probe, workers=workers, width=width)
    say("bank", codes[0])
    say("fine", codes[1])
    say("codes_minutes", (time.time() - started) / 60)
    begun = time.time()
    state = warm_state(session.worker("warm"), codes, cycles=warm_cycles, dual=dual, width=width)
    say("warm_minutes", (time.time() - begun) / 60)
    # the nominal chain at the locked runs' step, for the codes, and at the free runs' step, for the ratio
    with ThreadPoolExecutor(max_workers=workers) as pool:
        f_nominal, f_nominal_free = pool.map(
            lambda step: seed_free_run(session.worker(f"free{step * 1e12:g}ps"), codes, None, state, dual=dual,
                                       width=width, step=step), [TSTEP, FREE_STEP])
    say("nominal_free_error_pct", 100 * (f_nominal / target - 1))
    say("setup_core_minutes", core_minutes())

    def run(seed):
        worker = session.worker(f"seed{seed}")
        begun = time.time()
        ratio = seed_free_run(worker, codes, seed, state, dual=dual, width=width) / f_nominal_free
        own = recentred_codes(codes, table, f_nominal, ratio * f_nominal, target)
        out = locked_run(worker, own, seed, settle_cycles=settle_cycles, judge_cycles=judge_cycles, dual=dual,
                         state=state, width=width, name="duty")
        out |= {"seconds": time.time() - begun, "free_error_pct": 100 * (ratio - 1), "codes": own}
        note(f"seed {seed}: free run {out['free_error_pct']:+.3f} % of the nominal chain's, codes {own}, "
             f"duty {out['duty_pct']:.3f} %, phase span {np.ptp(out['phases']):.3f} rad"
             + ("" if out["held_start"] else ", restarted with uic"))
        return seed, out

    with ThreadPoolExecutor(max_workers=workers) as pool:
        done = dict(pool.map(run, list(seeds)))
    spread = [done[s]["free_error_pct"] for s in seeds]
    say("seed_free_low_pct", min(spread))
    say("seed_free_high_pct", max(spread))
    say("seeds_uic_restart", sum(not d["held_start"] for d in done.values()))
    duties = [done[s]["duty_pct"] for s in seeds]
    low, high, mean, sigma = duty_limits(duties)
    unlocked = [s for s in seeds if not done[s]["locked"]]
    say("duty_low_pct", low)
    say("duty_high_pct", high)
    say("duty_min_pct", min(duties))
    say("duty_max_pct", max(duties))
    say("duty_mean_pct", mean)
    say("duty_sigma_pct", sigma)
    say("seeds", len(duties))
    say("judged_output_cycles", min(d["cycles"] for d in done.values()))
    say("phase_drift_worst_rad", max(float(np.ptp(d["phases"])) for d in done.values()))
    say("seeds_unlocked", len(unlocked))
    say("seed_minutes_mean", statistics.fmean(d["seconds"] for d in done.values()) / 60)
    say("dual", int(bool(dual)))
    say("workers", workers)
    say("core_minutes", core_minutes())
    if unlocked:
        raise SimulationFailed(f"not locked over the judged cycles: {unlocked}")
    return 0


def open_session(corner_name, mode, folder=None):
    """Under signoff its work folder and corner; from the command line the corner given and `folder`
    (build/dev/benches/MODE-CORNER unless told)."""
    if corner_name:
        corner = Corner.from_limits(corner_name)
        return Session(folder or ROOT / "build" / "dev" / "benches" / f"{mode}-{corner.name}", corner)
    if "SIGNOFF_HEADER" in os.environ:
        return Session()
    raise SystemExit("no $SIGNOFF_HEADER: run under signoff, or give --corner")


def main(argv=None):
    parser = argparse.ArgumentParser(description="output duty at 4 GHz under mismatch, ring and outbuf locked")
    parser.add_argument("--corner", help="run from the command line at this corner (not under signoff)")
    parser.add_argument("--seeds", type=int, default=len(SEEDS))
    parser.add_argument("--warm", type=int, default=WARM_CYCLES, help="reference cycles of the nominal cold start")
    parser.add_argument("--settle", type=float, default=SETTLE_CYCLES, help="reference cycles from the first edge "
                        "after a restart to the judged ones")
    parser.add_argument("--judge", type=int, default=1, help="reference cycles judged")
    parser.add_argument("--dual", type=int, choices=(0, 1), help="injection mode (default: dual-edge where the "
                        "pulsegen has a dual port)")
    parser.add_argument("--folder", type=Path, help="work folder with --corner (build/dev/benches/duty-CORNER unless "
                        "told)")
    add_run_arguments(parser)
    args = parser.parse_args(argv)
    apply_run_arguments(args)
    session = open_session(args.corner, "duty", args.folder)
    note(f"duty bench at corner {session.corner.name}, work folder {session.folder}")
    started = time.time()
    try:
        status = duty_bench(session, range(1, args.seeds + 1), args.warm, args.settle, args.judge, dual=args.dual)
    except (SimulationFailed, FileNotFoundError, ValueError) as error:
        print(f"Error: duty bench stopped: {error}", file=sys.stderr)
        return 1
    say("bench_minutes", (time.time() - started) / 60)
    return status


if __name__ == "__main__":
    sys.exit(main())
