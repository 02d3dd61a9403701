"""Short Icarus runs of the logic: code pins, one training, written groups and read words."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
for path in (ROOT, ROOT / "tb", ROOT / "tb" / "logic"):
    sys.path.insert(0, str(path))

import code_pins  # noqa: E402
import harness  # noqa: E402
import training  # noqa: E402
from model.code11b7t import decode_stream  # noqa: E402
from model.prbs import prbs_bits  # noqa: E402

PAIR_TRITS = {0b00: 0, 0b01: 1, 0b11: 2}


def test_code_pins_decode_each_group(tmp_path):
    levels = code_pins.code_pins([0, 0, 17, 17, 31, 31], 9, 3, tmp_path)
    assert len(levels) == 204
    for r, code in enumerate([0, 0, 17, 17, 31, 31]):
        pins = [levels[f"sel{r}_{c}"] for c in range(32)]
        if r % 2:
            assert pins.count(0) == 1 and pins[code] == 0, f"sel{r} is not one-cold at {code}"
        else:
            assert pins.count(1) == 1 and pins[code] == 1, f"sel{r} is not one-hot at {code}"
    assert [levels[f"c{i}"] for i in range(4)] == [1, 0, 0, 1]
    assert [levels[f"f{i}"] for i in range(8)] == [1, 1, 1, 0, 0, 0, 0, 0]
    with pytest.raises(ValueError):
        code_pins.code_pins([0, 0, 0, 0, 0, 32], 0, 0, tmp_path)
    with pytest.raises(ValueError):
        code_pins.code_pins([0] * 6, 0, 9, tmp_path)


def test_one_pin_trains_at_typical(tmp_path):
    from model.frontend import FrontEnd
    from model.parameters import BlockParameters

    params = BlockParameters.nominal("tt_0p70v_25c")
    result = training.train(params, 30.0, 5, tmp_path, trace=True)
    print({key: value for key, value in result.items() if key != "trace"})
    assert result["timeout"] == 0 and result["cause"] == "none"
    assert result["delay_code"] == 9 * result["coarse"] + result["fine"]
    sample = 30.0 + params.delay_ps[result["delay_code"]] + params.aperture_ps
    centre = FrontEnd(params, 30.0, 5).eye_centre_ps()
    miss = (sample - centre + 44.64) % 89.29 - 44.64
    print(f"instant {sample % 89.29:.1f} ps, eye centre {centre:.1f} ps")
    assert abs(miss) < 0.1 * 89.29
    assert [step["stage"] for step in result["trace"]].count(1) > 30


def test_two_pins_train_in_turn(tmp_path):
    from model.frontend import FrontEnd
    from model.parameters import BlockParameters

    params = BlockParameters.nominal("tt_0p70v_25c")
    phases = [30.0, 75.0]
    pins = [{"params": params, "phase_ps": phase, "seed": 5 + p} for p, phase in enumerate(phases)]
    result = training.train_pins(pins, tmp_path, name="two_pins", trace=True)
    print({key: value for key, value in result.items() if key != "trace"})
    assert result["done"] == 1 and result["timeout"] == 0 and result["cause_text"] == "none"

    # Pin 1 keeps its register codes while pin 0 trains, and pin 0 its result after
    register_codes = {"delay_code": 0, "tap_codes": [19, 16, 19, 16, 19, 16]}
    trained = [{"delay_code": pin["delay_code"], "tap_codes": pin["tap_codes"]} for pin in result["pins"]]
    first = [step for step in result["trace"] if step["pin"] == 0]
    second = [step for step in result["trace"] if step["pin"] == 1]
    print(f"{len(first)} code changes on pin 0, {len(second)} on pin 1")
    assert len(first) > 30 and len(second) > 30
    assert max(step["cycle"] for step in first) < min(step["cycle"] for step in second)
    assert all(step["codes"][1] == register_codes for step in first)
    assert all(step["codes"][0] == trained[0] for step in second)

    # Each pin lands on its own eye centre, with its own status
    for p, (phase, pin) in enumerate(zip(phases, result["pins"])):
        sample = phase + params.delay_ps[pin["delay_code"]] + params.aperture_ps
        centre = FrontEnd(params, phase, 5 + p).eye_centre_ps()
        miss = (sample - centre + 44.64) % 89.29 - 44.64
        print(f"pin {p}: code {pin['delay_code']}, miss {miss:.1f} ps, levels {pin['low_tap']} "
              f"to {pin['high_tap']}")
        assert abs(miss) < 0.1 * 89.29
        assert 0 < pin["low_tap"] < pin["high_tap"] and pin["bit_errors"] == 0
    assert result["pins"][0]["delay_code"] != result["pins"][1]["delay_code"]


def group_trits(value):
    """Eight trits of a 16-bit group, trit 0 in bits 1:0."""
    pairs = [(value >> (2 * k)) & 3 for k in range(8)]
    if any(pair not in PAIR_TRITS for pair in pairs):
        raise ValueError(f"illegal thermometer pair in group {value:04x}")
    return [PAIR_TRITS[pair] for pair in pairs]


def mirror(trits):
    return [2 - trit for trit in trits]


def pin_streams(groups, pins):
    """Logged tx_q values in hex to one list of groups a pin."""
    return [[group_trits((int(group, 16) >> (16 * p)) & 0xFFFF) for group in groups]
            for p in range(pins)]


def test_group_trits_and_mirror():
    assert group_trits(0xFFFF) == [2] * 8
    assert group_trits(0xC0DC) == [0, 2, 1, 2, 0, 0, 0, 2]
    assert mirror([0, 1, 2, 2, 1]) == [2, 1, 0, 0, 1]
    assert mirror(mirror([0, 1, 2, 2, 0])) == [0, 1, 2, 2, 0]
    with pytest.raises(ValueError):
        group_trits(0x0002)
    with pytest.raises(ValueError):
        pin_streams(["fffe"], 1)


def test_odd_pins_send_the_mirror(tmp_path):
    write_cycles = 24
    build_dir = harness.build("phy", tmp_path, {"PINS": 4})
    result = harness.run("write_groups", "phy", build_dir,
                         {"write_cycles": write_cycles, "watch_cycles": 8}, "write_groups")
    streams = pin_streams(result["groups"], result["pins"])

    # Even pins send one stream and odd pins another, idle trit 2 on all of them
    assert streams[2] == streams[0] and streams[3] == streams[1]
    sent = [k for k, groups in enumerate(zip(*streams)) if any(group != [2] * 8 for group in groups)]
    print(f"{len(result['groups'])} groups logged, data in groups {sent[0]} to {sent[-1]}")
    assert sent[-1] - sent[0] + 1 == 4 * write_cycles
    even = [trit for group in streams[0][sent[0]:sent[-1] + 1] for trit in group]
    odd = [trit for group in streams[1][sent[0]:sent[-1] + 1] for trit in group]

    # Odd pins carry 2 - t, trit 1 where the even pins send 1
    print(f"even pins: {even.count(0)} zeros, {even.count(1)} ones, {even.count(2)} twos")
    assert min(even.count(trit) for trit in (0, 1, 2)) > 0
    assert odd == mirror(even)
    assert [k for k, trit in enumerate(odd) if trit == 1] == [k for k, trit in enumerate(even) if trit == 1]

    # Both decode to the PRBS15 of the default select once the odd stream is mirrored back
    whole = len(even) - len(even) % 7
    for name, trits in (("even", even), ("odd mirrored back", mirror(odd))):
        bits, errors = decode_stream(trits[:whole])
        print(f"{name}: {len(bits)} bits, {errors} decode errors")
        assert errors == 0 and bits == prbs_bits(15, len(bits))


def test_phy_reads_every_pin_in_order(tmp_path):
    """Numbered groups on four pins at four read-clock phases reach the core once each,
    in order, two to three periods after the pin's clock wrote them into its ring."""
    fast = 714
    phases = [0, 180, 357, 700]
    build_dir = harness.build("phy", tmp_path, {"PINS": 4})
    result = harness.run("read_groups", "phy", build_dir, {"phases_ps": phases, "cycles": 40}, "read_groups")
    log = result["log"]
    for p, phase in enumerate(phases):
        valid = [row["valid"] >> p & 1 for row in log]
        assert 1 in valid, f"pin {p}: no valid word"
        first = valid.index(1)
        assert all(valid[first:]), f"pin {p}: the word flag dropped after cycle {first}"
        assert first <= 8, f"pin {p}: first word in cycle {first}"

        # The word seen at a falling core edge was loaded three tx_ck1g4 periods
        # before it, and its group k captured 3 - k periods before that
        groups, ages = [], []
        for row in log[first:]:
            for k in range(4):
                group = (row["words"] >> (64 * p + 16 * k)) & 0xFFFF
                groups.append(group)
                capture = row["time_ps"] - 3 * fast - (3 - k) * fast
                ages.append(capture - (phase + (group & 0xFFF) * fast))
        print(f"pin {p}: first word in cycle {first}, groups {groups[0] & 0xFFF} to {groups[-1] & 0xFFF}, "
              f"ages {min(ages)} to {max(ages)} ps")
        assert all(group >> 12 == p for group in groups), f"pin {p}: a group of another pin"
        numbers = [group & 0xFFF for group in groups]
        assert numbers == list(range(numbers[0], numbers[0] + len(numbers))), f"pin {p}: groups lost or doubled"
        assert 2 * fast <= min(ages) and max(ages) <= 3 * fast

        # A pin's edge phase ps after a tx_ck1g4 edge is sampled on the next tx_ck1g4
        # edge, so every group is 3T - phase old; coincident edges may resolve either way
        allowed = [{2 * fast}, {3 * fast}] if phase == 0 else [{3 * fast - phase}]
        assert set(ages) in allowed, f"pin {p}: ages {sorted(set(ages))}, allowed {allowed}"
