import math

F_REF_HZ = 250e6
CODES = 8
SPEED_CYCLES = 4096       # the speed count's window, reference cycles
SPEED_DIVIDE = 16         # the divider's ratio during the speed count
LIMIT_SCALE = 16          # a limit register holds 16 x the speed count a unit of ratio
LIMIT_MAX = 0xFFFF

# The widest pulse, at the worst temperature, as a share of the output period: the injection curve
# reaches the half-turn fold at about 0.24 of it (notes/failures/settling-injection-near-reset.md,
# loop-bench-ss-pulse-width.md).
FRACTION = 0.22

# The logic's reset values (rtl/kokinj_regs.sv, WLIMIT_0), code 0 first: width_limits() on
# tests/cases/width_rule_measured.json
RESET_LIMITS = (4745, 6181, 7632, 9115, 10535, 12013, 13462, 14915)


def speed_count(f_fixed_hz):
    """div_clk edges that the logic counts over the speed window with the ring at f_fixed_hz."""
    f = float(f_fixed_hz)
    if not math.isfinite(f) or f <= 0:
        raise ValueError(f"ring frequency at the fixed code garbled: {f_fixed_hz}")
    return int(math.floor(f * SPEED_CYCLES / (SPEED_DIVIDE * F_REF_HZ)))


def checked_widths(widths):
    w = [float(x) for x in widths]
    if len(w) != CODES or not all(math.isfinite(x) and x > 0 for x in w):
        raise ValueError(f"pulse widths garbled: {widths}")
    if not all(b > a for a, b in zip(w, w[1:])):
        raise ValueError(f"pulse width does not grow with its code: {widths}")
    return w


def _dies(runs):
    """Runs grouped by process: {process: [(widths, f_fixed_hz), ...]} over its temperatures."""
    dies = {}
    for run in runs:
        f = float(run["f_fixed_hz"])
        speed_count(f)
        dies.setdefault(run["process"], []).append((checked_widths(run["widths_ps"]), f))
    if not dies:
        raise ValueError("no measured widths")
    return dies


def worst_products(runs):
    """For each code, the widest pulse a die makes anywhere in -40 to 125 C times the fastest its ring
    runs at the fixed code there, the largest over the processes: a die calibrated where its ring is
    fastest and used where its pulse is widest."""
    dies = _dies(runs)
    return [max(max(w[k] for w, _ in pairs) * 1e-12 * max(f for _, f in pairs) for pairs in dies.values())
            for k in range(CODES)]


def margins(runs):
    """For each code, the most that the swing over temperature adds on one die: its widest pulse times
    its fastest ring over its largest product at one temperature, less 1."""
    dies = _dies(runs)
    out = []
    for k in range(CODES):
        out.append(max(max(w[k] for w, _ in pairs) * max(f for _, f in pairs) / max(w[k] * f for w, f in pairs)
                       for pairs in dies.values()) - 1.0)
    return out


def width_limits(runs, fraction=FRACTION):
    """The eight limit registers, code 0 first, from runs measured on the pulse chain and on the ring at
    its fixed code ({process, temp, widths_ps, f_fixed_hz}, each process at both ends of its temperature
    range): code k fits ratio N when 16 c >= N limit[k], so that a pulse chosen anywhere stays within
    fraction of the output period everywhere."""
    if not 0 < fraction < 0.5:
        raise ValueError(f"fraction {fraction} out of range")
    limits = []
    for product in worst_products(runs):
        value = math.ceil(LIMIT_SCALE * SPEED_CYCLES / SPEED_DIVIDE * product / fraction)
        if value > LIMIT_MAX:
            raise ValueError(f"limit {value} does not fit its register")
        limits.append(value)
    return tuple(limits)


def choose(count, ratio, limits=RESET_LIMITS):
    """The logic's choice at one ratio: (code, over), the widest code k with 16 count >= ratio limit[k],
    or code 0 with over set when even code 0 does not fit."""
    if not 8 <= int(ratio) <= 16 or len(limits) != CODES:
        raise ValueError(f"ratio {ratio} or limits {limits} garbled")
    for k in reversed(range(CODES)):
        if LIMIT_SCALE * int(count) >= int(ratio) * int(limits[k]):
            return k, False
    return 0, True


def share(width_ps, ratio):
    """A pulse's width as a share of the output period at a ratio."""
    return float(width_ps) * 1e-12 * ratio * F_REF_HZ
