import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from detector_timing import bbpd_nulls  # noqa: E402
from simulate import Corner, Session, SimulationFailed  # noqa: E402

BENCHES = Path(__file__).resolve().parent
DECK = BENCHES / "detector_sign.sp"
F_REF = 250e6
T_REF = 1 / F_REF
RATIO = 16
OFFSET = 0.003            # the ring's free-running offset in the sign runs, fast and slow
TSTEP = 3e-12             # largest time step, as the whole deck's (the reference edge needs it)
T_FREE = (2.5e-9, 5e-9)   # free runs (injection off): frequency measured over this span
T_ON = 0.05e-9            # injected runs: en rises before the first reference edge
LOCK_CYCLES = 7           # reference cycles of an injected run (about 7 minutes at tt)
JUDGE_CYCLES = 3          # the last ones, judged
FINE_FULL = 1023
FINE_PER_BANK = 460       # fine LSBs in one bank code's load, by design (2.3 aF against 1.05 fF a node)
TRIM_PROBE = {6: (16, 48), 4: (4, 12)}  # two trim codes that place the null, by trim width
WAVE = ["p0", "n0", "p3", "n3", "smp", "sel", "pulse", "early_r", "early_f"]

DUAL_PORTS = ("ref w2 w1 w0 trim5 trim4 trim3 trim2 trim1 trim0 skew7 skew6 skew5 skew4 skew3 skew2 skew1 skew0 "
              "dual en pulse smp rise rclk vdd vss").split()
SINGLE_PORTS = "ref w2 w1 w0 trim3 trim2 trim1 trim0 en pulse smp rclk vdd vss".split()


# ---- the deck ----------------------------------------------------------------------------------

def subckt_ports(netlist, name):
    """Ports of .subckt `name` in a netlist text (continuation lines joined)."""
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s+(.*(?:\n\+.*)*)", netlist)
    if not match:
        raise SimulationFailed(f"no .subckt {name} in the netlist")
    words = match.group(1).replace("\n+", " ").split()
    return [w for w in words if "=" not in w]


def pulsegen_lines(ports):
    """The pulse generator's instance for its port list, and whether it fires at both edges. With the
    single-edge generator sel is tied high: every decision goes to early_r."""
    if ports == DUAL_PORTS:
        return ("Xpulse refb w2 w1 w0 trim5 trim4 trim3 trim2 trim1 trim0 skew7 skew6 skew5 skew4 skew3 skew2 "
                "skew1 skew0 dual en pulse smp sel rclk vdd 0 pulsegen"), True
    if ports == SINGLE_PORTS:
        return "Xpulse refb w2 w1 w0 trim3 trim2 trim1 trim0 en pulse smp rclk vdd 0 pulsegen\nVsel sel 0 {vdd}", False
    raise SimulationFailed(f"pulsegen ports not known to this bench: {' '.join(ports)}")


def deck_text(instance, tstop, tstep=TSTEP):
    text = DECK.read_text()
    if "PULSEGEN_INSTANCE" not in text:
        raise SimulationFailed("detector_sign.sp: no PULSEGEN_INSTANCE line")
    text = text.replace("PULSEGEN_INSTANCE", instance)
    probes = " ".join(f"v({name})" for name in WAVE)
    return text + (f".control\ntran {tstep:.4e} {tstop:.6e} 0 {tstep:.4e} uic\n"
                   f"wrdata detector_sign.txt {probes}\n.endc\n.end\n")


def read_wave(path):
    """wrdata columns (time, value) per probe in WAVE order: {name: array, 't': time}."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 100 or data.shape[1] != 2 * len(WAVE):
        raise SimulationFailed(f"{path}: expected {2 * len(WAVE)} columns and a waveform, got {data.shape}")
    wave = {name: data[:, 2 * i + 1] for i, name in enumerate(WAVE)}
    wave["t"] = data[:, 0]
    return wave


def run_deck(session, name, params, tstop, instance):
    session.run(deck_text(instance, tstop), params, name=name)
    path = Path(session.folder) / f"{name}.txt"
    (Path(session.folder) / "detector_sign.txt").replace(path)
    return read_wave(path)


# ---- waveform measures -------------------------------------------------------------------------

def crossings(t, v, level=0.0):
    """Crossings of v through level, linearly interpolated: (times, +1 rising / -1 falling)."""
    above = v >= level
    i = np.nonzero(above[:-1] != above[1:])[0]
    times = t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
    return times, np.where(v[i + 1] > v[i], 1, -1)


def rising(t, v, level):
    times, sense = crossings(t, v, level)
    return times[sense > 0]


def frequency(t, vd, t_from, t_to):
    """Mean frequency of vd from its rising zero crossings in [t_from, t_to]."""
    edges = rising(t, vd, 0.0)
    edges = edges[(edges >= t_from) & (edges <= t_to)]
    if len(edges) < 4:
        raise SimulationFailed(f"{len(edges)} ring cycles between {t_from:.3g} and {t_to:.3g} s")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def decisions(wave, vdd, t_from):
    """One row per smp rising edge at or after t_from: (time, edge 'r' or 'f', crossing polarity of
    p3 - n3 nearest to it (+1 rising), smp minus that crossing (s), the first pulse edge after smp
    minus smp (s, nan if none within 0.5 ns), decision (1 early, read on the edge's own output just
    before the next smp of the same edge; None for the last of each edge))."""
    t = wave["t"]
    smp = rising(t, wave["smp"], vdd / 2)
    pulse = rising(t, wave["pulse"], vdd / 2)
    cross, sense = crossings(t, wave["p3"] - wave["n3"])
    if len(smp) < 2 or len(cross) < 2:
        raise SimulationFailed("detector_sign: no smp edges or no tap crossings")
    rows = []
    for k, ts in enumerate(smp):
        if ts < t_from:
            continue
        kind = "r" if np.interp(ts, t, wave["sel"]) > vdd / 2 else "f"
        j = int(np.argmin(np.abs(cross - ts)))
        after = pulse[(pulse > ts) & (pulse < ts + 0.5e-9)]
        rows.append([ts, kind, int(sense[j]), ts - cross[j], after[0] - ts if len(after) else math.nan, None])
    for i, row in enumerate(rows):
        later = [r for r in rows[i + 1:] if r[1] == row[1]]
        if later:
            out = wave["early_r" if row[1] == "r" else "early_f"]
            row[5] = 1 if np.interp(later[0][0] - 20e-12, t, out) > vdd / 2 else 0
    return rows


def edge_summary(rows, kind):
    """early fraction, decisions, mean smp-to-crossing (ps) and mean smp-to-pulse (ps) of one edge."""
    mine = [r for r in rows if r[1] == kind]
    judged = [r[5] for r in mine if r[5] is not None]
    if not judged:
        raise SimulationFailed(f"detector_sign: no judged decision on edge {kind}")
    return {"early_frac": sum(judged) / len(judged), "decisions": len(judged),
            "smp_to_cross_ps": float(np.mean([r[3] for r in mine])) * 1e12,
            "smp_to_pulse_ps": float(np.nanmean([r[4] for r in mine])) * 1e12,
            "cross_sense": int(round(np.mean([r[2] for r in mine])))}


# ---- codes -------------------------------------------------------------------------------------

def free_runs(session, instance, codes, name):
    """Free-running frequency (Hz) at each (bank, fine), two runs side by side."""
    def one(job):
        i, (bank, fine) = job
        worker = session.worker(f"{name}_{i}")
        wave = run_deck(worker, f"{name}_{i}", {"bank": bank, "fine": fine, "ton": "1"}, T_FREE[1], instance)
        return frequency(wave["t"], wave["p0"] - wave["n0"], *T_FREE)
    with ThreadPoolExecutor(max_workers=2) as pool:
        return list(pool.map(one, enumerate(codes)))


def find_codes(session, instance, targets):
    """(bank, fine) for each target frequency, from short free runs in this deck's loading: the range's
    two ends place the bank (period about linear in the load), then fine 0 and 1023 at that bank, the
    fine code interpolated in period. Returns {target: (bank, fine)} and the runs' frequencies."""
    centre = float(np.mean(targets))
    ends = [(0, 0), (127, FINE_FULL)]
    f_ends = free_runs(session, instance, ends, "free_ends")
    if not (f_ends[1] < min(targets) and max(targets) < f_ends[0]):
        raise SimulationFailed(f"{min(targets):.4g} to {max(targets):.4g} Hz is outside the ring's range "
                               f"({f_ends[1]:.4g} to {f_ends[0]:.4g} Hz)")
    load = [n + m / FINE_PER_BANK for n, m in ends]
    slope = (1 / f_ends[1] - 1 / f_ends[0]) / (load[1] - load[0])
    bank = int(min(max(round((1 / centre - 1 / f_ends[0]) / slope - 512 / FINE_PER_BANK), 0), 127))
    seen = {}
    for _ in range(4):
        f_lo, f_hi = free_runs(session, instance, [(bank, 0), (bank, FINE_FULL)], f"free_b{bank}")
        seen[bank] = (f_lo, f_hi)
        if f_hi <= min(targets) and max(targets) <= f_lo:
            break
        bank = bank + (1 if max(targets) < f_hi else -1)
        if bank in seen or not 0 <= bank <= 127:
            raise SimulationFailed(f"no bank code holds {min(targets):.4g} to {max(targets):.4g} Hz in its fine range")
    else:
        raise SimulationFailed("bank search did not converge")
    f_lo, f_hi = seen[bank]
    codes = {}
    for f in targets:
        fine = (1 / f - 1 / f_lo) / (1 / f_hi - 1 / f_lo) * FINE_FULL
        codes[f] = (bank, int(min(max(round(fine), 0), FINE_FULL)))
    return codes, {"bank": bank, "f_fine0_hz": f_lo, "f_fine1023_hz": f_hi}


# ---- the injected runs -------------------------------------------------------------------------

def injected_run(session, instance, name, bank, fine, trim, dual):
    tstop = T_ON + LOCK_CYCLES * T_REF
    wave = run_deck(session, name, {"bank": bank, "fine": fine, "trim": trim, "dual": dual,
                                    "ton": f"{T_ON:.4e}"}, tstop, instance)
    vdd = session.corner.vdd
    judged_from = tstop - JUDGE_CYCLES * T_REF - 0.5 * T_REF
    f_lock = frequency(wave["t"], wave["p0"] - wave["n0"], tstop - JUDGE_CYCLES * T_REF, tstop)
    rows = decisions(wave, vdd, judged_from)
    out = {"f_locked_offset_ppm": (f_lock / (RATIO * F_REF) - 1) * 1e6}
    kinds = ("r", "f") if dual else ("r",)
    for kind in kinds:
        out |= {f"{k}_{kind}": v for k, v in edge_summary(rows, kind).items()}
    return out


def run_corner(session, confirm=True):
    netlist = Path(session.netlist).read_text()
    ports = subckt_ports(netlist, "pulsegen")
    instance, dual = pulsegen_lines(ports)
    trim_bits = 6 if dual else 4
    f0 = RATIO * F_REF
    targets = [f0 * (1 + OFFSET), f0, f0 * (1 - OFFSET)]
    codes, search = find_codes(session, instance, targets)
    fast, exact, slow = (codes[f] for f in targets)
    rise, fall = bbpd_nulls(session.worker("nulls"))
    null = {1: rise, -1: fall}

    def injected(jobs):
        def one(job):
            name, code, trim = job
            return injected_run(session.worker(name), instance, name, *code, trim, int(dual))
        with ThreadPoolExecutor(max_workers=2) as pool:
            return list(pool.map(one, jobs))

    def error_ps(res):
        """The rising-edge sampling instant against the detector's null (positive: samples after it)."""
        return res["smp_to_cross_ps_r"] - null[res["cross_sense_r"]] * 1e12

    t_a, t_b = TRIM_PROBE[trim_bits]
    probe = injected([(f"neutral_t{t_a}", exact, t_a), (f"neutral_t{t_b}", exact, t_b)])
    e_a, e_b = error_ps(probe[0]), error_ps(probe[1])
    if e_a == e_b:
        raise SimulationFailed("trim does not move smp against the ring")
    step = (e_b - e_a) / (t_b - t_a)
    trim = int(min(max(round(t_a - e_a / step), 0), 2 ** trim_bits - 1))
    f_lo, f_hi = search["f_fine0_hz"], search["f_fine1023_hz"]

    def free_pct(fine):
        """The free-running offset at a fine code, interpolated in period between fine 0 and 1023."""
        return (1 / (1 / f_lo + fine / FINE_FULL * (1 / f_hi - 1 / f_lo)) / f0 - 1) * 100

    out = {"pulsegen_dual": int(dual), "bank": search["bank"], "fine_fast": fast[1], "fine_exact": exact[1],
           "fine_slow": slow[1], "free_fast_pct": free_pct(fast[1]), "free_exact_pct": free_pct(exact[1]),
           "free_slow_pct": free_pct(slow[1]), "trim_step_ps": step, f"null_error_t{t_a}_ps": e_a, f"null_error_t{t_b}_ps": e_b,
           "trim_neutral": trim, "null_error_neutral_ps": e_a + (trim - t_a) * step}
    if confirm:
        other = trim + 1 if e_a + (trim - t_a) * step > 0 else trim - 1
        other = min(max(other, 0), 2 ** trim_bits - 1)
        check = injected([(f"neutral_t{trim}", exact, trim), (f"neutral_t{other}", exact, other)])
        out |= {"confirm_trim": trim, "confirm_early_r": check[0]["early_frac_r"],
                "confirm_other_trim": other, "confirm_other_early_r": check[1]["early_frac_r"]}
    signs = injected([("fast", fast, trim), ("slow", slow, trim)])
    for label, res in zip(("fast", "slow"), signs):
        out |= {f"{label}_{k}": v for k, v in res.items()}
    right = [signs[0]["early_frac_r"] == 1.0, signs[1]["early_frac_r"] == 0.0]
    if dual:
        right += [signs[0]["early_frac_f"] == 1.0, signs[1]["early_frac_f"] == 0.0]
    out["signs_right"] = 1 if all(right) else 0
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="P1 sign test: detector decisions with the ring injected, "
                                                 "free-running 0.3 % fast and slow, at one corner.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", type=Path)
    parser.add_argument("--no-confirm", action="store_true", help="skip the two runs that confirm the trim")
    args = parser.parse_args(argv)
    session = Session(args.folder, Corner.from_limits(args.corner))
    for key, value in run_corner(session, confirm=not args.no_confirm).items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")


if __name__ == "__main__":
    main()
