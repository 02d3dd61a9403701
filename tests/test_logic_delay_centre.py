"""Training engines with known answers, in Icarus: delay_centre on pass maps and the
PRBS checker that delay centring, tap estimation and PAM3 alignment share."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "cases" / "logic" / "delay_centre_tb.sv"
WIDTHS_BENCH = ROOT / "tests" / "cases" / "logic" / "prbs_widths_tb.sv"


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    path = tmp_path_factory.mktemp("delay_centre") / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(path), "-s", "delay_centre_tb",
                    str(ROOT / "rtl" / "delay_centre.sv"), str(BENCH)], check=True)
    return path


def centre(image, runs):
    """Run delay_centre on a map built from (character, count) runs; return (done, code)."""
    text = "".join(char * count for char, count in runs)
    assert len(text) == 144
    out = subprocess.run(["vvp", "-n", str(image), f"+map={text}"], check=True,
                         capture_output=True, text=True).stdout
    found = re.search(r"result done=(\d) fail=(\d) code=(\d+)", out)
    if not found:
        raise RuntimeError(f"no result in {out!r}")
    print(f"{text[:72]}\n{text[72:]}\n-> {found.group(0)}")
    return int(found.group(1)), int(found.group(3))


def test_first_complete_window_after_a_cut_one(image):
    # cut window 0..19, gap 20..39, window 40..79, gap, window 100..143
    done, code = centre(image, [("#", 20), (".", 20), ("#", 40), (".", 20), ("#", 44)])
    assert done == 1 and code == 60


def test_window_from_a_failing_start_and_a_bridged_dip(image):
    done, code = centre(image, [(".", 10), ("#", 15), (".", 1), ("#", 14), (".", 30), ("#", 74)])
    assert done == 1 and code == 25


def test_cut_windows_take_the_longer_part(image):
    # a table shorter than a UI and a window: 70 codes cut at 0, 14 failing, 60 cut at 143
    done, code = centre(image, [("#", 70), (".", 14), ("#", 60)])
    assert done == 1 and code == 35
    done, code = centre(image, [("#", 50), (".", 14), ("#", 80)])
    assert done == 1 and code == 104


def test_no_gap_and_no_pass_fail(image):
    assert centre(image, [("#", 144)])[0] == 0
    assert centre(image, [(".", 144)])[0] == 0
    assert centre(image, [(".", 1), ("#", 1)] * 72)[0] == 0


# Results of the two-width checker bench for each order. The narrow word (32 bits) locks
# after two clean words and drops at 8 wrong bits a word, the wide word (55 bits) after
# four and at 13. Out of reset the first word only seeds the register; after an order or
# width change the first word still holds the old stream, and after an order change the
# generator's first word too.
WIDTHS_EXPECTED = {
    "narrow lock_words": {0: "3", 1: "4", 2: "4"},
    "narrow one_error": "1",
    "narrow upper_bits": "1 locked=1",
    "narrow burst_8x4": "locked=0 lost=1",
    "switch": "locked=0 errors=0 lost=0",
    "wide lock_words": "5",
    "wide one_error": "1",
    "wide errors_8x4": "33 locked=1",
    "wide burst_13x4": "locked=0 lost=1",
}


def widths_results(text):
    """Parse the bench's lines into {(order, item): value}; every item of every order is needed."""
    found = {}
    for order, item, value in re.findall(r"^order (\d) (switch|\w+ \w+)[ =](.*)$", text, re.M):
        found[(int(order), item)] = value.strip()
    missing = [(order, item) for order in range(3) for item in WIDTHS_EXPECTED if (order, item) not in found]
    if missing:
        raise RuntimeError(f"the checker bench printed no result for {missing}")
    return found


def test_widths_parser_needs_every_result():
    line = "order 0 narrow lock_words=3\norder 0 switch locked=0 errors=0 lost=0\n"
    with pytest.raises(RuntimeError):
        widths_results(line)


def test_shared_checker_counts_each_width(tmp_path):
    image = tmp_path / "widths.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "prbs_widths_tb",
                    str(ROOT / "rtl" / "prbs_check.sv"), str(ROOT / "rtl" / "prbs_gen.sv"),
                    str(WIDTHS_BENCH)], check=True)
    out = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True).stdout
    print(out)
    found = widths_results(out)
    for order in range(3):
        for item, want in WIDTHS_EXPECTED.items():
            want = want[order] if isinstance(want, dict) else want
            assert found[(order, item)] == want, f"order {order} {item}: {found[(order, item)]}, want {want}"
