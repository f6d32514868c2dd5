import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import cpu_by_bench  # noqa: E402


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_runs_are_summed_per_bench_and_corner(tmp_path):
    write(tmp_path / "loop" / "tt" / "deck_cpu.csv", "a,60\nb,30.5\n")
    write(tmp_path / "loop" / "tt" / "cycles" / "deck_cpu.csv", "cycles,120\n")
    write(tmp_path / "loop" / "ss" / "deck_cpu.csv", "a,6\n")
    write(tmp_path / "duty" / "ff" / "w" / "x" / "deck_cpu.csv", "seed_1,12\n")
    totals = cpu_by_bench.cpu_by_bench(tmp_path)
    assert totals[("loop", "tt")] == (3, 210.5)
    assert totals[("loop", "ss")] == (1, 6.0)
    assert totals[("duty", "ff")] == (1, 12.0)
    text = cpu_by_bench.table(totals)
    assert "| loop | tt | 3 | 3.5 |" in text and text.splitlines()[-1] == "| all | | 5 | 3.8 |"


@pytest.mark.parametrize("row", ["a;60\n", "a,sixty\n", ",60\n", "a,-1\n", "a,nan\n"])
def test_a_garbled_row_fails(tmp_path, row):
    write(tmp_path / "loop" / "tt" / "deck_cpu.csv", row)
    with pytest.raises(ValueError):
        cpu_by_bench.cpu_by_bench(tmp_path)


def test_no_logs_fails(tmp_path):
    with pytest.raises(ValueError):
        cpu_by_bench.cpu_by_bench(tmp_path)
    assert cpu_by_bench.main([str(tmp_path / "missing")]) == 1
