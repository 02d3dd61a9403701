# rx_ladder netlist tests

import re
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
