"""cocotb surroundings for kokinj_logic: the reference clock, the ring stand-in driving
div_clk and early once per reference cycle, the register port, and a per-cycle trace of the
outputs. Register addresses and formats follow the register map of kokinj."""
from collections import deque, namedtuple

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Event, FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from ring_model import Ring, drift_units

T_REF_PS = 4000

# registers
CTRL, RATIO, WIDTH, KGAIN, WINDOW, GWIN, DRIFT0_LO, DRIFT0_HI = range(0x00, 0x08)
STATUS, ERR, DRIFT_LO, DRIFT_HI, COUNT, EARLY, OUT_BANK, OUT_FINE = range(0x08, 0x10)
MISSES, LOSSES = 0x10, 0x11
F_BANK, F_FINE, F_GAIN, F_TRIM, F_STEP_UP, F_STEP_DN = range(6)
EN, WARM, INIT = 0x0001, 0x0002, 0x8000
OFF, BIAS, BAND, INJECT, TRACK = range(5)
E_RATIO, E_WIDTH, E_WINDOW, E_KGAIN, E_GAIN, E_TABLE_BUSY, E_ADDRESS, E_VALUE, E_BAND = (
    1 << i for i in range(9))

Sample = namedtuple("Sample", "cycle state locked oe bank fine ndiv inj_en bias_en err w trim")


def entry_addr(n, field):
    return 8 * n + field


class Env:
    def __init__(self, dut, seed):
        self.dut = dut
        self.ring = Ring(seed)
        self.trace = []
        self.cycle = 0
        self._edges = deque()
        self._edge_event = Event()
        self._tick = Event()
        self._started = False

    # ---- start-up ------------------------------------------------------------------------
    async def start(self):
        """Clock and stand-in running, rst_n low. A second call only lowers rst_n."""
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
        d.early_r.value = 0
        d.early_f.value = 0
        d.div_clk.value = 0
        cocotb.start_soon(Clock(d.rclk, T_REF_PS, units="ps").start(start_high=False))
        cocotb.start_soon(self._ring_task())
        cocotb.start_soon(self._div_task())
        await self.cycles(2)

    async def release(self):
        await FallingEdge(self.dut.rclk)
        self.dut.rst_n.value = 1

    async def cycles(self, n):
        for _ in range(n):
            await RisingEdge(self.dut.rclk)

    # ---- the register port ---------------------------------------------------------------------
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
        await self.write(entry_addr(n, F_BANK), e["bank"])
        await self.write(entry_addr(n, F_FINE), e["fine"])
        await self.write(entry_addr(n, F_GAIN), e["gain"])
        await self.write(entry_addr(n, F_TRIM), e["trim"])
        await self.write(entry_addr(n, F_STEP_UP), e["step_up"])
        await self.write(entry_addr(n, F_STEP_DN), e["step_dn"])

    async def read_entry(self, n):
        names = ("bank", "fine", "gain", "trim", "step_up", "step_dn")
        return {k: await self.read(entry_addr(n, i)) for i, k in enumerate(names)}

    async def warm_start(self, table, ratio, drift0=0.0, k=0, window=128, width=4, gwin=3):
        """The documented warm start: rst_n low, INIT, the table, the settings, the ratio,
        then EN and WARM, and release."""
        await FallingEdge(self.dut.rclk)
        self.dut.rst_n.value = 0
        await self.write(CTRL, INIT)
        for n, e in table.items():
            await self.write_entry(n, e)
        await self.write(WIDTH, width)
        await self.write(KGAIN, k)
        await self.write(WINDOW, window)
        await self.write(GWIN, gwin)
        du = drift_units(drift0) & 0xFFFF_FFFF
        await self.write(DRIFT0_LO, du & 0xFFFF)
        await self.write(DRIFT0_HI, du >> 16)
        await self.write(RATIO, ratio)
        await self.write(CTRL, EN | WARM)
        await self.release()

    # ---- observations ------------------------------------------------------------------------
    def state(self):
        return int(self.dut.u_seq.state.value)

    def drift_now(self):
        v = int(self.dut.u_track.d.value)
        return v - (1 << 32) if v & 0x8000_0000 else v

    async def next_sample(self):
        """The sample of the next rclk edge, once the stand-in has taken it (read-only phase
        of that edge)."""
        await self._tick.wait()
        return self.trace[-1]

    async def wait_for(self, cond, limit):
        """Wait up to limit rclk edges for cond(sample); returns the edges taken or None."""
        for i in range(limit):
            if cond(await self.next_sample()):
                return i + 1
        return None

    def since(self, cycle):
        return [s for s in self.trace if s.cycle >= cycle]

    # ---- the ring stand-in -------------------------------------------------------------------
    async def _ring_task(self):
        d = self.dut
        while True:
            await RisingEdge(d.rclk)
            await ReadOnly()
            t0 = get_sim_time("ps")
            self.cycle += 1
            s = Sample(self.cycle, int(d.u_seq.state.value), int(d.locked.value),
                       int(d.oe.value), int(d.bank.value), int(d.fine.value),
                       int(d.ndiv.value), int(d.inj_en.value), int(d.bias_en.value),
                       int(d.reg_err.value) if d.reg_err.value.is_resolvable else -1,
                       int(d.w.value), int(d.trim.value))
            self.trace.append(s)
            tick, self._tick = self._tick, Event()
            tick.set()
            early, edges = self.ring.step(s.bank, s.fine, s.ndiv, s.inj_en, s.bias_en)
            await Timer(1, units="ps")
            d.early_r.value = early
            d.early_f.value = early
            for e in edges:
                self._edges.append(t0 + max(1, int(round(e * 1e12))))
            if edges:
                self._edge_event.set()

    async def _div_task(self):
        d = self.dut
        high = self.ring.p["div_high_ps"]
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
            await Timer(high, units="ps")
            d.div_clk.value = 0
