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
