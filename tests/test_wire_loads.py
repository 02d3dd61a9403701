# Wire-load table tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "wire_loads"
sys.path.insert(0, str(ROOT / "scripts"))

import wire_loads  # noqa: E402
from wire_loads import WireLoadError  # noqa: E402

CORNERS = wire_loads.CORNERS
TT, SS, FF = CORNERS
ROWS = [{"name": "resolve", "figure": "slicer.t_resolve_ps", "max": 35, "unit": "ps"},
        {"name": "resolve_low", "figure": "slicer.t_resolve_low_ps", "min": 11, "unit": "ps",
         "corners": ["ff_0p735v_0c"]},
        {"name": "resolve_wire2x", "figure": "slicer.t_resolve_ps", "max": 16, "unit": "ps",
         "at": {"wire_scale": 2.0}, "stretch": True},
        {"name": "hot", "figure": "slicer.t_resolve_ps", "max": 1, "at": {"temp": 105}},
        {"name": "other", "figure": "select.t_decide_ps", "max": 75}]


def say(message):
    print(f"[wire_loads test] {message}", flush=True)


def case_record(bench, corner, load):
    return wire_loads.load_record(CASES / "runs", bench, corner, load)


def lines_of(bench, rows=ROWS):
    results = {corner: {load: wire_loads.evaluate(case_record(bench, corner, load)) for load in wire_loads.LOADS}
               for corner in CORNERS}
    return wire_loads.bench_lines(bench, wire_loads.bench_rows(rows, bench), results, CORNERS)


def line(lines, figure, corner, limit_part=""):
    found = [item for item in lines if item[0] == figure and item[1] == corner and limit_part in item[2]]
    assert len(found) == 1, f"{figure} at {corner}: {found}"
    return found[0]


# Reading a run

def test_each_load_is_read_from_its_own_run():
    nominal, doubled = case_record("slicer", TT, 1.0), case_record("slicer", TT, 2.0)
    say(f"tt: {wire_loads.evaluate(nominal)} and {wire_loads.evaluate(doubled)}")
    assert wire_loads.evaluate(nominal) == ({"t_resolve_ps": [15.0], "t_resolve_low_ps": [13.0], "slicer_uw": [0.0],
                                             "only_nominal": [4.0]}, "")
    assert wire_loads.evaluate(doubled) == ({"t_resolve_ps": [17.5], "t_resolve_low_ps": [12.0],
                                             "slicer_uw": [1.0]}, "")
    swapped = dict(nominal, load=2.0)
    assert wire_loads.evaluate(swapped) == ({}, "signoff printed no figures at wire_scale 2")


def test_sim_command_sets_one_load():
    folder = ROOT / "build" / "wire2x" / "driver" / SS / "w2"
    command = wire_loads.sim_command("driver", SS, 2.0, folder)
    say(" ".join(command))
    assert command == ["signoff", "sim", "signoff/saddle_trit.toml", "driver", "--corner", SS,
                       "--at", "wire_scale=2", "-j", "1", "--out", f"build/wire2x/driver/{SS}/w2"]
    assert wire_loads.record_path(ROOT / "build", "driver", SS, 1.0) == ROOT / "build" / "driver" / SS / "w1.json"


def test_missed_row_is_no_fault_but_other_exits_are():
    assert wire_loads.evaluate(case_record("slicer", FF, 2.0)) == ({"t_resolve_ps": [36.0],
                                                                   "t_resolve_low_ps": [11.0]}, "")
    clean = case_record("slicer", TT, 1.0)
    assert wire_loads.evaluate(dict(clean, exit=3))[1] == "signoff sim exited 3"
    broken = dict(clean, exit=1, output=clean["output"] + "row slicer_power, failed to run: ngspice stopped\n")
    assert wire_loads.evaluate(broken)[1] == "signoff sim exited 1"


def test_crash_at_one_load_fails_that_load_alone():
    assert wire_loads.evaluate(case_record("slicer", SS, 1.0)) == ({"t_resolve_ps": [21.0], "t_resolve_low_ps": [18.0],
                                                                   "slicer_uw": [2.0], "only_nominal": [5.0]}, "")
    assert wire_loads.evaluate(case_record("slicer", SS, 2.0)) == ({}, "signoff sim exited 3")
    lines, failures = lines_of("slicer")
    resolve = line(lines, "t_resolve_ps", SS, "(resolve)")
    say(" | ".join(resolve))
    assert resolve[3:] == ("21 pass", "signoff sim exited 3 (fail)", "only at wire_scale 1")
    at_ss = [failure for failure in failures if failure[1] == SS]
    assert at_ss == [("slicer", SS, "every figure", 2.0, "", "signoff sim exited 3")]


def test_missing_runs_and_refusals_fail():
    assert wire_loads.evaluate(None) == ({}, "not run")
    assert wire_loads.evaluate(case_record("select", SS, 2.0)) == ({}, "timed out after 60 minutes")
    assert wire_loads.evaluate(dict(case_record("select", SS, 2.0), fault="")) == ({}, "did not finish")
    refused = dict(case_record("slicer", TT, 2.0), exit=2,
                   output="SIGNOFF ERROR: the deck of bench slicer never uses {wire_scale}\n")
    assert wire_loads.evaluate(refused)[1].startswith("refused by signoff: the deck of bench slicer")


def test_garbled_report_fails():
    assert wire_loads.evaluate(case_record("select", TT, 1.0)) == ({"select_errors": [0.0],
                                                                   "t_decide_ps": [44.6]}, "")
    garbled = wire_loads.evaluate(case_record("select", TT, 2.0))
    say(f"garbled: {garbled}")
    assert garbled[0] == {} and "not a number" in garbled[1]
    record = dict(case_record("select", TT, 1.0), output=f"select {TT} wire_scale=1.0: t_decide_ps 44\n")
    assert "garbled" in wire_loads.evaluate(record)[1]
    twice = dict(record, output=f"select {TT} wire_scale=1.0: a=1\nselect {TT} wire_scale=1.0: a=2\n")
    assert "2 differing runs" in wire_loads.evaluate(twice)[1]


def test_garbled_incomplete_or_misplaced_record_fails():
    with pytest.raises(WireLoadError, match="not JSON"):
        wire_loads.load_record(CASES / "broken", "slicer", TT, 1.0)
    with pytest.raises(WireLoadError, match="holds the run of slicer tt_0p70v_25c wire_scale 1.0"):
        wire_loads.load_record(CASES / "broken", "slicer", TT, 2.0)
    with pytest.raises(WireLoadError, match="lacks cpu_s, output"):
        wire_loads.load_record(CASES / "incomplete", "slicer", TT, 2.0)
    with pytest.raises(WireLoadError, match="not JSON"):
        wire_loads.main(["--render-only", "--build", str(CASES / "broken"), "--bench", "slicer",
                         "--document", "/dev/null"])
    assert wire_loads.load_record(CASES / "runs", "slicer", "nocorner", 1.0) is None


# Judging

def test_worst_value_in_either_order():
    low = {"min": 35}
    high = {"max": 3}
    both = {"min": 2.94, "max": 3.06}
    for values in ([40.0, 20.0], [20.0, 40.0]):
        assert wire_loads.worst(low, values) == 20.0
    for values in ([1.0, 4.0], [4.0, 1.0]):
        assert wire_loads.worst(high, values) == 4.0
    for values in ([3.0, 2.5], [2.5, 3.0]):
        assert wire_loads.worst(both, values) == 2.5
    for values in ([3.05, 2.96], [2.96, 3.05]):
        assert wire_loads.worst(both, values) == 3.05
    assert wire_loads.passes(high, 3.0) and not wire_loads.passes(high, 3.01)
    assert wire_loads.passes(low, 35.0) and not wire_loads.passes(low, 34.9)


def test_change_keeps_its_sign():
    assert wire_loads.change_text(15.0, 17.5) == "+2.5 (+16.7 %)"
    assert wire_loads.change_text(17.5, 15.0) == "-2.5 (-14.3 %)"
    assert wire_loads.change_text(-2.0, -3.0) == "-1 (-50.0 %)"
    assert wire_loads.change_text(0.0, 1.0) == "+1"
    assert wire_loads.change_text(4.0, None) == "only at wire_scale 1"
    assert wire_loads.change_text(None, 4.0) == "only at wire_scale 2"
    assert wire_loads.change_text(None, None) == "no figure at either load"
    assert wire_loads.change_text((1.0, 3.0), (2.0, 2.0)) == "least +1 (+100.0 %), greatest -1 (-33.3 %)"


def test_rows_of_a_bench():
    names = [row["name"] for row in wire_loads.bench_rows(ROWS, "slicer")]
    assert names == ["resolve", "resolve_low", "resolve_wire2x"]
    wire2x = ROWS[2]
    assert wire_loads.row_applies(wire2x, TT, 2.0)
    assert not wire_loads.row_applies(wire2x, TT, 1.0)
    assert not wire_loads.row_applies(ROWS[1], TT, 1.0)
    assert wire_loads.row_applies(ROWS[0], SS, 2.0)


def test_table_takes_each_limit_from_its_own_row():
    lines, failures = lines_of("slicer")
    for item in lines:
        say(" | ".join(item))
    nominal = line(lines, "t_resolve_ps", TT, "(resolve)")
    assert nominal[2:] == ("at most 35 ps (resolve)", "15 pass", "17.5 pass", "+2.5 (+16.7 %)")
    stretch = line(lines, "t_resolve_ps", TT, "resolve_wire2x")
    assert stretch[2:] == ("at most 16 ps (resolve_wire2x)", "15, not judged", "17.5 fail (stretch)", "+2.5 (+16.7 %)")
    low_ff = line(lines, "t_resolve_low_ps", FF)
    assert low_ff[2:] == ("at least 11 ps (resolve_low)", "10 fail", "11 pass", "+1 (+10.0 %)")
    low_tt = line(lines, "t_resolve_low_ps", TT)
    assert low_tt[2:] == ("no row", "13", "12", "-1 (-7.7 %)")
    assert not [item for item in lines if "(hot)" in item[2]]
    assert ("slicer", FF, "t_resolve_ps", 2.0, "resolve", "36") in failures
    assert ("slicer", FF, "t_resolve_low_ps", 1.0, "resolve_low", "10") in failures
    assert not [failure for failure in failures if failure[1] == FF and failure[2] == "every figure"]


def test_missing_runs_and_figures_show_as_failures():
    lines, failures = lines_of("slicer")
    only = line(lines, "only_nominal", TT)
    assert only[2:] == ("no row", "4", "not printed (fail)", "only at wire_scale 1")
    assert ("slicer", TT, "only_nominal", 2.0, "", "printed at the other load only") in failures
    select_lines, select_failures = lines_of("select")
    for item in select_lines:
        say(" | ".join(item))
    assert line(select_lines, "t_decide_ps", FF)[3:] == ("not run (fail)", "not run (fail)", "no figure at either load")
    assert line(select_lines, "t_decide_ps", SS)[3:] == ("60 pass", "timed out after 60 minutes (fail)",
                                                        "only at wire_scale 1")
    assert ("select", FF, "every figure", 1.0, "", "not run") in select_failures
    assert ("select", SS, "every figure", 2.0, "", "timed out after 60 minutes") in select_failures
    assert not [failure for failure in select_failures if failure[1] == SS and failure[3] == 1.0]
    assert any(failure[1] == TT and failure[3] == 2.0 and "not a number" in failure[5] for failure in select_failures)
    for item in lines + select_lines:
        assert all(cell.strip() for cell in item), f"blank cell in {item}"


def test_bench_without_figures_or_rows_still_has_a_line():
    results = {corner: {load: wire_loads.evaluate(None) for load in wire_loads.LOADS} for corner in CORNERS}
    lines, failures = wire_loads.bench_lines("nobench", [], results, CORNERS)
    assert [item[0] for item in lines] == ["(none)"] * 3
    assert lines[0][3] == "not run (fail)"
    assert len(failures) == 6


# Rows at a wire load of their own

def test_wire_scale_rows_of_a_configuration():
    _, _, rows = wire_loads.load_config(CASES / "rows.toml")
    chosen = [row["name"] for row in wire_loads.wire_scale_rows(rows)]
    assert chosen == ["eye_wire2x", "write_errors_wire2x", "step_loads"]
    text = wire_loads.wire_scale_text(rows)
    say(text)
    flat = " ".join(text.split())
    assert "``signoff/saddle_trit.toml`` has 3 rows with a ``wire_scale`` condition of their own." in flat
    assert "made only by ``make wire2x``" in flat
    assert ("* - eye_wire2x - lane.read_eye_mv - ss_0p665v_105c - wire_scale = 2 - yes" in flat)
    assert ("* - write_errors_wire2x - mux4.tx_trit_errors - ss_0p665v_105c - wire_scale = 2 - no" in flat)
    assert ("* - step_loads - delay.step_ps - every corner - wire_scale = 1 or 2, vdd = 0.7 - yes" in flat)
    assert "setup_hot" not in text and "- write_errors -" not in flat
    one = wire_loads.wire_scale_text(rows[3:4])
    assert " ".join(one.split()).startswith(
        "``signoff/saddle_trit.toml`` has one row with a ``wire_scale`` condition of its own.")
    assert wire_loads.wire_scale_text(rows[:1]).startswith("No row of")


# The page

def test_page_from_kept_runs(tmp_path):
    page = tmp_path / "wire_loads.rst"
    code = wire_loads.main(["--render-only", "--build", str(CASES / "runs"), "--document", str(page),
                            "--bench", "slicer", "--bench", "select"])
    text = page.read_text()
    say(text[:3000])
    assert code == 1
    assert text.startswith(".. Generated by scripts/wire_loads.py (make wire2x)")
    flat = " ".join(text.split())
    assert "gate nothing in CI" not in flat
    assert "* - read_eye_height_wire2x - lane.read_eye_mv - ss_0p665v_105c - wire_scale = 2 - yes" in flat
    assert "at commit ``" + "0" * 40 + "``" in flat
    assert "made by ``scripts/wire_loads.py --bench slicer --bench select --workers 2``" in flat
    assert "--workers 2`` (started 2026-12-20 09:00 UTC, 1250 s of wall time, 2 runs at a time)" in flat
    assert "--workers 1" not in flat
    assert "one ``--at wire_scale`` value. The 10 runs took 1283 CPU s in all." in flat
    assert "--at wire_scale=LOAD -j 1 --out build/wire2x/BENCH/CORNER/wLOAD``" in flat
    assert "at most 35 ps (slicer_resolve)" in text
    assert "* slicer at ff_0p735v_0c, wire_scale 2: t_resolve_ps (slicer_resolve), 36" in text
    assert "* slicer at ss_0p665v_105c, wire_scale 2: every figure, signoff sim exited 3" in text
    assert "* slicer at ss_0p665v_105c, wire_scale 1" not in text
    assert "* select at ss_0p665v_105c, wire_scale 2: every figure, timed out after 60 minutes" in text
    assert "* select at ff_0p735v_0c, wire_scale 1: every figure, not run" in text
    assert f"* - slicer - {SS} - 1 - 2026-12-20 09:00 UTC - figures printed" in flat
    assert f"* - slicer - {SS} - 2 - 2026-12-20 09:00 UTC - signoff sim exited 3 (fail)" in flat
    assert f"* - select - {FF} - 2 - not run - not run (fail)" in flat
    assert f"* - select - {SS} - 2 - 3601 - 1200 - 3600" in flat
    assert "``benches/rx_slicer.sp`` 0123456789ab" in text


def test_unknown_bench_fails():
    with pytest.raises(WireLoadError, match="nobench"):
        wire_loads.main(["--render-only", "--build", str(CASES / "runs"), "--bench", "nobench"])
    with pytest.raises(WireLoadError, match="logic"):
        wire_loads.main(["--render-only", "--build", str(CASES / "runs"), "--bench", "logic"])


def test_benches_leave_out_logic_and_no_corners():
    benches = {"lane": {}, "logic": {"no_corners": "RTL"}, "flow": {"no_corners": "one layout"}, "driver": {}}
    assert wire_loads.chosen_benches(benches) == ["lane", "driver"]
    assert wire_loads.chosen_benches(benches, ["driver"]) == ["driver"]
    _, real, _ = wire_loads.load_config()
    chosen = wire_loads.chosen_benches(real)
    say(f"benches of the configuration: {chosen}")
    assert "logic" not in chosen and {"lane", "slicer", "ladder_settle"} <= set(chosen)


# Running

def test_jobs_run_longest_first(tmp_path, monkeypatch):
    order = []

    def fake_run(bench, corner, load, build, minutes, sources, context=None):
        order.append((bench, corner, load))
        return {"bench": bench, "corner": corner, "load": load}

    monkeypatch.setattr(wire_loads, "run_one", fake_run)
    jobs = [("short", TT, 1.0, 1, []), ("short", TT, 2.0, 1, []),
            ("long", TT, 1.0, 60, []), ("long", SS, 2.0, 60, []), ("middle", FF, 2.0, 15, [])]
    records = wire_loads.run_all(jobs, tmp_path, workers=1)
    say(f"order: {order}")
    assert order == [("long", TT, 1.0), ("long", SS, 2.0), ("middle", FF, 2.0), ("short", TT, 1.0), ("short", TT, 2.0)]
    assert set(records) == set(order)


def test_runner_times_out_each_load_alone(tmp_path, monkeypatch):
    commands = {("fast", 1.0): ["sh", "-c", f"echo 'fast {TT} wire_scale=1.0: x=1'"],
                ("fast", 2.0): ["sh", "-c", f"echo 'fast {TT} wire_scale=2.0: x=3'"],
                ("slow", 1.0): ["sh", "-c", f"echo 'slow {TT} wire_scale=1.0: x=2'"],
                ("slow", 2.0): ["sh", "-c", "sleep 30"]}
    monkeypatch.setattr(wire_loads, "sim_command", lambda bench, corner, load, folder: commands[(bench, load)])
    jobs = [("fast", TT, 1.0, 1, []), ("fast", TT, 2.0, 1, []),
            ("slow", TT, 1.0, 0.01, []), ("slow", TT, 2.0, 0.01, [])]
    records = wire_loads.run_all(jobs, tmp_path, workers=2)
    for key, record in sorted(records.items()):
        say(f"{key}: exit {record['exit']}, {record['fault'] or 'no fault'}, {record['wall_s']} s")
    fast = records[("fast", TT, 2.0)]
    assert fast["exit"] == 0 and fast["fault"] == "" and fast["timeout_s"] == 120
    assert wire_loads.evaluate(fast) == ({"x": [3.0]}, "")
    slow = records[("slow", TT, 2.0)]
    assert slow["exit"] is None and slow["fault"] == "timed out after 0.02 minutes"
    assert slow["wall_s"] < 20
    assert wire_loads.evaluate(slow) == ({}, slow["fault"])
    assert wire_loads.evaluate(records[("slow", TT, 1.0)]) == ({"x": [2.0]}, "")
    kept = wire_loads.load_record(tmp_path, "slow", TT, 2.0)
    assert kept["fault"] == slow["fault"]
    assert (tmp_path / "slow" / TT / "w1.out").read_text().startswith("slow ")
    assert wire_loads.load_record(tmp_path, "slow", TT, 1.0)["exit"] == 0


def test_runner_records_a_command_that_cannot_start(tmp_path, monkeypatch):
    monkeypatch.setattr(wire_loads, "sim_command", lambda bench, corner, load, folder: [str(tmp_path / "nothing")])
    records = wire_loads.run_all([("gone", TT, 2.0, 1, [])], tmp_path, workers=1)
    record = records[("gone", TT, 2.0)]
    assert record["exit"] is None and record["fault"].startswith("could not run")
    assert wire_loads.evaluate(record)[1].startswith("could not run")
    assert wire_loads.load_record(tmp_path, "gone", TT, 2.0)["fault"] == record["fault"]
    assert wire_loads.load_record(tmp_path, "gone", TT, 1.0) is None


# Summary lines that signoff cut short

def cut_record(tmp_path, log_text, summary):
    folder = tmp_path / "run"
    log = folder / "spec" / "lane" / f"{TT}_wire_scale_1.0" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(log_text)
    return {"bench": "lane", "corner": TT, "load": 1.0, "exit": 0, "fault": "",
            "command": f"signoff sim x lane --corner {TT} --at wire_scale=1 -j 1 --out {folder}",
            "output": f"lane {TT} wire_scale=1.0: {summary}\n"}


def test_cut_summary_is_completed_from_the_bench_log(tmp_path):
    text = "[corner] write: 0 errors\nread_eye_mv = 67.9\nlane_cpu_s = 435\n t_d0   =  6.6e-10 targ= 1\n"
    record = cut_record(tmp_path, text, "read_eye_mv=67.9 and 2 more")
    figures, fault = wire_loads.evaluate(record)
    say(f"figures {figures}")
    assert fault == ""
    assert figures == {"read_eye_mv": [67.9], "lane_cpu_s": [435.0], "t_d0": [6.6e-10]}


def test_cut_summary_that_disagrees_with_the_log_fails(tmp_path):
    record = cut_record(tmp_path, "read_eye_mv = 33.9\nlane_cpu_s = 435\n", "read_eye_mv=67.9 and 1 more")
    assert wire_loads.evaluate(record)[1].startswith("the log of lane does not hold read_eye_mv")
    record = cut_record(tmp_path / "b", "read_eye_mv = 67.9\nlane_cpu_s = 435\n", "read_eye_mv=67.9 and 2 more")
    assert "signoff said 2" in wire_loads.evaluate(record)[1]


def test_cut_summary_without_its_log_fails(tmp_path):
    record = cut_record(tmp_path, "read_eye_mv = 67.9\n", "read_eye_mv=67.9 and 1 more")
    (tmp_path / "run" / "spec" / "lane" / f"{TT}_wire_scale_1.0" / "command.log").unlink()
    assert wire_loads.evaluate(record)[1].startswith("0 logs of lane")


def test_figure_no_row_asks_for_is_no_failure_when_missing():
    row = {"name": "agreement", "figure": "lane.ami_eye_error_pct", "max": 5, "corners": [TT]}
    missing = ({"read_eye_mv": [70.0]}, "")
    assert wire_loads.entry(missing, "ami_eye_error_pct", row, SS, 1.0) == (None, "not printed", "")
    assert wire_loads.entry(missing, "ami_eye_error_pct", row, TT, 1.0) == (None, "not printed", "fail")
