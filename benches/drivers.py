#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from simulate import (PDK, ROOT, Session, SimulationFailed, add_run_arguments,  # noqa: E402
                      apply_run_arguments, corner_from_arguments, add_crossing_arguments)

LOAD_DECK = ROOT / "benches" / "driver_load.sp"
CELL_DECK = ROOT / "benches" / "driver_cell.sp"

# The logic maps to the kit's regular-threshold cells (rtl/map/logic_map.sh), so its buffers are these.
KIT = PDK / "asap7" / "netlist" / "asap7sc7p5t_28_R.cdl"
KIT_SUFFIX = "_ASAP7_75t_R"
BUFFERS = ("BUFx2", "BUFx3", "BUFx4", "BUFx4f", "BUFx5", "BUFx6f", "BUFx8", "BUFx10", "BUFx12", "BUFx12f",
           "BUFx16f", "BUFx24")

# The logic's outputs to the analog side, in kokinj's port order; each leaves the output register on rclk
LINES = (tuple(f"bank{b}" for b in range(6, -1, -1)) + tuple(f"fine{b}" for b in range(9, -1, -1))
         + tuple(f"ndiv{b}" for b in range(4, -1, -1)) + ("inj_en", "dual", "w2", "w1", "w0")
         + tuple(f"trim{b}" for b in range(7, -1, -1)) + tuple(f"skew{b}" for b in range(7, -1, -1))
         + ("oe", "bias_en"))

# PRODUCT DRIVERS
# The smallest kit buffer whose slower edge meets edge_limit at every corner, as drivers.py --choose
# picks them at tt, ss and ff; ss binds each. No kit buffer meets bank6's limit at ss or tt (its
# largest gives 23 ps rising at ss against 12.8). Every other line: BUFx2.
DRIVERS = {"bank6": "BUFx24", "bank5": "BUFx12", "bank4": "BUFx3", "fine9": "BUFx5", "fine8": "BUFx3"}
DEFAULT_DRIVER = "BUFx2"

# The logic's clock buffer: rclk enters the logic at the root of its clock tree, which fans out to
# about 3,300 flip-flops, a few pF; the root is then the kit's strongest buffer. BUFx12f and
# BUFx16f have the same 12 + 12 fin input stage, and a weaker root would load rclk less.
CLOCK_BUFFER = "BUFx24"

# EDGE RULE
# Every line settles to 1 % within a quarter reference period (1 ns): rclk clocks the register just
# after the rising edge's pulse, and the falling edge's smp follows half a period later.
SETTLE_TIME = 1e-9
# At a carry into bit b the lower bits leave fast and bit b's line arrives late, so the ring runs off
# by bit b's weight for about that line's 50 % delay, ln 2 / ln 9 of its 10-90 edge for an RC edge.
# That phase error stays within the carry's 5 ps (the hop row's). The weights are the ring's largest
# steps over the frequency plan, both at ss near 4 GHz (blocks/ring.spice): the fine LSB 6.6e-5 of
# frequency and the bank step 1.94 %.
CARRY_BUDGET = 5e-12
FINE_LSB = 6.6e-5
BANK_STEP = 0.0194

# LOAD RUN
LEAD = 0.5e-9        # the ring started from .ic, vring at its working level
WINDOW = 50e-12      # each edge's charge, with the gates' and before a node behind a switch has settled
STEP_EDGE = 10e-12
LOAD_STEP = 2e-12    # the whole deck stops at start-up at larger steps (ring_tuning.run_codes)
# The enables sit high, as in operation, while the codes step; each then falls and rises back in a
# slot of its own, bias_en last since it stops the ring. Code lines step together at most one of
# each group: at ss and ff every load came within 1.2 % of its line stepped alone, except skew7 to
# skew5 (up to 4 % more, beside the pulse generator's other codes) and ndiv0 at ff, whose charge
# took a divider node's switching that fell inside its window (2.6 fF against 1.5).
HELD_HIGH = ("inj_en", "dual", "oe", "bias_en")
SHARED = tuple(tuple(line for line in LINES if re.fullmatch(group, line))
               for group in (r"fine\d", r"bank\d", r"trim\d", r"skew\d", r"ndiv\d", r"w\d"))
HELD_SLOTS = (("inj_en", "oe"), ("dual",), ("bias_en",))

# CELL RUN
CELL_START = 0.1e-9
CELL_STEP = 2e-12
# Each level is held 5 time constants of the slowest line on twice its load, its cell's output
# resistance taken as 4 kohm for BUFx2's 16 fins (3.55 kohm at ss, the most met) over its fins.
BUFx2_OHMS_FINS = 4000 * 16
SETTLED = 0.01


def fail(message):
    raise SimulationFailed(message)


def edge_limit(line):
    """The slowest 10-90 edge a line may have (s), and the reason that binds."""
    limit, reason = SETTLE_TIME * math.log(9) / math.log(100), "settle"
    match = re.fullmatch(r"(fine|bank)(\d)", line)
    if match:
        weight = (FINE_LSB if match.group(1) == "fine" else BANK_STEP) * 2 ** int(match.group(2))
        carry = CARRY_BUDGET * math.log(9) / math.log(2) / weight
        if carry < limit:
            limit, reason = carry, "carry"
    return limit, reason


# ---- KIT CELLS ----

def kit_cells(names, netlist=KIT):
    """The kit's subcircuits for ngspice, and each one's fin count: MM devices become N instances
    without w (the OSDI model takes nfin and l), with the project's junction areas from nfin."""
    path = Path(netlist)
    if not path.is_file():
        raise SystemExit(f"Error: kit netlist {path} not found")
    text = path.read_text(errors="replace")
    cells, fins = [], {}
    for name in names:
        full = name + KIT_SUFFIX
        block = re.search(rf"(?ims)^\.subckt\s+{re.escape(full)}\s.*?^\.ends\b", text)
        if not block:
            raise SystemExit(f"Error: no cell {full} in kit netlist {path}")
        body, total = [], 0
        for line in block.group(0).splitlines():
            device = re.match(r"(?i)^M(\S+)\s+(\S+\s+\S+\s+\S+\s+\S+\s+[np]mos_\w+)\s+(.*)$", line)
            if not device:
                body.append(line)
                continue
            nfin = re.search(r"(?i)\bnfin=(\d+)", device.group(3))
            length = re.search(r"(?i)\bl=(\S+)", device.group(3))
            if not nfin or not length:
                raise SystemExit(f"Error: {full} in {path}: a device without nfin or l: {line}")
            n = int(nfin.group(1))
            total += n
            body.append(f"N{device.group(1)} {device.group(2)} l={length.group(1)} nfin={n} "
                        f"asej={{{n}*27e-9*34e-9}} adej={{{n}*27e-9*34e-9}} "
                        f"psej={{{n}*27e-9+68e-9}} pdej={{{n}*27e-9+68e-9}}")
        if total == 0:
            raise SystemExit(f"Error: {full} in {path} has no devices")
        cells.append("\n".join(body))
        fins[name] = total
    return "\n".join(cells) + "\n", fins


def by_size(names, fins):
    """Kit cells from the fewest fins to the most."""
    return sorted(names, key=lambda name: (fins[name], name))


def smallest_meeting(edges, limit, fins):
    """The smallest cell whose slower edge is within limit, of {cell: (rise, fall)}; with none, the
    largest. Returns (cell, met)."""
    if not edges:
        fail("no cell to choose from")
    for cell in by_size(edges, fins):
        if max(edges[cell]) <= limit:
            return cell, True
    return by_size(edges, fins)[-1], False


# ---- LOADS ----

def load_slots():
    """Lines stepped together: at most one of each group that shares a node, then the enables."""
    slots = []
    for group in SHARED:
        for k, line in enumerate(group):
            if k == len(slots):
                slots.append([])
            slots[k].append(line)
    slots += [list(slot) for slot in HELD_SLOTS]
    if sorted(line for slot in slots for line in slot) != sorted(LINES):
        fail("the load run's slots do not hold every line once")
    return slots


def line_load_text(slots, window=WINDOW):
    """Sources, .meas and .tran for the load run: in its slot each code line rises and falls back and
    each enable falls and rises back, each edge's charge taken over its window. Returns (text, tstop)."""
    out, t = [], LEAD
    for slot in slots:
        for line in slot:
            held = line in HELD_HIGH
            low, high = ("{vdd}", "0") if held else ("0", "{vdd}")
            first, second = ("f", "r") if held else ("r", "f")
            out.append(f"vl_{line} {line} 0 pwl(0 {low} {t:.4e} {low} {t + STEP_EDGE:.4e} {high} "
                       f"{t + window:.4e} {high} {t + window + STEP_EDGE:.4e} {low})")
            start = t - STEP_EDGE
            out.append(f".meas tran q_{line}_{first} integ i(vl_{line}) from={start:.4e} to={start + window:.4e}")
            out.append(f".meas tran q_{line}_{second} integ i(vl_{line}) from={start + window:.4e} "
                       f"to={start + 2 * window:.4e}")
        t += 2 * window
    out.append(f".tran {LOAD_STEP / 2:.1e} {t:.4e} 0 {LOAD_STEP:.1e} uic")
    return "\n".join(out) + "\n", t


def line_loads(figures, vdd, lines=LINES):
    """Each line's load (F): the larger of its rising and falling charges over vdd. A source gives
    charge on a rising edge (negative current into its + node) and takes it back on a falling one;
    a charge of the wrong sign, none, or a missing one fails."""
    loads = {}
    for line in lines:
        rise, fall = figures.get(f"q_{line}_r"), figures.get(f"q_{line}_f")
        if rise is None or fall is None or not (math.isfinite(rise) and math.isfinite(fall)):
            fail(f"{line}: no charge measured")
        if not (rise < 0 < fall):
            fail(f"{line}: charges {rise:.3e} C rising and {fall:.3e} C falling, of the wrong sign")
        loads[line] = max(-rise, fall) / vdd
    return loads


def measure_loads(session, name="driver_load"):
    """Every line's load in the whole deck at the session's corner (F)."""
    text, _ = line_load_text(load_slots())
    figures = session.run(LOAD_DECK.read_text() + text, name=name)
    return line_loads(figures, session.corner.vdd)


# ---- RC MODEL ----
# A line is modelled as a ramp of duration ramp (s) from the driver's source through its output
# resistance into the line's load: tau = R C. For ramp = 0 it is a step.

def ramp_response(t, tau, ramp):
    """The fraction of the swing reached at t after the ramp starts."""
    if t <= 0:
        return 0.0
    if tau <= 0:
        return min(t / ramp, 1.0)
    if ramp <= 0:
        return 1.0 - math.exp(-t / tau)
    if t <= ramp:
        return (t + tau * math.expm1(-t / tau)) / ramp
    return 1.0 + tau / ramp * math.exp(-(t - ramp) / tau) * math.expm1(-ramp / tau)


def solve(f, low, high, tol):
    """The root of f, increasing from low to high: regula falsi with the Illinois step, every other
    step a bisection, so that a flat end cannot hold it."""
    f_low, f_high = f(low), f(high)
    if f_low > 0 or f_high < 0:
        fail(f"no root between {low:.4e} and {high:.4e}")
    side = 0
    for step in range(400):
        if high - low < tol:
            return 0.5 * (low + high)
        if step % 2 or f_high == f_low:
            x = 0.5 * (low + high)
        else:
            x = high - f_high * (high - low) / (f_high - f_low)
        value = f(x)
        if value == 0:
            return x
        if value < 0:
            low, f_low = x, value
            if side == -1:
                f_high *= 0.5
            side = -1
        else:
            high, f_high = x, value
            if side == 1:
                f_low *= 0.5
            side = 1
    fail("no convergence")


def crossing(tau, ramp, level):
    """Time after the ramp's start at which the line reaches level (a fraction of the swing)."""
    if ramp <= 0:
        return -tau * math.log(1.0 - level)
    return solve(lambda t: ramp_response(t, tau, ramp) - level, 0.0, ramp + 40.0 * tau, 1e-9 * (ramp + tau))


def model_edge(tau, ramp):
    """10-90 edge of the ramp through tau."""
    return crossing(tau, ramp, 0.9) - crossing(tau, ramp, 0.1)


def ramp_for(tau, edge):
    """The ramp that gives edge through tau (0 when tau alone gives edge or more)."""
    if model_edge(tau, 0.0) >= edge:
        return 0.0
    high = edge / 0.8
    while model_edge(tau, high) < edge:
        high *= 2.0
    return solve(lambda ramp: model_edge(tau, ramp) - edge, 0.0, high, 1e-7 * edge)


def fit_driver(load, edge1, edge2):
    """Output resistance and source ramp that give the measured 10-90 edges edge1 on load and edge2
    on twice it. The ramp stays >= 0: where edge2 reaches twice edge1 the driver is a resistor alone,
    fitted to edge1. Returns (R, ramp)."""
    if not (load > 0 and 0 < edge1 < edge2):
        fail(f"edges {edge1:.3e} s on {load:.3e} F and {edge2:.3e} s on twice it: the second must be longer")
    def edge_on_twice(r):
        return model_edge(2 * r * load, ramp_for(r * load, edge1)) - edge2

    r_top = edge1 / (load * math.log(9))
    if edge_on_twice(r_top) <= 0:
        return r_top, 0.0
    r = solve(edge_on_twice, 0.0, r_top, 1e-6 * r_top)
    return r, ramp_for(r * load, edge1)


# ---- DRIVERS ----

@dataclass
class Driver:
    """A line's driver at one corner: the cell, the line's load (F), and per direction the measured
    10-90 edge and 50 % delay on the load, the output resistance, and the source's ramp and start
    (s after the register's edge) that reproduce them."""
    cell: str
    load: float
    edge_rise: float
    edge_fall: float
    delay_rise: float
    delay_fall: float
    r_rise: float = 0.0
    r_fall: float = 0.0
    ramp_rise: float = 0.0
    ramp_fall: float = 0.0
    start_rise: float = 0.0
    start_fall: float = 0.0

    def fit(self, edge_rise2, edge_fall2):
        self.r_rise, self.ramp_rise = fit_driver(self.load, self.edge_rise, edge_rise2)
        self.r_fall, self.ramp_fall = fit_driver(self.load, self.edge_fall, edge_fall2)
        self.start_rise = self.delay_rise - crossing(self.r_rise * self.load, self.ramp_rise, 0.5)
        self.start_fall = self.delay_fall - crossing(self.r_fall * self.load, self.ramp_fall, 0.5)
        return self


def edge_meas(line, hold):
    """.meas of a line's edges on its load (y_LINE_1) and on twice it (y_LINE_2), its delays from the
    input a, and both loads' levels at the ends of the hold (s)."""
    out = []
    for k in (1, 2):
        y = f"y_{line}_{k}"
        out.append(f".meas tran er_{line}_{k} trig v({y}) val={{0.1*vdd}} rise=1 targ v({y}) val={{0.9*vdd}} rise=1")
        out.append(f".meas tran ef_{line}_{k} trig v({y}) val={{0.9*vdd}} fall=1 targ v({y}) val={{0.1*vdd}} fall=1")
        out.append(f".meas tran hi_{line}_{k} find v({y}) at={CELL_START + hold:.4e}")
        out.append(f".meas tran lo_{line}_{k} find v({y}) at={CELL_START + 2 * hold:.4e}")
    y = f"y_{line}_1"
    out.append(f".meas tran dr_{line} trig v(a) val={{0.5*vdd}} rise=1 targ v({y}) val={{0.5*vdd}} rise=1")
    out.append(f".meas tran df_{line} trig v(a) val={{0.5*vdd}} fall=1 targ v({y}) val={{0.5*vdd}} fall=1")
    return "\n".join(out)


def cell_hold(assign, loads, fins):
    return max(5 * 2 * loads[line] * BUFx2_OHMS_FINS / fins[cell] for line, cell in assign.items())


def cell_text(assign, loads, hold, netlist=KIT):
    """The cell run's instances: each line's cell on its load and on twice it, its .meas, and the
    clock buffer's input on its own source. assign: {line: cell}."""
    cells, _ = kit_cells(sorted(set(assign.values()) | {CLOCK_BUFFER}), netlist)
    out = [cells]
    for line, cell in assign.items():
        for k in (1, 2):
            out.append(f"x_{line}_{k} a vdd_logic 0 y_{line}_{k} {cell}{KIT_SUFFIX}")
            # the line's load as measured at this corner: already spread, so not times cap_scale
            out.append(f"c_{line}_{k} y_{line}_{k} 0 {k * loads[line]:.6e}")
        out.append(edge_meas(line, hold))
    out.append("* the logic's clock buffer, its input charged from its own source: rclk's load")
    out.append("vclk clk_in 0 pwl(0 0 {t_rise} 0 {t_rise+tin} {vdd} {t_fall} {vdd} {t_fall+tin} 0)")
    out.append(f"x_clock clk_in vdd_logic 0 clk_tree {CLOCK_BUFFER}{KIT_SUFFIX}")
    out.append("cw_clock clk_tree 0 {1f*cap_scale*wire_scale}")
    out.append(f".meas tran q_clock integ i(vclk) from={CELL_START - 10e-12:.4e} to={CELL_START + hold - 10e-12:.4e}")
    out.append(f".tran {CELL_STEP / 2:.1e} {CELL_START + 2 * hold + 20e-12:.4e} 0 {CELL_STEP:.1e}")
    return "\n".join(out) + "\n"


def read_drivers(figures, assign, loads, vdd):
    """Drivers from the cell run's figures; a missing edge, or a line that did not settle within the
    hold, fails. Returns {line: Driver}."""
    drivers = {}
    for line, cell in assign.items():
        names = [f"er_{line}_1", f"er_{line}_2", f"ef_{line}_1", f"ef_{line}_2", f"dr_{line}", f"df_{line}",
                 f"hi_{line}_1", f"hi_{line}_2", f"lo_{line}_1", f"lo_{line}_2"]
        values = [figures.get(name, math.nan) for name in names]
        bad = [name for name, value in zip(names, values) if not math.isfinite(value)]
        if bad:
            fail(f"{line} on {cell}: no {', '.join(bad)} in the cell run")
        er1, er2, ef1, ef2, dr, df = values[:6]
        if min(values[6:8]) < (1 - SETTLED) * vdd or max(values[8:]) > SETTLED * vdd:
            fail(f"{line} on {cell}: {min(values[6:8]):.3f} V high and {max(values[8:]):.3f} V low at the ends "
                 "of the hold, not settled")
        drivers[line] = Driver(cell, loads[line], er1, ef1, dr, df).fit(er2, ef2)
    return drivers


def read_clock_load(figures, vdd):
    """The clock buffer's input load (F) from the charge its source gave on the rising edge."""
    q_clock = figures.get("q_clock", math.nan)
    if not (math.isfinite(q_clock) and q_clock < 0):
        fail(f"the clock buffer's input charge {q_clock:.3e} C: none, or of the wrong sign")
    return -q_clock / vdd


def characterise(session, assign, loads, name="driver_cell", netlist=KIT):
    """Each line's assigned cell on its load at the session's corner."""
    _, fins = kit_cells(set(assign.values()), netlist)
    hold = cell_hold(assign, loads, fins)
    params = {"t_rise": CELL_START, "t_fall": CELL_START + hold}
    figures = session.run(CELL_DECK.read_text() + cell_text(assign, loads, hold, netlist), params=params, name=name)
    vdd = session.corner.vdd
    return read_drivers(figures, assign, loads, vdd), read_clock_load(figures, vdd)


def product_cell(line):
    return DRIVERS.get(line, DEFAULT_DRIVER)


def line_drivers(session, netlist=KIT):
    """The product's driver of every line at the session's corner: loads from the whole deck, then
    each line's cell on its load. Returns ({line: Driver}, rclk's load in F)."""
    loads = measure_loads(session)
    return characterise(session, {line: product_cell(line) for line in LINES}, loads, netlist=netlist)


def choose(session, loads, netlist=KIT):
    """The smallest kit buffer meeting each line's edge limit at the session's corner: every line
    starts on the smallest, and those that miss move one size up, run after run. Returns
    {line: (cell, met)}."""
    _, fins = kit_cells(BUFFERS, netlist)
    order = by_size(BUFFERS, fins)
    tried = {line: {} for line in LINES}
    pending = {line: order[0] for line in LINES}
    for run in range(len(order)):
        if not pending:
            break
        drivers, _ = characterise(session, pending, loads, name=f"driver_choose{run}", netlist=netlist)
        following = {}
        for line, driver in drivers.items():
            tried[line][driver.cell] = (driver.edge_rise, driver.edge_fall)
            if max(driver.edge_rise, driver.edge_fall) > edge_limit(line)[0] and driver.cell != order[-1]:
                following[line] = order[order.index(driver.cell) + 1]
        pending = following
    return {line: smallest_meeting(tried[line], edge_limit(line)[0], fins) for line in LINES}


# ---- STIMULUS ----

def stimulus(drivers, levels, changes=()):
    """Deck text that feeds every line from its driver: a PWL source with the driver's ramp through a
    resistor whose value is the driver's pull-up while the line is high or rising and its pull-down
    while low or falling. The value changes where the source starts an edge, when no current flows
    through it.

    levels: {line: 0 or 1} for every line at t = 0. changes: [(time, {line: 0 or 1}), ...], the
    register's edges (s); each line moves its driver's delay later."""
    unknown = (set(levels) | {line for _, step in changes for line in step}) - set(LINES)
    if unknown:
        raise ValueError(f"not code lines: {', '.join(sorted(unknown))}")
    missing = set(LINES) - set(levels)
    if missing:
        raise ValueError(f"no level for {', '.join(line for line in LINES if line in missing)}")
    out = []
    for line in LINES:
        d = drivers[line]
        level = int(bool(levels[line]))
        points = [(0.0, level)]
        swaps = []
        for time, step in sorted(changes, key=lambda change: change[0]):
            if line not in step or int(bool(step[line])) == level:
                continue
            level = int(bool(step[line]))
            start = time + (d.start_rise if level else d.start_fall)
            ramp = d.ramp_rise if level else d.ramp_fall
            if start <= points[-1][0]:
                raise ValueError(f"{line}: a change at {time:.4e} s starts before its last edge ends")
            points += [(start, 1 - level), (start + max(ramp, 1e-13), level)]
            swaps.append((start, d.r_rise if level else d.r_fall))
        wave = " ".join(f"{t:.6e} {{{v}*vdd}}" for t, v in points)
        out.append(f"vdrv_{line} drv_{line} 0 pwl({wave})")
        first = d.r_rise if points[0][1] else d.r_fall
        if not swaps:
            out.append(f"rdrv_{line} drv_{line} {line} {first:.1f}")
            continue
        values = [first] + [r for _, r in swaps]
        value = f"{values[-1]:.1f}"
        for k in reversed(range(len(swaps))):
            value = f"(time < {swaps[k][0]:.6e} ? {values[k]:.1f} : {value})"
        out.append(f"rdrv_{line} drv_{line} {line} r={{{value}}}")
    return "\n".join(out) + "\n"


def rclk_load(netlist=KIT):
    """rclk's load: the logic's clock buffer from the kit's netlist, on its own logic supply, its
    output on the wire into the tree."""
    cells, _ = kit_cells([CLOCK_BUFFER], netlist)
    return (cells + "vlogic_sup vdd_logic 0 {vdd}\n"
            f"xrclk_buffer rclk vdd_logic 0 rclk_tree {CLOCK_BUFFER}{KIT_SUFFIX}\n"
            "cw_rclk_tree rclk_tree 0 {1f*cap_scale*wire_scale}\n")


# ---- COMMAND ----

def main(argv=None):
    parser = argparse.ArgumentParser(description="Every code line's load in the whole deck, the kit buffer that "
                                     "drives it, its output resistance and 10-90 edges, at one corner (signoff's, or "
                                     "--corner), and rclk's load, the logic's clock buffer input.")
    add_crossing_arguments(parser)
    add_run_arguments(parser)
    parser.add_argument("--netlist", type=Path, default=KIT, help="the kit's standard-cell netlist (CDL)")
    parser.add_argument("--choose", action="store_true",
                        help="also give the smallest kit buffer that meets each line's limit at this corner")
    args = parser.parse_args(argv)
    apply_run_arguments(args)
    corner = None if "SIGNOFF_HEADER" in os.environ else corner_from_arguments(args)
    kit_cells(BUFFERS, args.netlist)
    session = Session(corner=corner) if corner else Session()
    try:
        loads = measure_loads(session)
        drivers, clock_load = characterise(session, {line: product_cell(line) for line in LINES}, loads,
                                           netlist=args.netlist)
        chosen = choose(session, loads, args.netlist) if args.choose else {}
    except SimulationFailed as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    print(f"corner {session.corner.name}: {session.corner.process}, {session.corner.vdd} V, {session.corner.temp} C")
    head = f"{'line':8} {'load fF':>8} {'cell':8} {'R rise':>8} {'R fall':>8} {'rise ps':>8} {'fall ps':>8} {'limit ps':>9}  rule"
    print(head + ("   smallest here" if chosen else ""))
    misses = 0
    for line in LINES:
        d = drivers[line]
        limit, reason = edge_limit(line)
        met = max(d.edge_rise, d.edge_fall) <= limit
        misses += not met
        row = (f"{line:8} {d.load * 1e15:8.2f} {d.cell:8} {d.r_rise:8.0f} {d.r_fall:8.0f} {d.edge_rise * 1e12:8.1f} "
               f"{d.edge_fall * 1e12:8.1f} {limit * 1e12:9.1f}  {reason} {'met' if met else 'missed'}")
        if chosen:
            cell, ok = chosen[line]
            row += f"   {cell}{'' if ok else ' (none meets)'}"
        print(row)
    print(f"rclk: the input of {CLOCK_BUFFER}{KIT_SUFFIX}, {clock_load * 1e15:.2f} fF")
    print(f"lines missing their limit on the product's cell: {misses}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
