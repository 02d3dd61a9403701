# Write-chain bench measurement tests

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "tx_mux4.sp"
VDD = 0.7
UI = 89.2857e-12
PERIOD = 8 * UI
LEVELS = {0: 0.35, 1: 0.525, 2: 0.7}

# launching ck1g4 rise of the stand-in, and the start of trit 0 at the far pad
LAUNCH = 619.6e-12
FIRST_TRIT = LAUNCH + 582e-12


def say(message):
    print(f"[write path test] {message}", flush=True)


def control():
    """The bench's whole control block, from .control to .endc."""
    text = DECK.read_text()
    start = text.index("\n.control\n") + 1
    end = text.index("\n.endc", start) + len("\n.endc")
    return text[start:end]


def sent():
    found = re.search(r"(?m)^compose sent values ([0-9 ]+)$", DECK.read_text())
    if not found:
        raise AssertionError("the bench's sent trits are not where the test expects them")
    return [int(word) for word in found.group(1).split()]


def sampler():
    """The far-pad sampler of the control block, with its run-0 figures."""
    text = DECK.read_text()
    start = text.index("compose sent values")
    end = text.index("* tx_ser2 window\n", start)
    return text[start:end]


def trits_pwl(levels, start, stop, idle=VDD):
    """A PWL of one level a UI from start, with 0.5 ps steps, shorter than the sampling phase step."""
    points = [(0.0, idle), (start - 0.5e-12, idle)]
    for index, level in enumerate(levels):
        edge = start + index * UI
        points += [(edge, level), (edge + UI - 0.5e-12, level)]
    points += [(start + len(levels) * UI, idle), (stop, idle)]
    return " ".join(f"{time:.6e} {value:g}" for time, value in points)


def ngspice(tmp_path, deck, timeout=600):
    if shutil.which("ngspice") is None:
        raise AssertionError("ngspice is not installed, so the bench's measurements cannot be checked")
    (tmp_path / "check.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=timeout)
    log = done.stdout + done.stderr
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)\s*$", log)}
    say(f"figures {figures}")
    return figures, log


# Far-pad sampler

def run_sampler(tmp_path, levels, far=True):
    source = f"Vfar far 0 pwl({trits_pwl(levels, 1.2e-9, 6.6e-9)})" if far else "Vother other 0 0.7"
    deck = f"""sampler check
{source}
Rload {'far' if far else 'other'} 0 1k
.tran 0.5p 6.6n
.control
set run_index = 0
run
linearize v({'far' if far else 'other'})
let t = time
let vhalf = {VDD / 2}
let ui = {UI}
let t_far0 = 1.2n
let uniform = 1
{sampler()}
.endc
.end
"""
    return ngspice(tmp_path, deck)


def expected_margin(levels, trits):
    """Signed distance of the worst trit from references midway between the class means."""
    levels, trits = np.array(levels), np.array(trits)
    means = [levels[trits == value].mean() for value in range(3)]
    low, high = (means[0] + means[1]) / 2, (means[1] + means[2]) / 2
    distance = np.where(trits == 0, low - levels,
                        np.where(trits == 2, levels - high, np.minimum(levels - low, high - levels)))
    return 1e3 * distance.min()


def test_sampler_clean_levels(tmp_path):
    trits = sent()
    figures, _ = run_sampler(tmp_path, [LEVELS[value] for value in trits])
    assert figures["tx_trit_errors"] == 0
    assert figures["tx_errors_nominal_refs"] == 0
    assert figures["tx_far_margin_mv"] == pytest.approx(87.5, abs=0.1)


@pytest.mark.parametrize("position", [5, 50])
def test_sampler_worst_trit_either_end(tmp_path, position):
    trits = sent()
    levels = [LEVELS[value] for value in trits]
    position = next(index for index in range(position, 56) if trits[index] == 1)
    levels[position] += 0.06
    figures, _ = run_sampler(tmp_path, levels)
    assert figures["tx_trit_errors"] == 0
    assert figures["tx_far_margin_mv"] == pytest.approx(expected_margin(levels, trits), abs=0.2)
    assert figures["tx_far_margin_mv"] < 40


def test_sampler_wrong_trit_gives_negative_margin(tmp_path, position=45):
    trits = sent()
    levels = [LEVELS[value] for value in trits]
    position = next(index for index in range(position, 56) if trits[index] == 1)
    levels[position] = 0.66
    figures, _ = run_sampler(tmp_path, levels)
    assert figures["tx_trit_errors"] == 1
    assert figures["tx_far_margin_mv"] == pytest.approx(expected_margin(levels, trits), abs=0.2)
    assert figures["tx_far_margin_mv"] < 0


def test_sampler_flat_pad_fails(tmp_path):
    figures, _ = run_sampler(tmp_path, [VDD] * 56)
    assert figures["tx_trit_errors"] > 0
    assert figures["tx_far_margin_mv"] <= 0


def test_sampler_missing_pad_gives_no_figure(tmp_path):
    figures, _ = run_sampler(tmp_path, [], far=False)
    assert "tx_trit_errors" not in figures and "tx_far_margin_mv" not in figures


# tx_ser2 window search, on a stand-in of the write chain
# Each q pair holds its trit from 2 UI before its window to 2 UI after it, as tx_ser2 does.
# q0..q3 take trits 0 and 1 from d0..d3 once d0 comes later than their select edge, so
# the setup limit is known. The trits 4 to 7 turn wrong when d8..d15 come earlier than
# hold_true.

def bits(trit):
    return (1 if trit >= 1 else 0, 1 if trit == 2 else 0)


def q_sources(trits):
    """PWL sources of q0..q7 and of copies with trits 4 to 7 wrong, switched by held_bad."""
    lines = []
    for pair in range(4):
        for bit in range(2):
            for suffix, wrong in (("ok", False), ("bad", True)):
                value = bits(2)[bit]
                points = [("0", value)]
                for frame in range(7):
                    launch = LAUNCH + frame * PERIOD
                    for slot in (pair, pair + 4):
                        trit = trits[8 * frame + slot]
                        if wrong and slot >= 4:
                            trit = (trit + 1) % 3
                        if slot < 2:
                            change = f"{launch:.6e}+q_delay"
                        else:
                            late = 4 if slot < 4 else (6 if slot < 6 else 8)
                            change = f"{launch + late * UI + 10e-12:.6e}"
                        points += [(f"{{{change}-1p}}", value), (f"{{{change}+1p}}", bits(trit)[bit])]
                        value = bits(trit)[bit]
                points.append(("7.2n", value))
                text = " ".join(f"{time} {VDD * level:g}" for time, level in points)
                lines.append(f"Vq{2 * pair + bit}_{suffix} q{2 * pair + bit}_{suffix} 0 pwl({text})")
            name = f"q{2 * pair + bit}"
            lines.append(f"B{name} {name} 0 V = v({name}_ok) + {{held_bad}}*(v({name}_bad) - v({name}_ok))")
    return "\n".join(lines)


def stand_in(setup_delay, hold_true, q_follows=True):
    lag = 20e-12
    phase = LAUNCH - lag
    trits = sent()
    follow = f"{39e-12 + setup_delay:.4e}+direct_shift" if q_follows else "0"
    held = "(39p+held_shift-held_on_fall*357.1428p)"
    clocks = "\n".join(
        f"Vp{angle} p{angle} 0 pulse(0 {VDD} {phase + index * UI - 1e-12:.6e} 2p 2p {2 * UI - 2e-12:.6e} {4 * UI:.6e})"
        for index, angle in enumerate((0, 90, 180, 270)))
    return f"""window search check
.param direct_shift=0 held_shift=0 held_on_fall=0
.param q_delay={{max(188.57p, {follow})}}
.param held_bad={{{held} < {hold_true:.4e} ? 1 : 0}}
Vclk vclk 0 {VDD}
Vser vser 0 {VDD}
Vmux vmux 0 {VDD}
Vdrv vdrv 0 {VDD}
Vck ck1g4 0 pulse(0 {VDD} {LAUNCH - 1e-12:.6e} 2p 2p {PERIOD / 2 - 2e-12:.6e} {PERIOD:.6e})
{clocks}
Vd0 d0 0 pwl(0 {VDD} {{{LAUNCH:.6e}+39p+direct_shift-1p}} {VDD} {{{LAUNCH:.6e}+39p+direct_shift+1p}} 0)
Vd14 d14 0 pwl(0 {VDD} {{{LAUNCH:.6e}+{held}-1p}} {VDD} {{{LAUNCH:.6e}+{held}+1p}} 0)
{q_sources(trits)}
Ven40 en40 0 0
Ven120 en120 0 0
Vfar far 0 pwl({trits_pwl([LEVELS[value] for value in trits], FIRST_TRIT, 7.2e-9)})
Vpad pad 0 pwl({trits_pwl([LEVELS[value] for value in trits], FIRST_TRIT - 50e-12, 7.2e-9)})
Rload far 0 1k
.tran 0.5p 7.2n
{control()}
.end
"""


def window(tmp_path, setup_delay, hold_true, q_follows=True):
    figures, log = ngspice(tmp_path, stand_in(setup_delay, hold_true, q_follows))
    for line in re.findall(r"(?m)^tx_ser2 window.*$", log):
        say(line)
    return figures, log


def test_window_late_probe_passes(tmp_path):
    # q0 setup = 217.86 ps - launch at 30 ps from d0 to q0, so the limit is at 195.54 ps
    figures, log = window(tmp_path, 30e-12, -5e-12)
    assert figures["ser2_setup_ps"] == pytest.approx(PERIOD * 1e12 - 195.54, abs=1)
    assert figures["ser2_hold_ps"] == pytest.approx(0, abs=0.5)
    assert figures["launch_offset_ps"] == pytest.approx(39, abs=0.5)
    failed = re.search(r"(?m)^tx_ser2 window: d8\.\.d15 pass at \S+ ps and fail at (\S+) ps", log)
    assert failed and float(failed.group(1)) == pytest.approx(-10, abs=0.5)


def test_window_late_probe_fails_and_hold_walks_up(tmp_path):
    # 60 ps from d0 to q0 puts the limit at 165.54 ps, before the 189 ps probe
    figures, _ = window(tmp_path, 60e-12, 3e-12)
    assert figures["ser2_setup_ps"] == pytest.approx(PERIOD * 1e12 - 165.54, abs=1)
    assert figures["ser2_hold_ps"] == pytest.approx(10, abs=0.5)


def test_window_missing_input_gives_no_figures(tmp_path):
    deck = stand_in(30e-12, -5e-12).replace("\nBq3 q3 0 ", "\nBunused_q3 unused_q3 0 ")
    figures, log = ngspice(tmp_path, deck)
    assert "setup_ui" not in figures and "hold_ui" not in figures
    assert "ser2_setup_ps" not in figures and "ser2_hold_ps" not in figures
    assert "the present launch fails" in log


def test_window_without_moving_edges_gives_no_setup(tmp_path):
    figures, log = window(tmp_path, 30e-12, -5e-12, q_follows=False)
    assert "ser2_setup_ps" not in figures
    assert "did not move the q0..q3 edges" in log
    assert figures["ser2_hold_ps"] == pytest.approx(0, abs=0.5)
