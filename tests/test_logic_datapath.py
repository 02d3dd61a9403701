"""Logic data path: cocotb benches in Icarus and Yosys synthesis."""

import json
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
sys.path.insert(0, str(ROOT / "tb" / "datapath"))

import run as datapath  # noqa: E402

# Each module with the modules it instantiates
MODULES = {
    "enc_11b7t": [],
    "dec_11b7t": [],
    "prbs_gen": [],
    "prbs_check": [],
    "gearbox_tx": [],
    "gearbox_rx": [],
    "rx_ring": [],
    "des8to32": [],
    "tx_datapath": ["prbs_gen", "enc_11b7t", "gearbox_tx"],
    "rx_datapath": ["prbs_check", "dec_11b7t", "gearbox_rx"],
    "pin_slice": ["code_pins"],
    "sequencer": ["direction"],
    "reset_sync": [],
    "trainer": ["level_search", "prbs_check", "delay_centre", "tap_adapt", "rx_datapath",
                "dec_11b7t", "gearbox_rx"],
}

# Flops without reset that hold only data, each read under a valid flag or a pointer:
# the ring's entries, des8to32's groups and word, the gearboxes' and datapaths' held
# words, prbs_gen's and the checker's bits, a pin's trained codes, and the trainer's
# word, counts and sums. The counts are Yosys's, so a control flop that loses its
# reset changes them.
DATA_FLOPS = {"prbs_gen": 63, "prbs_check": 31, "gearbox_tx": 76, "gearbox_rx": 82, "rx_ring": 64,
              "des8to32": 112, "tx_datapath": 206, "rx_datapath": 212, "pin_slice": 38, "trainer": 443}

# Flops with an asynchronous reset or set, active low
RESET_FLOPS = {"$_DFF_PN0_", "$_DFF_PN1_", "$_DFFE_PN0P_", "$_DFFE_PN1P_",
               "$_DFFE_PN0N_", "$_DFFE_PN1N_"}
HARMLESS = ("ABC: Warning: The network is combinational",)


def synthesise(top, files, folder):
    """Synthesise top with Yosys; return its cell counts by type."""
    yosys = shutil.which("yosys")
    assert yosys, "yosys is not on PATH"
    log = folder / f"{top}.log"
    stat = folder / f"{top}.json"
    script = (f"read_slang {' '.join(str(path) for path in files)} --top {top}; "
              f"synth -top {top}; check -assert; tee -q -o {stat} stat -json")
    result = subprocess.run([yosys, "-q", "-l", str(log), "-p", script],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, f"yosys failed on {top}:\n{result.stdout}\n{result.stderr}"
    warnings = [line for line in log.read_text().splitlines()
                if "warning" in line.lower() and " 0 warnings" not in line
                and not line.startswith(HARMLESS)]
    assert not warnings, f"yosys warns on {top}:\n" + "\n".join(warnings)
    cells = json.loads(stat.read_text())["design"]["num_cells_by_type"]
    return cells


def state_faults(cells, data_flops=0):
    """Latches, and flops without an asynchronous active-low reset beyond the data flops."""
    faults = {cell: count for cell, count in cells.items()
              if "LATCH" in cell.upper() or "SR" in cell}
    plain = {cell: count for cell, count in cells.items()
             if "DFF" in cell and cell not in RESET_FLOPS}
    if sum(plain.values()) != data_flops:
        faults.update(plain)
        faults["data flops expected"] = data_flops
    return faults


PERIOD_PS = 714

# The ring's read pointer set where it takes the synchronised pointer, and a slip
# that sets it one group nearer the writer
RING_SET = "            rgray   <= sync2;\n"
RING_SET_SHORT = "            rgray   <= armed && sync2 != rgray ? next_gray(sync2) : sync2;\n"
RING_SET_LONG = "            rgray   <= armed && sync2 != rgray ? {~sync2[0], sync2[1]} : sync2;\n"


def test_benches(tmp_path):
    result = datapath.run(tmp_path)
    print(f"data path benches: {result}")
    assert result["failures"] == 0
    assert result["roundtrip_patterns"] == 2048
    assert result["checks"] >= 20000
    ring = result["ring"]
    assert ring["phases"] == 72 and ring["outcomes"] == 2 and ring["starts"] == 2 and ring["runs"] == 288
    assert ring["forced_runs"] >= 4 and ring["forced_phases"] == [0]
    assert ring["groups"] >= 10000
    assert (ring["age_min_ps"], ring["age_max_ps"]) == (2 * PERIOD_PS, 3 * PERIOD_PS)
    assert ring["faults"] == {}


def sweep_with_ring(tmp_path, replacement):
    """Run the ring sweep on a copy of rx_ring with its pointer set replaced."""
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    shutil.copy(RTL / "des8to32.sv", rtl)
    text = (RTL / "rx_ring.sv").read_text()
    assert text.count(RING_SET) == 1, "rx_ring's pointer set is not where the slip goes"
    (rtl / "rx_ring.sv").write_text(text.replace(RING_SET, replacement))
    result = datapath.run(tmp_path / "build", benches=["ring_pair"], rtl=rtl)
    print(f"ring sweep with a slip: {result}")
    return result


def test_ring_sweep_catches_short_offset(tmp_path):
    """A read pointer one group nearer the writer captures every group 1 to 2 periods old."""
    result = sweep_with_ring(tmp_path, RING_SET_SHORT)
    ring = result["ring"]
    assert result["failures"] == 1
    assert (ring["age_min_ps"], ring["age_max_ps"]) == (PERIOD_PS, 2 * PERIOD_PS)
    assert ring["faults"].get("age", 0) >= ring["groups"] // 2
    assert ring["groups"] >= 10000


def test_ring_sweep_catches_long_offset(tmp_path):
    """A read pointer one group further back reaches the edge that rewrites the entry."""
    result = sweep_with_ring(tmp_path, RING_SET_LONG)
    ring = result["ring"]
    assert result["failures"] == 1
    assert ring["age_max_ps"] > 3 * PERIOD_PS
    assert ring["faults"].get("age", 0) > 0
    assert sum(ring["faults"].get(kind, 0) for kind in ("rewrite", "lost", "doubled")) > 0


@pytest.mark.parametrize("top", list(MODULES))
def test_synthesis(top, tmp_path):
    files = [RTL / f"{name}.sv" for name in [top] + MODULES[top]]
    cells = synthesise(top, files, tmp_path)
    flops = sum(count for cell, count in cells.items() if "DFF" in cell)
    print(f"{top}: {sum(cells.values())} cells, {flops} flops")
    faults = state_faults(cells, DATA_FLOPS.get(top, 0))
    assert not faults, f"{top}: {faults}"
    assert sum(cells.values()) > 0


def test_synthesis_check_finds_faults(tmp_path):
    """A latch and a flop without reset must both be caught."""
    source = tmp_path / "faulty.sv"
    source.write_text(
        "`timescale 1ps / 1ps\n"
        "module faulty (input logic clk, gate, d, output logic q, r);\n"
        "    always_latch if (gate) q = d;\n"
        "    always_ff @(posedge clk) r <= d;\n"
        "endmodule\n")
    cells = synthesise("faulty", [source], tmp_path)
    faults = state_faults(cells)
    print(f"faulty: {faults}")
    assert any("LATCH" in cell for cell in faults) and any("DFF" in cell for cell in faults)

    # one data flop allowed passes the flop, never the latch; two allowed fail again
    assert list(state_faults(cells, 1)) == [next(c for c in cells if "LATCH" in c.upper())]
    assert "data flops expected" in state_faults(cells, 2)


def test_runner_raises_on_a_broken_build(tmp_path):
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    for name in ("enc_11b7t", "dec_11b7t"):
        shutil.copy(RTL / f"{name}.sv", rtl)
    text = (rtl / "dec_11b7t.sv").read_text()
    (rtl / "dec_11b7t.sv").write_text(text.replace("endmodule", ""))
    with pytest.raises(Exception):
        datapath.run(tmp_path / "build", benches=["code_pair"], rtl=rtl)
