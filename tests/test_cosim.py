"""lane_slice under ngspice d_cosim."""

import pathlib
import shutil
import subprocess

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
CASE = ROOT / "tests" / "cases" / "cosim"
SOURCES = [ROOT / "tb" / "lane_slice.sv", ROOT / "rtl" / "ser32to8.sv",
           ROOT / "rtl" / "des8to32.sv", ROOT / "rtl" / "direction.sv"]

# Stand-in clocks of the deck, mid-swing crossings
PERIOD = 1 / 1.4e9
TX_FIRST_EDGE = 110e-12
RX_FIRST_EDGE = 310e-12
STOP = 13e-9
DRAIN_CYCLES = 2
VDD = 0.7
RX_EDGE = 20e-12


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


def write_rx_sources(path, groups):
    """PWL sources on rx_q0..rx_q15: idle at the first rx edge, then one
    group an edge, changing half a period away from the edges."""
    lines = []
    for node in range(16):
        trit, bit = divmod(node, 2)
        points = [(0.0, VDD)]
        levels = [thermometer(group[trit])[1 - bit] for group in groups] + [1]
        for index, level in enumerate(levels):
            change = RX_FIRST_EDGE + (index + 0.5) * PERIOD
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


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    for tool in ("iverilog", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    folder = tmp_path_factory.mktemp("cosim")

    print(f"\nbuilding lane_slice.vvp in {folder}")
    build = subprocess.run(
        ["iverilog", "-g2012", "-o", str(folder / "lane_slice.vvp")]
        + [str(source) for source in SOURCES],
        capture_output=True, text=True)
    assert build.returncode == 0, f"iverilog failed:\n{build.stdout}{build.stderr}"

    shutil.copy(CASE / "lane_slice_cosim.cir", folder)
    shutil.copy(CASE / "tx_trits.txt", folder)
    rx_groups = groups_of(read_trits(CASE / "rx_trits.txt"), 16)
    write_rx_sources(folder / "rx_q.inc", rx_groups)

    print("running ngspice")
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
    return {"folder": folder, "time": data[:, 0], "waves": data[:, 1::2],
            "rx_groups": rx_groups}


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


def test_read_log(run):
    lines = (run["folder"] / "rx_log.txt").read_text().split()
    times = [int(value) for value in lines[0::2]]
    groups = [[int(c) for c in text] for text in lines[1::2]]
    count = int((STOP - RX_FIRST_EDGE) / PERIOD) + 1
    assert len(groups) == count, f"{len(groups)} read groups logged, {count} edges"

    for index, stamp in enumerate(times):
        expected = (RX_FIRST_EDGE + index * PERIOD) * 1e12
        assert abs(stamp - expected) < 3, f"read group {index} at {stamp} ps"

    expected = [[2] * 8] + run["rx_groups"] + [[2] * 8] * (count - 17)
    for index, (got, want) in enumerate(zip(groups, expected)):
        assert got == want, f"read group {index}: {got} != {want}"
    print(f"{count} read groups logged, 16 driven groups in order between idle")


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
        dut.clear.value = 0
        await start(dut)
        # word holds no reset value, and is read only under word_valid
        assert dut.word_valid.value == 0
        generator = random.Random(11)
        groups = [generator.getrandbits(16) for _ in range(12)]
        valid_edges = []
        for index, group in enumerate(groups):
            dut.d.value = group
            await RisingEdge(dut.ck1g4)
            await ReadOnly()
            if dut.word_valid.value:
                valid_edges.append(index)
                expected = sum(groups[index - 3 + k] << (16 * k) for k in range(4))
                assert dut.word.value == expected, f"word ending at group {index}"
            await FallingEdge(dut.ck1g4)
        assert valid_edges == [3, 7, 11], f"word_valid on groups {valid_edges}"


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
