import shutil

import pytest

import logic_sim


@pytest.fixture(scope="module")
def runner():
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed: the logic bench cannot run"
    return logic_sim.build()


@pytest.mark.parametrize("case", logic_sim.CASES)
def test_logic_case(runner, case):
    ok, detail = logic_sim.run_case(runner, case)
    assert ok, f"{case}: {detail}"
