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
    "rx_fifo": [],
    "des8to32": [],
    "tx_datapath": ["prbs_gen", "enc_11b7t", "gearbox_tx"],
    "rx_datapath": ["prbs_check", "dec_11b7t", "gearbox_rx"],
    "pin_slice": ["code_pins"],
    "sequencer": ["direction"],
    "trainer": ["level_search", "prbs_check", "delay_centre", "tap_adapt", "rx_datapath",
                "dec_11b7t", "gearbox_rx"],
}

# Flops without reset that hold only data, each read under a valid flag or a pointer:
# the FIFO memory and read word, des8to32's words, the gearboxes' and datapaths' held
# words, prbs_gen's bits and tap_adapt's counts and sums. The counts are Yosys's, so a
# control flop that loses its reset changes them.
DATA_FLOPS = {"prbs_gen": 32, "gearbox_tx": 76, "gearbox_rx": 82, "rx_fifo": 576,
              "des8to32": 112, "tx_datapath": 175, "rx_datapath": 181, "trainer": 241}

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


def test_benches(tmp_path):
    result = datapath.run(tmp_path)
    print(f"data path benches: {result}")
    assert result["failures"] == 0
    assert result["roundtrip_patterns"] == 2048
    assert result["checks"] >= 20000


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
