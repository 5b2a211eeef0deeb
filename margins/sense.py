import numpy as np

from margins.wrdata import WaveformError, read_columns

FAILED_MV = -1000.0      # printed for a data value whose latch holds the wrong bit
HEADROOM_V = 0.2         # RBLREF must stay this far above the input pair's threshold


class SimulationError(RuntimeError):
    pass


class AmpStalled(SimulationError):
    """The amp did not fire at all, which is a failed sample, not a failed run."""


# WAVEFORMS

def read_waves(path, names):
    """Time and the named columns of an ngspice wrdata file."""
    try:
        columns = read_columns(path)
    except WaveformError as error:
        raise SimulationError(str(error)) from error
    if not all(np.all(np.isfinite(column)) for column in columns.values()):
        raise SimulationError(f"{path} holds a value that is not finite")
    time = next(iter(columns.values()))
    if np.any(np.diff(time) <= 0):
        raise SimulationError(f"{path} has no rising time axis")
    waves = {"time": time}
    for name in names:
        if name.lower() not in columns:
            raise SimulationError(f"{path} has no column {name}")
        waves[name] = columns[name.lower()]
    return waves


def crossing(time, values, level, rising, after=None):
    """First time after `after` at which values cross level in the given direction."""
    start = 0 if after is None else int(np.searchsorted(time, after))
    for index in range(max(start, 1), len(time)):
        before, now = values[index - 1], values[index]
        if (before < level <= now) if rising else (before > level >= now):
            fraction = (level - before) / (now - before)
            return time[index - 1] + fraction * (time[index] - time[index - 1])
    edge = "rising" if rising else "falling"
    raise SimulationError(f"no {edge} crossing of {level:.3f} V")


def value_at(time, values, moment):
    if not time[0] <= moment <= time[-1]:
        raise SimulationError(f"{moment:.3e} s lies outside the run")
    return float(np.interp(moment, time, values))


def replay_window(time, values, rise, lead, after):
    """Samples from `lead` before a rising edge to `after` it, moved to start at 0."""
    start, stop = rise - lead, rise + after
    if start < time[0] or stop > time[-1]:
        raise SimulationError("the read run does not cover the SAE replay")
    inside = (time > start) & (time < stop)
    window = np.concatenate(([start], time[inside], [stop]))
    return window - start, np.interp(window, time, values)


# AMPLIFIER DECISIONS AND OFFSET

def decision(outp, outn, vdd):
    """1 when OUTN is below OUTP (the amp reads INP above INN).

    An amp still regenerating already shows the sign it will settle to, and
    an exact tie (a mismatch-free amp probed at its offset) counts as 0. Only
    outputs that never left the precharge level count as no decision.
    """
    if min(outp, outn) > 0.98 * vdd:
        raise AmpStalled(f"amp never fired: OUTP {outp:.3f} V, OUTN {outn:.3f} V")
    return 1 if outp > outn else 0


def bisect_offsets(decide, count, span, steps, widenings=3):
    """Input offsets of `count` comparators searched together, in volts.

    decide(differentials) runs all comparators once and returns one bit each,
    1 when a comparator reads INP above INN. Each search starts on +-span and
    halves it `steps` times. A bracket end that no step has tried is tried at
    the end, and if the offset lies beyond it the bracket moves out by 2 span,
    at most `widenings` times.
    """
    searches = [{"low": -span, "high": span, "low_known": False, "high_known": False,
                 "steps": steps, "moves": 0} for _ in range(count)]

    def probe(search):
        if search["steps"]:
            return "middle", (search["low"] + search["high"]) / 2
        if not search["low_known"]:
            return "low", search["low"]
        if not search["high_known"]:
            return "high", search["high"]
        return None, (search["low"] + search["high"]) / 2

    while True:
        plans = [probe(search) for search in searches]
        if all(kind is None for kind, _ in plans):
            break
        bits = decide([value for _, value in plans])
        if len(bits) != count:
            raise SimulationError(f"{len(bits)} decisions for {count} comparators")
        for search, (kind, value), bit in zip(searches, plans, bits):
            if kind == "middle":
                side = "high" if bit else "low"
                search[side], search[side + "_known"] = value, True
                search["steps"] -= 1
            elif kind in ("low", "high"):
                beyond = bool(bit) if kind == "low" else not bit
                if not beyond:
                    search[kind + "_known"] = True
                    continue
                if search["moves"] == widenings:
                    raise SimulationError(f"offset beyond {abs(value) * 1000:.0f} mV")
                width = 2 * span
                if kind == "low":
                    search["high"], search["low"] = search["low"], search["low"] - width
                else:
                    search["low"], search["high"] = search["high"], search["high"] + width
                search.update(low_known=kind == "high", high_known=kind == "low",
                              steps=steps, moves=search["moves"] + 1)
    return [(search["low"] + search["high"]) / 2 for search in searches]


# MARGINS

def margins_mv(sampled0, sampled1, offset):
    """Margins for reading 0 and 1, in mV.

    sampled0 and sampled1 are (SP, SN) of the live amps at isolation when
    reading 0 and 1, and offset is the amp's input offset in volts. A positive
    offset needs INP above INN to read 1, so it eats into the margin for 1 and
    adds to the margin for 0.
    """
    margin0 = (sampled0[1] - sampled0[0]) + offset
    margin1 = (sampled1[0] - sampled1[1]) - offset
    return 1000 * margin0, 1000 * margin1


def latched_bit(q, vdd):
    if q > 0.8 * vdd:
        return 1
    if q < 0.2 * vdd:
        return 0
    return None


# READ RUN

def read_figures(waves, vdd):
    """Figures of one read of 0 (column 0) and 1 (column 1) at one SAE pulse; sae_fall is None
    where the run ended with SAE still high."""
    time, sae = waves["time"], waves["v(sae)"]
    rise = crossing(time, sae, vdd / 2, rising=True)
    # a run that ends once both latches hold their bits may end before SAE falls
    fall = None
    if sae[-1] < vdd / 2:
        fall = crossing(time, sae, vdd / 2, rising=False, after=rise)
        if time[-1] - fall < 0.1e-9:
            raise SimulationError("the read run ends as SAE falls")

    def at_rise(name):
        return value_at(time, waves[name], rise)

    sampled0 = (at_rise("v(xd0.xsa.sp)"), at_rise("v(xd0.xsa.sn)"))
    sampled1 = (at_rise("v(xd1.xsa.sp)"), at_rise("v(xd1.xsa.sn)"))
    threshold = at_rise("v(vt)")
    reference = min(sampled0[1], sampled1[1])
    latched0 = latched_bit(waves["v(q0)"][-1], vdd) == 0
    latched1 = latched_bit(waves["v(q1)"][-1], vdd) == 1
    if fall is None and not (latched0 and latched1):
        raise SimulationError("SAE never fell and the outputs did not latch")
    return {
        "sae_rise": rise,
        "sae_fall": fall,
        "sampled0": sampled0,
        "sampled1": sampled1,
        "reference": (sampled0[1] + sampled1[1]) / 2,
        "swing_mv": 1000 * (waves["v(rbl0)"][0] - at_rise("v(rbl0)")),
        "headroom_mv": 1000 * (reference - threshold - HEADROOM_V),
        "latched0": latched0,
        "latched1": latched1,
    }
