import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

_spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(flow_run)

GOOD_LOG = """[INFO ODB-0227] LEF file: sky130_fd_sc_hd.tlef
figure setup_slack 0.0063
figure hold_slack 0.2767
figure act_earliest 1.6772
figure act_latest 1.8537
figure requests_latest 2.1031
figure act_clear 1.3763
figure done_recovery_slack 0.4610
"""


def test_good_log():
    figures = flow_run.read_figures(GOOD_LOG, "ss_1v60")
    assert figures["act_latest"] == 1.8537
    assert figures["act_lead"] == pytest.approx(0.4259)


def test_garbled_figure():
    text = GOOD_LOG.replace("figure act_clear 1.3763", "figure act_clear 1.37e")
    with pytest.raises(flow_run.FlowError, match="cannot read"):
        flow_run.read_figures(text, "ss_1v60")


def test_missing_figure():
    text = GOOD_LOG.replace("figure requests_latest 2.1031\n", "")
    with pytest.raises(flow_run.FlowError, match="no requests_latest"):
        flow_run.read_figures(text, "ss_1v60")


def test_repeated_figure():
    with pytest.raises(flow_run.FlowError, match="twice"):
        flow_run.read_figures(GOOD_LOG + "figure hold_slack 0.1\n", "ss_1v60")


def test_untimed_figure():
    text = GOOD_LOG.replace("figure setup_slack 0.0063", "figure setup_slack 1000000000.0000")
    with pytest.raises(flow_run.FlowError, match="nothing was timed"):
        flow_run.read_figures(text, "ss_1v60")


def test_lead_shares():
    timing = {"LEAD_SS_FAST": 0.6, "LEAD_SS_LV": 1.2, "LEAD_FF_FAST": 0.2, "LEAD_FF_LV": 0.3}
    corners = {
        "ss_1v60": ("fast", "slow", {"act_lead": 0.3}),
        "ss_1v35": ("lv", "slow", {"act_lead": 0.9}),
        "ff_1v95": ("fast", "fast", {"act_lead": 0.1}),
        "ff_1v56": ("lv", "fast", {"act_lead": 0.12}),
    }
    shares = flow_run.lead_shares(corners, timing)
    assert shares["slow"] == pytest.approx(0.75)
    assert shares["fast"] == pytest.approx(0.5)


def test_lead_shares_need_both_roles():
    corners = {"ss_1v60": ("fast", "slow", {"act_lead": 0.3})}
    with pytest.raises(flow_run.FlowError, match="slow only"):
        flow_run.lead_shares(corners, {"LEAD_SS_FAST": 0.6})


HARNESS = {"CLOCK_TO_ACT_FAST": 1.94, "CLOCK_TO_REQUEST_FAST": 2.20, "DONE_TO_CLEAR_FAST": 1.49,
           "CLOCK_TO_ACT_LV": 4.01, "CLOCK_TO_REQUEST_LV": 4.57, "DONE_TO_CLEAR_LV": 3.15,
           "CYCLE_FAST": 9.7, "CYCLE_LV": 19.0, "DONE_FALL_FAST": 8.8, "DONE_FALL_LV": 16.89}
SLOW_CORNERS = [
    ("ss_1v60", ("fast", "slow", {"act_latest": 1.90, "requests_latest": 2.11, "act_clear": 1.43})),
    ("ss_1v35", ("lv", "slow", {"act_latest": 3.85, "requests_latest": 4.55, "act_clear": 3.05})),
    ("ff_1v95", ("fast", "fast", {"act_latest": 0.60, "requests_latest": 0.67, "act_clear": 0.44})),
]


# act and clear are worst in fast mode, the requests in low-voltage mode
@pytest.mark.parametrize("order", [1, -1])
def test_harness_headroom(order):
    headroom = flow_run.harness_headroom(dict(SLOW_CORNERS[::order]), HARNESS)
    assert headroom["act"] == pytest.approx(0.04)
    assert headroom["request"] == pytest.approx(0.02)
    assert headroom["clear"] == pytest.approx(0.06)


def test_harness_headroom_below_zero():
    corners = dict(SLOW_CORNERS)
    mode, role, figures = corners["ss_1v60"]
    corners["ss_1v60"] = (mode, role, dict(figures, act_latest=1.97))
    assert flow_run.harness_headroom(corners, HARNESS)["act"] == pytest.approx(-0.03)


def test_harness_headroom_needs_both_slow_libraries():
    corners = dict(SLOW_CORNERS[:1] + SLOW_CORNERS[2:])
    with pytest.raises(flow_run.FlowError, match="fast only"):
        flow_run.harness_headroom(corners, HARNESS)


def test_harness_headroom_needs_every_figure():
    corners = {"ss_1v60": ("fast", "slow", {"act_latest": 1.90, "requests_latest": 2.11}),
               "ss_1v35": SLOW_CORNERS[1][1]}
    with pytest.raises(flow_run.FlowError, match="no act_clear"):
        flow_run.harness_headroom(corners, HARNESS)


def test_harness_headroom_needs_the_harness_figures():
    timing = {name: value for name, value in HARNESS.items() if name != "DONE_TO_CLEAR_LV"}
    with pytest.raises(flow_run.FlowError, match="DONE_TO_CLEAR_LV"):
        flow_run.harness_headroom(dict(SLOW_CORNERS), timing)
