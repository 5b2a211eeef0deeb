import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, ROOT)
from layout.edge_wiring import (WiringError, main, read_core, read_extraction,  # noqa: E402
                                subtract, value)

CASES = os.path.join(os.path.dirname(__file__), "cases")
SCRIPT = os.path.join(ROOT, "layout", "edge_wiring.py")
CELL = os.path.join(CASES, "edge_bit.spice")


def case(name):
    return os.path.join(CASES, name)


def remainder(extraction="edge_core.spice"):
    core = read_core(case("edge_core.sp"))
    return subtract(core, read_extraction(case(extraction)), {"bit": read_extraction(CELL)})


def femto(farads):
    return farads * 1e15


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "core.sp"
    shutil.copy(case("edge_core.sp"), path)
    return path


# NUMBERS

def test_values_take_spice_suffixes():
    assert value("4f", "t") == pytest.approx(4e-15)
    assert value("1.296f", "t") == pytest.approx(1.296e-15)
    assert value("9.744e-17", "t") == pytest.approx(9.744e-17)
    assert value("2.5P", "t") == pytest.approx(2.5e-12)
    assert value("1meg", "t") == pytest.approx(1e6)


def test_a_value_with_a_unit_or_garbage_fails():
    for text in ("4fF", "abc", "1.2.3", ""):
        with pytest.raises(WiringError):
            value(text, "t")


# SUBTRACTION
# The cell case holds one read stack; the core case two of them, one with its word line on VSS,
# and the hand-worked remainders below.

def test_port_pairs_are_the_core_less_its_cells():
    pairs = remainder()["pairs"]
    assert femto(pairs[("RBL0", "RBL1")]) == pytest.approx(1.3)
    assert femto(pairs[("RWL0", "RBL0")]) == pytest.approx(0.02)
    assert femto(pairs[("RWL0", "VSS")]) == pytest.approx(0.1)
    assert femto(pairs[("RWL0", "VDDA")]) == pytest.approx(0.0, abs=1e-9)
    assert femto(pairs[("VDDA", "VSS")]) == pytest.approx(0.5)


def test_coupling_to_other_cells_inner_nodes_goes_to_vss():
    result = remainder()
    # RBL0: 2.4 - 0.4 to VSS, and 0.2 to the other cell's rx
    assert femto(result["pairs"][("RBL0", "VSS")]) == pytest.approx(2.2)
    # RBL1: 1.5 - (0.4 + 0.1 of its cell's RBL-RWL on VSS), and 0.06 to an unnamed node
    assert femto(result["pairs"][("RBL1", "VSS")]) == pytest.approx(1.06)
    assert femto(result["lumped"]["RBL0"]) == pytest.approx(0.2)
    assert femto(result["lumped"]["RBL1"]) == pytest.approx(0.06)


def test_inner_nodes_are_counted_and_what_cannot_be_placed_is_kept_apart():
    result = remainder()
    assert result["named"] == 2
    assert result["unnamed"] == 1
    # rx to rx 0.01; rx to VSS 0.08 in the core and in the cells
    assert femto(result["unplaced"]) == pytest.approx(0.01)
    # xc0_1's RWL-VSS falls away where the core ties RWL to VSS
    assert femto(result["shorted"]) == pytest.approx(0.6)


def test_negative_remainder_fails_and_names_the_pair():
    with pytest.raises(WiringError, match="RBL1-VSS -0.1400 fF"):
        remainder("edge_core_negative.spice")


def test_unknown_net_fails():
    with pytest.raises(WiringError, match="xc0_2_rx"):
        remainder("edge_core_unknown.spice")


def test_unreadable_line_fails():
    with pytest.raises(WiringError, match="cannot read"):
        read_extraction(case("edge_core_garbled.spice"))


# REWRITING

def test_section_is_rewritten_between_its_markers(netlist, capsys):
    before = netlist.read_text().splitlines()
    main(["edge_wiring.py", str(netlist), case("edge_core.spice"), CELL])
    after = netlist.read_text().splitlines()
    begin = after.index("* EDGE WIRING")
    end = after.index("* END EDGE WIRING")
    assert after[:begin] == before[:before.index("* EDGE WIRING")]
    assert after[end:] == ["* END EDGE WIRING", ".ends core"]
    written = [line for line in after[begin:end] if not line.startswith("*")]
    assert written == ["Crwl0_vss RWL0 VSS 0.100f",
                       "Crbl0_vss RBL0 VSS 2.200f",
                       "Crbl1_vss RBL1 VSS 1.060f",
                       "Cvdda_vss VDDA VSS 0.500f",
                       "Crbl0_rbl1 RBL0 RBL1 1.300f"]
    assert any("layout/edge_wiring.py" in line for line in after[begin:end])
    assert "left out under 0.05 fF: 2 pairs" in capsys.readouterr().out


def test_lvs_schematic_loses_only_the_capacitors(netlist):
    main(["edge_wiring.py", str(netlist), case("edge_core.spice"), CELL])
    lines = netlist.read_text().splitlines()
    removed = [line for line in lines if line[:1] in ("c", "C")]
    assert all(len(line.split()) == 4 and line.startswith("C") for line in removed)
    assert len(removed) == 5


def test_second_run_gives_the_same_file(netlist):
    main(["edge_wiring.py", str(netlist), case("edge_core.spice"), CELL])
    first = netlist.read_text()
    main(["edge_wiring.py", str(netlist), case("edge_core.spice"), CELL])
    assert netlist.read_text() == first


def test_failed_run_exits_non_zero_and_leaves_the_netlist(netlist):
    before = netlist.read_text()
    run = subprocess.run([sys.executable, SCRIPT, str(netlist), case("edge_core_negative.spice"),
                          CELL], capture_output=True, text=True)
    assert run.returncode == 1
    assert "RBL1-VSS" in run.stderr
    assert netlist.read_text() == before


def test_missing_extraction_fails(netlist, tmp_path):
    with pytest.raises(WiringError, match="missing extraction"):
        main(["edge_wiring.py", str(netlist), str(tmp_path / "core.spice"), CELL])
    with pytest.raises(WiringError, match="no extraction of bit"):
        main(["edge_wiring.py", str(netlist), case("edge_core.spice"), case("edge_core.spice")])


def test_missing_end_marker_fails(netlist):
    netlist.write_text(netlist.read_text().replace("* END EDGE WIRING\n", ""))
    with pytest.raises(WiringError, match="END EDGE WIRING"):
        main(["edge_wiring.py", str(netlist), case("edge_core.spice"), CELL])


def test_stray_line_in_the_section_fails(netlist):
    netlist.write_text(netlist.read_text().replace("Crbl1 RBL1 VSS 4f", "Rrbl1 RBL1 VSS 4"))
    with pytest.raises(WiringError, match="Rrbl1"):
        main(["edge_wiring.py", str(netlist), case("edge_core.spice"), CELL])
