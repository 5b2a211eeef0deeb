import json
import os
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import readout  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.8
PERIOD = 10e-9


def ramp(time, t0, v0, v1, edge=50e-12):
    return v0 + (v1 - v0) * np.clip((time - t0) / edge, 0, 1)


def macro_waves(reads, q_delays, glitch=None, rrwl_leads=None, done_falls=None):
    """Synthetic run: a clock edge at each access, Q moving to each read's word after its delay."""
    time = np.arange(0, len(reads) * PERIOD + 20e-9, 10e-12)
    waves = {"time": time, "v(vdd)": np.full_like(time, VDD)}
    clk = np.zeros_like(time)
    accesses = []
    for i, (kind, address, data) in enumerate(reads):
        t = 10e-9 + i * PERIOD
        clk += ramp(time, t, 0, VDD) - ramp(time, t + PERIOD / 2, 0, VDD)
        accesses.append({"kind": kind, "address": address, "data": data, "mode": "fast",
                         "clk": t, "period": PERIOD})
    waves["v(clk)"] = clk
    for bit in range(16):
        q = np.zeros_like(time)
        level = 0
        for access in accesses:
            if access["kind"] != "r":
                continue
            new = (access["data"] >> bit) & 1
            if new != level:
                q += ramp(time, access["clk"] + q_delays[bit], 0, VDD * (new - level))
                level = new
        waves["v(q%d)" % bit] = q
    for kind in ("rwl", "wwl"):
        for row in range(16):
            waves["v(xdut.%s%d)" % (kind, row)] = np.zeros_like(time)
    for access in accesses:
        name = "v(xdut.%s%d)" % ("rwl" if access["kind"] == "r" else "wwl", access["address"])
        waves[name] += ramp(time, access["clk"] + 1e-9, 0, VDD) - ramp(time, access["clk"] + 3e-9, 0, VDD)
    # RRWL rises with each access's word line, ahead of it by that access's lead
    leads = rrwl_leads or [0.0] * len(accesses)
    waves["v(xdut.rrwl)"] = np.zeros_like(time)
    for access, lead in zip(accesses, leads):
        start = access["clk"] + 1e-9 - lead
        waves["v(xdut.rrwl)"] += ramp(time, start, 0, VDD) - ramp(time, start + 2e-9, 0, VDD)
    # done rises 4 ns after each edge and falls at that access's time
    falls = done_falls or [7e-9] * len(accesses)
    waves["v(xdut.done)"] = np.zeros_like(time)
    for access, fall in zip(accesses, falls):
        waves["v(xdut.done)"] += (ramp(time, access["clk"] + 4e-9, 0, VDD)
                                  - ramp(time, access["clk"] + fall, 0, VDD))
    if glitch:
        name, t, height = glitch
        waves[name] += ramp(time, t, 0, height) - ramp(time, t + 0.2e-9, 0, height)
    return waves, accesses


def test_bits_correct_counts_each_wrong_bit():
    reads = [("r", 1, 0x00FF), ("r", 2, 0xFF00)]
    waves, accesses = macro_waves(reads, [3e-9] * 16)
    assert readout.bits_correct(waves, accesses) == 32
    accesses[1]["data"] = 0xFF03
    assert readout.bits_correct(waves, accesses) == 30


def test_bits_correct_misses_a_late_bit():
    delays = [3e-9] * 16
    delays[7] = 9.9e-9  # after the sampling instant
    waves, accesses = macro_waves([("r", 1, 0x00FF)], delays)
    assert readout.bits_correct(waves, accesses) == 15


def test_access_time_is_the_last_bit():
    delays = [2e-9 + 0.1e-9 * b for b in range(16)]
    waves, accesses = macro_waves([("r", 1, 0xFFFF), ("r", 2, 0x0000)], delays)
    tac = readout.access_time(waves, accesses[1])
    # clock and Q both cross at mid-edge, 25 ps after their ramps start
    assert tac == pytest.approx(3.5e-9, abs=5e-12)
    delays.reverse()
    waves, accesses = macro_waves([("r", 1, 0xFFFF), ("r", 2, 0x0000)], delays)
    assert readout.access_time(waves, accesses[1]) == pytest.approx(3.5e-9, abs=5e-12)


# a bit stuck at the value it held before the read, and one that settles after the sampling instant
@pytest.mark.parametrize("fault", ["stuck", "late"])
def test_access_time_fails_unless_every_bit_reads(fault):
    delays = [2e-9 + 0.1e-9 * b for b in range(16)]
    if fault == "late":
        delays[7] = 9.9e-9
    waves, accesses = macro_waves([("r", 1, 0xFFFF), ("r", 2, 0x0000)], delays)
    if fault == "stuck":
        waves["v(q7)"][:] = VDD
    with pytest.raises(readout.ReadoutError, match="q7"):
        readout.access_time(waves, accesses[1])


def test_access_time_lets_a_held_bit_stay():
    delays = [2e-9 + 0.1e-9 * b for b in range(16)]
    waves, accesses = macro_waves([("r", 1, 0x00FF), ("r", 2, 0x0F0F)], delays)
    # bits 0-3 and 12-15 keep their value, so the last to move is bit 11
    assert readout.access_time(waves, accesses[1]) == pytest.approx(3.1e-9, abs=5e-12)
    waves["v(q13)"][:] = VDD
    with pytest.raises(readout.ReadoutError, match="q13"):
        readout.access_time(waves, accesses[1])


def test_access_time_needs_the_expected_word():
    waves, accesses = macro_waves([("r", 1, 0xFFFF), ("r", 2, 0x0000)], [2e-9] * 16)
    del accesses[1]["data"]
    with pytest.raises(readout.ReadoutError):
        readout.access_time(waves, accesses[1])
    waves, accesses = macro_waves([("r", 1, 0xFFFF), ("r", 2, 0x0000)], [2e-9] * 16)
    del waves["v(q12)"]
    with pytest.raises(readout.ReadoutError):
        readout.access_time(waves, accesses[1])


@pytest.mark.parametrize("slow", [2, 3])
def test_access_figures_take_the_worst_read(slow):
    reads = [("r", 1, 0x0000), ("r", 2, 0xFFFF), ("r", 1, 0x0000), ("r", 2, 0xFFFF)]
    waves, accesses = macro_waves(reads, [2e-9] * 16)
    # slow down one read only: move its Q edges 1 ns later
    late, _ = macro_waves(reads, [3e-9] * 16)
    stop = accesses[slow]["clk"] + PERIOD
    third = (waves["time"] > accesses[slow]["clk"]) & (waves["time"] < stop)
    for bit in range(16):
        waves["v(q%d)" % bit][third] = late["v(q%d)" % bit][third]
    figures = readout.access_figures(waves, {"accesses": accesses})
    assert figures["tac_ns"] == pytest.approx(3.0, abs=0.01)


def test_wordline_skew_has_its_sign():
    reads = [("r", 1, 0x0000), ("r", 2, 0xFFFF)]
    waves, accesses = macro_waves(reads, [2e-9] * 16, rrwl_leads=[30e-12, -45e-12])
    assert readout.wordline_skew(waves, accesses[0]) == pytest.approx(30e-12, abs=2e-12)
    assert readout.wordline_skew(waves, accesses[1]) == pytest.approx(-45e-12, abs=2e-12)


@pytest.mark.parametrize("leads", [[5e-12, 20e-12, -40e-12], [5e-12, -40e-12, 20e-12]])
def test_access_figures_take_the_largest_skew(leads):
    reads = [("r", 1, 0x0000), ("r", 2, 0xFFFF), ("r", 1, 0x0000)]
    waves, accesses = macro_waves(reads, [2e-9] * 16, rrwl_leads=leads)
    figures = readout.access_figures(waves, {"accesses": accesses})
    assert figures["wl_skew_ps"] == pytest.approx(40.0, abs=2.0)


def test_wordline_skew_needs_both_lines():
    waves, accesses = macro_waves([("r", 1, 0x0000)], [2e-9] * 16)
    del waves["v(xdut.rrwl)"]
    with pytest.raises(readout.ReadoutError):
        readout.wordline_skew(waves, accesses[0])
    waves, accesses = macro_waves([("r", 1, 0x0000)], [2e-9] * 16)
    waves["v(xdut.rwl1)"][:] = 0
    with pytest.raises(readout.ReadoutError):
        readout.wordline_skew(waves, accesses[0])


def test_q_changes_in_writes():
    reads = [("r", 1, 0x000F), ("w", 3, 0x1234), ("r", 1, 0x000F)]
    waves, accesses = macro_waves(reads, [2e-9] * 16)
    assert readout.q_changes_in_writes(waves, accesses) == 0
    waves["v(q9)"] += ramp(waves["time"], accesses[1]["clk"] + 2e-9, 0, VDD)
    assert readout.q_changes_in_writes(waves, accesses) == 1


def test_wordline_peak_sees_the_wrong_row_only():
    reads = [("r", 4, 0x0001), ("w", 5, 0x0002)]
    waves, accesses = macro_waves(reads, [2e-9] * 16)
    assert readout.wordline_peak_pct(waves, accesses, [[0, "vdd"]]) == pytest.approx(0.0, abs=1e-9)
    glitch = ("v(xdut.rwl4)", accesses[1]["clk"] + 0.5e-9, 0.36)
    waves, accesses = macro_waves(reads, [2e-9] * 16, glitch)
    assert readout.wordline_peak_pct(waves, accesses, [[0, "vdd"]]) == pytest.approx(20.0, abs=0.5)


def test_load_rejects_garbled_and_missing(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text("time v(q0)\n0 0\n1e-9 1.8\n")
    assert readout.load(str(good))["v(q0)"][1] == 1.8
    bad = tmp_path / "bad.dat"
    bad.write_text("time v(q0)\n0 0\n1e-9 nan-ish\n")
    with pytest.raises(readout.ReadoutError):
        readout.load(str(bad))
    short = tmp_path / "short.dat"
    short.write_text("time v(q0)\n0 0 5\n1e-9 1.8 5\n")
    with pytest.raises(readout.ReadoutError):
        readout.load(str(short))
    with pytest.raises(readout.ReadoutError):
        readout.load(str(tmp_path / "none.dat"))


def test_main_fails_without_waveforms(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.chdir(tmp_path)
    os.makedirs("build/stim")
    with open("build/stim/pattern_fast.json", "w") as f:
        json.dump({"accesses": [], "ramp": []}, f)
    assert readout.main(["readout.py", "pattern", "pattern_fast"]) == 1
    assert readout.main(["readout.py", "bogus", "pattern_fast"]) == 2


def test_wordline_peak_watches_the_supply_ramp_only():
    reads = [("w", 4, 0x0001), ("r", 5, 0x0002)]
    waves, accesses = macro_waves(reads, [2e-9] * 16)
    stop = waves["time"][-1]
    # a word line left high after the accesses falls inside the ramp
    waves["v(xdut.wwl9)"] += ramp(waves["time"], stop - 3e-9, 0, 0.9)
    quiet = [[0, "vdd"], [stop - 5e-9, "vdd"]]
    assert readout.wordline_peak_pct(waves, accesses, quiet) == pytest.approx(0.0, abs=1e-9)
    ramped = [[0, "vdd"], [stop - 5e-9, "vdd"], [stop, "vlv"]]
    assert readout.wordline_peak_pct(waves, accesses, ramped) == pytest.approx(50.0, abs=0.5)


# DONE FALLING
def test_done_figures_known_answer():
    reads = [("r", 1, 0x0000), ("w", 2, 0xFFFF)]
    waves, accesses = macro_waves(reads, [2e-9] * 16, done_falls=[7e-9, 8e-9])
    figures = readout.done_figures(waves, accesses)
    # both edges cross half supply 25 ps into their ramps
    assert figures["done_fall_ns"] == pytest.approx(8.025, abs=0.005)
    assert figures["done_to_clock_ns"] == pytest.approx(10.0 - 8.025, abs=0.005)


@pytest.mark.parametrize("falls", [[6e-9, 9.5e-9, 7e-9], [9.5e-9, 6e-9, 7e-9]])
def test_done_figures_take_the_latest(falls):
    reads = [("r", 1, 0x0000), ("r", 2, 0xFFFF), ("w", 3, 0x1234)]
    waves, accesses = macro_waves(reads, [2e-9] * 16, done_falls=falls)
    figures = readout.done_figures(waves, accesses)
    assert figures["done_to_clock_ns"] == pytest.approx(0.475, abs=0.005)


def test_done_after_the_next_edge_is_negative():
    reads = [("r", 1, 0x0000), ("r", 2, 0xFFFF)]
    waves, accesses = macro_waves(reads, [2e-9] * 16, done_falls=[11e-9, 7e-9])
    figures = readout.done_figures(waves, accesses)
    assert figures["done_to_clock_ns"] == pytest.approx(-1.025, abs=0.005)


def test_done_that_never_falls_reads_the_run_end():
    waves, accesses = macro_waves([("r", 1, 0x0000)], [2e-9] * 16, done_falls=[1.0])
    figures = readout.done_figures(waves, accesses)
    # the run ends 20 ns after the one cycle starts at 10 ns
    assert figures["done_to_clock_ns"] == pytest.approx(10.0 - 20.0, abs=0.02)
    del waves["v(xdut.done)"]
    with pytest.raises(readout.ReadoutError):
        readout.done_figures(waves, accesses)


# ACCESS BENCH CASES
# Two reads from a held 00FF (hex): 0F0F, in which half the bits hold, then F0F0. The slowest
# bit crosses 2.6 ns and 3.7 ns after the rising clock edge, which falls 5 ns after it rises.
def run_access_case(tmp_path, monkeypatch, waveform):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.chdir(tmp_path)
    os.makedirs("build/stim")
    shutil.copy(os.path.join(CASES, "access_read.json"), "build/stim/access_case.json")
    if waveform is not None:
        shutil.copy(os.path.join(CASES, waveform), "access_case.dat")
    return readout.main(["readout.py", "access", "access_case"])


def test_access_case_known_answer(tmp_path, monkeypatch, capsys):
    waves = readout.load(os.path.join(CASES, "access_read.dat"))
    with open(os.path.join(CASES, "access_read.json")) as f:
        meta = json.load(f)
    assert readout.access_time(waves, meta["accesses"][0]) == pytest.approx(2.6e-9, abs=5e-12)
    assert readout.access_time(waves, meta["accesses"][1]) == pytest.approx(3.7e-9, abs=5e-12)
    assert run_access_case(tmp_path, monkeypatch, "access_read.dat") == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["tac_ns"]) == pytest.approx(3.7, abs=0.005)
    assert float(printed["bits_correct"]) == 32


def test_access_case_with_a_stuck_bit_fails(tmp_path, monkeypatch, capsys):
    # Q7 stays at its held 1 in the first read, and the last bit still crosses at 3.7 ns
    waves = readout.load(os.path.join(CASES, "access_read_stuck.dat"))
    with open(os.path.join(CASES, "access_read.json")) as f:
        meta = json.load(f)
    assert readout.bits_correct(waves, meta["accesses"]) == 31
    with pytest.raises(readout.ReadoutError, match="q7"):
        readout.access_figures(waves, meta)
    assert run_access_case(tmp_path, monkeypatch, "access_read_stuck.dat") == 1
    captured = capsys.readouterr()
    assert "tac_ns" not in captured.out
    assert "q7" in captured.err


@pytest.mark.parametrize("waveform", ["access_garbled.dat", None])
def test_access_case_garbled_or_missing_fails(tmp_path, monkeypatch, capsys, waveform):
    assert run_access_case(tmp_path, monkeypatch, waveform) == 1
    assert "tac_ns" not in capsys.readouterr().out
