import math
import os
import random
import sys
from collections import deque, namedtuple
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Event, FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from model import block_data  # noqa: E402
from model import width as width_rule  # noqa: E402
from model.loop import RingStep  # noqa: E402

# the corner's block data when a bench gives it, else the made-up example
BLOCK_DATA = Path(os.environ.get("KOKINJ_BLOCK_DATA") or ROOT / "tests" / "cases" / "model_block_data_example.json")
T_REF_PS = 4000
DIV_HIGH_PS = 600

# REGISTERS
CTRL, RATIO, WIDTH, KGAIN, WINDOW, BWIN, DRIFT0_LO, DRIFT0_HI = range(0x00, 0x08)
STATUS, ERR, DRIFT_LO, DRIFT_HI, COUNT, EARLY, OUT_BANK, OUT_FINE = range(0x08, 0x10)
MISSES, LOSSES, DUAL, SKEW, EARLY_F, SPEED, RECENTRE, RECENTRES = range(0x10, 0x18)
WLIMIT = 0x18
F_BANK, F_FINE, F_GAIN, F_TRIM, F_STEP_UP, F_STEP_DN, F_WIDTH = range(7)
OVERRIDE = 0x8
EN, WARM, INIT = 0x0001, 0x0002, 0x8000
FOUND = 0x8000
OFF, BIAS, BAND, INJECT, TRACK, TRIM, SKEWSEARCH, HALT = range(8)
(E_RATIO, E_INJECTING, E_WINDOW, E_KGAIN, E_GAIN, E_TABLE_BUSY, E_ADDRESS, E_VALUE, E_BAND,
 E_DRIFT, E_TRIM, E_INIT, E_WIDTH) = (1 << i for i in range(13))
DRIFT_LSB = 2.0 ** -33
RECENTRE_LSB = 2.0 ** -17        # the trigger register: D's bits 31:16

Sample = namedtuple("Sample", "cycle state locked oe bank fine ndiv inj_en dual bias_en err w "
                              "trim skew tap theta_r")
TRIM_CODES = 256
TAPS = 4


def entry_addr(n, field):
    return 8 * n + field


def trim_word(trim, tap):
    return (tap << 8) | trim


def drift_units(fraction):
    return int(round(fraction / DRIFT_LSB))


def load_data():
    return block_data.load(BLOCK_DATA)


def injection_zero_ps(data, n):
    """The injection's stable zero at ratio n as a detector null, ps after p0's crossing."""
    grid = [x / 1000 for x in range(-1500, 1501)]
    beta = data.injection.beta(grid, n)
    zero = next(grid[i] for i in range(len(grid) - 1) if beta[i] < 0 <= beta[i + 1])
    return zero / (2 * math.pi * n * data.f_ref_hz) * 1e12


def reset_tap(n):
    """The tap an entry holds after reset: p2 for ratios 8 to 12, p1 above."""
    return 1 if n <= 12 else 2


def detector_input(decision, tap):
    """A detector output that gives the logic `decision` through `tap`, on both detectors:
    taps 0 and 1 read theirs inverted."""
    return int(decision) ^ (1 - (tap >> 1))


def read_int(handle):
    """A signal's value as an unsigned number, -1 where a bit is X or Z: its bits as the
    simulator gives them, without building a BinaryValue."""
    bits = handle._handle.get_signal_val_binstr()
    return int(bits, 2) if bits.strip("01") == "" else -1


class Forced:
    """Faults the logic must not call lock: a ring at (N + 1/2) f_ref with alternating signs
    ('half'), or beating at N (1 + beat) f_ref ('beat'); or a ring at exactly N f_ref whatever
    its codes ('exact'), for cases that drive the detector's signs themselves."""

    def __init__(self, mode, beat=0.0):
        self.mode, self.beat = mode, beat
        self.phase, self.last_edge, self.div_count, self.n_active = 0.0, 0, 0, 16
        self.toggle = 0

    def step(self, ndiv):
        f = {"half": ndiv + 0.5, "beat": ndiv * (1.0 + self.beat), "exact": ndiv}[self.mode]
        if self.mode == "half":
            self.toggle ^= 1
            early = self.toggle
        else:
            early = int(math.sin(2 * math.pi * self.phase) > 0)
        edges, end = [], self.phase + f
        m = self.last_edge + 1
        while m <= end:
            self.div_count += 1
            if self.div_count >= self.n_active:
                self.div_count, self.n_active = 0, ndiv
                edges.append((m - self.phase) / f / 250e6)
            m += 1
        self.last_edge, self.phase = math.floor(end), end
        return early, early, edges


class SquareDetector:
    """Both detectors as square waves in the ring's timing lead over tap 2's null,
    tau = tau0 - trim step + noise (T/2 period, early over the first T/4; the even detector
    T/8 ahead), for cases that place the nulls against the trim range themselves."""

    def __init__(self, period_ps, tau0_ps, step_ps, sigma_ps, seed):
        self.period, self.tau0, self.step, self.sigma = period_ps, tau0_ps, step_ps, sigma_ps
        self.rng = random.Random(seed)

    def tau(self, trim):
        return self.tau0 - trim * self.step

    def null_error(self, trim, tap):
        """Lead at this trim over the tap's nearest stable null, ps, within +-T/4."""
        half = self.period / 2
        x = self.tau(trim) - (2 - tap) * self.period / 8
        return (x + half / 2) % half - half / 2

    def step_decisions(self, trim):
        half, quarter = self.period / 2, self.period / 4
        tau = self.tau(trim) + self.sigma * self.rng.gauss(0.0, 1.0)
        odd = int(tau % half < quarter)
        even = int((tau + self.period / 8) % half < quarter)
        return odd, odd, even, even


class Env:
    def __init__(self, dut, seed, duty_pct=50.0, data=None):
        self.dut = dut
        self.data = data or load_data()
        self.ring = RingStep(self.data, seed=seed, duty_pct=duty_pct)
        self.forced = None
        self.force_early = None      # 0 or 1: the decision through the tap in use, one thing only
        self.square = None           # a SquareDetector in place of the ring's detectors
        self.drift_rate = 0.0        # added to the ring's drift every reference cycle
        self.trace = []
        self.cycle = 0
        self._edges = deque()
        self._zero_ps = {}
        self._edge_event = Event()
        self._tick = Event()
        self._started = False
        self._watched = self._early = self._sent = None

    # RING
    def freq(self, bank, fine):
        """The ring's free-running frequency at codes, drift included."""
        return float(self.ring.ring.frequency(bank, fine)[0])

    def error(self, n, bank, fine):
        return self.freq(bank, fine) / (n * self.data.f_ref_hz) - 1.0

    def theta(self):
        return float(self.ring.ring.theta()[0])

    # START-UP
    async def start(self):
        d = self.dut
        if self._started:
            await FallingEdge(d.rclk)
            d.rst_n.value = 0
            await self.cycles(2)
            return
        self._started = True
        d.rst_n.value = 0
        d.reg_we.value = 0
        d.reg_addr.value = 0
        d.reg_wdata.value = 0
        # the handles read and driven every reference cycle, looked up once
        self._watched = [d.u_seq.state, d.locked, d.oe, d.bank, d.fine, d.ndiv, d.inj_en, d.dual,
                         d.bias_en, d.reg_err, d.w, d.trim, d.skew, d.tap]
        self._early = [d.early_odd_r, d.early_odd_f, d.early_even_r, d.early_even_f]
        for handle in self._early:
            handle.value = 0
        self._sent = [0, 0, 0, 0]
        d.div_clk.value = 0
        cocotb.start_soon(Clock(d.rclk, T_REF_PS, units="ps").start(start_high=False))
        cocotb.start_soon(self._ring_task())
        cocotb.start_soon(self._div_task())
        await self.cycles(3)

    async def release(self):
        await FallingEdge(self.dut.rclk)
        self.dut.rst_n.value = 1
        await self.cycles(3)

    async def cycles(self, n):
        for _ in range(n):
            await RisingEdge(self.dut.rclk)

    # REGISTER PORT
    async def write(self, addr, value):
        d = self.dut
        await FallingEdge(d.rclk)
        d.reg_addr.value = addr
        d.reg_wdata.value = value & 0xFFFF
        d.reg_we.value = 1
        await FallingEdge(d.rclk)
        d.reg_we.value = 0

    async def read(self, addr):
        d = self.dut
        await FallingEdge(d.rclk)
        d.reg_addr.value = addr
        await RisingEdge(d.rclk)
        await ReadOnly()
        return int(d.reg_rdata.value)

    async def read_drift(self):
        lo = await self.read(DRIFT_LO)
        hi = await self.read(DRIFT_HI)
        v = (hi << 16) | lo
        return v - (1 << 32) if v & 0x8000_0000 else v

    async def write_entry(self, n, e):
        if e.get("width") is not None:
            await self.write(entry_addr(n, F_WIDTH), e["width"])     # before the trim it clears
        await self.write(entry_addr(n, F_BANK), e["bank"])
        await self.write(entry_addr(n, F_FINE), e["fine"])
        await self.write(entry_addr(n, F_GAIN), e["gain"])
        if e.get("trim") is not None:
            await self.write(entry_addr(n, F_TRIM), trim_word(e["trim"], e["tap"]))
        await self.write(entry_addr(n, F_STEP_UP), e["step_up"])
        await self.write(entry_addr(n, F_STEP_DN), e["step_dn"])

    async def read_entry(self, n):
        names = ("bank", "fine", "gain", "trim", "step_up", "step_dn", "width")
        e = {k: await self.read(entry_addr(n, i)) for i, k in enumerate(names)}
        e["trim_found"] = bool(e["trim"] & FOUND)
        e["tap"] = (e["trim"] >> 8) & 0x3
        e["trim"] &= 0xFF
        return e

    async def warm_start(self, table, ratio, drift0=0.0, k=0, window=128, override=None, dual=0,
                         skew=None):
        """The documented warm start: reset, release, the table (each entry's width first) and the
        settings, then EN and WARM. override: a host width code in place of every entry's."""
        await self.start()
        await self.release()
        if override is not None:
            await self.write(WIDTH, OVERRIDE | override)  # a width write clears the trims
        for n, e in table.items():
            await self.write_entry(n, e)
        await self.write(KGAIN, k)
        await self.write(WINDOW, window)
        du = drift_units(drift0) & 0xFFFF_FFFF
        await self.write(DRIFT0_LO, du & 0xFFFF)
        await self.write(DRIFT0_HI, du >> 16)
        await self.write(DUAL, dual)
        if skew is not None:
            await self.write(SKEW, skew)
        await self.write(RATIO, ratio)
        await self.write(CTRL, EN | WARM)

    async def cold_start(self, ratio, k=0, window=128, band_window=4096, dual=1):
        await self.start()
        await self.release()
        await self.write(KGAIN, k)
        await self.write(WINDOW, window)
        await self.write(BWIN, band_window)
        await self.write(DUAL, dual)
        await self.write(RATIO, ratio)
        await self.write(CTRL, EN)

    # TABLES FROM THE BLOCK DATA
    def ideal_entry(self, n, drift_cal=0.0):
        """Bank with the fine code nearest mid-scale, fine, gain and steps as the band search
        would measure them on a noiseless ring drifted by drift_cal; trim at the injection's
        stable zero."""
        ring = self.ring.ring
        save = ring.drift.copy()
        ring.drift[:] = drift_cal
        target = n * self.data.f_ref_hz

        def f(b, x):
            return float(ring.frequency(b, x)[0])
        best = None
        for b in range(128):
            if f(b, 0) >= target >= f(b, 1023):
                lo, hi = 0, 1023
                while hi - lo > 1:
                    mid = (lo + hi) // 2
                    lo, hi = (mid, hi) if f(b, mid) > target else (lo, mid)
                fine = lo if abs(f(b, lo) - target) < abs(f(b, hi) - target) else hi
                if best is None or abs(fine - 512) < abs(best[1] - 512):
                    best = (b, fine)
        b, fine = best
        g = (f(b, 0) - f(b, 1023)) / (target * 1023)
        step_up = 4 * (f(b, fine) - f(b + 1, fine)) / target / g if b < 127 else 0
        step_dn = 4 * (f(b - 1, fine) - f(b, fine)) / target / g if b > 0 else 0
        ring.drift[:] = save
        trim, tap = self.ideal_trim(n)
        return dict(bank=b, fine=fine, gain=int(round(g * 2**28)), trim=trim, tap=tap,
                    step_up=int(round(step_up)), step_dn=int(round(step_dn)),
                    width=self.rule_width(n))

    def speed_count(self):
        """The count that the band search's speed window reads on this ring, drift included."""
        return width_rule.speed_count(self.freq(0, 0))

    def rule_width(self, n, limits=width_rule.RESET_LIMITS):
        return width_rule.choose(self.speed_count(), n, limits)[0]

    def injection_zero_ps(self, n):
        if n not in self._zero_ps:
            self._zero_ps[n] = injection_zero_ps(self.data, n)
        return self._zero_ps[n]

    def null_error_ps(self, n, trim, tap):
        """The tap's null at this trim less the injection's zero, ps, within +-T/4: the
        decision repeats every T/2."""
        half = 0.5e12 / (n * self.data.f_ref_hz)
        x = self.data.detector.null(trim, n, tap) * 1e12 - self.injection_zero_ps(n)
        return (x + half / 2) % half - half / 2

    def trim_step_ps(self, n, trim):
        """The trim's step at ratio n from this code to the next, ps."""
        det = self.data.detector
        c = min(trim, TRIM_CODES - 2)
        return abs(det.null(c + 1, n) - det.null(c, n)) * 1e12

    def ideal_trim(self, n):
        """(trim, tap) whose null sits nearest the injection's zero: the entry's reset tap
        when its range holds the zero, else the nearest tap that does."""
        r = reset_tap(n)
        for tap in sorted(range(TAPS), key=lambda t: (min((t - r) % TAPS, (r - t) % TAPS), t)):
            errors = [abs(self.null_error_ps(n, c, tap)) for c in range(TRIM_CODES)]
            trim = min(range(TRIM_CODES), key=errors.__getitem__)
            if errors[trim] <= 0.5 * self.trim_step_ps(n, trim):
                return trim, tap
        raise ValueError(f"no tap's null inside the trim range at ratio {n}")

    def ideal_skew(self):
        """Skew code whose pulse interval is half a reference period at this duty."""
        half = 0.5 / self.data.f_ref_hz
        return min(range(256), key=lambda c: abs(float(self.ring.ring.interval(c)) - half))

    def ideal_table(self, ratios=range(8, 17), drift_cal=0.0):
        return {n: self.ideal_entry(n, drift_cal) for n in ratios}

    # OBSERVATIONS
    def state(self):
        return int(self.dut.u_seq.state.value)

    def drift_now(self):
        v = int(self.dut.u_track.d.value)
        return v - (1 << 32) if v & 0x8000_0000 else v

    async def next_sample(self):
        await self._tick.wait()
        return self.trace[-1]

    async def wait_for(self, cond, limit):
        for i in range(limit):
            if cond(await self.next_sample()):
                return i + 1
        return None

    def since(self, cycle):
        return [s for s in self.trace if s.cycle >= cycle]

    # THE RING AROUND THE LOGIC
    async def _ring_task(self):
        d = self.dut
        while True:
            await RisingEdge(d.rclk)
            await ReadOnly()
            t0 = get_sim_time("ps")
            self.cycle += 1
            vals = [read_int(x) for x in self._watched]
            s = Sample(self.cycle, *vals, self.theta())
            self.trace.append(s)
            tick, self._tick = self._tick, Event()
            tick.set()
            early = (0, 0, 0, 0)                 # odd_r, odd_f, even_r, even_f
            edges = []
            if self.forced is not None:
                early_r, early_f, edges = self.forced.step(max(s.ndiv, 1))
                r, f = detector_input(early_r, s.tap), detector_input(early_f, s.tap)
                early = (r, f, r, f)
            elif s.bias_en == 1:
                if self.drift_rate:
                    self.ring.drift = self.ring.drift + self.drift_rate
                *early, edges = self.ring.step(s.bank, s.fine, s.ndiv, s.inj_en, s.dual,
                                               s.trim, s.skew)
            if self.square is not None and s.bias_en == 1:
                early = self.square.step_decisions(s.trim)
            if self.force_early is not None:
                x = detector_input(self.force_early, s.tap)
                early = (x, x, x, x)
            await Timer(1, units="ps")
            # a detector output is driven only when it changes: the same value again is no event
            for k, value in enumerate(early):
                if int(value) != self._sent[k]:
                    self._early[k].value = self._sent[k] = int(value)
            for e in edges:
                self._edges.append(t0 + max(1, int(round(e * 1e12))))
            if edges:
                self._edge_event.set()

    async def _div_task(self):
        d = self.dut
        while True:
            if not self._edges:
                self._edge_event.clear()
                await self._edge_event.wait()
                continue
            t = self._edges.popleft()
            now = get_sim_time("ps")
            if t > now:
                await Timer(t - now, units="ps")
            d.div_clk.value = 1
            await Timer(DIV_HIGH_PS, units="ps")
            d.div_clk.value = 0
