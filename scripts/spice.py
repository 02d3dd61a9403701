# ngspice runs for the corner scripts

import os
import re
import resource
import subprocess
from pathlib import Path

FATAL = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|^Undefined parameter|Unable to open input file|"
                   r"^Too (few|many) parameters for subcircuit", re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


class SimulationError(RuntimeError):
    pass


def corner_from_environment():
    """The corner that signoff set for this run, as a dict of its parameters."""
    names = ["CORNER", "PROCESS", "VDD", "TEMP", "RSCALE", "CSCALE", "WIRE_SCALE", "HEADER", "NETLIST", "DIR"]
    missing = [name for name in names if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise SimulationError(f"not run by signoff: SIGNOFF_{', SIGNOFF_'.join(missing)} unset")
    corner = {name.lower(): os.environ[f"SIGNOFF_{name}"] for name in names}
    for name in ["vdd", "temp", "rscale", "cscale", "wire_scale"]:
        corner[name] = float(corner[name])
    corner["dir"] = Path(corner["dir"])
    return corner


def run(deck, folder, log_name, minutes=30):
    """Run one deck in batch mode in its folder. Returns the log text and the CPU seconds used.

    A run that prints an error, exits non-zero or never reaches the end of its analysis
    raises, because ngspice on ASAP7 can abort with exit code 0."""
    folder = Path(folder)
    log = folder / log_name
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as stream:
        try:
            done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=stream,
                                  stderr=subprocess.STDOUT, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{deck} ran past {minutes} minutes; see {log}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = log.read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if FATAL.search(line)]
    if done.returncode != 0 or errors:
        raise SimulationError(f"{deck} failed (exit {done.returncode}): {errors[:3]}; see {log}")
    if "run_done" not in text:
        raise SimulationError(f"{deck} stopped before the end of its analysis; see {log}")
    return text, seconds


def values(text):
    """Every 'name = number' line of a log, the last one of each name."""
    return {name: float(number) for name, number in VALUE.findall(text)}


def count_devices(netlist_text, top_text, cells):
    """Transistors, resistors and capacitors of the IP's cells that a deck instantiates."""
    lines = []
    for line in (netlist_text + "\n" + top_text).splitlines():
        line = re.split(r"\s\$|;", line)[0]
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    bodies, current = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            bodies[current] = []
        elif head == ".ends":
            current = None
        elif not head.startswith("."):
            bodies.setdefault(current, []).append(words)

    def expand(name, depth=0):
        """Bench elements at the top level are left out: only the IP's subcircuits count."""
        count = {"transistors": 0, "resistors": 0, "capacitors": 0}
        if depth > 20:
            raise SimulationError(f"subcircuit {name} nests too deep")
        for words in bodies.get(name, []):
            kind = words[0][0].lower()
            if name is None and kind != "x":
                continue
            if kind == "n":
                count["transistors"] += 1
            elif kind == "r":
                count["resistors"] += 1
            elif kind == "c":
                count["capacitors"] += 1
            elif kind == "x":
                child = next((word.lower() for word in reversed(words[1:]) if "=" not in word), None)
                if name is None and child not in cells:
                    continue
                if child not in bodies:
                    raise SimulationError(f"subcircuit {child} is not defined")
                for key, number in expand(child, depth + 1).items():
                    count[key] += number
        return count

    return expand(None)
