#!/usr/bin/env python3
"""Crossed corners of the block benches"""

import argparse
import datetime
import hashlib
import json
import math
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/saddle_trit.toml"
BUILD = ROOT / "build" / "crossed"
DOCUMENT = ROOT / "doc" / "crossed_corners.rst"
COMMAND = "make crossed"

BENCHES = ["driver", "clkgen", "mux4", "delay", "demux", "slicer", "select", "codechange", "ladder"]
SCALES = ["rscale", "cscale"]


class CrossedError(RuntimeError):
    pass


class Crossing:
    def __init__(self, name, corner, title, **target):
        self.name = name
        self.corner = corner
        self.title = title
        self.target = target


CROSSINGS = [
    Crossing("slow_cold", "ss_0p665v_105c", "ss devices, 0.665 V, 0 C, R and C +20 %",
             vdd=0.665, temp=0, rscale=1.2, cscale=1.2),
    Crossing("fast_hot_low", "ff_0p735v_0c", "ff devices, 0.665 V, 105 C, R and C -20 %",
             vdd=0.665, temp=105, rscale=0.8, cscale=0.8),
    Crossing("ss_rc_low", "ss_0p665v_105c", "ss devices, 0.665 V, 105 C, R and C -20 %",
             vdd=0.665, temp=105, rscale=0.8, cscale=0.8),
    Crossing("ff_rc_high", "ff_0p735v_0c", "ff devices, 0.735 V, 0 C, R and C +20 %",
             vdd=0.735, temp=0, rscale=1.2, cscale=1.2),
]


def say(message):
    print(f"[crossed] {message}", flush=True)


# Configuration

def load_config(path=ROOT / CONFIG):
    """The project's configuration with its included limits, as (corners, benches, rows)."""
    path = Path(path)
    config = tomllib.loads(path.read_text())
    corners, benches, rows = {}, {}, []
    parts = [config]
    if "include" in config:
        parts.append(tomllib.loads((path.parent.parent / config["include"]).read_text()))
    for part in parts:
        for corner in part.get("corner", []):
            corners[corner["name"]] = corner
        for bench in part.get("bench", []):
            benches[bench["name"]] = bench
        rows += part.get("spec", [])
    return corners, benches, rows


def bench_rows(rows, bench):
    """Rows that judge a figure of this bench at the nominal wire load."""
    chosen = []
    for row in rows:
        source, _, figure = row.get("figure", "").partition(".")
        if source == bench and figure and not row.get("at"):
            chosen.append(row)
    return chosen


def deck_cells(deck_text, cells):
    """Library cells that a deck instantiates."""
    lines = [line for line in deck_text.splitlines() if not line.lstrip().startswith("*")]
    body = re.sub(r"\n\+", " ", "\n".join(lines))
    return [cell for cell in cells if re.search(rf"(?im)^x\S*\s.*\b{cell}\b", body)]


def cell_scales(cells, schematic="circuits/{cell}.sp"):
    """Scale parameters that the cells' own resistors and capacitors use."""
    used = set()
    for cell in cells:
        text = (ROOT / schematic.format(cell=cell)).read_text()
        used |= {name for name in SCALES if re.search(rf"\{{[^}}]*\b{name}\b", text)}
    return used


def conditions(crossing, corner, scales):
    """--at settings that move this corner onto the crossing, for the scales that reach the cells."""
    settings = {}
    for name, value in crossing.target.items():
        if name in SCALES:
            if name not in scales:
                continue
            nominal = corner["params"][name]
        else:
            nominal = corner[name]
        if not math.isclose(float(nominal), float(value)):
            settings[name] = value
    return settings


# Runs

def parse_figures(text, bench, names=None):
    """Figures from the summary line that signoff sim prints for one run of a bench.

    signoff sim also runs the bench under the conditions of its other rows (wire loads
    doubled), so only the line whose conditions carry exactly these names is read."""
    lines = [line for line in text.splitlines() if re.match(rf"^{re.escape(bench)} \S+.*?: ", line)]
    if names is not None:
        lines = [line for line in lines
                 if {item.split("=")[0] for item in line.split(": ", 1)[0].split()[2:]} == set(names)]
    if not lines:
        raise CrossedError(f"signoff printed no figures of bench {bench}")
    if len(lines) > 1:
        raise CrossedError(f"signoff printed {len(lines)} runs of bench {bench}, expected one")
    figures = {}
    for item in lines[0].split(": ", 1)[1].split(", "):
        name, equals, number = item.partition("=")
        if not equals or not re.fullmatch(r"[A-Za-z_]\w*", name.strip()):
            raise CrossedError(f"garbled figure '{item}' of bench {bench}")
        # A figure printed more than once comes as its least and greatest value, "a..b".
        try:
            values = [float(part) for part in number.split("..")]
        except ValueError:
            raise CrossedError(f"figure {name} of bench {bench} is not a number: '{number}'") from None
        if len(values) > 2:
            raise CrossedError(f"figure {name} of bench {bench} is not a number: '{number}'")
        figures.setdefault(name.strip(), []).extend(values)
    return figures


def fingerprints(paths):
    """Content hash, last commit and work-tree state of each file that a run reads."""
    marks = {}
    for path in paths:
        digest = hashlib.sha256((ROOT / path).read_bytes()).hexdigest()[:12]
        log = subprocess.run(["git", "log", "-1", "--format=%h", "--", path], cwd=ROOT,
                             capture_output=True, text=True)
        status = subprocess.run(["git", "status", "--porcelain", "--", path], cwd=ROOT,
                                capture_output=True, text=True)
        commit = log.stdout.strip() or "none"
        changed = " with changes in the work tree" if status.stdout.strip() else ""
        marks[str(path)] = f"{digest} (last commit {commit}{changed})"
    return marks


def run_bench(bench, crossing, settings, folder, minutes, sources=()):
    """One signoff sim run. Returns a record with its figures, or with the fault that stopped it."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", crossing.corner, "-j", "1",
               "--out", str(folder.relative_to(ROOT))]
    for name, value in settings.items():
        command += ["--at", f"{name}={value:g}"]
    record = {"bench": bench, "crossing": crossing.name, "command": " ".join(command),
              "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
              "figures": {}, "fault": "", "sources": fingerprints(sources)}
    say(f"{crossing.name}: {record['command']}")
    start = time.time()
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=minutes * 60)
        text = done.stdout + done.stderr
    except subprocess.TimeoutExpired as expired:
        text = (expired.stdout or b"").decode(errors="replace") if isinstance(expired.stdout, bytes) else (expired.stdout or "")
        record["fault"] = f"timed out after {minutes} minutes"
        done = None
    record["wall_s"] = round(time.time() - start, 1)
    record["output"] = text
    record["settings"] = settings
    record["exit"] = None if done is None else done.returncode
    evaluate(record)
    say(f"{crossing.name} {bench}: {record['fault'] or 'done'} in {record['wall_s']} s")
    return record


def evaluate(record):
    """Figures or fault of a kept run, from the output of signoff sim."""
    if record.get("exit") is None:
        return record
    record["fault"] = ""
    record["figures"] = {}
    text = record["output"]
    refusal = re.search(r"SIGNOFF ERROR: (.*)", text)
    if refusal:
        record["fault"] = f"refused by signoff: {refusal.group(1).strip()}"
        return record
    try:
        record["figures"] = parse_figures(text, record["bench"], record["settings"])
    except CrossedError as error:
        record["fault"] = str(error)
    # signoff sim exits 1 when one of its rows is missed. Any other cause is a fault.
    verdicts = re.findall(r"(?m)^row \S+, (\w+) ", text)
    judged_only = record["exit"] == 1 and "missed" in verdicts and set(verdicts) <= {"met", "missed"}
    if record["exit"] != 0 and not record["fault"] and not judged_only:
        record["fault"] = f"signoff sim exited {record['exit']}"
    return record


# Judgement

def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def judge(row, record, corner=None):
    """(value text, verdict) of one row on one run. The worst printed value decides."""
    if "corners" in row and corner not in row["corners"]:
        return "", "not judged at this device corner"
    if record is None:
        return "not run", "fail"
    if record["fault"]:
        return "no figure", "fail"
    figure = row["figure"].split(".", 1)[1]
    values = record["figures"].get(figure)
    if not values:
        return "not printed", "fail"
    if not all(math.isfinite(value) for value in values):
        return "not a number", "fail"
    if "min" in row and "max" in row:
        worst = max(values, key=lambda value: max(row["min"] - value, value - row["max"]))
    elif "min" in row:
        worst = min(values)
    else:
        worst = max(values)
    passed = ("min" not in row or worst >= row["min"]) and ("max" not in row or worst <= row["max"])
    verdict = "pass" if passed else "fail"
    if row.get("stretch"):
        verdict += " (stretch)"
    return f"{worst:.4g}", verdict


# Document

def table(rows_by_bench, records, crossings):
    """RST list-table of every judged row at every crossing."""
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Bench", "     - Row", "     - Limit"]
    lines += [f"     - {crossing.name}" for crossing in crossings]
    failures = []
    for bench, rows in rows_by_bench:
        for row in rows:
            lines += [f"   * - {bench}", f"     - {row['name']}", f"     - {limit_text(row)}"]
            for crossing in crossings:
                record = records.get((crossing.name, bench))
                value, verdict = judge(row, record, crossing.corner)
                lines.append("     - " + f"{value} {verdict}".strip())
                if verdict == "fail":
                    failures.append((crossing.name, bench, row["name"], value))
    return "\n".join(lines) + "\n", failures


def runs_table(records, crossings, benches):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Bench"]
    lines += [f"     - {crossing.name}" for crossing in crossings]
    for bench in benches:
        lines.append(f"   * - {bench}")
        for crossing in crossings:
            record = records.get((crossing.name, bench))
            if record is None:
                lines.append("     - not run (fail)")
            elif record["fault"]:
                lines.append(f"     - {record['fault']} (fail)")
            else:
                settings = " ".join(f"{name}={value:g}" for name, value in record.get("settings", {}).items())
                lines.append(f"     - {record['wall_s']:.0f} s, {record['date']}" + (f", {settings}" if settings else ""))
    return "\n".join(lines) + "\n"


def sources_text(records, benches):
    """Which version of each deck and block ran, where the runs kept content hashes."""
    lines = []
    for bench in benches:
        seen = {}
        for (_, name), record in sorted(records.items()):
            if name == bench:
                for path, digest in record.get("sources", {}).items():
                    seen.setdefault(path, set()).add(digest)
        if seen:
            files = ", ".join(f"``{path}`` {' or '.join(sorted(digests))}" for path, digests in sorted(seen.items()))
            lines.append(f"* {bench}: {files}")
    if not lines:
        return ""
    return ("The runs kept the first 12 hex digits of the SHA-256 of each file they read, "
            "with the file's last commit:\n\n"
            + "\n".join(lines) + "\n")


def write_document(records, crossings, benches, rows_of, notes="", path=DOCUMENT):
    rows_by_bench = [(bench, rows_of(bench)) for bench in benches]
    for bench, rows in rows_by_bench:
        if not rows:
            raise CrossedError(f"no row of the configuration judges bench {bench}")
    results, failures = table(rows_by_bench, records, crossings)
    dates = sorted(record["date"] for record in records.values()) or ["no run"]
    first_date, last_date = dates[0], dates[-1]
    crossing_lines = "\n".join(f"   * - {crossing.name}\n     - {crossing.corner}\n     - {crossing.title}"
                               for crossing in crossings)
    if failures:
        failed = "\n".join(f"* {bench} at {crossing}: {row} ({value})" for crossing, bench, row, value in failures)
    else:
        failed = "Every row passed at every crossing."
    if any(record["fault"].startswith("refused by signoff") for record in records.values()):
        failed += """

A refused run is one where ``signoff sim`` would not apply a scale through
``--at`` because the deck's own text never uses it, although the deck's
blocks scale their resistors or capacitors by it. That crossing was not
simulated for that bench, and it stays a failure until the deck uses the
scale itself."""
    text = f""".. Generated by scripts/crossed.py ({COMMAND}); do not edit by hand.

Crossed corners
===============

The locked corners pair slow devices with low supply, high temperature and
high R and C, and fast devices with the opposite. The specification allows
any supply from 0.665 to 0.735 V, any temperature from 0 to 105 C and R and
C 20 % either way, so the block benches are also run at four crossings that
the locked corners leave out. Each crossing keeps the locked corner's device
models and moves the supply, temperature or scales with ``signoff sim
--at``. A scale that no resistor or capacitor of a bench's blocks uses is
not set. Rows with conditions of their own (wire loads doubled) are left
out, although ``signoff sim`` runs them too.

Every figure below is a schematic simulation (ngspice on the transistor
netlists), judged against the rows of the project's configuration that name
the bench. A run that crashed, timed out or was refused counts as a
failure. These runs gate nothing in CI. The rows of the ``codechange``
testbench are described in the ``rx_delay`` block page.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Device corner
     - Conditions
{crossing_lines}

You can repeat the runs with ``{COMMAND}``, which runs each bench once at
each crossing, one run at a time, and writes this page. The run folders are
kept under ``build/crossed/``.

Results
-------

{results}
Failures
--------

{failed}

Runs
----

Each run was ``signoff sim {CONFIG} BENCH --corner CORNER -j 1 --out
build/crossed/CROSSING/BENCH/run`` with the ``--at`` settings below, from
{first_date} to {last_date}. A cell gives the wall time of the run, its
start and its settings, or why it gave no figures.

{runs_table(records, crossings, benches)}
{sources_text(records, benches)}
{notes}"""
    path.write_text(text)
    say(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path} with {len(failures)} failures")
    return failures


# Main

def record_path(crossing, bench):
    return BUILD / crossing / bench / "record.json"


def load_record(crossing, bench):
    path = record_path(crossing, bench)
    if not path.exists():
        return None
    record = json.loads(path.read_text())
    for key in ["bench", "crossing", "command", "date", "figures", "fault", "wall_s"]:
        if key not in record:
            raise CrossedError(f"{path} lacks {key}")
    if "output" in record and "settings" not in record:
        record["settings"] = {name: float(value) for name, value in re.findall(r"--at (\w+)=(\S+)", record["command"])}
        record["exit"] = None if record["fault"].startswith("timed out") else int(
            record["fault"].split()[-1]) if record["fault"].startswith("signoff sim exited") else 0
    return evaluate(record) if "output" in record else record


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", action="append", help="run only these benches (default all)")
    parser.add_argument("--crossing", action="append", help="run only these crossings (default all)")
    parser.add_argument("--report-only", action="store_true", help="write the page from the kept runs")
    parser.add_argument("--notes", default="", help="an RST file appended to the page")
    arguments = parser.parse_args(argv)

    corners, benches, rows = load_config()
    cells = tomllib.loads((ROOT / CONFIG).read_text())["library"]["cells"]
    chosen = arguments.bench or BENCHES
    crossings = [crossing for crossing in CROSSINGS if not arguments.crossing or crossing.name in arguments.crossing]
    unknown = set(chosen) - set(benches)
    if unknown:
        raise CrossedError(f"no bench {', '.join(sorted(unknown))} in {CONFIG}")

    if not arguments.report_only:
        for bench in chosen:
            deck = benches[bench].get("deck")
            if not deck:
                raise CrossedError(f"bench {bench} is not a deck")
            used = deck_cells((ROOT / deck).read_text(), cells)
            scales = cell_scales(used)
            sources = [deck] + [f"circuits/{cell}.sp" for cell in used]
            minutes = 2 * benches[bench].get("minutes", 30)
            for crossing in crossings:
                settings = conditions(crossing, corners[crossing.corner], scales)
                folder = BUILD / crossing.name / bench
                folder.mkdir(parents=True, exist_ok=True)
                record = run_bench(bench, crossing, settings, folder / "run", minutes, sources)
                record["scales"] = sorted(scales)
                record_path(crossing.name, bench).write_text(json.dumps(record, indent=1))

    records = {}
    for crossing in CROSSINGS:
        for bench in BENCHES:
            record = load_record(crossing.name, bench)
            if record is not None:
                records[(crossing.name, bench)] = record
    notes = Path(arguments.notes).read_text() if arguments.notes else ""
    failures = write_document(records, CROSSINGS, BENCHES, lambda bench: bench_rows(rows, bench), notes)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
