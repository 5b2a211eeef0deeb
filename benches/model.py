import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
import readout  # noqa: E402
from margins import sense  # noqa: E402

MACRO = ["spice/decoder.sp", "spice/core.sp", "spice/column.sp", "spice/timing.sp",
         "spice/tickselect.sp", "benches/pins.sp"]
SAVED = ["v(clk)", "v(vdd)"] + [f"v(q{bit})" for bit in range(16)] + [
    "v(xdut.rrwl)", "v(xdut.rblrep)", "v(xdut.rwl5)", "v(xdut.rwl10)"]


def access_deck(config, mode):
    """The whole macro reading words 5 (all 0) and 10 (all 1) in one mode at that mode's own
    supply, with the control in d_cosim, as the access benches run it."""
    folder = config["folder"]
    header = Path(config["header"]).read_text()
    supply = config["supply"][mode]
    lines = header.splitlines()
    if not any(line.startswith(".param vdd=") for line in lines):
        raise blocks.BlockError("the header sets no vdd")
    header = "\n".join(f".param vdd={supply}" if line.startswith(".param vdd=") else line
                       for line in lines)
    (folder / f"header_{mode}.spice").write_text(header + "\n")
    # d_cosim takes the control from a short path in the run folder
    link = folder / "cosim.vvp"
    if not link.exists():
        link.symlink_to(ROOT / "build" / "rtl" / "ctrl_cosim.vvp")
    control = (ROOT / "spice" / "ctrl.sp").read_text().replace("$ROOT/build/rtl/ctrl_cosim.vvp",
                                                              "./cosim.vvp")
    if "./cosim.vvp" not in control:
        raise blocks.BlockError("spice/ctrl.sp no longer loads build/rtl/ctrl_cosim.vvp")
    (folder / "ctrl.sp").write_text(control)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    text = [f"tickselect read access for the model, {mode} mode",
            f".include {folder / f'header_{mode}.spice'}",
            f".include {config['netlist']}",
            f".include {ROOT / 'build' / 'stim' / f'model_{mode}.sp'}",
            f".include {folder / 'ctrl.sp'}"]
    text += [f".include {ROOT / name}" for name in MACRO]
    text += [
        "xpins clk_src rst_n_src ce_src we_src mode_src a0_src a1_src a2_src a3_src",
        "+ " + " ".join(f"d{bit}_src" for bit in range(16)),
        "+ CLK RST_N CE WE MODE A0 A1 A2 A3 " + " ".join(f"D{bit}" for bit in range(16)),
        "+ " + " ".join(f"Q{bit}" for bit in range(16)),
        "+ VDRV 0 pins",
        "xdut CLK RST_N CE WE MODE A0 A1 A2 A3",
        "+ " + " ".join(f"D{bit}" for bit in range(16)),
        "+ " + " ".join(f"Q{bit}" for bit in range(16)),
        "+ VDD VDDA VDDL 0 tickselect",
        ".option klu",
        ".save " + " ".join(SAVED),
        ".tran 100p {t_stop} 0 100p",
        ".control",
        "run",
        "set wr_vecnames",
        "set wr_singlescale",
        f"wrdata access_{mode}.dat " + " ".join(SAVED),
        ".endc",
        ".end",
    ]
    path = folder / f"access_{mode}.sp"
    path.write_text("\n".join(text) + "\n")
    return path


def transistor_access(config, mode):
    folder = config["folder"]
    deck = access_deck(config, mode)
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                         timeout=1200)
    (folder / f"access_{mode}.log").write_text(run.stdout + run.stderr)
    errors = [line for line in (run.stdout + run.stderr).splitlines() if line.startswith("Error")]
    if run.returncode or errors:
        raise blocks.BlockError(f"ngspice on access_{mode}.sp: " + ("; ".join(errors[:3]) or
                                                                   f"code {run.returncode}"))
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
