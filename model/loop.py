import math

import numpy as np

from .block_data import BANK_CODES, FINE_BITS, FINE_FULL, RATIOS, fourier_eval

TWO_PI = 2.0 * math.pi


def wrap_half(x):
    """Phase difference modulo pi, in [-pi/2, pi/2): injection by a short cannot tell the two polarities."""
    return (np.asarray(x) + 0.5 * math.pi) % math.pi - 0.5 * math.pi


# ----------------------------------------------------------------------------------------------------------------
# RING AND INJECTION

class Ring:
    """The ring, injection and detector at one corner for a batch of independent rings.

    State: the ring's phase in output cycles since a rising crossing of p0 - n0. The pulses sit on the
    reference's own time grid (rising pulse at 0, falling pulse one measured interval later), so the
    ratio reaches the ring only through its codes."""

    def __init__(self, data, batch=1, seed=1, duty_pct=50.0, phase=None):
        self.data = data
        self.f_ref = data.f_ref_hz
        self.t_ref = 1.0 / self.f_ref
        self.batch = batch
        self.duty_pct = duty_pct
        self.rng = np.random.default_rng(seed)
        self.phase = self.rng.uniform(0.0, 1.0, batch) if phase is None else np.full(batch, float(phase))
        self.drift = np.zeros(batch)
        self.diffusion = 0.0            # white frequency noise of the free run: phase variance rad^2 per second
        self.sigma_s = data.detector.sigma_ps * 1e-12
        self.rclk_s = data.pulse.rclk_delay_ps * 1e-12

        # code tables
        banks = np.arange(BANK_CODES)
        ring = data.ring
        self.period0 = np.interp(banks, ring.bank, 1.0 / ring.f_fine0_hz)
        self.bit_loads = np.array([ring.bit_loads(n) for n in banks])
        self.fine_bits = (np.arange(FINE_FULL + 1)[:, None] >> np.arange(FINE_BITS)) & 1

        # injection and detector, one row per fitted ratio
        self.ratios = np.array(sorted(data.injection.coefficients), dtype=float)
        self.beta_coef = np.array([data.injection.coefficients[int(r)] for r in self.ratios])
        self.harmonics = 2.0 * np.arange(1, (self.beta_coef.shape[1] - 1) // 2 + 1)
        det_ratios = sorted(data.detector.null_ps)
        self.null_ratios = np.array(det_ratios, dtype=float)
        self.null_s = np.array([data.detector.null_ps[r] for r in det_ratios]) * 1e-12

        self.codes = (np.zeros(batch, dtype=int), np.zeros(batch, dtype=int))
        self.f_now = self.frequency(*self.codes)

    # ---- ring --------------------------------------------------------------------------------------------------
    def frequency(self, bank, fine):
        bank = np.broadcast_to(np.asarray(bank, dtype=int), (self.batch,))
        fine = np.broadcast_to(np.asarray(fine, dtype=int), (self.batch,))
        load = 1.0 + np.einsum("ij,ij->i", self.bit_loads[bank], self.fine_bits[fine])
        return (1.0 + self.drift) / (self.period0[bank] * load)

    def set_codes(self, bank, fine):
        self.codes = (np.broadcast_to(np.asarray(bank, dtype=int), (self.batch,)).copy(),
                      np.broadcast_to(np.asarray(fine, dtype=int), (self.batch,)).copy())
        self.f_now = self.frequency(*self.codes)

    def theta(self):
        """Ring phase at this instant, radians of the output after its rising crossing, in [-pi, pi)."""
        return TWO_PI * ((self.phase + 0.5) % 1.0 - 0.5)

    # ---- injection ---------------------------------------------------------------------------------------------
    def _ratio_weights(self, ratio, grid):
        r = np.minimum(np.maximum(ratio, grid[0]), grid[-1])
        upper = np.minimum(np.maximum(np.searchsorted(grid, r), 1), len(grid) - 1)
        lower = upper - 1
        w = (r - grid[lower]) / (grid[upper] - grid[lower])
        return lower, upper, w

    def beta(self, theta, ratio):
        lower, upper, w = self._ratio_weights(np.asarray(ratio, dtype=float), self.ratios)
        coef = (1.0 - w)[:, None] * self.beta_coef[lower] + w[:, None] * self.beta_coef[upper]
        angle = np.multiply.outer(theta, self.harmonics)
        return coef[:, 0] + np.sum(coef[:, 1::2] * np.cos(angle) + coef[:, 2::2] * np.sin(angle), axis=1)

    def inject(self, enable):
        if not np.any(enable):
            return
        theta = self.theta()
        beta = self.beta(theta, self.f_now / self.f_ref)
        self.phase = self.phase - np.where(enable, beta, 0.0) / TWO_PI

    # ---- detector ----------------------------------------------------------------------------------------------
    def null(self, trim, ratio):
        lower, upper, w = self._ratio_weights(np.asarray(ratio, dtype=float), self.null_ratios)
        trim = np.broadcast_to(np.asarray(trim, dtype=int), (self.batch,))
        return (1.0 - w) * self.null_s[lower, trim] + w * self.null_s[upper, trim]

    def decide(self, trim):
        """Early (ring ahead of the detector's null): pi-periodic, as the quadrature latch resolves polarity."""
        f = self.f_now
        error = TWO_PI * f * self.sigma_s * self.rng.standard_normal(self.batch)
        offset = self.theta() + error - TWO_PI * f * self.null(trim, f / self.f_ref)
        return (offset % math.pi) < 0.5 * math.pi

    # ---- free run ----------------------------------------------------------------------------------------------
    def run(self, seconds):
        self.phase = self.phase + self.f_now * seconds
        if self.diffusion:
            spread = np.sqrt(self.diffusion * np.asarray(seconds)) / TWO_PI
            self.phase = self.phase + spread * self.rng.standard_normal(self.batch)

    def interval(self, skew):
        return self.data.pulse.interval(skew, self.duty_pct)

    # ---- one reference cycle -----------------------------------------------------------------------------------
    def rising(self, trim, inj_en):
        """Detector, then injection, at the rising pulse. Returns early_r."""
        early = self.decide(trim)
        self.inject(np.broadcast_to(np.asarray(inj_en, dtype=bool), (self.batch,)))
        return early

    def rest(self, bank, fine, inj_en, dual, trim, skew):
        """From the rising pulse to the next: the codes change at rclk, the falling decision (always) and
        injection (when dual), then free run. Returns early_f."""
        interval = self.interval(skew)
        self.run(self.rclk_s)
        self.set_codes(bank, fine)
        self.run(interval - self.rclk_s)
        early = self.decide(trim)
        self.inject(np.broadcast_to(np.asarray(inj_en, dtype=bool) & np.asarray(dual, dtype=bool), (self.batch,)))
        self.run(self.t_ref - interval)
        return early


class RingStep:
    """One ring, injection and divider for the logic's cocotb bench: call once per reference cycle with the
    codes that the logic's output register takes at this cycle's rclk.

    step() returns (early_r, early_f, edges): early_r is this cycle's rising decision (made before rclk, so
    the logic reads it at this rclk), early_f this cycle's falling decision (read at the next rclk), and
    edges the div_clk rising edges in this cycle, seconds after the rising pulse. A new N takes effect at
    the next division boundary. The step works on plain floats for speed and draws the same random numbers
    as Ring does, so both give the same run for a seed."""

    def __init__(self, data, seed=1, duty_pct=50.0, phase=None, bank=64, fine=512, ndiv=16):
        self.ring = Ring(data, batch=1, seed=seed, duty_pct=duty_pct, phase=phase)
        self.ring.set_codes(bank, fine)
        self.n_active = ndiv
        self.div_count = 0
        self.last_edge = math.floor(self.ring.phase[0])
        ring = self.ring
        self._beta_rows = [list(map(float, c)) for c in ring.beta_coef]
        self._beta_grid = list(map(float, ring.ratios))
        self._null_rows = [list(map(float, r)) for r in ring.null_s]
        self._null_grid = list(map(float, ring.null_ratios))
        self._base = {}
        self._interval = {}
        self._codes = (bank, fine)

    @classmethod
    def from_file(cls, path, **kw):
        from .block_data import load
        return cls(load(path), **kw)

    @property
    def drift(self):
        return float(self.ring.drift[0])

    @drift.setter
    def drift(self, value):
        self.ring.drift[:] = value
        self.ring.f_now = self.ring.frequency(*self.ring.codes)

    # ---- scalar ring -------------------------------------------------------------------------------------------
    def _frequency(self, bank, fine):
        base = self._base.get((bank, fine))
        if base is None:
            base = float(self.ring.frequency(bank, fine)[0]) / (1.0 + float(self.ring.drift[0]))
            self._base[(bank, fine)] = base
        return base * (1.0 + float(self.ring.drift[0]))

    @staticmethod
    def _blend(grid, rows, r):
        r = min(max(r, grid[0]), grid[-1])
        upper = 1
        while upper < len(grid) - 1 and grid[upper] < r:
            upper += 1
        w = (r - grid[upper - 1]) / (grid[upper] - grid[upper - 1])
        return rows[upper - 1], rows[upper], w

    def _beta(self, theta, ratio):
        low, high, w = self._blend(self._beta_grid, self._beta_rows, ratio)
        out = (1.0 - w) * low[0] + w * high[0]
        for m in range(1, (len(low) - 1) // 2 + 1):
            a = (1.0 - w) * low[2 * m - 1] + w * high[2 * m - 1]
            b = (1.0 - w) * low[2 * m] + w * high[2 * m]
            out += a * math.cos(2 * m * theta) + b * math.sin(2 * m * theta)
        return out

    def _decide(self, phase, f, trim):
        ring = self.ring
        noise = ring.rng.standard_normal()
        low, high, w = self._blend(self._null_grid, self._null_rows, f / ring.f_ref)
        null = (1.0 - w) * low[trim] + w * high[trim]
        theta = TWO_PI * ((phase + 0.5) % 1.0 - 0.5)
        offset = theta + TWO_PI * f * ring.sigma_s * noise - TWO_PI * f * null
        return (offset % math.pi) < 0.5 * math.pi

    def _inject(self, phase, f):
        theta = TWO_PI * ((phase + 0.5) % 1.0 - 0.5)
        return phase - self._beta(theta, f / self.ring.f_ref) / TWO_PI

    def _run(self, phase, f, t_start, seconds, ndiv, edges):
        """Free run from t_start for `seconds`, counting divider edges."""
        end = phase + f * seconds
        m = max(self.last_edge + 1, math.floor(phase) + 1)
        while m <= end:
            self.div_count += 1
            if self.div_count >= self.n_active:
                self.div_count = 0
                self.n_active = ndiv
                edges.append(t_start + (m - phase) / f)
            m += 1
        self.last_edge = max(self.last_edge, math.floor(end))
        if self.ring.diffusion:
            end += math.sqrt(self.ring.diffusion * seconds) / TWO_PI * self.ring.rng.standard_normal()
        return end

    def step(self, bank, fine, ndiv, inj_en, dual, trim, skew, bias_en=True):
        if not bias_en:
            return False, False, []
        ring = self.ring
        trim = int(trim)
        phase = float(ring.phase[0])
        f = float(ring.f_now[0])
        interval = self._interval.get(skew)
        if interval is None:
            interval = self._interval[skew] = float(ring.interval(skew))
        edges = []

        early_r = self._decide(phase, f, trim)
        if inj_en:
            phase = self._inject(phase, f)
        phase = self._run(phase, f, 0.0, ring.rclk_s, ndiv, edges)
        if (bank, fine) != self._codes:
            self._codes = (bank, fine)
            ring.codes = (np.array([bank]), np.array([fine]))
        f = self._frequency(bank, fine)
        phase = self._run(phase, f, ring.rclk_s, interval - ring.rclk_s, ndiv, edges)
        early_f = self._decide(phase, f, trim)
        if inj_en and dual:
            phase = self._inject(phase, f)
        phase = self._run(phase, f, interval, ring.t_ref - interval, ndiv, edges)

        ring.phase[0] = phase
        ring.f_now[0] = f
        return bool(early_r), bool(early_f), edges


# ----------------------------------------------------------------------------------------------------------------
# LOGIC TWIN

class Logic:
    """The logic's loops after band search, for a batch: drift accumulator, per-entry conversion with bank
    carries, skew loop and lock window. Register units as the RTL's: gain UQ0.28 fractional frequency per
    fine LSB, bank steps UQ10.2 fine LSBs."""

    DRIFT_LSB = 2.0 ** -34          # +-12.5 % in 32 bits
    DRIFT_MAX = 2 ** 31 - 1
    UP_ON, UP_OFF, DN_ON, DN_OFF = 4 * 991, 4 * 959, 4 * 32, 4 * 64

    def __init__(self, table, batch=1, ratio=16, kgain=2, dual=True, window=256, skew=128):
        self.entries = {int(n): dict(e) for n, e in table.items()}
        self.batch = batch
        self.kgain = kgain
        self.dual = dual
        self.window = window
        self.drift = np.zeros(batch, dtype=np.int64)
        self.carry = np.zeros(batch, dtype=int)
        self.carry_valid = False
        self.skew = np.full(batch, int(skew))
        self.ratio = ratio
        self.pending = None
        self.pending_wait = 0
        self.blank = 0
        self.window_cycle = 0
        self.sign_sum = np.zeros(batch, dtype=int)     # early_r - early_f over the window
        self.early_sum = np.zeros(batch, dtype=int)
        self.edge_sum = np.zeros(batch, dtype=int)
        self.locked = np.zeros(batch, dtype=bool)
        self.tracking = True
        self.bank, self.fine, self.sat_hi, self.sat_lo = self.convert()

    @property
    def step_size(self):
        """Drift change per decision, in drift LSBs: 2^-(20 + k) of frequency."""
        return int(round(2.0 ** -(20 + self.kgain) / self.DRIFT_LSB))

    def load_drift(self, fraction):
        self.drift[:] = int(round(fraction / self.DRIFT_LSB))
        self.carry_valid = False
        self.bank, self.fine, self.sat_hi, self.sat_lo = self.convert()

    def write_ratio(self, ratio):
        if ratio not in self.entries:
            raise ValueError(f"ratio {ratio}: no table entry")
        self.pending = ratio
        self.pending_wait = 1

    # ---- drift conversion per entry ----------------------------------------------------------------------------
    def convert(self, ratio=None):
        entry = self.entries[self.ratio if ratio is None else ratio]
        quarters = np.abs(self.drift) * self.DRIFT_LSB * 4 * 2.0 ** 28 // entry["gain"]
        quarters = np.minimum(quarters, 2 ** 17 - 1).astype(np.int64)
        offset = np.where(self.drift < 0, -quarters, quarters)
        f0 = 4 * entry["fine"] + offset
        step_up, step_dn = entry["step_up"], entry["step_dn"]

        def remainder(c):
            return f0 - np.where(c > 0, c * step_up, 0) - np.where(c < 0, c * step_dn, 0)

        def can_up(c):
            return (entry["bank"] + c < BANK_CODES - 1) & (step_up != 0)

        def can_down(c):
            return (entry["bank"] + c > 0) & (step_dn != 0)

        # a carry is left only once the fine code it gives back sits well inside the range (hysteresis)
        carry = self.carry.copy() if self.carry_valid else np.zeros(self.batch, dtype=int)
        for _ in range(BANK_CODES):
            back_up = (carry > 0) & (remainder(carry - 1) <= self.UP_OFF)
            back_dn = (carry < 0) & (remainder(carry + 1) >= self.DN_OFF)
            if not np.any(back_up | back_dn):
                break
            carry = carry - back_up + back_dn
        for _ in range(BANK_CODES):
            up = (remainder(carry) >= self.UP_ON) & can_up(carry)
            down = (remainder(carry) <= self.DN_ON) & can_down(carry) & ~up
            if not np.any(up | down):
                break
            carry = carry + up - down
        self.carry = carry
        self.carry_valid = True
        fr = (remainder(carry) + 2) >> 2
        return entry["bank"] + carry, np.clip(fr, 0, FINE_FULL), fr > FINE_FULL, fr < 0

    @property
    def trim(self):
        return self.entries[self.ratio]["trim"]

    # ---- one rclk ----------------------------------------------------------------------------------------------
    def step(self, early_r, early_f, ring_edges=None):
        """Decisions read at this rclk (early_f from the previous cycle's falling edge). Returns the codes the
        output register holds from this rclk: bank, fine, ndiv, trim, skew."""
        # a ratio written in one cycle takes effect at the next cycle's rclk, after a division boundary
        if self.pending is not None and self.pending_wait:
            self.pending_wait -= 1
        elif self.pending is not None:
            self.ratio, self.pending = self.pending, None
            self.carry_valid = False
            self.blank = 2
            self.window_cycle = 0
            self.sign_sum[:] = 0
            self.early_sum[:] = 0
            self.edge_sum[:] = 0
        elif self.blank:
            self.blank -= 1
        else:
            signs = np.where(early_r, 1, -1) + (np.where(early_f, 1, -1) if self.dual else 0)
            if self.tracking:
                move = self.step_size * signs
                move = np.where(((move > 0) & self.sat_hi) | ((move < 0) & self.sat_lo), 0, move)
                self.drift = np.clip(self.drift + move, -self.DRIFT_MAX, self.DRIFT_MAX)
            self._window(early_r, early_f, ring_edges)
        self.bank, self.fine, self.sat_hi, self.sat_lo = self.convert()
        return self.bank, self.fine, self.ratio, self.trim, self.skew

    def _window(self, early_r, early_f, ring_edges):
        self.sign_sum += np.asarray(early_r, dtype=int) - np.asarray(early_f, dtype=int)
        self.early_sum += np.asarray(early_r, dtype=int) + (np.asarray(early_f, dtype=int) if self.dual else 0)
        if ring_edges is not None:
            self.edge_sum += np.asarray(ring_edges, dtype=int)
        self.window_cycle += 1
        if self.window_cycle < self.window:
            return
        # skew: more early_f than early_r moves the falling pulse earlier; dead band of one count
        if self.dual:
            self.skew = np.clip(self.skew + np.where(self.sign_sum > 1, 1, np.where(self.sign_sum < -1, -1, 0)),
                                0, 255)
        decisions = self.window * (2 if self.dual else 1)
        balanced = np.abs(2 * self.early_sum - decisions) <= decisions // 2
        count_ok = np.abs(self.edge_sum - self.ratio * self.window) <= self.ratio
        self.locked = balanced & count_ok if ring_edges is not None else balanced
        self.window_cycle = 0
        self.sign_sum[:] = 0
        self.early_sum[:] = 0
        self.edge_sum[:] = 0


# ----------------------------------------------------------------------------------------------------------------
# CLOSED LOOP

class Loop:
    """Ring and logic twin closed for a batch: one call of cycle() per reference cycle. Records theta at each
    rising pulse (before its injection) and the output cycles from one rising pulse to the next."""

    def __init__(self, data, table, batch=1, seed=1, ratio=16, kgain=2, dual=True, window=256, skew=128,
                 duty_pct=50.0, phase=None):
        self.ring = Ring(data, batch=batch, seed=seed, duty_pct=duty_pct, phase=phase)
        self.logic = Logic(table, batch=batch, ratio=ratio, kgain=kgain, dual=dual, window=window, skew=skew)
        self.ring.set_codes(self.logic.bank, self.logic.fine)
        self.dual = dual
        self.inj_en = True
        self.early_f = np.zeros(batch, dtype=bool)
        self.last_rising = self.ring.phase.copy()

    def cycle(self):
        ring, logic = self.ring, self.logic
        start = ring.phase.copy()
        theta = ring.theta()
        early_r = ring.rising(logic.trim, self.inj_en)
        edges = np.floor(start) - np.floor(self.last_rising)
        bank, fine, _, trim, skew = logic.step(early_r, self.early_f, edges)
        self.last_rising = start
        self.early_f = ring.rest(bank, fine, self.inj_en, self.dual, trim, skew)
        return theta, ring.phase - start

    def run(self, cycles):
        thetas = np.empty((cycles, self.ring.batch))
        advance = np.empty((cycles, self.ring.batch))
        for k in range(cycles):
            thetas[k], advance[k] = self.cycle()
        return thetas, advance
