"""Code-pin levels of the pin slice, loaded through its registers."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "tb" / "logic"
for _path in (str(ROOT), str(LOGIC)):
    if _path not in sys.path:
        sys.path.insert(0, _path)

import harness  # noqa: E402

# Bit k of a pin slice's code_pins bus, in the order of the RTL
PIN_NAMES = [f"sel{r}_{c}" for r in range(6) for c in range(32)] \
    + [f"c{i}" for i in range(4)] + [f"f{i}" for i in range(8)]


def load_codes(loads, folder, name="code_pins"):
    """Levels of the 204 pins for each load (tap_codes, coarse, fine), as dicts."""
    for load in loads:
        if len(load["tap_codes"]) != 6 or not all(0 <= code <= 31 for code in load["tap_codes"]):
            raise ValueError(f"six tap codes of 0..31 are needed, got {load['tap_codes']}")
        if not (0 <= load["coarse"] <= 15 and 0 <= load["fine"] <= 8):
            raise ValueError(f"coarse 0..15 and fine 0..8 are needed, got {load['coarse']}, {load['fine']}")
    build_dir = harness.build("train_top", folder, {"PINS": 1})
    result = harness.run("code_pin_loads", "train_top", build_dir, {"loads": loads}, name)
    levels = []
    for bits in result["levels"]:
        if len(bits) != len(PIN_NAMES) or set(bits) - {"0", "1"}:
            raise RuntimeError(f"{name}: garbled pin levels {bits!r}")
        levels.append({pin: int(bit) for pin, bit in zip(PIN_NAMES, bits)})
    return levels


def code_pins(tap_codes, coarse, fine, folder):
    """The 204 pin levels of one set of codes, from a short Icarus run of the pin slice."""
    return load_codes([{"tap_codes": list(tap_codes), "coarse": coarse, "fine": fine}], folder)[0]


SWITCH = re.compile(r"^([MN]\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+([np]mos\S*)", re.I)


def ladder_switches(netlist):
    """Tap switches of the ladder netlist: (reference, tap, select pin, nmos or pmos)."""
    text = Path(netlist).read_text()
    switches = []
    for line in text.splitlines():
        match = SWITCH.match(line.strip())
        if not match:
            continue
        _, drain, gate, source, model = match.groups()
        if not re.fullmatch(r"sel\d+_\d+", gate):
            continue
        nodes = {drain, source}
        # The top of the ladder is tap 63
        taps = [63 if node == "vdd" else int(node[3:]) for node in nodes
                if node == "vdd" or re.fullmatch(r"tap\d+", node)]
        refs = [int(node[4:]) for node in nodes if re.fullmatch(r"vref\d", node)]
        if len(taps) != 1 or len(refs) != 1:
            raise ValueError(f"switch gated by {gate} joins {sorted(nodes)}, not one tap and one vref")
        switches.append((refs[0], taps[0], gate, model[:4].lower()))
    if not switches:
        raise ValueError(f"no tap switches in {netlist}")
    return switches
