import shutil
from concurrent.futures import ProcessPoolExecutor

import pytest

import logic_bench
import logic_sim


@pytest.fixture(scope="module")
def results():
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed: the logic bench cannot run"
    logic_sim.build()
    with ProcessPoolExecutor(logic_bench.WORKERS) as pool:
        return dict(zip(logic_sim.CASES, pool.map(logic_bench.timed, logic_sim.CASES)))


# listed misses (signoff/pending, logic_bench): each stays in, and passes the run when it fails
MISSES = {"warm_start": "the trim leaves 0.63 ps against a 0.6 ps detector sigma on the example ring, so the "
                        "first window after TRACK is one-sided and lock comes a window later than documented"}


@pytest.mark.parametrize("case", [pytest.param(c, marks=pytest.mark.xfail(strict=True, reason=MISSES[c]))
                                  if c in MISSES else c for c in logic_sim.CASES])
def test_logic_case(results, case):
    ok, detail, _ = results[case]
    assert ok, f"{case}: {detail}"
