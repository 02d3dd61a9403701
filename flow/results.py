#!/usr/bin/env python3
"""Figures of the PHY logic's flow run"""

import argparse
import json
import re
import sys
from pathlib import Path

PINS = 8
BIT_RATE_GBPS = 17.6
TIME_UNITS_NS = {"1ps": 1e-3, "1ns": 1.0, "1fs": 1e-6}
KB_PER_GB = 1024 * 1024

# Steps of the ORFS run that every bench run must have logged
REQUIRED_STEPS = ("1_2_yosys", "2_1_floorplan", "3_3_place_gp", "3_5_place_dp", "4_1_cts",
                  "5_1_grt", "5_2_route", "6_report")

# Categories of report_cell_usage that hold no logic. Tie cells are left out as well:
# the floorplan adds one a reset flop, and the first logic's routed count left them out.
NON_LOGIC_CELLS = {"Tap cell", "Fill cell", "Endcap cell", "Antenna cell", "Pad spacer", "Cover", "Bump",
                   "Tie cell"}

STEP_LINE = re.compile(r"Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)\[h:\]min:sec\. "
                       r"CPU time: user (\d+(?:\.\d+)?) sys (\d+(?:\.\d+)?) \(\S+\)\. "
                       r"Peak memory: (\d+)KB\.")
USAGE_ROW = re.compile(r"^\s+(\S.*?)\s+(\d+)\s+(\d+(?:\.\d+)?)\s*$")


class FigureError(Exception):
    pass


def _number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError) as error:
        raise FigureError(f"{what}: not a number: {text!r}") from error
    if value != value or abs(value) >= 1e29:
        raise FigureError(f"{what}: no finite value ({text})")
    return value


def read_session(path):
    """Key lines written by timing.tcl for one corner."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"missing timing report {path}")
    fields = {}
    for line in path.read_text().splitlines():
        parts = line.split()
        if not parts:
            continue
        if parts[0] == "worst_slack" and len(parts) == 3 and parts[1] in ("max", "min"):
            fields[f"worst_slack_{parts[1]}"] = parts[2]
        elif len(parts) == 2:
            fields[parts[0]] = parts[1]
        elif parts == ["done"]:
            fields["done"] = "1"
        else:
            raise FigureError(f"{path}: unparsed line {line!r}")
    if "done" not in fields:
        raise FigureError(f"{path}: session did not finish")
    return fields


def time_ns(fields, key):
    unit = fields.get("time_unit")
    if unit not in TIME_UNITS_NS:
        raise FigureError(f"unknown time unit {unit!r}")
    if key not in fields:
        raise FigureError(f"no {key} in the {fields.get('corner')} session")
    return _number(fields[key], key) * TIME_UNITS_NS[unit]


def slack_ns(fields, side):
    return time_ns(fields, f"worst_slack_{side}")


def check_read_core_paths(fields):
    """The SDC declares every path between a read clock and clk or from tx_ck1g4 false: there must be none."""
    count = _number(fields.get("read_core_paths"), f"read_core_paths of the {fields.get('corner')} session")
    if count != 0:
        raise FigureError(f"{int(count)} paths join a read clock to clk or leave tx_ck1g4 for a read clock, "
                          f"all declared false in the SDC ({fields.get('corner')} session)")


def derate_pct(sdc_text):
    """Derate held by the timing session, as the smaller of its early and late percentages."""
    early, late = [], []
    for line in sdc_text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        value = _number(words[-1], "set_timing_derate")
        if "-early" in words:
            early.append(value)
        elif "-late" in words:
            late.append(value)
        else:
            raise FigureError(f"derate with no side: {line!r}")
    if not early or not late:
        raise FigureError("the session holds no early and late derate")
    return min(min((1 - value) * 100 for value in early),
               min((value - 1) * 100 for value in late))


def route_violations(metrics_path):
    path = Path(metrics_path)
    if not path.is_file():
        raise FigureError(f"missing detailed-route metrics {path}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FigureError(f"{path}: {error}") from error
    keys = [key for key in data if key.endswith("route__drc_errors")]
    if not keys:
        raise FigureError(f"{path}: no route__drc_errors")
    key = "detailedroute__route__drc_errors" if "detailedroute__route__drc_errors" in data else keys[-1]
    value = _number(data[key], key)
    if value < 0 or value != int(value):
        raise FigureError(f"{path}: {key} = {value}")
    return int(value)


def step_usage(log_dir, required=REQUIRED_STEPS):
    """Wall seconds, CPU seconds and peak memory in KB of every ORFS step, from its log's last line of time."""
    log_dir = Path(log_dir)
    if not log_dir.is_dir():
        raise FigureError(f"missing ORFS log folder {log_dir}")
    unfinished = sorted(path.name for path in log_dir.glob("*.tmp.log"))
    if unfinished:
        raise FigureError(f"unfinished ORFS steps in {log_dir}: {', '.join(unfinished)}")
    steps = {}
    for path in sorted(log_dir.glob("*.log")):
        found = STEP_LINE.findall(path.read_text(errors="replace"))
        if not found:
            raise FigureError(f"{path.name} gives no elapsed time and peak memory")
        hours, minutes, seconds, user, system, peak = found[-1]
        wall = int(hours or 0) * 3600 + int(minutes) * 60 + float(seconds)
        steps[path.name[:-len(".log")]] = (wall, float(user) + float(system), int(peak))
    missing = [step for step in required if step not in steps]
    if missing:
        raise FigureError(f"no log of ORFS step {', '.join(missing)} in {log_dir}")
    return steps


def peak_memory_gb(steps):
    return max(peak for _, _, peak in steps.values()) / KB_PER_GB


def cell_usage(text):
    """Logic cells and flops from the last report_cell_usage in a log."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith("Cell type report:")]
    if not starts:
        raise FigureError("no cell type report in the log")
    rows = {}
    for line in lines[starts[-1] + 1:]:
        match = USAGE_ROW.match(line)
        if not match:
            break
        rows[match.group(1)] = int(match.group(2))
    if "Total" not in rows:
        raise FigureError("the cell type report has no Total")
    total = rows.pop("Total")
    if sum(rows.values()) != total:
        raise FigureError(f"the cell type report's rows add up to {sum(rows.values())}, not its Total {total}")
    if "Sequential cell" not in rows:
        raise FigureError("the cell type report has no sequential cells")
    cells = sum(count for name, count in rows.items() if name not in NON_LOGIC_CELLS)
    return cells, rows["Sequential cell"]


def total_power_w(report_text):
    """Total power from OpenSTA's report_power, in watts."""
    if not re.search(r"\(Watts\)", report_text):
        raise FigureError("power report has no (Watts) header")
    for line in report_text.splitlines():
        words = line.split()
        if words and words[0] == "Total" and len(words) >= 5:
            return _number(words[4], "total power")
    raise FigureError("power report has no Total line")


def annotated_pct(report_text):
    """Share of pins whose activity came from the VCD, from report_activity_annotation."""
    counts = {}
    for line in report_text.splitlines():
        words = line.split()
        if len(words) == 2 and words[1].isdigit():
            counts[words[0]] = int(words[1])
    if "vcd" not in counts or "unannotated" not in counts:
        raise FigureError("activity report has no vcd and unannotated counts")
    total = sum(counts.values())
    if counts["vcd"] == 0:
        raise FigureError("no pin took its activity from the VCD")
    return 100.0 * counts["vcd"] / total


def power_figures(work):
    typical = read_session(work / "timing_typical.txt")
    if "power_report" not in typical or "activity_report" not in typical:
        raise FigureError("the typical session wrote no power or activity report")
    figures = {"activity_vcd_pct": annotated_pct(Path(typical["activity_report"]).read_text())}
    figures["logic_mw"] = total_power_w(Path(typical["power_report"]).read_text()) * 1e3
    figures["logic_mw_per_pin"] = figures["logic_mw"] / PINS
    figures["logic_pj_per_bit"] = figures["logic_mw_per_pin"] / BIT_RATE_GBPS
    return figures


def figures_of(work, logs, metrics, wall_s, cpu_s, power=False):
    slow = read_session(work / "timing_slow.txt")
    fast = read_session(work / "timing_fast.txt")
    for session in (slow, fast):
        check_read_core_paths(session)
    figures = {
        "setup_slack_slow_ns": slack_ns(slow, "max"),
        "hold_slack_slow_ns": slack_ns(slow, "min"),
        "setup_slack_fast_ns": slack_ns(fast, "max"),
        "hold_slack_fast_ns": slack_ns(fast, "min"),
        "write_clock_mean_slow_ns": time_ns(slow, "write_clock_mean"),
        "write_clock_mean_fast_ns": time_ns(fast, "write_clock_mean"),
    }
    derates = [derate_pct(Path(session["session_sdc"]).read_text())
               for session in (slow, fast) if "session_sdc" in session]
    if len(derates) != 2:
        raise FigureError("a timing session wrote no constraints back")
    figures["derate_pct"] = min(derates)
    figures["route_violations"] = route_violations(metrics)

    steps = step_usage(logs)
    figures["cells"], figures["flops"] = cell_usage((logs / "6_report.log").read_text(errors="replace"))
    figures["cell_area_um2"] = _number(slow.get("cell_area_um2"), "cell_area_um2")
    figures["peak_memory_gb"] = peak_memory_gb(steps)
    figures["wall_minutes"] = _number(wall_s, "wall seconds") / 60
    figures["cpu_minutes"] = _number(cpu_s, "CPU seconds") / 60
    if power:
        figures.update(power_figures(work))
    return figures, steps


FORMATS = {"route_violations": "{}", "cells": "{}", "flops": "{}", "derate_pct": "{:.3g}",
           "peak_memory_gb": "{:.2f}", "wall_minutes": "{:.1f}", "cpu_minutes": "{:.1f}",
           "cell_area_um2": "{:.1f}", "activity_vcd_pct": "{:.2f}", "logic_mw": "{:.5g}",
           "logic_mw_per_pin": "{:.5g}", "logic_pj_per_bit": "{:.5g}"}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", required=True, type=Path)
    parser.add_argument("--logs", required=True, type=Path)
    parser.add_argument("--metrics", required=True, type=Path)
    parser.add_argument("--wall", required=True)
    parser.add_argument("--cpu", required=True)
    parser.add_argument("--power", action="store_true")
    args = parser.parse_args(argv)

    try:
        figures, steps = figures_of(args.work, args.logs, args.metrics, args.wall, args.cpu, args.power)
    except (FigureError, OSError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1

    # List every step's time and memory for the log, then the figures
    print(f"results: {'step':<26} {'wall s':>8} {'CPU s':>8} {'peak GB':>8}", file=sys.stderr)
    for step, (wall, cpu, peak) in steps.items():
        print(f"results: {step:<26} {wall:8.0f} {cpu:8.0f} {peak / KB_PER_GB:8.2f}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = " + FORMATS.get(name, "{:.4f}").format(value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
