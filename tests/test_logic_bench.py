"""Measurements of the logic bench on inputs with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
for path in (ROOT, ROOT / "tb", ROOT / "tb" / "logic"):
    sys.path.insert(0, str(path))

import code_pins  # noqa: E402
import logic_bench  # noqa: E402
from dram import PATTERN_NRZ, PATTERN_PAM3, Dram, UI_PS, unpack_codes  # noqa: E402
from model.code11b7t import encode_stream  # noqa: E402
from model.prbs import prbs_bits  # noqa: E402


def test_instant_error_wraps_around_the_ui():
    print("instant 88 ps against centre 1 ps, and the other way round")
    assert logic_bench.instant_error_ui(88.0, 1.0) == pytest.approx((UI_PS - 87.0) / UI_PS)
    assert logic_bench.instant_error_ui(1.0, 88.0) == pytest.approx((UI_PS - 87.0) / UI_PS)
    assert logic_bench.instant_error_ui(50.0 + 2 * UI_PS, 40.0) == pytest.approx(10.0 / UI_PS)
    assert logic_bench.instant_error_ui(30.0, 40.0) == pytest.approx(10.0 / UI_PS)


NETLIST = """* two selectors
.subckt lad sel0_0 sel0_1 sel1_0 sel1_1 vref0 vref1 vdd vss
N1 tap4 sel0_0 vref0 vss nmos_slvt nfin=2
N2 tap5 sel0_1 vref0 vss nmos_slvt nfin=2
N3 vref1 sel1_0 tap32 vdd pmos_slvt nfin=2
N4 vdd sel1_1 vref1 vdd pmos_slvt nfin=2
.ends
"""


def test_ladder_switches_and_one_conducting_switch(tmp_path):
    netlist = tmp_path / "lad.sp"
    netlist.write_text(NETLIST)
    switches = code_pins.ladder_switches(netlist)
    print("switches:", switches)
    assert sorted(switches) == [(0, 4, "sel0_0", "nmos"), (0, 5, "sel0_1", "nmos"),
                                (1, 32, "sel1_0", "pmos"), (1, 63, "sel1_1", "pmos")]

    # one-hot lower and one-cold upper pins turn on one switch each
    pins = {"sel0_0": 0, "sel0_1": 1, "sel1_0": 1, "sel1_1": 0}
    lower_on = [tap for ref, tap, pin, kind in switches if ref == 0 and pins[pin] == 1]
    upper_on = [tap for ref, tap, pin, kind in switches if ref == 1 and pins[pin] == 0]
    assert lower_on == [5] and upper_on == [63]

    # upper pins driven one-hot turn on the wrong switches
    full = [(r, (32 if r % 2 else 4) + c, f"sel{r}_{c}", "pmos" if r % 2 else "nmos")
            for r in range(6) for c in range(32)]
    one_cold = {f"sel{r}_{c}": int((c == 3) != bool(r % 2)) for r in range(6) for c in range(32)}
    assert logic_bench.selector_misses(full, one_cold, 3) == []
    one_hot = {f"sel{r}_{c}": int(c == 3) for r in range(6) for c in range(32)}
    misses = logic_bench.selector_misses(full, one_hot, 3)
    assert [r for r, _, _ in misses] == [1, 3, 5] and len(misses[0][1]) == 31


def test_ladder_switches_reject_garbled_netlists(tmp_path):
    netlist = tmp_path / "bad.sp"
    netlist.write_text("N1 tap4 sel0_0 tap5 vss nmos_slvt nfin=2\n")
    with pytest.raises(ValueError):
        code_pins.ladder_switches(netlist)
    netlist.write_text("* nothing here\n")
    with pytest.raises(ValueError):
        code_pins.ladder_switches(netlist)
    with pytest.raises(FileNotFoundError):
        code_pins.ladder_switches(tmp_path / "missing.sp")


def test_dram_patterns_follow_the_models():
    dram = Dram(1)
    nrz = dram.trits(PATTERN_NRZ, 64)
    assert list(nrz) == [2 * bit for bit in prbs_bits(15, 64)]
    pam3 = Dram(0).trits(PATTERN_PAM3, 70)
    assert list(pam3) == encode_stream(prbs_bits(7, 110))
    with pytest.raises(ValueError):
        dram.trits(3, 8)
    with pytest.raises(ValueError):
        Dram(3)


def test_codes_bus_unpacks_each_pin():
    fields = [(3, 8, [1, 2, 3, 4, 5, 31]), (15, 0, [0, 31, 7, 9, 30, 2])]
    value = 0
    for p, (coarse, fine, taps) in enumerate(fields):
        field = (coarse << 34) | (fine << 30) | sum(code << (5 * r) for r, code in enumerate(taps))
        value |= field << (38 * p)
    unpacked = unpack_codes(value, 2)
    assert unpacked[0] == (35, 3, 8, [1, 2, 3, 4, 5, 31])
    assert unpacked[1] == (135, 15, 0, [0, 31, 7, 9, 30, 2])


def turnaround_log(last, fall, open_edge, total=12):
    return [{"edge": e, "write_valid": int(e <= last), "tx_idle": int(e > last),
             "term_en_n": int(e < fall), "read_open": int(e == open_edge)} for e in range(total)]


def test_turnaround_judge_catches_a_late_edge():
    setting = {"drain_cycles": 2, "read_latency": 3}
    assert logic_bench.judge_turnaround(setting, turnaround_log(4, 6, 9))["ok"]
    assert not logic_bench.judge_turnaround(setting, turnaround_log(4, 7, 9))["ok"]
    assert not logic_bench.judge_turnaround(setting, turnaround_log(4, 6, 8))["ok"]
    assert not logic_bench.judge_turnaround(setting, turnaround_log(4, 5, 9))["ok"]
    with pytest.raises(ValueError):
        logic_bench.judge_turnaround(setting, turnaround_log(-1, 2, 5))


def crossing_log(early=False, no_reset=False, error=False):
    log = []
    for code in (70, 71, 72, 73):
        for k in range(30):
            log.append({"code": code, "restart": int(k == 17 and not (no_reset and code == 71)),
                        "measure": int(k > 21 or (early and code == 72 and k == 10)),
                        "locked": 1, "errors": int(error and code == 72 and k == 29)})
    return log


def test_crossing_judge_counts_each_slip():
    clean = logic_bench.judge_crossing(crossing_log())
    print("clean crossing:", clean)
    assert clean == {"changes": 3, "missing": 0, "early": 0, "errors": 0, "coarse_7_to_8": 1}
    assert logic_bench.judge_crossing(crossing_log(early=True))["early"] == 1
    assert logic_bench.judge_crossing(crossing_log(no_reset=True))["missing"] == 1
    assert logic_bench.judge_crossing(crossing_log(error=True))["errors"] == 1


RING = {"phases": 72, "step_ps": 10, "outcomes": 2, "starts": 2, "runs": 288, "forced_runs": 4,
        "forced_phases": [0], "groups": 16128, "age_min_ps": 1428, "age_max_ps": 2142,
        "lock_max_ps": 8555, "faults": {}}


def test_ring_judge_takes_only_a_full_clean_sweep():
    assert logic_bench.judge_ring(RING)
    slips = {"age_min_ps": 714, "age_max_ps": 2856, "faults": {"lost": 1}, "step_ps": 20,
             "phases": 36, "outcomes": 1, "starts": 1, "forced_runs": 2, "groups": 0}
    for key, value in slips.items():
        print(f"ring sweep with {key} = {value}")
        assert not logic_bench.judge_ring(dict(RING, **{key: value})), key


def test_reset_count_is_parsed_or_refused():
    assert logic_bench.parse_unknowns("reset_tb: x\nunknown_outputs = 3\n") == 3
    with pytest.raises(ValueError):
        logic_bench.parse_unknowns("reset_tb: nothing\n")
    with pytest.raises(ValueError):
        logic_bench.parse_unknowns("unknown_outputs = 0\nunknown_outputs = 1\n")


def test_offsets_are_seeded_per_pin():
    from model.parameters import BlockParameters

    params = BlockParameters.nominal("tt_0p70v_25c")
    first, again, other = (logic_bench.with_offsets(params, seed).slicer_offsets_mv for seed in (1, 1, 2))
    assert first == again and first != other
    draws = np.concatenate([logic_bench.with_offsets(params, seed).slicer_offsets_mv for seed in range(200)])
    print(f"offset sigma over 2400 draws: {draws.std():.3f} mV")
    assert draws.std() == pytest.approx(10 / np.sqrt(24), rel=0.1)
