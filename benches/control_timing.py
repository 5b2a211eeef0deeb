import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "rtl" / "control_timing.svh"

DEFINE = re.compile(r"^`define\s+(\w+)\s+(-?\d+(?:\.\d+)?)\s*(?://.*)?$")
NAMES = ("CLOCK_TO_ACT_FAST", "CLOCK_TO_REQUEST_FAST", "DONE_TO_CLEAR_FAST",
         "CLOCK_TO_ACT_LV", "CLOCK_TO_REQUEST_LV", "DONE_TO_CLEAR_LV",
         "LEAD_SS_FAST", "LEAD_SS_LV", "LEAD_FF_FAST", "LEAD_FF_LV",
         "CYCLE_FAST", "CYCLE_LV", "DONE_FALL_FAST", "DONE_FALL_LV")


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


def for_mode(values, mode):
    """Delays and cycle of one mode ('fast' or 'lv') in ns."""
    if mode not in ("fast", "lv"):
        raise TimingError("no mode %s" % mode)
    suffix = mode.upper()
    return {
        "act": values["CLOCK_TO_ACT_" + suffix],
        "request": values["CLOCK_TO_REQUEST_" + suffix],
        "clear": values["DONE_TO_CLEAR_" + suffix],
        "cycle": values["CYCLE_" + suffix],
        "done_fall": values["DONE_FALL_" + suffix],
    }
