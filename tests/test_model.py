import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
import control_timing  # noqa: E402
import failure_rate  # noqa: E402
from margins import sense  # noqa: E402

CASES = ROOT / "tests" / "cases"


# LINE MEASUREMENTS

def test_capacitance_of_a_known_line():
    time = np.linspace(0, 4e-9, 401)
    volts = 1.8 - 60e-6 * np.clip(time - 0.1e-9, 0, None) / 100e-15
    assert blocks.line_capacitance(time, volts, 60e-6, 1.8) == pytest.approx(100e-15, rel=1e-3)
    assert blocks.line_capacitance(time, volts, 30e-6, 1.8) == pytest.approx(50e-15, rel=1e-3)


def test_capacitance_of_a_line_that_never_falls():
    time = np.linspace(0, 4e-9, 401)
    with pytest.raises(sense.SimulationError):
        blocks.line_capacitance(time, np.full_like(time, 1.8), 60e-6, 1.8)


def test_rise_time_of_a_ramp():
    time = np.linspace(0, 4e-9, 401)
    volts = np.clip((time - 1e-9) / 0.3e-9, 0, 1) * 1.4
    assert blocks.rise_time(time, volts, 1.4) == pytest.approx(0.3e-9, rel=1e-3)
    with pytest.raises(sense.SimulationError):
        blocks.rise_time(time, 1.4 - volts, 1.4)


def test_current_table():
    voltage = np.linspace(0, 1.8, 65)
    current = 1e-4 * voltage / 1.8
    current[0] = -1e-322
    values = blocks.table(voltage, current, 1.8)
    assert values[0] == 0 and values[-1] == pytest.approx(1e-4)
    assert values[4] == pytest.approx(0.5e-4)
    with pytest.raises(blocks.BlockError):
        blocks.table(voltage, current - 1e-6, 1.8)


# FAILURE RATE ON THE MODEL

def extrapolate(tmp_path, margin0, margin1, samples=12):
    return blocks.run_model(tmp_path, None, [f"+samples={samples}", f"+margin0={margin0}",
                                             f"+margin1={margin1}"])


def test_failure_rate_known_tails(tmp_path):
    figures = extrapolate(tmp_path, "3,1", "1,1")
    assert figures["bit_fail_d0_log10"] == pytest.approx(np.log10(1.3499e-3), abs=2e-3)
    assert figures["bit_fail_d1_log10"] == pytest.approx(np.log10(0.158655), abs=2e-3)
    assert figures["bit_fail_log10"] == figures["bit_fail_d1_log10"]
    # one sample in 13 lies beyond 1.426 sigma
    assert figures["extrapolation_sigma"] == pytest.approx(1 - 1.4261, abs=2e-3)


def test_failure_rate_picks_the_worse_value_in_both_orders(tmp_path):
    first = extrapolate(tmp_path, "400,20", "340,19")
    second = extrapolate(tmp_path, "340,19", "400,20")
    assert first["bit_fail_log10"] == first["bit_fail_d1_log10"]
    assert second["bit_fail_log10"] == second["bit_fail_d0_log10"]
    assert first["bit_fail_log10"] == pytest.approx(second["bit_fail_log10"])
    # a far tail keeps its digits: Q(17.89) is about 10^-71.19
    assert first["bit_fail_log10"] == pytest.approx(-71.19, abs=0.02)
    assert first["array_fail_log10"] == pytest.approx(-71.19 + np.log10(256), abs=0.02)


def test_failure_rate_of_a_negative_margin(tmp_path):
    figures = extrapolate(tmp_path, "-1,1", "5,1")
    assert figures["bit_fail_log10"] == pytest.approx(np.log10(0.841345), abs=2e-3)
    assert figures["array_fail_log10"] == pytest.approx(0, abs=1e-6)


def test_failure_rate_garbled_margin(tmp_path):
    with pytest.raises(blocks.BlockError):
        extrapolate(tmp_path, "400", "340,19")
    with pytest.raises(blocks.BlockError):
        extrapolate(tmp_path, "400,0", "340,19")


def test_model_refuses_a_garbled_parameter_file(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.run_model(tmp_path, CASES / "model_params_garbled.txt", ["+march"])


def test_model_refuses_a_missing_parameter_file(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.run_model(tmp_path, tmp_path / "none.txt", ["+march"])


def test_model_typical_parameters_read_the_patterns(tmp_path):
    figures = blocks.run_model(tmp_path, ROOT / "model" / "typical.params", ["+march", "+replica"])
    assert figures["failures_fast"] == 0 and figures["failures_lv"] == 0
    assert figures["bits_read_fast"] == figures["bits_read_lv"] == 1792
    assert figures["replica_lv_over_fast"] > 1.5


def typical_parameters():
    params = {}
    for line in (ROOT / "model" / "typical.params").read_text().splitlines():
        if line.startswith("#"):
            continue
        name, mode, index, value = line.split()
        params[(name, int(mode), int(index))] = float(value)
    return params


def with_request_lead(tmp_path, lead_of_mode):
    """typical.params with the request outputs moved to act's path plus a lead of each mode."""
    params = typical_parameters()
    for mode in (0, 1):
        params[("t_request", mode, -1)] = params[("t_act", mode, -1)] + lead_of_mode(params, mode)
    path = tmp_path / "lead.params"
    blocks.write_params(params, path, "typical.params with a request lead of the test")
    return path


def rows_open(params, mode):
    return min(params[("t_dec", mode, -1)] - params[("t_wl_rise", mode, -1)] / 2,
               params[("t_rdec", mode, -1)] - params[("t_rwl_rise", mode, -1)] / 2)


def test_typical_parameters_follow_the_control_timing():
    # The logic bench checks the model's delays against the timing file, so typical.params must be
    # written again (make model-params) whenever that file changes.
    params = typical_parameters()
    timing = control_timing.read()
    for number, mode in enumerate(blocks.MODES):
        delays = control_timing.for_mode(timing, mode)
        assert params[("t_act", number, -1)] == pytest.approx(delays["act"] * 1e-9)
        assert params[("t_request", number, -1)] == pytest.approx(delays["request"] * 1e-9)
        assert params[("t_clear", number, -1)] == pytest.approx(delays["clear"] * 1e-9)
        assert params[("t_done_fall", number, -1)] > 0


def test_model_takes_the_request_that_the_rows_open_on(tmp_path):
    # act leads the requests by most of the time to the first word line
    path = with_request_lead(tmp_path, lambda params, mode: 0.8 * rows_open(params, mode))
    figures = blocks.run_model(tmp_path, path, ["+march"])
    assert figures["failures_fast"] == 0 and figures["failures_lv"] == 0


def test_model_misses_requests_later_than_the_rows(tmp_path):
    # the requests arrive once the read word line is fully up, so rows open on the last request
    path = with_request_lead(tmp_path, lambda params, mode: params[("t_dec", mode, -1)]
                             + params[("t_wl_rise", mode, -1)])
    figures = blocks.run_model(tmp_path, path, ["+march"])
    assert figures["failures_fast"] > 0 and figures["failures_lv"] > 0


# MISMATCH HEADER

def test_mismatch_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n.option seed=1 \n.param vdd=1.8\n")
    text = failure_rate.mismatch_header(header, 7)
    assert ".param MC_MM_SWITCH=1" in text and ".param MC_MM_SWITCH=0" not in text
    assert text.count(".option seed=") == 1 and ".option seed=7" in text
    with pytest.raises(blocks.BlockError):
        failure_rate.mismatch_header(CASES / "model_header_no_switch.spice", 7)
