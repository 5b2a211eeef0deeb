import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
from margins import sense  # noqa: E402

SAMPLES = 12                 # seeds 1 to 12, the first draws of the sense rows at this corner
MARGINS = ("margin_d0_mv", "margin_d1_mv")


def mismatch_header(header, seed):
    lines = Path(header).read_text().splitlines()
    switches = [index for index, line in enumerate(lines) if line.startswith(".param MC_MM_SWITCH=")]
    if len(switches) != 1:
        raise blocks.BlockError("the header has no single MC_MM_SWITCH")
    lines[switches[0]] = ".param MC_MM_SWITCH=1"
    lines = [line for line in lines if not line.startswith(".option seed=")]
    lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def sample(config, seed):
    folder = config["folder"] / f"sample_{seed}"
    folder.mkdir(exist_ok=True)
    (folder / "header.spice").write_text(mismatch_header(config["header"], seed))
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
                       SIGNOFF_SEED=str(seed))
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "sense.py")], cwd=ROOT,
                         env=environment, capture_output=True, text=True, timeout=300)
    (folder / "sense.log").write_text(run.stdout + run.stderr)
    if run.returncode:
        raise blocks.BlockError(f"sense slice of seed {seed} failed: {run.stderr.strip()[-300:]}")
    figures = {}
    for line in run.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if name in MARGINS:
            figures[name] = float(value)
    if set(figures) != set(MARGINS):
        raise blocks.BlockError(f"sense slice of seed {seed} printed no margins")
    return figures


def main():
    config = blocks.settings()
    vdd = config["supply"]["fast"]
    if vdd >= blocks.sense_slice.LOW_VOLTAGE_BELOW:
        raise blocks.BlockError(f"{vdd} V reads in fast mode; the failure rate is taken at low voltage")
    margins = {name: [] for name in MARGINS}
    for seed in range(1, SAMPLES + 1):
        for name, value in sample(config, seed).items():
            margins[name].append(value)
    arguments = [f"+samples={SAMPLES}"]
    for value, name in enumerate(MARGINS):
        values = np.array(margins[name])
        mean, sigma = float(np.mean(values)), float(np.std(values, ddof=1))
        if sigma <= 0:
            raise blocks.BlockError(f"{name} has no spread over {SAMPLES} samples")
        print(f"d{value}_mean_mv = {mean:.2f}")
        print(f"d{value}_sigma_mv = {sigma:.2f}")
        arguments.append(f"+margin{value}={mean:.4f},{sigma:.4f}")
    print(f"failed_samples = {sum(int(v < 0) for name in MARGINS for v in margins[name])}")
    figures = blocks.run_model(config["folder"], None, arguments)
    for name in ("bit_fail_log10", "array_fail_log10", "extrapolation_sigma"):
        if name not in figures:
            raise blocks.BlockError(f"the model printed no {name}")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockError, sense.SimulationError, OSError, subprocess.TimeoutExpired) as error:
        print(f"yield: {error}", file=sys.stderr)
        sys.exit(1)
