import json
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from margins.wrdata import WaveformError, read_columns  # noqa: E402

# Q is sampled this long before the next clock edge
SAMPLE_BEFORE = 0.3e-9


class ReadoutError(Exception):
    pass


def load(path):
    """Read a wrdata file whose first column is time; return {name: array}, names lower case."""
    try:
        waves = read_columns(path)
    except WaveformError as error:
        raise ReadoutError(str(error)) from error
    if not all(np.all(np.isfinite(wave)) for wave in waves.values()):
        raise ReadoutError("%s holds a value that is not finite" % path)
    if next(iter(waves)) != "time":
        raise ReadoutError("%s has no header starting with time" % path)
    if np.any(np.diff(waves["time"]) < 0):
        raise ReadoutError("%s: time goes backwards" % path)
    return waves


def column(waves, name):
    try:
        return waves[name]
    except KeyError:
        raise ReadoutError("no waveform %s" % name)


def value_at(waves, name, t):
    time = waves["time"]
    if t < time[0] or t > time[-1]:
        raise ReadoutError("%s asked at %.3g s, outside the run" % (name, t))
    return float(np.interp(t, time, column(waves, name)))


def crossings(time, signal, level):
    """Times where signal crosses level, by linear interpolation, and their directions (+1 up)."""
    above = signal > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    out = []
    for i in index:
        t0, t1, v0, v1 = time[i], time[i + 1], signal[i], signal[i + 1]
        t = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        out.append((t, 1 if v1 > v0 else -1))
    return out


def word_at(waves, t):
    """The Q word at time t, each bit judged against half the supply at that time."""
    half = value_at(waves, "v(vdd)", t) / 2
    word = 0
    for bit in range(16):
        if value_at(waves, "v(q%d)" % bit, t) > half:
            word |= 1 << bit
    return word


def bits_correct(waves, accesses):
    """Read bits equal to the expected word, Q sampled just before the next clock edge."""
    correct = 0
    for access in accesses:
        if access["kind"] != "r":
            continue
        word = word_at(waves, access["clk"] + access["period"] - SAMPLE_BEFORE)
        correct += 16 - bin(word ^ access["data"]).count("1")
    return correct


def q_changes_in_writes(waves, accesses):
    """Q bits that cross half the supply during a write cycle."""
    time = waves["time"]
    changes = 0
    for access in accesses:
        if access["kind"] != "w":
            continue
        start, stop = access["clk"], access["clk"] + access["period"]
        window = (time >= start) & (time <= stop)
        if np.count_nonzero(window) < 2:
            raise ReadoutError("no samples in the write at %.3g s" % start)
        half = value_at(waves, "v(vdd)", start) / 2
        for bit in range(16):
            changes += len(crossings(time[window], column(waves, "v(q%d)" % bit)[window], half))
    return changes


def wordline_peak_pct(waves, accesses, ramp):
    """Highest word line that should be low, as a share of the supply at that moment.

    During an access every read and write word line but the addressed one of its kind must stay
    low, and during the supply ramp all of them.
    """
    time = waves["time"]
    supply = column(waves, "v(vdd)")
    windows = []
    for access in accesses:
        start, stop = access["clk"], access["clk"] + access["period"]
        selected = ("rwl%d" if access["kind"] == "r" else "wwl%d") % access["address"]
        windows.append((start, stop, selected))
    for (t0, rail0), (t1, rail1) in zip(ramp, ramp[1:]):
        if t1 > t0 and rail1 != rail0:
            windows.append((t0, t1, None))
    peak = 0.0
    for start, stop, selected in windows:
        window = (time >= start) & (time <= stop)
        if np.count_nonzero(window) < 2:
            raise ReadoutError("no samples between %.3g and %.3g s" % (start, stop))
        for kind in ("rwl", "wwl"):
            for row in range(16):
                name = "%s%d" % (kind, row)
                if name == selected:
                    continue
                line = column(waves, "v(xdut.%s)" % name)[window]
                peak = max(peak, float(np.max(line / supply[window])) * 100)
    return peak


def access_time(waves, access):
    """Clock at the pin rising through half the supply to the last Q bit crossing it.

    Q must hold the expected word just before the next clock edge, as bits_correct judges it,
    or the read fails. A bit that already held its expected value need not move.
    """
    time = waves["time"]
    start, stop = access["clk"] - 0.5e-9, access["clk"] + access["period"]
    window = (time >= start) & (time <= stop)
    half = value_at(waves, "v(vdd)", access["clk"]) / 2
    edges = [t for t, d in crossings(time[window], column(waves, "v(clk)")[window], half) if d > 0]
    if len(edges) != 1:
        raise ReadoutError("%d rising clock edges near %.3g s" % (len(edges), access["clk"]))

    # A bit that never reads has no crossing to time, so the word is checked first.
    if not isinstance(access.get("data"), int):
        raise ReadoutError("the read at %.3g s has no expected word" % access["clk"])
    wrong = word_at(waves, stop - SAMPLE_BEFORE) ^ access["data"]
    if wrong:
        bits = ", ".join("q%d" % bit for bit in range(16) if (wrong >> bit) & 1)
        raise ReadoutError("%s wrong at the end of the read at %.3g s" % (bits, access["clk"]))

    last = None
    for bit in range(16):
        for t, _ in crossings(time[window], column(waves, "v(q%d)" % bit)[window], half):
            last = t if last is None else max(last, t)
    if last is None:
        raise ReadoutError("no Q bit moved in the read at %.3g s" % access["clk"])
    return last - edges[0]


def replica_delay(waves, access):
    """RRWL rising to RBLREP falling, both through half the supply."""
    time = waves["time"]
    start, stop = access["clk"], access["clk"] + access["period"]
    window = (time >= start) & (time <= stop)
    half = value_at(waves, "v(vdd)", access["clk"]) / 2
    up = [t for t, d in crossings(time[window], column(waves, "v(xdut.rrwl)")[window], half) if d > 0]
    down = [t for t, d in crossings(time[window], column(waves, "v(xdut.rblrep)")[window], half) if d < 0]
    if not up or not down or down[0] < up[0]:
        raise ReadoutError("no replica discharge in the access at %.3g s" % access["clk"])
    return down[0] - up[0]


def done_falls(waves, accesses):
    """For each access, the time from its clock edge to done falling after it has risen.

    done must fall before the next edge, or the control's clear still holds act at that edge.
    An access whose done does not rise and fall before the run ends is given the end of the run,
    so a lost access reads as a late fall rather than no figure.
    """
    time = waves["time"]
    done = column(waves, "v(xdut.done)")
    falls = []
    for access in accesses:
        start = access["clk"]
        window = time >= start
        half = value_at(waves, "v(vdd)", start) / 2
        edges = crossings(time[window], done[window], half)
        rise = next((t for t, d in edges if d > 0), None)
        fall = next((t for t, d in edges if d < 0 and rise is not None and t > rise), None)
        if fall is None:
            fall = time[-1]
        falls.append(fall - start)
    return falls


def done_figures(waves, accesses):
    """Latest fall of done after its clock edge, and the least time from it to the next edge."""
    falls = done_falls(waves, accesses)
    margins = [access["period"] - fall for access, fall in zip(accesses, falls)]
    return {"done_fall_ns": max(falls) * 1e9, "done_to_clock_ns": min(margins) * 1e9}


def pattern_figures(waves, meta):
    accesses = meta["accesses"]
    figures = {
        "bits_correct": bits_correct(waves, accesses),
        "q_write_changes": q_changes_in_writes(waves, accesses),
        "wl_peak_pct": wordline_peak_pct(waves, accesses, meta["ramp"]),
    }
    figures.update(done_figures(waves, accesses))
    return figures


def wordline_skew(waves, access):
    """Selected read word line rising through half the supply, less RRWL doing the same."""
    time = waves["time"]
    start, stop = access["clk"], access["clk"] + access["period"]
    window = (time >= start) & (time <= stop)
    half = value_at(waves, "v(vdd)", access["clk"]) / 2
    rises = {}
    for name in ("v(xdut.rwl%d)" % access["address"], "v(xdut.rrwl)"):
        up = [t for t, d in crossings(time[window], column(waves, name)[window], half) if d > 0]
        if not up:
            raise ReadoutError("%s does not rise in the read at %.3g s" % (name, access["clk"]))
        rises[name] = up[0]
    return rises["v(xdut.rwl%d)" % access["address"]] - rises["v(xdut.rrwl)"]


def access_figures(waves, meta):
    reads = [a for a in meta["accesses"] if a["kind"] == "r"]
    own_mode = [a for a in reads if a["mode"] == reads[0]["mode"]]
    # without a held Q word the first read leaves Q from an unknown state, so it is not timed
    timed = own_mode if meta.get("q_start") is not None else own_mode[1:]
    times = [access_time(waves, a) for a in timed]
    if len(times) < 2:
        raise ReadoutError("fewer than two timed reads")
    figures = {"tac_ns": max(times) * 1e9}
    skews = [wordline_skew(waves, a) for a in own_mode]
    figures["wl_skew_ps"] = max(abs(skew) for skew in skews) * 1e12
    other = [a for a in reads if a["mode"] != reads[0]["mode"]]
    if other:
        lv = np.mean([replica_delay(waves, a) for a in own_mode])
        fast = np.mean([replica_delay(waves, a) for a in other])
        figures["replica_lv_over_fast"] = lv / fast
    figures["bits_correct"] = bits_correct(waves, meta["accesses"])
    figures.update(done_figures(waves, own_mode))
    return figures


def main(argv):
    if len(argv) != 3 or argv[1] not in ("pattern", "access"):
        print("usage: readout.py pattern|access BENCH", file=sys.stderr)
        return 2
    bench = argv[2]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        with open(os.path.join("build", "stim", bench + ".json")) as f:
            meta = json.load(f)
        waves = load(os.path.join(folder, bench + ".dat"))
        figures = (pattern_figures if argv[1] == "pattern" else access_figures)(waves, meta)
    except (OSError, ValueError, ReadoutError) as error:
        print("readout failed: %s" % error, file=sys.stderr)
        return 1
    for name, value in figures.items():
        if isinstance(value, float) and not math.isfinite(value):
            print("readout failed: %s is not finite" % name, file=sys.stderr)
            return 1
        print("%s = %.6g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
