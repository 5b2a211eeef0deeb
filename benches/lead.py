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

# lead of act over the requests at each corner's own library
LEAD = {"ss": "LEAD_SS_", "ff": "LEAD_FF_"}
TIMEOUT_S = 900


class LeadError(RuntimeError):
    pass


def settings():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_PROCESS", "SIGNOFF_VDD",
             "SIGNOFF_VLV"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise LeadError("not set: " + " ".join(missing))
    return {name[len("SIGNOFF_"):].lower(): os.environ[name] for name in names}


def lead_ns(timing, process, mode):
    """The lead of act over the requests that the bench forces.

    Every other bench already makes act lead by the difference of the harness's own delays at
    the corner's library, and the bench takes the larger of that and the routed lead with half
    again.
    """
    if process not in LEAD:
        raise LeadError("no routed lead of act for process %s" % process)
    delays = control_timing.for_library(timing, mode, control_timing.library(process))
    return max(timing[LEAD[process] + mode.upper()], delays["request"] - delays["act"])


def control(folder, lead, library):
    """The control harness on one library's delays, with act leading the requests by lead ns."""
    binary = Path(folder) / "ctrl_lead.vvp"
    sources = [ROOT / "rtl" / "tickselect_ctrl.sv", ROOT / "rtl" / "ctrl_cosim.sv"]
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", str(ROOT / "rtl"),
                            "-s", "ctrl_cosim", "-P", "ctrl_cosim.LEAD=%.4f" % lead,
                            "-P", "ctrl_cosim.FAST_LIBRARY=%d" % (library == "fast"),
                            "-o", str(binary)] + [str(source) for source in sources],
                           capture_output=True, text=True)
    if build.returncode or build.stderr.strip():
        raise LeadError("iverilog: " + (build.stderr.strip() or "failed"))
    return binary


def figures(waves, meta):
    accesses = meta["accesses"]
    reads = [access for access in accesses if access["kind"] == "r"]
    return {
        "bits_correct": readout.bits_correct(waves, accesses),
        "wl_peak_pct": readout.wordline_peak_pct(waves, accesses, meta["ramp"]),
        "wl_skew_ps": max(abs(readout.wordline_skew(waves, read)) for read in reads) * 1e12,
    }


def main(argv):
    if len(argv) != 2 or argv[1] not in ("fast", "lv"):
        raise LeadError("usage: lead.py fast|lv")
    mode = argv[1]
    config = settings()
    folder = Path(config["dir"])
    timing = control_timing.read()
    lead = lead_ns(timing, config["process"], mode)
    supply = float(config["vdd"] if mode == "fast" else config["vlv"])

    bench = "lead_" + mode
    meta = json.loads((ROOT / "build" / "stim" / (bench + ".json")).read_text())
    saved = ["v(clk)", "v(vdd)"] + ["v(q%d)" % bit for bit in range(16)] + ["v(xdut.rrwl)"]
    saved += ["v(xdut.%s%d)" % (kind, row) for kind in ("rwl", "wwl") for row in range(16)]
    deck = macro_run.deck(folder, "tickselect with act leading the requests, %s mode" % mode,
                          config["header"], config["netlist"], supply,
                          ROOT / "build" / "stim" / (bench + ".sp"),
                          control(folder, lead, control_timing.library(config["process"])), saved,
                          bench + ".dat")
    macro_run.run(folder, deck, TIMEOUT_S)
    waves = readout.load(folder / (bench + ".dat"))
    print("lead_ns = %.4f" % lead)
    for name, value in figures(waves, meta).items():
        print("%s = %.6g" % (name, value))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (LeadError, macro_run.MacroError, readout.ReadoutError, control_timing.TimingError,
            OSError, subprocess.TimeoutExpired) as error:
        print("lead: %s" % error, file=sys.stderr)
        sys.exit(1)
