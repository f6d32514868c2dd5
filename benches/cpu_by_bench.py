#!/usr/bin/env python3
import argparse
import math
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from simulate import CPU_LOG  # noqa: E402


def read_log(path):
    """(deck, CPU seconds) rows of one run folder's deck_cpu.csv; a garbled row fails."""
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        deck, _, seconds = line.rpartition(",")
        try:
            value = float(seconds)
        except ValueError:
            value = math.nan
        if not deck or not math.isfinite(value) or value < 0:
            raise ValueError(f"{path}:{number}: not 'deck,seconds': {line!r}")
        rows.append((deck, value))
    return rows


def cpu_by_bench(spec):
    """{(bench, corner): (decks, CPU seconds)} from every deck_cpu.csv under a sign-off's spec folder
    (spec/BENCH/CORNER/...)."""
    totals = defaultdict(lambda: [0, 0.0])
    for path in sorted(spec.glob(f"*/*/**/{CPU_LOG}")):
        bench, corner = path.relative_to(spec).parts[:2]
        for _, seconds in read_log(path):
            totals[(bench, corner)][0] += 1
            totals[(bench, corner)][1] += seconds
    if not totals:
        raise ValueError(f"no {CPU_LOG} under {spec}")
    return {key: tuple(value) for key, value in totals.items()}


def table(totals):
    lines = ["| bench | corner | ngspice runs | ngspice core-min |", "|---|---|---|---|"]
    for (bench, corner), (decks, seconds) in sorted(totals.items()):
        lines.append(f"| {bench} | {corner} | {decks} | {seconds / 60:.1f} |")
    lines.append(f"| all | | {sum(d for d, _ in totals.values())} | {sum(s for _, s in totals.values()) / 60:.1f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="ngspice's CPU by bench and corner in a sign-off's run folders")
    parser.add_argument("spec", type=Path, nargs="?", default=Path("build/signoff/kokinj/spec"))
    args = parser.parse_args(argv)
    try:
        print(table(cpu_by_bench(args.spec)))
    except (OSError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
