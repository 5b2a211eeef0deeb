import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")

sys.path.insert(0, str(ROOT / "benches"))
import control_timing  # noqa: E402

TIMING = control_timing.read()
FAST = control_timing.for_mode(TIMING, "fast")
LV = control_timing.for_mode(TIMING, "lv")

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)")
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
SIM_ARGS = re.compile(r"sim_args\s*=\s*\[([^\]]*)\]", re.IGNORECASE)
COSIM_MODEL = re.compile(r"^\.model\s+\S+\s+d_cosim\b", re.IGNORECASE | re.MULTILINE)


def read_figures(text, names):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = match.group(2)

    figures = {}
    for name in names:
        if name not in found:
            raise ValueError(f"no figure {name}")
        try:
            value = float(found[name])
        except ValueError:
            raise ValueError(f"figure {name} reads {found[name]!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"figure {name} reads {found[name]!r}")
        figures[name] = value
    return figures


def expand(deck, root=ROOT):
    # Project includes are inlined and $ROOT filled in, as in a signoff run deck.
    lines = []
    for line in deck.read_text().splitlines():
        match = INCLUDE.match(line)
        if match and not match.group(1).startswith(("/", "$")):
            lines.append(expand(root / match.group(1), root))
        else:
            lines.append(line)
    text = "\n".join(lines)
    return text.replace("$ROOT", str(root)).replace("$PDK_ROOT", PDK_ROOT)


def link_controls(text, folder):
    """Point every d_cosim model of a deck at a lowercase link in the run folder.

    ngspice lowercases strings in model cards, sim_args included, so a path with a capital
    letter is not found and the control is left without ports.
    """
    links = {}

    def relink(match):
        paths = [arg.strip().strip('"') for arg in match.group(1).split(",")]
        if len(paths) != 1 or not Path(paths[0]).is_absolute():
            pytest.fail(f"cannot link the control of {match.group(0)}")
        target = Path(paths[0])
        if not target.is_file():
            pytest.fail(f"no control at {target}")
        name = target.name.lower()
        if links.setdefault(name, target) != target:
            pytest.fail(f"two controls named {name}")
        link = folder / name
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(target)
        return f'sim_args=["./{name}"]'

    models = len(COSIM_MODEL.findall(text))
    text, count = SIM_ARGS.subn(relink, text)
    if count != models:
        pytest.fail(f"{models} d_cosim models but {count} sim_args")
    return text


def run_harness(folder, root=ROOT, control_file="ctrl_cosim.vvp"):
    """Run the control harness in folder, reaching the project through root; return the log."""
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    text = expand(CASES / "ctrl_harness.sp", root)
    text = text.replace("/build/rtl/ctrl_cosim.vvp", "/build/rtl/" + control_file)
    deck = link_controls(text, folder)
    (folder / "run.sp").write_text(deck + "\n")

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                         text=True, timeout=300)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log = run.stdout + run.stderr
    (folder / "run.log").write_text(log)
    print(f"ngspice CPU time {cpu:.2f} s, log in {folder}")

    if run.returncode != 0:
        pytest.fail(f"ngspice exited with {run.returncode}, see {folder / 'run.log'}")
    # A control that is not found is only a warning, and leaves the outputs at their reset.
    errors = [line for line in log.splitlines() if line.lstrip().lower().startswith("error")
              or "Unable to open" in line or "mismatched XSPICE" in line]
    if errors:
        pytest.fail("ngspice reported:\n" + "\n".join(errors))
    return log


# HARNESS RUN
@pytest.fixture(scope="module")
def control():
    for tool in ("ngspice", "iverilog", "vvp", "make"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    build = subprocess.run(["make", "-C", str(ROOT), "rtl"], capture_output=True, text=True)
    if build.returncode != 0:
        pytest.fail(f"make rtl failed:\n{build.stdout}{build.stderr}")


@pytest.fixture(scope="module")
def figures(control, tmp_path_factory):
    log = run_harness(tmp_path_factory.mktemp("ctrl_harness"))
    names = [
        "flags_reset", "address_reset", "data_reset",
        "flags_read", "address_read", "data_read",
        "flags_idle", "address_idle", "data_idle", "act_idle_max",
        "flags_write", "address_write", "data_write",
        "flags_fast", "address_fast", "data_fast",
        "flags_rereset", "address_rereset", "data_rereset",
        "act_rise_read", "rd_rise_read", "ra0_rise_read", "act_clear_read",
        "act_rise_write", "lv_rise_write", "wd14_rise_write", "act_clear_write",
        "act_rise_fast", "lv_fall_fast",
    ]
    values = read_figures(log, names)
    for name in names:
        if name.startswith(("act_", "rd_", "ra0_", "lv_", "wd14_")) and name != "act_idle_max":
            values[name] *= 1e9
    return values


# The project is reached through a link whose name has capitals, as in a clone under such a
# folder, and the run folder's name has capitals too.
@pytest.mark.parametrize("clone", ["Tickselect", "Clone With Capitals"])
def test_harness_runs_under_capitals(control, tmp_path, clone):
    folder = tmp_path / "CapitalRun"
    folder.mkdir()
    root = tmp_path / clone
    root.symlink_to(ROOT)
    log = run_harness(folder, root)
    values = read_figures(log, ["flags_read", "address_read", "act_rise_read"])
    assert values["flags_read"] == 1 + 2
    assert values["address_read"] == 5
    assert 0 < values["act_rise_read"] < 5e-9


def buffer_delay(figures):
    # Input and output kit buffers add to every edge, taken from the fast read.
    return figures["act_rise_read"] - FAST["act"]


# FLAGS WORD: act 1, rd 2, wr 4, lv 8
@pytest.mark.parametrize("step", ["reset", "rereset"])
def test_reset_clears_every_output(figures, step):
    assert figures[f"flags_{step}"] == 0
    assert figures[f"address_{step}"] == 0
    assert figures[f"data_{step}"] == 0


def test_read_registers_request(figures):
    assert figures["flags_read"] == 1 + 2
    assert figures["address_read"] == 5
    # write data is loaded in writes only
    assert figures["data_read"] == 0


def test_read_access_delay(figures):
    assert 0.05 < buffer_delay(figures) < 0.4


def test_ce_low_gives_no_access(figures):
    assert figures["act_idle_max"] < 0.1
    assert figures["flags_idle"] == 2
    assert figures["address_idle"] == 5
    assert figures["data_idle"] == 0


def test_low_voltage_write(figures):
    assert figures["flags_write"] == 1 + 4 + 8
    assert figures["address_write"] == 10
    assert figures["data_write"] == 0x5A3C
    delay = figures["act_rise_write"] - buffer_delay(figures)
    assert delay == pytest.approx(LV["act"], abs=0.05)


def test_fast_mode_after_low_voltage(figures):
    assert figures["flags_fast"] == 1 + 2
    assert figures["address_fast"] == 3
    assert figures["data_fast"] == 0x5A3C
    assert figures["act_rise_fast"] == pytest.approx(figures["act_rise_read"], abs=0.03)


# the clear of a low-voltage write takes the low-voltage figure
@pytest.mark.parametrize("access, timing", [("read", FAST), ("write", LV)])
def test_done_clears_act(figures, access, timing):
    delay = figures[f"act_clear_{access}"] - buffer_delay(figures)
    assert delay == pytest.approx(timing["clear"], abs=0.05)


# act leads every request output by the routed figures. The harness's output buffers drive
# unequal loads (20 fF on act, 5 fF or none on the others), which takes up to 0.1 ns off the lead.
@pytest.mark.parametrize("act, other, timing", [
    ("act_rise_read", "rd_rise_read", FAST),
    ("act_rise_read", "ra0_rise_read", FAST),
    ("act_rise_write", "lv_rise_write", LV),
    ("act_rise_write", "wd14_rise_write", LV),
    ("act_rise_fast", "lv_fall_fast", FAST),
])
def test_act_leads_by_routed_figure(figures, act, other, timing):
    lead = figures[other] - figures[act]
    assert lead == pytest.approx(timing["request"] - timing["act"], abs=0.1)


# FIGURE READER
def test_reader_takes_figures():
    text = (CASES / "ctrl_figures_good.log").read_text()
    values = read_figures(text, ["flags_read", "act_rise_read", "act_clear_read"])
    assert values == {"flags_read": 3.0, "act_rise_read": 1.196541e-09,
                      "act_clear_read": 3.391155e-10}


@pytest.mark.parametrize("name", ["flags_read", "act_rise_read", "act_clear_read", "act_rise_fast"])
def test_reader_rejects_garbled_log(name):
    text = (CASES / "ctrl_figures_garbled.log").read_text()
    with pytest.raises(ValueError):
        read_figures(text, [name])


# HARNESS ON THE FAST LIBRARIES
# The buffers are the same in both runs, so the two harnesses differ by the library figures.
@pytest.fixture(scope="module")
def fast_figures(control, tmp_path_factory):
    log = run_harness(tmp_path_factory.mktemp("ctrl_harness_ff"), control_file="ctrl_cosim_ff.vvp")
    names = ["act_rise_read", "rd_rise_read", "act_clear_read", "act_rise_write", "act_clear_write",
             "flags_read", "address_read"]
    values = read_figures(log, names)
    for name in names:
        if not name.startswith(("flags", "address")):
            values[name] *= 1e9
    return values


FAST_FF = control_timing.for_library(TIMING, "fast", "fast")
LV_FF = control_timing.for_library(TIMING, "lv", "fast")


# the fast harness has cleared act again by the time the bench looks (8 ns), so rd alone is set
def test_fast_harness_registers_request(fast_figures):
    assert fast_figures["flags_read"] == 2
    assert fast_figures["address_read"] == 5


@pytest.mark.parametrize("name, slow, fast", [
    ("act_rise_read", FAST["act"], FAST_FF["act"]),
    ("rd_rise_read", FAST["request"], FAST_FF["request"]),
    ("act_clear_read", FAST["clear"], FAST_FF["clear"]),
    ("act_rise_write", LV["act"], LV_FF["act"]),
    ("act_clear_write", LV["clear"], LV_FF["clear"]),
])
def test_fast_harness_takes_the_fast_figures(figures, fast_figures, name, slow, fast):
    assert figures[name] - fast_figures[name] == pytest.approx(slow - fast, abs=0.03)
