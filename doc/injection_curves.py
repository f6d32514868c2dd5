#!/usr/bin/env python3
import argparse
import math
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from plot_inputs import (FIGSIZE, ROOT, add_run_arguments, corner_file, finish, load_block_data,  # noqa: E402
                         read_json)

from model.figures import HOP_RATIOS  # noqa: E402
from model.loop import wrap_half  # noqa: E402

OUT = ROOT / "doc" / "injection_curves.png"
RATIO_COLOURS = {8: "tab:blue", 12: "tab:orange", 16: "tab:purple"}


def read_neutral(path):
    """The injection's neutral point per ratio from the model's hop figures beside the block data, where present."""
    if not path.exists():
        return {}
    nulls = read_json(path).get("hop_nulls", [])
    if not isinstance(nulls, list):
        raise SystemExit(f"{path}: hop_nulls garbled")
    neutral = {}
    for row in nulls:
        value = row.get("neutral_rad") if isinstance(row, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or row.get("ratio") not in HOP_RATIOS:
            raise SystemExit(f"{path}: hop_nulls garbled ({row!r})")
        neutral[row["ratio"]] = float(wrap_half(value))
    return neutral


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot of the injection curve beta(theta) at ratios 8, 12 and 16, "
                                                 "one panel per corner (block_data.json of the blocks bench, the "
                                                 "neutral points from model_figures.json beside it)")
    add_run_arguments(parser, OUT)
    args = parser.parse_args(argv)
    corners = {}
    for corner in args.corners:
        data = load_block_data(corner_file(args.run_dir, corner))
        corners[corner] = (data, read_neutral(corner_file(args.run_dir, corner, "model_figures.json")))

    fig, axes = plt.subplots(1, len(corners), figsize=FIGSIZE, sharey=True, squeeze=False)
    for ax, (corner, (data, neutral)) in zip(axes[0], corners.items()):
        for ratio, (theta, beta) in sorted(data.injection.samples.items()):
            colour = RATIO_COLOURS.get(ratio)
            # one sample past each end of the half period
            theta = [theta[-1] - math.pi, *theta, theta[0] + math.pi]
            beta = [beta[-1], *beta, beta[0]]
            ax.plot(theta, beta, ".-", color=colour, ms=4, lw=1, label=f"N = {ratio}")
            if ratio in neutral:
                ax.plot([neutral[ratio]], [data.injection.beta(neutral[ratio], ratio)], "o", mfc="none", ms=8,
                        color=colour)
        if neutral:
            ax.plot([], [], "o", mfc="none", ms=8, color="grey", label="neutral point: holds the ring at N f_ref")
        ax.axhline(0, color="grey", lw=0.5)
        ax.set_xlim(-0.5 * math.pi, 0.5 * math.pi)
        ax.set_title(f"{corner}, pulse width {data.injection.width_ps:.0f} ps"
                     + ("" if neutral else ",\nneutral points not marked (no hop figures)"), fontsize=8)
        ax.grid(True, lw=0.3)
    axes[0][0].set_ylabel("beta: retard of the ring by the pulse (rad)")
    axes[0][-1].legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    fig.supxlabel("theta: ring phase at the pulse centre (rad)", fontsize=10, y=0.04)
    fig.suptitle("kokinj injection curves beta(theta), pi-periodic, samples folded into one half period",
                 fontsize=9)
    finish(fig, "injection_curves.py", args.run, args.out)
    print(f"wrote {args.out} ({', '.join(corners)})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
