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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", required=True, type=Path)
    parser.add_argument("--metrics", required=True, type=Path)
    parser.add_argument("--wall", required=True)
    parser.add_argument("--cpu", required=True)
    args = parser.parse_args(argv)

    try:
        slow = read_session(args.work / "timing_slow.txt")
        fast = read_session(args.work / "timing_fast.txt")
        typical = read_session(args.work / "timing_typical.txt")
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
        figures["route_violations"] = route_violations(args.metrics)
        figures["cell_count"] = int(_number(slow.get("cell_count"), "cell_count"))
        figures["cell_area_um2"] = _number(slow.get("cell_area_um2"), "cell_area_um2")
        if "power_report" not in typical or "activity_report" not in typical:
            raise FigureError("the typical session wrote no power or activity report")
        figures["activity_vcd_pct"] = annotated_pct(Path(typical["activity_report"]).read_text())
        total_w = total_power_w(Path(typical["power_report"]).read_text())
        figures["logic_mw"] = total_w * 1e3
        figures["logic_mw_per_pin"] = figures["logic_mw"] / PINS
        figures["logic_pj_per_bit"] = figures["logic_mw_per_pin"] / BIT_RATE_GBPS
        figures["flow_wall_s"] = _number(args.wall, "flow_wall_s")
        figures["flow_cpu_s"] = _number(args.cpu, "flow_cpu_s")
    except (FigureError, OSError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1

    formats = {"route_violations": "{}", "cell_count": "{}", "derate_pct": "{:.3g}",
               "flow_wall_s": "{:.0f}", "flow_cpu_s": "{:.0f}", "cell_area_um2": "{:.1f}", "activity_vcd_pct": "{:.2f}",
               "logic_mw": "{:.5g}", "logic_mw_per_pin": "{:.5g}", "logic_pj_per_bit": "{:.5g}"}
    for name, value in figures.items():
        print(f"{name} = " + formats.get(name, "{:.4f}").format(value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
