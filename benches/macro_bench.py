import json
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import control_timing  # noqa: E402
import macro_run  # noqa: E402
import readout  # noqa: E402

Q = ["v(clk)", "v(vdd)"] + ["v(q%d)" % bit for bit in range(16)]
WORD_LINES = ["v(xdut.%s%d)" % (kind, row) for kind in ("rwl", "wwl") for row in range(16)]

# The pattern runs judge logic levels only. They keep the analog trtol of 7 that XSPICE devices
# would cut to 1, bypass devices whose terminals have not moved, and take a relative tolerance
# of 3e-3 and 100 uV near ground. The access runs time Q and keep every default.
PATTERN = {"options": "klu bypass=1 reltol=3e-3 vntol=1e-4 abstol=1e-10",
           "settings": ["set xtrtol=7"],
           "saved": Q + ["v(xdut.done)"] + WORD_LINES,
           "figures": readout.pattern_figures}
ACCESS = {"options": "klu",
          "settings": [],
          "saved": Q + ["v(xdut.done)", "v(xdut.rrwl)", "v(xdut.rblrep)", "v(xdut.rwl5)",
                        "v(xdut.rwl10)"],
          "figures": readout.access_figures}
BENCHES = {
    "pattern_fast": ("checkerboard and inverse, fast mode", PATTERN, 2640),
    "pattern_lv": ("checkerboard written fast, mode change and supply ramp, read and inverse "
                   "in low-voltage mode", PATTERN, 2640),
    "access_fast": ("read access, fast mode", ACCESS, 840),
    "access_lv": ("read access, low-voltage mode, against fast mode at the same supply", ACCESS,
                  840),
}


class BenchError(RuntimeError):
    pass


def settings():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_PROCESS", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + " ".join(missing))
    return {name[len("SIGNOFF_"):].lower(): os.environ[name] for name in names}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        raise BenchError("usage: macro_bench.py " + "|".join(BENCHES))
    bench = argv[1]
    title, kind, timeout = BENCHES[bench]
    config = settings()
    folder = Path(config["dir"])
    library = control_timing.library(config["process"])

    stimulus = ROOT / "build" / "stim" / (bench + ".sp")
    meta = json.loads((ROOT / "build" / "stim" / (bench + ".json")).read_text())
    deck = macro_run.deck(folder, "tickselect %s" % title, config["header"], config["netlist"],
                          float(config["vdd"]), stimulus, macro_run.control(library),
                          kind["saved"], bench + ".dat", kind["options"], kind["settings"])
    macro_run.run(folder, deck, timeout)
    waves = readout.load(folder / (bench + ".dat"))
    print("fast_library = %d" % (library == "fast"))
    for name, value in kind["figures"](waves, meta).items():
        print("%s = %.6g" % (name, value))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (BenchError, macro_run.MacroError, readout.ReadoutError, control_timing.TimingError,
            OSError, ValueError, subprocess.TimeoutExpired) as error:
        print("macro_bench: %s" % error, file=sys.stderr)
        sys.exit(1)
