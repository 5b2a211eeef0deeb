#!/usr/bin/env python3
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
TIMING = ROOT / "rtl" / "control_timing.svh"
DESIGN = "tickselect_ctrl"
PLATFORM = "sky130hd"

sys.path.insert(0, str(ROOT / "benches"))
import control_timing  # noqa: E402

# tag, Liberty file, bench mode, corner of the figures
LIBRARIES = [
    ("ss_1v60", "sky130_fd_sc_hd__ss_n40C_1v60.lib", "fast", "slow"),
    ("ss_1v35", "sky130_fd_sc_hd__ss_n40C_1v35.lib", "lv", "slow"),
    ("ff_1v95", "sky130_fd_sc_hd__ff_n40C_1v95.lib", "fast", "fast"),
    ("ff_1v56", "sky130_fd_sc_hd__ff_n40C_1v56.lib", "lv", "fast"),
]
STA_FIGURES = ("setup_slack", "hold_slack", "act_earliest", "act_latest", "requests_latest",
               "act_clear", "done_recovery_slack")
FIGURE_LINE = re.compile(r"^figure (\w+) (-?\d+\.\d+)$")


class FlowError(Exception):
    pass


def need_file(path):
    if not Path(path).is_file():
        raise FlowError("missing file %s" % path)
    return Path(path)


def need_tool(name):
    path = shutil.which(name)
    if path is None:
        raise FlowError("%s is not on PATH" % name)
    return path


def run(command, log, env):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env,
                                cwd=ROOT)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        raise FlowError("%s exited with %d (%s):\n%s"
                        % (command[0], result.returncode, log, "\n".join(tail)))
    return Path(log).read_text(errors="replace")


def read_number(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise FlowError("no %s found" % what)
    return found


# DETAILED ROUTE CHECK
def route_violations(work_home):
    log = need_file(work_home / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.log")
    report = need_file(work_home / "reports" / PLATFORM / DESIGN / "base" / "5_route_drc.rpt")
    counts = read_number(r"Number of violations = (\d+)\.", log.read_text(),
                         "violation count in %s" % log)
    listed = len(re.findall(r"^\s*violation type:", report.read_text(), re.MULTILINE))
    if int(counts[-1]) != listed:
        raise FlowError("route log gives %s violations and %s lists %d"
                        % (counts[-1], report, listed))
    return listed


# FIGURES OF ONE CORNER
def read_figures(text, tag):
    figures = {}
    for line in text.splitlines():
        if not line.startswith("figure"):
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            raise FlowError("%s: cannot read '%s'" % (tag, line))
        name, value = match.group(1), float(match.group(2))
        if name not in STA_FIGURES:
            raise FlowError("%s: unknown figure %s" % (tag, name))
        if name in figures:
            raise FlowError("%s: %s given twice" % (tag, name))
        if abs(value) > 1e3:
            raise FlowError("%s at %s is %g, so nothing was timed" % (name, tag, value))
        figures[name] = value
    missing = [name for name in STA_FIGURES if name not in figures]
    if missing:
        raise FlowError("%s: no %s" % (tag, ", ".join(missing)))
    figures["act_lead"] = figures["requests_latest"] - figures["act_earliest"]
    return figures


# SHARE OF THE BENCH LEAD
# The lead bench covers LEAD_SS_<MODE> at the slow libraries and LEAD_FF_<MODE> at the fast ones.
def lead_shares(corners, timing):
    shares = {}
    for mode, role, figures in corners.values():
        lead = timing["LEAD_%s_%s" % ("SS" if role == "slow" else "FF", mode.upper())]
        share = figures["act_lead"] / lead
        shares[role] = max(shares.get(role, share), share)
    if sorted(shares) != ["fast", "slow"]:
        raise FlowError("lead shares for %s only" % ", ".join(sorted(shares)))
    return shares


# HEADROOM UNDER THE HARNESS
# Harness figure of each routed path less its routed delay, worst of the slow libraries.
HARNESS_PATHS = (("act", "act_latest"), ("request", "requests_latest"), ("clear", "act_clear"))


def harness_headroom(corners, timing):
    headroom = {}
    modes = set()
    for mode, role, figures in corners.values():
        if role != "slow":
            continue
        try:
            harness = control_timing.for_library(timing, mode, "slow")
        except control_timing.TimingError as error:
            raise FlowError("harness figures: %s" % error)
        for path, name in HARNESS_PATHS:
            if name not in figures:
                raise FlowError("no %s for the %s mode" % (name, mode))
            value = harness[path] - figures[name]
            headroom[path] = min(headroom.get(path, value), value)
        modes.add(mode)
    if sorted(modes) != ["fast", "lv"]:
        raise FlowError("harness headroom for %s only" % (", ".join(sorted(modes)) or "no mode"))
    return headroom


# ONE CORNER IN OPENSTA
def time_corner(openroad, env, results, work, tag, library, mode):
    reports = work / "sta" / tag
    reports.mkdir(parents=True)
    corner_env = dict(env, CONTROL_LIB=str(library), CONTROL_MODE=mode,
                      CONTROL_BUDGET="harness",
                      CONTROL_ODB=str(need_file(results / "6_final.odb")),
                      CONTROL_SPEF=str(need_file(results / "6_final.spef")),
                      CONTROL_SDC=str(need_file(FLOW / "control.sdc")),
                      CONTROL_TIMING=str(need_file(TIMING)),
                      CONTROL_REPORTS=str(reports))
    command = [openroad, "-no_init", "-no_splash", "-threads", "1", "-exit", str(FLOW / "sta.tcl")]
    text = run(command, reports / "sta.log", corner_env)

    annotation = need_file(reports / "annotation.rpt").read_text()
    for kind in ("unannotated", "partially unannotated"):
        missing = read_number(r"^Found (\d+) %s drivers\." % kind, annotation, "%s count" % kind)
        if int(missing[0]) != 0:
            raise FlowError("%s: %s drivers without parasitics" % (tag, missing[0]))
    return read_figures(text, tag)


def main():
    start = time.time()
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    libraries = pdk_root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")

    make = need_tool("make")
    need_tool("yosys")
    openroad = need_tool("openroad")
    need_file(flow_home / "Makefile")
    for name in ("config.mk", "control.sdc", "sta.tcl"):
        need_file(FLOW / name)
    need_file(ROOT / "rtl" / (DESIGN + ".sv"))
    try:
        timing = control_timing.read(need_file(TIMING))
    except control_timing.TimingError as error:
        raise FlowError("%s: %s" % (TIMING, error))
    for _, library, _, _ in LIBRARIES:
        need_file(libraries / library)

    # STOCK FLOW
    work.mkdir(parents=True, exist_ok=True)
    work_home = work / "orfs"
    for stale in (work_home, work / "sta"):
        if stale.exists():
            shutil.rmtree(stale)
    env = dict(os.environ, FLOW_HOME=str(flow_home), PDK_ROOT=str(pdk_root), TMPDIR="/tmp")
    run([make, "-C", str(flow_home), "DESIGN_CONFIG=%s" % (FLOW / "config.mk"),
         "WORK_HOME=%s" % work_home, "finish"], work / "flow.log", env)
    results = work_home / "results" / PLATFORM / DESIGN / "base"

    # SIGN-OFF TIMING
    corners = {}
    for tag, library, mode, role in LIBRARIES:
        figures = time_corner(openroad, env, results, work, tag, libraries / library, mode)
        # done must fall this long before CLK, at the pins, for act's flop to recover
        mode_timing = control_timing.for_mode(timing, mode)
        figures["done_recovery"] = (mode_timing["cycle"] - mode_timing["done_fall"]
                                    - figures["done_recovery_slack"])
        corners[tag] = (mode, role, figures)
    violations = route_violations(work_home)
    shares = lead_shares(corners, timing)
    headroom = harness_headroom(corners, timing)

    # FIGURES
    lines = []
    for role in ("slow", "fast"):
        for name in ("setup_slack", "hold_slack"):
            worst = min(figures[name] for _, kind, figures in corners.values() if kind == role)
            lines.append("%s_%s_ns = %.4f" % (name, role, worst))
    lines.append("route_violations = %d" % violations)
    for role in ("slow", "fast"):
        lines.append("act_lead_share_%s = %.4f" % (role, shares[role]))
    for role in ("slow", "fast"):
        latest = max(figures["done_recovery"] for _, kind, figures in corners.values() if kind == role)
        lines.append("done_recovery_%s_ns = %.4f" % (role, latest))
    for path, _ in HARNESS_PATHS:
        lines.append("%s_within_harness_slow_ns = %.4f" % (path, headroom[path]))
    printed = (("setup_slack", "setup_slack"), ("hold_slack", "hold_slack"),
               ("clock_to_act", "act_latest"), ("clock_to_act_earliest", "act_earliest"),
               ("clock_to_request", "requests_latest"), ("done_to_clear", "act_clear"),
               ("act_lead", "act_lead"), ("done_recovery", "done_recovery"))
    for tag, (_, _, figures) in corners.items():
        for label, name in printed:
            lines.append("%s_%s_ns = %.4f" % (label, tag, figures[name]))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    lines.append("flow_cpu_s = %.1f" % (usage.ru_utime + usage.ru_stime))
    lines.append("flow_wall_s = %.1f" % (time.time() - start))
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print("flow/run.py: %s" % error, file=sys.stderr)
        sys.exit(1)
