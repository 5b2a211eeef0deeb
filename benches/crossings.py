import concurrent.futures
import os
import re
import shlex
import signal
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOGS = ROOT / "build" / "crossings"
MACRO = "signoff/tickselect.toml"
CORE = "signoff/core.toml"

# Lowest supply of each mode, at the slow-cold and fast-hot corners
CROSSINGS = [("ss_cold", 1.62), ("ss_cold", 1.35), ("ff_hot", 1.62), ("ff_hot", 1.35)]
MODES = {1.62: "fast", 1.35: "low-voltage"}

# Block, configuration, bench and the supplies it runs at
BENCHES = [
    ("bitcell", MACRO, "hold", (1.62, 1.35)),
    ("bitcell", MACRO, "write", (1.62, 1.35)),
    ("sense slice", MACRO, "sense", (1.62, 1.35)),
    ("whole macro", MACRO, "access_fast", (1.62,)),
    ("whole macro", MACRO, "access_lv", (1.35,)),
    ("whole macro", MACRO, "lead_fast", (1.62,)),
    ("whole macro", MACRO, "lead_lv", (1.35,)),
    ("drawn core", CORE, "core_refratio", (1.62, 1.35)),
]

FIGURES = {
    "hold": ["snm_q0_mv", "snm_q1_mv", "snm_over_150mv"],
    "write": ["wm_q_mv", "wm_qb_mv", "wm_over_100mv"],
    "sense": ["margin_d0_mv", "margin_d1_mv", "rblref_headroom_mv", "offset_mv"],
    "access_fast": ["tac_ns", "wl_skew_ps", "bits_correct"],
    "access_lv": ["tac_ns", "wl_skew_ps", "replica_lv_over_fast", "bits_correct"],
    "core_refratio": ["ref_ratio"],
    "lead_fast": ["wl_peak_pct", "wl_skew_ps", "bits_correct"],
    "lead_lv": ["wl_peak_pct", "wl_skew_ps", "bits_correct"],
}

# The lead benches write and read in their mode, the low-voltage one at the corner's vlv
SUPPLY = {"lead_lv": "vlv"}

# Longest first, so that the whole-macro runs start at once
ORDER = ["lead_fast", "lead_lv", "access_fast", "access_lv", "core_refratio", "sense", "write", "hold"]
WORKERS = 4
TIMEOUT_MINUTES = 45

NUMBER = r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?"


def corners(config):
    found = {}
    data = tomllib.loads((ROOT / config).read_text())
    if "include" in data:
        found |= corners(data["include"])
    for corner in data.get("corner", []):
        found[corner["name"]] = corner
    return found


def command(config, bench, corner, vdd):
    supply = SUPPLY.get(bench, "vdd")
    return ["signoff", "sim", config, bench, "--corner", corner, "--at", f"{supply}={vdd}", "--samples", "0"]


def parse(bench, corner, output):
    run = {"figures": {}, "rows": [], "netlist": "", "fault": ""}
    label = re.compile(rf"^{re.escape(bench)} {re.escape(corner)}( \S+=\S+)*: (.*)$")
    summaries = [match.group(2) for match in map(label.match, output.splitlines()) if match]
    for line in output.splitlines():
        if match := re.match(r"^row (\S+), ([^:]+): (.*)$", line):
            run["rows"].append((match.group(1), match.group(2).strip()))
        elif match := re.match(r"^Not a sign-off\. (.*); runs in ", line):
            words = match.group(1)
            run["netlist"] = ("extracted layout" if words.startswith("Extracted")
                              else "extracted leaf cells, the rest schematic" if words.startswith("Schematic of")
                              else "schematic" if words.startswith("Schematic") else words.lower())

    if len(summaries) != 1:
        run["fault"] = "no line of figures was printed" if not summaries else f"{len(summaries)} lines of figures were printed"
        return run
    for word in summaries[0].split(", "):
        match = re.fullmatch(rf"(\w+)=({NUMBER})", word)
        if not match:
            run["fault"] = f"signoff printed {summaries[0]}"
            return run
        run["figures"][match.group(1)] = match.group(2)
    return run


def simulate(config, bench, corner, vdd):
    words = command(config, bench, corner, vdd)
    log = LOGS / f"{bench}.{corner}.{vdd}.log"
    started = time.monotonic()

    # The run gets its own process group, so that a time-out also ends its simulators
    process = subprocess.Popen(words, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                               text=True, start_new_session=True)
    try:
        output, _ = process.communicate(timeout=TIMEOUT_MINUTES * 60)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        output, _ = process.communicate()
        log.write_text(output)
        return {"figures": {}, "rows": [], "netlist": "",
                "fault": f"timed out after {TIMEOUT_MINUTES} minutes"}
    log.write_text(output)

    run = parse(bench, corner, output)
    unmet = [row for row in run["rows"] if not row[1].startswith("met")]
    if not run["fault"] and process.returncode and not unmet:
        run["fault"] = f"signoff sim exited with {process.returncode}"
    if not run["fault"] and not run["netlist"]:
        run["fault"] = "signoff sim did not say which netlists it simulated"
    print(f"{bench} {corner} {vdd} V: {run['fault'] or 'ran'} in {time.monotonic() - started:.0f} s",
          flush=True)
    return run


def bench_runs(config, bench, supplies):
    # Each signoff sim empties its bench's folder, so one bench runs its crossings in turn
    return {(corner, vdd): simulate(config, bench, corner, vdd)
            for corner, vdd in CROSSINGS if vdd in supplies}


def figures_text(bench, run):
    if run["fault"]:
        return "**run failed:** " + cell_text(run["fault"])
    shown = [f"``{name}`` = {run['figures'][name]}" for name in FIGURES[bench] if name in run["figures"]]
    absent = [f"``{name}``" for name in FIGURES[bench] if name not in run["figures"]]
    return ", ".join(shown) + (", not printed " + ", ".join(absent) if absent else "")


def rows_text(run):
    if not run["rows"]:
        return "none judged"
    return ", ".join(f"``{name}`` {status}" if status.startswith("met") else f"``{name}`` **{status}**"
                     for name, status in run["rows"])


def cell_text(text):
    return re.sub(r"([*`|\\_])", r"\\\1", " ".join(text.split()))


def note(results, seconds):
    table = [["Block", "Bench", "Process", "Temperature", "Supply", "Mode", "Figures", "Rows",
              "Netlist", "Run"]]
    misses = []
    for block, config, bench, supplies in BENCHES:
        known = corners(config)
        for corner, vdd in CROSSINGS:
            if vdd not in supplies:
                continue
            run = results[bench][corner, vdd]
            words = shlex.join(command(config, bench, corner, vdd))
            place = f"{known[corner]['process']}, {known[corner]['temp']:g} C and {vdd} V"
            table.append([block, f"``{bench}``", known[corner]["process"], f"{known[corner]['temp']:g} C",
                          f"{vdd} V", MODES[vdd], figures_text(bench, run), rows_text(run),
                          run["netlist"] or "unknown", f"``{words}``"])
            if run["fault"]:
                misses.append(f"The {block} bench ``{bench}`` failed to run at {place} ({cell_text(run['fault'])}).")
            for name, status in run["rows"]:
                if not status.startswith("met"):
                    misses.append(f"The {block} bench ``{bench}`` left row ``{name}`` {status} at {place}.")
    table.append(["passives", "", "", "", "", "",
                  "The design has no kit resistors or capacitors, as its only capacitors are the "
                  "estimated wire loads of the SPICE levels, so the crossing of passives against "
                  "transistors does not apply.", "", "", ""])

    drawn = [cell["name"] for cell in tomllib.loads((ROOT / MACRO).read_text()).get("cell", [])
             if "layout" in cell]
    if drawn:
        source_words = ("The Netlist column gives what signoff says it simulated. In " + MACRO + " the cells " +
                        ", ".join(f"``{name}``" for name in drawn) + " have layouts, so the macro's "
                        "benches simulate them as extracted (capacitance only), and the other cells and "
                        "the SPICE levels from their schematics with estimated wire loads. The drawn "
                        "core's bench runs on the extracted core.")
    else:
        source_words = "Every figure comes from the schematic, with estimated wire loads."

    lines = [
        ".. Generated by benches/crossings.py (make crossings). Do not edit by hand.",
        "",
        "Crossings of process, temperature and supply",
        "============================================",
        "",
        "The tickselect macro runs in fast mode from 1.62 V to 1.98 V and in low-voltage mode from "
        "1.35 V to 1.5 V, both over 0 C to 85 C. The shortest bench of each block ran once without "
        "mismatch at ss and 0 C and at ff and 85 C, each at the lowest supply of both modes. The lead "
        "benches add a short write-and-read of the whole macro in each mode, on the control of the "
        "corner's library with act leading the requests. These are "
        "nominal ``signoff sim`` runs outside CI and are not a sign-off. " + source_words + " With "
        "``--samples 0`` signoff leaves out every row that takes mismatch samples, so the bitcell "
        "benches are judged by no row here and give their margins alone. The runs took "
        f"{seconds / 60:.0f} minutes with {WORKERS} at a time, and each one's output is kept in "
        "``build/crossings``.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 8 9 6 8 6 8 22 14 8 21",
        "",
    ]
    for row in table:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    lines += ["", "Misses", "------", ""]
    lines += [f"- {miss}" for miss in misses] or ["No block missed a row or failed to run at any crossing."]
    return "\n".join(lines) + "\n", misses


def main(argv):
    target = ROOT / (argv[1] if len(argv) > 1 else "doc/crossings.rst")
    LOGS.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()

    entries = sorted(BENCHES, key=lambda entry: ORDER.index(entry[2]))
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        futures = {bench: pool.submit(bench_runs, config, bench, supplies)
                   for _, config, bench, supplies in entries}
    results = {bench: future.result() for bench, future in futures.items()}

    text, misses = note(results, time.monotonic() - started)
    target.write_text(text)
    failed = [run for runs in results.values() for run in runs.values() if run["fault"]]
    print(f"wrote {target.relative_to(ROOT)}: {len(misses)} misses, {len(failed)} failed runs")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
