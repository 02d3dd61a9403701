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
ROWS = [{"name": "resolve", "figure": "slicer.t_resolve_ps", "max": 35, "unit": "ps"},
        {"name": "resolve_low", "figure": "slicer.t_resolve_low_ps", "min": 11, "unit": "ps",
         "corners": ["ff_0p735v_0c"]},
        {"name": "resolve_wire2x", "figure": "slicer.t_resolve_ps", "max": 16, "unit": "ps",
         "at": {"wire_scale": 2.0}, "stretch": True},
        {"name": "hot", "figure": "slicer.t_resolve_ps", "max": 1, "at": {"temp": 105}},
        {"name": "other", "figure": "select.t_decide_ps", "max": 75}]


def say(message):
    print(f"[wire_loads test] {message}", flush=True)


def case_record(bench, corner):
    return wire_loads.load_record(CASES / "runs", bench, corner)


def lines_of(bench, rows=ROWS):
    results = {corner: wire_loads.evaluate(case_record(bench, corner)) for corner in CORNERS}
    return wire_loads.bench_lines(bench, wire_loads.bench_rows(rows, bench), results, CORNERS)


def line(lines, figure, corner, limit_part=""):
    found = [item for item in lines if item[0] == figure and item[1] == corner and limit_part in item[2]]
    assert len(found) == 1, f"{figure} at {corner}: {found}"
    return found[0]


# Reading a run

def test_reads_both_loads():
    results = wire_loads.evaluate(case_record("slicer", "tt_0p70v_25c"))
    say(f"tt: {results}")
    nominal, doubled = results[1.0], results[2.0]
    assert nominal == ({"t_resolve_ps": [15.0], "t_resolve_low_ps": [13.0], "slicer_uw": [0.0],
                        "only_nominal": [4.0]}, "")
    assert doubled == ({"t_resolve_ps": [17.5], "t_resolve_low_ps": [12.0], "slicer_uw": [1.0]}, "")


def test_missed_row_is_no_fault_but_other_exits_are():
    assert wire_loads.evaluate(case_record("slicer", "ff_0p735v_0c"))[2.0] == (
        {"t_resolve_ps": [36.0], "t_resolve_low_ps": [11.0]}, "")
    record = dict(case_record("slicer", "tt_0p70v_25c"), exit=3)
    assert all(fault == "signoff sim exited 3" for _, fault in wire_loads.evaluate(record).values())
    broken = dict(case_record("slicer", "tt_0p70v_25c"), exit=1,
                  output=case_record("slicer", "tt_0p70v_25c")["output"]
                  + "row slicer_power, failed to run: ngspice stopped\n")
    assert wire_loads.evaluate(broken)[1.0][1] == "signoff sim exited 1"


def test_missing_runs_and_loads_fail():
    assert wire_loads.evaluate(None) == {1.0: ({}, "not run"), 2.0: ({}, "not run")}
    timed_out = wire_loads.evaluate(case_record("slicer", "ss_0p665v_105c"))
    assert timed_out[2.0] == ({}, "timed out after 20 minutes")
    one_load = dict(case_record("slicer", "tt_0p70v_25c"))
    one_load["output"] = "\n".join(text for text in one_load["output"].splitlines() if "wire_scale=2.0:" not in text)
    results = wire_loads.evaluate(one_load)
    assert results[1.0][1] == ""
    assert results[2.0] == ({}, "signoff printed no figures at wire_scale 2")
    refused = dict(one_load, exit=2, output="SIGNOFF ERROR: the deck of bench slicer never uses {wire_scale}\n")
    assert wire_loads.evaluate(refused)[1.0][1].startswith("refused by signoff: the deck of bench slicer")


def test_garbled_report_fails():
    results = wire_loads.evaluate(case_record("select", "tt_0p70v_25c"))
    say(f"garbled: {results}")
    assert results[1.0] == ({"select_errors": [0.0], "t_decide_ps": [44.6]}, "")
    assert results[2.0][0] == {} and "not a number" in results[2.0][1]
    record = dict(case_record("select", "tt_0p70v_25c"), output="select tt_0p70v_25c wire_scale=1.0: t_decide_ps 44\n")
    assert "garbled" in wire_loads.evaluate(record)[1.0][1]
    twice = dict(record, output="select tt_0p70v_25c wire_scale=1.0: a=1\nselect tt_0p70v_25c wire_scale=1.0: a=2\n")
    assert "2 differing runs" in wire_loads.evaluate(twice)[1.0][1]


def test_garbled_or_incomplete_record_fails():
    with pytest.raises(WireLoadError, match="not JSON"):
        wire_loads.load_record(CASES / "broken", "slicer", "tt_0p70v_25c")
    with pytest.raises(WireLoadError, match="lacks cpu_s, output"):
        wire_loads.load_record(CASES / "incomplete", "slicer", "tt_0p70v_25c")
    assert wire_loads.load_record(CASES / "runs", "slicer", "nocorner") is None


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
    assert wire_loads.row_applies(wire2x, "tt_0p70v_25c", 2.0)
    assert not wire_loads.row_applies(wire2x, "tt_0p70v_25c", 1.0)
    assert not wire_loads.row_applies(ROWS[1], "tt_0p70v_25c", 1.0)
    assert wire_loads.row_applies(ROWS[0], "ss_0p665v_105c", 2.0)


def test_table_takes_each_limit_from_its_own_row():
    lines, failures = lines_of("slicer")
    for item in lines:
        say(" | ".join(item))
    nominal = line(lines, "t_resolve_ps", "tt_0p70v_25c", "(resolve)")
    assert nominal[2:] == ("at most 35 ps (resolve)", "15 pass", "17.5 pass", "+2.5 (+16.7 %)")
    stretch = line(lines, "t_resolve_ps", "tt_0p70v_25c", "resolve_wire2x")
    assert stretch[2:] == ("at most 16 ps (resolve_wire2x)", "15, not judged", "17.5 fail (stretch)", "+2.5 (+16.7 %)")
    low_ff = line(lines, "t_resolve_low_ps", "ff_0p735v_0c")
    assert low_ff[2:] == ("at least 11 ps (resolve_low)", "10 fail", "11 pass", "+1 (+10.0 %)")
    low_tt = line(lines, "t_resolve_low_ps", "tt_0p70v_25c")
    assert low_tt[2:] == ("no row", "13", "12", "-1 (-7.7 %)")
    assert not [item for item in lines if "(hot)" in item[2]]
    assert ("slicer", "ff_0p735v_0c", "t_resolve_ps", 2.0, "resolve", "36") in failures
    assert ("slicer", "ff_0p735v_0c", "t_resolve_low_ps", 1.0, "resolve_low", "10") in failures


def test_missing_runs_and_figures_show_as_failures():
    lines, failures = lines_of("slicer")
    only = line(lines, "only_nominal", "tt_0p70v_25c")
    assert only[2:] == ("no row", "4", "not printed (fail)", "only at wire_scale 1")
    assert ("slicer", "tt_0p70v_25c", "only_nominal", 2.0, "", "not printed") in failures
    timed_out = line(lines, "t_resolve_ps", "ss_0p665v_105c", "(resolve)")
    assert timed_out[3:] == ("timed out after 20 minutes (fail)", "timed out after 20 minutes (fail)",
                             "no figure at either load")
    assert ("slicer", "ss_0p665v_105c", "every figure", 1.0, "", "timed out after 20 minutes") in failures
    select_lines, select_failures = lines_of("select")
    decide = line(select_lines, "t_decide_ps", "ff_0p735v_0c")
    assert decide[3] == "not run (fail)"
    assert any(failure[1] == "tt_0p70v_25c" and failure[3] == 2.0 and "not a number" in failure[5]
               for failure in select_failures)
    for item in lines + select_lines:
        assert all(cell.strip() for cell in item), f"blank cell in {item}"


def test_bench_without_figures_or_rows_still_has_a_line():
    results = {corner: wire_loads.evaluate(None) for corner in CORNERS}
    lines, failures = wire_loads.bench_lines("nobench", [], results, CORNERS)
    assert [item[0] for item in lines] == ["(none)"] * 3
    assert lines[0][3] == "not run (fail)"
    assert len(failures) == 6


# The page

def test_page_from_kept_runs(tmp_path):
    page = tmp_path / "wire_loads.rst"
    code = wire_loads.main(["--render-only", "--build", str(CASES / "runs"), "--document", str(page),
                            "--bench", "slicer", "--bench", "select"])
    text = page.read_text()
    say(text[:1500])
    assert code == 1
    assert text.startswith(".. Generated by scripts/wire_loads.py (make wire2x)")
    flat = " ".join(text.split())
    assert "at commit ``" + "0" * 40 + "``" in flat
    assert "made by ``scripts/wire_loads.py --bench slicer --bench select --workers 2``" in flat
    assert "--workers 2`` (started 2026-12-20 09:00 UTC, 1250 s of wall time, 2 runs at a time)" in flat
    assert "--workers 1" not in flat
    assert "The 4 runs took 1230 CPU s in all." in flat
    assert "at most 35 ps (slicer_resolve)" in text
    assert "     - 17.5 pass" in text
    assert "* slicer at ff_0p735v_0c, wire_scale 2: t_resolve_ps (slicer_resolve), 36" in text
    assert "* slicer at ss_0p665v_105c, wire_scale 1: every figure, timed out after 20 minutes" in text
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

def test_runner_times_out_and_keeps_cpu_time(tmp_path, monkeypatch):
    commands = {"fast": ["sh", "-c", "echo 'fast tt_0p70v_25c wire_scale=1.0: x=1'"],
                "slow": ["sh", "-c", "sleep 30"]}
    monkeypatch.setattr(wire_loads, "sim_command", lambda bench, corner, folder: commands[bench])
    records = wire_loads.run_all([("fast", "tt_0p70v_25c", 1, []), ("slow", "tt_0p70v_25c", 0.01, [])],
                                 tmp_path, workers=2)
    fast, slow = records[("fast", "tt_0p70v_25c")], records[("slow", "tt_0p70v_25c")]
    say(f"fast: exit {fast['exit']}, {fast['wall_s']} s; slow: {slow['fault']}, {slow['wall_s']} s")
    assert fast["exit"] == 0 and fast["fault"] == "" and "x=1" in fast["output"]
    assert slow["exit"] is None and slow["fault"].startswith("timed out")
    assert slow["wall_s"] < 20
    assert wire_loads.evaluate(slow)[1.0] == ({}, slow["fault"])
    kept = wire_loads.load_record(tmp_path, "slow", "tt_0p70v_25c")
    assert kept["fault"] == slow["fault"]


def test_runner_records_a_command_that_cannot_start(tmp_path, monkeypatch):
    monkeypatch.setattr(wire_loads, "sim_command", lambda bench, corner, folder: [str(tmp_path / "nothing")])
    records = wire_loads.run_all([("gone", "tt_0p70v_25c", 1, [])], tmp_path, workers=1)
    record = records[("gone", "tt_0p70v_25c")]
    assert record["exit"] is None and record["fault"].startswith("could not run")
    assert wire_loads.evaluate(record)[2.0][1].startswith("could not run")

