import bisect
import math

import numpy as np

from . import width as width_rule
from .block_data import BANK_CODES, FINE_BITS, FINE_FULL, periodic_linear

# the null moves 2.93 ps per 1 % of drift at ss: 0.29 ps of the budget's 0.38 ps between re-centrings
RECENTRE_DRIFT_DEFAULT = 0.001     # the drift word's move since the last trim search that starts a re-centring
TRACK_SHIFT_MIN = 0                # the least tracking shift k the logic takes (KGAIN)
TRACK_SHIFT_MAX = 13

TWO_PI = 2.0 * math.pi


def wrap_half(x):
    """Phase difference modulo pi, in [-pi/2, pi/2): injection by a short cannot tell the two polarities."""
    return (np.asarray(x) + 0.5 * math.pi) % math.pi - 0.5 * math.pi


def reset_tap(ratio):
    """The logic's tap after reset: p2 (tap 1) at ratios 8 to 12, p1 (tap 2) at 13 to 16."""
    return 1 if ratio <= 12 else 2


def tap_decision(tap, odd, even):
    """The decision of a tap: (tap[0] ? even : odd) XOR NOT tap[1], i.e. tap 0 NOT odd (p3 crossing at smp),
    1 NOT even (p2), 2 odd (p1), 3 even (p0)."""
    tap = np.asarray(tap)
    return np.where(tap & 1, even, odd) ^ (tap >> 1 == 0)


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
        self.null_per_drift_s = 0.0     # the detector's null moves with temperature: seconds per unit of drift
        self.rclk_s = data.pulse.rclk_delay_ps * 1e-12

        # code tables
        banks = np.arange(BANK_CODES)
        ring = data.ring
        self.period0 = np.interp(banks, ring.bank, 1.0 / ring.f_fine0_hz)
        self.bit_loads = np.array([ring.bit_loads(n) for n in banks])
        self.fine_bits = (np.arange(FINE_FULL + 1)[:, None] >> np.arange(FINE_BITS)) & 1

        # injection and detector, one row per fitted ratio
        self.ratios = np.array(sorted(data.injection.samples), dtype=float)
        self.beta_samples = [data.injection.samples[int(r)] for r in self.ratios]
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
        curves = np.array([periodic_linear(x, y, theta) for x, y in self.beta_samples])
        columns = np.arange(curves.shape[1])
        return (1.0 - w) * curves[lower, columns] + w * curves[upper, columns]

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
        return (1.0 - w) * self.null_s[lower, trim] + w * self.null_s[upper, trim] + self.null_per_drift_s * self.drift

    def decide(self, trim):
        """Both detectors' decisions (odd, even), each with its own timing error. With tau the ring's lead over
        tap 2's null: odd early for tau mod T/2 in [0, T/4), even early for (tau + T/8) mod T/2 in [0, T/4);
        pi-periodic, as each XOR of two quadrature latches cannot tell the polarity."""
        f = self.f_now
        lead = self.theta() - TWO_PI * f * self.null(trim, f / self.f_ref)
        odd_error = TWO_PI * f * self.sigma_s * self.rng.standard_normal(self.batch)
        even_error = TWO_PI * f * self.sigma_s * self.rng.standard_normal(self.batch)
        odd = ((lead + odd_error) % math.pi) < 0.5 * math.pi
        even = ((lead + even_error + 0.25 * math.pi) % math.pi) < 0.5 * math.pi
        return odd, even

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
        """Detectors, then injection, at the rising pulse. Returns (odd_r, even_r)."""
        early = self.decide(trim)
        self.inject(np.broadcast_to(np.asarray(inj_en, dtype=bool), (self.batch,)))
        return early

    def rest(self, bank, fine, inj_en, dual, trim, skew):
        """From the rising pulse to the next: the codes change at rclk, the falling decisions (always) and
        injection (when dual), then free run. Returns (odd_f, even_f)."""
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

    step() returns (odd_r, odd_f, even_r, even_f, edges): the two detectors' decisions at this cycle's
    rising pulse (made before rclk, so the logic reads them at this rclk) and at its falling pulse (read at
    the next rclk), and edges the div_clk rising edges in this cycle, seconds after the rising pulse. A new
    N takes effect at the next division boundary. The step works on plain floats for speed and draws the
    same random numbers as Ring does, so both give the same run for a seed."""

    def __init__(self, data, seed=1, duty_pct=50.0, phase=None, bank=64, fine=512, ndiv=16):
        self.ring = Ring(data, batch=1, seed=seed, duty_pct=duty_pct, phase=phase)
        self.ring.set_codes(bank, fine)
        self.n_active = ndiv
        self.div_count = 0
        self.last_edge = math.floor(self.ring.phase[0])
        ring = self.ring
        self._beta_rows = [(list(map(float, x)), list(map(float, y))) for x, y in ring.beta_samples]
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

    @staticmethod
    def _linear(samples, theta):
        xs, ys = samples
        x = (theta - xs[0]) % math.pi + xs[0]
        i = bisect.bisect_right(xs, x)
        x0, y0 = xs[i - 1], ys[i - 1]
        x1, y1 = (xs[i], ys[i]) if i < len(xs) else (xs[0] + math.pi, ys[0])
        return y0 + (y1 - y0) * (x - x0) / (x1 - x0)

    def _beta(self, theta, ratio):
        low, high, w = self._blend(self._beta_grid, self._beta_rows, ratio)
        return (1.0 - w) * self._linear(low, theta) + w * self._linear(high, theta)

    def _decide(self, phase, f, trim):
        ring = self.ring
        odd_noise = ring.rng.standard_normal()
        even_noise = ring.rng.standard_normal()
        low, high, w = self._blend(self._null_grid, self._null_rows, f / ring.f_ref)
        null = (1.0 - w) * low[trim] + w * high[trim] + ring.null_per_drift_s * float(ring.drift[0])
        theta = TWO_PI * ((phase + 0.5) % 1.0 - 0.5)
        lead = theta - TWO_PI * f * null
        odd = ((lead + TWO_PI * f * ring.sigma_s * odd_noise) % math.pi) < 0.5 * math.pi
        even = ((lead + TWO_PI * f * ring.sigma_s * even_noise + 0.25 * math.pi) % math.pi) < 0.5 * math.pi
        return odd, even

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
            return False, False, False, False, []
        ring = self.ring
        trim = int(trim)
        phase = float(ring.phase[0])
        f = float(ring.f_now[0])
        interval = self._interval.get(skew)
        if interval is None:
            interval = self._interval[skew] = float(ring.interval(skew))
        edges = []

        odd_r, even_r = self._decide(phase, f, trim)
        if inj_en:
            phase = self._inject(phase, f)
        phase = self._run(phase, f, 0.0, ring.rclk_s, ndiv, edges)
        if (bank, fine) != self._codes:
            self._codes = (bank, fine)
            ring.codes = (np.array([bank]), np.array([fine]))
        f = self._frequency(bank, fine)
        phase = self._run(phase, f, ring.rclk_s, interval - ring.rclk_s, ndiv, edges)
        odd_f, even_f = self._decide(phase, f, trim)
        if inj_en and dual:
            phase = self._inject(phase, f)
        phase = self._run(phase, f, interval, ring.t_ref - interval, ndiv, edges)

        ring.phase[0] = phase
        ring.f_now[0] = f
        return bool(odd_r), bool(odd_f), bool(even_r), bool(even_f), edges


# ----------------------------------------------------------------------------------------------------------------
# LOGIC TWIN

class Logic:
    """The logic in TRACK for a batch, clocked as the RTL: one call of step() is one rclk edge, and the codes it
    returns are those the output register takes at that edge, from the state before it. Each entry carries a
    tap, which leaves the output register with the trim and picks one detector's decision, inverted or not;
    the decisions pass a two-flop synchroniser; the drift accumulator moves on the synchronised signs; each
    entry's drift conversion is a short pipeline of multiplies by the entry's reciprocals that the converter runs
    on the entry in use and, in turn, on the other entries; the bank carry walks one code an edge with
    hysteresis; a hop blanks tracking and the windows for eight edges and holds the skew through the first
    window after it. Once the drift word has moved past the re-centring trigger since the entry's trim, an
    element re-centres as the RTL does: oe low and injection off while the ring is counted over the band window
    at the codes in use, the drift word corrected by the count, the entry's trim search with injection on and
    tracking held, INJECT, then TRACK with the windows restarted. Each entry carries
    its pulse width code, chosen by the band search's rule from the ring's speed count (choose_widths) unless
    the table gives it, and a host override stands in for every entry's; the width leaves the output register
    with N, the codes, the trim and the tap. Register units as the RTL's: gain UQ0.28 fractional frequency per
    fine LSB, bank steps UQ10.2 fine LSBs."""

    DRIFT_LSB = 2.0 ** -33          # +-25 % in 32 bits
    DRIFT_MAX = 2 ** 31 - 1
    OFFSET_MAX = 2 ** 17 - 1
    UP_ON, UP_OFF, DN_ON, DN_OFF = 4 * 991, 4 * 959, 4 * 32, 4 * 64
    BLANK_CYCLES = 8
    CONVERT_EDGES = 3               # start to o_tab: estimate, correction, fine code
    CARRY_EDGES = 5                 # with the carry's estimate and correction

    # RE-CENTRING (kokinj_seq, kokinj_band, kokinj_recentre)
    RECENTRE_LSB = 2.0 ** -17       # the trigger register: the drift word's bits 31:16
    RECENTRE_RESET = round(RECENTRE_DRIFT_DEFAULT / RECENTRE_LSB)     # 131
    BAND_WINDOW = 4096              # T, the BWIN register's reset value
    COUNT_SETTLE = 6                # edges from the start to the count window's first
    COUNT_TAIL = 53                 # window's end to the drift load: the division, 48 steps
    BIAS_EDGES = 7                  # the conversion of the corrected drift
    SEARCH_SETTLE = 6               # a trim trial's settling edges
    SEARCH_TRIALS = 10              # bits, then the code found and the next
    SEARCH_TAIL = 3
    INJECT_CYCLES = 4
    TRACK, COUNT, BIAS, SEARCH, INJECT = range(5)

    def __init__(self, table, batch=1, ratio=16, kgain=2, dual=True, window=256, skew=128, speed=None,
                 limits=width_rule.RESET_LIMITS, width_override=None):
        self.entries = {int(n): dict(e) for n, e in table.items()}
        self.ratios = sorted(self.entries)
        self.index = {n: i for i, n in enumerate(self.ratios)}
        column = lambda key: np.array([self.entries[n][key] for n in self.ratios], dtype=np.int64)
        self.tab_bank, self.tab_fine, self.tab_gain = column("bank"), column("fine"), column("gain")
        self.tab_up, self.tab_dn = column("step_up"), column("step_dn")
        self.tab_trim = column("trim") if all("trim" in e for e in self.entries.values()) else None
        self.tab_tap = np.array([self.entries[n].get("tap", reset_tap(n)) for n in self.ratios], dtype=np.int64)
        self.tab_width = np.array([self.entries[n].get("width", 0) for n in self.ratios], dtype=np.int64)
        self.width_override = width_override
        if speed is not None:
            self.choose_widths(speed, limits)
        self.batch = batch
        self.kgain = kgain
        self.dual = dual
        self.window = window
        self.tracking = True
        self.elements = np.arange(batch)

        # registers
        self.ratio = ratio                               # ratio in use (ratio_cur)
        self.ratio_reg = ratio
        self.hop_pulse = False
        self.drift = np.zeros(batch, dtype=np.int64)
        self.sync = np.zeros((2, 2, batch), dtype=bool)  # [meta, s][rising, falling]
        self.skew = np.full(batch, int(skew))
        self.skew_move = np.zeros(batch, dtype=int)
        self.in_window = True
        self.blank_left = 0
        self.grace = False
        self.left = window - 1
        self.early_r_count = np.zeros(batch, dtype=int)
        self.early_f_count = np.zeros(batch, dtype=int)
        self.edge_sum = np.zeros(batch, dtype=int)
        self.locked = np.zeros(batch, dtype=bool)

        # re-centring
        self.recentre = self.RECENTRE_RESET
        self.band_window = self.BAND_WINDOW
        self.retrim = None              # (ratio, element) -> (trim, tap): the trim search, when a run gives one
        self.phase = np.full(batch, self.TRACK)
        self.phase_left = np.zeros(batch, dtype=int)
        self.track_blank = np.zeros(batch, dtype=int)
        self.counted = np.ones(batch, dtype=bool)     # in TRACK since the window under way began
        self.count_cycles = np.zeros(batch)           # ring cycles in the count window
        self.recentres = np.zeros(batch, dtype=int)
        self.held_phase = self.phase.copy()
        self.out = None
        self.load_drift(0.0)

    def choose_widths(self, speed, limits=width_rule.RESET_LIMITS):
        """A cold start's width choice: every entry's code by the rule from one speed count. Returns the
        ratios at which even code 0 is past the limit (the logic's error flag)."""
        over = []
        for i, n in enumerate(self.ratios):
            code, past = width_rule.choose(speed, n, limits)
            self.tab_width[i] = code
            if past:
                over.append(n)
        return over

    @property
    def width(self):
        """Pulse width code that the output register holds beside the trim."""
        return self.held[6]

    @property
    def step_size(self):
        """Drift change per decision, in drift LSBs: 2^-(20 + k) of frequency."""
        return 1 << (13 - self.kgain)

    @property
    def trim(self):
        """Trim that the output register holds since the last edge, which the detectors use."""
        return self.held[3]

    @property
    def tap(self):
        """Tap that the output register holds beside the trim."""
        return self.held[4]

    @property
    def blank(self):
        return not self.in_window

    def load_drift(self, fraction):
        """Drift register loaded and every entry's conversion made current, as long after a load. As a warm start
        with DRIFT0 does, every entry's trim is taken as found at this drift. The word holds +-25 %."""
        units = int(round(fraction / self.DRIFT_LSB))
        if abs(units) > self.DRIFT_MAX:
            raise ValueError(f"drift {fraction:+.4f} beyond the drift word's +-{self.DRIFT_MAX * self.DRIFT_LSB:.4f}")
        self.drift[:] = units
        self.trim_drift = np.broadcast_to(self.drift >> 16, (len(self.ratios), self.batch)).copy()
        self.offsets = np.zeros((len(self.ratios), self.batch), dtype=np.int64)
        self.fresh_carry = np.zeros((len(self.ratios), self.batch), dtype=np.int64)
        for i in range(len(self.ratios)):
            self.offsets[i], self.fresh_carry[i], _ = self._convert(np.full(self.batch, i), self.drift)
        self.carry = np.zeros(self.batch, dtype=np.int64)
        self.carry_valid = False
        self.carry_ratio = self.ratio
        self.conv_left = np.zeros(self.batch, dtype=int)
        self.conv_index = np.zeros(self.batch, dtype=int)
        self.conv_offset = np.zeros(self.batch, dtype=np.int64)
        self.conv_carry = np.zeros(self.batch, dtype=np.int64)
        self.turn_cur = np.ones(self.batch, dtype=bool)
        self.round_robin = np.zeros(self.batch, dtype=int)
        self._output()
        self.held = self.out

    def write_ratio(self, ratio):
        if ratio not in self.entries:
            raise ValueError(f"ratio {ratio}: no table entry")
        self.ratio_reg = ratio

    # ---- drift conversion ---------------------------------------------------------------------------------------
    def _convert(self, index, drift):
        """One entry's conversion for each element: fine offset D / (16 G) in quarter LSBs, truncated toward
        zero, and the fewest bank codes that bring the fine code inside 32 .. 991. The RTL's multiplies by the
        entry's reciprocals, each with one correction, give these quotients exactly."""
        gain, fine, bank = self.tab_gain[index], self.tab_fine[index], self.tab_bank[index]
        up, dn = self.tab_up[index], self.tab_dn[index]
        magnitude = np.minimum(np.abs(drift) // (8 * gain), self.OFFSET_MAX)
        offset = np.where(drift < 0, -magnitude, magnitude)
        f0 = 4 * fine + offset
        need_up = (f0 >= self.UP_ON) & (up != 0) & (bank != BANK_CODES - 1)
        need_dn = ~need_up & (f0 <= self.DN_ON) & (dn != 0) & (bank != 0)
        carry_up = np.minimum((f0 - self.UP_ON + up) // np.maximum(up, 1), BANK_CODES - 1 - bank)
        carry_dn = np.minimum((self.DN_ON - f0 + dn) // np.maximum(dn, 1), bank)
        carry = np.where(need_up, carry_up, np.where(need_dn, -carry_dn, 0))
        return offset, carry, need_up | need_dn

    def _reconvert(self, k):
        """Every entry's conversion for element k made current after its drift word was corrected."""
        for i in range(len(self.ratios)):
            offset, carry, _ = self._convert(np.array([i]), self.drift[k:k + 1])
            self.offsets[i, k], self.fresh_carry[i, k] = offset[0], carry[0]
        self.carry[k] = self.fresh_carry[self.index[self.ratio], k]
        self.conv_left[k] = 0

    @property
    def recentre_due(self):
        """The drift word's high half has moved past the trigger since the trim of the entry in use."""
        moved = np.abs((self.drift >> 16) - self.trim_drift[self.index[self.ratio]])
        return (self.recentre != 0) & (moved > self.recentre)

    @property
    def oe(self):
        return self.locked & (self.phase == self.TRACK)

    @property
    def inj_en(self):
        """Injection as the output register holds it: off while the ring is counted."""
        return self.held_phase != self.COUNT

    @property
    def dual_en(self):
        """The falling pulse: off in the trim search, as in TRIM."""
        return self.dual & (self.held_phase != self.COUNT) & (self.held_phase != self.SEARCH)

    def _recentring(self, ring_edges):
        """One edge of each element's re-centring: its phases in turn, the count, the drift word's correction and
        the trim; and its start, at an edge where the trigger is passed in TRACK outside blanking."""
        busy = self.phase != self.TRACK
        if np.any(busy):
            self.phase_left[busy] -= 1
            counting = (self.phase == self.COUNT) & (self.phase_left < self.band_window + self.COUNT_TAIL) \
                & (self.phase_left >= self.COUNT_TAIL)
            if ring_edges is not None:
                self.count_cycles += np.where(counting, np.asarray(ring_edges, dtype=float), 0.0)
            for k in self.elements[busy & (self.phase_left == 0)]:
                if self.phase[k] == self.COUNT:
                    self._correct(k)
                    self.phase[k], self.phase_left[k] = self.BIAS, self.BIAS_EDGES
                elif self.phase[k] == self.BIAS:
                    self.phase[k] = self.SEARCH
                    self.phase_left[k] = self.SEARCH_TRIALS * (self.window + self.SEARCH_SETTLE) + self.SEARCH_TAIL
                elif self.phase[k] == self.SEARCH:
                    i = self.index[self.ratio]
                    if self.retrim is not None:
                        trim, tap = self.retrim(self.ratio, k)
                        if self.tab_trim is not None:
                            self.tab_trim[i] = trim
                        self.tab_tap[i] = tap
                    self.trim_drift[i, k] = self.drift[k] >> 16
                    self.phase[k], self.phase_left[k] = self.INJECT, self.INJECT_CYCLES
                else:
                    self.phase[k] = self.TRACK
                    self.track_blank[k] = self.BLANK_CYCLES
                    self.counted[k] = False
        start = (self.phase == self.TRACK) & (self.track_blank == 0) & self.recentre_due
        if self.in_window and not self.hop_pulse and self.ratio_reg == self.ratio and np.any(start):
            self.phase[start] = self.COUNT
            self.phase_left[start] = self.COUNT_SETTLE + self.band_window + self.COUNT_TAIL
            self.count_cycles[start] = 0.0
            self.locked[start] = False
            self.counted[start] = False
            self.recentres[start] += 1

    def _correct(self, k):
        """The count's drift correction, D + (c - T) 2^33 / c, the quotient's magnitude floored as the divider's."""
        count = int(self.count_cycles[k] // self.ratio)
        off = min(abs(count - self.band_window), 2 ** 14 - 1)
        step = (off << 33) // max(count, 1)
        moved = int(self.drift[k]) + (step if count > self.band_window else -step)
        self.drift[k] = max(-self.DRIFT_MAX, min(self.DRIFT_MAX, moved))
        self._reconvert(k)

    def _converter(self):
        """One edge of the converter: a conversion lands in its entry, or the next one starts on the drift
        held before this edge, alternating the entry in use with the next entry in turn."""
        running = self.conv_left > 0
        self.conv_left[running] -= 1
        landed = running & (self.conv_left == 0)
        if np.any(landed):
            k = self.elements[landed]
            self.offsets[self.conv_index[k], k] = self.conv_offset[k]
            self.fresh_carry[self.conv_index[k], k] = self.conv_carry[k]
        start = ~running
        if np.any(start):
            k = self.elements[start]
            current = self.turn_cur[k]
            index = np.where(current, self.index[self.ratio], self.round_robin[k])
            self.round_robin[k] = np.where(current, self.round_robin[k], (self.round_robin[k] + 1) % len(self.ratios))
            self.turn_cur[k] = ~current
            offset, carry, long = self._convert(index, self.drift[k])
            self.conv_index[k], self.conv_offset[k], self.conv_carry[k] = index, offset, carry
            self.conv_left[k] = np.where(long, self.CARRY_EDGES, self.CONVERT_EDGES)

    def _codes(self):
        """The codes of the entry in use from the registers (combinational in the RTL), and the carry's next
        value."""
        i = self.index[self.ratio]
        base, up, dn = self.tab_bank[i], self.tab_up[i], self.tab_dn[i]
        carry = self.carry if (self.carry_valid and self.carry_ratio == self.ratio) else self.fresh_carry[i]
        f0 = 4 * self.tab_fine[i] + self.offsets[i]
        remainder = f0 - np.where(carry > 0, carry * up, carry * dn)
        back_remainder = np.where(carry > 0, remainder + up, remainder - dn)
        back = ((carry > 0) & (back_remainder <= self.UP_OFF)) | ((carry < 0) & (back_remainder >= self.DN_OFF))
        bank = base + carry
        can_up = (bank < BANK_CODES - 1) & (up != 0)
        can_dn = (bank > 0) & (dn != 0)
        walked = np.where(back, carry - np.sign(carry),
                          np.where((remainder >= self.UP_ON) & can_up, carry + 1,
                                   np.where((remainder <= self.DN_ON) & can_dn, carry - 1, carry)))
        fine = (remainder + 2) >> 2
        return bank, np.clip(fine, 0, FINE_FULL), fine > FINE_FULL, fine < 0, walked

    def _output(self):
        self.bank, self.fine, self.sat_hi, self.sat_lo, self._walked = self._codes()
        i = self.index[self.ratio]
        trim = self.tab_trim[i] if self.tab_trim is not None else 0
        w = self.width_override if self.width_override is not None else int(self.tab_width[i])
        self.out = (self.bank, self.fine, self.ratio, int(trim), int(self.tab_tap[i]), self.skew.copy(), w)

    # ---- one rclk edge ---------------------------------------------------------------------------------------------
    def step(self, odd_r, odd_f, even_r, even_f, ring_edges=None):
        """Both detectors' decisions present at this edge (the falling ones from the previous cycle's falling
        pulse). Returns the codes the output register takes at this edge: bank, fine, ndiv, trim, tap, skew,
        width."""
        # the tap held beside the trim the decisions were made with; the RTL synchronises all four signs and
        # the tap through two flops each and selects after them, which gives the same decisions
        early_r = np.broadcast_to(tap_decision(self.tap, np.asarray(odd_r, dtype=bool),
                                               np.asarray(even_r, dtype=bool)), (self.batch,))
        early_f = np.broadcast_to(tap_decision(self.tap, np.asarray(odd_f, dtype=bool),
                                               np.asarray(even_f, dtype=bool)), (self.batch,))
        out = self.out
        synced_r, synced_f = self.sync[1]
        walked = self._walked

        # drift accumulator, on the signs synchronised before this edge
        if self.tracking and self.in_window:
            votes = np.where(synced_r, 1, -1) + (np.where(synced_f, 1, -1) if self.dual else 0)
            hold = (votes == 0) | ((votes > 0) & self.sat_hi) | ((votes < 0) & self.sat_lo)
            hold |= (self.phase != self.TRACK) | (self.track_blank > 0)
            moved = np.clip(self.drift + votes * self.step_size, -self.DRIFT_MAX, self.DRIFT_MAX)
            drift_next = np.where(hold, self.drift, moved)
        else:
            drift_next = self.drift

        # converter and carry
        self._converter()
        same = self.carry_ratio == self.ratio
        self.carry = walked if same else self.carry
        self.carry_valid = same
        self.carry_ratio = self.ratio

        # skew register, the windows, then the re-centring
        self.skew = np.clip(self.skew + self.skew_move, 0, 255)
        self.skew_move[:] = 0
        self._windows(synced_r, synced_f, ring_edges)
        self.track_blank = np.maximum(self.track_blank - 1, 0)
        self.held_phase = self.phase.copy()
        self._recentring(ring_edges)

        # sequencer: a written ratio is taken at this edge and blanks from the next; a re-centring keeps its
        # ratio until its trim search has ended
        waiting = np.any((self.phase == self.COUNT) | (self.phase == self.BIAS) | (self.phase == self.SEARCH))
        self.hop_pulse = self.ratio_reg != self.ratio and not waiting
        if not waiting:
            self.ratio = self.ratio_reg
        self.drift = drift_next
        self.sync[1] = self.sync[0]
        self.sync[0] = (early_r, early_f)
        self._output()
        self.held = out
        return out

    def _windows(self, synced_r, synced_f, ring_edges):
        if self.hop_pulse:
            self.in_window = False
            self.blank_left = self.BLANK_CYCLES - 1
            self.grace = True
            return
        if not self.in_window:
            if self.blank_left:
                self.blank_left -= 1
            else:
                self.in_window = True
                self.left = self.window - 1
                self.early_r_count[:] = 0
                self.early_f_count[:] = 0
                self.edge_sum[:] = 0
            return
        self.early_r_count += synced_r
        self.early_f_count += synced_f
        if ring_edges is not None:
            self.edge_sum += np.asarray(ring_edges, dtype=int)
        if self.left:
            self.left -= 1
            return
        # skew: dead band of one count, held through the first window after a hop
        if self.dual and not self.grace:
            self.skew_move = np.where(self.early_r_count > self.early_f_count + 1, 1,
                                      np.where(self.early_f_count > self.early_r_count + 1, -1, 0))
            self.skew_move[~self.counted] = 0
        decisions = self.window * (2 if self.dual else 1)
        early = self.early_r_count + (self.early_f_count if self.dual else 0)
        balanced = (4 * early >= decisions) & (4 * early <= 3 * decisions)
        count_ok = np.abs(self.edge_sum - self.ratio * self.window) <= self.ratio
        judged = balanced & count_ok if ring_edges is not None else balanced
        # an element re-centring, or back from it within this window, is judged from its next window on
        self.locked = np.where(self.counted, judged, False)
        self.counted = (self.phase == self.TRACK) & (self.track_blank == 0)
        self.grace = False
        self.left = self.window - 1
        self.early_r_count[:] = 0
        self.early_f_count[:] = 0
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
        self.odd_f = np.zeros(batch, dtype=bool)
        self.even_f = np.zeros(batch, dtype=bool)
        self.last_rising = self.ring.phase.copy()

    def cycle(self):
        ring, logic = self.ring, self.logic
        start = ring.phase.copy()
        theta = ring.theta()
        odd_r, even_r = ring.rising(logic.trim, self.inj_en & logic.inj_en)
        edges = np.floor(start) - np.floor(self.last_rising)
        bank, fine, _, trim, _, skew, _ = logic.step(odd_r, self.odd_f, even_r, self.even_f, edges)
        self.last_rising = start
        self.odd_f, self.even_f = ring.rest(bank, fine, self.inj_en & logic.inj_en, logic.dual_en, trim, skew)
        return theta, ring.phase - start

    def run(self, cycles):
        thetas = np.empty((cycles, self.ring.batch))
        advance = np.empty((cycles, self.ring.batch))
        for k in range(cycles):
            thetas[k], advance[k] = self.cycle()
        return thetas, advance
