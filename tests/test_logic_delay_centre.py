"""delay_centre on pass maps with known answers, in Icarus."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "cases" / "logic" / "delay_centre_tb.sv"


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
