#!/usr/bin/env python3
import argparse
import math
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from plot_inputs import CORNER_COLOURS, FIGSIZE, ROOT, add_run_arguments, corner_file, finish, read_json  # noqa: E402

OUT = ROOT / "doc" / "tuning_curves.png"
F_LOW_HZ, F_HIGH_HZ = 2.0e9, 4.0e9
KEYS = ("bank", "f_fine0_hz", "f_fine1023_hz")


def measured(value):
    return value is not None and not isinstance(value, bool) and isinstance(value, (int, float)) \
        and math.isfinite(value)


def read_tuning(path):
    """Bank codes and both fine ends, the codes left unmeasured (NaN or null) dropped per end."""
    ring = read_json(path).get("ring")
    if not isinstance(ring, dict) or any(not isinstance(ring.get(key), list) for key in KEYS):
        raise SystemExit(f"{path}: ring.bank, ring.f_fine0_hz or ring.f_fine1023_hz missing")
    bank, *ends = (ring[key] for key in KEYS)
    if any(len(end) != len(bank) for end in ends):
        raise SystemExit(f"{path}: ring.bank and the frequency lists differ in length")
    if not all(measured(b) and b == int(b) for b in bank):
        raise SystemExit(f"{path}: ring.bank holds a value that is not a code")
    curves = {}
    for key, end in zip(KEYS[1:], ends):
        if any(v is not None and not isinstance(v, (int, float)) for v in end):
            raise SystemExit(f"{path}: ring.{key} holds a value that is not a number")
        points = [(int(b), v / 1e9) for b, v in zip(bank, end) if measured(v)]
        if not points:
            raise SystemExit(f"{path}: ring.{key} holds no measured code")
        curves[key] = points
    return curves


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot of the ring's free-running frequency over the bank code at "
                                                 "fine 0 and 1023, per corner (block_data.json of the blocks bench)")
    add_run_arguments(parser, OUT)
    args = parser.parse_args(argv)
    tuning = {corner: read_tuning(corner_file(args.run_dir, corner)) for corner in args.corners}

    fig, ax = plt.subplots(figsize=FIGSIZE)
    for corner, curves in tuning.items():
        colour = CORNER_COLOURS.get(corner)
        for key, style, fine in (("f_fine0_hz", "-", 0), ("f_fine1023_hz", "--", 1023)):
            bank, ghz = zip(*curves[key])
            ax.plot(bank, ghz, style, color=colour, marker=".", ms=3, lw=1, label=f"{corner}, fine {fine}")
    for limit in (F_LOW_HZ, F_HIGH_HZ):
        ax.axhline(limit / 1e9, color="black", lw=0.8, ls=":")
    ax.axhspan(F_LOW_HZ / 1e9, F_HIGH_HZ / 1e9, color="grey", alpha=0.12, lw=0,
               label="specification: 2.0 to 4.0 GHz")
    ax.set_xlabel("bank code")
    ax.set_ylabel("free-running frequency (GHz)")
    ax.set_xlim(0, 127)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    ax.set_title(f"kokinj ring tuning over the bank code at both fine ends, {', '.join(tuning)}", fontsize=9)
    finish(fig, "tuning_curves.py", args.run, args.out)
    print(f"wrote {args.out} ({', '.join(tuning)})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
