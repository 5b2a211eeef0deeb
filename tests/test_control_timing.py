import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import control_timing  # noqa: E402

VALUES = {"CLOCK_TO_ACT_FAST": 1.94, "CLOCK_TO_REQUEST_FAST": 2.20, "DONE_TO_CLEAR_FAST": 1.49,
          "CLOCK_TO_ACT_LV": 4.01, "CLOCK_TO_REQUEST_LV": 4.57, "DONE_TO_CLEAR_LV": 3.15,
          "HARNESS_MARGIN": 0.05, "HARNESS_MARGIN_SHARE": 0.03,
          "FF_CLOCK_TO_ACT_FAST": 0.59, "FF_CLOCK_TO_REQUEST_FAST": 0.67,
          "FF_DONE_TO_CLEAR_FAST": 0.44, "FF_CLOCK_TO_ACT_LV": 0.89,
          "FF_CLOCK_TO_REQUEST_LV": 1.01, "FF_DONE_TO_CLEAR_LV": 0.65,
          "LEAD_SS_FAST": 0.67, "LEAD_SS_LV": 1.43, "LEAD_FF_FAST": 0.21, "LEAD_FF_LV": 0.32,
          "CYCLE_FAST": 9.7, "CYCLE_LV": 19.0, "DONE_FALL_FAST": 8.8, "DONE_FALL_LV": 16.89}


def timing_text(values):
    return "\n".join("`define %s %g   // ns" % item for item in values.items()) + "\n"


@pytest.mark.parametrize("mode, library, expected", [
    ("fast", "slow", {"act": 1.94, "request": 2.20, "clear": 1.49, "cycle": 9.7, "done_fall": 8.8}),
    ("lv", "slow", {"act": 4.01, "request": 4.57, "clear": 3.15, "cycle": 19.0,
                    "done_fall": 16.89}),
    ("fast", "fast", {"act": 0.59, "request": 0.67, "clear": 0.44, "cycle": 9.7, "done_fall": 8.8}),
    ("lv", "fast", {"act": 0.89, "request": 1.01, "clear": 0.65, "cycle": 19.0,
                    "done_fall": 16.89}),
])
def test_for_library(mode, library, expected):
    assert control_timing.for_library(VALUES, mode, library) == expected


@pytest.mark.parametrize("mode", ["fast", "lv"])
def test_for_mode_is_the_slow_library(mode):
    assert control_timing.for_mode(VALUES, mode) == control_timing.for_library(VALUES, mode, "slow")


@pytest.mark.parametrize("mode, library", [("slow", "slow"), ("fast", "ff"), ("lv", "typical")])
def test_for_library_needs_a_mode_and_a_library(mode, library):
    with pytest.raises(control_timing.TimingError):
        control_timing.for_library(VALUES, mode, library)


def test_for_library_needs_the_fast_figures():
    values = {name: value for name, value in VALUES.items() if name != "FF_DONE_TO_CLEAR_LV"}
    assert control_timing.for_library(values, "lv", "slow")["clear"] == 3.15
    with pytest.raises(control_timing.TimingError, match="FF_DONE_TO_CLEAR_LV"):
        control_timing.for_library(values, "lv", "fast")


@pytest.mark.parametrize("process, expected", [
    ("tt", "slow"), ("ss", "slow"), ("sf", "slow"), ("fs", "slow"), ("ff", "fast")])
def test_library_of_process(process, expected):
    assert control_timing.library(process) == expected


def test_library_needs_a_known_process():
    with pytest.raises(control_timing.TimingError):
        control_timing.library("ff_hot")


def test_parse_reads_every_figure():
    assert control_timing.parse(timing_text(VALUES)) == VALUES


def test_parse_needs_the_fast_figures():
    values = {name: value for name, value in VALUES.items() if name != "FF_CLOCK_TO_ACT_FAST"}
    with pytest.raises(control_timing.TimingError, match="no FF_CLOCK_TO_ACT_FAST"):
        control_timing.parse(timing_text(values))


def test_parse_rejects_a_garbled_figure():
    text = timing_text(VALUES).replace("FF_CLOCK_TO_ACT_LV 0.89", "FF_CLOCK_TO_ACT_LV 0.8.9")
    with pytest.raises(control_timing.TimingError, match="cannot read"):
        control_timing.parse(text)


# shorter delays at the fast libraries, on the project's own file
@pytest.mark.parametrize("mode", ["fast", "lv"])
def test_fast_library_is_faster(mode):
    values = control_timing.read()
    slow = control_timing.for_library(values, mode, "slow")
    fast = control_timing.for_library(values, mode, "fast")
    for path in ("act", "request", "clear"):
        assert 0 < fast[path] < slow[path]
