#!/usr/bin/env python3
import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop_run  # noqa: E402
from simulate import ROOT, Corner, Session  # noqa: E402

from model import width as width_rule  # noqa: E402

CASES = ROOT / "tests" / "cases" / "width_rule_measured.json"
# each process at its corner's supply and capacitor spread, at both ends of the temperature range
TEMPS = {"tt": (-40.0, 25.0, 125.0), "ss": (-40.0, 125.0), "ff": (-40.0, 125.0)}


def measure(process, temp, folder):
    base = Corner.from_limits(process)
    corner = Corner(f"{process}_{int(temp)}", base.process, base.vdd, temp, base.params)
    session = Session(folder=folder / corner.name, corner=corner)
    widths = loop_run.measure_widths(session)
    f, _ = loop_run.fixed_code_speed(session.worker("width_speed"))
    return {"process": process, "temp": temp, "widths_ps": [round(w, 2) for w in widths], "f_fixed_hz": round(f, -3)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="The width rule's runs and the logic's reset limits from them.")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "dev" / "width_limits")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--write", action="store_true", help=f"record the runs in {CASES.relative_to(ROOT)}")
    args = parser.parse_args(argv)
    jobs = [(p, t) for p, temps in TEMPS.items() for t in temps]
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        runs = list(pool.map(lambda job: measure(*job, args.folder), jobs))
    for run in runs:
        count = width_rule.speed_count(run["f_fixed_hz"])
        print(f"{run['process']} {run['temp']:+6.0f} C: ring {run['f_fixed_hz'] / 1e9:.3f} GHz at bank 0, fine 0, "
              f"speed count {count}, widths {' '.join(f'{w:.1f}' for w in run['widths_ps'])} ps")
    limits = width_rule.width_limits(runs)
    print("limits, code 0 first:", " ".join(str(v) for v in limits))
    print("swing over temperature:", " ".join(f"{100 * m:.1f} %" for m in width_rule.margins(runs)))
    if args.write:
        source = ("pulse chain (loop_run.measure_widths) and the whole deck at bank 0, fine 0, injection off "
                  "(loop_run.fixed_code_speed), each process at its corner's supply and capacitor spread "
                  "(benches/width_limits.py)")
        CASES.write_text(json.dumps({"source": source, "runs": runs}, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
