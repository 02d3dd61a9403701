"""Counts of the data-path cocotb tests, gathered for the runner."""

import json
import os


def record(test, checks, roundtrip_patterns=0, ring=None):
    path = os.environ.get("DATAPATH_TALLY")
    if not path:
        raise RuntimeError("DATAPATH_TALLY is not set")
    row = {"test": test, "checks": checks, "roundtrip_patterns": roundtrip_patterns}
    if ring is not None:
        row["ring"] = ring
    with open(path, "a") as handle:
        handle.write(json.dumps(row) + "\n")
    print(f"{test}: {checks} checks" +
          (f", {roundtrip_patterns} patterns round-trip" if roundtrip_patterns else ""))
