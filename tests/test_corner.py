# Corner script tests

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import corner  # noqa: E402
import spice  # noqa: E402
from corner import UI  # noqa: E402


def say(message):
    print(f"[corner] {message}", flush=True)


def test_read_levels_follow_termination():
    say("read levels: 40 ohm against 40 ohm gives 1/2, 3/4 and 1 of vdd; 48 ohm gives 0.4545")
    assert corner.read_levels(0.7, 1.0) == pytest.approx([0.35, 0.525, 0.7])
    assert corner.read_levels(1.0, 1.2)[0] == pytest.approx(40 / 88)


def test_thresholds_by_class():
    say("thresholds: mid +- h0/2 + h1 (p - 1), index 2p + j")
    levels = [0.35, 0.525, 0.70]
    refs = corner.thresholds(levels, h0=0.6, h1=0.2)
    step = 0.175
    assert refs[0] == pytest.approx(0.525 - 0.3 * step - 0.2 * step)
    assert refs[1] == pytest.approx(0.525 + 0.3 * step - 0.2 * step)
    assert refs[4] == pytest.approx(0.525 - 0.3 * step + 0.2 * step)
    assert refs[5] == pytest.approx(0.525 + 0.3 * step + 0.2 * step)
    assert refs[2] < refs[3] and refs[0] < refs[2] < refs[4]


def test_ladder_codes_and_origins():
    say("ladder: lower code 0 is tap 4, upper code 0 is tap 32; codes clip at 0 and 31")
    vdd = 0.7
    assert corner.ladder_voltage(0, vdd, 0) == pytest.approx(vdd * (0.40 + 0.60 * 4 / 63))
    assert corner.ladder_voltage(0, vdd, 1) == pytest.approx(vdd * (0.40 + 0.60 * 32 / 63))
    for group in (0, 1):
        for code in (0, 7, 31):
            assert corner.ladder_code(corner.ladder_voltage(code, vdd, group), vdd, group) == code
    assert corner.ladder_code(0.1, vdd, 0) == 0
    assert corner.ladder_code(0.9, vdd, 1) == 31
    assert corner.ladder_code(0.60, vdd, 0) > corner.ladder_code(0.50, vdd, 0)


def test_delay_code_modulo_ui():
    say("delay code: nearest to the target modulo one UI, from either side")
    delays = np.arange(144) * 1.0e-12 + 50e-12
    assert corner.delay_code(delays, 60e-12) == 10
    assert corner.delay_code(delays, 60e-12 + UI) in (10, 99)
    target = 50e-12 + 120e-12 - UI
    assert abs(((delays[corner.delay_code(delays, target)] - target) / UI + 0.5) % 1 - 0.5) * UI < 0.6e-12


def test_dram_points_levels_and_edges():
    say("bench DRAM: vdd until the burst, trit x at x vdd/2 with 25 ps edges, vdd after")
    points = corner.dram_points(0.7, [0, 1, 2, 2, 0], 1e-9)
    times = [time for time, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    value = dict(points)
    assert value[1e-9] == 0.7 and value[1e-9 + 25e-12] == 0.0
    assert value[1e-9 + UI + 25e-12] == pytest.approx(0.35)
    assert value[1e-9 + 2 * UI + 25e-12] == pytest.approx(0.7)
    assert points[-1][1] == pytest.approx(0.7)


def test_clock_points_period_and_edges():
    say("bench clock: period 2 UI, 20 ps edges, starts low")
    points = corner.clock_points(0.7, 100e-12, 100e-12 + 3 * corner.CLOCK_PERIOD + 1e-15)
    rising = [time for (time, value), (_, before) in zip(points[1:], points) if value == 0.7 and before == 0.0]
    assert np.diff(rising) == pytest.approx([corner.CLOCK_PERIOD] * 2)
    assert rising[0] == pytest.approx(120e-12)


def test_bursts_are_coded_prbs():
    say("bursts: 126 trits each, 18 codewords, every trit value present")
    write, read = corner.burst_trits()
    assert len(write) == 126 and len(read) == 126 and write != read
    assert set(write) == {0, 1, 2} and set(read) == {0, 1, 2}


def test_read_log_parses_and_rejects(tmp_path):
    say("read log: digits, e and x become 9; garbled and missing logs fail")
    good = tmp_path / "good.txt"
    good.write_text("311 22222222\n1025 0120e21x\n")
    assert corner.read_log(good) == [2] * 8 + [0, 1, 2, 0, 9, 2, 1, 9]
    bad = tmp_path / "bad.txt"
    bad.write_text("311 2222222\n")
    with pytest.raises(spice.SimulationError):
        corner.read_log(bad)
    with pytest.raises(spice.SimulationError):
        corner.read_log(tmp_path / "missing.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(spice.SimulationError):
        corner.read_log(tmp_path / "empty.txt")


def test_count_devices_expands_and_skips_bench():
    say("device count: nested subcircuits expand, bench elements and comments do not count")
    cells = """.subckt inv a y vdd vss
N1 y a vdd vdd pmos_lvt nfin=2 $ 2 fins
N2 y a vss vss nmos_lvt nfin=2
C1 y vss 1f
.ends
.subckt buf a y vdd vss
X1 a m vdd vss inv
X2 m y vdd vss
+ inv
R1 a y 1k
.ends
"""
    top = "Xb in out vdd 0 buf $ words after\nXc a b chan\nR9 a b 1\nN9 a b c d nmos_lvt\n"
    assert spice.count_devices(cells, top, {"buf"}) == {"transistors": 4, "resistors": 1, "capacitors": 2}
    assert spice.count_devices(cells, top + "Xd a b vdd 0 buf\n", {"buf"})["transistors"] == 8
    with pytest.raises(spice.SimulationError):
        spice.count_devices(cells, "Xe a b vdd 0 nothing\n", {"nothing"})


def test_values_takes_last_of_each_name():
    say("values: name = number lines, the last one wins")
    assert spice.values("a = 1\nb = 2.5e-3\na = 3\nnot a value\n") == {"a": 3.0, "b": 2.5e-3}
