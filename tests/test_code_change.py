# Code-change bench measurement tests

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "code_change.sp"
PERIOD = 178.57e-12
GROUP = 4 * PERIOD
VDD = 0.7
SENT = [0, 1, 2, 1, 0, 2, 2, 0, 1, 1, 0, 0, 2, 1, 2, 0, 0, 2, 1, 1, 1, 0, 2, 2, 0, 1, 0, 0, 1, 2,
        2, 2, 0, 1, 0, 2, 1, 0, 1, 1, 2, 0, 0, 0, 1, 2, 1, 2, 0, 2, 1, 0, 0, 1, 2, 2, 1, 0, 1, 0]


@pytest.fixture(autouse=True)
def ngspice_present():
    # Fail, never skip, where the simulator is missing
    assert shutil.which("ngspice") is not None, "ngspice is not installed"


def say(message):
    print(f"[code change test] {message}", flush=True)


def analysis():
    """The measuring part of the bench's control block, from the first vector it reads."""
    text = DECK.read_text()
    start = text.index("let n = length(time)")
    end = text.index("\n.endc", start)
    part = text[start:end]
    part = re.sub(r"(?m)^compose sent values .*$", "compose sent values " + " ".join(map(str, SENT)), part)
    part = re.sub(r"(?m)^let count = \d+$", f"let count = {len(SENT)}", part)
    if "compose sent values" not in part or "let count =" not in part:
        raise AssertionError("the bench's sent stream is not where the test expects it")
    return part


def clock(edges, start_high, stop):
    """A PWL clock with 2 ps edges at the given crossing times."""
    level = VDD if start_high else 0.0
    points = [(0.0, level)]
    for edge in edges:
        points += [(edge - 1e-12, level), (edge + 1e-12, VDD - level)]
        level = VDD - level
    points.append((stop, level))
    return " ".join(f"{time:.4e} {value:g}" for time, value in points)


def square(first, stop, cuts=()):
    """Edges of a 5.6 GHz square wave, with some edges moved to make runts."""
    edges, time = [], first
    while time < stop - 50e-12:
        edges.append(time)
        time += PERIOD / 2
    for index, shift in cuts:
        edges[index] += shift
    return edges


def groups_pwl(offsets, edges, stop):
    """PWL sources of q0..q15: each group changes half a group before its ck1g4 edge."""
    lines = []
    for bit in range(16):
        trit, level = bit // 2, bit % 2
        points = [(0.0, 0.0)]
        for offset, edge in zip(offsets, edges):
            # A missing group is the illegal pair 10 on every trit.
            if offset is None:
                high = level == 1
            else:
                value = SENT[offset + trit]
                high = value >= 1 if level == 0 else value == 2
            change = edge - GROUP / 2
            points += [(change - 1e-12, points[-1][1]), (change + 1e-12, VDD if high else 0.0)]
        points.append((stop, points[-1][1]))
        text = " ".join(f"{time:.4e} {value:g}" for time, value in points)
        lines.append(f"Vq{bit} q{bit} 0 pwl({text})")
    return "\n".join(lines)


def run(tmp_path, ck_edges, ckb_edges, offsets, steps, stop=6e-9):
    k_edges = [1.3e-9 + GROUP * index for index in range(len(offsets))]
    k_crossings = []
    for edge in k_edges:
        k_crossings += [edge, edge + GROUP / 2]
    deck = f"""code change measurement check
Vck ck 0 pwl({clock(ck_edges, False, stop)})
Vckb ckb 0 pwl({clock(ckb_edges, True, stop)})
Vk k 0 pwl({clock(k_crossings, False, stop)})
{groups_pwl(offsets, k_edges, stop)}
Rload ck 0 1k
.control
let vm = {VDD / 2}
tran 1p {stop}
linearize v(ck) v(ckb) v(k) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
let vm = {VDD / 2}
compose steps values {" ".join(f"{step:.6e}" for step in steps)}
compose kinds values 1 2 1 2 1
let tchange = {steps[4]:.6e}
let tfirst = {steps[0]:.6e}
{analysis()}
.endc
.end
"""
    (tmp_path / "check.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    if done.returncode != 0 or "Error" in log:
        raise AssertionError(f"ngspice failed:\n{log[-2000:]}")
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)\s*$", log)}
    say(f"figures {figures}")
    return figures, log


STEPS = [1.50e-9, 1.77e-9, 2.05e-9, 2.32e-9, 2.60e-9]


@pytest.mark.parametrize("ck_cut, ckb_cut", [((0, 20e-12), (1, 31e-12)), ((1, 31e-12), (0, 20e-12))])
def test_pulses_by_phase_and_step(tmp_path, ck_cut, ckb_cut):
    ck = square(0.6e-9, 6e-9)
    ckb = square(0.6e-9, 6e-9)
    for edges, (step, width) in ((ck, ck_cut), (ckb, ckb_cut)):
        start = next(index for index, edge in enumerate(edges) if edge > STEPS[step] and index % 2 == 0)
        edges[start + 1] = edges[start] + width
    offsets = list(range(0, 8 * 6, 8))
    figures, _ = run(tmp_path, ck, ckb, offsets, STEPS)
    kinds = {0: "up", 1: "back"}
    for phase, (step, width) in (("ck", ck_cut), ("ckb", ckb_cut)):
        assert figures[f"{phase}_pulse_{kinds[step]}_min_ps"] == pytest.approx(width * 1e12, abs=1)
        assert figures[f"{phase}_pulse_{kinds[1 - step]}_min_ps"] > 80
        assert figures[f"{phase}_pulse_min_ps"] == pytest.approx(width * 1e12, abs=1)
        assert figures[f"{phase}_pulse_steady_min_ps"] == pytest.approx(89.3, abs=1)


def test_recovery_after_a_shift(tmp_path):
    ck = square(0.6e-9, 6e-9)
    offsets = [0, 8, None, None, 34, 42, 50]
    steps = [step + 0.8e-9 for step in STEPS]
    figures, _ = run(tmp_path, ck, ck, offsets, steps)
    edge = 1.3e-9 + GROUP * 4
    assert figures["codechange_recover_ns"] == pytest.approx((edge - steps[4]) * 1e9, abs=0.003)
    assert figures["codechange_in_order_after"] == 3
    assert figures["codechange_in_order_before"] == 1


def test_no_recovery_prints_no_figure(tmp_path):
    ck = square(0.6e-9, 6e-9)
    offsets = [0, 8, 16, 24, 32, 40, None]
    figures, log = run(tmp_path, ck, ck, offsets, STEPS)
    assert "codechange_recover_ns" not in figures
    assert "no recovery" in log
