import importlib.util
import subprocess
import os
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

from margins import sense  # noqa: E402

_spec = importlib.util.spec_from_file_location("sense_slice", ROOT / "benches" / "sense.py")
sense_slice = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(sense_slice)

MODES = ("fast", "lv")
TABLE_POINTS = 9             # line voltages 0, vdd/8 ... vdd
SWEEP_STEPS = 64
PROBE_CURRENT = 60e-6        # drawn from each line to measure its capacitance
PATH_WAVES = ["v(actx)", "v(act)", "v(rwl0)", "v(rrwl)", "v(rblrep)", "v(trip)", "v(sae)", "v(done)",
              "v(q0)", "v(q1)"]


class BlockError(RuntimeError):
    pass


def settings():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VLV",
             "SIGNOFF_PROCESS"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BlockError("not set: " + " ".join(missing))
    return {
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "library": sense_slice.control_timing.library(os.environ["SIGNOFF_PROCESS"]),
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "supply": {"fast": float(os.environ["SIGNOFF_VDD"]), "lv": float(os.environ["SIGNOFF_VLV"])},
    }


# DECKS

def current_deck(header, netlist, vdd):
    """DC sweeps of every line's pull-down: a conducting cell, an unselected cell storing 0,
    the reference cell, the replica column as the decoder drives it, and the trip inverter."""
    lines = [
        "* tickselect model block currents",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/spice/decoder.sp",
        f".param vsup={vdd}",
        "vvdd VDD 0 {vsup}",
        "vvdda VDDA 0 {vsup}",
        "vsweep SWEEP 0 0",
        "",
        "* BIT CELL ON THE SELECTED ROW, STORING 0",
        "xcell 0 VDDA 0 VDDA CELLD VDDA 0 bitcell8t",
        "ecell CELLS 0 SWEEP 0 1",
        "vcell CELLS CELLD 0",
        ".nodeset v(xcell.q)=0 v(xcell.qb)={vsup}",
        "",
        "* BIT CELL ON AN UNSELECTED ROW, STORING 0",
        "xoff 0 0 0 VDDA OFFD VDDA 0 bitcell8t",
        "eoff OFFS 0 SWEEP 0 1",
        "voff OFFS OFFD 0",
        ".nodeset v(xoff.q)=0 v(xoff.qb)={vsup}",
        "",
        "* REFERENCE CELL",
        "xref VDDA REFD VDDA 0 refcell",
        "eref REFS 0 SWEEP 0 1",
        "vref REFS REFD 0",
        "",
        "* WORD-LINE DRIVE",
        "* A conducting bit cell and a reference cell with their bitlines held at the supply,",
        "* their word lines swept.",
        "xgate 0 SWEEP 0 VDDA GATED VDDA 0 bitcell8t",
        "vgate VDDA GATED 0",
        ".nodeset v(xgate.q)=0 v(xgate.qb)={vsup}",
        "xrefgate SWEEP REFGATED VDDA 0 refcell",
        "vrefgate VDDA REFGATED 0",
        "",
        "* REPLICA COLUMN",
        "* The decoder with act and rd high and no trip holds RRWL up, and LV picks REPEN.",
        "vact ACT 0 {vsup}",
        "vlv LV 0 0",
        "xdec 0 0 0 0 ACT ACT 0 LV 0 0",
        "+ " + " ".join(f"RWL{row}" for row in range(16)),
        "+ " + " ".join(f"WWL{row}" for row in range(16)),
        "+ RRWL REPEN VDD 0 decoder",
    ]
    for row in range(16):
        word_line = "RRWL" if row < 10 else "0"
        driver = "REPEN" if 2 <= row < 10 else "VDDA"
        lines.append(f"xrep{row} {word_line} {driver} REPD VDDA 0 replcell")
    lines += [
        "erep REPS 0 SWEEP 0 1",
        "vrep REPS REPD 0",
        "",
        "* TRIP INVERTER",
        "xtrip SWEEP TRIPOUT VDD 0 tim_trip",
        "",
        f".dc vsweep 0 {vdd:.4f} {vdd / SWEEP_STEPS:.6f}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def capacitance_deck(header, netlist, vdd):
    """Each read line as the macro builds it, word lines low and precharge off, discharged by
    a known current; also the control's input buffer on CLK."""
    lines = [
        "* tickselect model line capacitances",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/spice/column.sp",
        f".include {ROOT}/spice/timing.sp",
        f".param vsup={vdd}",
        "vvdd VDD 0 {vsup}",
        "vvdda VDDA 0 {vsup}",
        "",
        "* TIMING BLOCK",
        "* act high keeps both precharges off, and rd low keeps sae low.",
        "xt RBLREP RBLREF VDD 0 SAE DONE PCG TRIP VDD VDDA 0 timing",
        "",
        "* READ BITLINE",
        "xcol RBL RBLREF WBL WBLB 0 0 SAE PCG Q VDD VDDA 0 column",
        "cq Q 0 10f",
        "vwbl WBL 0 {vsup}",
        "vwblb WBLB 0 0",
        f"carray RBL 0 {sense_slice.ARRAY_WIRE}",
    ]
    for row in range(16):
        lines.append(f"xc{row} 0 0 WBL WBLB RBL VDDA 0 bitcell8t")
    lines += ["", "* REFERENCE BITLINE", "carrayref RBLREF 0 2f"]
    for row in range(16):
        lines.append(f"xref{row} 0 RBLREF VDDA 0 refcell")
    for index in range(15):
        lines.append(f"xamp{index} VDDA RBLREF SAE SAEB{index} OUTP{index} OUTN{index} VDD 0 senseamp")
        lines.append(f"xload{index} VDDA SAE SAEB{index} VDD 0 sampload")
    lines += ["", "* REPLICA BITLINE", f"carrayrep RBLREP 0 {sense_slice.ARRAY_WIRE}"]
    for row in range(16):
        driver = "0" if 2 <= row < 10 else "VDDA"
        lines.append(f"xrep{row} 0 {driver} RBLREP VDDA 0 replcell")
    lines += [
        "",
        "* PROBE CURRENTS",
        f"irbl RBL 0 PWL(0 0 50p 0 60p {PROBE_CURRENT})",
        f"irblref RBLREF 0 PWL(0 0 50p 0 60p {PROBE_CURRENT})",
        f"irblrep RBLREP 0 PWL(0 0 50p 0 60p {PROBE_CURRENT})",
        ".ic v(RBL)={vsup} v(RBLREF)={vsup} v(RBLREP)={vsup}",
        "",
        "* CONTROL INPUT BUFFER",
        "* CLK reaches the control through a pin driver and the control's own input buffer.",
        "vclk CLKSRC 0 PWL(0 0 0.5n 0 0.6n {vsup})",
        "xpin CLKSRC 0 0 VDD VDD CLK sky130_fd_sc_hd__buf_2",
        "xin CLK 0 0 VDD VDD CLKIN sky130_fd_sc_hd__buf_1",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# MEASUREMENTS

def line_capacitance(time, volts, current, vdd):
    """Capacitance of a line discharged by a known current, from 90 % to 50 % of the supply."""
    high = sense.crossing(time, volts, 0.9 * vdd, rising=False)
    low = sense.crossing(time, volts, 0.5 * vdd, rising=False)
    return current * (low - high) / (0.4 * vdd)


def rise_time(time, volts, vdd):
    """Duration of the whole edge, taken as a straight line through its 20 % and 80 % points."""
    low = sense.crossing(time, volts, 0.2 * vdd, rising=True)
    high = sense.crossing(time, volts, 0.8 * vdd, rising=True)
    return (high - low) / 0.6


# RUNS

def start(folder):
    spice = sense_slice.Ngspice(folder)
    for line in ("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck", "set wr_singlescale",
                 "set wr_vecnames"):
        spice.command(line)
    return spice


def table(voltage, current, vdd):
    points = np.linspace(0, vdd, TABLE_POINTS)
    values = np.interp(points, voltage, current)
    if np.any(values < -1e-12) or not np.all(np.isfinite(values)):
        raise BlockError("a line current is negative or not finite")
    return np.clip(values, 0, None)


def currents(spice, folder, header, netlist, vdd, lv_levels):
    (folder / f"currents_{vdd:.3f}.sp").write_text(current_deck(header, netlist, vdd))
    spice.command(f"source currents_{vdd:.3f}.sp")
    names = ["i(vcell)", "i(voff)", "i(vref)", "i(vrep)", "i(vgate)", "i(vrefgate)", "v(tripout)"]
    result = {}
    for lv in lv_levels:
        spice.command(f"alter vlv dc={vdd if lv else 0}")
        spice.command("run")
        output = f"currents_{vdd:.3f}_{lv}.txt"
        spice.command(f"wrdata {output} " + " ".join(names))
        waves = sense.read_waves(folder / output, names)
        sweep = waves["time"]
        # the sources push current into the lines, so a pull-down reads positive
        result[lv] = {
            "i_cell": table(sweep, waves["i(vcell)"], vdd),
            "i_off": table(sweep, np.abs(waves["i(voff)"]), vdd),
            "i_ref": table(sweep, waves["i(vref)"], vdd),
            "i_rep": table(sweep, waves["i(vrep)"], vdd),
            "g_cell": table(sweep, waves["i(vgate)"] / waves["i(vgate)"][-1], vdd),
            "g_ref": table(sweep, waves["i(vrefgate)"] / waves["i(vrefgate)"][-1], vdd),
            "v_trip": sense.crossing(sweep, waves["v(tripout)"], vdd / 2, rising=False),
        }
        if result[lv]["i_cell"][-1] < 1e-6:
            raise BlockError(f"the bit cell conducts only {result[lv]['i_cell'][-1]:.3g} A at {vdd} V")
    spice.command("remcirc")
    return result


def capacitances(spice, folder, header, netlist, vdd):
    (folder / f"lines_{vdd:.3f}.sp").write_text(capacitance_deck(header, netlist, vdd))
    spice.command(f"source lines_{vdd:.3f}.sp")
    names = ["v(rbl)", "v(rblref)", "v(rblrep)", "v(clk)", "v(clkin)"]
    spice.command("save " + " ".join(names))
    spice.command("tran 10p 4n")
    output = f"lines_{vdd:.3f}.txt"
    spice.command(f"wrdata {output} " + " ".join(names))
    spice.command("remcirc")
    waves = sense.read_waves(folder / output, names)
    time = waves["time"]
    result = {}
    for line, name in (("c_rbl", "v(rbl)"), ("c_ref", "v(rblref)"), ("c_rep", "v(rblrep)")):
        result[line] = line_capacitance(time, waves[name], PROBE_CURRENT, vdd)
    result["t_in"] = (sense.crossing(time, waves["v(clkin)"], vdd / 2, rising=True)
                      - sense.crossing(time, waves["v(clk)"], vdd / 2, rising=True))
    return result


def path(spice, folder, header, netlist, vdd, low_voltage, v_trip, library):
    """One nominal read of the sense slice, which drives its word lines through the decoder and
    its amps through the timing block: the delays between the blocks' edges."""
    name = f"path_{'lv' if low_voltage else 'fast'}"
    (folder / f"{name}.sp").write_text(sense_slice.deck(header, netlist, vdd, low_voltage, library))
    spice.command(f"source {name}.sp")
    spice.command("save " + " ".join(PATH_WAVES))
    # The run stops once both outputs have moved, done has risen and act has cleared it, and
    # done has fallen again, not at the read limit.
    half = vdd / 2
    limit = sense_slice.read_limit(low_voltage)
    stages = (f"v(sae) > {half}", f"v(q0) < {half}", f"v(q1) > {half}", f"v(done) > {half}",
              f"v(act) < {half}", f"v(done) < {half}")
    for stage, condition in enumerate(stages):
        spice.command("delete all")
        spice.command(f"stop when {condition}")
        spice.command(f"tran {sense_slice.STEP} {limit:.4e}" if stage == 0 else "resume")
    spice.command("delete all")
    spice.command(f"wrdata {name}.txt " + " ".join(PATH_WAVES))
    spice.command("remcirc")
    waves = sense.read_waves(folder / f"{name}.txt", PATH_WAVES)
    time = waves["time"]
    if time[-1] >= limit * (1 - 1e-6):
        raise BlockError(f"the {name} read did not finish within {limit * 1e9:.1f} ns")

    def up(signal, after=None):
        return sense.crossing(time, waves[signal], half, rising=True, after=after)

    def down(signal, after=None):
        return sense.crossing(time, waves[signal], half, rising=False, after=after)

    act, trip, sae = up("v(act)"), up("v(trip)"), up("v(sae)")
    cleared = down("v(act)", after=act)
    # the latches start on the wrong bits, so both outputs move after sae
    return {
        "t_out": act - up("v(actx)"),
        "t_dec": up("v(rwl0)") - act,
        "t_rdec": up("v(rrwl)") - act,
        "t_wl_rise": rise_time(time, waves["v(rwl0)"], vdd),
        "t_rwl_rise": rise_time(time, waves["v(rrwl)"], vdd),
        "t_trip": trip - sense.crossing(time, waves["v(rblrep)"], v_trip, rising=False),
        "t_close": down("v(rwl0)", after=trip) - trip,
        "t_sae": sae - trip,
        "t_done": up("v(done)") - trip,
        "t_done_fall": down("v(done)", after=cleared) - cleared,
        "t_q0": down("v(q0)", after=sae) - sae,
        "t_q1": up("v(q1)", after=sae) - sae,
    }


def measure(config, modes=MODES):
    """Every parameter of the model at this corner, for each mode at its own supply: a dict of
    (name, mode, table index or -1) to value, in SI units."""
    folder, header, netlist = config["folder"], config["header"], config["netlist"]
    spice = start(folder)
    params = {}
    for mode in modes:
        vdd = config["supply"][mode]
        low_voltage = mode == "lv"
        # the low-voltage supply also gets the fast replica, for the ratio of the two loads
        line_currents = currents(spice, folder, header, netlist, vdd,
                                 (False, True) if low_voltage else (False,))
        own = line_currents[low_voltage]
        control = sense_slice.control_delays(low_voltage, config["library"])
        values = {"vdd": vdd, "t_act": control["act"], "t_request": control["request"],
                  "t_clear": control["clear"], "v_trip": own["v_trip"]}
        values.update(capacitances(spice, folder, header, netlist, vdd))
        values.update(path(spice, folder, header, netlist, vdd, low_voltage, own["v_trip"],
                           config["library"]))
        number = MODES.index(mode)
        for key, value in values.items():
            params[(key, number, -1)] = value
        for key in ("i_cell", "i_off", "i_ref", "i_rep", "g_cell", "g_ref"):
            for index, value in enumerate(own[key]):
                params[(key, number, index)] = value
        if low_voltage:
            for index, value in enumerate(line_currents[False]["i_rep"]):
                params[("i_rep_fast", number, index)] = value
    for (key, mode, index), value in params.items():
        if not np.isfinite(value):
            raise BlockError(f"{key} of mode {mode} is not finite")
        if key.startswith("t_") and value <= 0:
            raise BlockError(f"{key} = {value:.3g} s of mode {mode} is not a delay")
    return params


def write_params(params, path, source):
    lines = [f"# model parameters written by benches/blocks.py from {source}",
             "# name, mode (0 fast, 1 low-voltage), table point or -1, value in SI units"]
    lines += [f"{key} {mode} {index} {value:.6e}" for (key, mode, index), value in params.items()]
    Path(path).write_text("\n".join(lines) + "\n")


# MODEL

def run_model(folder, params_path, plusargs):
    """Compile the model with the control and its pattern top, run it, and return its figures."""
    binary = Path(folder) / "patterns.vvp"
    sources = [ROOT / "rtl" / "tickselect_ctrl.sv", ROOT / "model" / "tickselect.sv",
               ROOT / "model" / "patterns.sv"]
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", str(ROOT / "rtl"), "-s", "patterns",
               "-o", str(binary)]
    compile_run = subprocess.run(command + [str(source) for source in sources], capture_output=True,
                                 text=True)
    if compile_run.returncode or compile_run.stderr.strip():
        raise BlockError("iverilog: " + (compile_run.stderr.strip() or "failed"))
    if params_path is not None:
        plusargs = [f"+params={params_path}"] + plusargs
    run = subprocess.run(["vvp", "-n", str(binary)] + plusargs,
                         capture_output=True, text=True, timeout=600)
    (Path(folder) / "model.log").write_text(run.stdout + run.stderr)
    if run.returncode:
        raise BlockError(f"the model stopped with code {run.returncode}: {run.stdout[-400:]}")
    figures = {}
    for line in run.stdout.splitlines():
        if line.startswith("VCD info") or not line.strip():
            continue
        if "=" not in line:
            raise BlockError(f"the model printed '{line}'")
        name, value = (part.strip() for part in line.split("=", 1))
        figures[name] = float(value)
    return figures
