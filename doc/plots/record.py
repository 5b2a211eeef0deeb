#!/usr/bin/env python3
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "signoff/tickselect.toml"
OUT = Path("build/datasheet")

# A whole-macro run holds about 2.9 GB, so no run may use more than three cores
JOBS = 3

# RECORDED RUNS
# name: bench, corner, conditions, samples (None keeps the rows' own; 0 runs without mismatch)
RUNS = {
    "access_fast_tt": ("access_fast", "tt", ["vdd=1.62,1.8,1.98"], None),
    "access_fast_ss_cold": ("access_fast", "ss_cold", ["vdd=1.62,1.8,1.98"], None),
    "access_lv_tt": ("access_lv", "tt", ["vdd=1.35,1.4,1.45,1.5"], None),
    "access_lv_ss_cold": ("access_lv", "ss_cold", ["vdd=1.35,1.4,1.45,1.5"], None),
    "sense_ss_cold": ("sense", "ss_cold", ["vdd=1.35"], 100),
    "sense_ff_hot": ("sense", "ff_hot", ["vdd=1.35"], 100),
    "hold_tt": ("hold", "tt", ["vdd=1.35", "temp=85"], 0),
    "write_tt": ("write", "tt", ["vdd=1.35"], 0),
    "yield_ss_cold": ("yield", "ss_cold", ["vdd=1.35,1.4,1.45,1.5"], None),
}


def command(name):
    bench, corner, conditions, samples = RUNS[name]
    # A comma separates the values of one sweep, so each condition takes its own --at
    words = ["signoff", "sim", CONFIG, bench, "--corner", corner]
    for condition in conditions:
        words += ["--at", condition]
    words += ["-j", str(JOBS), "--out", str(OUT / name)]
    if samples is not None:
        words += ["--samples", str(samples)]
    return words


def measured_only(output):
    """True when signoff's non-zero exit came from a missed row alone, with every run giving its figures."""
    rows = re.findall(r"^row \S+, (\w+(?: \w+)*?)(?: on the schematic)?: ", output, re.M)
    return bool(rows) and all(status in ("met", "missed") for status in rows)


def record(name):
    words = command(name)
    print("$ " + " ".join(words), flush=True)
    result = subprocess.run(words, cwd=ROOT, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (ROOT / OUT).mkdir(parents=True, exist_ok=True)
    (ROOT / OUT / (name + ".log")).write_text(output)
    print(output, end="", flush=True)

    if result.returncode == 0:
        return True
    if result.returncode == 1 and measured_only(output):
        print(f"{name}: a row is missed, and every run gave its figures", flush=True)
        return True
    print(f"{name}: signoff sim failed (exit {result.returncode})", file=sys.stderr, flush=True)
    return False


def main(names):
    unknown = [name for name in names if name not in RUNS]
    if unknown:
        sys.exit(f"no recorded run {', '.join(unknown)}; there are: {', '.join(RUNS)}")

    failed = [name for name in names or RUNS if not record(name)]
    if failed:
        sys.exit(f"failed runs: {', '.join(failed)}")


if __name__ == "__main__":
    main(sys.argv[1:])
