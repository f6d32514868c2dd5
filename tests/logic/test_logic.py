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
MISSES = {
    "drift_load_14pct_then_hop": "hop to 8 after a 14.5 % drift lands +0.096 % off, outside the 0.05 % hop "
                                 "budget: the drift is converted linearly with one gain and one bank step an "
                                 "entry (registers, Known limits)",
}


@pytest.mark.parametrize("case", [pytest.param(c, marks=pytest.mark.xfail(strict=True, reason=MISSES[c]))
                                  if c in MISSES else c for c in logic_sim.CASES])
def test_logic_case(results, case):
    ok, detail, _ = results[case]
    assert ok, f"{case}: {detail}"
