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


def test_tap_of_origins():
    say("ladder: lower references take code c at tap c + 4, upper ones at tap c + 32")
    assert [corner.tap_of(reference, 0) for reference in range(6)] == [4, 32] * 3
    assert corner.tap_of(4, 31) == 35 and corner.tap_of(5, 31) == 63
    for code in (-1, 32):
        with pytest.raises(ValueError):
            corner.tap_of(0, code)


def all_pins(level=0):
    pins = {f"sel{reference}_{tap}": level for reference in range(6) for tap in range(32)}
    pins.update({f"c{bit}": level for bit in range(4)})
    pins.update({f"f{bit}": level for bit in range(8)})
    return pins


def test_pin_ties_exactly_the_lane_pins():
    say("pin ties: the 204 code pins, each through 1 kohm to its level; a missing, extra or odd pin fails")
    pins = all_pins()
    pins["sel1_5"] = 1
    text = corner.pin_ties(pins)
    assert text.count("Rtie_") == 204
    assert "Rtie_sel1_5 tie_hi sel1_5 1000" in text and "Rtie_sel1_4 tie_lo sel1_4 1000" in text
    short = dict(pins)
    del short["f7"]
    for bad in (short, dict(pins, extra=1), dict(pins, c0=2)):
        with pytest.raises(spice.SimulationError):
            corner.pin_ties(bad)


def test_wrap_ui_folds_both_ways():
    say("time differences fold into half a UI either side")
    assert corner.wrap_ui(0.3 * UI) == pytest.approx(0.3 * UI)
    assert corner.wrap_ui(0.7 * UI) == pytest.approx(-0.3 * UI)
    assert corner.wrap_ui(-0.7 * UI) == pytest.approx(0.3 * UI)


def test_turnaround_from_the_rtl(tmp_path):
    say("turnaround: the direction logic enables the termination two core cycles after the last "
        "write word and opens the read window one core cycle later")
    times = corner.timeline(tmp_path)
    say(f"termination at tx_ck1g4 edge {times['term_edge']}, read window at {times['open_edge']}, "
        f"phase {times['phase_ps']:.2f} ps")
    assert times["open_edge"] - times["term_edge"] == 4 * corner.READ_LATENCY
    assert times["t_burst"] == pytest.approx(corner.TX_CLOCK_START + 4 * times["open_edge"] * corner.CLOCK_PERIOD)
    assert 0 <= times["phase_ps"] < corner.CLOCK_PERIOD * 1e12
    assert times["phase_ps"] == pytest.approx((corner.CLOCK_EDGE / 2 - corner.TX_CLOCK_START) * 1e12
                                              % (corner.CLOCK_PERIOD * 1e12))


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


def write_words(path, stamps, digits):
    path.write_text("".join(f"{stamp} {text}\n" for stamp in stamps for text in digits))


def test_read_log_parses_and_rejects(tmp_path):
    say("read log: words of four lines, one a strobe period; digits, e and x become 9; garbled, "
        "partial, gapped and missing logs fail")
    good = tmp_path / "good.txt"
    write_words(good, [5825, 8682], ["22222222", "0120e21x", "11111111", "00000000"])
    trits, times = corner.read_log(good, stamps=True)
    assert trits[:16] == [2] * 8 + [0, 1, 2, 0, 9, 2, 1, 9] and len(trits) == 64
    assert times[0] == times[31] == pytest.approx(5825e-12) and times[32] == pytest.approx(8682e-12)
    assert corner.read_log(good) == trits

    bad = {
        "short": "5825 2222222\n" * 4,
        "three_lines": "5825 22222222\n" * 3,
        "mixed_times": "5825 22222222\n" * 3 + "5826 22222222\n",
        "gap": "5825 22222222\n" * 4 + "11540 22222222\n" * 4,
        "empty": "",
    }
    for name, text in bad.items():
        (tmp_path / f"{name}.txt").write_text(text)
        with pytest.raises(spice.SimulationError):
            corner.read_log(tmp_path / f"{name}.txt")
    with pytest.raises(spice.SimulationError):
        corner.read_log(tmp_path / "missing.txt")


def test_stop_time_covers_the_crossing():
    say("stop time: the last read trit, 2 ns of front end and six ck1g4 periods of the read crossing")
    assert corner.CK1G4_PERIOD == pytest.approx(1 / 1.4e9)
    assert corner.CROSSING == pytest.approx(6 / 1.4e9)
    t_burst = corner.TX_CLOCK_START + 100 * corner.CK1G4_PERIOD
    placed = corner.place_burst(t_burst)
    assert placed["t_stop"] - t_burst == pytest.approx(134 * UI + 2e-9 + 6 / 1.4e9)
    assert corner.latest_log(t_burst) - t_burst == pytest.approx(UI + 2e-9 + 6 / 1.4e9)


def test_read_clock_leads_the_ring_set_up():
    say("read clock: starts 1.5 ns plus six ck1g4 periods before the burst, on the bench grid")
    t_burst = corner.TX_CLOCK_START + 100 * corner.CK1G4_PERIOD
    start = corner.place_burst(t_burst)["rx_clock_start"]
    assert t_burst - start == pytest.approx(1.5e-9 + 6 / 1.4e9, abs=corner.CLOCK_PERIOD / 2)
    # exactly 24 bench periods ahead of a 1.5 ns lead, so the phase is the same
    without_ring = round((t_burst - 1.5e-9) / corner.CLOCK_PERIOD) * corner.CLOCK_PERIOD
    assert without_ring - start == pytest.approx(24 * corner.CLOCK_PERIOD)


def test_read_window_bounds_the_latency():
    say("read window: words logged from the first read trit's sending to its latest log")
    t_burst = 10e-9
    t_sent = t_burst + 8 * UI
    starts = [t_sent - 1e-12 + k * 4 * corner.CK1G4_PERIOD for k in range(6)]
    times = [start for start in starts for _ in range(32)]
    # the first word is logged before trit 0 left, the last after its latest log
    assert corner.latest_log(t_sent) < starts[3] < starts[4]
    assert corner.read_window(times, t_burst) == (32, 32 * 3 - 1)
    with pytest.raises(spice.SimulationError):
        corner.read_window(times[:32], t_burst)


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


def test_burst_start_on_the_launching_bench_edge():
    say("burst start: the bench edge before the counted ck1g4 crossing, glitches counted, "
        "extrapolated at 1.4 GHz past the start-up window")
    period = corner.CLOCK_PERIOD
    settled = corner.TX_CLOCK_START + 5 * period + 60e-12
    edges = np.array([1e-12, 27e-12, 240e-12] + [settled + 4 * period * k for k in range(3)])
    assert corner.burst_start(edges, 4) == pytest.approx(corner.TX_CLOCK_START + 5 * period)
    assert corner.burst_start(edges, 6) == pytest.approx(corner.TX_CLOCK_START + 13 * period)
    assert corner.burst_start(edges, 25) == pytest.approx(corner.TX_CLOCK_START + (5 + 4 * 21) * period)
    placed = corner.place_burst(corner.burst_start(edges, 25))
    assert placed["phase_ps"] == pytest.approx((corner.CLOCK_EDGE / 2 - corner.TX_CLOCK_START) * 1e12
                                               % (period * 1e12))
    assert placed["rx_clock_start"] < placed["t_burst"] < placed["t_stop"]
