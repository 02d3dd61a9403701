# Crossed-corner judging tests

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import crossed  # noqa: E402
from crossed import CrossedError  # noqa: E402

SUMMARY = ("clkgen ss_0p665v_105c temp=0.0 vdd=0.665: t0a=2.0347e-09, phase_error_ps=0.122, "
           "clkgen_mw=0.02312, ck2g8_period_ps=357.14\n"
           "row clkgen_phase_error, met on the schematic: 0.122 ps (at most 3)\n")

CORNER_SS = {"name": "ss_0p665v_105c", "vdd": 0.665, "temp": 105,
             "params": {"rscale": 1.2, "cscale": 1.2, "wire_scale": 1.0}}


def say(message):
    print(f"[crossed test] {message}", flush=True)


def record(figures, fault=""):
    return {"bench": "b", "crossing": "c", "command": "signoff sim", "date": "d",
            "figures": figures, "fault": fault, "wall_s": 1.0}


# Reading a run

def test_reads_the_summary_line():
    figures = crossed.parse_figures(SUMMARY, "clkgen")
    say(f"figures {figures}")
    assert figures["phase_error_ps"] == [0.122]
    assert figures["t0a"] == [2.0347e-09]
    assert figures["ck2g8_period_ps"] == [357.14]
    assert len(figures) == 4


def test_reads_only_the_crossing_among_other_conditions():
    text = ("delay ss_0p665v_105c temp=0.0: tout_s=1.3e-10..3.2e-10, step_ps=1.85\n"
            "delay ss_0p665v_105c temp=0.0 wire_scale=2.0: tout_s=1.5e-10..3.3e-10, step_ps=1.80\n")
    figures = crossed.parse_figures(text, "delay", {"temp": 0})
    assert figures["step_ps"] == [1.85]
    assert figures["tout_s"] == [1.3e-10, 3.2e-10]
    assert crossed.parse_figures(text, "delay", {"temp": 0, "wire_scale": 2})["step_ps"] == [1.80]
    with pytest.raises(CrossedError, match="no figures"):
        crossed.parse_figures(text, "delay", {"vdd": 0.665, "temp": 105})
    with pytest.raises(CrossedError, match="not a number"):
        crossed.parse_figures("delay tt: tout_s=1..2..3\n", "delay")


def test_refusal_and_exit_status_make_faults():
    base = {"bench": "driver", "settings": {}, "exit": 0, "fault": "", "figures": {}}
    refused = dict(base, exit=2, output="SIGNOFF ERROR: the deck of bench driver never uses {rscale}\n")
    assert crossed.evaluate(refused)["fault"].startswith("refused by signoff: the deck")
    crashed = dict(base, exit=1, output="driver tt_0p70v_25c: level_ratio=0.9\n")
    assert crossed.evaluate(crashed)["fault"] == "signoff sim exited 1"
    missed = dict(base, exit=1, output="driver tt_0p70v_25c: level_ratio=0.8\n"
                  "row driver_level_ratio, missed on the schematic: 0.8 (at least 0.85)\n")
    assert crossed.evaluate(missed)["fault"] == ""
    broken = dict(base, exit=1, output="driver tt_0p70v_25c: level_ratio=0.8\n"
                  "row driver_level_ratio, missed on the schematic: 0.8 (at least 0.85)\n"
                  "row driver_segment_ratio, failed to run: ngspice stopped\n")
    assert crossed.evaluate(broken)["fault"] == "signoff sim exited 1"
    crashed_hard = dict(base, exit=3, output="driver tt_0p70v_25c: level_ratio=0.8\n"
                        "row driver_level_ratio, missed on the schematic: 0.8 (at least 0.85)\n")
    assert crossed.evaluate(crashed_hard)["fault"] == "signoff sim exited 3"
    clean = dict(base, output="driver tt_0p70v_25c: level_ratio=0.9\n")
    assert crossed.evaluate(clean)["figures"] == {"level_ratio": [0.9]}
    timed_out = dict(base, exit=None, output="", fault="timed out after 40 minutes")
    assert crossed.evaluate(timed_out)["fault"] == "timed out after 40 minutes"


def test_missing_summary_fails():
    with pytest.raises(CrossedError, match="no figures"):
        crossed.parse_figures("row clkgen_phase_error, met\n", "clkgen")
    with pytest.raises(CrossedError, match="no figures"):
        crossed.parse_figures(SUMMARY, "mux4")
    with pytest.raises(CrossedError):
        crossed.parse_figures("", "clkgen")


def test_garbled_summary_fails():
    with pytest.raises(CrossedError, match="not a number"):
        crossed.parse_figures("clkgen tt: phase_error_ps=abc\n", "clkgen")
    with pytest.raises(CrossedError, match="garbled"):
        crossed.parse_figures("clkgen tt: phase_error_ps 0.1\n", "clkgen")
    with pytest.raises(CrossedError, match="expected one"):
        crossed.parse_figures("clkgen tt: a=1\nclkgen ff: a=2\n", "clkgen")


# Judging

def test_judges_min_and_max():
    low = {"name": "r", "figure": "b.x", "min": 35}
    high = {"name": "r", "figure": "b.x", "max": 3}
    both = {"name": "r", "figure": "b.x", "min": 2.94, "max": 3.06}
    assert crossed.judge(low, record({"x": [36.6]})) == ("36.6", "pass")
    assert crossed.judge(low, record({"x": [17.3]})) == ("17.3", "fail")
    assert crossed.judge(high, record({"x": [1.5]})) == ("1.5", "pass")
    assert crossed.judge(high, record({"x": [6.0]})) == ("6", "fail")
    assert crossed.judge(both, record({"x": [3.0]}))[1] == "pass"
    assert crossed.judge(both, record({"x": [3.1]}))[1] == "fail"
    assert crossed.judge(both, record({"x": [2.9]}))[1] == "fail"


def test_worst_value_decides_in_either_order():
    low = {"name": "r", "figure": "b.x", "min": 35}
    high = {"name": "r", "figure": "b.x", "max": 3}
    both = {"name": "r", "figure": "b.x", "min": 2.94, "max": 3.06}
    for values in ([40.0, 20.0], [20.0, 40.0]):
        assert crossed.judge(low, record({"x": values})) == ("20", "fail")
    for values in ([1.0, 4.0], [4.0, 1.0]):
        assert crossed.judge(high, record({"x": values})) == ("4", "fail")
    for values in ([3.0, 2.5], [2.5, 3.0]):
        assert crossed.judge(both, record({"x": values})) == ("2.5", "fail")


def test_missing_or_broken_runs_fail():
    row = {"name": "r", "figure": "b.x", "max": 3}
    assert crossed.judge(row, None) == ("not run", "fail")
    assert crossed.judge(row, record({}, fault="timed out after 40 minutes")) == ("no figure", "fail")
    assert crossed.judge(row, record({"y": [1.0]})) == ("not printed", "fail")
    assert crossed.judge(row, record({"x": [float("nan")]})) == ("not a number", "fail")


def test_rows_of_a_bench_leave_other_conditions_out():
    rows = [{"name": "a", "figure": "delay.step_ps", "max": 3},
            {"name": "b", "figure": "delay.step_ps", "max": 3, "at": {"wire_scale": 2.0}},
            {"name": "c", "figure": "demux.x", "max": 0},
            {"name": "d", "figure": "delay.range_ps", "min": 100}]
    assert [row["name"] for row in crossed.bench_rows(rows, "delay")] == ["a", "d"]


# Crossing conditions

def test_sets_only_what_moves_the_corner():
    slow_cold, _, ss_rc_low, _ = crossed.CROSSINGS
    assert crossed.conditions(slow_cold, CORNER_SS, {"rscale", "cscale"}) == {"temp": 0}
    assert crossed.conditions(ss_rc_low, CORNER_SS, {"rscale", "cscale"}) == {"rscale": 0.8, "cscale": 0.8}
    assert crossed.conditions(ss_rc_low, CORNER_SS, {"cscale"}) == {"cscale": 0.8}
    assert crossed.conditions(ss_rc_low, CORNER_SS, set()) == {}


def test_finds_cells_and_their_scales():
    deck = "* Xfake rx_ladder\nXbuf ckin ck vdd 0 rx_clkbuf\nxdly ck c0 ck_out vdd 0 rx_delay\nXdriver a b tx_driver\n"
    cells = crossed.deck_cells(deck, ["rx_clkbuf", "rx_delay", "rx_ladder", "tx_driver"])
    assert cells == ["rx_clkbuf", "rx_delay", "tx_driver"]
    continued = "Xladder\n+ sel0_0 sel0_1\n+ vref0 vdd 0 rx_ladder\nVdd vdd 0 0.7\n"
    assert crossed.deck_cells(continued, ["rx_ladder", "rx_delay"]) == ["rx_ladder"]
    assert crossed.cell_scales(["rx_clkbuf", "rx_delay"]) == {"cscale"}
    assert crossed.cell_scales(["tx_driver"]) == {"rscale", "cscale"}


def test_every_crossing_is_inside_the_specification():
    for crossing in crossed.CROSSINGS:
        target = crossing.target
        assert 0.665 <= target["vdd"] <= 0.735 and 0 <= target["temp"] <= 105
        assert {target["rscale"], target["cscale"]} <= {0.8, 1.2}
    say(f"{len(crossed.CROSSINGS)} crossings")


# The page

def test_page_lists_failures_and_crashed_runs(tmp_path):
    rows = {"b1": [{"name": "low_row", "figure": "b1.x", "min": 35, "unit": "ps"}],
            "b2": [{"name": "high_row", "figure": "b2.y", "max": 3}]}
    crossings = crossed.CROSSINGS[:2]
    records = {(crossings[0].name, "b1"): record({"x": [36.0]}),
               (crossings[1].name, "b1"): record({"x": [20.0]}),
               (crossings[0].name, "b2"): record({}, fault="timed out after 40 minutes")}
    page = tmp_path / "page.rst"
    failures = crossed.write_document(records, crossings, ["b1", "b2"], rows.get, path=page)
    text = page.read_text()
    say(f"failures {failures}")
    assert text.startswith(".. Generated by scripts/crossed.py")
    assert "at least 35 ps" in text and "36 pass" in text and "20 fail" in text
    assert "timed out after 40 minutes (fail)" in text
    assert (crossings[1].name, "b1", "low_row", "20") in failures
    assert (crossings[0].name, "b2", "high_row", "no figure") in failures
    assert (crossings[1].name, "b2", "high_row", "not run") in failures
    assert len(failures) == 3


def test_bench_without_rows_fails(tmp_path):
    with pytest.raises(CrossedError, match="no row"):
        crossed.write_document({}, crossed.CROSSINGS, ["b1"], lambda bench: [], path=tmp_path / "p.rst")


def test_garbled_record_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(crossed, "BUILD", tmp_path)
    folder = tmp_path / "slow_cold" / "delay"
    folder.mkdir(parents=True)
    (folder / "record.json").write_text(json.dumps({"bench": "delay"}))
    with pytest.raises(CrossedError, match="lacks"):
        crossed.load_record("slow_cold", "delay")
    (folder / "record.json").write_text("{not json")
    with pytest.raises(ValueError):
        crossed.load_record("slow_cold", "delay")
    assert crossed.load_record("slow_cold", "clkgen") is None


def test_configuration_names_every_bench():
    corners, benches, rows = crossed.load_config()
    assert {"ss_0p665v_105c", "ff_0p735v_0c"} <= set(corners)
    missing = [bench for bench in crossed.BENCHES if bench not in benches]
    assert not missing, f"benches missing from the configuration: {missing}"
    for bench in crossed.BENCHES:
        assert crossed.bench_rows(rows, bench), f"no row judges bench {bench}"
