import copy
import json
import math
import os

import cocotb
import numpy as np

from logic_env import (BAND, BIAS, BWIN, COUNT, CTRL, DRIFT0_HI, DRIFT0_LO, DRIFT_LSB, DUAL,
                       E_ADDRESS, E_DRIFT, E_BAND, E_GAIN, E_INIT, E_INJECTING, E_KGAIN, E_RATIO,
                       E_TABLE_BUSY, E_TRIM, E_VALUE, E_WIDTH, E_WINDOW, EN, ERR, F_BANK, F_FINE,
                       F_GAIN, F_STEP_DN, F_STEP_UP, F_TRIM, F_WIDTH, FOUND, HALT, INIT, INJECT,
                       KGAIN, LOSSES, MISSES, OFF, OVERRIDE, RATIO, RECENTRE, RECENTRE_LSB,
                       RECENTRES, SKEW, SKEWSEARCH, SPEED, STATUS,
                       TAPS, TRACK, TRIM, TRIM_CODES, WARM, WIDTH, WINDOW, WLIMIT, Env, Forced,
                       ROOT, RingStep, SquareDetector, entry_addr, injection_zero_ps, load_data,
                       reset_tap, trim_word)
from model import width as width_rule  # noqa: E402
from model.loop import RECENTRE_DRIFT_DEFAULT, TRACK_SHIFT_MAX, TRACK_SHIFT_MIN, Logic  # noqa: E402

RATIOS = range(8, 17)
ENTRY_FIELDS = ("bank", "fine", "gain", "trim", "tap", "step_up", "step_dn", "width")
TRIM_TOLERANCE_PS = 4.5          # a found null against the injection's zero: three codes of the former six-bit trim
OUTPUTS = ("bank", "fine", "ndiv", "inj_en", "dual", "w", "trim", "skew", "oe", "bias_en",
           "locked", "reg_rdata", "reg_err")


def changes(values):
    return [v for i, v in enumerate(values) if i == 0 or v != values[i - 1]]


def wrap(x):
    return (x + math.pi) % (2 * math.pi) - math.pi


async def start_locked(env, table, ratio, drift=0.0, k=0, window=128, dual=0, skew=None,
                       limit=2000):
    """Warm start with the ring's drift preloaded as DRIFT0, and wait for lock."""
    env.ring.drift = drift
    await env.warm_start(table, ratio=ratio, drift0=drift, k=k, window=window, dual=dual,
                         skew=skew)
    n = await env.wait_for(lambda s: s.locked and s.oe, limit)
    assert n is not None, f"no lock within {limit} cycles of a warm start at {ratio}"
    return n


def f0_now(env):
    v = int(env.dut.u_track.f0.value)
    return v - (1 << 24) if v & (1 << 23) else v


async def hop(env, new, limit=16):
    """Write RATIO; returns the landing sample (N, bank and fine applied together)."""
    await env.write(RATIO, new)
    n = await env.wait_for(lambda s: s.ndiv == new, limit)
    assert n is not None, f"hop to {new}: N not applied within {limit} cycles"
    return env.trace[-1]


def no_slip(samples):
    """Largest change of the ring's phase at the rising pulse from one cycle to the next."""
    thetas = [s.theta_r for s in samples]
    return max((abs(wrap(b - a)) for a, b in zip(thetas, thetas[1:])), default=0.0)


# RESET
@cocotb.test()
async def reset_outputs_known(dut):
    """Every output is 0 or 1 from the first clocks of reset on, the registers hold their
    reset values after it, and a write while rst_n is low is not taken."""
    env = Env(dut, seed=20)
    await env.start()
    for name in OUTPUTS:
        v = getattr(dut, name).value
        assert v.is_resolvable, f"{name} = {v} during reset"
    await env.write(RATIO, 9)
    await env.release()
    for _ in range(20):
        s = await env.next_sample()
        assert -1 not in s, f"an output unknown after reset: {s}"
        for name in OUTPUTS:
            assert getattr(dut, name).value.is_resolvable, f"{name} unknown after reset"
    expect = {CTRL: 0, RATIO: 16, WIDTH: 0, KGAIN: 2, WINDOW: 256, BWIN: 4096, DUAL: 0,
              SKEW: 128, ERR: 0, DRIFT0_LO: 0, DRIFT0_HI: 0, STATUS: 16 << 9, SPEED: 0,
              RECENTRE: round(RECENTRE_DRIFT_DEFAULT / RECENTRE_LSB), RECENTRES: 0}
    expect |= {WLIMIT + k: v for k, v in enumerate(width_rule.RESET_LIMITS)}
    for addr, value in expect.items():
        got = await env.read(addr)
        assert got == value, f"register {addr:#04x} reads {got:#x} after reset, not {value:#x}"
    for n in RATIOS:
        e = await env.read_entry(n)
        assert (e["bank"], e["fine"], e["gain"], e["trim"], e["tap"], e["trim_found"],
                e["step_up"], e["step_dn"], e["width"]) == (64, 512, 4096, 128, reset_tap(n), False,
                                                            0, 0, 0), (n, e)
    s = env.trace[-1]
    assert (s.state, s.oe, s.locked, s.inj_en, s.dual, s.bias_en, s.skew, s.trim, s.tap, s.w) == (
        OFF, 0, 0, 0, 0, 0, 128, 128, 2, 0), s


# START-UP
@cocotb.test()
async def warm_start(dut):
    """The documented warm start: BIAS, INJECT, TRACK within 20 cycles of EN, then lock and
    oe one blanking and one window later."""
    env = Env(dut, seed=2)
    table = env.ideal_table(ratios=(16, 8))
    table[16]["width"] = 5
    await env.warm_start(table, ratio=16, k=0, window=128)
    released = env.cycle
    n_track = await env.wait_for(lambda s: s.state == TRACK, 20)
    assert n_track is not None, "no TRACK within 20 cycles of EN"
    seen = changes([s.state for s in env.since(released)])
    assert seen in ([OFF, BIAS, INJECT, TRACK], [BIAS, INJECT, TRACK]), seen
    n_lock = await env.wait_for(lambda s: s.locked and s.oe, 8 + 128 + 8)
    assert n_lock is not None, "no lock one blanking and one window after TRACK"
    s = env.trace[-1]
    assert s.bias_en and s.inj_en and not s.dual and s.ndiv == 16 and s.w == 5
    assert (s.trim, s.tap) == (table[16]["trim"], table[16]["tap"]), (
        f"trim {s.trim} tap {s.tap}, table {table[16]['trim']} tap {table[16]['tap']}")
    hist = env.since(released + 1)

    def first(cond):
        return next(i + 1 for i, x in enumerate(hist) if cond(x))
    dut._log.info("rclk edges after EN: bias_en %d, INJECT %d, inj_en %d, TRACK %d, locked %d, "
                  "oe %d", first(lambda x: x.bias_en), first(lambda x: x.state == INJECT),
                  first(lambda x: x.inj_en), first(lambda x: x.state == TRACK),
                  first(lambda x: x.locked), first(lambda x: x.oe))


@cocotb.test()
async def warm_start_without_bank_steps(dut):
    """A warm start as the settling run's: each entry's bank steps at their reset value 0 (that bench
    measures none), dual-edge with its skew written: TRACK within 20 cycles of EN, injecting at 16."""
    env = Env(dut, seed=3)
    table = env.ideal_table(ratios=(16, 8))
    for e in table.values():
        e["step_up"], e["step_dn"] = 0, 0
    await env.warm_start(table, ratio=16, k=0, window=128, dual=1, skew=128)
    released = env.cycle
    n_track = await env.wait_for(lambda s: s.state == TRACK, 20)
    states = changes([s.state for s in env.since(released)])
    assert n_track is not None, f"no TRACK within 20 cycles of EN: states {states}"
    s = env.trace[-1]
    assert s.inj_en and s.ndiv == 16, f"inj_en {s.inj_en}, N {s.ndiv}"


@cocotb.test()
async def warm_start_missing_trim(dut):
    """R12: a width write clears every stored trim; the next warm start searches the trim of
    the ratio in use (injection on, oe low) before TRACK, and a hop to a ratio without a trim
    searches its trim too."""
    env = Env(dut, seed=21)
    table = env.ideal_table(ratios=(16, 8))
    await start_locked(env, table, 16)
    await env.write(CTRL, 0)
    await env.write(WIDTH, 3)
    for n in (16, 8):
        e = await env.read_entry(n)
        assert not e["trim_found"], f"trim of {n} still present after a width write"
    c0 = env.cycle
    await env.write(CTRL, EN | WARM)
    n = await env.wait_for(lambda s: s.locked and s.oe, 3000)
    assert n is not None, "no lock after the trim search"
    hist = env.since(c0)
    trim_phase = [x for x in hist if x.state == TRIM]
    assert trim_phase, "no trim search at the warm start"
    assert all(x.inj_en and not x.dual and not x.oe for x in trim_phase[1:])
    e = await env.read_entry(16)
    err = env.null_error_ps(16, e["trim"], e["tap"])
    dut._log.info("trim found at 16: %d tap %d, %+.2f ps from the injection's zero (%d tap %d)",
                  e["trim"], e["tap"], err, table[16]["trim"], table[16]["tap"])
    assert e["trim_found"] and abs(err) <= TRIM_TOLERANCE_PS, e
    # a hop to 8, whose trim is missing
    c0 = env.cycle
    await hop(env, 8)
    n = await env.wait_for(lambda s: s.locked and s.oe and s.state == TRACK, 3000)
    assert n is not None, "no lock at 8 after its trim search"
    hist = env.since(c0)
    assert any(x.state == TRIM for x in hist), "hop to 8 took no trim search"
    trim_phase = [x for x in hist if x.state == TRIM]
    assert not any(x.oe for x in trim_phase[1:]), "oe high during the trim search"
    e = await env.read_entry(8)
    err = env.null_error_ps(8, e["trim"], e["tap"])
    dut._log.info("trim found at 8: %d tap %d, %+.2f ps from the injection's zero (%d tap %d)",
                  e["trim"], e["tap"], err, table[8]["trim"], table[8]["tap"])
    assert e["trim_found"] and abs(err) <= TRIM_TOLERANCE_PS, e


@cocotb.test()
async def warm_start_dual_searches_skew(dut):
    """R14: a dual-edge warm start at 49 % duty with no SKEW written searches the skew with the
    falling pulse off, then turns it on and locks with no slip."""
    env = Env(dut, seed=27, duty_pct=49.0)
    table = env.ideal_table(ratios=(16,))
    await env.warm_start(table, ratio=16, window=128, dual=1)
    c0 = env.cycle
    n = await env.wait_for(lambda s: s.locked and s.oe, 4000)
    assert n is not None, "no lock within 4000 cycles"
    hist = env.since(c0)
    searched = [x for x in hist if x.state == SKEWSEARCH]
    assert searched, "no skew search"
    assert all(not x.dual for x in hist if x.cycle <= searched[-1].cycle + 1)
    skew = await env.read(SKEW)
    ideal = env.ideal_skew()
    dut._log.info("skew found %d, half-period interval at %d", skew & 0xFF, ideal)
    assert skew & FOUND and abs((skew & 0xFF) - ideal) <= 4
    dual_on = next(x.cycle for x in hist if x.dual)
    for _ in range(2 * 128):
        await env.next_sample()
    slip = no_slip(env.since(dual_on))
    dut._log.info("largest phase step between rising pulses after dual on: %.3f rad", slip)
    assert slip < 0.5


async def cold_start(env, ratio, dual=1, limit=500_000):
    """Cold start to TRACK; checks that hold at any duty. Returns the cycle of the start."""
    dut = env.dut
    await env.cold_start(ratio, k=0, window=256, band_window=4096, dual=dual)
    c0 = env.cycle
    n = await env.wait_for(lambda s: s.state == TRACK, limit)
    assert n is not None, f"no TRACK within {limit} cycles of a cold start"
    hist = env.since(c0)
    band = [b for a, b in zip(hist, hist[1:]) if a.state == BAND and b.state == BAND]
    assert all(not x.oe and not x.inj_en for x in band), "oe or injection on during BAND"
    # the speed count first, at ratio 8's search with the divider at 16
    head = next(i for i, x in enumerate(band) if x.ndiv == 16)
    band = band[head + next(i for i, x in enumerate(band[head:]) if x.ndiv != 16):]
    assert changes([x.ndiv for x in band]) == list(RATIOS), changes([x.ndiv for x in band])
    trims = [b for a, b in zip(hist, hist[1:]) if a.state == TRIM and b.state == TRIM]
    assert changes([x.ndiv for x in trims]) == list(RATIOS), "a ratio's trim not searched"
    assert all(x.inj_en and not x.dual and not x.oe for x in trims)
    # every entry's width by the rule on the speed count, and each trim searched at its width
    count = await env.read(SPEED)
    assert abs(count - env.speed_count()) <= 1, f"speed count {count}, ring {env.speed_count()}"
    widths = {m: (await env.read_entry(m))["width"] for m in RATIOS}
    assert widths == {m: width_rule.choose(count, m)[0] for m in RATIOS}, widths
    assert all(x.w == widths[x.ndiv] for x in trims), "a trim searched at another width"
    dut._log.info("speed count %d: width codes %s", count, [widths[m] for m in RATIOS])
    assert await env.read(CTRL) == EN | WARM, "WARM not set by the cold start"
    dut._log.info("cold start: %d cycles to TRACK", n)
    return c0


# the ring's speed at the fixed code in the whole deck at each corner, and the pulse chain's widths
# there (tests/cases/width_rule_measured.json)
def measured_runs():
    return json.loads((ROOT / "tests" / "cases" / "width_rule_measured.json").read_text())["runs"]


async def speed_choice(env):
    """Cold start up to the width choice: the speed count at bank 0, fine 0 with the divider at 16
    and injection off, then every entry's width. Returns the count, the widths and the flags."""
    await env.cold_start(8, k=0, window=256, band_window=4096, dual=1)
    c0 = env.cycle
    n = await env.wait_for(lambda s: s.state == BAND and s.ndiv == 16, 40)
    assert n is not None, "no speed count at the head of the cold start"
    await env.write(WLIMIT + 3, 1)
    assert await env.read(ERR) == E_TABLE_BUSY, "a WLIMIT write during BAND not refused"
    assert await env.read(WLIMIT + 3) == width_rule.RESET_LIMITS[3]
    await env.write(ERR, 0xFFFF)
    limit = 6 + width_rule.SPEED_CYCLES + 8
    n = await env.wait_for(lambda s: s.ndiv == 8, limit)
    assert n is not None, f"the speed count did not end within {limit} cycles"
    for _ in range(8 * 9 + 8):                          # one code a clock
        await env.next_sample()
    speed = [x for x in env.since(c0) if x.state == BAND and x.ndiv == 16]
    assert len(speed) >= width_rule.SPEED_CYCLES, f"speed window {len(speed)} cycles"
    assert all(x.bank == 0 and x.fine == 0 and not x.inj_en and not x.oe for x in speed[1:])
    count = await env.read(SPEED)
    widths = {m: (await env.read_entry(m))["width"] for m in RATIOS}
    flags = await env.read(ERR)
    await env.write(CTRL, 0)
    return count, widths, flags


@cocotb.test()
async def width_choice_three_speeds(dut):
    """R24: the band search measures the die's speed from the ring's own count at bank 0, fine 0
    (divider at 16, injection off) and gives each ratio the widest width code whose pulse, over the
    swing over temperature, stays within the share of the output period; on the model's ring scaled
    to the whole deck's speed at ss, tt and ff (125, 25 and -40 C) the codes follow the die, and each
    chosen pulse, at the widest that die's pulse chain measured over -40 to 125 C, is within the
    share."""
    chosen = {}
    runs = measured_runs()
    env = Env(dut, seed=34)
    for corner, temp in (("ss", 125.0), ("tt", 25.0), ("ff", -40.0)):
        run = next(r for r in runs if r["process"] == corner and r["temp"] == temp)
        data = copy.deepcopy(load_data())
        scale = run["f_fixed_hz"] / data.ring.f_fine0_hz[0]
        data.ring.f_fine0_hz = data.ring.f_fine0_hz * scale
        data.ring.f_fine1023_hz = data.ring.f_fine1023_hz * scale
        await env.start()
        env.data, env.ring = data, RingStep(data, seed=34)
        count, widths, flags = await speed_choice(env)
        expect = width_rule.speed_count(env.freq(0, 0))
        assert abs(count - expect) <= 1, f"{corner}: speed count {count}, ring {expect}"
        # the widest this die's pulse gets anywhere in -40 to 125 C
        widest = [max(r["widths_ps"][k] for r in runs if r["process"] == corner)
                  for k in range(8)]
        overs = []
        for m in RATIOS:
            code, over = width_rule.choose(count, m, width_rule.RESET_LIMITS)
            assert widths[m] == code, f"{corner}: ratio {m} width {widths[m]}, rule {code}"
            share = width_rule.share(widest[code], m)
            # past the limit the rule cannot vouch for code 0, whose pulse may still fit this die
            if over:
                overs.append(m)
                assert code == 0
            else:
                assert share <= width_rule.FRACTION * 1.001, f"{corner}: ratio {m} code {code}"
        assert bool(flags & E_WIDTH) == bool(overs), f"{corner}: ERR {flags:#x}, over at {overs}"
        assert [widths[m] for m in RATIOS] == sorted((widths[m] for m in RATIOS), reverse=True)
        dut._log.info("%s: speed count %d (ring %.3f GHz at bank 0, fine 0): width codes %s, over at "
                      "%s; widest pulse at 16 %.1f ps, %.3f of the period", corner, count,
                      env.freq(0, 0) / 1e9, [widths[m] for m in RATIOS], overs, widest[widths[16]],
                      width_rule.share(widest[widths[16]], 16))
        chosen[corner] = [widths[m] for m in RATIOS]
    assert all(a <= b <= c for a, b, c in zip(chosen["ss"], chosen["tt"], chosen["ff"]))
    assert chosen["ss"] != chosen["tt"] != chosen["ff"], chosen


async def landing_report(env, ratios, drift=None):
    """P3: each entry's codes against the ring now, in % of N f_ref."""
    worst = 0.0
    for n in ratios:
        e = await env.read_entry(n)
        err = env.error(n, e["bank"], e["fine"])
        worst = max(worst, abs(err))
        env.dut._log.info("N=%2d bank %3d fine %4d gain %5d trim %3d tap %d%s (%+.2f ps from the "
                          "injection's zero) steps %4d %4d: landing %+.4f %%", n, e["bank"],
                          e["fine"], e["gain"], e["trim"], e["tap"],
                          "" if e["trim_found"] else " (missing)",
                          env.null_error_ps(n, e["trim"], e["tap"]), e["step_up"], e["step_dn"],
                          100 * err)
    env.dut._log.info("worst landing error %.4f %%", 100 * worst)
    return worst


@cocotb.test()
async def cold_start_each_ratio(dut):
    """Cold start at 49 % reference duty in dual-edge mode: band and trim search of every
    ratio, the skew searched with the falling pulse off, dual high only after it, lock at 12
    with no slip, then a hop through every ratio on the table the search wrote, locked
    throughout (P3 landing errors printed)."""
    env = Env(dut, seed=1, duty_pct=49.0)
    env.ring.drift = 0.003
    await env.start()
    c0 = await cold_start(env, 12)
    hist = env.since(c0)
    skew_phase = [x for x in hist if x.state == SKEWSEARCH]
    assert skew_phase, "no skew search in dual-edge mode"
    assert all(not x.dual for x in hist if x.cycle <= skew_phase[-1].cycle + 1), (
        "falling pulse on before the skew search ended")
    skew = await env.read(SKEW)
    ideal = env.ideal_skew()
    dut._log.info("skew found %d, half-period interval at %d", skew & 0xFF, ideal)
    assert skew & FOUND and abs((skew & 0xFF) - ideal) <= 4, f"skew {skew:#x}, ideal {ideal}"
    worst = await landing_report(env, RATIOS)
    assert worst < 5e-4, f"band search landed {100 * worst:.3f} % off (P3: 0.05 %)"
    dual_on = env.cycle
    n = await env.wait_for(lambda s: s.locked and s.oe, 3000)
    assert n is not None, "no lock within 3000 cycles of TRACK"
    s = env.trace[-1]
    assert s.ndiv == 12 and s.dual
    entries = {m: await env.read_entry(m) for m in RATIOS}
    old = 12
    for new in [8, 9, 10, 11, 13, 14, 15, 16, 12]:
        c1 = env.cycle
        s = await hop(env, new)
        # N, the width, the trim and the tap leave the output register at one edge
        p, e, f = env.trace[-2], entries[new], entries[old]
        assert (s.w, s.trim, s.tap) == (e["width"], e["trim"], e["tap"]), f"hop to {new}: {s}"
        assert (p.ndiv, p.w, p.trim, p.tap) == (old, f["width"], f["trim"], f["tap"]), (
            f"hop to {new}: the edge before {p}")
        old = new
        err = env.error(new, s.bank, s.fine)
        dut._log.info("hop to %d lands %+.4f %%, width code %d", new, 100 * err, s.w)
        for _ in range(8 + 2 * 256):
            await env.next_sample()
        assert all(x.locked and x.oe and x.state == TRACK for x in env.since(c1)), (
            f"lock lost or a trim search at the hop to {new}")
    slip = no_slip(env.since(dual_on))
    dut._log.info("largest phase step between rising pulses after dual on: %.3f rad", slip)
    assert slip < 0.5, f"phase slipped: {slip:.2f} rad in one cycle"
    assert await env.read(LOSSES) == 0


@cocotb.test()
async def cold_start_duty_51(dut):
    """Cold start at 51 % reference duty: the skew search finds the other side of the middle,
    the falling pulse waits for it, lock with no slip."""
    env = Env(dut, seed=22, duty_pct=51.0)
    await env.start()
    c0 = await cold_start(env, 16)
    hist = env.since(c0)
    skew_phase = [x for x in hist if x.state == SKEWSEARCH]
    assert skew_phase, "no skew search"
    assert all(not x.dual for x in hist if x.cycle <= skew_phase[-1].cycle + 1)
    skew = await env.read(SKEW)
    ideal = env.ideal_skew()
    dut._log.info("skew found %d, half-period interval at %d", skew & 0xFF, ideal)
    assert abs((skew & 0xFF) - ideal) <= 4
    dual_on = env.cycle
    n = await env.wait_for(lambda s: s.locked and s.oe, 3000)
    assert n is not None, "no lock within 3000 cycles of TRACK"
    for _ in range(4 * 256):
        await env.next_sample()
    slip = no_slip(env.since(dual_on))
    dut._log.info("largest phase step between rising pulses after dual on: %.3f rad", slip)
    assert slip < 0.5, f"phase slipped: {slip:.2f} rad in one cycle"
    assert all(x.locked for x in env.since(dual_on + n))


# HOPS
@cocotb.test()
async def hop_every_pair(dut):
    """Dual-edge, a drift held: a hop between every ordered pair of ratios lands within
    0.05 % of N f_ref and lock holds through every hop and two windows after it."""
    env = Env(dut, seed=3)
    drift = 0.003
    table = env.ideal_table()
    await start_locked(env, table, 16, drift=drift, window=96, dual=1, skew=env.ideal_skew())
    succ = {n: [m for m in RATIOS if m != n] for n in RATIOS}
    stack, path = [16], []
    while stack:
        v = stack[-1]
        if succ[v]:
            stack.append(succ[v].pop())
        else:
            path.append(stack.pop())
    seq = path[::-1]
    assert len(set(zip(seq, seq[1:]))) == 72
    worst = 0.0
    for a, b in zip(seq, seq[1:]):
        c0 = env.cycle
        s = await hop(env, b)
        err = env.error(b, s.bank, s.fine)
        worst = max(worst, abs(err))
        assert abs(err) < 5e-4, f"hop {a}->{b}: lands {100 * err:+.3f} % off"
        for _ in range(8 + 2 * 96 + 4):
            await env.next_sample()
        assert all(x.locked and x.oe and x.state == TRACK for x in env.since(c0)), (
            f"hop {a}->{b}: lock lost")
    dut._log.info("worst landing of 72 hops: %.4f %%", 100 * worst)
    assert await env.read(MISSES) == 0


@cocotb.test()
async def hop_bank_boundary(dut):
    """P5: with 1.5 % of drift every entry needs one or more bank codes beyond its base; each
    hop lands on the carried bank with the measured steps, within 0.05 %, and stays locked."""
    env = Env(dut, seed=23)
    drift = 0.015
    table = env.ideal_table()
    await start_locked(env, table, 16, drift=drift, window=96, dual=1, skew=env.ideal_skew())
    for new in (8, 16, 12, 9, 15, 10, 14, 11, 13, 8):
        c0 = env.cycle
        s = await hop(env, new)
        err = env.error(new, s.bank, s.fine)
        dut._log.info("hop to %d: bank %d (base %d), fine %d, lands %+.4f %%", new, s.bank,
                      table[new]["bank"], s.fine, 100 * err)
        assert s.bank > table[new]["bank"], f"hop to {new}: no carry into the bank"
        assert abs(err) < 5e-4, f"hop to {new}: lands {100 * err:+.3f} % off"
        for _ in range(8 + 2 * 96):
            await env.next_sample()
        assert all(x.locked and x.oe for x in env.since(c0)), f"lock lost at the hop to {new}"


def fresh_codes(e, m, neg):
    """Bank and fine that a fresh conversion gives entry e for |D| / 8 = m and D's sign: the rule
    of Tracking in floor divisions, as a restoring divider gives them."""
    q = min(m // e["gain"], 2**17 - 1)
    f0 = 4 * e["fine"] + (-q if neg else q)
    c = 0
    if f0 >= 4 * 991 and e["step_up"] and e["bank"] != 127:
        c = min((f0 - 4 * 991 + e["step_up"]) // e["step_up"], 127 - e["bank"])
    elif f0 <= 4 * 32 and e["step_dn"] and e["bank"] != 0:
        c = -min((4 * 32 - f0 + e["step_dn"]) // e["step_dn"], e["bank"])
    rem = f0 - c * e["step_up"] if c > 0 else f0 - c * e["step_dn"]
    return e["bank"] + c, min(max((rem + 2) >> 2, 0), 1023)


@cocotb.test()
async def hop_waits_for_reciprocals(dut):
    """R28, R33: a GAIN write to entry 12 in TRACK, then a hop to 12 at once: the entry's
    reciprocals fill one step a clock, its conversion starts only once they are current, and the
    hop lands on the codes of the floor divisions, with a bank carry, within 0.05 % and locked."""
    env = Env(dut, seed=24)
    drift = 0.015
    table = env.ideal_table(ratios=(16, 12))
    await start_locked(env, table, 16, drift=drift, window=96, dual=1, skew=env.ideal_skew())
    e12 = dict(table[12], gain=table[12]["gain"] + 1)
    tr = dut.u_track
    await env.write(entry_addr(12, F_GAIN), e12["gain"])
    c0 = env.cycle
    await env.write(RATIO, 12)
    recip_at, starts, landing = None, [], None
    for _ in range(60):
        s = await env.next_sample()
        if recip_at is None and (int(tr.recip_ok.value) >> 4) & 1:
            recip_at = s.cycle
        if int(tr.cv_state.value) == 1 and int(tr.conv_idx.value) == 4:
            starts.append((s.cycle, int(tr.m_q.value), int(tr.conv_neg.value)))
        if s.ndiv == 12:
            landing = s
            break
    assert landing is not None, "no hop within 60 cycles of the write"
    assert recip_at is not None, "the hop came before the entry's reciprocals were current"
    dut._log.info("reciprocals of 12 current %d cycles after the GAIN write, the hop %d cycles "
                  "after it", recip_at - c0, landing.cycle - c0)
    assert recip_at - c0 >= 19, f"reciprocals current after {recip_at - c0} cycles"
    assert starts and all(c >= recip_at for c, _, _ in starts), (
        f"a conversion of 12 started before its reciprocals: {starts}, current at {recip_at}")
    assert landing.cycle - recip_at <= 12, f"hop {landing.cycle - recip_at} cycles after the fill"
    _, m, neg = starts[-1]
    want = fresh_codes(e12, m, neg)
    assert want[0] > e12["bank"], "no carry in the conversion"
    assert (landing.bank, landing.fine) == want, (
        f"lands on {(landing.bank, landing.fine)}, the rule gives {want}")
    err = env.error(12, landing.bank, landing.fine)
    assert abs(err) < 5e-4, f"hop to 12 lands {100 * err:+.3f} % off"
    for _ in range(8 + 2 * 96):
        await env.next_sample()
    assert all(x.locked and x.oe and x.state == TRACK for x in env.since(c0)), "lock lost"


@cocotb.test()
async def skew_loop_and_hold_at_hop(dut):
    """The skew loop walks a preload 8 codes late back by one code a window; a hop freezes it
    through the blanking and the pull-in window."""
    env = Env(dut, seed=24)
    ideal = env.ideal_skew()
    table = env.ideal_table(ratios=(16, 12))
    await start_locked(env, table, 16, window=96, dual=1, skew=ideal + 8)
    reg = env.dut.u_regs.skew
    walk = []
    for _ in range(3 * 96):
        await env.next_sample()
        walk.append(int(reg.value))
    assert walk[-1] < ideal + 8, f"skew did not move: {changes(walk)}"
    assert all(b - a in (0, -1) for a, b in zip(walk, walk[1:])), changes(walk)
    at_hop = int(reg.value)
    await env.write(RATIO, 12)
    lk = env.dut.u_lock
    held = [int(reg.value)]
    while env.trace[-1].ndiv != 12 or int(lk.in_window.value):
        await env.next_sample()
        held.append(int(reg.value))
    while not int(lk.in_window.value):
        await env.next_sample()
        held.append(int(reg.value))
    for _ in range(96):
        await env.next_sample()
        held.append(int(reg.value))
    assert set(held) == {at_hop}, f"skew moved during the hop's blanking or pull-in: {changes(held)}"
    for _ in range(16 * 96):
        await env.next_sample()
    end = int(reg.value)
    dut._log.info("skew: preload %d, at the hop %d, held %d cycles, after 16 windows %d, "
                  "half-period interval at %d", ideal + 8, at_hop, len(held), end, ideal)
    assert abs(end - ideal) <= 3, f"skew settled at {end}, interval's half period at {ideal}"
    assert all(x.locked for x in env.trace[-16 * 96:])


@cocotb.test()
async def en_cleared_during_band_search(dut):
    """R25: a loss of lock starts a warm band search; EN is cleared and EN with WARM written
    again; the loop relocks, and no sticky error appears while the search that EN cancelled
    would still have been running, nor after it would have ended."""
    env = Env(dut, seed=31)
    table = env.ideal_table(ratios=(16,))
    await start_locked(env, table, 16, window=128)
    env.ring.drift = -0.04
    n = await env.wait_for(lambda s: s.state == BAND, 2000)
    assert n is not None, "no loss of lock after a 4 % step of the ring"
    for _ in range(300):
        await env.next_sample()
    assert env.trace[-1].state == BAND, "the band search ended early"
    await env.write(CTRL, 0)
    n = await env.wait_for(lambda s: s.state == OFF, 4)
    assert n is not None
    env.ring.drift = 0.0
    await env.write(CTRL, EN | WARM)
    c0 = env.cycle
    n = await env.wait_for(lambda s: s.locked and s.oe, 2000)
    assert n is not None, "no lock after EN and WARM"
    # a band search at W = 128 and T = 4096 takes about 23,000 cycles
    for _ in range(30_000):
        await env.next_sample()
    hist = env.since(c0 + n)
    assert all(x.locked and x.oe and x.state == TRACK for x in hist), "lock lost after relock"
    assert all(x.err == 0 for x in hist), "a sticky error after relock"
    assert await env.read(ERR) == 0
    assert await env.read(LOSSES) == 1


# REFUSED WRITES
@cocotb.test()
async def refused_dual_write_in_track(dut):
    """R14: a DUAL write in TRACK is refused (its flag set, DUAL and the dual output kept),
    and so is a SKEW write; lock holds."""
    env = Env(dut, seed=25)
    table = env.ideal_table(ratios=(16,))
    await start_locked(env, table, 16, dual=0)
    c0 = env.cycle
    await env.write(DUAL, 1)
    await env.cycles(3)
    assert await env.read(ERR) & E_INJECTING, "DUAL write in TRACK not flagged"
    assert await env.read(DUAL) == 0
    await env.write(SKEW, 100)
    assert await env.read(ERR) & E_INJECTING
    assert await env.read(SKEW) & 0xFF == 128
    await env.cycles(20)
    assert all(not x.dual and x.skew == 128 and x.locked and x.state == TRACK
               for x in env.since(c0))
    # and the other way round
    await env.write(CTRL, 0)
    await env.write(DUAL, 1)
    await env.write(SKEW, env.ideal_skew())
    await env.write(ERR, 0x3FF)
    await env.write(CTRL, EN | WARM)
    n = await env.wait_for(lambda s: s.locked and s.dual, 1000)
    assert n is not None, "no dual-edge lock"
    await env.write(DUAL, 0)
    assert await env.read(ERR) & E_INJECTING and await env.read(DUAL) == 1
    assert env.trace[-1].dual == 1


@cocotb.test()
async def refused_ratio_write(dut):
    """A ratio outside 8..16 is refused in TRACK: its flag set, old ratio kept, no hop."""
    env = Env(dut, seed=4)
    await start_locked(env, env.ideal_table(ratios=(12, 16)), 12)
    assert await env.read(ERR) == 0
    c0 = env.cycle
    for bad in (7, 17, 0, 31, 0x10C):
        await env.write(RATIO, bad)
        await env.cycles(3)
        assert await env.read(ERR) & E_RATIO, f"ratio {bad} not flagged"
        assert await env.read(RATIO) == 12, f"ratio {bad} replaced the old ratio"
    await env.cycles(20)
    assert all(x.ndiv == 12 and x.state == TRACK and x.locked for x in env.since(c0))
    assert env.trace[-1].err == 1, "reg_err low with a flag set"
    await env.write(ERR, 0x3FF)
    assert await env.read(ERR) == 0
    await env.cycles(2)
    assert env.trace[-1].err == 0, "reg_err stays high after the flags were cleared"


@cocotb.test()
async def refused_writes_out_of_range(dut):
    """Every register refuses a value outside its range: the old value kept, the flag set."""
    env = Env(dut, seed=26)
    await env.start()
    await env.release()
    cases = [(KGAIN, 14, E_KGAIN), (WINDOW, 63, E_WINDOW), (WINDOW, 95, E_WINDOW), (WINDOW, 4096, E_WINDOW),
             (BWIN, 4095, E_WINDOW), (WIDTH, 16, E_VALUE), (DUAL, 2, E_VALUE),
             (entry_addr(9, F_WIDTH), 8, E_VALUE),
             (SKEW, 256, E_VALUE), (entry_addr(9, F_BANK), 128, E_VALUE),
             (entry_addr(9, F_FINE), 1024, E_VALUE), (entry_addr(9, F_GAIN), 1023, E_GAIN),
             (entry_addr(9, F_TRIM), 0x400, E_VALUE), (entry_addr(9, F_STEP_UP), 4096, E_VALUE),
             (entry_addr(9, F_STEP_DN), 4096, E_VALUE), (RATIO, 7, E_RATIO)]
    for addr, bad, flag in cases:
        before = await env.read(addr)
        await env.write(addr, bad)
        flags = await env.read(ERR)
        assert flags == flag, f"write {bad} to {addr:#04x}: ERR {flags:#x}, expected {flag:#x}"
        after = await env.read(addr)
        assert after == before, f"write {bad} to {addr:#04x} changed it: {before} -> {after}"
        await env.write(ERR, 0x3FF)
    for addr in (STATUS, COUNT, SPEED, RECENTRES, 0x20, 0x21, 0x3F, 0x47):
        await env.write(addr, 1)
        assert await env.read(ERR) == E_ADDRESS, f"write to {addr:#04x} not refused"
        await env.write(ERR, 0x3FF)
    await env.write(CTRL, 0x0004)
    assert await env.read(ERR) == E_VALUE and await env.read(CTRL) == 0
    await env.write(ERR, 0x3FF)
    for addr, good in ((KGAIN, 13), (WINDOW, 4095), (BWIN, 65535), (SKEW, 255), (DUAL, 1),
                       (WIDTH, OVERRIDE | 7), (entry_addr(9, F_WIDTH), 7), (WLIMIT, 1234),
                       (WLIMIT + 7, 65535)):
        await env.write(addr, good)
        got = await env.read(addr)
        assert (got & 0xFF if addr == SKEW else got) == good, f"{addr:#04x} reads {got}"
    assert await env.read(ERR) == 0, "an in-range write was refused"


@cocotb.test()
async def refused_width_write(dut):
    """R31: w is the width of the entry in use. A host width override in TRACK is refused and w
    stays, and so is a width or any table write to the entry in use; another entry takes its
    width, which clears that entry's trim alone (a rewrite of the same width keeps it). Outside
    injection the override is taken, clears every trim, and w follows it."""
    env = Env(dut, seed=5)
    table = env.ideal_table(ratios=(16, 9))
    table[16]["width"], table[9]["width"] = 3, 5
    await start_locked(env, table, 16)
    assert env.trace[-1].w == 3
    c0 = env.cycle
    await env.write(WIDTH, OVERRIDE | 2)
    await env.cycles(3)
    assert await env.read(ERR) & E_INJECTING, "width write in TRACK not flagged"
    assert await env.read(WIDTH) == 0
    await env.write(entry_addr(16, F_WIDTH), 1)
    assert await env.read(ERR) & E_TABLE_BUSY, "width write to the entry in use not flagged"
    assert await env.read(entry_addr(16, F_WIDTH)) == 3
    assert all(x.w == 3 for x in env.since(c0)), "w moved in TRACK"
    await env.write(entry_addr(16, F_FINE), 100)
    assert await env.read(entry_addr(16, F_FINE)) == table[16]["fine"]
    await env.write(ERR, 0xFFFF)
    await env.write(entry_addr(9, F_FINE), table[9]["fine"] + 1)
    assert await env.read(ERR) == 0
    assert await env.read(entry_addr(9, F_FINE)) == table[9]["fine"] + 1
    await env.write(entry_addr(9, F_WIDTH), 5)
    assert (await env.read_entry(9))["trim_found"], "a rewrite of the same width cleared the trim"
    await env.write(entry_addr(9, F_WIDTH), 6)
    assert await env.read(ERR) == 0
    e9, e16 = await env.read_entry(9), await env.read_entry(16)
    assert e9["width"] == 6 and not e9["trim_found"], e9
    assert e16["width"] == 3 and e16["trim_found"], "a width for entry 9 cleared entry 16's trim"
    assert all(x.locked and x.state == TRACK for x in env.since(c0))
    await env.write(CTRL, 0)
    n = await env.wait_for(lambda s: s.state == OFF, 4)
    assert n is not None
    await env.write(WIDTH, OVERRIDE | 2)
    await env.cycles(3)
    assert await env.read(ERR) == 0 and env.trace[-1].w == 2
    assert not (await env.read_entry(16))["trim_found"], "the override kept a trim"
    assert (await env.read_entry(16))["width"] == 3, "the override wrote the entry's width"
    await env.write(WIDTH, 2)
    await env.cycles(3)
    assert env.trace[-1].w == 3, "w did not return to the entry's width"


@cocotb.test()
async def init_refused_in_track(dut):
    """R26: INIT with EN and WARM while locked in dual-edge mode is refused with its flag: the
    table, the ratio, DUAL, SKEW, lock and oe stay as they were. In OFF the same write loads
    the reset values."""
    env = Env(dut, seed=33)
    table = env.ideal_table(ratios=(16, 12))
    await start_locked(env, table, 16, window=96, dual=1, skew=env.ideal_skew())
    for _ in range(2 * 96):
        await env.next_sample()
    before = {n: await env.read_entry(n) for n in (16, 12)}
    skew = await env.read(SKEW)
    s0 = env.trace[-1]
    c0 = env.cycle
    await env.write(CTRL, INIT | EN | WARM)
    assert await env.read(ERR) == E_INIT, "INIT in TRACK not refused"
    for _ in range(400):
        await env.next_sample()
    hist = env.since(c0)
    assert all(x.locked and x.oe and x.dual and x.state == TRACK for x in hist), "INIT acted in TRACK"
    assert all(x.bank == s0.bank and abs(x.fine - s0.fine) <= 8 for x in hist), "codes moved"
    assert all(abs(x.skew - s0.skew) <= 2 for x in hist), "skew moved"
    for n in (16, 12):
        assert await env.read_entry(n) == before[n], f"entry {n} changed"
    assert await env.read(DUAL) == 1 and await env.read(RATIO) == 16
    assert abs((await env.read(SKEW) & 0xFF) - (skew & 0xFF)) <= 2 and await env.read(SKEW) & FOUND
    assert await env.read(CTRL) == EN | WARM
    await env.write(CTRL, 0)
    n = await env.wait_for(lambda s: s.state == OFF, 4)
    assert n is not None
    await env.write(CTRL, INIT)
    assert await env.read(ERR) == 0, "INIT in OFF refused"
    assert await env.read(DUAL) == 0 and await env.read(SKEW) == 128
    e = await env.read_entry(16)
    assert (e["bank"], e["trim_found"]) == (64, False), e


# TRACKING
async def ramp_until(env, rate, cond, limit):
    env.drift_rate = rate
    try:
        for i in range(limit):
            await env.next_sample()
            if cond():
                return i + 1
        return None
    finally:
        env.drift_rate = 0.0


@cocotb.test()
async def track_carry_and_hysteresis(dut):
    """Near the top of fine the drift carries one bank code up and the fine code down by the
    bank step; it comes back only 32 LSB lower; the same at the bottom; lock holds and the
    ring's frequency barely moves at a carry."""
    env = Env(dut, seed=6)
    table = env.ideal_table(ratios=(16,))
    e16 = table[16]
    g = e16["gain"] / 2**28
    for start_f0, direction in ((985, +1), (38, -1)):
        drift = (start_f0 - e16["fine"]) * g
        await start_locked(env, table, 16, drift=drift)
        c0 = env.cycle
        base = e16["bank"]
        n = await ramp_until(env, direction * 2e-7, lambda: env.trace[-1].bank != base, 6000)
        assert n is not None, f"no carry ({direction:+d}) within 6000 cycles"
        f0 = f0_now(env)
        s, p = env.trace[-1], env.trace[-2]
        assert s.bank == base + direction
        if direction > 0:
            assert 4 * 991 <= f0 < 4 * 991 + 8, f"carried up at f0 {f0 / 4}"
        else:
            assert 4 * 32 - 8 < f0 <= 4 * 32, f"carried down at f0 {f0 / 4}"
        # the step is measured at the base fine code and the fine LSB differs a little
        # between bank codes, so a carry moves the ring by a few LSBs until tracking follows
        jump = env.error(16, s.bank, s.fine) - env.error(16, p.bank, p.fine)
        dut._log.info("carry %+d at f0 %.2f moved the ring by %+.4f %% (%.1f fine LSB)",
                      direction, f0 / 4, 100 * jump, jump / g)
        assert abs(jump) < 5e-4, f"carry moved the ring by {100 * jump:+.4f} %"
        n = await ramp_until(env, -direction * 2e-7,
                             lambda: abs(f0_now(env) - 4 * (991 if direction > 0 else 32)) >= 4 * 24,
                             6000)
        assert n is not None
        assert env.trace[-1].bank == base + direction, "carry undone inside the hysteresis"
        n = await ramp_until(env, -direction * 2e-7, lambda: env.trace[-1].bank == base, 6000)
        assert n is not None, "carry never returned"
        f0 = f0_now(env)
        if direction > 0:
            assert 4 * 959 - 8 < f0 <= 4 * 959, f"returned at f0 {f0 / 4}"
        else:
            assert 4 * 64 <= f0 < 4 * 64 + 8, f"returned at f0 {f0 / 4}"
        assert all(x.locked and x.state == TRACK for x in env.since(c0)), "lock lost at a carry"
        assert await env.read(MISSES) == 0


@cocotb.test()
async def track_fine_saturation(dut):
    """With no carry available the fine code stops at 1023, the accumulator holds instead of
    winding up or wrapping, and one-sided signs with fine saturated end in a loss of lock
    (count still good)."""
    env = Env(dut, seed=7)
    table = env.ideal_table(ratios=(16,))
    table[16]["step_up"] = 0
    g = table[16]["gain"] / 2**28
    drift = (1015 - table[16]["fine"]) * g
    await start_locked(env, table, 16, drift=drift)
    c0 = env.cycle
    env.drift_rate = 2e-7
    d_hist, fines, sat_at = [], [], None
    for _ in range(8000):
        s = await env.next_sample()
        if s.state != TRACK:
            break
        d_hist.append(env.drift_now())
        fines.append(s.fine)
        if sat_at is None and s.fine == 1023:
            sat_at = len(fines) - 1
    env.drift_rate = 0.0
    assert sat_at is not None, "fine never reached 1023"
    assert min(fines[sat_at:]) >= 1020, f"fine fell to {min(fines[sat_at:])} (wrap)"
    assert all(abs(b - a) <= 2**13 for a, b in zip(d_hist, d_hist[1:])), "accumulator jumped"
    gain = table[16]["gain"]
    d_limit = (4094 - 4 * table[16]["fine"]) * 8 * gain + 8 * gain
    lag = 30 * 2**13                                    # conversion lag at the full step
    assert max(d_hist) <= d_limit + lag, f"wind-up: D {max(d_hist)} past {d_limit}"
    dut._log.info("saturated %d cycles, D max %d, limit %d", len(fines) - sat_at, max(d_hist),
                  d_limit)
    hist = env.since(c0)
    assert hist[-1].state == BAND, "no loss of lock with one-sided signs and fine saturated"
    assert not hist[-1].oe and not hist[-1].locked
    assert await env.read(LOSSES) == 1
    cnt = await env.read(COUNT)
    assert abs(cnt - 128) <= 1, f"loss came from the count ({cnt}), not from the signs"


@cocotb.test()
async def track_accumulator_saturation(dut):
    """The accumulator stops at full scale, +-(2^31 - 1) x 2^-33 (25 %), and never wraps."""
    env = Env(dut, seed=8)
    table = env.ideal_table(ratios=(16,))
    table[16].update(bank=64, fine=512, gain=65535, step_up=2000, step_dn=2000)
    full = 2**31 - 1
    env.forced = Forced("exact")                        # counts right whatever the codes
    for sign in (+1, -1):
        await env.warm_start(table, 16)
        await env.write(CTRL, 0)
        du = (sign * (full - 200 * 2**13)) & 0xFFFF_FFFF
        await env.write(DRIFT0_LO, du & 0xFFFF)
        await env.write(DRIFT0_HI, du >> 16)
        env.force_early = 1 if sign > 0 else 0
        await env.write(CTRL, EN | WARM)
        n = await env.wait_for(lambda s: s.state == TRACK, 40)
        assert n is not None
        d_hist = []
        for _ in range(400):
            await env.next_sample()
            d_hist.append(env.drift_now())
        assert all(sign * b >= sign * a for a, b in zip(d_hist, d_hist[1:])), "turned back"
        assert d_hist[-1] == sign * full, f"stopped at {d_hist[-1]}, not at full scale"
        reg = await env.read_drift()
        assert reg == sign * full, f"DRIFT reads {reg}"
        env.force_early = 0 if sign > 0 else 1
        for _ in range(50):
            await env.next_sample()
            d_hist.append(env.drift_now())
        steps = [b - a for a, b in zip(d_hist[-50:], d_hist[-49:])]
        assert all(x == -sign * 2**13 for x in steps[4:]), steps[:8]
        env.force_early = None


@cocotb.test()
async def hop_mid_window(dut):
    """A hop half-way through a count window: the window is dropped, the windows restart after
    the blanking, no miss is counted and lock holds."""
    env = Env(dut, seed=9)
    await start_locked(env, env.ideal_table(), 8)
    lk = dut.u_lock
    for new in (16, 8, 13):
        while True:
            await env.next_sample()
            if int(lk.in_window.value) and int(lk.left.value) == 64:
                break
        count_before = int(lk.last_count.value)
        c0 = env.cycle
        await hop(env, new, 12)
        await env.next_sample()
        assert not int(lk.in_window.value), "windows not blanked after the hop"
        for _ in range(40):
            await env.next_sample()
            assert int(lk.last_count.value) == count_before, "the straddling window was judged"
        for _ in range(3 * 128 + 16):
            await env.next_sample()
        assert all(x.locked and x.state == TRACK for x in env.since(c0))
        assert await env.read(MISSES) == 0, "a miss counted across the hop"


@cocotb.test()
async def pullin_tail_after_hop(dut):
    """One-sided signs for the whole first window after a hop while fine sits at its limit
    (a slow pull-in, its signs forced here) are not a loss of lock."""
    env = Env(dut, seed=10)
    table = env.ideal_table(ratios=(16, 12))
    e12 = table[12]
    e12["step_up"] = 0
    g12 = e12["gain"] / 2**28
    drift = (1024.6 - e12["fine"]) * g12                # entry 12 wants fine 1025: saturated
    await start_locked(env, table, 16, drift=drift)
    lk = dut.u_lock
    c0 = env.cycle
    env.force_early = 1
    await hop(env, 12, 12)
    while not int(lk.in_window.value):
        await env.next_sample()
    while int(lk.left.value) != 0:
        await env.next_sample()
    sat_hi = int(dut.u_track.sat_hi.value)
    env.force_early = None
    await env.next_sample()
    first_e = int(lk.last_early.value)
    assert sat_hi and first_e >= 120, f"first window early {first_e}/128, saturated {sat_hi}"
    for _ in range(4 * 128):
        await env.next_sample()
    assert all(x.locked and x.oe and x.state == TRACK for x in env.since(c0)), "pull-in taken as loss"
    assert await env.read(LOSSES) == 0


async def forced_no_lock(env, mode, beat, cycles, window=128):
    table = env.ideal_table(ratios=(16,))
    env.forced = Forced(mode, beat)
    await env.warm_start(table, ratio=16, k=0, window=window)
    c0 = env.cycle
    counts, earlies = [], []
    lk = env.dut.u_lock
    for _ in range(cycles):
        await env.next_sample()
        if int(lk.last_cycle.value):
            await env.next_sample()
            counts.append(int(lk.last_count.value))
            earlies.append(int(lk.last_early.value))
    return env.since(c0), counts, earlies


@cocotb.test()
async def beat_note_no_lock(dut):
    """A ring at N + 1/4 beats: its signs balance but its count is wrong; no lock, and two
    misses send the loop back to BAND."""
    env = Env(dut, seed=11)
    hist, counts, earlies = await forced_no_lock(env, "beat", 0.25 / 16, 1200)
    assert counts, "no window ended"
    assert any(32 <= e <= 96 for e in earlies), f"signs never balanced: {earlies}"
    assert all(abs(c - 128) >= 2 for c in counts), f"counts {counts}"
    assert not any(x.locked or x.oe for x in hist), "lock declared on a beat note"
    assert any(x.state == BAND for x in hist), "no return to BAND"


@cocotb.test()
async def half_ratio_no_lock(dut):
    """R1: a ring locked at N + 1/2, its signs alternating (balanced), counts W + W/2N: no
    lock."""
    env = Env(dut, seed=12)
    hist, counts, earlies = await forced_no_lock(env, "half", 0.0, 1200)
    assert counts, "no window ended"
    assert all(e in (63, 64, 65) for e in earlies), f"signs not alternating: {earlies}"
    assert all(c in (131, 132, 133) for c in counts), f"counts {counts}"
    assert not any(x.locked or x.oe for x in hist), "lock declared at N + 1/2"
    assert any(x.state == BAND for x in hist), "no return to BAND"


@cocotb.test()
async def half_ratio_no_lock_min_window(dut):
    """R27, R31: W below 96 (6 N at N = 16) is refused and the old W kept; at W = 96 a ring
    locked at 16.5 f_ref counts 99, three from W, and never reports lock."""
    env = Env(dut, seed=32)
    await env.start()
    await env.release()
    for bad in (95, 64):
        await env.write(WINDOW, bad)
        assert await env.read(ERR) == E_WINDOW, f"W = {bad} not refused"
        assert await env.read(WINDOW) == 256, f"W = {bad} replaced the old W"
        await env.write(ERR, 0xFFFF)
    hist, counts, earlies = await forced_no_lock(env, "half", 0.0, 1200, window=96)
    assert await env.read(WINDOW) == 96, "W = 96 refused"
    assert counts, "no window ended"
    assert all(c in (98, 99, 100) for c in counts), f"counts {counts}"
    assert all(44 <= e <= 52 for e in earlies), f"signs not alternating: {earlies}"
    assert not any(x.locked or x.oe for x in hist), "lock declared at N + 1/2"
    assert any(x.state == BAND for x in hist), "no return to BAND"


# LOSS OF LOCK AND DRIFT
async def drift_loss_then_hop(env, total, cycles, hop_to=8):
    """Locked at 16, the ring drifts by `total` faster than tracking can follow: loss, a band
    search of 16 alone that keeps the table and stores the drift, lock again, then a hop."""
    dut = env.dut
    table = env.ideal_table()
    await start_locked(env, table, 16, k=4, window=96, dual=1, skew=env.ideal_skew())
    c0 = env.cycle
    n = await ramp_until(env, total / cycles, lambda: env.trace[-1].state == BAND, 3 * cycles)
    assert n is not None, f"no loss of lock within {3 * cycles} cycles of the drift"
    rest = total - (env.ring.drift)
    env.ring.drift = total
    assert not env.trace[-1].oe
    dut._log.info("lock lost after %d cycles, %.2f %% of drift (%.2f %% still to come)", n,
                  100 * (total - rest), 100 * rest)
    n = await env.wait_for(lambda s: s.state == TRACK, 40_000)
    assert n is not None, "the band search of 16 did not end"
    band = [x for x in env.since(c0) if x.state == BAND]
    assert {x.ndiv for x in band} <= {16}, "the band search left ratio 16"
    assert all(not x.oe for x in band)
    # the drift moved past the re-centring trigger since 16's trim: its trim is searched again
    for m in RATIOS:
        e = await env.read_entry(m)
        fields = [k for k in ENTRY_FIELDS if m != 16 or k not in ("trim", "tap")]
        got, want = {k: e[k] for k in fields}, {k: table[m][k] for k in fields}
        assert got == want, f"entry {m} changed by the band search: {got} vs {want}"
        assert e["trim_found"], f"entry {m} without its trim"
    # the drift is converted linearly with one gain and one bank step an entry, so the ring's
    # curvature over several bank codes stays in it
    stored = await env.read_drift() * DRIFT_LSB
    dut._log.info("drift stored %+.3f %%, ring %+.3f %%", 100 * stored, 100 * total)
    assert abs(stored - total) < 3e-3, f"stored drift {100 * stored:+.3f} %"
    n = await env.wait_for(lambda s: s.locked and s.oe, 3000)
    assert n is not None, "no lock at 16 after the band search"
    c1 = env.cycle
    s = await hop(env, hop_to)
    err = env.error(hop_to, s.bank, s.fine)
    dut._log.info("hop to %d: bank %d (base %d), fine %d, lands %+.4f %%", hop_to, s.bank,
                  table[hop_to]["bank"], s.fine, 100 * err)
    # the hop holds lock; entry 8's trim predates the drift, so its re-centring follows the
    # hop's blanking and relocks at 8
    n = await env.wait_for(lambda s: s.state != TRACK, 8 + 3 * 96)
    hist = env.since(c1)[:-1] if n is not None else env.since(c1)
    assert all(x.locked and x.oe and x.state == TRACK for x in hist), (
        f"lock lost at the hop to {hop_to}: "
        f"{next(x for x in hist if not (x.locked and x.oe and x.state == TRACK))}")
    if n is not None:
        assert env.trace[-1].state == BAND and await env.read(LOSSES) == 1, "not a re-centring"
        c2 = env.cycle
        m = await env.wait_for(lambda s: s.state == TRACK and s.locked and s.oe, 20_000)
        assert m is not None, f"no lock at {hop_to} after its re-centring"
        assert all(x.ndiv == hop_to for x in env.since(c2))
        assert await env.read(RECENTRES) == 1
        dut._log.info("re-centring of %d after the hop: locked %d cycles after the hop", hop_to,
                      env.cycle - c1)
    return err


@cocotb.test()
async def drift_loss_4pct_then_hop(dut):
    """P2: lock lost at 16 after a 4 % slow drift; the band search keeps the base codes and
    stores the drift; a hop to 8 then lands well within the locking range and holds lock."""
    env = Env(dut, seed=13)
    err = await drift_loss_then_hop(env, -0.04, 2000)
    assert abs(err) < 3e-3, f"hop to 8 lands {100 * err:+.3f} % off"


@cocotb.test()
async def drift_loss_10pct(dut):
    """R11: a 10 % slow drift, lock lost, the stored drift spread over many bank codes at
    each entry: lock again at 16 and a hop to 8 well within the locking range."""
    env = Env(dut, seed=14)
    err = await drift_loss_then_hop(env, -0.10, 4000)
    assert abs(err) < 3e-3, f"hop to 8 lands {100 * err:+.3f} % off"


@cocotb.test()
async def drift_load_14pct_then_hop(dut):
    """R11: the drift word holds +-25 %, the ring's whole move over temperature at any corner (14.5 %
    at ss from 125 to -40 C at its 2 GHz codes). A 14.5 % slow drift, lock lost at 16, the band
    search stores the drift unclipped and loads it, lock again at 16, and a hop to 8 lands within
    the hop budget (0.05 %). A listed miss: the landing is +0.096 %, within the locking range and
    lock held, but the linear conversion misses the budget, as at 10 % (drift_loss_10pct)."""
    env = Env(dut, seed=15)
    err = await drift_loss_then_hop(env, -0.145, 5800)
    assert not (await env.read(ERR)) & E_DRIFT, "the drift found was clipped"
    assert abs(err) < 3e-3, f"hop to 8 lands {100 * err:+.3f} % off, outside the locking range"
    assert abs(err) < 5e-4, f"hop to 8 lands {100 * err:+.3f} % off, outside the hop budget"


@cocotb.test()
async def band_search_divisions(dut):
    """R28: the band search's divisions, one restoring step a clock (48 clocks each), write for
    ratios 8 and 9 the gain, steps and fine code that floor divisions of its own counts give, as
    the divider of four steps a clock gave them."""
    env = Env(dut, seed=25)
    await env.cold_start(16, k=0, window=256, band_window=4096, dual=0)
    b = dut.u_band
    runs, run = [], 0
    for n in (8, 9):
        for _ in range(200_000):
            await env.next_sample()
            if int(b.u_divider.busy.value):
                run += 1
            elif run:
                runs.append(run)
                run = 0
            if int(b.wb_we_q.value):
                break
        else:
            raise AssertionError(f"no table write for ratio {n}")
        c0, c1, cf, cu, cd = (int(getattr(b, x).value) for x in ("c_0", "c_1", "c_f", "c_u", "c_d"))
        t = int(b.t_q.value)
        fine_acc = int(b.fine_acc.value)
        diff = c0 - c1
        gain = min(max((diff << 28) // (t * 1023), 1024), 65535)
        up = min(((cf - cu) * 4092 if cf > cu else 0) // diff, 4095)
        dn = min(((cd - cf) * 4092 if cd > cf else 0) // diff, 4095)
        q = abs(cf - t) * 4092 // diff
        fq = 4 * fine_acc + (q if cf > t else -q)
        fine = min(max((fq + 2) >> 2, 0), 1023)
        got = tuple(int(getattr(b, x).value) for x in ("wb_gain", "wb_step_up", "wb_step_dn",
                                                         "wb_fine"))
        dut._log.info("ratio %d: counts %d %d %d %d %d over %d; gain %d, steps %d %d, fine %d",
                      n, c0, c1, cf, cu, cd, t, *got)
        assert int(b.idx.value) == n - 8
        assert got == (gain, up, dn, fine), f"ratio {n}: wrote {got}, floor divisions give " \
                                             f"{(gain, up, dn, fine)}"
        await env.next_sample()
    assert runs and all(r == 48 for r in runs), f"divisions of {sorted(set(runs))} clocks"
    assert len(runs) >= 8, f"{len(runs)} divisions for two ratios"


@cocotb.test()
async def unreachable_ratio(dut):
    """A ring that cannot reach 2.0 GHz: the band search of ratio 8 ends with the band error
    flag, the loop halts with bias off, oe stays low and lock is never claimed."""
    data = copy.deepcopy(load_data())
    data.ring.f_fine0_hz = data.ring.f_fine0_hz * 1.25
    data.ring.f_fine1023_hz = data.ring.f_fine1023_hz * 1.25
    env = Env(dut, seed=15, data=data)
    await env.start()
    await env.cold_start(12)
    c0 = env.cycle
    n = await env.wait_for(lambda s: s.state == HALT, 40_000)
    assert n is not None, "no halt within 40000 cycles"
    hist = env.since(c0)
    band = [x for x in hist if x.state == BAND]
    speed = next(i for i, x in enumerate(band) if x.ndiv == 16)
    head = speed + next(i for i, x in enumerate(band[speed:]) if x.ndiv != 16)
    assert {x.ndiv for x in band[head:]} == {8}, "the band search left ratio 8"
    flags = await env.read(ERR)
    assert flags & E_BAND, f"ERR {flags:#x}: band flag not set"
    for _ in range(200):
        await env.next_sample()
    hist = env.since(c0)
    assert not any(x.oe or x.locked for x in hist), "oe or lock with an unreachable ratio"
    assert env.trace[-1].state == HALT and not env.trace[-1].bias_en
    assert await env.read(STATUS) & 0x7 == HALT


# TRIM SEARCH OVER FOUR TAPS
def narrowed_nulls(data, ratio, beyond_top):
    """Block data whose trim at `ratio` (its own row) spans T/4, placed so that the
    injection's zero sits T/16 beyond the reset tap's range: above code 255 (more lead wanted)
    or below code 0. The next tap, T/8 away, then holds it, and the reset tap's other stable
    nulls, T/2 away, stay outside."""
    data = copy.deepcopy(data)
    period_ps = 1e12 / (ratio * data.f_ref_hz)
    nulls = np.asarray(data.detector.null_ps[ratio], dtype=float)
    nulls = (nulls - nulls[0]) * (period_ps / 4) / (nulls[-1] - nulls[0])
    zero = injection_zero_ps(data, ratio)
    lead = (2 - reset_tap(ratio)) * period_ps / 8          # tap t's null over tap 2's
    if beyond_top:
        shift = zero - period_ps / 16 - lead - nulls[-1]
    else:
        shift = zero + period_ps / 16 - lead - nulls[0]
    data.detector.null_ps[ratio] = nulls + shift
    return data


@cocotb.test()
async def trim_search_tap_step(dut):
    """A trim spanning T/4 with the injection's zero T/16 outside its range for the reset tap:
    at 8 past code 255 (the search steps down to tap 0), at 12 below code 0 (it steps up to
    tap 2); each search ends on the next tap's stable null, and lock follows at both."""
    data = narrowed_nulls(narrowed_nulls(load_data(), 8, True), 12, False)
    env = Env(dut, seed=28, data=data)
    table = env.ideal_table(ratios=(8, 12))
    want = {8: (reset_tap(8) - 1) % TAPS, 12: (reset_tap(12) + 1) % TAPS}
    ideal = {n: (table[n]["trim"], table[n]["tap"]) for n in (8, 12)}
    for n in (8, 12):
        assert ideal[n][1] == want[n], f"ratio {n}: ideal tap {ideal[n][1]}"
        table[n]["trim"] = None
    await env.warm_start(table, ratio=8, k=0, window=128)
    for n in (8, 12):
        c0 = env.cycle
        if n == 12:
            await hop(env, 12)
        got = await env.wait_for(lambda s: s.locked and s.oe and s.state == TRACK, 8000)
        assert got is not None, f"no lock at {n} after its trim search"
        # the output register follows the state one edge later
        searched = [x for x in env.since(c0) if x.state == TRIM][1:]
        taps = changes([x.tap for x in searched])
        e = await env.read_entry(n)
        err = env.null_error_ps(n, e["trim"], e["tap"])
        dut._log.info("ratio %d: taps tried %s, trim %d tap %d found, %+.2f ps from the "
                      "injection's zero; ideal %d tap %d", n, taps, e["trim"], e["tap"], err,
                      *ideal[n])
        assert taps == [reset_tap(n), want[n]], f"ratio {n}: taps tried {taps}"
        assert e["trim_found"] and e["tap"] == want[n], e
        assert abs(err) <= TRIM_TOLERANCE_PS, f"ratio {n}: {err:+.2f} ps off the zero"
        c1 = env.cycle
        for _ in range(8 + 3 * 128):
            await env.next_sample()
        assert all(x.locked and x.state == TRACK for x in env.since(c1)), f"lock lost at {n}"
    assert await env.read(LOSSES) == 0 and await env.read(ERR) == 0


async def square_search(env, ratio, y_ps, step_ps, start_tap, limit=6000):
    """One trim search at `ratio` against square-wave detectors, the start tap's decision at
    code 255 being y_ps past a stable null (mod T/2); returns (entry, taps tried, the
    detector)."""
    period = 1e12 / (ratio * env.data.f_ref_hz)
    tau0 = y_ps + (2 - start_tap) * period / 8 + (TRIM_CODES - 1) * step_ps
    env.square = SquareDetector(period, tau0, step_ps, 0.6, seed=int(1000 * y_ps) + start_tap)
    await env.write(CTRL, 0)
    n = await env.wait_for(lambda s: s.state == OFF, 4)
    assert n is not None
    await env.write(entry_addr(ratio, F_TRIM), trim_word(128, start_tap))
    await env.write(WIDTH, 4)                            # clears FOUND, keeps the tap
    c0 = env.cycle
    await env.write(CTRL, EN | WARM)
    n = await env.wait_for(lambda s: s.state in (INJECT, TRACK, HALT), limit)
    assert n is not None, f"the trim search did not end within {limit} cycles"
    searched = [x for x in env.since(c0) if x.state == TRIM]
    e = await env.read_entry(ratio)
    return e, changes([x.tap for x in searched]), env.square


async def square_start(env, ratio):
    """The loop warm-started at `ratio` on a ring that counts right whatever its codes."""
    env.forced = Forced("exact")
    table = {ratio: dict(bank=64, fine=512, gain=4096, trim=128, tap=reset_tap(ratio),
                         step_up=0, step_dn=0)}
    env.square = SquareDetector(1e12 / (ratio * env.data.f_ref_hz), 0.0, 0.5, 0.6, seed=1)
    await env.warm_start(table, ratio=ratio, k=0, window=96)


@cocotb.test()
async def trim_search_stable_null(dut):
    """Each detector's decision is a square wave in the ring's phase, stable and unstable
    nulls T/4 apart. Over a range wider than T/2 (ratio 16, 0.5 ps a code) every search, from
    any tap and any placement, ends on a stable null (early below the code, late above) of its
    own tap; over a range between T/8 and T/4 (ratio 8, 0.3 ps a code) it ends on one within
    two tap steps, stepping down when the null lies past code 255 and up when it lies below 0."""
    env = Env(dut, seed=29)
    await square_start(env, 16)
    for k in range(12):
        y = (k + 0.37) * 250.0 / 2 / 12
        e, taps, sq = await square_search(env, 16, y, 0.5, k % TAPS)
        err = sq.null_error(e["trim"], e["tap"])
        dut._log.info("ratio 16, y %.1f ps, tap %d: trim %d tap %d, %+.2f ps from a stable null",
                      y, k % TAPS, e["trim"], e["tap"], err)
        assert e["trim_found"] and taps == [k % TAPS], (y, taps, e)
        assert abs(err) <= 2 * 0.5, f"y {y:.1f} ps: ended {err:+.2f} ps from a stable null"
    await square_start(env, 8)
    period, step = 500.0, 0.3
    span = (TRIM_CODES - 1) * step
    for k in range(16):
        y = (k + 0.37) * period / 2 / 16
        e, taps, sq = await square_search(env, 8, y, step, 1)
        err = sq.null_error(e["trim"], e["tap"])
        steps = [((b - a) + 2) % TAPS - 2 for a, b in zip(taps, taps[1:])]
        dut._log.info("ratio 8, y %.1f ps: taps %s, trim %d tap %d, %+.2f ps from a stable null",
                      y, taps, e["trim"], e["tap"], err)
        assert e["trim_found"] and abs(err) <= 2 * step, (y, taps, e, err)
        assert len(steps) <= 2 and len(set(steps)) <= 1, f"y {y:.1f} ps: taps {taps}"
        # y: the start tap's code 255 past its null; a null in range needs no step
        if y + span >= period / 2:
            assert not steps, f"y {y:.1f} ps: stepped with a null in range"
        elif y < period / 4 - span / 2:
            assert steps and steps[0] == -1, f"y {y:.1f} ps: taps {taps}, wanted a step down"
        else:
            assert steps and steps[0] == 1, f"y {y:.1f} ps: taps {taps}, wanted a step up"


@cocotb.test()
async def trim_search_no_null_halts(dut):
    """A trim range narrower than T/8 that holds no tap's null: the search takes its three tap
    steps (back and forth between the two taps whose nulls lie either side of the range),
    ends with the entry's trim missing and the trim flag set, and the loop halts with bias
    off and oe low."""
    env = Env(dut, seed=30)
    await square_start(env, 8)
    period, step = 500.0, 0.2
    span = (TRIM_CODES - 1) * step
    e, taps, _ = await square_search(env, 8, (period / 8 - span) / 2, step, 1)
    dut._log.info("span %.1f ps: taps tried %s", span, taps)
    assert len(taps) == TAPS, f"taps tried {taps}: not three steps"
    assert not e["trim_found"], e
    assert env.trace[-1].state == HALT
    flags = await env.read(ERR)
    assert flags == E_TRIM, f"ERR {flags:#x}"
    for _ in range(50):
        await env.next_sample()
    hist = env.since(env.cycle - 40)
    assert all(x.state == HALT and not x.bias_en and not x.oe and not x.inj_en for x in hist)
    assert await env.read(STATUS) & 0x7 == HALT


# TABLE FOR THE MODEL
@cocotb.test()
async def band_search_table(dut):
    """Cold start at 49 % reference duty in dual-edge mode on the block data of the bench's corner;
    writes the table that the band, trim and skew searches stored to $KOKINJ_TABLE_OUT, in the
    model's code-table form. Not a case of the logic bench: the blocks bench runs it."""
    out = os.environ.get("KOKINJ_TABLE_OUT")
    assert out, "no $KOKINJ_TABLE_OUT"
    env = Env(dut, seed=1, duty_pct=49.0)
    await env.start()
    await cold_start(env, 16)
    entries = {}
    for n in RATIOS:
        e = await env.read_entry(n)
        assert e["trim_found"], f"no trim found at ratio {n}"
        entries[str(n)] = {k: e[k] for k in ("bank", "fine", "gain", "step_up", "step_dn", "trim",
                                             "tap", "width")}
    skew = await env.read(SKEW)
    assert skew & FOUND, "no skew found"
    worst = await landing_report(env, RATIOS)
    table = {"source": "RTL band, trim and skew search (cocotb, model ring)", "entries": entries,
             "skew": skew & 0xFF, "kgain": 0, "landing_worst_pct": 100 * worst,
             "speed_count": await env.read(SPEED)}
    with open(out, "w") as stream:
        json.dump(table, stream, indent=1)



# RE-CENTRING
NULL_PS_PER_PCT = 0.8             # the detector's null against the ring's drift, rough tt figure
T_BAND = 4096


async def recentre_run(env, c0, limit=20_000):
    """From the first BAND sample of a re-centring to lock: the phases' cycles and the checks
    that hold in each. Returns a dict of cycles and the sample at the end of the count."""
    hist = []
    for _ in range(limit):
        s = await env.next_sample()
        hist.append(s)
        if s.state == TRACK and s.locked and s.oe:
            break
    else:
        raise AssertionError(f"no lock within {limit} cycles of the re-centring's start")
    states = changes([x.state for x in hist])
    assert states[:3] == [BAND, BIAS, TRIM] and states[-1] == TRACK, f"states {states}"
    band = [x for x in hist if x.state == BAND]
    trim = [x for x in hist if x.state == TRIM]
    # the output register follows the state one edge later
    assert all(not x.oe and not x.inj_en for x in band[1:]), "oe or injection on while counting"
    assert all(x.inj_en and not x.oe and not x.dual for x in trim[1:]), "trim search without injection"
    assert len({(x.bank, x.ndiv) for x in band[1:]}) == 1, "codes or N moved while counting"
    oe_low = next(i for i, x in enumerate(env.trace) if x.cycle == c0)
    before = env.trace[oe_low - 1]
    assert before.oe and before.state == TRACK, "the re-centring began outside lock"
    bias = [x for x in hist if x.state == BIAS]
    return dict(band=len(band), bias=len(bias), trim=len(trim), total=len(hist), counted=trim[1])


@cocotb.test()
async def recentre_temperature_drift(dut):
    """R32: locked at 16 in dual-edge mode, the ring slows as it heats (0.5 ppm a cycle) and the
    detector's null moves 0.8 ps per 1 % of it. Once the drift word has moved past the trigger's
    reset value (0.1 %) since the trim, the logic re-centres at a division boundary: oe low,
    injection off, the ring counted over T at the codes in use and the drift word corrected
    (base codes kept), injection on with tracking held and the entry's trim searched, then TRACK
    and lock again. The re-centring's length in reference cycles is printed."""
    env = Env(dut, seed=40)
    env.ring.ring.null_per_drift_s = -NULL_PS_PER_PCT * 1e-12 / 0.01
    table = env.ideal_table(ratios=(16, 12))
    await start_locked(env, table, 16, k=0, window=128, dual=1, skew=env.ideal_skew())
    trigger = await env.read(RECENTRE)
    assert trigger == round(RECENTRE_DRIFT_DEFAULT / RECENTRE_LSB), f"RECENTRE reads {trigger}"
    c_ramp = env.cycle
    n = await ramp_until(env, -5e-7, lambda: env.trace[-1].state != TRACK, 20_000)
    assert n is not None, "no re-centring within 20,000 cycles of the ramp"
    c0 = env.trace[-1].cycle
    ring_drift = env.ring.drift
    d_before = env.drift_now() * DRIFT_LSB
    assert env.trace[-1].state == BAND, f"left TRACK for state {env.trace[-1].state}"
    assert all(x.state == TRACK and x.locked for x in env.since(c_ramp)[:-1]), "lock lost in the ramp"
    dut._log.info("re-centring began %d cycles into the ramp: ring %+.3f %%, drift word %+.3f %% "
                  "(trigger %.4f %%)", n, 100 * ring_drift, 100 * d_before, 100 * trigger * RECENTRE_LSB)
    assert abs(d_before) > trigger * RECENTRE_LSB
    run = await recentre_run(env, c0)
    s = run["counted"]
    centred = env.error(16, s.bank, s.fine)
    dut._log.info("re-centring: counting %d cycles, trim search %d, oe low to lock %d reference "
                  "cycles (%.1f us); ring %+.4f %% from 16 f_ref after the count",
                  run["band"], run["trim"], run["total"], run["total"] * 4e-3, 100 * centred)
    assert abs(centred) <= 1.5 / T_BAND, f"count left the ring {100 * centred:+.4f} % off"
    # the twin's phases (model/loop.py, Logic) at the RTL's lengths
    twin = dict(band=Logic.COUNT_SETTLE + Logic.BAND_WINDOW + Logic.COUNT_TAIL, bias=Logic.BIAS_EDGES,
                trim=Logic.SEARCH_TRIALS * (128 + Logic.SEARCH_SETTLE) + Logic.SEARCH_TAIL)
    # BIAS waits for the conversion, which starts at the converter's next idle clock after the
    # drift load: one edge sooner than the twin's where the converter is idle at the load
    assert all(run[k] == v for k, v in twin.items() if k != "bias") and \
        twin["bias"] - 1 <= run["bias"] <= twin["bias"], f"RTL {run}, twin {twin}"
    e = await env.read_entry(16)
    assert all(e[k] == table[16][k] for k in ("bank", "fine", "gain", "step_up", "step_dn", "width")), e
    assert e["trim_found"]
    dut._log.info("trim at 16: %d tap %d before, %d tap %d after (%+.2f ps from the injection's zero "
                  "with the null moved %+.2f ps)", table[16]["trim"], table[16]["tap"], e["trim"], e["tap"],
                  env.null_error_ps(16, e["trim"], e["tap"]) + 1e12 * env.ring.ring.null_per_drift_s * ring_drift,
                  1e12 * env.ring.ring.null_per_drift_s * ring_drift)
    assert await env.read(RECENTRES) == 1 and await env.read(LOSSES) == 0
    assert await env.read(ERR) == 0
    c1 = env.cycle
    for _ in range(4 * 128):
        await env.next_sample()
    assert all(x.locked and x.oe and x.state == TRACK for x in env.since(c1)), "lock lost after"
    assert await env.read(RECENTRES) == 1, "a second re-centring with the drift still"


@cocotb.test()
async def recentre_disabled(dut):
    """RECENTRE = 0: a 1.5 % ramp of the ring in TRACK never re-centres; lock and oe hold."""
    env = Env(dut, seed=41)
    table = env.ideal_table(ratios=(16,))
    await start_locked(env, table, 16, k=0, window=128, dual=1, skew=env.ideal_skew())
    await env.write(RECENTRE, 0)
    assert await env.read(RECENTRE) == 0 and await env.read(ERR) == 0
    c0 = env.cycle
    n = await ramp_until(env, -7.5e-7, lambda: env.trace[-1].state != TRACK, 20_000)
    assert n is None, f"left TRACK {n} cycles into the ramp"
    for _ in range(2 * 128):
        await env.next_sample()
    moved = env.drift_now() * DRIFT_LSB
    dut._log.info("ring %+.3f %%, drift word %+.3f %%, no re-centring", 100 * env.ring.drift, 100 * moved)
    assert abs(moved) > 0.012
    assert all(x.state == TRACK and x.locked and x.oe for x in env.since(c0)), "lock or oe lost"
    assert await env.read(RECENTRES) == 0


@cocotb.test()
async def recentre_hop_waits(dut):
    """A RATIO write while the re-centring counts waits: N stays 16 through the count and the
    trim search, the trim found is stored for 16, and the loop takes ratio 12 before INJECT and
    locks there."""
    env = Env(dut, seed=42)
    table = env.ideal_table(ratios=(16, 12))
    await start_locked(env, table, 16, k=0, window=128, dual=1, skew=env.ideal_skew())
    n = await ramp_until(env, -5e-7, lambda: env.trace[-1].state != TRACK, 10_000)
    assert n is not None and env.trace[-1].state == BAND, "no re-centring"
    c0 = env.trace[-1].cycle
    # a trigger the drift has not passed: 12's trim, found at the warm start, is kept after the hop
    await env.write(RECENTRE, round(0.005 / RECENTRE_LSB))
    for _ in range(300):
        await env.next_sample()
    await env.write(RATIO, 12)
    n = await env.wait_for(lambda s: s.state == TRACK and s.locked and s.oe, 20_000)
    assert n is not None, "no lock after the re-centring"
    hist = env.since(c0)
    states = changes([x.state for x in hist])
    assert states[:3] == [BAND, BIAS, TRIM], f"states {states}"
    last_trim = max(i for i, x in enumerate(hist) if x.state == TRIM)
    assert all(x.ndiv == 16 for x in hist[:last_trim + 2]), "N moved before the trim search ended"
    assert hist[-1].ndiv == 12 and TRIM not in states[3:], f"states after the trim {states[3:]}"
    e16 = await env.read_entry(16)
    assert e16["trim_found"]
    assert await env.read(STATUS) >> 9 & 0x1F == 12
    assert await env.read(RECENTRES) == 1 and await env.read(ERR) == 0
    dut._log.info("hop written 300 cycles into the count: N 12 %d cycles after the re-centring's "
                  "start, locked at 12 %d cycles after it; trim at 16 %d tap %d",
                  next(i for i, x in enumerate(hist) if x.ndiv == 12), len(hist), e16["trim"], e16["tap"])
    c1 = env.cycle
    for _ in range(3 * 128):
        await env.next_sample()
    assert all(x.locked and x.oe and x.ndiv == 12 for x in env.since(c1)), "lock lost at 12"


@cocotb.test()
async def recentre_null_drift(dut):
    """R32: the detector's null moves 0.8 ps per 1 % of the ring's drift. With RECENTRE = 0, a 3 %
    ramp leaves tracking parked off N f_ref where the moved null balances; writing the trigger's
    reset value then re-centres, and the count puts the ring within its resolution (one count in
    T) of N f_ref."""
    env = Env(dut, seed=43)
    env.ring.ring.null_per_drift_s = -NULL_PS_PER_PCT * 1e-12 / 0.01
    table = env.ideal_table(ratios=(16,))
    await start_locked(env, table, 16, k=0, window=128, dual=1, skew=env.ideal_skew())
    await env.write(RECENTRE, 0)
    n = await ramp_until(env, -1.2e-6, lambda: env.trace[-1].state != TRACK, 25_000)
    assert n is None, "left TRACK in the ramp"
    for _ in range(3000):
        await env.next_sample()
    tail = env.trace[-1024:]
    assert all(x.locked and x.oe for x in tail)
    parked = sum(env.error(16, x.bank, x.fine) for x in tail) / len(tail)
    null_ps = 1e12 * env.ring.ring.null_per_drift_s * env.ring.drift
    dut._log.info("ring %+.3f %%, null moved %+.2f ps: tracking alone parks the ring %+.4f %% from "
                  "16 f_ref (%.1f counts in T)", 100 * env.ring.drift, null_ps, 100 * parked,
                  parked * T_BAND)
    assert abs(parked) > 2.0 / T_BAND, f"tracking parked only {100 * parked:+.4f} % off"
    await env.write(RECENTRE, round(RECENTRE_DRIFT_DEFAULT / RECENTRE_LSB))
    n = await env.wait_for(lambda s: s.state == BAND, 200)
    assert n is not None, "no re-centring after the trigger's write"
    c0 = env.trace[-1].cycle
    run = await recentre_run(env, c0)
    centred = env.error(16, run["counted"].bank, run["counted"].fine)
    for _ in range(3000):
        await env.next_sample()
    tail = env.trace[-1024:]
    assert all(x.locked and x.oe and x.state == TRACK for x in tail)
    settled = sum(env.error(16, x.bank, x.fine) for x in tail) / len(tail)
    e = await env.read_entry(16)
    before = env.null_error_ps(16, table[16]["trim"], table[16]["tap"]) + null_ps
    after = env.null_error_ps(16, e["trim"], e["tap"]) + null_ps
    dut._log.info("re-centred in %d cycles: ring %+.4f %% from 16 f_ref after the count, %+.4f %% "
                  "with tracking again (the count's residue and the trim's step); trim %d tap %d, "
                  "%+.2f ps from the injection's zero, was %d tap %d, %+.2f ps", run["total"],
                  100 * centred, 100 * settled, e["trim"], e["tap"], after, table[16]["trim"],
                  table[16]["tap"], before)
    assert abs(centred) <= 1.0 / T_BAND + 2 * table[16]["gain"] / 2**28, (
        f"count left the ring {100 * centred:+.4f} % off")
    assert abs(settled) < abs(parked), f"tracking went back to {100 * settled:+.4f} %"
    assert abs(after) < abs(before), f"the trim's null {after:+.2f} ps off, was {before:+.2f}"


async def shift_min_case(dut, expect_min):
    env = Env(dut, seed=44)
    await env.start()
    await env.release()
    least = int(dut.u_regs.TRACK_SHIFT_MIN.value)
    assert least == expect_min, f"TRACK_SHIFT_MIN is {least} in the RTL, {expect_min} expected"
    for k in range(least):
        before = await env.read(KGAIN)
        await env.write(KGAIN, k)
        assert await env.read(ERR) == E_KGAIN, f"KGAIN {k} below {least} not refused"
        assert await env.read(KGAIN) == before, f"KGAIN {k} replaced {before}"
        await env.write(ERR, 0xFFFF)
    for k in range(least, TRACK_SHIFT_MAX + 1):
        await env.write(KGAIN, k)
        assert await env.read(ERR) == 0 and await env.read(KGAIN) == k, f"KGAIN {k} refused"
    await env.write(KGAIN, TRACK_SHIFT_MAX + 1)
    assert await env.read(ERR) == E_KGAIN and await env.read(KGAIN) == TRACK_SHIFT_MAX
    dut._log.info("KGAIN: %s refused, %d to %d taken", list(range(least)) or "none", least, TRACK_SHIFT_MAX)


@cocotb.test()
async def track_shift_min(dut):
    """KGAIN refuses shifts below TRACK_SHIFT_MIN, which is the twin's (model/loop.py); every shift
    from it to 13 is taken. At today's value, 0, no shift lies below it: the refusal itself is the
    case track_shift_min_raised."""
    await shift_min_case(dut, TRACK_SHIFT_MIN)


@cocotb.test()
async def track_shift_min_raised(dut):
    """The logic built with TRACK_SHIFT_MIN = 3 (one line changed, in a build folder of its own):
    KGAIN 0, 1 and 2 are refused with the gain flag and the old value kept; 3 to 13 are taken."""
    await shift_min_case(dut, 3)
