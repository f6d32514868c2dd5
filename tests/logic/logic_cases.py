"""cocotb cases for kokinj_logic around the behavioural ring of ring_model. Every case has a
fixed seed and is bounded by reference-cycle counts; a case fails on its first broken
expectation."""
import cocotb

from logic_env import (BAND, BIAS, COUNT, CTRL, DRIFT0_HI, DRIFT0_LO, E_KGAIN, E_RATIO,
                       E_TABLE_BUSY, E_WIDTH, E_WINDOW, EN, ERR, GWIN, INIT, INJECT,
                       KGAIN, LOSSES, MISSES, OFF, RATIO, TRACK, WARM, WIDTH, WINDOW, Env,
                       entry_addr, F_FINE)
from ring_model import expected_codes

RATIOS = range(8, 17)


def ideal_table(ring, drift_cal=0.0, ratios=RATIOS):
    return {n: ring.ideal_entry(n, drift_cal) for n in ratios}


def every_pair_sequence(start=16):
    """A walk through the ratios that takes every ordered pair exactly once (an Euler circuit
    of the complete directed graph on 8..16)."""
    succ = {n: [m for m in RATIOS if m != n] for n in RATIOS}
    stack, path = [start], []
    while stack:
        v = stack[-1]
        if succ[v]:
            stack.append(succ[v].pop())
        else:
            path.append(stack.pop())
    return path[::-1]


def in_band(hist):
    """Samples inside BAND, the output register's clock behind the state."""
    return [b for a, b in zip(hist, hist[1:]) if a.state == BAND and b.state == BAND]


def changes(values):
    return [v for i, v in enumerate(values) if i == 0 or v != values[i - 1]]


async def start_locked(env, table, ratio, drift=0.0, k=0, window=128, limit=600):
    """Warm start with the ring's drift preloaded as DRIFT0, and wait for lock."""
    env.ring.drift = drift
    await env.start()
    await env.warm_start(table, ratio=ratio, drift0=drift, k=k, window=window)
    n = await env.wait_for(lambda s: s.locked and s.oe, limit)
    assert n is not None, f"no lock within {limit} cycles of a warm start at {ratio}"
    return n


async def sample(env):
    return await env.next_sample()


def f0_now(env):
    v = int(env.dut.u_track.f0.value)
    return v - (1 << 20) if v & (1 << 19) else v


# ---------------------------------------------------------------------------------------------
@cocotb.test()
async def cold_start_to_lock(dut):
    """Cold start: band search on every ratio (oe low), the table filled and WARM set, then
    INJECT, TRACK and lock at the chosen ratio."""
    env = Env(dut, seed=1)
    env.ring.drift = 0.003
    await env.start()
    await env.write(CTRL, INIT)
    await env.write(KGAIN, 0)
    await env.write(WINDOW, 128)
    await env.write(GWIN, 3)
    await env.write(RATIO, 12)
    await env.write(CTRL, EN)
    await env.release()
    c0 = env.cycle
    n = await env.wait_for(lambda s: s.state == TRACK, 80_000)
    assert n is not None, "band search did not end within 80000 cycles"
    band = in_band(env.since(c0))
    assert band, "no band search"
    assert all(not s.oe and not s.inj_en for s in band), "oe or injection on during BAND"
    assert changes([s.ndiv for s in band]) == list(RATIOS), changes([s.ndiv for s in band])
    ctrl = await env.read(CTRL)
    assert ctrl == (EN | WARM), f"CTRL {ctrl:#x}: WARM not set by the search"
    t_long = 128 << 3
    for n_ in RATIOS:
        e = await env.read_entry(n_)
        b, fine = e["bank"], e["fine"]
        err = env.ring.error(n_, b, fine)
        assert abs(err) < 1 / 256 + 1.5e-3, f"N={n_}: band search landed {100 * err:+.2f} % off"
        # what counting over t_long measures, and its resolution (+-1 count at each end)
        f = env.ring.freq
        fr = n_ * env.ring.f_ref
        span = (f(b, 0) - f(b, 1023)) / fr
        gain = span / 1023 * 2**28
        tol = 2 / (t_long * span) + 1e-3
        dut._log.info("N=%d %s landed %+.3f %%, gain %.3f of its measure (+-%.3f)", n_, e,
                      100 * err, e["gain"] / gain, tol)
        assert abs(e["gain"] / gain - 1) <= tol, f"N={n_}: fine gain {e['gain']} against {gain:.0f}"
        for key, nb in (("step_up", b + 1), ("step_dn", b - 1)):
            dstep = abs(f(b, fine) - f(nb, fine)) / fr
            step = 4 * 1023 * dstep / span
            tol_s = 2 / (t_long * dstep) + tol
            assert abs(e[key] / step - 1) <= tol_s, (
                f"N={n_}: {key} {e[key]} against {step:.0f} (+-{tol_s:.2f})")
    n = await env.wait_for(lambda s: s.locked and s.oe, 20_000)
    assert n is not None, "no lock within 20000 cycles of TRACK"
    s = env.trace[-1]
    assert s.ndiv == 12 and s.state == TRACK
    err = env.ring.error(12, s.bank, s.fine)
    assert abs(err) < 2e-4, f"locked {100 * err:+.3f} % off centre"
    assert not any(x.locked for x in env.since(c0) if x.state != TRACK)


@cocotb.test()
async def warm_start(dut):
    """The documented warm start: BIAS, INJECT, TRACK within 20 cycles of the release,
    bias_en and inj_en high, lock and oe one blanking plus one window later."""
    env = Env(dut, seed=2)
    await env.start()
    table = ideal_table(env.ring, ratios=(16, 8))
    await env.warm_start(table, ratio=16, k=0, window=128, width=5)
    released = env.cycle
    n_track = await env.wait_for(lambda s: s.state == TRACK, 20)
    assert n_track is not None, "no TRACK within 20 cycles of the release"
    seen = changes([s.state for s in env.since(released)])
    assert seen in ([OFF, BIAS, INJECT, TRACK], [BIAS, INJECT, TRACK]), seen
    n_lock = await env.wait_for(lambda s: s.locked and s.oe, 8 + 128 + 8)
    assert n_lock is not None, "no lock one blanking and one window after TRACK"
    s = env.trace[-1]
    assert s.bias_en and s.inj_en and s.ndiv == 16 and s.w == 5 and s.trim == 8
    assert (s.bank, s.fine) == (table[16]["bank"], table[16]["fine"])
    hist = env.since(released + 1)

    def first(cond):
        return next(i + 1 for i, x in enumerate(hist) if cond(x))
    dut._log.info("rclk edges after the release: bias_en %d, state INJECT %d, inj_en %d, "
                  "state TRACK %d, locked %d, oe %d", first(lambda x: x.bias_en),
                  first(lambda x: x.state == INJECT), first(lambda x: x.inj_en),
                  first(lambda x: x.state == TRACK), first(lambda x: x.locked),
                  first(lambda x: x.oe))


@cocotb.test()
async def hop_every_pair(dut):
    """A hop between every ordered pair of ratios, with a drift held: each lands on its
    entry's base codes plus the drift converted by that entry's fine gain, within 0.05 % of
    N f_ref, and lock holds through every hop and the window after it."""
    env = Env(dut, seed=3)
    drift = 0.003
    table = ideal_table(env.ring)
    await start_locked(env, table, 16, drift=drift, window=64)
    seq = every_pair_sequence(16)
    pairs = set(zip(seq, seq[1:]))
    assert len(pairs) == 72 and len(seq) == 73
    worst = 0.0
    latency = []
    for a, b in zip(seq, seq[1:]):
        c0 = env.cycle
        await env.write(RATIO, b)
        n = await env.wait_for(lambda s: s.ndiv == b, 16)
        assert n is not None, f"hop {a}->{b}: N not applied within 16 cycles"
        latency.append(n)
        s = env.trace[-1]                               # the landing: N, bank, fine together
        bank, fine, _, _ = expected_codes(table[b], env.drift_now())
        assert s.bank == bank and abs(s.fine - fine) <= 3, (
            f"hop {a}->{b}: landed on {s.bank},{s.fine}, expected {bank},{fine}")
        err = env.ring.error(b, s.bank, s.fine)
        assert abs(err) < 5e-4, f"hop {a}->{b}: lands {100 * err:+.3f} % off"
        for _ in range(8 + 2 * 64 + 4):
            await sample(env)
        s = env.trace[-1]
        d = env.drift_now()
        bank, fine, _, _ = expected_codes(table[b], d)
        assert s.bank == bank and abs(s.fine - fine) <= 2, (
            f"hop {a}->{b}: settled on {s.bank},{s.fine}, expected {bank},{fine}")
        err = env.ring.error(b, s.bank, s.fine)
        worst = max(worst, abs(err))
        assert abs(err) < 5e-4, f"hop {a}->{b}: settled {100 * err:+.3f} % off"
        hist = env.since(c0)
        assert all(x.locked and x.oe and x.state == TRACK for x in hist), f"hop {a}->{b}: lock lost"
    assert await env.read(MISSES) == 0, "a count miss during the hops"
    assert await env.read(LOSSES) == 0
    dut._log.info("72 hops, worst settled error %.4f %%; codes out %s rclk edges after the "
                  "write edge", 100 * worst, sorted(set(latency)))


@cocotb.test()
async def refused_ratio_write(dut):
    """Ratio writes outside 8..16 in TRACK are refused: error flag set, old ratio kept, no hop."""
    env = Env(dut, seed=4)
    await start_locked(env, ideal_table(env.ring, ratios=(12, 16)), 12)
    assert await env.read(ERR) == 0
    before = env.trace[-1]
    c0 = env.cycle
    for bad in (7, 17, 0, 31, 0x10C):
        await env.write(RATIO, bad)
        await env.cycles(3)
        assert await env.read(ERR) & E_RATIO, f"ratio {bad} not flagged"
        assert await env.read(RATIO) == 12, f"ratio {bad} replaced the old ratio"
    await env.cycles(20)
    hist = env.since(c0)
    assert all(x.ndiv == 12 and x.state == TRACK and x.locked for x in hist)
    assert all((x.bank, x.fine) == (before.bank, before.fine) or abs(x.fine - before.fine) <= 3
               for x in hist)
    assert env.trace[-1].err == 1, "reg_err low with a flag set"
    # other refused settings raise their own flags
    await env.write(KGAIN, 14)
    await env.write(WINDOW, 63)
    flags = await env.read(ERR)
    assert flags & E_KGAIN and flags & E_WINDOW, f"ERR {flags:#x}"
    await env.write(ERR, 0x1FF)
    assert await env.read(ERR) == 0
    await env.cycles(2)
    assert env.trace[-1].err == 0, "reg_err stays high after the flags were cleared"
    await env.write(RATIO, 12)                          # same ratio: accepted, nothing moves
    await env.cycles(4)
    assert await env.read(ERR) == 0 and env.trace[-1].ndiv == 12


@cocotb.test()
async def refused_width_write(dut):
    """A width write in TRACK is refused and w stays; so is a table write to the entry in use,
    while another entry takes its write."""
    env = Env(dut, seed=5)
    table = ideal_table(env.ring, ratios=(16, 9))
    await start_locked(env, table, 16)
    assert env.trace[-1].w == 4
    c0 = env.cycle
    await env.write(WIDTH, 2)
    await env.cycles(3)
    assert await env.read(ERR) & E_WIDTH, "width write in TRACK not flagged"
    assert await env.read(WIDTH) == 4
    assert all(x.w == 4 for x in env.since(c0)), "w moved in TRACK"
    await env.write(entry_addr(16, F_FINE), 100)
    assert await env.read(ERR) & E_TABLE_BUSY, "write to the entry in use not flagged"
    assert await env.read(entry_addr(16, F_FINE)) == table[16]["fine"]
    await env.write(ERR, 0x1FF)
    await env.write(entry_addr(9, F_FINE), table[9]["fine"] + 1)
    assert await env.read(ERR) == 0
    assert await env.read(entry_addr(9, F_FINE)) == table[9]["fine"] + 1
    # outside injection the width is taken
    await env.write(CTRL, 0)
    n = await env.wait_for(lambda s: s.state == OFF, 4)
    assert n is not None
    await env.write(WIDTH, 2)
    await env.cycles(3)
    assert await env.read(ERR) == 0 and env.trace[-1].w == 2


async def ramp_until(env, rate, cond, limit):
    env.ring.drift_rate = rate
    for i in range(limit):
        await sample(env)
        if cond():
            env.ring.drift_rate = 0.0
            return i + 1
    env.ring.drift_rate = 0.0
    return None


@cocotb.test()
async def track_carry_and_hysteresis(dut):
    """Near the top of fine the drift carries one bank code up and the fine code down by the
    bank step; it comes back only 32 LSB lower; the same at the bottom; lock holds throughout
    and the ring's frequency barely moves at a carry."""
    env = Env(dut, seed=6)
    table = ideal_table(env.ring, ratios=(16,))
    e16 = table[16]
    g = e16["gain"] / 2**28
    for start_f0, direction in ((985, +1), (38, -1)):
        drift = (start_f0 - e16["fine"]) * g
        await start_locked(env, table, 16, drift=drift)
        c0 = env.cycle
        base = e16["bank"]
        # outwards, until the carry
        n = await ramp_until(env, direction * 2e-7, lambda: env.trace[-1].bank != base, 6000)
        assert n is not None, f"no carry ({direction:+d}) within 6000 cycles"
        f0 = f0_now(env)
        s, p = env.trace[-1], env.trace[-2]
        assert s.bank == base + direction
        if direction > 0:
            assert 4 * 991 <= f0 < 4 * 991 + 8, f"carried up at f0 {f0 / 4}"
        else:
            assert 4 * 32 - 8 < f0 <= 4 * 32, f"carried down at f0 {f0 / 4}"
        jump = env.ring.error(16, s.bank, s.fine) - env.ring.error(16, p.bank, p.fine)
        assert abs(jump) < 3 * g, f"carry moved the ring by {100 * jump:+.4f} %"
        # a little back: still carried (hysteresis)
        n = await ramp_until(env, -direction * 2e-7,
                             lambda: abs(f0_now(env) - 4 * (991 if direction > 0 else 32)) >= 4 * 24,
                             6000)
        assert n is not None
        assert env.trace[-1].bank == base + direction, "carry undone inside the hysteresis"
        # further back: the carry returns
        n = await ramp_until(env, -direction * 2e-7, lambda: env.trace[-1].bank == base, 6000)
        assert n is not None, "carry never returned"
        f0 = f0_now(env)
        if direction > 0:
            assert 4 * 959 - 8 < f0 <= 4 * 959, f"returned at f0 {f0 / 4}"
        else:
            assert 4 * 64 <= f0 < 4 * 64 + 8, f"returned at f0 {f0 / 4}"
        hist = env.since(c0)
        assert all(x.locked and x.state == TRACK for x in hist), "lock lost during carry"
        assert await env.read(MISSES) == 0


@cocotb.test()
async def track_fine_saturation(dut):
    """With no carry available the fine code stops at 1023 and stays there, the accumulator
    holds instead of winding up or wrapping, and one-sided signs with fine saturated end in a
    loss of lock (count still good)."""
    env = Env(dut, seed=7)
    table = ideal_table(env.ring, ratios=(16,))
    table[16]["step_up"] = 0
    g = table[16]["gain"] / 2**28
    drift = (1015 - table[16]["fine"]) * g
    await start_locked(env, table, 16, drift=drift)
    c0 = env.cycle
    env.ring.drift_rate = 2e-7
    d_hist, fines = [], []
    sat_at = None
    for i in range(8000):
        await sample(env)
        s = env.trace[-1]
        if s.state != TRACK:
            break
        d_hist.append(env.drift_now())
        fines.append(s.fine)
        if sat_at is None and s.fine == 1023:
            sat_at = len(fines) - 1
    env.ring.drift_rate = 0.0
    assert sat_at is not None, "fine never reached 1023"
    assert min(fines[sat_at:]) >= 1020, f"fine fell to {min(fines[sat_at:])} (wrap)"
    assert all(abs(b - a) <= 2**15 for a, b in zip(d_hist, d_hist[1:])), "accumulator jumped"
    # D stops where the wanted fine code passes 1023.5: o >= 4094 - 4F quarter LSBs
    gain = table[16]["gain"]
    d_limit = (4094 - 4 * table[16]["fine"]) * 32 * gain + 32 * gain
    lag = 25 * 2**15                                    # conversion lag at the full step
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
    """The accumulator stops at full scale, +-(2^31 - 1) x 2^-35, and never wraps."""
    env = Env(dut, seed=8)
    table = ideal_table(env.ring, ratios=(16,))
    table[16].update(gain=65535, step_up=0, step_dn=0)
    full = 2**31 - 1
    for sign in (+1, -1):
        await start_locked(env, table, 16, drift=0.0)
        await env.write(CTRL, 0)
        await env.cycles(2)
        du = (sign * (full - 200 * 2**15)) & 0xFFFF_FFFF
        await env.write(DRIFT0_LO, du & 0xFFFF)
        await env.write(DRIFT0_HI, du >> 16)
        await env.write(CTRL, EN | WARM)
        env.ring.offset = sign * 1.0                    # the detector says one thing only
        n = await env.wait_for(lambda s: s.state == TRACK, 40)
        assert n is not None
        d_hist = []
        for _ in range(400):
            await sample(env)
            d_hist.append(env.drift_now())
        assert all(sign * b >= sign * a for a, b in zip(d_hist, d_hist[1:])), "accumulator turned back"
        assert d_hist[-1] == sign * full, f"stopped at {d_hist[-1]}, not at full scale"
        assert all(abs(x) <= full for x in d_hist)
        reg = await env.read_drift()
        assert reg == sign * full, f"DRIFT reads {reg}"
        env.ring.offset = -sign * 1.0                    # and back, from the limit, smoothly
        for _ in range(50):
            await sample(env)
            d_hist.append(env.drift_now())
        steps = [b - a for a, b in zip(d_hist[-50:], d_hist[-49:])]
        assert all(x == -sign * 2**15 for x in steps[4:]), steps[:8]
        env.ring.offset = 0.0


@cocotb.test()
async def hop_mid_window(dut):
    """A hop half-way through a count window: the window is dropped, the windows restart after
    the blanking, no miss is counted and lock holds."""
    env = Env(dut, seed=9)
    table = ideal_table(env.ring)
    await start_locked(env, table, 8)
    lk = dut.u_lock
    for new in (16, 8, 13):
        while True:
            await sample(env)
            if int(lk.in_window.value) and int(lk.left.value) == 64:
                break
        count_before = int(lk.last_count.value)
        c0 = env.cycle
        await env.write(RATIO, new)
        n = await env.wait_for(lambda s: s.ndiv == new, 12)
        assert n is not None
        await sample(env)
        assert not int(lk.in_window.value), "windows not blanked after the hop"
        # the dropped window gives no result: last_count holds until a whole new window
        for _ in range(40):
            await sample(env)
            assert int(lk.last_count.value) == count_before, "the straddling window was judged"
        for _ in range(3 * 128 + 16):
            await sample(env)
        assert all(x.locked and x.state == TRACK for x in env.since(c0))
        assert await env.read(MISSES) == 0, "a miss counted across the hop"


@cocotb.test()
async def pullin_tail_after_hop(dut):
    """After a hop the ring is pulled in slowly, its signs one-sided for the whole first window
    while fine sits at its limit: that is pull-in, not loss of lock."""
    env = Env(dut, seed=10)
    table = ideal_table(env.ring)
    e12 = table[12]
    e12["step_up"] = 0
    g12 = e12["gain"] / 2**28
    drift = (1024.6 - e12["fine"]) * g12                # entry 12 wants fine 1025: saturated
    await start_locked(env, table, 16, drift=drift)
    env.ring.kick = 0.2
    env.ring.pullin_beta = 0.025
    env.ring.pullin_cycles = 140
    lk = dut.u_lock
    c0 = env.cycle
    await env.write(RATIO, 12)
    n = await env.wait_for(lambda s: s.ndiv == 12, 12)
    assert n is not None
    # the first (pull-in) window
    while not int(lk.in_window.value):
        await sample(env)
    while int(lk.left.value) != 0:
        await sample(env)
    sat_hi = int(dut.u_track.sat_hi.value)
    await sample(env)
    first_e = int(lk.last_early.value)
    assert sat_hi and first_e >= 120, (
        f"case not as meant: first window early {first_e}/128, fine saturated {sat_hi}")
    log = []
    for _ in range(4 * 128):
        await sample(env)
        if int(lk.last_cycle.value):
            log.append((int(lk.cnt.value), int(lk.e_final.value), int(dut.u_track.sat_hi.value)))
    dut._log.info("windows after the pull-in window (count, early, sat_hi): %s", log)
    hist = env.since(c0)
    assert all(x.locked and x.oe and x.state == TRACK for x in hist), f"pull-in taken as loss: {log}"
    assert await env.read(LOSSES) == 0


async def forced_no_lock(env, mode, value, cycles):
    env.ring.mode = mode
    env.ring.beat = value
    await env.start()
    table = ideal_table(env.ring, ratios=(16,))
    await env.warm_start(table, ratio=16, k=0, window=128)
    c0 = env.cycle
    counts, earlies = [], []
    lk = env.dut.u_lock
    for _ in range(cycles):
        await sample(env)
        if int(lk.last_cycle.value):
            await sample(env)
            counts.append(int(lk.last_count.value))
            earlies.append(int(lk.last_early.value))
    hist = env.since(c0)
    return hist, counts, earlies


@cocotb.test()
async def beat_note_no_lock(dut):
    """A ring at N + 1/4 (outside both locking ranges, N and N + 1/2) beats: its signs balance but its count is
    wrong; no lock is declared, and two misses send the loop back to BAND."""
    env = Env(dut, seed=11)
    hist, counts, earlies = await forced_no_lock(env, "beat", 0.25 / 16, 1200)
    assert counts, "no window ended"
    assert any(32 <= e <= 96 for e in earlies), f"signs never balanced: {earlies}"
    assert all(abs(c - 128) >= 2 for c in counts), f"counts {counts}"
    assert not any(x.locked or x.oe for x in hist), "lock declared on a beat note"
    assert any(x.state == BAND for x in hist), "no return to BAND"


@cocotb.test()
async def half_ratio_no_lock(dut):
    """A ring locked at N + 1/2: alternating signs (balanced), count W + W/2N; no lock."""
    env = Env(dut, seed=12)
    hist, counts, earlies = await forced_no_lock(env, "half", 0.0, 1200)
    assert counts, "no window ended"
    assert all(e in (63, 64, 65) for e in earlies), f"signs not alternating: {earlies}"
    assert all(c in (131, 132, 133) for c in counts), f"counts {counts}"
    assert not any(x.locked or x.oe for x in hist), "lock declared at N + 1/2"
    assert any(x.state == BAND for x in hist), "no return to BAND"


@cocotb.test()
async def loss_and_relock(dut):
    """A drift step of 3 % (outside the locking range) at ratio 12: loss of lock after two
    count misses, oe low, band search of ratio 12 alone (other entries kept), then lock
    again on the new codes."""
    env = Env(dut, seed=13)
    table = ideal_table(env.ring)
    await start_locked(env, table, 12)
    c0 = env.cycle
    env.ring.drift += 0.03
    n = await env.wait_for(lambda s: not s.locked, 3 * 128 + 40)
    assert n is not None, "lock not lost within three windows"
    assert not env.trace[-1].oe
    n = await env.wait_for(lambda s: s.state == BAND, 4)
    assert n is not None, "no band search after the loss"
    n = await env.wait_for(lambda s: s.state == TRACK, 12_000)
    assert n is not None, "band search of one ratio did not end within 12000 cycles"
    band = in_band(env.since(c0))
    assert set(x.ndiv for x in band) == {12}, f"band search left ratio 12: {sorted(set(x.ndiv for x in band))}"
    assert all(not x.oe and not x.inj_en for x in band)
    for n_ in RATIOS:
        e = await env.read_entry(n_)
        if n_ != 12:
            assert e == table[n_], f"entry {n_} changed by the band search of 12"
    e = await env.read_entry(12)
    assert abs(env.ring.error(12, e["bank"], e["fine"])) < 1 / 256 + 1.5e-3
    n = await env.wait_for(lambda s: s.locked and s.oe, 20_000)
    assert n is not None, "no relock within 20000 cycles of TRACK"
    assert await env.read(LOSSES) == 1
