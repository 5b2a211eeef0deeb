import json
import os
import sys

import control_timing

EDGE = 0.1e-9
RESET = 5e-9
START = 10e-9
TIMING = control_timing.read()
PERIOD = {mode: control_timing.for_mode(TIMING, mode)["cycle"] * 1e-9 for mode in ("fast", "lv")}
RAMP = 20e-9
SETTLE = 10e-9
PINS = ["CLK", "RST_N", "CE", "WE", "MODE"] + ["A%d" % i for i in range(4)] + ["D%d" % i for i in range(16)]
CHECKER = (0x5555, 0xAAAA)


def checkerboard(word, inverse=False):
    value = CHECKER[(word & 1) ^ int(inverse)]
    return value


def plan(bench):
    """Return the list of steps of a bench: ('w'|'r', address, data, mode) or ('ramp', None, None, None)."""
    steps = []
    if bench == "pattern_fast":
        for inverse in (False, True):
            steps += [("w", a, checkerboard(a, inverse), "fast") for a in range(16)]
            steps += [("r", a, checkerboard(a, inverse), "fast") for a in range(16)]
    elif bench == "pattern_lv":
        steps += [("w", a, checkerboard(a), "fast") for a in range(16)]
        steps.append(("ramp", None, None, None))
        steps += [("r", a, checkerboard(a), "lv") for a in range(16)]
        steps += [("w", a, checkerboard(a, True), "lv") for a in range(16)]
        steps += [("r", a, checkerboard(a, True), "lv") for a in range(16)]
    elif bench in ("model_fast", "model_lv"):
        # the access reads of one mode, each at its own supply, for the model bench
        mode = bench[len("model_"):]
        steps += [("r", 5, 0x0000, mode), ("r", 10, 0xFFFF, mode)]
    elif bench in ("access_fast", "access_lv"):
        mode = "fast" if bench == "access_fast" else "lv"
        steps += [("r", 5, 0x0000, mode), ("r", 10, 0xFFFF, mode)]
        if bench == "access_lv":
            # the same reads in fast mode at this supply, to compare the replica delays
            steps += [("r", 5, 0x0000, "fast"), ("r", 10, 0xFFFF, "fast")]
    elif bench in ("lead_fast", "lead_lv"):
        # reads after writes and a write after a read, each to an address far from the last,
        # then every word read back
        mode = bench[len("lead_"):]
        steps += [("w", 6, 0xAAAA, mode), ("r", 5, 0x0000, mode), ("w", 9, 0x5555, mode),
                  ("r", 10, 0xFFFF, mode), ("r", 6, 0xAAAA, mode), ("r", 9, 0x5555, mode),
                  ("r", 5, 0x0000, mode)]
    elif bench == "energy":
        # every address bit, D pin and Q output changes into the measured read, and the
        # all-zero word discharges every read bitline
        steps += [("r", 8, 0xFFFF, "fast"), ("r", 7, 0x0000, "fast")]
    elif bench == "leakage":
        steps += [("w", 15, checkerboard(15), "lv")]
    else:
        raise ValueError("unknown bench %s" % bench)
    return steps


def preload(bench):
    """Words stored and Q held at the start of a bench that does not judge writing them."""
    if bench in ("access_fast", "access_lv", "model_fast", "model_lv"):
        return {5: 0x0000, 10: 0xFFFF}, 0xFFFF
    if bench in ("lead_fast", "lead_lv"):
        return {5: 0x0000, 6: 0x5555, 9: 0xAAAA, 10: 0xFFFF}, 0x5555
    if bench == "energy":
        return {8: 0xFFFF, 7: 0x0000}, 0x0000
    if bench == "leakage":
        return {a: checkerboard(a) for a in range(16)}, 0x0000
    return {}, None


def initial_conditions(words, q_word):
    lines = []
    for address, data in sorted(words.items()):
        for bit in range(16):
            high, low = ("{vdd}", "0") if (data >> bit) & 1 else ("0", "{vdd}")
            cell = "xdut.xcore.xc%d_%d" % (address, bit)
            lines.append(".ic v(%s.q)=%s v(%s.qb)=%s" % (cell, high, cell, low))
    if q_word is not None:
        for bit in range(16):
            high, low = ("{vdd}", "0") if (q_word >> bit) & 1 else ("0", "{vdd}")
            latch = "xdut.xcol%d.xlatch" % bit
            lines.append(".ic v(%s.qi)=%s v(%s.qb)=%s" % (latch, high, latch, low))
    return lines


class Wave:
    """A PWL of one pin, in logic levels, with the supply level chosen per point."""

    def __init__(self, level):
        self.points = [(0.0, level, "vdd")]

    def set(self, time, level, rail):
        last_t, last_level, last_rail = self.points[-1]
        if level == last_level and rail == last_rail:
            return
        self.points.append((time, last_level, last_rail))
        self.points.append((time + EDGE, level, rail))

    def spice(self):
        out = []
        for t, level, rail in self.points:
            out.append("%.6gn %s" % (t * 1e9, "{%s}" % rail if level else "0"))
        return "pwl(" + " ".join(out) + ")"


def build(bench):
    steps = plan(bench)
    waves = {pin: Wave(0) for pin in PINS}
    supply = [(0.0, "vdd")]
    t = START
    rail = "vdd"
    accesses = []
    waves["RST_N"].set(RESET, 1, rail)
    for kind, address, data, mode in steps:
        if kind == "ramp":
            # MODE goes to 1 before the supply leaves the fast range; no clock during the ramp
            waves["MODE"].set(t, 1, rail)
            t += SETTLE
            supply += [(t, "vdd"), (t + RAMP, "vlv")]
            for pin in PINS:
                last = waves[pin].points[-1]
                if last[1]:
                    waves[pin].points += [(t, 1, "vdd"), (t + RAMP, 1, "vlv")]
            rail = "vlv"
            t += RAMP + SETTLE
            continue
        # access_lv stays at the low-voltage supply, so its fast-mode reads keep the slower cycle
        period = PERIOD["lv"] if bench == "access_lv" else PERIOD[mode]
        setup = t - period / 2 if accesses else t - 5e-9
        waves["CE"].set(setup, 1, rail)
        waves["WE"].set(setup, int(kind == "w"), rail)
        waves["MODE"].set(setup, int(mode == "lv"), rail)
        for bit in range(4):
            waves["A%d" % bit].set(setup, (address >> bit) & 1, rail)
        if kind == "w" or bench == "energy":
            for bit in range(16):
                waves["D%d" % bit].set(setup, (data >> bit) & 1, rail)
        waves["CLK"].set(t, 1, rail)
        waves["CLK"].set(t + period / 2, 0, rail)
        accesses.append({"kind": kind, "address": address, "data": data, "mode": mode,
                         "clk": t, "period": period})
        t += period
    last = accesses[-1]
    waves["CE"].set(last["clk"] + last["period"] / 2, 0, rail)
    stop = t + (100e-9 if bench == "leakage" else 5e-9)
    lines = ["* pin stimulus, written by benches/stimulus.py"]
    for pin in PINS:
        lines.append("v%s %s_src 0 %s" % (pin.lower(), pin.lower(), waves[pin].spice()))
    ramp = " ".join("%.6gn {%s}" % (p[0] * 1e9, p[1]) for p in supply)
    # core, periphery, control and pin drivers each on a source of its own, so charge is read apart
    for name, net in (("vvdd", "VDD"), ("vvdda", "VDDA"), ("vvddl", "VDDL"), ("vvdrv", "VDRV")):
        lines.append("%s %s 0 pwl(%s)" % (name, net, ramp))
    lines.append(".param t_stop=%.6gn" % (stop * 1e9))
    if bench == "energy":
        lines.append(".csparam t_cycle0=%.6gn t_cycle1=%.6gn" % (last["clk"] * 1e9, (last["clk"] + last["period"]) * 1e9))
    if bench == "leakage":
        lines.append(".csparam t_idle0=%.6gn t_idle1=%.6gn" % ((stop - 50e-9) * 1e9, stop * 1e9))
    words, q_word = preload(bench)
    lines += initial_conditions(words, q_word)
    text = "\n".join(lines) + "\n"
    meta = {"bench": bench, "stop": stop, "edge": EDGE, "ramp": supply, "accesses": accesses,
            "q_start": q_word}
    return text, meta


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: stimulus.py OUTDIR")
    out = argv[1]
    os.makedirs(out, exist_ok=True)
    for bench in ("pattern_fast", "pattern_lv", "access_fast", "access_lv", "energy", "leakage",
                  "model_fast", "model_lv", "lead_fast", "lead_lv"):
        text, meta = build(bench)
        with open(os.path.join(out, bench + ".sp"), "w") as f:
            f.write(text)
        with open(os.path.join(out, bench + ".json"), "w") as f:
            json.dump(meta, f, indent=1)


if __name__ == "__main__":
    main(sys.argv)
