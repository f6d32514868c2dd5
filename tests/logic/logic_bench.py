#!/usr/bin/env python3
import os
import shutil
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import logic_sim  # noqa: E402

# three simulator processes side by side unless told fewer: the machine's cores are shared
WORKERS = int(os.environ.get("KOKINJ_LOGIC_WORKERS") or 3)


def timed(case):
    t0 = time.time()
    ok, detail = logic_sim.run_case(None, case)
    return ok, detail, time.time() - t0


def main():
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            print(f"logic bench cannot run: {tool} is not installed", file=sys.stderr)
            return 2
    try:
        logic_sim.build()
    except Exception as exc:                     # the RTL does not compile
        print(f"logic bench cannot run: build failed: {exc}", file=sys.stderr)
        return 2
    cases = sys.argv[1:] or logic_sim.CASES
    unknown = [c for c in cases if c not in logic_sim.CASES]
    if unknown:
        print(f"logic bench: no such case {unknown}", file=sys.stderr)
        return 2
    failures, unstarted = 0, 0
    with ProcessPoolExecutor(WORKERS) as pool:
        for case, (ok, detail, seconds) in zip(cases, pool.map(timed, cases)):
            failures += not ok
            unstarted += detail == "no results file" or detail.startswith("simulator:")
            print(f"{case:30s} {'pass' if ok else 'FAIL'} {seconds:6.1f} s"
                  + ("" if ok else f"  {detail}"), flush=True)
    if unstarted == len(cases):
        print("logic bench cannot run: no case produced a result", file=sys.stderr)
        return 2
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
