"""Constraint check and figures of the logic's flow on inputs with known answers."""

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import check_sdc  # noqa: E402
import results  # noqa: E402

COMPLETE = (ROOT / "tests" / "cases" / "flow" / "complete.sdc").read_text()


def problems_of(tmp_path, text):
    path = tmp_path / "case.sdc"
    path.write_text(text)
    commands, figures = check_sdc.run_tcl(path)
    problems = check_sdc.check(commands, figures)
    print(f"{len(problems)} problems:", problems[:4])
    return problems


def edited(old, new, count=1):
    assert COMPLETE.count(old) == count, old
    return COMPLETE.replace(old, new)


# Constraint check

def test_complete_constraints_have_no_error(tmp_path):
    assert problems_of(tmp_path, COMPLETE) == []


def test_dropped_input_delay_of_one_pin_is_counted(tmp_path):
    text = edited("set_input_delay -clock rx_ck1g4_$p -min $demux_hold_ps [get_ports $bits]",
                  "if {$p != 5} { set_input_delay -clock rx_ck1g4_$p -min $demux_hold_ps [get_ports $bits] }")
    problems = problems_of(tmp_path, text)
    assert len(problems) == 16
    assert all("-min input delay" in p for p in problems)
    assert {"rx_q[80] has no -min input delay", "rx_q[95] has no -min input delay"} <= set(problems)


def test_wrong_core_period_is_found(tmp_path):
    problems = problems_of(tmp_path, edited("-period 2857.14", "-period 2587.14"))
    assert problems == ["clock clk has period 2587.14 ps, not 2857.14 ps"]


def test_wrong_fast_period_is_found(tmp_path):
    problems = problems_of(tmp_path, edited("-period 714.285", "-period 1428.57"))
    assert problems == ["clock tx_ck1g4 has period 1428.57 ps, not 714.29 ps"]


def test_input_delay_apart_from_its_recorded_figure(tmp_path):
    text = edited("-max [expr {714.29 - $demux_setup_ps}]", "-max [expr {714.29 - 100}]")
    problems = problems_of(tmp_path, text)
    assert len(problems) == 128
    assert "rx_q[0] -max input delay is 614.29 ps, not 514.29 ps" in problems


def test_input_delay_on_another_pins_clock(tmp_path):
    text = edited("set_input_delay -clock rx_ck1g4_$p -max",
                  "set_input_delay -clock rx_ck1g4_[expr {($p + 1) % 8}] -max")
    problems = problems_of(tmp_path, text)
    assert len(problems) == 128
    assert "rx_q[0] -max input delay is on rx_ck1g4_1 rise, not rx_ck1g4_0 rise" in problems


def test_output_hold_with_the_wrong_sign(tmp_path):
    problems = problems_of(tmp_path, edited("-min -$ser2_hold_ps", "-min $ser2_hold_ps"))
    assert len(problems) == 128
    assert "tx_q[7] -min output delay is 30.0 ps, not -30.0 ps" in problems


def test_port_budgets_count_from_the_right_edge(tmp_path):
    text = edited("set_output_delay {*}$write_clock -max", "set_output_delay -clock tx_ck1g4 -max")
    problems = problems_of(tmp_path, text)
    assert len(problems) == 128
    assert ("tx_q[3] -max output delay counts from the port edge, "
            "not from the mean arrival of tx_ck1g4") in problems
    text = edited("set_input_delay -clock rx_ck1g4_$p -min $demux_hold_ps",
                  "set_input_delay {*}[at_mean_arrival rx_ck1g4_$p] -min $demux_hold_ps")
    problems = problems_of(tmp_path, text)
    assert len(problems) == 128
    assert ("rx_q[17] -min input delay counts from mean_arrival:rx_ck1g4_1, "
            "not from the port's own edge of rx_ck1g4_1") in problems


def test_missing_arrival_helper_cannot_be_checked(tmp_path):
    for text, message in ((edited("source /opt/signoff/sdc.tcl", "source /nowhere/signoff/sdc.tcl"),
                           "no arrival helper"),
                          (edited("source /opt/signoff/sdc.tcl\n", ""), "at_mean_arrival")):
        path = tmp_path / "case.sdc"
        path.write_text(text)
        with pytest.raises(check_sdc.CheckError, match=message):
            check_sdc.run_tcl(path)


def test_missing_recorded_figure(tmp_path):
    text = edited("set demux_hold_ps 210", "set hold_figure 210")
    text = text.replace("-min $demux_hold_ps", "-min $hold_figure")
    problems = problems_of(tmp_path, text)
    assert problems[0] == "figure demux_hold_ps is not recorded in the SDC"
    assert "rx_q[0] -min input delay is 210.0 ps, not None ps" in problems


def test_derate_one_sided_and_swapped(tmp_path):
    problems = problems_of(tmp_path, edited("set_timing_derate -early 0.95\n", ""))
    assert problems == ["early derate is None, not 0.95"]
    swapped = edited("-early 0.95", "-early 1.05").replace("-late 1.05", "-late 0.95")
    problems = problems_of(tmp_path, swapped)
    assert problems == ["early derate is 1.05, not 0.95", "late derate is 0.95, not 1.05"]


def test_crossing_missing_or_hidden(tmp_path):
    text = edited("set_max_delay -ignore_clock_latency -from [get_clocks clk]",
                  "if {$p == 2} continue\n    set_max_delay -ignore_clock_latency -from [get_clocks clk]")
    assert problems_of(tmp_path, text) == ["no max delay from clk to rx_ck1g4_2"]
    text = edited("-group [get_clocks tx_ck1g4]", "-group [get_clocks {tx_ck1g4 clk}]")
    problems = problems_of(tmp_path, text)
    assert len(problems) == 16 and all("drops the max delay" in p for p in problems)
    text = edited("-ignore_clock_latency -from [get_clocks rx", "-from [get_clocks rx")
    assert len(problems_of(tmp_path, text)) == 8
    text = edited("-to [get_clocks clk] 700", "-to [get_clocks clk] 1400")
    assert "max delay from rx_ck1g4_4 to clk is 1400.0 ps" in problems_of(tmp_path, text)


def test_garbled_or_missing_file_cannot_be_checked(tmp_path, capsys):
    with pytest.raises(check_sdc.CheckError, match="no SDC file"):
        check_sdc.run_tcl(tmp_path / "absent.sdc")
    for text, message in ((COMPLETE + "\nset_input_delay {\n", "Tcl error"),
                          (COMPLETE + "\nset_unknown_thing 3\n", "invalid command")):
        path = tmp_path / "bad.sdc"
        path.write_text(text)
        with pytest.raises(check_sdc.CheckError, match=message):
            check_sdc.run_tcl(path)
        assert check_sdc.main([str(path)]) == 2
        assert "flow_sdc_errors" not in capsys.readouterr().out


def test_unparsed_record_fails():
    with pytest.raises(check_sdc.CheckError, match="unparsed"):
        check_sdc.parse_records("CMD\tset_load\t1\nGARBAGE\nDONE\n")
    with pytest.raises(check_sdc.CheckError, match="tclsh failed"):
        check_sdc.parse_records("CMD\tset_load\t0\n", returncode=0)


def test_main_prints_the_count(tmp_path, capsys):
    path = tmp_path / "case.sdc"
    path.write_text(edited("-period 2857.14", "-period 2857.41"))
    assert check_sdc.main([str(path)]) == 0
    out = capsys.readouterr().out
    assert "flow_sdc_errors = 1\n" in out


# Flow figures

POWER = """Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             1.0e-03    2.0e-04    1.0e-06    1.2e-03  60.0%
Combinational          4.0e-04    3.0e-04    1.0e-06    7.0e-04  35.0%
----------------------------------------------------------------
Total                  1.5e-03    5.0e-04    2.0e-06    2.002e-03 100.0%
"""


ACTIVITY = """vcd         447500
unannotated     24
"""


def write_session(folder, corner, setup="12.5", hold="-3.25", unit="1ps", early="0.95",
                  late="1.05", mean="210.5"):
    sdc = folder / f"timing_{corner}.txt.sdc"
    sdc.write_text(f"set_timing_derate -early -data -cell_delay {early}\n"
                   f"set_timing_derate -late -data -cell_delay {late}\n")
    lines = [f"corner {corner}", f"time_unit {unit}", "power_unit W", f"session_sdc {sdc}",
             "cell_count 1234", "cell_area_um2 567.800"]
    if corner == "typical":
        power = folder / "timing_typical.txt.power"
        power.write_text(POWER)
        activity = folder / "timing_typical.txt.activity"
        activity.write_text(ACTIVITY)
        lines += [f"activity_report {activity}", f"power_report {power}"]
    else:
        lines += [f"worst_slack max {setup}", f"worst_slack min {hold}",
                  f"write_clock_mean {mean}"]
    (folder / f"timing_{corner}.txt").write_text("\n".join(lines + ["done"]) + "\n")


def test_slack_units_and_missing_values(tmp_path):
    write_session(tmp_path, "slow")
    fields = results.read_session(tmp_path / "timing_slow.txt")
    assert results.slack_ns(fields, "max") == pytest.approx(0.0125)
    assert results.slack_ns(fields, "min") == pytest.approx(-0.00325)
    assert results.slack_ns(dict(fields, time_unit="1ns"), "min") == pytest.approx(-3.25)
    with pytest.raises(results.FigureError, match="time unit"):
        results.slack_ns(dict(fields, time_unit="1us"), "max")
    with pytest.raises(results.FigureError, match="finite"):
        results.slack_ns(dict(fields, worst_slack_max="1e+30"), "max")
    with pytest.raises(results.FigureError, match="no worst_slack_min"):
        results.slack_ns({k: v for k, v in fields.items() if k != "worst_slack_min"}, "min")


def test_session_garbled_or_unfinished(tmp_path):
    path = tmp_path / "timing_slow.txt"
    path.write_text("corner slow\nworst slack is low\ndone\n")
    with pytest.raises(results.FigureError, match="unparsed"):
        results.read_session(path)
    path.write_text("corner slow\ntime_unit 1ps\n")
    with pytest.raises(results.FigureError, match="did not finish"):
        results.read_session(path)
    with pytest.raises(results.FigureError, match="missing"):
        results.read_session(tmp_path / "none.txt")


def test_derate_is_the_smaller_side():
    text = "set_timing_derate -early 0.95\nset_timing_derate -late 1.03\n"
    assert results.derate_pct(text) == pytest.approx(3.0)
    text = "set_timing_derate -early 0.97\nset_timing_derate -late 1.05\n"
    assert results.derate_pct(text) == pytest.approx(3.0)
    text = "set_timing_derate -early 0.95\nset_timing_derate -late 1.05\n"
    assert results.derate_pct(text) == pytest.approx(5.0)
    with pytest.raises(results.FigureError, match="no early and late"):
        results.derate_pct("set_timing_derate -late 1.05\n")


def test_route_violations_and_power(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps({"detailedroute__route__drc_errors": 3}))
    assert results.route_violations(path) == 3
    path.write_text(json.dumps({"detailedroute__route__wirelength": 3}))
    with pytest.raises(results.FigureError, match="drc_errors"):
        results.route_violations(path)
    with pytest.raises(results.FigureError, match="missing"):
        results.route_violations(tmp_path / "none.json")
    assert results.total_power_w(POWER) == pytest.approx(2.002e-3)
    with pytest.raises(results.FigureError):
        results.total_power_w(POWER.replace("Total ", "Sum "))


def test_activity_annotation_share():
    assert results.annotated_pct(ACTIVITY) == pytest.approx(100 * 447500 / 447524)
    with pytest.raises(results.FigureError, match="no pin"):
        results.annotated_pct("vcd 0\nunannotated 5000\n")
    with pytest.raises(results.FigureError, match="no vcd"):
        results.annotated_pct("Annotated 3 pin activities.\n")


def test_figures_end_to_end(tmp_path, capsys):
    write_session(tmp_path, "slow", setup="250", hold="8", mean="310.5")
    write_session(tmp_path, "fast", setup="900", hold="-2", late="1.04", mean="120.5")
    write_session(tmp_path, "typical")
    metrics = tmp_path / "5_2_route.json"
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    argv = ["--work", str(tmp_path), "--metrics", str(metrics), "--wall", "300", "--cpu", "700"]
    assert results.main(argv) == 0
    out = capsys.readouterr().out
    print(out)
    figures = dict(line.split(" = ") for line in out.splitlines())
    assert float(figures["setup_slack_slow_ns"]) == pytest.approx(0.25)
    assert float(figures["hold_slack_fast_ns"]) == pytest.approx(-0.002)
    assert float(figures["write_clock_mean_slow_ns"]) == pytest.approx(0.3105)
    assert float(figures["write_clock_mean_fast_ns"]) == pytest.approx(0.1205)
    assert float(figures["derate_pct"]) == pytest.approx(4.0)
    assert figures["route_violations"] == "0"
    assert float(figures["logic_mw"]) == pytest.approx(2.002)
    assert float(figures["logic_mw_per_pin"]) == pytest.approx(2.002 / 8)
    assert float(figures["logic_pj_per_bit"]) == pytest.approx(2.002 / 8 / 17.6, rel=1e-3)

    # the smaller derate wins from either corner
    write_session(tmp_path, "slow", late="1.03")
    write_session(tmp_path, "fast")
    capsys.readouterr()
    assert results.main(argv) == 0
    assert "derate_pct = 3\n" in capsys.readouterr().out

    # a session without the write clock's mean arrival prints nothing
    path = tmp_path / "timing_fast.txt"
    path.write_text(path.read_text().replace("write_clock_mean 210.5\n", ""))
    capsys.readouterr()
    assert results.main(argv) == 1
    assert "=" not in capsys.readouterr().out

    # a missing corner prints no figure at all
    (tmp_path / "timing_fast.txt").unlink()
    capsys.readouterr()
    assert results.main(argv) == 1
    assert "=" not in capsys.readouterr().out
