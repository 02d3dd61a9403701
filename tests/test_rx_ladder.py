# rx_ladder netlist tests

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "circuits" / "rx_ladder.sp"
DEVICE = re.compile(r"^(N\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+nfin=(\d+)\s*$")


def say(message):
    print(f"[rx_ladder] {message}", flush=True)


def switches(text):
    """Each tap switch as (name, tap node, gate pin, reference, bulk, model, fins)."""
    found = []
    for line in text.splitlines():
        if line.startswith("N"):
            match = DEVICE.match(line)
            if not match:
                raise ValueError(f"unparsed device line: {line}")
            name, tap, gate, ref, bulk, model, fins = match.groups()
            found.append((name, tap, gate, ref, bulk, model, int(fins)))
    if not found:
        raise ValueError("no tap switch found")
    return found


def expected_tap(pin):
    group, code = (int(part) for part in pin[3:].split("_"))
    tap = code + (4 if group % 2 == 0 else 32)
    return group, tap


def check(text):
    devices = switches(text)
    if len(devices) >= 300:
        raise ValueError(f"{len(devices)} devices, ceiling 300")
    pins = [device[2] for device in devices]
    if sorted(pins) != sorted(f"sel{group}_{code}" for group in range(6) for code in range(32)):
        raise ValueError("select pins are not exactly one a tap")
    for name, tap, gate, ref, bulk, model, fins in devices:
        group, wanted = expected_tap(gate)
        node = "vdd" if wanted == 63 else f"tap{wanted}"
        if tap != node or ref != f"vref{group}":
            raise ValueError(f"{name} joins {tap} to {ref}, wanted {node} to vref{group}")
        if group % 2 == 0 and not (model.startswith("nmos") and bulk == "vss"):
            raise ValueError(f"{name} on active-high pin {gate} is not an NMOS")
        if group % 2 == 1 and not (model.startswith("pmos") and bulk == "vdd"):
            raise ValueError(f"{name} on active-low pin {gate} is not a PMOS")
    return devices


def test_selectors_match_pin_contract():
    devices = check(NETLIST.read_text())
    say(f"{len(devices)} tap switches, lower NMOS and upper PMOS on their own taps")


def test_swapped_polarity_fails():
    text = NETLIST.read_text().replace("vref1 vdd pmos_rvt", "vref1 vss nmos_slvt", 1)
    with pytest.raises(ValueError, match="not a PMOS"):
        check(text)
    say("an NMOS on an active-low pin is caught")


def test_wrong_tap_fails():
    text = NETLIST.read_text().replace("N1 tap4 sel0_0", "N1 tap5 sel0_0", 1)
    with pytest.raises(ValueError, match="wanted tap4"):
        check(text)
    say("a switch on the neighbouring tap is caught")


def test_garbled_device_fails():
    text = NETLIST.read_text().replace("nfin=5", "nfin=five", 1)
    with pytest.raises(ValueError, match="unparsed"):
        check(text)
    with pytest.raises(ValueError, match="no tap switch"):
        check("* empty\n")
    say("a garbled or empty netlist raises")


# Kickback measurement of bench ladder

DECK = ROOT / "benches" / "rx_ladder.sp"
DECISIONS_PS = [math.floor(300 + k * 89.29 + 0.5) for k in range(2, 10)]
FIGURE = re.compile(r"^(kick_mv|kick_ladder_mv) = (.*)$", re.M)
LEVELS = {"vref0": 0.30, "vref3": 0.64, "ref0": 0.30, "ref1": 0.64}


def kick_part():
    """The bench's .tran line and the kickback part of its control block."""
    text = DECK.read_text()
    tran = re.search(r"(?m)^\.tran .*$", text)
    start = text.find("* mark the decision instants")
    end = text.find("wrdata ladder_wave.txt", start)
    if not tran or start < 0 or end < 0:
        raise AssertionError("the kickback measurement is not where the test expects it")
    return tran.group(0), text[start:end]


def source(node, bumps):
    """A PWL source at the node's level with flat bumps (centre ps, height mV) 4 ps wide."""
    level = LEVELS[node]
    points = [(0.0, level)]
    for centre, height in sorted(bumps):
        top = level + 1e-3 * height
        points += [(centre - 4, level), (centre - 2, top), (centre + 2, top), (centre + 4, level)]
    points.append((2300.0, level))
    pwl = " ".join(f"{time:g}p {value:.6f}" for time, value in points)
    return f"V{node} {node} 0 pwl({pwl})"


def run_kick(tmp_path, bumps, tran=None, leave_out=()):
    """Run the bench's measurement on PWL references and return its printed figure lines."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck_tran, part = kick_part()
    lines = ["* kickback measurement on known references"]
    lines += [source(node, bumps.get(node, [])) for node in LEVELS if node not in leave_out]
    lines += [tran or deck_tran, ".control", "run", part, ".endc", ".end"]
    (tmp_path / "kick.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "kick.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    printed = dict(FIGURE.findall(done.stdout))
    if set(printed) != {"kick_mv", "kick_ladder_mv"}:
        raise AssertionError(f"figure lines missing:\n{done.stdout[-2000:]}")
    return printed


def value(printed, name):
    """A printed figure as a number, or None when its line carries none."""
    try:
        return float(printed[name])
    except ValueError:
        return None


def test_kick_at_gates_and_ladder_end(tmp_path):
    bumps = {
        "ref1": [(DECISIONS_PS[1], -1.5), (DECISIONS_PS[1] + 40, -6.0)],
        "ref0": [(DECISIONS_PS[4], 0.9)],
        "vref0": [(DECISIONS_PS[6], 0.6)],
        "vref3": [(DECISIONS_PS[2], -0.3), (DECISIONS_PS[2] - 45, 4.0)],
    }
    printed = run_kick(tmp_path, bumps)
    say(f"gate bumps 1.5 and 0.9 mV, ladder-end 0.6 and 0.3 mV: {printed}")
    assert value(printed, "kick_mv") == pytest.approx(1.5, abs=0.01)
    assert value(printed, "kick_ladder_mv") == pytest.approx(0.6, abs=0.01)


def test_kick_worst_in_either_order(tmp_path):
    first = run_kick(tmp_path, {"ref0": [(DECISIONS_PS[0], -1.2)], "ref1": [(DECISIONS_PS[7], 0.7)],
                                "vref0": [(DECISIONS_PS[3], 0.2)], "vref3": [(DECISIONS_PS[5], -0.8)]})
    second = run_kick(tmp_path, {"ref0": [(DECISIONS_PS[7], 0.7)], "ref1": [(DECISIONS_PS[0], -1.2)],
                                 "vref0": [(DECISIONS_PS[5], -0.8)], "vref3": [(DECISIONS_PS[3], 0.2)]})
    say(f"worst on ref0 then ref1: {first}, {second}")
    for printed in (first, second):
        assert value(printed, "kick_mv") == pytest.approx(1.2, abs=0.01)
        assert value(printed, "kick_ladder_mv") == pytest.approx(0.8, abs=0.01)


def test_kick_ignores_first_periods_and_edges_between(tmp_path):
    early = math.floor(300 + 89.29 + 0.5)
    printed = run_kick(tmp_path, {"ref0": [(early, 3.0), (DECISIONS_PS[3] + 44, 3.0)],
                                  "ref1": [(DECISIONS_PS[5], 0.4)]})
    say(f"3 mV off the decision instants, 0.4 mV on one: {printed}")
    assert value(printed, "kick_mv") == pytest.approx(0.4, abs=0.01)
    assert value(printed, "kick_ladder_mv") == pytest.approx(0.0, abs=0.001)


def test_kick_refuses_missing_gate_or_short_run(tmp_path):
    bumps = {"ref0": [(DECISIONS_PS[2], 1.0)], "vref0": [(DECISIONS_PS[2], 0.5)]}
    missing = run_kick(tmp_path, bumps, leave_out=("ref1",))
    say(f"no ref1 node: {missing}")
    assert value(missing, "kick_mv") is None
    short = run_kick(tmp_path, bumps, tran=".tran 0.5p 1.0n")
    say(f"run ends at 1.0 ns: {short}")
    assert value(short, "kick_mv") is None and value(short, "kick_ladder_mv") is None
