import math

import numpy as np

TWO_PI = 2.0 * math.pi
F_LOW = 10e3
F_HIGH = 125e6


def frequency_grid(points=4000):
    return np.logspace(math.log10(F_LOW), math.log10(F_HIGH), points)


def integrate(psd, f):
    return float(np.trapezoid(psd, f))


# ----------------------------------------------------------------------------------------------------------------
# INPUT SPECTRA (one-sided phase PSD, rad^2/Hz of the output)

def reference_profile_dbc(f):
    """Reference phase noise at 250 MHz: -130 dBc/Hz at 10 kHz, 10 dB a decade down to -150 dBc/Hz at 1 MHz,
    flat beyond."""
    f = np.asarray(f, dtype=float)
    return np.where(f < 1e6, -130.0 - 10.0 * np.log10(f / 1e4), -150.0)


def reference_psd(f, ratio):
    """The reference profile at the output: N^2 times its phase PSD (2 L(f), rad^2/Hz)."""
    return ratio ** 2 * 2.0 * 10.0 ** (reference_profile_dbc(f) / 10.0)


def _periodic(points, values, grid):
    if len(points) == 1:
        return np.full(grid.shape, float(values[0]))
    return np.interp(grid, points, values, period=TWO_PI)


def ring_source_psd(noise, source, f):
    """Free-running ring phase PSD from one source by its ISF: white noise through Gamma_rms (weighted by the
    source's level over the cycle), flicker through Gamma_dc (the cycle average of Gamma times the flicker
    amplitude), each integrated to phase: S = count * Gamma_eff^2 * S_i / (q_max^2 (2 pi f)^2)."""
    grid = np.linspace(0.0, TWO_PI, 512, endpoint=False)
    gamma = _periodic(noise.isf_phase_rad, noise.isf, grid)
    white = _periodic(source.phase_rad, source.white_a2_per_hz, grid)
    flicker = _periodic(source.phase_rad, np.sqrt(source.flicker_a2), grid)
    gamma_rms_white = float(np.mean(gamma ** 2 * white))
    gamma_dc_flicker = float(np.mean(gamma * flicker)) ** 2
    current = gamma_rms_white + gamma_dc_flicker / f
    return source.count * current / (noise.q_max_c ** 2 * (TWO_PI * f) ** 2)


def bias_psd(noise, f):
    """vring noise through the ring's supply sensitivity: frequency noise K^2 S_v, integrated to phase."""
    bias = noise.bias
    s_v = bias["white_v2_per_hz"] + bias["flicker_v2"] / f
    return bias["sensitivity_hz_per_v"] ** 2 * s_v / f ** 2


def reference_path_psd(entry, f, f_out):
    """Timing noise of the pulse instant as output phase."""
    return (TWO_PI * f_out) ** 2 * (entry["white_s2_per_hz"] + entry["flicker_s2"] / f)


def path_share(name, edges):
    """Power share of a reference-path source in the pulses' timing sequence. Each ramp times one pulse of
    the edges a cycle: in dual-edge mode its sequence, at every other pulse, holds a quarter of its PSD at
    the pulse rate (zero-stuffed by two), and the falling ramp is off single-edge. The buffer and any other
    source count on every pulse, as one sequence: the upper end of its share (independent noise on the
    buffer's two edges would give half)."""
    if name == "pulse_ramp_fall" and edges == 1:
        return 0.0
    if name in ("pulse_ramp_rise", "pulse_ramp_fall") and edges == 2:
        return 0.25
    return 1.0


def dither_psd(f, ratio, f_ref, kgain, edges, tracking_pole):
    """Tracking dither: each decision moves the drift by 2^-(20 + k), a random sign where the detector's noise
    dominates; the steps, shaped by the tracking loop (pole at tracking_pole per cycle), are frequency noise of
    the ring."""
    mu = 2.0 ** -(20 + kgain)
    z = np.exp(-1j * TWO_PI * f / f_ref)
    s_drift = 2.0 * edges * mu ** 2 / f_ref / np.abs(1.0 - tracking_pole * z) ** 2
    return (ratio * f_ref) ** 2 * s_drift / f ** 2


# ----------------------------------------------------------------------------------------------------------------
# LOOP TRANSFER

def aliased(psd, f, f_sample, terms=64):
    """Sum of a free-running phase PSD over the images f + n f_sample: the ring's phase is seen only at the
    pulses, so its noise above the sampling rate folds into the band."""
    total = np.zeros_like(f)
    for n in range(-terms, terms + 1):
        total += psd(np.abs(f + n * f_sample))
    return total


def transfers(f, slope, f_ref, edges):
    """Linearised injection with slope beta' at each of `edges` injections a reference cycle:
    theta <- (1 - beta') theta. Returns |H|^2 for the reference (low-pass) and the ring (high-pass)."""
    z = np.exp(-1j * TWO_PI * f / (edges * f_ref))
    pole = 1.0 - (1.0 - slope) * z
    low = np.abs(slope * z / pole) ** 2
    high = np.abs((1.0 - z) / pole) ** 2
    return low, high


def jitter(data, slope, ratio=None, edges=2, kgain=2, tracking_pole=None, points=4000, spectrum_points=120):
    """Integrated jitter 10 kHz to 125 MHz at the noise data's output frequency, of the phase at the pulses.
    Every term is a noise PSD input shaped by the injection-locked loop; the ring's and the bias's noise fold
    in from above the pulse rate. Returns jitter_rms_ps (everything but the reference's own profile),
    jitter_ref_rms_ps (the reference profile), jitter_path_rms_ps (the reference path's sources), a table by
    source (ps rms each), and each source's output phase noise L(f), dBc/Hz, at spectrum_points
    frequencies."""
    noise = data.require_noise()
    ratio = noise.ratio if ratio is None else ratio
    f_out = noise.f_out_hz
    f = frequency_grid(points)
    low, high = transfers(f, slope, data.f_ref_hz, edges)
    to_ps = 1e12 / (TWO_PI * f_out)
    rate = edges * data.f_ref_hz
    spectra = {}
    for source in noise.sources:
        spectra[f"ring: {source.name}"] = aliased(lambda x: ring_source_psd(noise, source, x), f, rate) * high
    spectra["bias"] = aliased(lambda x: bias_psd(noise, x), f, rate) * high
    path = []
    for entry in noise.reference_path:
        name = f"reference path: {entry['name']}"
        spectra[name] = path_share(entry["name"], edges) * reference_path_psd(entry, f, f_out) * low
        path.append(name)
    if tracking_pole is not None:
        spectra["tracking dither"] = dither_psd(f, ratio, data.f_ref_hz, kgain, edges, tracking_pole) * high
    reference = reference_psd(f, ratio) * low
    table = {name: integrate(psd, f) for name, psd in spectra.items()}
    total = sum(table.values())
    pick = np.unique(np.linspace(0, points - 1, spectrum_points).round().astype(int))
    dbc = lambda psd: [float(x) for x in 10.0 * np.log10(np.maximum(psd[pick], 1e-300) / 2.0)]
    return {"jitter_rms_ps": math.sqrt(total) * to_ps,
            "jitter_ref_rms_ps": math.sqrt(integrate(reference, f)) * to_ps,
            "jitter_path_rms_ps": math.sqrt(sum(table[name] for name in path)) * to_ps,
            "jitter_slope": slope,
            "jitter_by_source_ps": {name: math.sqrt(v) * to_ps for name, v in table.items()},
            "jitter_spectra": {"f_hz": [float(x) for x in f[pick]], "f_out_hz": f_out,
                               "reference": dbc(reference),
                               "dbc_per_hz": {name: dbc(psd) for name, psd in spectra.items()}}}
