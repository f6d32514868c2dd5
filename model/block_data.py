import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

SCHEMA = "kokinj.block_data.2"
REFERENCE_PATH_SOURCES = ("refbuf", "pulse_ramp_rise", "pulse_ramp_fall")
RATIOS = (8, 12, 16)
BANK_CODES = 128
FINE_BITS = 10
FINE_FULL = 1023
TRIM_CODES = 256
SKEW_CODES = 256


class BlockDataError(ValueError):
    pass


# ----------------------------------------------------------------------------------------------------------------
# VALIDATION

def _at(doc, path):
    node = doc
    for key in path.split("."):
        if isinstance(node, dict) and key in node:
            node = node[key]
        else:
            raise BlockDataError(f"{path}: missing")
    return node


def _number(value, path, low=-math.inf, high=math.inf):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BlockDataError(f"{path}: not a finite number ({value!r})")
    if not low <= value <= high:
        raise BlockDataError(f"{path}: {value!r} outside [{low}, {high}]")
    return float(value)


def _numbers(value, path, length=None, low=-math.inf, high=math.inf, minimum=1):
    if not isinstance(value, list):
        raise BlockDataError(f"{path}: not a list")
    if length is not None and len(value) != length:
        raise BlockDataError(f"{path}: {len(value)} values, {length} expected")
    if len(value) < minimum:
        raise BlockDataError(f"{path}: {len(value)} values, at least {minimum} expected")
    return np.array([_number(v, f"{path}[{i}]", low, high) for i, v in enumerate(value)])


def _codes(value, path, count, minimum=1):
    values = _numbers(value, path, low=0, high=count - 1, minimum=minimum)
    if np.any(values != np.round(values)):
        raise BlockDataError(f"{path}: codes must be integers")
    if np.any(np.diff(values) <= 0):
        raise BlockDataError(f"{path}: codes must ascend")
    return values.astype(int)


def _by_ratio(entries, path, ratios=RATIOS):
    if not isinstance(entries, list):
        raise BlockDataError(f"{path}: not a list")
    found = {}
    for i, entry in enumerate(entries):
        if not isinstance(entry, dict):
            raise BlockDataError(f"{path}[{i}]: not an object")
        ratio = _number(_at(entry, "ratio") if "ratio" in entry else None, f"{path}[{i}].ratio", 8, 16)
        found[int(ratio)] = (i, entry)
    for ratio in ratios:
        if ratio not in found:
            raise BlockDataError(f"{path}: no entry for ratio {ratio}")
    return found


# ----------------------------------------------------------------------------------------------------------------
# SECTIONS

@dataclass
class TemperatureDrift:
    cold_frac: float                # free-running frequency change to -40 C, signed
    hot_frac: float                 # to 125 C, signed
    codes: list                     # [(bank, fine)] measured

    def span(self):
        """Ring drifts from the cold end to the hot end through zero: both ends, their halves and zero."""
        ends = (self.cold_frac, 0.5 * self.cold_frac, 0.0, 0.5 * self.hot_frac, self.hot_frac)
        return tuple(sorted(set(float(x) for x in ends)))


@dataclass
class Ring:
    bank: np.ndarray                # measured bank codes
    f_fine0_hz: np.ndarray
    f_fine1023_hz: np.ndarray
    fine_load: dict                 # bank -> 10 relative bit loads (fraction of the fine-0 load)
    temperature_drift: TemperatureDrift = None

    def _ends(self, bank):
        # 1/f (the load) is close to linear in bank, so unmeasured codes interpolate in period
        t0 = np.interp(bank, self.bank, 1.0 / self.f_fine0_hz)
        t1 = np.interp(bank, self.bank, 1.0 / self.f_fine1023_hz)
        return t0, t1

    def bit_loads(self, bank):
        """Ten fine-bit loads at a bank code, scaled so that the full word gives this code's own range."""
        t0, t1 = self._ends(bank)
        if self.fine_load:
            nearest = min(self.fine_load, key=lambda b: abs(b - bank))
            shape = np.array(self.fine_load[nearest])
        else:
            shape = 2.0 ** np.arange(FINE_BITS)
        return shape * (t1 / t0 - 1.0) / shape.sum()

    def frequency(self, bank, fine, drift=0.0):
        """Free-running frequency; drift is the fractional change of the ring's drive."""
        t0, _ = self._ends(bank)
        loads = self.bit_loads(bank)
        bits = (int(fine) >> np.arange(FINE_BITS)) & 1
        return (1.0 + drift) / (t0 * (1.0 + float(loads @ bits)))


@dataclass
class Injection:
    width_ps: float
    curves: dict                    # ratio -> (theta_rad, beta_rad)

    def __post_init__(self):
        self.samples = {ratio: periodic_samples(theta, beta) for ratio, (theta, beta) in self.curves.items()}

    def _at(self, theta, ratio):
        return periodic_linear(*self.samples[ratio], theta)

    def beta(self, theta, ratio):
        """beta(theta) at a ratio, linear in ratio between the measured curves, held beyond them."""
        ratios = sorted(self.samples)
        r = float(np.clip(ratio, ratios[0], ratios[-1]))
        upper = next(x for x in ratios if x >= r)
        lower = max(x for x in ratios if x <= r)
        weight = 0.0 if upper == lower else (r - lower) / (upper - lower)
        return (1 - weight) * self._at(theta, lower) + weight * self._at(theta, upper)

    def slope(self, theta, ratio, delta=1e-4):
        return (self.beta(theta + delta, ratio) - self.beta(theta - delta, ratio)) / (2 * delta)

    def largest_gap(self, ratio):
        """Widest stretch of theta without a sample, rad: beta is a straight line across it."""
        theta = self.samples[ratio][0]
        return float(np.max(np.diff(np.append(theta, theta[0] + math.pi))))


def periodic_samples(theta, beta):
    """Samples folded into [-pi/2, pi/2) and sorted, repeated phases averaged."""
    folded = (np.asarray(theta, dtype=float) + 0.5 * math.pi) % math.pi - 0.5 * math.pi
    keys = np.round(folded, 9)
    unique, inverse = np.unique(keys, return_inverse=True)
    sums = np.bincount(inverse, weights=np.asarray(beta, dtype=float))
    return unique, sums / np.bincount(inverse)


def periodic_linear(theta_samples, beta_samples, theta):
    """Straight lines between the samples, pi-periodic. A Fourier series of five harmonics swung between
    samples where the bench left a wide gap (at ratio 16 on the tt data, a dip to 0.02 rad between samples
    at -0.26 and 0.61), so beta is no longer fitted."""
    return np.interp(theta, theta_samples, beta_samples, period=math.pi)


@dataclass
class Detector:
    null_ps: dict                   # ratio -> null per trim code, tap 2 (p1)
    sigma_ps: float
    f_ref_hz: float

    def null(self, trim, ratio, tap=2):
        """Pulse centre after the rising crossing of p0 - n0 at which tap `tap` is balanced, seconds. The
        stored null is tap 2's (p1 crossing at smp); tap t samples the crossing (2 - t) stages later
        (T_out / 8 each), so its null comes that much later for the same trim."""
        ratios = sorted(self.null_ps)
        x = float(np.clip(ratio, ratios[0], ratios[-1]))
        upper = next(r for r in ratios if r >= x)
        lower = max(r for r in ratios if r <= x)
        weight = 0.0 if upper == lower else (x - lower) / (upper - lower)
        trim = np.asarray(trim, dtype=int)
        null = ((1 - weight) * self.null_ps[lower][trim] + weight * self.null_ps[upper][trim]) * 1e-12
        null = null + (2 - tap) / (8 * ratio * self.f_ref_hz)
        return float(null) if null.ndim == 0 else null


@dataclass
class Pulse:
    skew: np.ndarray
    interval_ps: np.ndarray
    duty_pct: float                 # reference duty in the pulse bench
    rclk_delay_ps: float

    def interval(self, skew_code, duty_pct=50.0):
        """Rising to falling pulse, seconds, for a reference of the given duty."""
        base = np.interp(skew_code, self.skew, self.interval_ps) * 1e-12
        return base + (duty_pct - self.duty_pct) / 100.0 * 4e-9

    def step_ps(self):
        return float(np.max(np.diff(self.interval_ps) / np.diff(self.skew)))


@dataclass
class NoiseSource:
    name: str
    count: int
    phase_rad: np.ndarray
    white_a2_per_hz: np.ndarray
    flicker_a2: np.ndarray          # flicker PSD times frequency: S(f) = flicker_a2 / f


@dataclass
class Noise:
    ratio: int
    f_out_hz: float
    q_max_c: float
    isf_phase_rad: np.ndarray
    isf: np.ndarray
    sources: list
    bias: dict                      # sensitivity_hz_per_v, white_v2_per_hz, flicker_v2
    reference_path: list            # [{name, white_s2_per_hz, flicker_s2}]


@dataclass
class DecisionNoise:
    detector_rms_ps: float          # the detector's input-referred noise as time
    ring_rms_ps: float              # the ring's phase noise gathered over half a reference period
    source: str

    @property
    def rms_ps(self):
        """Random timing error of one decision: the two uncorrelated parts."""
        return math.hypot(self.detector_rms_ps, self.ring_rms_ps)


@dataclass
class BlockData:
    corner: str
    f_ref_hz: float
    ring: Ring
    injection: Injection
    detector: Detector
    pulse: Pulse
    decision_noise: DecisionNoise
    noise: Noise = None             # absent at corners without an ISF run: no jitter there

    def require_noise(self):
        if self.noise is None:
            raise BlockDataError("noise: missing; the jitter needs the ring's and the reference path's noise "
                                 "(run without jitter where the block data carry none)")
        return self.noise


# ----------------------------------------------------------------------------------------------------------------
# LOADING

def _ring(doc):
    bank = _codes(_at(doc, "ring.bank"), "ring.bank", BANK_CODES, minimum=2)
    f0 = _numbers(_at(doc, "ring.f_fine0_hz"), "ring.f_fine0_hz", len(bank), 1e8, 2e10)
    f1 = _numbers(_at(doc, "ring.f_fine1023_hz"), "ring.f_fine1023_hz", len(bank), 1e8, 2e10)
    if np.any(f1 >= f0):
        raise BlockDataError("ring.f_fine1023_hz: not below f_fine0_hz at every bank code")
    if np.any(np.diff(f0) >= 0) or np.any(np.diff(f1) >= 0):
        raise BlockDataError("ring.f_fine0_hz: frequency must fall as the bank code rises")
    loads = {}
    weights = doc["ring"].get("fine_weights", [])
    if not isinstance(weights, list):
        raise BlockDataError("ring.fine_weights: not a list")
    for i, entry in enumerate(weights):
        path = f"ring.fine_weights[{i}]"
        if not isinstance(entry, dict):
            raise BlockDataError(f"{path}: not an object")
        code = int(_number(entry.get("bank"), f"{path}.bank", 0, BANK_CODES - 1))
        drop = _numbers(entry.get("weight"), f"{path}.weight", FINE_BITS, 1e-9, 0.5)
        loads[code] = list(drop / (1.0 - drop))
    return Ring(bank, f0, f1, loads, _temperature_drift(doc))


def _temperature_drift(doc):
    cold = _number(_at(doc, "ring.temperature_drift.cold_frac"), "ring.temperature_drift.cold_frac", -0.3, 0.3)
    hot = _number(_at(doc, "ring.temperature_drift.hot_frac"), "ring.temperature_drift.hot_frac", -0.3, 0.3)
    entries = _at(doc, "ring.temperature_drift.codes")
    if not isinstance(entries, list) or not entries:
        raise BlockDataError("ring.temperature_drift.codes: not a non-empty list")
    codes = []
    for i, pair in enumerate(entries):
        path = f"ring.temperature_drift.codes[{i}]"
        if not isinstance(pair, list) or len(pair) != 2:
            raise BlockDataError(f"{path}: not a [bank, fine] pair")
        bank = _number(pair[0], f"{path}[0]", 0, BANK_CODES - 1)
        fine = _number(pair[1], f"{path}[1]", 0, FINE_FULL)
        if bank != int(bank) or fine != int(fine):
            raise BlockDataError(f"{path}: codes must be integers")
        codes.append((int(bank), int(fine)))
    return TemperatureDrift(cold, hot, codes)


def _decision_noise(doc):
    detector = _number(_at(doc, "decision_noise.detector_rms_ps"), "decision_noise.detector_rms_ps", 0, 50)
    ring = _number(_at(doc, "decision_noise.ring_rms_ps"), "decision_noise.ring_rms_ps", 0, 50)
    for value, name in ((detector, "detector_rms_ps"), (ring, "ring_rms_ps")):
        if value <= 0:
            raise BlockDataError(f"decision_noise.{name}: must be above zero ({value!r})")
    source = _at(doc, "decision_noise.source")
    if not isinstance(source, str) or not source.strip():
        raise BlockDataError("decision_noise.source: not a text")
    return DecisionNoise(detector, ring, source)


def _injection(doc):
    width = _number(_at(doc, "injection.width_ps"), "injection.width_ps", 1, 200)
    curves = {}
    for ratio, (i, entry) in _by_ratio(_at(doc, "injection.curves"), "injection.curves").items():
        path = f"injection.curves[{i}]"
        theta = _numbers(entry.get("theta_rad"), f"{path}.theta_rad", low=-2 * math.pi, high=2 * math.pi,
                         minimum=8)
        beta = _numbers(entry.get("beta_rad"), f"{path}.beta_rad", len(theta), -math.pi, math.pi)
        if np.max(beta) <= 0 or np.min(beta) >= 0:
            raise BlockDataError(f"{path}.beta_rad: no zero crossing (the ring could not lock)")
        curves[ratio] = (theta, beta)
    return Injection(width, curves)


def _detector(doc, f_ref):
    nulls = {}
    for ratio, (i, entry) in _by_ratio(_at(doc, "detector.null"), "detector.null").items():
        path = f"detector.null[{i}].null_ps"
        values = _numbers(entry.get("null_ps"), path, TRIM_CODES, -1000, 1000)
        if np.any(np.diff(values) <= 0):
            raise BlockDataError(f"{path}: must rise with the trim code")
        nulls[ratio] = values
    sigma = _number(_at(doc, "detector.sigma_ps"), "detector.sigma_ps", 0, 50)
    return Detector(nulls, sigma, f_ref)


def _pulse(doc):
    skew = _codes(_at(doc, "pulse.skew"), "pulse.skew", SKEW_CODES, minimum=2)
    interval = _numbers(_at(doc, "pulse.interval_ps"), "pulse.interval_ps", len(skew), 1000, 3000)
    if np.any(np.diff(interval) <= 0):
        raise BlockDataError("pulse.interval_ps: must rise with the skew code")
    duty = _number(_at(doc, "pulse.duty_pct"), "pulse.duty_pct", 40, 60)
    rclk = _number(_at(doc, "pulse.rclk_delay_ps"), "pulse.rclk_delay_ps", 0, 2000)
    return Pulse(skew, interval, duty, rclk)


def _noise(doc):
    ratio = int(_number(_at(doc, "noise.ratio"), "noise.ratio", 8, 16))
    f_out = _number(_at(doc, "noise.f_out_hz"), "noise.f_out_hz", 1e9, 1e10)
    q_max = _number(_at(doc, "noise.q_max_c"), "noise.q_max_c", 1e-18, 1e-12)
    phase = _numbers(_at(doc, "noise.isf.phase_rad"), "noise.isf.phase_rad", low=0, high=2 * math.pi, minimum=8)
    if np.any(np.diff(phase) <= 0):
        raise BlockDataError("noise.isf.phase_rad: must ascend")
    isf = _numbers(_at(doc, "noise.isf.gamma"), "noise.isf.gamma", len(phase), -10, 10)
    sources = []
    entries = _at(doc, "noise.sources")
    if not isinstance(entries, list) or not entries:
        raise BlockDataError("noise.sources: not a non-empty list")
    for i, entry in enumerate(entries):
        path = f"noise.sources[{i}]"
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
            raise BlockDataError(f"{path}.name: missing")
        count = int(_number(entry.get("count"), f"{path}.count", 1, 1000))
        points = _numbers(entry.get("phase_rad"), f"{path}.phase_rad", low=0, high=2 * math.pi)
        white = _numbers(entry.get("white_a2_per_hz"), f"{path}.white_a2_per_hz", len(points), 0, 1e-15)
        flicker = _numbers(entry.get("flicker_a2"), f"{path}.flicker_a2", len(points), 0, 1e-8)
        sources.append(NoiseSource(entry["name"], count, points, white, flicker))
    bias = {key: _number(_at(doc, f"noise.bias.{key}"), f"noise.bias.{key}", 0, high)
            for key, high in (("sensitivity_hz_per_v", 1e12), ("white_v2_per_hz", 1e-10), ("flicker_v2", 1e-6))}
    path_sources = []
    entries = _at(doc, "noise.reference_path")
    if not isinstance(entries, list) or not entries:
        raise BlockDataError("noise.reference_path: not a non-empty list (the reference path's noise sources)")
    for i, entry in enumerate(entries):
        path = f"noise.reference_path[{i}]"
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
            raise BlockDataError(f"{path}.name: missing")
        path_sources.append({"name": entry["name"],
                             "white_s2_per_hz": _number(entry.get("white_s2_per_hz"), f"{path}.white_s2_per_hz",
                                                        0, 1e-20),
                             "flicker_s2": _number(entry.get("flicker_s2"), f"{path}.flicker_s2", 0, 1e-15)})
    names = [entry["name"] for entry in path_sources]
    for name in REFERENCE_PATH_SOURCES:
        if name not in names:
            raise BlockDataError(f"noise.reference_path: no source {name!r} (has {', '.join(names)})")
    return Noise(ratio, f_out, q_max, phase, isf, sources, bias, path_sources)


def parse(doc):
    if not isinstance(doc, dict):
        raise BlockDataError("document: not a JSON object")
    if _at(doc, "schema") != SCHEMA:
        raise BlockDataError(f"schema: {doc.get('schema')!r}, {SCHEMA!r} expected")
    corner = _at(doc, "corner")
    if not isinstance(corner, str) or not corner:
        raise BlockDataError("corner: not a name")
    f_ref = _number(_at(doc, "f_ref_hz"), "f_ref_hz", 1e8, 1e9)
    noise = _noise(doc) if "noise" in doc else None
    return BlockData(corner, f_ref, _ring(doc), _injection(doc), _detector(doc, f_ref), _pulse(doc),
                     _decision_noise(doc), noise)


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as exc:
        raise BlockDataError(f"{path}: cannot read ({exc.strerror})") from None
    try:
        doc = json.loads(text)
    except json.JSONDecodeError as exc:
        raise BlockDataError(f"{path}: not JSON ({exc})") from None
    return parse(doc)


# ----------------------------------------------------------------------------------------------------------------
# CONVERSION FROM THE BLOCK BENCHES

def ring_section(table, temperature_drift=None):
    """The ring section from benches/ring_tuning.py's measure_tuning table: the bank codes measured at both fine
    ends, and the fine weights of every bank code that has them; temperature_drift ({cold_frac, hot_frac,
    codes}) as measured at the ring's codes, where given."""
    f0 = table["f_fine0_hz"]
    f1 = table["f_fine1023_hz"]
    finite = lambda v: v is not None and math.isfinite(v)
    bank = [n for n in range(len(f0)) if finite(f0[n]) and finite(f1[n])]
    section = {"bank": bank,
               "f_fine0_hz": [float(f0[n]) for n in bank],
               "f_fine1023_hz": [float(f1[n]) for n in bank],
               "fine_weights": [{"bank": int(w["bank"]), "weight": [float(x) for x in w["weight"]]}
                                for w in table.get("fine", [])]}
    if temperature_drift is not None:
        section["temperature_drift"] = {"cold_frac": float(temperature_drift["cold_frac"]),
                                        "hot_frac": float(temperature_drift["hot_frac"]),
                                        "codes": [[int(b), int(f)] for b, f in temperature_drift["codes"]]}
    return section


def injection_section(curves, width_ps):
    """The injection section from benches/ring_tuning.py's measure_injection result {ratio: {theta, beta, ...}}."""
    return {"width_ps": float(width_ps),
            "curves": [{"ratio": int(r), "theta_rad": [float(x) for x in c["theta"]],
                        "beta_rad": [float(x) for x in c["beta"]]} for r, c in sorted(curves.items())]}


def main(argv=None):
    import argparse
    import sys
    parser = argparse.ArgumentParser(prog="python -m model.block_data",
                                     description="Check a block-data document, or build its ring section "
                                                 "from a ring tuning table.")
    parser.add_argument("path")
    parser.add_argument("--ring-table", action="store_true",
                        help="path is a ring tuning table (JSON); print its ring section")
    args = parser.parse_args(argv)
    try:
        if args.ring_table:
            print(json.dumps(ring_section(json.loads(Path(args.path).read_text())), indent=1))
        else:
            data = load(args.path)
            print(f"{args.path}: corner {data.corner}, {len(data.ring.bank)} bank codes, "
                  f"ratios {sorted(data.injection.curves)}")
    except (BlockDataError, KeyError, OSError, json.JSONDecodeError) as exc:
        print(f"block data: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
