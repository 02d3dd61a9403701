"""des8to32 and rx_fifo across the read clock and core clock."""

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge, Timer

from tally import record

RCLK_PS = 2856
WCLK_PS = 714
PHASES_PS = (0, 1, 179, 357, 536, 713)
LATENCY_LIMIT_PS = 5 * RCLK_PS


class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.wclk = None
        self.captured = []
        self.read = []
        self.tasks = []
        self.group = 0

    async def start_wclk(self, phase_ps):
        if self.wclk is not None:
            self.wclk.stop()
        await RisingEdge(self.dut.rclk)
        if phase_ps:
            await Timer(phase_ps, unit="ps")
        self.wclk = Clock(self.dut.ck1g4, WCLK_PS, unit="ps")
        self.wclk.start()

    async def writer(self):
        # Group g goes in at the next rising edge; note the clear seen there
        while True:
            self.dut.d.value = self.group & 0xFFFF
            self.captured.append((self.group, int(self.dut.wclear.value),
                                  cocotb.utils.get_sim_time("ps") + WCLK_PS // 2))
            self.group += 1
            await FallingEdge(self.dut.ck1g4)

    async def reader(self):
        while True:
            await RisingEdge(self.dut.rclk)
            await ReadOnly()
            valid = self.dut.rvalid.value
            assert valid.is_resolvable, "rvalid unknown"
            if int(valid):
                data = self.dut.rdata.value
                assert data.is_resolvable, f"rdata unknown: {data}"
                word = int(data)
                groups = [(word >> (16 * k)) & 0xFFFF for k in range(4)]
                self.read.append((groups, cocotb.utils.get_sim_time("ps"),
                                  int(self.dut.rclearing.value)))

    def run_tasks(self):
        self.tasks = [cocotb.start_soon(self.writer()), cocotb.start_soon(self.reader())]

    def stop_tasks(self):
        for task in self.tasks:
            task.cancel()
        self.tasks = []

    def check_stream(self, words, first_group, label):
        """Words hold four consecutive groups, words follow each other, no gap."""
        assert words, f"{label}: no word read"
        assert words[0][0][0] == first_group & 0xFFFF, \
            f"{label}: first word starts with group {words[0][0][0]}, expected {first_group & 0xFFFF}"
        capture_time = {group & 0xFFFF: time for group, _, time in self.captured}
        latencies = []
        for index, (groups, time, _) in enumerate(words):
            expected = [(first_group + 4 * index + k) & 0xFFFF for k in range(4)]
            assert groups == expected, f"{label}: word {index} holds {groups}, expected {expected}"
            if index:
                assert time - words[index - 1][1] == RCLK_PS, \
                    f"{label}: gap before word {index}"
            latencies.append(time - capture_time[groups[3]])
        assert max(latencies) <= LATENCY_LIMIT_PS, f"{label}: latency {max(latencies)} ps"
        return min(latencies), max(latencies)


async def reset(bench, phase_ps, extra_wclk):
    dut = bench.dut
    dut.wrst_n.value = 0
    dut.rrst_n.value = 0
    dut.rclear.value = 0
    dut.d.value = 0
    await bench.start_wclk(phase_ps)
    await ClockCycles(dut.rclk, 2)
    await FallingEdge(dut.rclk)
    dut.rrst_n.value = 1
    await ClockCycles(dut.ck1g4, extra_wclk)
    await FallingEdge(dut.ck1g4)
    bench.captured = []
    bench.read = []
    dut.wrst_n.value = 1
    bench.run_tasks()


async def pulse_clear(bench):
    dut = bench.dut
    await FallingEdge(dut.rclk)
    dut.rclear.value = 1
    await FallingEdge(dut.rclk)
    dut.rclear.value = 0
    read_before = len(bench.read)
    cycles = 0
    while True:
        await RisingEdge(dut.rclk)
        await ReadOnly()
        cycles += 1
        if not int(dut.rclearing.value):
            break
        assert int(dut.rvalid.value) == 0, "a word came out during the pointer reset"
        assert cycles < 20, "pointer reset never ends"
    return read_before, cycles


def first_group_after_clear(captured):
    last_clear = max(index for index, (_, clear, _) in enumerate(captured) if clear)
    return captured[last_clear + 1][0]


@cocotb.test()
async def passes_data_at_every_phase(dut):
    Clock(dut.rclk, RCLK_PS, unit="ps").start()
    bench = Bench(dut)
    checks = 0
    for phase_ps in PHASES_PS:
        for extra_wclk in range(4):
            label = f"wclk at +{phase_ps} ps, words from wclk edge {extra_wclk}"
            await reset(bench, phase_ps, extra_wclk)
            await ClockCycles(dut.rclk, 40)
            first = bench.captured[0][0]
            before = bench.check_stream(bench.read, first, label)

            read_before, cycles = await pulse_clear(bench)
            await ClockCycles(dut.rclk, 40)
            after_words = bench.read[read_before:]
            assert not any(clearing for _, _, clearing in after_words)
            after = bench.check_stream(after_words, first_group_after_clear(bench.captured),
                                       label + ", after pointer reset")
            bench.stop_tasks()
            checks += 2 * (len(bench.read) + 1)
            dut._log.info(f"{label}: {len(bench.read)} words, latency {before[0] / 1000:.2f} to "
                          f"{before[1] / 1000:.2f} ns, after reset {after[0] / 1000:.2f} to "
                          f"{after[1] / 1000:.2f} ns, reset took {cycles} cycles")
    record("passes_data_at_every_phase", checks)


@cocotb.test()
async def restarts_after_phase_step(dut):
    Clock(dut.rclk, RCLK_PS, unit="ps").start()
    bench = Bench(dut)
    checks = 0
    await reset(bench, 0, 0)
    await ClockCycles(dut.rclk, 20)
    for step, phase_ps in enumerate((250, 600, 1, 713, 400)):
        # Move the read clock as a delay-code change does, then reset the pointers
        bench.stop_tasks()
        await Timer(5 * WCLK_PS + 123, unit="ps")
        await bench.start_wclk(phase_ps)
        bench.run_tasks()
        await ClockCycles(dut.rclk, 16)
        read_before, cycles = await pulse_clear(bench)
        await ClockCycles(dut.rclk, 30)
        words = bench.read[read_before:]
        low, high = bench.check_stream(words, first_group_after_clear(bench.captured),
                                       f"step {step} to +{phase_ps} ps")
        checks += len(words) + 1
        dut._log.info(f"phase step to +{phase_ps} ps: {len(words)} clean words after the "
                      f"pointer reset, latency {low / 1000:.2f} to {high / 1000:.2f} ns")
    bench.stop_tasks()
    record("restarts_after_phase_step", checks)
