import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/tickselect_ctrl.sv", "model/tickselect.sv", "tests/logic/tickselect_tb.sv"]
TOP = "tickselect_tb"
PARAMS = ROOT / "model" / "typical.params"
FIGURES = ("failures", "unknown_outputs")
TIMEOUT_S = 120

FIGURE = re.compile(r"^(\w+) = (\d+)$")
MISS = "miss: "


class LogicError(RuntimeError):
    pass


def read_figures(text):
    """The bench's figures and its listed misses. Every line must be one or the other."""
    figures = {}
    misses = []
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith(MISS):
            misses.append(line)
            continue
        match = FIGURE.match(line)
        if not match or match.group(1) not in FIGURES:
            raise LogicError(f"the bench printed '{line}'")
        name = match.group(1)
        if name in figures:
            raise LogicError(f"the bench printed {name} twice")
        figures[name] = int(match.group(2))

    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise LogicError("the bench printed no " + ", ".join(missing))
    if len(misses) > figures["failures"]:
        raise LogicError(f"the bench listed {len(misses)} misses but counted "
                         f"{figures['failures']} failures")
    return figures, misses


def compile_bench(folder):
    binary = folder / "logic.vvp"
    # The control RTL carries no timescale and inherits the model's, so that warning alone is off.
    # The cycles and path delays come from rtl/control_timing.svh.
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", str(ROOT / "rtl"), "-s", TOP,
               "-o", str(binary)]
    compile_run = subprocess.run(command + [str(ROOT / source) for source in SOURCES],
                                 capture_output=True, text=True, timeout=TIMEOUT_S)
    (folder / "compile.log").write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode or compile_run.stdout.strip() or compile_run.stderr.strip():
        raise LogicError("iverilog: " + (compile_run.stderr.strip() or compile_run.stdout.strip()
                                         or f"code {compile_run.returncode}"))
    return binary


def run(folder):
    binary = compile_bench(folder)
    sim = subprocess.run(["vvp", "-n", str(binary), f"+params={PARAMS}"], cwd=folder,
                         capture_output=True, text=True, timeout=TIMEOUT_S)
    log = sim.stdout + sim.stderr
    (folder / "logic.log").write_text(log)
    if sim.returncode:
        raise LogicError(f"vvp stopped with code {sim.returncode}: {log[-400:].strip()}")
    return read_figures(log)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    figures, misses = run(folder)
    for line in misses:
        print(line, file=sys.stderr)
    for name in FIGURES:
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    try:
        main()
    except (LogicError, OSError, subprocess.TimeoutExpired) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
