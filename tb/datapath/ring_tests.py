"""rx_ring and des8to32 between a pin's read clock and the write clock."""

from collections import Counter

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from tally import record

PERIOD_PS = 714
STEP_PS = 10
PHASES_PS = list(range(0, PERIOD_PS, STEP_PS))
OUTCOMES = ("old", "new")
STARTS = ("reset", "restart")

# The first synchroniser stage is forced where the write pointer moves within this
# many ps of a read edge. On the 10 ps grid only coincident edges are that close.
WINDOW_PS = 2

AGE_MIN_PS = 2 * PERIOD_PS
AGE_MAX_PS = 3 * PERIOD_PS
RUN_PERIODS = 64
LOCK_PERIODS = 16
SHOWN = 8


def now_ps():
    return round(get_sim_time("ps"))


def gray_before(gray):
    """Gray pointer value one step back: 01 -> 00, 11 -> 01, 10 -> 11, 00 -> 10."""
    return ((~gray & 1) << 1) | (gray >> 1)


def value_or_none(handle):
    value = handle.value
    return int(value) if value.is_resolvable else None


class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.wclk = None
        self.outcome = None
        self.strobe = 0
        self.restart_request = False
        self.restart_edge = None
        self.edge_index = 0
        self.new_run()

    def new_run(self):
        self.next_group = 1
        self.writes = {}
        self.moves = []
        self.captures = {}
        self.words = []
        self.hold_faults = []
        self.forced_here = 0

    async def start_wclk(self, phase_ps):
        """Start the write clock phase_ps after a read edge, from low."""
        await RisingEdge(self.dut.rclk)
        if phase_ps:
            await Timer(phase_ps, unit="ps")
        self.wclk = Clock(self.dut.wclk, PERIOD_PS, unit="ps")
        self.wclk.start(start_high=True)

    async def stop_wclk(self):
        await FallingEdge(self.dut.wclk)
        self.wclk.stop()
        self.dut.wclk.value = 0

    async def writer(self):
        # Group n is on d at its write edge; the next goes on at the falling edge
        while True:
            await RisingEdge(self.dut.wclk)
            edge = now_ps()
            self.writes[self.next_group] = edge
            if int(self.dut.wrst_n.value):
                self.moves.append(edge)
            await FallingEdge(self.dut.wclk)
            self.next_group += 1
            self.dut.d.value = self.next_group & 0xFFFF

    async def strober(self):
        # Strobe every fourth read edge, and put a restart on a strobe when asked
        while True:
            await FallingEdge(self.dut.rclk)
            self.edge_index += 1
            self.strobe = int(self.edge_index % 4 == 0)
            restart = self.strobe and self.restart_request
            if restart:
                self.restart_request = False
                self.restart_edge = now_ps() + PERIOD_PS // 2
            self.dut.strobe.value = self.strobe
            self.dut.restart.value = int(restart)

    async def reader(self):
        # Log each capture and each strobe's word just after the read edge
        word_before = None
        while True:
            await RisingEdge(self.dut.rclk)
            edge, strobe = now_ps(), self.strobe
            await ReadOnly()
            self.captures[edge] = (value_or_none(self.dut.probe), int(self.dut.probe_valid.value))
            word = (value_or_none(self.dut.word), int(self.dut.word_valid.value))
            if strobe:
                self.words.append((edge, word[0], word[1]))
            elif word_before is not None and word != word_before:
                self.hold_faults.append(edge)
            word_before = word

    async def forcer(self):
        # Deposit the chosen outcome into the first stage after a read edge that
        # falls within the window of a pointer move
        while True:
            await RisingEdge(self.dut.rclk)
            edge = now_ps()
            await Timer(WINDOW_PS + 1, unit="ps")
            if self.outcome is None or not int(self.dut.rrst_n.value):
                continue
            if any(abs(move - edge) <= WINDOW_PS for move in self.moves[-2:]):
                new = int(self.dut.ring.wgray.value)
                self.dut.ring.sync1.value = gray_before(new) if self.outcome == "old" else new
                self.forced_here += 1

    def start(self):
        for task in (self.writer, self.strober, self.reader, self.forcer):
            cocotb.start_soon(task())


class Judge:
    """Violations and figures over every run of the sweep."""

    def __init__(self, log):
        self.log = log
        self.faults = Counter()
        self.groups = 0
        self.checks = 0
        self.ages = []
        self.locks = []

    def fault(self, kind, label, text):
        self.faults[kind] += 1
        if sum(self.faults.values()) <= SHOWN:
            self.log.error(f"{label}: {text}")

    def check(self, kind, ok, label, text):
        self.checks += 1
        if not ok:
            self.fault(kind, label, text)
        return ok

    def run(self, bench, start_ps, label):
        """Words loaded after start_ps: lock in time, four captures each, groups once in order, ages."""
        for edge in bench.hold_faults:
            if edge > start_ps:
                self.fault("hold", label, f"word changed between strobes at {edge} ps")
        words = [word for word in bench.words if word[0] >= start_ps]
        first = next((k for k, (_, _, valid) in enumerate(words) if valid), None)
        if not self.check("lock", first is not None and words[first][0] - start_ps <= LOCK_PERIODS * PERIOD_PS,
                          label, "no valid word within the lock limit"):
            return
        self.locks.append(words[first][0] - start_ps)
        last_group = None
        for edge, value, valid in words:
            captures = [bench.captures.get(edge - k * PERIOD_PS, (None, 0)) for k in (3, 2, 1, 0)]
            all_valid = all(capture[1] for capture in captures)
            after_start = edge - 3 * PERIOD_PS > start_ps
            self.check("valid", bool(valid) == (all_valid and after_start), label,
                       f"word at {edge} ps valid {valid}, its four captures valid {all_valid}")
            if edge > words[first][0]:
                self.check("valid", bool(valid), label, f"word at {edge} ps dropped after lock")
            if not valid:
                continue
            if not self.check("value", value is not None, label, f"word at {edge} ps unknown"):
                continue
            groups = [(value >> (16 * k)) & 0xFFFF for k in range(4)]
            self.check("order", groups == [capture[0] for capture in captures], label,
                       f"word at {edge} ps holds {groups}, captures {[c[0] for c in captures]}")
            for k, group in enumerate(groups):
                self.groups += 1
                if last_group is not None:
                    step = group - last_group
                    self.check("lost" if step > 1 else "doubled" if step < 1 else "order", step == 1,
                               label, f"group {group} follows {last_group}")
                last_group = group
                capture = edge - (3 - k) * PERIOD_PS
                if not self.check("written", group in bench.writes, label, f"group {group} never written"):
                    continue
                age = capture - bench.writes[group]
                self.ages.append(age)
                self.check("age", AGE_MIN_PS <= age <= AGE_MAX_PS, label,
                           f"group {group} captured {age} ps after its write")
                rewrite = bench.writes.get(group + 4)
                self.check("rewrite", rewrite is None or capture < rewrite, label,
                           f"group {group} captured at {capture} ps, its entry rewritten at {rewrite} ps")


async def reset_run(bench, phase_ps, read_first):
    """Hold both sides in reset, start the write clock at phase_ps and release them in turn."""
    dut = bench.dut
    dut.rrst_n.value = 0
    dut.wrst_n.value = 0
    if bench.wclk is not None:
        await bench.stop_wclk()
    bench.new_run()
    dut.d.value = bench.next_group
    await bench.start_wclk(phase_ps)
    await ClockCycles(dut.rclk, 3)
    order = [(dut.rclk, dut.rrst_n), (dut.wclk, dut.wrst_n)]
    releases = []
    for clock, reset in order if read_first else order[::-1]:
        await FallingEdge(clock)
        reset.value = 1
        releases.append(now_ps())
        await ClockCycles(clock, 2)
    return releases[0]


async def restart_run(bench, phase_ps, phase_before_ps):
    """Lock at one phase, stop the write clock as a delay change does, start it at
    phase_ps and restart the read side on a strobe."""
    dut = bench.dut
    await reset_run(bench, phase_before_ps, True)
    await ClockCycles(dut.rclk, 24)
    await bench.stop_wclk()
    await Timer(3 * PERIOD_PS + 123, unit="ps")
    await bench.start_wclk(phase_ps)
    await ClockCycles(dut.rclk, 8)
    bench.restart_edge = None
    bench.restart_request = True
    while bench.restart_edge is None or now_ps() < bench.restart_edge:
        await RisingEdge(dut.rclk)
    return bench.restart_edge


@cocotb.test()
async def sweeps_phase_outcome_and_start(dut):
    """Every read-to-write phase on a 10 ps grid, each synchroniser outcome, from reset and restart."""
    for name in ("wrst_n", "rrst_n", "restart", "strobe", "wclk"):
        getattr(dut, name).value = 0
    dut.d.value = 0
    Clock(dut.rclk, PERIOD_PS, unit="ps").start(start_high=False)
    bench = Bench(dut)
    bench.start()
    judge = Judge(dut._log)
    runs, forced_runs, forced_phases = 0, 0, set()
    for index, phase_ps in enumerate(PHASES_PS):
        for outcome in OUTCOMES:
            for start in STARTS:
                bench.outcome = outcome
                label = f"phase {phase_ps} ps, outcome {outcome}, from {start}"
                if start == "reset":
                    start_ps = await reset_run(bench, phase_ps, read_first=index % 2 == 0)
                else:
                    start_ps = await restart_run(bench, phase_ps, (phase_ps + PERIOD_PS // 2) % PERIOD_PS)
                await ClockCycles(dut.rclk, RUN_PERIODS)
                groups_before = judge.groups
                judge.run(bench, start_ps, label)
                runs += 1
                if bench.forced_here:
                    forced_runs += 1
                    forced_phases.add(phase_ps)
                dut._log.debug(f"{label}: {judge.groups - groups_before} groups, "
                               f"{bench.forced_here} forced samples")
        ages = judge.ages or [0]
        dut._log.info(f"phase {phase_ps} ps: {judge.groups} groups so far, ages {min(ages)} to "
                      f"{max(ages)} ps, faults {dict(judge.faults)}")

    ages = judge.ages or [0]
    ring = {"phases": len(PHASES_PS), "step_ps": STEP_PS, "outcomes": len(OUTCOMES), "starts": len(STARTS), "runs": runs,
            "forced_runs": forced_runs, "forced_phases": sorted(forced_phases), "groups": judge.groups,
            "age_min_ps": min(ages), "age_max_ps": max(ages), "lock_max_ps": max(judge.locks or [0]),
            "faults": dict(judge.faults)}
    dut._log.info(f"ring sweep: {ring}")
    record("sweeps_phase_outcome_and_start", judge.checks, ring=ring)
    assert forced_runs >= len(OUTCOMES) * len(STARTS), f"the outcome was forced in {forced_runs} runs only"
    assert not judge.faults, f"ring sweep faults: {dict(judge.faults)}"
