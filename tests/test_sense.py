import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from margins import sense  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.35
NAMES = ["v(sae)", "v(rbl0)", "v(xd0.xsa.sp)", "v(xd0.xsa.sn)", "v(xd1.xsa.sp)",
         "v(xd1.xsa.sn)", "v(q0)", "v(q1)", "v(vt)"]


def comparator(offsets, log=None):
    def decide(differentials):
        if log is not None:
            log.append(list(differentials))
        return [1 if value > offset else 0 for value, offset in zip(differentials, offsets)]
    return decide


# MARGIN ARITHMETIC

def test_margins_known_answer():
    margin0, margin1 = sense.margins_mv((0.90, 1.10), (1.40, 1.10), 0.0)
    assert margin0 == pytest.approx(200.0)
    assert margin1 == pytest.approx(300.0)


def test_positive_offset_moves_margins_by_exactly_its_size():
    base0, base1 = sense.margins_mv((0.90, 1.10), (1.40, 1.10), 0.0)
    margin0, margin1 = sense.margins_mv((0.90, 1.10), (1.40, 1.10), 0.012)
    assert margin0 - base0 == pytest.approx(12.0)
    assert margin1 - base1 == pytest.approx(-12.0)


def test_negative_offset_moves_margins_the_other_way():
    margin0, margin1 = sense.margins_mv((0.90, 1.10), (1.40, 1.10), -0.030)
    assert margin0 == pytest.approx(170.0)
    assert margin1 == pytest.approx(330.0)


# OFFSET SEARCH

@pytest.mark.parametrize("offsets", [(0.0073, -0.0231), (-0.0231, 0.0073)])
def test_bisection_finds_known_offsets_in_both_orders(offsets):
    log = []
    found = sense.bisect_offsets(comparator(offsets, log), 2, 0.064, 6)
    resolution = 2 * 0.064 / 2 ** 6
    for value, offset in zip(found, offsets):
        assert abs(value - offset) <= resolution / 2 + 1e-12
    assert len(log) == 6


def test_bisection_widens_past_its_bracket():
    found = sense.bisect_offsets(comparator((0.150, -0.100)), 2, 0.064, 6)
    assert found[0] == pytest.approx(0.150, abs=0.001 + 1e-12)
    assert found[1] == pytest.approx(-0.100, abs=0.001 + 1e-12)


def test_bisection_gives_up_on_an_absurd_offset():
    with pytest.raises(sense.SimulationError):
        sense.bisect_offsets(comparator((0.9,)), 1, 0.064, 6)


def test_bisection_rejects_a_short_answer():
    with pytest.raises(sense.SimulationError):
        sense.bisect_offsets(lambda values: [1], 2, 0.064, 6)


def test_decision_follows_the_falling_output():
    assert sense.decision(1.30, 0.05, VDD) == 1
    assert sense.decision(0.05, 1.30, VDD) == 0
    assert sense.decision(1.298, 1.221, VDD) == 1
    assert sense.decision(1.221, 1.298, VDD) == 0
    assert sense.decision(1.288, 1.338, VDD) == 0


def test_decision_counts_a_tie_as_zero():
    assert sense.decision(1.256, 1.256, VDD) == 0


def test_decision_fails_when_the_amp_never_fired():
    with pytest.raises(sense.AmpStalled):
        sense.decision(1.34, 1.35, VDD)


# WAVEFORMS

def test_crossing_interpolates_and_tells_edges_apart():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 0.0, 1.0, 1.0, 0.0])
    assert sense.crossing(time, values, 0.25, rising=True) == pytest.approx(1.25)
    assert sense.crossing(time, values, 0.25, rising=False) == pytest.approx(3.75)
    with pytest.raises(sense.SimulationError):
        sense.crossing(time, values, 1.5, rising=True)


def test_replay_window_starts_at_zero():
    time = np.linspace(0, 4e-9, 41)
    values = time * 1e9
    window, volts = sense.replay_window(time, values, 2e-9, 0.2e-9, 1e-9)
    assert window[0] == 0.0
    assert window[-1] == pytest.approx(1.2e-9)
    assert volts[0] == pytest.approx(1.8)
    assert volts[-1] == pytest.approx(3.0)


def test_read_figures_known_answer():
    figures = sense.read_figures(sense.read_waves(CASES / "sense_read.txt", NAMES), VDD)
    assert figures["sae_rise"] == pytest.approx(1.1e-9)
    assert figures["sae_fall"] == pytest.approx(3.1e-9)
    assert figures["sampled0"] == pytest.approx((0.90, 1.10))
    assert figures["sampled1"] == pytest.approx((1.40, 1.05))
    assert figures["reference"] == pytest.approx(1.075)
    assert figures["swing_mv"] == pytest.approx(550.0)
    assert figures["headroom_mv"] == pytest.approx(300.0)
    assert figures["latched0"] and figures["latched1"]


def test_headroom_takes_the_lower_reference_in_both_orders():
    swapped = sense.read_figures(sense.read_waves(CASES / "sense_read_swapped.txt", NAMES), VDD)
    assert swapped["sampled0"][1] == pytest.approx(1.05)
    assert swapped["headroom_mv"] == pytest.approx(300.0)


def test_a_late_latch_is_reported():
    figures = sense.read_figures(sense.read_waves(CASES / "sense_read_late.txt", NAMES), VDD)
    assert not figures["latched0"]
    assert figures["latched1"]


def test_sae_that_never_falls_with_an_unlatched_output_fails():
    with pytest.raises(sense.SimulationError):
        sense.read_figures(sense.read_waves(CASES / "sense_read_stuck_unlatched.txt", NAMES), VDD)


# the read run may end once both outputs hold their bits, before SAE falls
def test_a_run_ending_with_sae_high_and_both_outputs_latched_has_no_fall():
    figures = sense.read_figures(sense.read_waves(CASES / "sense_read_stuck.txt", NAMES), VDD)
    assert figures["sae_fall"] is None
    assert figures["latched0"] and figures["latched1"]


@pytest.mark.parametrize("name", ["sense_garbled.txt", "sense_truncated.txt", "sense_nan.txt",
                                  "sense_empty.txt", "sense_missing.txt"])
def test_bad_simulator_output_fails(name):
    with pytest.raises(sense.SimulationError):
        sense.read_waves(CASES / name, NAMES)


def test_a_missing_vector_fails():
    with pytest.raises(sense.SimulationError):
        sense.read_waves(CASES / "sense_read.txt", NAMES + ["v(rblref)"])


def test_latched_bit_rejects_a_middle_level():
    assert sense.latched_bit(1.3, VDD) == 1
    assert sense.latched_bit(0.05, VDD) == 0
    assert sense.latched_bit(0.7, VDD) is None


# SLICE

@pytest.mark.parametrize("low_voltage", [False, True])
def test_slice_has_sixteen_amp_inputs_on_rblref(low_voltage):
    import sense as bench
    text = bench.deck("header.spice", "cells.spice", VDD, low_voltage, "slow")
    live = re.findall(r"^xd\d RBL\d RBLREF .* column$", text, re.M)
    others = re.findall(r"^xamp\d+ VDDA RBLREF .* senseamp$", text, re.M)
    assert len(live) + len(others) == 16
    assert len(re.findall(r"^xref\d+ .* refcell$", text, re.M)) == 16
    assert len(re.findall(r"^xrep\d+ .* replcell$", text, re.M)) == 16
    for column in (0, 1):
        assert len(re.findall(rf"^xc{column}r\d+ .* bitcell8t$", text, re.M)) == 16


@pytest.mark.parametrize("low_voltage", [False, True])
def test_slice_word_lines_come_from_the_decoder(low_voltage):
    import sense as bench
    text = bench.deck("header.spice", "cells.spice", VDD, low_voltage, "slow")
    assert re.search(r"^xdec .*\n\+ RWL0 .*\n\+ .*\n\+ RRWL REPEN VDD 0 decoder$", text, re.M)
    assert len(re.findall(r"^xo\d+ 0 RWL0 .* bitcell8t$", text, re.M)) == 14
    mode = "VDD" if low_voltage else "0"
    assert re.search(rf"^xlvbuf {mode} 0 0 VDD VDD LV ", text, re.M)
    replica = re.findall(r"^xrep(\d+) (\S+) (\S+) RBLREP VDDA 0 replcell$", text, re.M)
    assert [(w, d) for _, w, d in replica] == [("RRWL", "VDDA")] * 2 + [("RRWL", "REPEN")] * 8 + [("0", "VDDA")] * 6


# the stand-in takes the delays of the corner's library
@pytest.mark.parametrize("library", ["slow", "fast"])
@pytest.mark.parametrize("low_voltage", [False, True])
def test_slice_control_takes_the_library_delays(low_voltage, library):
    import control_timing
    import sense as bench
    delays = control_timing.for_library(control_timing.read(), "lv" if low_voltage else "fast",
                                        library)
    text = bench.deck("header.spice", "cells.spice", VDD, low_voltage, library)
    act = re.search(r"^\.model actreg d_dff\(.*reset_delay=(\d+)p rise_delay=(\d+)p", text, re.M)
    request = re.search(r"^\.model rdreg d_dff\(.* rise_delay=(\d+)p", text, re.M)
    assert int(act.group(1)) + 1 == pytest.approx(delays["clear"] * 1000, abs=0.5)
    assert int(act.group(2)) + 1 == pytest.approx(delays["act"] * 1000, abs=0.5)
    assert int(request.group(1)) + 1 == pytest.approx(delays["request"] * 1000, abs=0.5)


def test_slice_needs_a_known_library():
    import control_timing
    import sense as bench
    with pytest.raises(control_timing.TimingError):
        bench.deck("header.spice", "cells.spice", VDD, False, "typical")
