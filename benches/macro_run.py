import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

MACRO = ["spice/decoder.sp", "spice/core.sp", "spice/column.sp", "spice/timing.sp",
         "spice/tickselect.sp", "benches/pins.sp"]
COSIM = "$ROOT/build/rtl/ctrl_cosim.vvp"
CONTROLS = {"slow": ROOT / "build" / "rtl" / "ctrl_cosim.vvp",
            "fast": ROOT / "build" / "rtl" / "ctrl_cosim_ff.vvp"}
# a control that d_cosim cannot load gives warnings only, and a run with no control
FAILED_CONTROL = ("unable to open", "mismatched xspice")


class MacroError(RuntimeError):
    pass


def control(library):
    """The built control harness on the delays of one library ('slow' or 'fast')."""
    if library not in CONTROLS:
        raise MacroError("no control harness for the %s library" % library)
    path = CONTROLS[library]
    if not path.is_file():
        raise MacroError("missing %s (make rtl)" % path)
    return path


def deck(folder, title, header, netlist, supply, stimulus, control, saved, output, options="klu",
         settings=()):
    """A whole-macro deck for a command bench, at the given supply, with the control in d_cosim
    loading `control` (a vvp file), written into folder; returns its path. `settings` are control
    lines given before the run."""
    folder = Path(folder)
    lines = Path(header).read_text().splitlines()
    if not any(line.startswith(".param vdd=") for line in lines):
        raise MacroError("the header sets no vdd")
    lines = [f".param vdd={supply}" if line.startswith(".param vdd=") else line for line in lines]
    (folder / "header.spice").write_text("\n".join(lines) + "\n")

    # d_cosim takes the control from a short path in the run folder
    link = folder / "cosim.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(Path(control).resolve())
    text = (ROOT / "spice" / "ctrl.sp").read_text()
    if COSIM not in text:
        raise MacroError("spice/ctrl.sp no longer loads %s" % COSIM)
    (folder / "ctrl.sp").write_text(text.replace(COSIM, "./cosim.vvp"))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")

    text = [title,
            f".include {folder / 'header.spice'}",
            f".include {netlist}",
            f".include {stimulus}",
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
        f".option {options}",
        ".save " + " ".join(saved),
        ".tran 100p {t_stop} 0 100p",
        ".control",
        *settings,
        "run",
        "set wr_vecnames",
        "set wr_singlescale",
        f"wrdata {output} " + " ".join(saved),
        ".endc",
        ".end",
    ]
    path = folder / (Path(output).stem + ".sp")
    path.write_text("\n".join(text) + "\n")
    return path


def run(folder, path, timeout):
    """Run ngspice on a deck in its folder; any error line or exit code fails."""
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True,
                            text=True, timeout=timeout)
    log = result.stdout + result.stderr
    (Path(folder) / (Path(path).stem + ".log")).write_text(log)
    errors = [line for line in log.splitlines() if line.lstrip().lower().startswith("error")
              or any(text in line.lower() for text in FAILED_CONTROL)]
    if result.returncode or errors:
        raise MacroError("ngspice on %s: %s" % (Path(path).name,
                                                 "; ".join(errors[:3]) or "code %d" % result.returncode))
