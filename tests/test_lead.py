import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import lead  # noqa: E402

TIMING = {"CLOCK_TO_ACT_FAST": 1.8, "CLOCK_TO_REQUEST_FAST": 2.1, "DONE_TO_CLEAR_FAST": 1.4,
          "CLOCK_TO_ACT_LV": 3.8, "CLOCK_TO_REQUEST_LV": 4.4, "DONE_TO_CLEAR_LV": 2.9,
          "LEAD_SS_FAST": 0.6, "LEAD_SS_LV": 1.4, "LEAD_FF_FAST": 0.2, "LEAD_FF_LV": 0.9,
          "CYCLE_FAST": 9.5, "CYCLE_LV": 19.0, "DONE_FALL_FAST": 8.6, "DONE_FALL_LV": 17.0,
          "FF_CLOCK_TO_ACT_FAST": 0.6, "FF_CLOCK_TO_REQUEST_FAST": 0.9, "FF_DONE_TO_CLEAR_FAST": 0.4,
          "FF_CLOCK_TO_ACT_LV": 0.9, "FF_CLOCK_TO_REQUEST_LV": 1.0, "FF_DONE_TO_CLEAR_LV": 0.6}


# the library's lead wins at ss, the fast harness's own difference at ff in fast mode (0.3,
# where the slow harness's would be 0.3 too), and the library's again at ff in low-voltage
# mode, where the fast harness leads by 0.1 against the slow one's 0.6
@pytest.mark.parametrize("process, mode, expected", [
    ("ss", "fast", 0.6), ("ss", "lv", 1.4), ("ff", "fast", 0.3), ("ff", "lv", 0.9)])
def test_lead_takes_larger(process, mode, expected):
    assert lead.lead_ns(TIMING, process, mode) == pytest.approx(expected)


def test_lead_needs_ss_or_ff():
    with pytest.raises(lead.LeadError):
        lead.lead_ns(TIMING, "tt", "fast")


def test_lead_needs_a_mode():
    with pytest.raises(ValueError):
        lead.lead_ns(TIMING, "ss", "slow")


# at ff the fast harness's difference is taken, not the slow one's
def test_lead_at_ff_takes_the_fast_harness():
    timing = dict(TIMING, LEAD_FF_LV=0.2)
    assert lead.lead_ns(timing, "ff", "lv") == pytest.approx(0.2)
    assert lead.lead_ns(timing, "ss", "lv") == pytest.approx(1.4)
    timing["FF_CLOCK_TO_REQUEST_LV"] = 1.3
    assert lead.lead_ns(timing, "ff", "lv") == pytest.approx(0.4)
