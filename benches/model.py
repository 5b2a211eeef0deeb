import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
import macro_run  # noqa: E402
import readout  # noqa: E402
from margins import sense  # noqa: E402

SAVED = ["v(clk)", "v(vdd)"] + [f"v(q{bit})" for bit in range(16)] + [
    "v(xdut.done)", "v(xdut.rrwl)", "v(xdut.rblrep)", "v(xdut.rwl5)", "v(xdut.rwl10)"]


def transistor_access(config, mode):
    """The whole macro reading words 5 (all 0) and 10 (all 1) in one mode at that mode's own
    supply, with the control in d_cosim, as the access benches run it."""
    folder = config["folder"]
    try:
        deck = macro_run.deck(folder, f"tickselect read access for the model, {mode} mode",
                              config["header"], config["netlist"], config["supply"][mode],
                              ROOT / "build" / "stim" / f"model_{mode}.sp",
                              macro_run.control(config["library"]), SAVED, f"access_{mode}.dat")
        macro_run.run(folder, deck, 1200)
    except macro_run.MacroError as error:
        raise blocks.BlockError(str(error)) from error
    meta = json.loads((ROOT / "build" / "stim" / f"model_{mode}.json").read_text())
    try:
        waves = readout.load(folder / f"access_{mode}.dat")
        figures = readout.access_figures(waves, meta)
    except readout.ReadoutError as error:
        raise blocks.BlockError(f"access_{mode}: {error}") from error
    if figures["bits_correct"] != 32:
        raise blocks.BlockError(f"access_{mode} read {figures['bits_correct']} of 32 bits")
    return figures["tac_ns"]


def main():
    config = blocks.settings()
    params = blocks.measure(config)
    path = config["folder"] / "params.txt"
    blocks.write_params(params, path, "the block runs of the model bench")
    model = blocks.run_model(config["folder"], path, ["+access", "+replica"])
    for mode in blocks.MODES:
        name = f"access_{mode}_ns"
        if name not in model:
            raise blocks.BlockError(f"the model printed no {name}")
        transistors = transistor_access(config, mode)
        print(f"{mode}_model_ns = {model[name]:.4f}")
        print(f"{mode}_transistor_ns = {transistors:.4f}")
        print(f"{mode}_error_pct = {100 * abs(model[name] - transistors) / transistors:.3f}")
    print(f"replica_lv_over_fast = {model['replica_lv_over_fast']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockError, sense.SimulationError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
