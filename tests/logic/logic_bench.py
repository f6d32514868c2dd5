#!/usr/bin/env python3
"""The logic's bench: every cocotb case of kokinj_logic on Icarus, one line each, then
`failures = N` (the cases that failed) on the last line. It exits non-zero only when the
bench itself cannot run (no simulator, no compile, no case able to start); a case that
crashes or ends without a result counts as failed.

    python3 tests/logic/logic_bench.py
"""
import shutil
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import logic_sim  # noqa: E402


def main():
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            print(f"logic bench cannot run: {tool} is not installed", file=sys.stderr)
            return 2
    try:
        runner = logic_sim.build()
    except Exception as exc:                     # the RTL does not compile
        print(f"logic bench cannot run: build failed: {exc}", file=sys.stderr)
        return 2
    failures, unstarted = 0, 0
    for case in logic_sim.CASES:
        t0 = time.time()
        ok, detail = logic_sim.run_case(runner, case)
        failures += not ok
        unstarted += detail in ("no results file",) or detail.startswith("simulator:")
        print(f"{case:30s} {'pass' if ok else 'FAIL'} {time.time() - t0:6.1f} s"
              + ("" if ok else f"  {detail}"), flush=True)
    if unstarted == len(logic_sim.CASES):
        print("logic bench cannot run: no case produced a result", file=sys.stderr)
        return 2
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
