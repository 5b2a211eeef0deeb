import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

_spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(logic_bench)


def read(name):
    return logic_bench.read_figures((CASES / name).read_text())


def test_good_log():
    figures, misses = read("logic_good.log")
    assert figures == {"failures": 11, "unknown_outputs": 0}
    assert len(misses) == 11
    assert misses[0] == "miss: 9366.728 ns: done rose with no access running"


def test_missing_figure():
    with pytest.raises(logic_bench.LogicError, match="no failures"):
        read("logic_missing.log")


def test_garbled_line():
    with pytest.raises(logic_bench.LogicError, match="FATAL"):
        read("logic_garbled.log")


def test_misses_without_failures():
    with pytest.raises(logic_bench.LogicError, match="listed 1 misses"):
        read("logic_uncounted.log")


def test_bench_compiles_on_the_control_timing(tmp_path):
    binary = logic_bench.compile_bench(tmp_path)
    assert binary.exists() and (tmp_path / "compile.log").read_text() == ""
