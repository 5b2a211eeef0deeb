import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import stimulus  # noqa: E402

BENCHES = ["pattern_fast", "pattern_lv", "access_fast", "access_lv", "energy", "leakage",
           "model_fast", "model_lv", "lead_fast", "lead_lv"]
POINT = re.compile(r"(\d+(?:\.\d+)?(?:e[+-]?\d+)?)n ")


# Points printed with too few digits once fell on one time, 50 ps apart, at a 9.7 ns cycle.
@pytest.mark.parametrize("bench", BENCHES)
def test_pwl_times_increase(bench):
    text, _ = stimulus.build(bench)
    sources = [line for line in text.splitlines() if line.startswith("v")]
    assert len(sources) == len(stimulus.PINS) + 4
    for line in sources:
        times = [float(value) for value in POINT.findall(line)]
        assert times, line
        assert all(later > earlier for earlier, later in zip(times, times[1:])), line.split()[0]


@pytest.mark.parametrize("bench", BENCHES)
def test_accesses_one_cycle_apart(bench):
    _, meta = stimulus.build(bench)
    accesses = meta["accesses"]
    for access, following in zip(accesses, accesses[1:]):
        gap = following["clk"] - access["clk"]
        assert gap >= access["period"] * (1 - 1e-9)


def test_cycles_come_from_the_timing_file():
    timing = stimulus.control_timing.read()
    assert stimulus.PERIOD["fast"] == pytest.approx(timing["CYCLE_FAST"] * 1e-9)
    assert stimulus.PERIOD["lv"] == pytest.approx(timing["CYCLE_LV"] * 1e-9)
