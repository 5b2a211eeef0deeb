import ctypes
import ctypes.util
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import control_timing  # noqa: E402
from margins import sense  # noqa: E402

ROWS = 16
OTHER_AMPS = 14          # RBLREF inputs besides the two live columns
SELECTED_ROW = 0
CLOCK_EDGE = 0.2e-9
STEP = "50p"
READ_CYCLES = 2          # the read run stops itself once SAE has fallen; this ends a hung one
SAE_LEAD = 0.2e-9        # SAE kept from before its rising edge in the replay
DECISION_TIME = 1.0e-9   # offset amp read this long after SAE rises, or as SAE falls
OFFSET_SPAN = 0.064
OFFSET_STEPS = 6

READ_WAVES = ["v(sae)", "v(rbl0)", "v(xd0.xsa.sp)", "v(xd0.xsa.sn)", "v(xd1.xsa.sp)",
              "v(xd1.xsa.sn)", "v(q0)", "v(q1)", "v(vt)", "v(rwl0)", "v(rrwl)", "v(rbl1)",
              "v(rblref)"]
LOW_VOLTAGE_BELOW = 1.56  # supplies under this read in low-voltage mode, as the MCU runs them
OFFSET_WAVES = ["v(osp)", "v(osn)"]

ARRAY_WIRE = "4f"        # bitline run through the edge dummy row, as in the core


def cell_rows(column):
    lines = []
    for row in range(ROWS):
        word_line = "RWL0" if row == SELECTED_ROW else "0"
        lines.append(f"xc{column}r{row} 0 {word_line} WBL{column} WBLB{column} RBL{column} VDDA 0 bitcell8t")
    return lines


def cell_states(column, stored, vdd):
    lines = []
    for row, bit in enumerate(stored):
        high, low = (vdd, 0) if bit else (0, vdd)
        lines.append(f".ic v(xc{column}r{row}.q)={high} v(xc{column}r{row}.qb)={low}")
    return lines


def control_delays(low_voltage, library):
    """The routed control's delays and cycle in the slice's mode, at one library, in seconds."""
    values = control_timing.for_library(control_timing.read(), "lv" if low_voltage else "fast",
                                        library)
    return {name: value * 1e-9 for name, value in values.items()}


def read_limit(low_voltage):
    return CLOCK_EDGE + READ_CYCLES * control_delays(low_voltage, "slow")["cycle"]


def deck(header, netlist, vdd, low_voltage, library):
    # Column 0 reads a 0 while its other rows store 1 and never help it.
    # Column 1 reads a 1 while its other rows store 0 and leak.
    stored = {0: [0] + [1] * (ROWS - 1), 1: [1] + [0] * (ROWS - 1)}
    control = control_delays(low_voltage, library)
    lines = [
        "* tickselect sense slice",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/spice/column.sp",
        f".include {ROOT}/spice/decoder.sp",
        f".include {ROOT}/spice/timing.sp",
        f".param vsup={vdd}",
        "* KLU finds the operating point without gmin stepping, which took most of each run.",
        ".option klu",
        "",
        "* SUPPLIES",
        "vvdd VDD 0 {vsup}",
        "vvdda VDDA 0 {vsup}",
        "",
        "* CONTROL STAND-IN",
        "* As in the macro's harness, CLK and DONE enter through kit buffers, digital",
        "* registers give the routed control's delays of the mode, and ACT and RD leave",
        "* through kit buffers. ACT rises first and RD follows, as after a write, and stays up.",
        f"vclk CLK 0 PWL(0 0 {CLOCK_EDGE} 0 {CLOCK_EDGE + 100e-12} {{vsup}})",
        "xclkbuf CLK 0 0 VDD VDD CLKIN sky130_fd_sc_hd__buf_1",
        "xdonebuf DONE 0 0 VDD VDD DONEIN sky130_fd_sc_hd__buf_1",
        "aclk [CLKIN DONEIN] [clkd doned] threshold",
        "ahigh high logichigh",
        "aact high clkd NULL doned actd NULL actreg",
        "adac [actd] [ACTX] level",
        f".model threshold adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)",
        ".model logichigh d_pullup",
        "* The clock or reset delay and the output's own delay add up to the path's delay.",
        f".model actreg d_dff(clk_delay=1p set_delay=1p reset_delay={control['clear'] * 1e12 - 1:.0f}p"
        f" rise_delay={control['act'] * 1e12 - 1:.0f}p fall_delay=1p ic=0)",
        f".model level dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=20p t_fall=20p)",
        "xactbuf ACTX 0 0 VDD VDD ACT sky130_fd_sc_hd__buf_2",
        "ard high clkd NULL NULL rdd NULL rdreg",
        f".model rdreg d_dff(clk_delay=1p set_delay=1p reset_delay=1p"
        f" rise_delay={control['request'] * 1e12 - 1:.0f}p fall_delay=1p ic=0)",
        "adacrd [rdd] [RDX] level",
        "xrdbuf RDX 0 0 VDD VDD RD sky130_fd_sc_hd__buf_2",
        f"xlvbuf {'VDD' if low_voltage else '0'} 0 0 VDD VDD LV sky130_fd_sc_hd__buf_2",
        "",
        "* WORD LINES",
        "* The macro's own decoder, with address 0 held, drives RWL0 and the replica",
        "* word lines. RWL0 also carries the other fourteen columns' cells, all",
        "* storing 0, the word that loads it most, with their read bitlines held at VDDA.",
        "xdec 0 0 0 0 ACT RD 0 LV SAE TRIP",
        "+ " + " ".join(f"RWL{row}" for row in range(ROWS)),
        "+ " + " ".join(f"WWL{row}" for row in range(ROWS)),
        "+ RRWL REPEN VDD 0 decoder",
    ]
    for index in range(OTHER_AMPS):
        lines.append(f"xo{index} 0 RWL0 WBLO WBLBO VDDA VDDA 0 bitcell8t")
    lines.append("vwblo WBLO 0 0")
    lines.append("vwblbo WBLBO 0 {vsup}")
    lines += [
        "",
        "* DATA COLUMNS",
    ]
    for column in (0, 1):
        lines += cell_rows(column)
        lines.append(f"carray{column} RBL{column} 0 {ARRAY_WIRE}")
        lines.append(f"xd{column} RBL{column} RBLREF WBL{column} WBLB{column} 0 0 SAE PCG Q{column} "
                     "VDD VDDA 0 column")
        lines.append(f"cq{column} Q{column} 0 10f")
    lines += ["", "* REFERENCE COLUMN"]
    for row in range(ROWS):
        word_line = "RWL0" if row == SELECTED_ROW else "0"
        lines.append(f"xref{row} {word_line} RBLREF VDDA 0 refcell")
    lines.append("carrayref RBLREF 0 2f")
    lines += ["", "* OTHER AMP INPUTS ON RBLREF"]
    for index in range(OTHER_AMPS):
        lines.append(f"xamp{index} VDDA RBLREF SAE SAEB{index} OUTP{index} OUTN{index} VDD 0 senseamp")
        lines.append(f"xload{index} VDDA SAE SAEB{index} VDD 0 sampload")
    lines += ["", "* REPLICA COLUMN"]
    for row in range(ROWS):
        word_line = "RRWL" if row < 10 else "0"
        driver = "REPEN" if 2 <= row < 10 else "VDDA"
        lines.append(f"xrep{row} {word_line} {driver} RBLREP VDDA 0 replcell")
    lines.append(f"carrayrep RBLREP 0 {ARRAY_WIRE}")
    lines += [
        "",
        "* TIMING",
        "xt RBLREP RBLREF ACT RD SAE DONE PCG TRIP VDD VDDA 0 timing",
        "",
        "* THRESHOLD PROBE",
        "* The input pair's threshold is taken as the gate voltage of a device of",
        "* the same size, diode-connected at 100 nA x W/L (280 nA).",
        "ivt VDD VT 280n",
        "xvt VT VT 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.3 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
        "",
        "* INITIAL STATES",
    ]
    for column in (0, 1):
        lines += cell_states(column, stored[column], vdd)
    for index in range(OTHER_AMPS):
        lines.append(f".ic v(xo{index}.q)=0 v(xo{index}.qb)={vdd}")
    for row in range(ROWS):
        lines.append(f".ic v(xref{row}.q)={vdd} v(xref{row}.qb)=0 v(xrep{row}.q)={vdd} v(xrep{row}.qb)=0")
    # each output latch starts on the wrong bit, so a read that never lands shows
    lines.append(f".ic v(xd0.xlatch.qi)={vdd} v(xd0.xlatch.qb)=0")
    lines.append(f".ic v(xd1.xlatch.qi)=0 v(xd1.xlatch.qb)={vdd}")
    lines.append("")
    return "\n".join(lines) + "\n"


# SIMULATOR

class Ngspice:
    """ngspice's shared library. A circuit loaded once serves every run of the
    offset search, and breakpoints can end a run at a waveform event."""

    def __init__(self, folder):
        path = ctypes.util.find_library("ngspice") or "libngspice.so"
        self.lib = ctypes.CDLL(path)
        self.messages = []
        self.exited = False
        text_callback = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
        exit_callback = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                                         ctypes.c_int, ctypes.c_void_p)
        thread_callback = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
        # kept on self so that they outlive this call
        self.callbacks = (text_callback(self._text), text_callback(self._status),
                          exit_callback(self._exit), thread_callback(self._thread))
        os.chdir(folder)
        self.lib.ngSpice_Init(self.callbacks[0], self.callbacks[1], self.callbacks[2],
                              None, None, self.callbacks[3], None)

    def _text(self, text, ident, user):
        self.messages.append(text.decode(errors="replace"))
        return 0

    def _status(self, text, ident, user):
        return 0

    def _exit(self, status, unload, quit, ident, user):
        self.exited = True
        return 0

    def _thread(self, running, ident, user):
        return 0

    def command(self, text):
        self.messages = []
        status = self.lib.ngSpice_Command(text.encode())
        errors = [line for line in self.messages if "error" in line.lower()]
        if status or self.exited or errors:
            detail = "; ".join(errors) or f"status {status}"
            raise sense.SimulationError(f"ngspice failed on '{text}': {detail}")
        return self.messages


def offset_deck(header, netlist, vdd, sae_time, sae_volts):
    points = " ".join(f"{time:.4e} {volts:.5f}" for time, volts in zip(sae_time, sae_volts))
    lines = [
        "* tickselect sense amp offset",
        f".include {header}",
        f".include {netlist}",
        f"vvdd VDD 0 {vdd}",
        "",
        "* SAE REPLAY",
        "* The SAE net of the read run, point by point, so the offset amp sees",
        "* the SAE buffer's own edge into its real load.",
        f"vsae SAE 0 PWL({points})",
        "",
        "* INPUTS",
        f"vinp INPS 0 {vdd}",
        f"vinn INNS 0 {vdd}",
        "rinp INPS OSINP 1k",
        "rinn INNS OSINN 1k",
        "",
        "* AMP WITH A COLUMN'S LOADS",
        "* A second dummy sampler, switched by a second amp as on RBLREF, gives",
        "* INN the same injection as INP so that none of it reads as offset.",
        "xos OSINP OSINN SAE OSB OSP OSN VDD 0 senseamp",
        "xosload OSINP SAE OSB VDD 0 sampload",
        "xoslatch OSP OSN OSQ VDD 0 outlatch",
        "cosq OSQ 0 10f",
        "xpair VDD VDD SAE PAIRB PAIRP PAIRN VDD 0 senseamp",
        "xpairload OSINN SAE PAIRB VDD 0 sampload",
        "",
    ]
    return "\n".join(lines) + "\n"


# MEASUREMENT

def settings():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_PROCESS"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise sense.SimulationError("not set: " + " ".join(missing))
    return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
            os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]),
            control_timing.library(os.environ["SIGNOFF_PROCESS"]))


def run(spice, stop, waves, output):
    spice.command("save " + " ".join(waves))
    spice.command(f"tran {STEP} {stop:.4e}")
    spice.command(f"wrdata {output} " + " ".join(waves))


def read_run(spice, vdd, low_voltage, folder):
    # The run ends 0.3 ns after both outputs have latched their bits, once the amp's decision
    # time has passed, or 0.3 ns after SAE falls if that comes first. At ss_cold and 1.35 V SAE
    # stays up about 5 ns after the latches have settled.
    spice.command("save " + " ".join(READ_WAVES))
    limit = read_limit(low_voltage)

    def advance(stage, conditions, command):
        spice.command("delete all")
        for condition in conditions:
            spice.command(f"stop {condition}")
        spice.command(command)
        spice.command("wrdata progress.txt v(sae)")
        moment = sense.read_waves(folder / "progress.txt", ["v(sae)"])["time"][-1]
        if moment >= limit * (1 - 1e-6):
            raise sense.SimulationError(f"no {stage} within {limit * 1e9:.1f} ns")
        return moment

    rise = advance("SAE rise", [f"when v(sae) > {vdd / 2}"], f"tran {STEP} {limit:.4e}")
    latched = (f"when time > {rise + DECISION_TIME:.4e} when v(q0) < {0.2 * vdd:.4f}"
               f" when v(q1) > {0.8 * vdd:.4f}")
    moment = advance("SAE fall or latched outputs", [f"when v(sae) < {vdd / 2}", latched], "resume")
    advance("settling", [f"when time > {moment + 0.3e-9:.4e}"], "resume")
    spice.command("delete all")
    spice.command("wrdata read.txt " + " ".join(READ_WAVES))


def main():
    folder, header, netlist, vdd, library = settings()
    spice = Ngspice(folder)
    for line in ("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck",
                 "set wr_singlescale", "set wr_vecnames"):
        spice.command(line)

    # READ OF 0 AND 1
    low_voltage = vdd < LOW_VOLTAGE_BELOW
    (folder / "read.sp").write_text(deck(header, netlist, vdd, low_voltage, library))
    spice.command("source read.sp")
    read_run(spice, vdd, low_voltage, folder)
    waves = sense.read_waves(folder / "read.txt", READ_WAVES)
    read = sense.read_figures(waves, vdd)
    rwl_rise = sense.crossing(waves["time"], waves["v(rwl0)"], vdd / 2, rising=True)
    lead = rwl_rise - sense.crossing(waves["time"], waves["v(rrwl)"], vdd / 2, rising=True)
    spice.command("remcirc")

    # OFFSET AT THE REFERENCE LEVEL
    # Either read goes wrong where its bitline meets the reference, so the
    # offset is searched with both inputs about the sampled RBLREF level. At
    # the mean of a read-0 pair (near 0.75 V at ss) the amp cannot resolve a
    # small input within the SAE pulse at all.
    if read["sae_fall"] is None:
        if waves["time"][-1] < read["sae_rise"] + DECISION_TIME:
            raise sense.SimulationError("the read run ends inside the decision time")
        after = DECISION_TIME
    else:
        after = min(DECISION_TIME, read["sae_fall"] - read["sae_rise"])
    time, volts = sense.replay_window(waves["time"], waves["v(sae)"], read["sae_rise"],
                                      SAE_LEAD, after)
    (folder / "offset.sp").write_text(offset_deck(header, netlist, vdd, time, volts))
    spice.command("source offset.sp")
    common = read["reference"]

    def decide(differentials):
        bits = []
        for differential in differentials:
            spice.command(f"alter vinp dc={common + differential / 2:.6f}")
            spice.command(f"alter vinn dc={common - differential / 2:.6f}")
            run(spice, time[-1], OFFSET_WAVES, "offset.txt")
            result = sense.read_waves(folder / "offset.txt", OFFSET_WAVES)
            bits.append(sense.decision(result["v(osp)"][-1], result["v(osn)"][-1], vdd))
        return bits

    # An amp that cannot fire at the reference level has no margin either way.
    try:
        offset = sense.bisect_offsets(decide, 1, OFFSET_SPAN, OFFSET_STEPS)[0]
        margin0, margin1 = sense.margins_mv(read["sampled0"], read["sampled1"], offset)
    except sense.AmpStalled as error:
        print(f"sense: {error} at {common:.3f} V", file=sys.stderr)
        offset, margin0, margin1 = None, sense.FAILED_MV, sense.FAILED_MV
    if not read["latched0"]:
        margin0 = sense.FAILED_MV
    if not read["latched1"]:
        margin1 = sense.FAILED_MV
    print(f"margin_d0_mv = {margin0:.2f}")
    print(f"margin_d1_mv = {margin1:.2f}")
    print(f"rblref_headroom_mv = {read['headroom_mv']:.2f}")
    print(f"swing_mv = {read['swing_mv']:.2f}")
    print(f"wl_skew_ps = {abs(lead) * 1e12:.1f}")
    print(f"wl_lead_ps = {lead * 1e12:.1f}")
    print(f"sae_after_rwl_ps = {(read['sae_rise'] - rwl_rise) * 1e12:.1f}")
    print(f"differential_d0_mv = {1000 * (read['sampled0'][1] - read['sampled0'][0]):.2f}")
    print(f"differential_d1_mv = {1000 * (read['sampled1'][0] - read['sampled1'][1]):.2f}")
    if offset is not None:
        print(f"offset_mv = {1000 * offset:.2f}")


if __name__ == "__main__":
    try:
        main()
    except sense.SimulationError as error:
        print(f"sense: {error}", file=sys.stderr)
        sys.exit(1)
