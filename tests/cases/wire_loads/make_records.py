#!/usr/bin/env python3
"""Wire-load test records"""

import json
from pathlib import Path

HERE = Path(__file__).resolve().parent
NOTE = "made up by tests/cases/wire_loads/make_records.py for tests/test_wire_loads.py"
STARTED = "2026-12-20 09:00 UTC"
COMMIT = "0" * 40


def record(bench, corner, load, exit, output, fault="", wall=12.0, cpu=10.0, timeout=3600):
    folder = f"build/wire2x/{bench}/{corner}/w{load:g}"
    return {"generated": NOTE, "bench": bench, "corner": corner, "load": load,
            "command": f"signoff sim signoff/saddle_trit.toml {bench} --corner {corner} "
                       f"--at wire_scale={load:g} -j 1 --out {folder}",
            "started": STARTED, "timeout_s": timeout, "wall_s": wall, "cpu_s": cpu, "exit": exit,
            "fault": fault, "output": output, "sources": {"benches/rx_slicer.sp": "0123456789ab"},
            "commit": COMMIT, "session": STARTED}


def write(folder, item, load=None):
    path = HERE / folder / item["bench"] / item["corner"] / f"w{item['load'] if load is None else load:g}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(item, indent=1) + "\n")
    print(f"wrote {path.relative_to(HERE)}")


def summary(bench, corner, load, figures):
    return f"{bench} {corner} wire_scale={load:.1f}: {figures}\n"


def main():
    tt, ss, ff = "tt_0p70v_25c", "ss_0p665v_105c", "ff_0p735v_0c"

    # Clean runs at both loads
    write("runs", record("slicer", tt, 1.0, 0, summary("slicer", tt, 1.0, "t_resolve_ps=15, t_resolve_low_ps=13, "
                                                        "slicer_uw=0, only_nominal=4")
                         + "row slicer_resolve, met on the schematic: 15 ps (at most 35) at tt_0p70v_25c wire_scale=1.0\n"))
    write("runs", record("slicer", tt, 2.0, 0, summary("slicer", tt, 2.0, "t_resolve_ps=17.5, t_resolve_low_ps=12, "
                                                        "slicer_uw=1")
                         + "row slicer_resolve, met on the schematic: 17.5 ps (at most 35) at tt_0p70v_25c wire_scale=2.0\n"))

    # Missed rows, so signoff sim exits 1
    write("runs", record("slicer", ff, 1.0, 0, summary("slicer", ff, 1.0, "t_resolve_ps=30, t_resolve_low_ps=10")
                         + "row slicer_resolve, met on the schematic: 30 ps (at most 35) at ff_0p735v_0c wire_scale=1.0\n"))
    write("runs", record("slicer", ff, 2.0, 1, summary("slicer", ff, 2.0, "t_resolve_ps=36, t_resolve_low_ps=11")
                         + "row slicer_resolve, missed on the schematic: 36 ps (at most 35) at ff_0p735v_0c wire_scale=2.0\n"))

    # One load ran, the other crashed
    write("runs", record("slicer", ss, 1.0, 0, summary("slicer", ss, 1.0, "t_resolve_ps=21, t_resolve_low_ps=18, "
                                                        "slicer_uw=2, only_nominal=5")))
    write("runs", record("slicer", ss, 2.0, 3, "Traceback (most recent call last):\nRuntimeError: ngspice vanished\n",
                         cpu=3.0))

    # A garbled figure at the doubled load
    write("runs", record("select", tt, 1.0, 0, summary("select", tt, 1.0, "select_errors=0, t_decide_ps=44.6")))
    write("runs", record("select", tt, 2.0, 0, summary("select", tt, 2.0, "select_errors=0, t_decide_ps=4x.6")))

    # A time-out at the doubled load, and no run at all at ff
    write("runs", record("select", ss, 1.0, 0, summary("select", ss, 1.0, "select_errors=0, t_decide_ps=60")))
    write("runs", record("select", ss, 2.0, None, "", fault="timed out after 60 minutes", wall=3601.0, cpu=1200.0))

    sessions = [{"command": "scripts/wire_loads.py --bench slicer --workers 1", "workers": 1,
                 "started": "2026-12-20 08:00 UTC", "wall_s": 99.0},
                {"command": "scripts/wire_loads.py --bench slicer --bench select --workers 2", "workers": 2,
                 "started": STARTED, "wall_s": 1250.0}]
    (HERE / "runs" / "sessions.json").write_text(json.dumps(sessions, indent=1) + "\n")

    # Records to refuse: cut short, keys missing, or kept under another load
    cut = json.dumps(record("slicer", tt, 1.0, 0, ""))
    path = HERE / "broken" / "slicer" / tt / "w1.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(cut[:cut.index('"corner"') + 10] + "\n")
    print(f"wrote {path.relative_to(HERE)}")
    write("broken", record("slicer", tt, 1.0, 0, ""), load=2.0)
    incomplete = record("slicer", tt, 2.0, 0, "")
    del incomplete["cpu_s"], incomplete["output"]
    write("incomplete", incomplete)


if __name__ == "__main__":
    main()
