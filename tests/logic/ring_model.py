"""Behavioural stand-in for the analog side of kokinj, one step per reference cycle.

The ring's free-running frequency is f = k (1 + drift) / (1 + c_bank*bank + c_fine*fine): a
higher code adds load and lowers the frequency, and a fine step weighs less where the bank
adds more capacitance, as on the circuit (R4). Its phase phi is counted in output cycles. At
each reference edge the detector reads the phase error e, the distance of phi from the
nearest half cycle (injection by a short repeats every half output cycle), and says early
when e plus its noise is positive; injection then removes min(beta_slope*|e|, lock) of e.
Between edges the ring runs freely at the codes that the logic's output register holds.
The divider counts ring rising edges (integer crossings of phi) and takes a new N at its
division boundary. Forced modes stand for faults the logic must not call lock: 'half' (a
ring locked at N + 1/2, detector signs alternating) and 'beat' (a ring off by a set fraction,
outside the locking range).
"""
import json
import math
from pathlib import Path

import numpy as np

PARAMS = Path(__file__).resolve().parents[1] / "cases" / "logic_ring.json"


def load_params():
    with open(PARAMS) as f:
        return json.load(f)


class Ring:
    def __init__(self, seed, params=None):
        p = params or load_params()
        self.p = p
        self.f_ref = p["f_ref_hz"]
        self.t_ref = 1.0 / self.f_ref
        self.k = p["k_hz"]
        self.c_bank = p["c_bank"]
        self.c_fine = p["c_fine"]
        self.beta = p["beta_slope"]
        self.lock = p["lock_half_cycles"]
        self.sigma = p["detector_noise_cycles"]
        self.rng = np.random.default_rng(seed)
        self.drift = 0.0            # fractional: the ring runs this much faster
        self.drift_rate = 0.0       # added to drift every reference cycle
        self.offset = 0.0           # detector offset, output cycles
        self.mode = "normal"        # 'normal', 'half' or 'beat'
        self.beat = 0.0             # fractional offset of a forced beat
        self.kick = 0.0             # phase step applied at a change of N (output cycles)
        self.pullin_beta = None     # slope used for pullin_cycles after a change of N
        self.pullin_cycles = 0
        self.phi = 0.0
        self.last_edge = 0          # last ring edge counted (integer phase)
        self.div_count = 0
        self.n_active = 16
        self.n_seen = None
        self.slow_left = 0
        self.half_sign = 0
        self.cycle = 0

    # ---- the ring -----------------------------------------------------------------------
    def load(self, bank, fine):
        return 1.0 + self.c_bank * bank + self.c_fine * fine

    def freq(self, bank, fine):
        return self.k * (1.0 + self.drift) / self.load(bank, fine)

    def fine_gain(self, bank, fine):
        """Fractional frequency per fine LSB at (bank, fine)."""
        return self.c_fine / self.load(bank, fine)

    def ideal_entry(self, n, drift_cal=0.0):
        """Table entry for ratio n: bank with the fine code nearest mid-scale, fine, gain
        (UQ0.28), trim, steps (UQ10.2 fine LSBs), for a ring whose drift is drift_cal."""
        c_target = self.k * (1.0 + drift_cal) / (n * self.f_ref)
        bank = int(round((c_target - 1.0 - self.c_fine * 512) / self.c_bank))
        bank = min(max(bank, 0), 127)
        fine = int(round((c_target - 1.0 - self.c_bank * bank) / self.c_fine))
        fine = min(max(fine, 0), 1023)
        gain = int(round(self.fine_gain(bank, fine) * 2**28))
        step = int(round(4 * self.c_bank / self.c_fine))
        return dict(bank=bank, fine=fine, gain=gain, trim=8,
                    step_up=step if bank < 127 else 0, step_dn=step if bank > 0 else 0)

    def error(self, n, bank, fine):
        """Fractional error of the free-running frequency against n f_ref."""
        return self.freq(bank, fine) / (n * self.f_ref) - 1.0

    # ---- one reference cycle ----------------------------------------------------------------
    def step(self, bank, fine, ndiv, inj_en, bias_en):
        """Detector and injection at this reference edge, then free run over the cycle at the
        codes now held. Returns (early, times of div_clk rising edges in seconds after the
        edge)."""
        self.cycle += 1
        self.drift += self.drift_rate
        if self.n_seen is not None and ndiv != self.n_seen:
            self.phi += self.kick
            self.slow_left = self.pullin_cycles
        self.n_seen = ndiv
        if not bias_en:
            return 0, []

        e = (self.phi + 0.25) % 0.5 - 0.25
        if self.mode == "half":
            self.half_sign ^= 1
            early = self.half_sign
        else:
            early = 1 if e + self.offset + self.sigma * self.rng.standard_normal() > 0 else 0
        if inj_en and self.mode != "half":
            beta = self.beta
            if self.slow_left > 0 and self.pullin_beta is not None:
                beta = self.pullin_beta
                self.slow_left -= 1
            self.phi -= math.copysign(min(beta * abs(e), self.lock), e)

        if self.mode == "half":
            f = (ndiv + 0.5) * self.f_ref
        elif self.mode == "beat":
            f = ndiv * self.f_ref * (1.0 + self.beat)
        else:
            f = self.freq(bank, fine)

        edges = []
        phi_end = self.phi + f * self.t_ref
        m = max(self.last_edge + 1, math.floor(self.phi) + 1)
        while m <= phi_end:
            self.div_count += 1
            if self.div_count >= self.n_active:
                self.div_count = 0
                self.n_active = ndiv
                edges.append(max(m - self.phi, 0.0) / f)
            m += 1
        self.last_edge = max(self.last_edge, math.floor(phi_end))
        self.phi = phi_end
        return early, edges


def conv_fine_q2(drift_units, gain):
    """The logic's fine offset o = D / g in quarter LSBs, truncated towards zero."""
    q = abs(drift_units) // (32 * gain)
    q = min(q, 2**17 - 1)
    return -q if drift_units < 0 else q


def expected_codes(entry, drift_units, carry_prev=None):
    """Codes that kokinj_track gives for a table entry and a drift (fresh carry rule when
    carry_prev is None). Returns (bank, fine, carry, sat)."""
    f0 = 4 * entry["fine"] + conv_fine_q2(drift_units, entry["gain"])
    up_ok = entry["bank"] != 127 and entry["step_up"] != 0
    dn_ok = entry["bank"] != 0 and entry["step_dn"] != 0
    if f0 >= 4 * 991 and up_ok:
        c = 1
    elif f0 <= 4 * 32 and dn_ok:
        c = -1
    else:
        c = 0
    if carry_prev == 1:
        c = 0 if (f0 <= 4 * 959 or not up_ok) else 1
    elif carry_prev == -1:
        c = 0 if (f0 >= 4 * 64 or not dn_ok) else -1
    fc = f0 - (entry["step_up"] if c == 1 else 0) + (entry["step_dn"] if c == -1 else 0)
    fr = (fc + 2) >> 2
    sat = fr > 1023 or fr < 0
    return entry["bank"] + c, min(max(fr, 0), 1023), c, sat


def drift_units(fraction):
    """A fractional frequency in the drift register's units (2^-35)."""
    return int(round(fraction * 2**35))
