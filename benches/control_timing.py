import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "rtl" / "control_timing.svh"

DEFINE = re.compile(r"^`define\s+(\w+)\s+(-?\d+(?:\.\d+)?)\s*(?://.*)?$")
NAMES = ("CLOCK_TO_ACT_FAST", "CLOCK_TO_REQUEST_FAST", "DONE_TO_CLEAR_FAST",
         "CLOCK_TO_ACT_LV", "CLOCK_TO_REQUEST_LV", "DONE_TO_CLEAR_LV",
         "HARNESS_MARGIN", "HARNESS_MARGIN_SHARE",
         "FF_CLOCK_TO_ACT_FAST", "FF_CLOCK_TO_REQUEST_FAST", "FF_DONE_TO_CLEAR_FAST",
         "FF_CLOCK_TO_ACT_LV", "FF_CLOCK_TO_REQUEST_LV", "FF_DONE_TO_CLEAR_LV",
         "LEAD_SS_FAST", "LEAD_SS_LV", "LEAD_FF_FAST", "LEAD_FF_LV",
         "CYCLE_FAST", "CYCLE_LV", "DONE_FALL_FAST", "DONE_FALL_LV")

# Liberty library whose delays the harness takes at each process corner
PROCESS_LIBRARY = {"tt": "slow", "ss": "slow", "sf": "slow", "fs": "slow", "ff": "fast"}


class TimingError(ValueError):
    pass


def parse(text):
    """Every `define of the control timing file, in ns; any other define line is an error."""
    values = {}
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped.startswith("`define"):
            continue
        match = DEFINE.match(stripped)
        if not match:
            raise TimingError("cannot read '%s'" % stripped)
        name, value = match.group(1), float(match.group(2))
        if name in values:
            raise TimingError("%s is defined twice" % name)
        if value <= 0:
            raise TimingError("%s is %g ns" % (name, value))
        values[name] = value
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise TimingError("no %s" % ", ".join(missing))
    return values


def read(path=SOURCE):
    """The control timing in ns, keyed by define name."""
    return parse(Path(path).read_text())


def library(process):
    """The library ('slow' or 'fast') whose delays the harness takes at a process corner."""
    if process not in PROCESS_LIBRARY:
        raise TimingError("no library for process %s" % process)
    return PROCESS_LIBRARY[process]


def for_library(values, mode, library):
    """Delays of one mode ('fast' or 'lv') at one library ('slow' or 'fast'), and the mode's
    cycle, in ns."""
    if mode not in ("fast", "lv"):
        raise TimingError("no mode %s" % mode)
    if library not in ("slow", "fast"):
        raise TimingError("no library %s" % library)
    prefix = "FF_" if library == "fast" else ""
    suffix = "_" + mode.upper()
    names = {
        "act": prefix + "CLOCK_TO_ACT" + suffix,
        "request": prefix + "CLOCK_TO_REQUEST" + suffix,
        "clear": prefix + "DONE_TO_CLEAR" + suffix,
        "cycle": "CYCLE" + suffix,
        "done_fall": "DONE_FALL" + suffix,
    }
    missing = [name for name in names.values() if name not in values]
    if missing:
        raise TimingError("no %s" % ", ".join(missing))
    return {key: values[name] for key, name in names.items()}


def for_mode(values, mode):
    """Delays and cycle of one mode ('fast' or 'lv') at the slow library, in ns."""
    return for_library(values, mode, "slow")
