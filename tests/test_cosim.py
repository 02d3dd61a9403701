"""lane_slice under ngspice d_cosim."""

import pathlib
import shutil
import subprocess
import sys

import os
import random

import numpy as np
import pytest

from model import code11b7t

try:
    import cocotb
    from cocotb.clock import Clock
    from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge, Timer
except ImportError:
    cocotb = None

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import corner  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

CASE = ROOT / "tests" / "cases" / "cosim"
SOURCES = [ROOT / source for source in corner.RTL_SOURCES]

# Stand-in clocks of the deck, mid-swing crossings
PERIOD = 1 / 1.4e9
TX_FIRST_EDGE = 110e-12
STOP = 23.5e-9
DRAIN_CYCLES = 2
VDD = 0.7
RX_EDGE = 20e-12
BRIDGE_DELAY = 1e-12

# First rx_ck1g4 edge after the first tx_ck1g4 edge. A group is 2.72 and 2.09 periods
# old when des8to32 captures it, and the log starts with groups 6 and 5.
RX_DELAYS = {"rx_200ps_after_tx": 200e-12, "rx_650ps_after_tx_1": PERIOD + 650e-12}

# Idle groups ahead of the driven read groups, one more than the ring can drop: its
# write side leaves reset on rx_ck1g4 edge 1, and the first word starts with group 3 to 6
LEAD_GROUPS = 7
FIRST_GROUPS = range(3, 7)
IDLE = [2] * 8


def read_trits(path):
    trits = []
    for line in path.read_text().splitlines():
        line = line.split("#", 1)[0]
        trits += [int(c) for c in line if not c.isspace()]
    assert all(t in (0, 1, 2) for t in trits), f"{path.name} holds a non-trit"
    return trits


def groups_of(trits, count):
    padded = trits + [2] * (8 * count - len(trits))
    return [padded[start:start + 8] for start in range(0, 8 * count, 8)]


def thermometer(trit):
    return {0: (0, 0), 1: (0, 1), 2: (1, 1)}[trit]


def trit_of(t1, t0):
    pairs = {(0, 0): 0, (0, 1): 1, (1, 1): 2}
    assert (t1, t0) in pairs, f"illegal thermometer pair {t1}{t0}"
    return pairs[(t1, t0)]


def write_rx_side(path, rx_first_edge, groups):
    """The read clock and PWL sources on rx_q0..rx_q15: groups[n] is held across
    rx_ck1g4 edge n, changing half a period away from the edges, and idle after."""
    start = rx_first_edge - RX_EDGE / 2
    lines = [f"Vrxck rx_ck1g4 0 pulse(0 {VDD} {start * 1e12:.3f}p {RX_EDGE * 1e12:.0f}p "
             f"{RX_EDGE * 1e12:.0f}p {{per/2-edge}} {{per}})"]
    for node in range(16):
        trit, bit = divmod(node, 2)
        levels = [thermometer(group[trit])[1 - bit] for group in groups] + [1]
        points = [(0.0, VDD * levels[0])]
        for index, level in enumerate(levels[1:], 1):
            change = rx_first_edge + (index - 0.5) * PERIOD
            points += [(change, points[-1][1]), (change + RX_EDGE, VDD * level)]
        text = " ".join(f"{t * 1e12:.3f}p {v:.3g}" for t, v in points)
        lines.append(f"Vq{node} rx_q{node} 0 pwl({text})")
    path.write_text("\n".join(lines) + "\n")


def rising_edges(time, wave, level=VDD / 2):
    above = wave > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return time[index] + (level - wave[index]) * (time[index + 1] - time[index]) \
        / (wave[index + 1] - wave[index])


def crossings(time, wave, level=VDD / 2):
    above = wave > level
    index = np.nonzero(above[:-1] != above[1:])[0]
    return time[index] + (level - wave[index]) * (time[index + 1] - time[index]) \
        / (wave[index + 1] - wave[index])


@pytest.fixture(scope="module", params=list(RX_DELAYS))
def run(request, tmp_path_factory):
    for tool in ("iverilog", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    folder = tmp_path_factory.mktemp(request.param)

    print(f"\nbuilding lane_slice.vvp in {folder}")
    build = subprocess.run(
        ["iverilog", "-g2012", "-o", str(folder / "lane_slice.vvp")]
        + [str(source) for source in SOURCES],
        capture_output=True, text=True)
    assert build.returncode == 0, f"iverilog failed:\n{build.stdout}{build.stderr}"

    # Write the read side: idle, the 16 case groups, idle
    shutil.copy(CASE / "lane_slice_cosim.cir", folder)
    shutil.copy(CASE / "tx_trits.txt", folder)
    rx_first_edge = TX_FIRST_EDGE + RX_DELAYS[request.param]
    rx_groups = groups_of(read_trits(CASE / "rx_trits.txt"), 16)
    written = [IDLE] * LEAD_GROUPS + rx_groups
    write_rx_side(folder / "rx_side.inc", rx_first_edge, written)

    print(f"running ngspice, {request.param}")
    sim = subprocess.run(["ngspice", "-b", "lane_slice_cosim.cir"], cwd=folder,
                         capture_output=True, text=True, timeout=300)
    log = sim.stdout + sim.stderr
    (folder / "ngspice.log").write_text(log)
    assert sim.returncode == 0, f"ngspice failed:\n{log[-3000:]}"
    assert "cosim run finished" in log, f"ngspice run did not finish:\n{log[-3000:]}"

    # Icarus stops on $fatal while ngspice runs on, so look for it in the log
    assert "FATAL" not in log and "ERROR" not in log, log[-3000:]
    assert "lane_slice: 126 trits from tx_trits.txt" in log, log[-3000:]

    data = np.loadtxt(folder / "write_side.txt")
    return {"folder": folder, "time": data[:, 0], "waves": data[:, 1::2], "phase": request.param,
            "rx_first_edge": rx_first_edge, "written": written}


def test_write_trits_in_order(run):
    time, waves = run["time"], run["waves"]
    tx_ck1g4, tx_d = waves[:, 0], waves[:, 2:]
    edges = rising_edges(time, tx_ck1g4)
    assert abs(edges[0] - TX_FIRST_EDGE) < 2e-12
    edges = edges[edges + PERIOD / 2 < time[-1]]
    assert len(edges) >= 17

    expected = groups_of(read_trits(CASE / "tx_trits.txt"), len(edges))
    sent = []
    for edge in edges:
        bits = tx_d[np.searchsorted(time, edge + PERIOD / 2)] > VDD / 2
        sent.append([trit_of(bits[2 * k + 1], bits[2 * k]) for k in range(8)])
    before = tx_d[np.searchsorted(time, TX_FIRST_EDGE - 40e-12)] > VDD / 2
    assert before.all(), "tx_d is not idle before the first edge"

    for index, (got, want) in enumerate(zip(sent, expected)):
        assert got == want, f"group {index} after edge {index + 1}: {got} != {want}"
    print(f"{len(edges)} tx_ck1g4 edges, 126 trits then idle, all in order")


def test_write_latency(run):
    time, waves = run["time"], run["waves"]
    edges = rising_edges(time, waves[:, 0])
    delays = []
    for wave in waves[:, 2:].T:
        for crossing in crossings(time, wave):
            if crossing < edges[0]:
                continue
            delays.append(crossing - edges[edges <= crossing][-1])
    delays = np.array(delays) * 1e12
    print(f"tx_d after tx_ck1g4 rising: {delays.min():.2f} to {delays.max():.2f} ps"
          f" over {len(delays)} transitions")
    assert len(delays) > 50
    assert 2 < delays.min() and delays.max() < 30
    assert delays.max() - delays.min() < 3


def test_termination_release(run):
    time, waves = run["time"], run["waves"]
    edges = rising_edges(time, waves[:, 0])
    term_en_n = waves[:, 1]
    falls = [c for c in crossings(time, term_en_n) if c > edges[0]]
    assert len(falls) == 1, f"term_en_n crosses {len(falls)} times"
    launch = edges[edges <= falls[0]][-1]
    edge_number = int(np.argmin(abs(edges - launch))) + 1
    print(f"term_en_n falls {(falls[0] - launch) * 1e12:.2f} ps after edge {edge_number}")
    # Core edges fall on tx_ck1g4 edges 2, 6, 10, ... The last one that sees a write word
    # is edge 10 (the word loads on edge 13 and leaves by edge 16), and the termination
    # is enabled DRAIN_CYCLES core edges later.
    assert edge_number == 10 + 4 * DRAIN_CYCLES


def load_edge(rx_first_edge, index):
    """Strobe edge on which des8to32 loads the word holding the group of rx_ck1g4 edge
    index, as the digital clock sees it. The ring's read side takes the group two tx
    edges after the first tx edge that follows its write, and a word loads on the
    strobe that takes its last group; the strobe is every fourth tx edge from the first."""
    write = rx_first_edge + index * PERIOD
    capture = int(np.floor((write - TX_FIRST_EDGE) / PERIOD)) + 1 + 2
    load = -(-capture // 4) * 4
    return TX_FIRST_EDGE + load * PERIOD + BRIDGE_DELAY


def logged(run):
    """The read log as trits, their stamps, groups, group stamps, and the index of the
    written group that the log starts with."""
    trits, times = corner.read_log(run["folder"] / "rx_log.txt", stamps=True)
    groups = [trits[start:start + 8] for start in range(0, len(trits), 8)]
    last = int((STOP - run["rx_first_edge"]) / PERIOD)
    written = run["written"] + [IDLE] * (last + 1 - len(run["written"]))
    first = [start for start in FIRST_GROUPS if groups == written[start:start + len(groups)]]
    assert first, f"logged groups are no run of the written ones: {groups[:6]}"
    return trits, times, groups, times[::8], first[0]


def test_read_words_in_order(run):
    _, _, groups, stamps, first = logged(run)
    assert first + len(groups) >= len(run["written"]) + 4, \
        f"{len(groups)} groups from group {first} stop before the word after the stream"

    for index, stamp in enumerate(stamps):
        expected = load_edge(run["rx_first_edge"], first + index)
        assert abs(stamp - expected) < 3e-12, \
            f"group {first + index} logged at {stamp * 1e12:.0f} ps, not {expected * 1e12:.0f} ps"
    age = 3 - RX_DELAYS[run["phase"]] % PERIOD / PERIOD
    print(f"{run['phase']}: {len(groups) // 4} words from group {first}, each group {age:.2f} read "
          "periods old at capture, all on their strobe edges, the 16 driven groups in order")


def test_read_burst_found(run):
    received, times, _, _, first = logged(run)
    burst = read_trits(CASE / "rx_trits.txt")

    # Send the first driven group as the lane's read trit 0
    t_burst = run["rx_first_edge"] + LEAD_GROUPS * PERIOD - len(corner.PREAMBLE) * corner.UI
    window = corner.read_window(times, t_burst)
    errors, compared, offset = measure.align_and_compare(burst, received, window)
    assert (errors, compared, offset) == (0, 126, 8 * (LEAD_GROUPS - first)), (errors, compared, offset)

    # One trit changed is one error
    changed = list(burst)
    changed[77] = (changed[77] + 1) % 3
    assert measure.align_and_compare(changed, received, window)[:2] == (1, 126)
    print(f"{run['phase']}: burst at offset {offset} in the window {window}, 0 errors in 126 trits; "
          "one changed trit counts once")


def test_damaged_log_fails(run, tmp_path):
    lines = (run["folder"] / "rx_log.txt").read_text().splitlines()
    assert len(lines) >= 12 and len(lines) % 4 == 0
    stamp, digits = lines[5].split()
    damaged = {
        "short line": lines[:5] + [f"{stamp} {digits[:7]}"] + lines[6:],
        "bad trit": lines[:5] + [f"{stamp} {digits[:7]}3"] + lines[6:],
        "line lost": lines[:5] + lines[6:],
        "word lost": lines[:4] + lines[8:],
        "other time": lines[:5] + [f"{int(stamp) + 714} {digits}"] + lines[6:],
        "words swapped": lines[4:8] + lines[:4] + lines[8:],
        "empty": [],
    }
    for name, text in damaged.items():
        path = tmp_path / f"{name.replace(' ', '_')}.txt"
        path.write_text("".join(line + "\n" for line in text))
        with pytest.raises(spice.SimulationError):
            corner.read_log(path)
    with pytest.raises(spice.SimulationError):
        corner.read_log(tmp_path / "missing.txt")
    print(f"{run['phase']}: {len(damaged)} damaged logs and a missing one all fail")


def test_case_trits_are_codewords():
    for name in ("tx_trits.txt", "rx_trits.txt"):
        trits = read_trits(CASE / name)
        assert len(trits) == 126
        bits, errors = code11b7t.decode_stream(trits)
        assert errors == 0 and code11b7t.encode_stream(bits) == trits
    print("both case files are 18 clean 11B7T codewords")


# RTL stages alone in Icarus under cocotb

if cocotb is not None:

    async def start(dut):
        cocotb.start_soon(Clock(dut.ck1g4, 714, unit="ps").start())
        dut.rst_n.value = 0
        await Timer(200, unit="ps")
        dut.rst_n.value = 1
        await FallingEdge(dut.ck1g4)

    @cocotb.test()
    async def check_ser32to8(dut):
        dut.strobe.value = 0
        dut.valid.value = 0
        dut.word.value = 0
        await start(dut)
        assert dut.q.value == 0xFFFF
        generator = random.Random(7)
        words = [generator.getrandbits(64) for _ in range(3)]

        # Load two words back to back, skip one slot, load a third
        schedule = [words[0], words[1], None, words[2], None]
        expected = []
        for word in schedule:
            for slot in range(4):
                dut.strobe.value = int(slot == 0)
                dut.valid.value = int(word is not None)
                dut.word.value = word if word is not None else 0
                expected.append(0xFFFF if word is None
                                else (word >> (16 * slot)) & 0xFFFF)
                await RisingEdge(dut.ck1g4)
                await ReadOnly()
                assert dut.q.value == expected[-1], \
                    f"group {len(expected) - 1}: {int(dut.q.value):04x}"
                await FallingEdge(dut.ck1g4)

        # A valid word without its strobe is never loaded
        dut.strobe.value = 0
        dut.valid.value = 1
        dut.word.value = 0
        await ClockCycles(dut.ck1g4, 3)
        await ReadOnly()
        assert dut.q.value == 0xFFFF

    @cocotb.test()
    async def check_des8to32(dut):
        dut.d.value = 0xFFFF
        dut.d_valid.value = 0
        dut.strobe.value = 0
        dut.restart.value = 0
        await start(dut)
        # word holds no reset value, and is read only under word_valid
        assert dut.word_valid.value == 0
        generator = random.Random(11)
        groups = [generator.getrandbits(16) for _ in range(28)]

        # Strobe on edges 2, 6, 10 and so on; no valid group on edges 0 and 13,
        # restart on edge 19. A word needs its strobe's group and the three before
        # it valid and clear of a restart, so words load on edges 6, 10, 18 and 26.
        loads = (6, 10, 18, 26)
        flag = 0
        for edge, group in enumerate(groups):
            dut.d.value = group
            dut.d_valid.value = int(edge not in (0, 13))
            dut.strobe.value = int(edge % 4 == 2)
            dut.restart.value = int(edge == 19)
            await RisingEdge(dut.ck1g4)
            await ReadOnly()
            if edge % 4 == 2 or edge == 19:
                flag = int(edge in loads)
            assert dut.word_valid.value == flag, f"word_valid {dut.word_valid.value} after edge {edge}"
            if edge in loads:
                expected = sum(groups[edge - 3 + k] << (16 * k) for k in range(4))
                assert dut.word.value == expected, f"word loaded on edge {edge}"
            await FallingEdge(dut.ck1g4)


@pytest.mark.parametrize("toplevel", ["ser32to8", "des8to32"])
def test_rtl_stage(toplevel, tmp_path):
    assert cocotb is not None, "cocotb is not installed"
    from cocotb_tools.runner import get_results, get_runner
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / f"{toplevel}.sv"], hdl_toplevel=toplevel,
                 build_dir=tmp_path, timescale=("1ps", "1ps"))
    results = runner.test(hdl_toplevel=toplevel, test_module="test_cosim",
                          testcase=f"check_{toplevel}", build_dir=tmp_path,
                          test_dir=tmp_path, results_xml=str(tmp_path / "results.xml"),
                          extra_env={"PYTHONPATH": os.pathsep.join(
                              [str(ROOT), str(ROOT / "tests")])})
    total, failed = get_results(results)
    print(f"{toplevel}: {total} cocotb test, {failed} failed")
    assert total == 1 and failed == 0
