#!/usr/bin/env python3
import argparse
import csv
import math
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import detector_sign  # noqa: E402
import loop_bench  # noqa: E402
import loop_run  # noqa: E402
import loop_settling  # noqa: E402
import ring_tuning  # noqa: E402
from simulate import ROOT, Corner, Session, SimulationFailed, add_run_arguments, apply_run_arguments  # noqa: E402

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from model import figures as model_figures  # noqa: E402
from model.loop import wrap_half  # noqa: E402

# A hop from ratio 16 to ratio 8 on the whole transistor deck, no logic in the loop: each ratio's codes
# placed as the loop bench places them (the sign deck's free runs, the whole deck's free runs for the fine
# code, neutral probes for tap and trim by the logic's rule, the width rule at each ratio; the skew of the
# settling run's warm start, the falling pulse half a reference period after the rising one), the deck
# started in lock at 16 with its codes held, then every code the output register holds moved to 8's at
# one rclk edge, as a ratio write in TRACK moves them (N, bank, fine, width, trim; the tap is the logic's
# selection, skew and dual stay). Tracking, the skew loop and the lock windows are not in the run: the
# codes stay as the table gives them. A development run outside the sign-off.

F_REF = loop_bench.F_REF
T_REF = loop_bench.T_REF
START, STOP = loop_bench.RATIO, loop_bench.HOP_RATIO
START_CYCLES = loop_bench.START_CYCLES   # pull-in from the first reference edge
BEFORE_CYCLES = 4         # judged at 16 before the write
AFTER_CYCLES = 16         # from the write; the specification's hop row asks 12
AFTER_LEAST = 14          # the least the bench takes
SETTLED_CYCLES = 4        # the last ones: the settled phase at 8
WRITE_SPAN = T_REF / 2    # the write's rclk edge lies within this of its reference edge
MARK = 0.05e-9            # the frequency's edges: the last one this long before each reference edge
ENTRY_KEYS = ("bank", "fine", "tap", "trim", "width", "free_offset_pct")


# ---- THE CODES OF EACH RATIO ---------------------------------------------------------------------

def place_codes(session, instance):
    """Each ratio's codes as the loop bench places them, with each ratio's own width code (the logic's rule
    on the ring's speed at its fixed code); the skew that puts the falling pulse half a reference period
    after the rising one at the operating reference's duty (the settling run's warm start). Returns
    {"entries": {N: {...}}, "skew", "nulls"} and the figures to print."""
    out = {}
    widths = loop_run.measure_widths(session)
    f_fixed, _ = loop_run.fixed_code_speed(session.worker("width_speed"), "width_speed")
    entries = {}
    for ratio in (START, STOP):
        code, width_figures = loop_run.logic_width(f_fixed, widths, ratio)
        entries[ratio] = {"width": code}
        out |= {f"{k}_r{ratio}": v for k, v in width_figures.items()}
    rise, fall = detector_sign.bbpd_nulls(session.worker("nulls"))
    null = {1: rise, -1: fall}
    codes = {}
    for ratio in (START, STOP):
        f0 = ratio * F_REF
        targets = [f0 * (1 + loop_bench.OFFSET), f0, f0 * (1 - loop_bench.OFFSET)]
        by_target, search = detector_sign.find_codes(session.worker(f"codes_r{ratio}"), instance, targets)
        codes[ratio] = [by_target[f] for f in targets]
        entries[ratio]["bank"] = search["bank"]
    # tap and trim: two probes at 16, one at 8 moved by their trim step
    exact16 = codes[START][1]
    t_a, t_b = detector_sign.TRIM_PROBE[8]
    skew_b = detector_sign.SKEW_MID + detector_sign.SKEW_PROBE
    width16 = entries[START]["width"]
    e_a = loop_bench.neutral_probe(session, instance, f"neutral_t{t_a}", exact16, t_a, detector_sign.SKEW_MID,
                                   null, width16)
    e_b = loop_bench.neutral_probe(session, instance, f"neutral_t{t_b}_s{skew_b}", exact16, t_b, skew_b, null, width16)
    tap16, neutral = detector_sign.tap_and_codes(e_a, e_b, t_a, t_b, skew_b, START)
    entries[START] |= {"tap": tap16, "trim": neutral["trim"]}
    out |= {"trim_step_ps": neutral["trim_step_ps"], "skew_step_ps": neutral["skew_step_ps"],
            f"null_error_r{START}_ps": neutral["residual_r_ps"], f"trim_wanted_r{START}": neutral["trim_wanted"]}
    e8 = loop_bench.neutral_probe(session, instance, f"neutral_r8_t{loop_bench.R8_PROBE_TRIM}", codes[STOP][1],
                                  loop_bench.R8_PROBE_TRIM, detector_sign.SKEW_MID, null, entries[STOP]["width"], STOP)
    tap8, trim8, wanted8, residual8 = loop_bench.probe_tap_trim(e8, neutral["trim_step_ps"], STOP)
    entries[STOP] |= {"tap": tap8, "trim": trim8}
    out |= {f"null_error_r{STOP}_ps": residual8, f"trim_wanted_r{STOP}": wanted8[tap8]}
    out["trim_in_range"] = int(all(0 <= w <= detector_sign.TRIM_FULL for w in (neutral["trim_wanted"], wanted8[tap8])))
    # skew: the probes' code holds for the sign deck's 50 % reference
    pulse = loop_settling.fit_pulse(session.worker("settling_pulse"), entries[START]["width"])
    out |= {"skew_neutral_probes": neutral["skew"], "interval_excess_ps": pulse["interval_excess_s"] * 1e12}
    # the fine code at N f_ref in the whole deck's own loading
    for ratio in (START, STOP):
        fast, _, slow = codes[ratio]
        bank, width = entries[ratio]["bank"], entries[ratio]["width"]
        freqs = loop_bench.whole_deck_free(session.worker(f"whole_free_r{ratio}"), bank, [fast[1], slow[1]], width,
                                           ratio=ratio)
        (fine, offset), = loop_bench.whole_deck_codes([fast[1], slow[1]], freqs, [ratio * F_REF], ratio=ratio)
        entries[ratio] |= {"fine": fine, "free_offset_pct": 100 * offset}
    return {"entries": entries, "skew": loop_settling.skew_code(pulse), "nulls": [rise, fall]}, out


def levels(entry, ratio, skew):
    """The output register's lines at one ratio's entry, injection on at both edges."""
    return (loop_run.control_levels(ratio, entry["width"], entry["trim"], inj_en=1, dual=1, skew=skew)
            | loop_run.code_levels(entry["bank"], entry["fine"]))


# ---- THE HOP ON THE WHOLE DECK -------------------------------------------------------------------

def run_hop(session, placed, after=AFTER_CYCLES, name="hop"):
    """The whole deck at the loop bench's operating reference, started in lock at 16 (START_CYCLES of pull-in,
    BEFORE_CYCLES judged), every code moved to 8's at the write's rclk edge, `after` cycles from the write.
    Returns the waveform {node: array, "t"}, the reference edges from the first judged cycle to the run's end,
    the write's edge and the run's time points."""
    entries, skew = placed["entries"], placed["skew"]
    write = START_CYCLES + BEFORE_CYCLES
    cycles = write + after
    edges = loop_bench.REF_EDGE0_OP + np.arange(START_CYCLES, cycles + 1) * T_REF
    t_write = loop_bench.REF_EDGE0_OP + write * T_REF
    extra = loop_run.clocked_sources(levels(entries[START], START, skew), levels(entries[STOP], STOP, skew), "rclk",
                                     t_write - WRITE_SPAN)
    text = loop_bench.deck_cycles_text(name, {}, loop_bench.operating_reference(cycles + 1), extra)
    taps = sorted({detector_sign.tap_node(entries[n]["tap"]) for n in (START, STOP)} | {0})
    names = [f"{s}{k}" for k in taps for s in ("p", "n")]
    probes = [f"xtop.{n}" for n in names]
    names += ["smp", "sel", "pulse", "rclk", "early_odd_r", "early_odd_f", "early_even_r", "early_even_f",
              "div_clk", "clk_out", "regq_rc"]
    probes += ["xtop.smp", "xtop.rise", "xtop.pulse", "rclk", "early_odd_r", "early_odd_f", "early_even_r",
               "early_even_f", "div_clk", "clk_out", "regq_rc"]
    text += (".control\n"
             f"tran {loop_bench.TSTEP:.1e} {edges[-1]:.6e} {edges[0] - T_REF:.6e} {loop_bench.TSTEP:.1e} uic\n"
             "rusage tranpoints\n"
             f"wrdata {name}_wave.txt " + " ".join(f"v({p})" for p in probes) + "\n"
             ".endc\n")
    session.run(text, name=name)
    t, cols = ring_tuning._read_wave(session.folder / f"{name}_wave.txt", len(probes))
    wave = dict(zip(names, cols)) | {"t": t}
    return wave, edges, t_write, loop_run.time_points(session, name)


def register_timing(wave, vdd, t_write):
    """The write's rclk edge after its reference edge, and the codes' half-way point after that rclk edge (ps)."""
    rclk = detector_sign.rising(wave["t"], wave["rclk"], vdd / 2)
    rclk = rclk[(rclk > t_write - WRITE_SPAN) & (rclk < t_write + WRITE_SPAN)]
    moved = detector_sign.rising(wave["t"], wave["regq_rc"], vdd / 2)
    if len(rclk) != 1 or len(moved) != 1 or not rclk[0] < moved[0] < rclk[0] + 0.1e-9:
        raise SimulationFailed(f"{len(rclk)} rclk edges about the write and {len(moved)} moves of the codes, "
                               f"one of each expected, the move within 100 ps after the edge")
    return (rclk[0] - t_write) * 1e12, (moved[0] - rclk[0]) * 1e12


# ---- PER REFERENCE CYCLE -------------------------------------------------------------------------

def cycle_frequency_ppm(edges, marks, ratios):
    """The output's frequency over each reference cycle against N f_ref (ppm): its edges from the last one
    before marks[k] to the last one before marks[k + 1], over that span. ratios: N of each cycle."""
    edges = np.asarray(edges, dtype=float)
    out = []
    for k, ratio in enumerate(ratios):
        a, b = edges[edges < marks[k]], edges[edges < marks[k + 1]]
        if len(a) == 0 or len(b) == len(a) or marks[k + 1] - b[-1] > 2 / (ratio * F_REF):
            raise SimulationFailed(f"the output stopped in reference cycle {k} of the reading")
        out.append(((len(b) - len(a)) / (b[-1] - a[-1]) / (ratio * F_REF) - 1) * 1e6)
    return np.array(out)


def ring_theta(crossings, pulses, ratios):
    """The ring's phase met by each pulse, radians of its own cycle at the ratio in use there (positive:
    ahead), modulo half a cycle: from its zero crossings of both senses in the free stretch before the
    pulse's reference edge (at 2 GHz that stretch holds two or three rising ones)."""
    return np.array([-2 * math.pi * loop_bench.ring_phase_before_rising(crossings, [e], 2 * n)[0] * n * F_REF
                     for e, n in zip(pulses, ratios)])


def hop_reading(crossings, out_edges, ref_edges, before, settled=SETTLED_CYCLES):
    """Per reference cycle, from `before` cycles ahead of the write (ref_edges[before] is the write's, the last
    one ends the run): the output's frequency error over the cycle against N f_ref (ppm), and the ring's phase
    at its rising and its falling pulse against the settled phase (ps, positive: ahead), N being 16 before the
    write and 8 from it. crossings: the ring's zero crossings, both senses; out_edges: the output's rising
    edges. The settled phase at each edge is the circular mean, modulo half an output cycle, of the cycles
    before the write, and of the last `settled` cycles. The write's rising pulse meets the ring at 16; its
    phase is taken against 8's settled phase, as the model's hop takes it. Returns the rows' columns and the
    settle counts of the cycles from the write."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    after = len(ref_edges) - 1 - before
    if before < 1 or after < settled + 2:
        raise SimulationFailed(f"hop reading: {before} cycles before the write and {after} from it; at least 1 "
                               f"and {settled + 2} needed")
    cycle = np.arange(-before, after)
    judged = np.where(cycle < 0, START, STOP)
    starts = ref_edges[:-1]
    freq = cycle_frequency_ppm(out_edges, ref_edges - MARK, judged)
    theta = {"r": ring_theta(crossings, starts, np.where(cycle <= 0, START, STOP)),
             "f": ring_theta(crossings, starts + loop_bench.REF_HIGH, judged)}
    phase_ps, phase_rad = {}, {}
    for edge, th in theta.items():
        settled_at = np.where(cycle < 0, model_figures.settled_phase(th[:before]),
                              model_figures.settled_phase(th[-settled:]))
        phase_rad[edge] = wrap_half(th - settled_at)
        phase_ps[edge] = phase_rad[edge] / (2 * math.pi * judged * F_REF) * 1e12
    # settle counts by the model's rule: cycle k judged on its frequency and on the phase that ends it
    hop = cycle >= 0
    advance = STOP * (1 + freq[hop] * 1e-6)
    held = np.full(after, float(STOP))
    ends_f = np.r_[0.0, phase_rad["f"][hop][:-1]]        # cycle k ends with its own falling pulse

    def count(th, adv):
        return int(model_figures.settle_cycles(th[:, None], adv[:, None], STOP, F_REF, 0.0)[0])

    counts = {"settle_cycles": count(phase_rad["r"][hop], advance),
              "settle_freq_cycles": count(np.zeros(after), advance),
              "settle_phase_cycles": count(phase_rad["r"][hop], held),
              "settle_phase_f_cycles": count(ends_f, held)}
    counts |= {"before_spread_ps": float(np.ptp(phase_ps["r"][:before])),
               "settled_spread_ps": float(np.ptp(phase_ps["r"][-settled:])),
               "settled_spread_f_ps": float(np.ptp(phase_ps["f"][-settled:]))}
    rows = {"cycle": cycle, "freq_error_ppm": freq, "phase_error_ps": phase_ps["r"], "phase_error_f_ps": phase_ps["f"]}
    return rows, counts


def null_errors(wave, vdd, t_from, t_to, ratio, tap, nulls):
    """The detector's reading of the ring at the tap in use over [t_from, t_to): each edge's mean sampling
    instant against its null (ps, positive: smp after it), as the neutral probes read it."""
    inside = (wave["t"] >= t_from) & (wave["t"] < t_to)
    part = {k: v[inside] for k, v in wave.items()}
    rows = detector_sign.decisions(part, vdd, t_from, ratio, tap)
    null = {1: nulls[0], -1: nulls[1]}
    out = {}
    for edge in ("r", "f"):
        found = detector_sign.edge_summary(rows, edge)
        out[edge] = found["smp_to_cross_ps"] - null[found["cross_sense"]] * 1e12
    return out


def write_trace(path, rows):
    """The hop_model plot's second trace: cycle, freq_error_ppm, phase_error_ps (cycle 0 the write)."""
    with open(path, "w", newline="") as stream:
        out = csv.writer(stream)
        out.writerow(["cycle", "freq_error_ppm", "phase_error_ps"])
        for k, f, p in zip(rows["cycle"], rows["freq_error_ppm"], rows["phase_error_ps"]):
            out.writerow([int(k), f"{f:.6g}", f"{p:.6g}"])


# ---- THE BENCH -----------------------------------------------------------------------------------

def cpu_minutes():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (used.ru_utime + used.ru_stime) / 60


def run_bench(session, after=AFTER_CYCLES):
    out = {}
    vdd = session.corner.vdd
    cpu = cpu_minutes()
    instance, both = detector_sign.pulsegen_lines(
        detector_sign.subckt_ports(Path(session.netlist).read_text(), "pulsegen"))
    if not both:
        raise SimulationFailed("the hop bench needs the dual-edge pulse generator")
    placed, found = place_codes(session, instance)
    out |= found
    out["placement_cpu_minutes"] = cpu_minutes() - cpu
    entries = placed["entries"]
    for ratio in (START, STOP):
        out |= {f"{k}_r{ratio}": entries[ratio][k] for k in ENTRY_KEYS}
    out["skew"] = placed["skew"]

    cpu = cpu_minutes()
    wave, edges, t_write, points = run_hop(session.worker("hop"), placed, after)
    out["hop_cpu_minutes"] = cpu_minutes() - cpu
    out["hop_time_points"] = points
    out["rclk_after_write_ps"], out["codes_after_rclk_ps"] = register_timing(wave, vdd, t_write)
    t = wave["t"]
    crossings, _ = loop_run.all_crossings(t, wave["p0"] - wave["n0"])
    rows, counts = hop_reading(crossings, detector_sign.rising(t, wave["clk_out"], vdd / 2), edges, BEFORE_CYCLES)
    out |= counts

    # the detector's reading where the held codes leave the ring, and the divider at 8
    tail = edges[-1 - SETTLED_CYCLES] - 0.3 * T_REF
    for ratio, (a, b) in ((START, (edges[0] - 0.3 * T_REF, t_write - 0.1e-9)), (STOP, (tail, edges[-1]))):
        found = null_errors(wave, vdd, a, b, ratio, entries[ratio]["tap"], placed["nulls"])
        out |= {f"settled_null_error_r{ratio}_ps": found["r"], f"settled_null_error_f_r{ratio}_ps": found["f"]}
    div = detector_sign.rising(t, wave["div_clk"], vdd / 2)
    div = div[div > t_write + 2 * T_REF]
    counted = loop_bench.count_cycles(ring_tuning.crossings(t, wave["p0"] - wave["n0"]), div)
    out["div_periods_after"] = len(counted)
    out["div_count_ok"] = int(len(counted) >= after - 4 and all(c == STOP for c in counted))
    return out, rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="kokinj's hop from ratio 16 to ratio 8 on the whole transistor "
                                                 "deck, codes held and moved at one rclk edge, no logic")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", type=Path, help="the work folder (default build/dev/hop-CORNER)")
    parser.add_argument("--after", type=int, default=AFTER_CYCLES,
                        help=f"reference cycles from the write (default {AFTER_CYCLES}, at least {AFTER_LEAST})")
    add_run_arguments(parser)
    args = parser.parse_args(argv)
    apply_run_arguments(args)
    if args.after < AFTER_LEAST:
        print(f"Error: --after {args.after}: at least {AFTER_LEAST} cycles from the write", file=sys.stderr)
        return 2
    corner = Corner.from_limits(args.corner)
    session = Session(args.folder or ROOT / "build" / "dev" / f"hop-{corner.name}", corner)
    loop_bench.note(f"hop {START} to {STOP} on the whole deck at corner {corner.name}, work folder {session.folder}")
    started = time.time()
    try:
        figures, rows = run_bench(session, args.after)
    except (SimulationFailed, FileNotFoundError, ValueError, KeyError) as error:
        print(f"Error: hop bench stopped: {error}", file=sys.stderr)
        return 1
    bad = [k for k, v in figures.items() if isinstance(v, float) and not math.isfinite(v)]
    bad += [k for k, v in rows.items() if not np.all(np.isfinite(v))]
    if bad:
        print(f"Error: hop bench: figures not finite: {', '.join(bad)}", file=sys.stderr)
        return 1
    trace = session.folder / f"hop_{START}_to_{STOP}_{corner.name}.csv"
    write_trace(trace, rows)
    loop_bench.note("cycle  N  freq_error_ppm  phase_error_ps (rising pulse)  phase_error_f_ps (falling pulse)")
    for k, f, p, pf in zip(rows["cycle"], rows["freq_error_ppm"], rows["phase_error_ps"], rows["phase_error_f_ps"]):
        loop_bench.note(f"{k:5d} {START if k < 0 else STOP:2d} {f:15.6g} {p:15.4g} {pf:15.4g}")
    loop_bench.note("settle_cycles: cycles from the write to within 0.1 % and 5 ps (the model's rule: a cycle's "
                    "frequency and the phase at the rising pulse that ends it); the phase against the settled "
                    f"phase, the last {SETTLED_CYCLES} cycles'; settled_null_error: the detector's reading there")
    for key, value in figures.items():
        loop_bench.say(key, value)
    loop_bench.say("bench_minutes", (time.time() - started) / 60)
    loop_bench.say("cpu_minutes", cpu_minutes())
    loop_bench.note(f"trace: {trace}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
