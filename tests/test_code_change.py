# Code-change bench measurement tests

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.prbs import prbs_bits  # noqa: E402

DECK = ROOT / "benches" / "code_change.sp"
VDD = 0.7
PERIOD = 178.57e-12
UI = PERIOD / 2
GROUP = 4 * PERIOD
SPAN = 10 * PERIOD + PERIOD / 36
RESTART = 5.5 * PERIOD
TCODE = 0.6e-9
BITS = prbs_bits(7, 254)
CYCLE = [BITS[2 * k] + BITS[2 * k + 1] for k in range(127)]

# synthetic timing: ck_rx edges, the first stop, the line's delay and the waveform's end
RX_FIRST = 0.1e-9
FIRST_STOP = RX_FIRST + 6 * PERIOD + 2e-12
LINE = 0.35e-9
HIGH = 100e-12
EVENTS = 4
END = FIRST_STOP + (EVENTS - 1) * SPAN + RESTART + 4.5e-9
# Starting the stream 3 ns early takes the groups after the last restart across the end
# of the 127-trit cycle, so the placement by time is tested there.
TDATA = -3e-9
LAG = 12


@pytest.fixture(autouse=True)
def ngspice_present():
    # Fail, never skip, where the simulator is missing
    assert shutil.which("ngspice") is not None, "ngspice is not installed"


def say(message):
    print(f"[code change test] {message}", flush=True)


def measurement():
    """The measuring part of the bench's control block, from the first vector it reads."""
    text = DECK.read_text()
    start = text.index("let n = length(time)")
    end = text.index("\n.endc", start)
    return text[start:end]


def logic(edges, start_high):
    """PWL text of a logic signal with 2 ps edges centred on the given crossings."""
    level = VDD if start_high else 0.0
    points = [(0.0, level)]
    for edge in sorted(edges):
        points += [(edge - 1e-12, level), (edge + 1e-12, VDD - level)]
        level = VDD - level
    points.append((END, level))
    return " ".join(f"{time:.6e} {value:g}" for time, value in points)


class Waves:
    """The signals that the bench measures, as the sequence should make them."""

    def __init__(self, events=EVENTS, restart_line=LINE):
        self.events = events
        self.stops = [FIRST_STOP + k * SPAN for k in range(events)]
        self.restarts = [stop + RESTART for stop in self.stops]
        rx_count = int((END - RX_FIRST) / PERIOD) + 1
        self.rx_rises = [RX_FIRST + j * PERIOD for j in range(rx_count)]

        # whole output pulses while the line runs, one line delay after run
        windows = [(0.0, self.stops[0] + LINE)]
        windows += [(restart + restart_line, stop + LINE) for restart, stop in zip(self.restarts, self.stops[1:])]
        windows.append((self.restarts[-1] + restart_line, END - PERIOD))
        rises = [0.3e-9 + j * PERIOD for j in range(int(END / PERIOD))]
        kept = [rise for rise in rises if any(start <= rise < stop for start, stop in windows)]
        self.ck = [[rise, rise + HIGH] for rise in kept]
        self.ckb = [[rise + 1e-12, rise + HIGH + 3e-12] for rise in kept]

        self.code = [(stop + TCODE, k % 2 == 0) for k, stop in enumerate(self.stops)]
        self.group_edges = [0.7e-9 + j * GROUP for j in range(int((END - 0.7e-9) / GROUP))]
        self.groups = [self.place(edge, 0) for edge in self.group_edges]

    def place(self, edge, shift):
        return round((edge - TDATA) / UI) - LAG + shift

    def pulse_near(self, pulses, event, at_stop):
        """Index of the last pulse before a stop or the first after a restart."""
        if at_stop:
            limit = self.stops[event] + LINE
            return max(index for index, pulse in enumerate(pulses) if pulse[0] < limit)
        limit = self.restarts[event] + LINE
        return min(index for index, pulse in enumerate(pulses) if pulse[0] >= limit)

    def deck(self, drop=(), run_edges=None, c3_edges=None):
        stop_rises = run_edges if run_edges is not None else sorted(self.stops + self.restarts)
        c0_edges = [time for time, _ in self.code]
        c3 = c3_edges if c3_edges is not None else [time + 9e-12 for time, _ in self.code]
        ck = [edge for pulse in self.ck for edge in pulse]
        ckb = [edge for pulse in self.ckb for edge in pulse]
        k_edges = [edge for rise in self.group_edges for edge in (rise, rise + GROUP / 2)]
        sources = {
            "ck": logic(ck, False),
            "ckb": logic(ckb, True),
            "ck_rx": logic([edge for rise in self.rx_rises for edge in (rise, rise + PERIOD / 2)], False),
            "run": logic(stop_rises, True),
            "c0": logic(c0_edges, True),
            "c3": logic(c3, False),
            "k": logic(k_edges, False),
        }
        for bit in range(16):
            trit, level = bit // 2, bit % 2
            changes, values = [], []
            for place, edge in zip(self.groups, self.group_edges):
                if place is None:
                    high = level == 1
                else:
                    value = CYCLE[(place + trit) % 127]
                    high = value >= 1 if level == 0 else value == 2
                changes.append(edge - GROUP / 2)
                values.append(high)
            edges, state = [], False
            for change, high in zip(changes, values):
                if high != state:
                    edges.append(change)
                    state = high
            sources[f"q{bit}"] = logic(edges, False)
        lines = [f"V{name} {name} 0 pwl({text})" for name, text in sources.items() if name not in drop]
        names = " ".join(f"v({name})" for name in sources if name not in drop)
        return f"""code change measurement check
{chr(10).join(lines)}
Rload ck 0 1k
.control
tran 1p {END:.6e}
linearize {names}
let vm = {VDD / 2}
let ui = {UI:.6e}
let tdata = {TDATA:.6e}
let tsettle = 0.6e-9
let events = {self.events}
{measurement()}
.endc
.end
"""


def run(tmp_path, waves, expect_error=False, **options):
    (tmp_path / "check.sp").write_text(waves.deck(**options))
    done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    assert done.returncode == 0, f"ngspice failed:\n{log[-2000:]}"
    if not expect_error:
        assert "rror" not in log, f"ngspice reported an error:\n{log[-2000:]}"
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)\s*$", log)}
    say(f"figures {figures}")
    return figures, log


def phase_ps(time, rises):
    last = max(rise for rise in rises if rise <= time + 1e-15)
    return (time - last) * 1e12


def test_stream_is_prbs7_in_pairs():
    text = DECK.read_text()
    cycle = re.search(r"(?m)^compose cycle values (.*)$", text).group(1).split()
    assert [int(trit) for trit in cycle] == CYCLE + CYCLE[:7]
    say("the measured cycle is PRBS7 in pairs")

    source = text[text.index("Vsrc src 0 pwl("):]
    source = source[:source.index(") r=0")]
    points = re.findall(r"([0-9.]+)p \{([0-9.]+)\*vdd\}", source)
    times = [float(time) * 1e-12 for time, _ in points]
    levels = [float(level) for _, level in points]
    assert times[-1] == pytest.approx(127 * UI, abs=1e-15)
    for index, trit in enumerate(CYCLE):
        centre = (index + 0.5) * UI
        at = max(position for position, time in enumerate(times) if time <= centre)
        assert 2 * levels[at] == trit, f"trit {index} of the source"
    say("the pad source sends the same cycle, one trit a UI")


def test_known_pulses_and_phases(tmp_path):
    waves = Waves()
    figures, log = run(tmp_path, waves)
    assert figures["codechange_events"] == EVENTS
    assert figures["ck_pulse_min_ps"] == pytest.approx((PERIOD - HIGH) * 1e12, abs=0.5)
    assert figures["ckb_pulse_min_ps"] == pytest.approx((PERIOD - HIGH - 2e-12) * 1e12, abs=0.5)
    assert figures["ck_pulse_min_high"] == 0
    assert figures["ckb_pulse_min_high"] == 1
    for event in range(EVENTS):
        stop = phase_ps(waves.stops[event], waves.rx_rises)
        restart = phase_ps(waves.restarts[event], waves.rx_rises)
        direction = "7 to 8" if event % 2 == 0 else "8 to 7"
        line = re.search(rf"(?m)^event {event}: stop at ([-+0-9.eE]+) ps, restart at ([-+0-9.eE]+) ps, code {direction},", log)
        assert line, f"no line for event {event}"
        assert float(line.group(1)) == pytest.approx(stop, abs=0.5)
        assert float(line.group(2)) == pytest.approx(restart, abs=0.5)


@pytest.mark.parametrize("ck_case, ckb_case", [((1, True, 20e-12), (2, False, 30e-12)),
                                               ((2, False, 30e-12), (1, True, 20e-12))])
def test_runt_next_to_stop_or_restart(tmp_path, ck_case, ckb_case):
    waves = Waves()
    for pulses, (event, at_stop, width) in ((waves.ck, ck_case), (waves.ckb, ckb_case)):
        index = waves.pulse_near(pulses, event, at_stop)
        pulses[index][1] = pulses[index][0] + width
    figures, _ = run(tmp_path, waves)
    for phase, (event, at_stop, width) in (("ck", ck_case), ("ckb", ckb_case)):
        say(f"{phase}: runt of {width * 1e12:.0f} ps at the {'stop' if at_stop else 'restart'} of event {event}")
        assert figures[f"{phase}_pulse_min_ps"] == pytest.approx(width * 1e12, abs=0.5)
        assert figures[f"{phase}_pulse_min_event"] == event
        assert figures[f"{phase}_pulse_min_stop_ps"] == pytest.approx(
            phase_ps(waves.stops[event], waves.rx_rises), abs=0.5)
        assert figures[f"{phase}_pulse_min_restart_ps"] == pytest.approx(
            phase_ps(waves.restarts[event], waves.rx_rises), abs=0.5)
        assert figures[f"{phase}_pulse_min_code_up"] == (1 if event % 2 == 0 else -1)
    assert figures["ck_pulse_min_high"] == 1
    assert figures["ckb_pulse_min_high"] == 0


def test_late_restart_counts(tmp_path):
    # At ss the first pulse can leave the line 0.56 ns after run rises, so fewer than four
    # crossings fall before the next stop.
    waves = Waves(restart_line=0.6e-9)
    figures, _ = run(tmp_path, waves)
    assert figures["ck_pulse_min_ps"] == pytest.approx((PERIOD - HIGH) * 1e12, abs=0.5)
    assert figures["ckb_pulse_min_ps"] == pytest.approx((PERIOD - HIGH - 2e-12) * 1e12, abs=0.5)


def test_missing_clock_fails(tmp_path):
    figures, log = run(tmp_path, Waves(), expect_error=True, drop=("ckb",))
    assert "vector ckb is missing" in log
    assert "ck_pulse_min_ps" not in figures
    assert "ckb_pulse_min_ps" not in figures
    assert "codechange_recover_ns" not in figures


def test_run_without_events_fails(tmp_path):
    figures, log = run(tmp_path, Waves(), run_edges=[])
    assert figures["codechange_events"] == 0
    assert "ck_pulse_min_ps" not in figures
    assert "ckb_pulse_min_ps" not in figures


def test_missing_code_step_fails(tmp_path):
    waves = Waves()
    c3 = [time + 9e-12 for index, (time, _) in enumerate(waves.code) if index != 2]
    figures, log = run(tmp_path, waves, c3_edges=c3)
    assert figures["codechange_events"] == EVENTS
    assert "event 2 has no code step while stopped" in log
    assert "ck_pulse_min_ps" not in figures
    assert "ckb_pulse_min_ps" not in figures


def test_clock_that_stays_stopped_fails(tmp_path):
    waves = Waves()
    start = waves.restarts[2] + LINE
    end = waves.stops[3] + LINE
    waves.ckb = [pulse for pulse in waves.ckb if not start <= pulse[0] < end]
    figures, log = run(tmp_path, waves)
    assert "ckb does not run again after the restart of event 2" in log
    assert "ck_pulse_min_ps" not in figures
    assert "ckb_pulse_min_ps" not in figures


def last_groups(waves):
    return [index for index, edge in enumerate(waves.group_edges) if edge > waves.restarts[-1]]


def test_recovery_after_a_shift(tmp_path):
    waves = Waves()
    after = last_groups(waves)
    waves.groups[after[0]] = None
    for index in after[1:]:
        waves.groups[index] = waves.place(waves.group_edges[index], 3)
    assert waves.groups[after[-1]] % 127 < waves.groups[after[1]] % 127, "the groups do not cross the cycle's end"
    figures, _ = run(tmp_path, waves)
    expected = (waves.group_edges[after[1]] - waves.restarts[-1]) * 1e9
    assert figures["codechange_recover_ns"] == pytest.approx(expected, abs=0.003)
    assert figures["codechange_in_order_after"] == len(after) - 1
    assert figures["codechange_groups"] == len(waves.group_edges)


def test_no_recovery_with_a_bad_last_group(tmp_path):
    waves = Waves()
    waves.groups[-1] = None
    figures, log = run(tmp_path, waves)
    assert "codechange_recover_ns" not in figures
    assert "no recovery" in log


def test_no_recovery_from_a_frozen_demux(tmp_path):
    waves = Waves()
    after = last_groups(waves)
    for index in after:
        waves.groups[index] = waves.groups[after[0]]
    figures, log = run(tmp_path, waves)
    assert "codechange_recover_ns" not in figures
    assert "no recovery" in log


def test_no_recovery_with_two_groups_in_order(tmp_path):
    waves = Waves()
    after = last_groups(waves)
    for index in after[:-2]:
        waves.groups[index] = None
    figures, log = run(tmp_path, waves)
    assert figures["codechange_in_order_after"] == 2
    assert "codechange_recover_ns" not in figures
