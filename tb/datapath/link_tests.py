"""tx_datapath into rx_datapath: alignment by slipping, then error counts."""

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge, Timer

from model import code11b7t
from model.prbs import Prbs
from tally import record

ORDERS = {0: 7, 1: 15, 2: 31}
PERIOD_PS = 2856
WAIT_CYCLES = 24
PAIRS = {0b00: 0, 0b01: 1, 0b11: 2}
THERMOMETER = {0: 0b00, 1: 0b01, 2: 0b11}


async def start(dut, order, delay):
    await Timer(1, unit="ps")
    for name in ("enable", "flip", "clear", "slip"):
        getattr(dut, name).value = 0
    dut.order.value = order
    dut.delay.value = delay
    dut.rst_n.value = 0
    await Timer(PERIOD_PS, unit="ps")
    dut.rst_n.value = 1
    await FallingEdge(dut.clk)
    dut.enable.value = 1


def status(dut):
    return (int(dut.locked.value), int(dut.bit_errors.value),
            int(dut.decode_errors.value), int(dut.lost.value))


async def align(dut):
    """Slip one trit at a time until the checker locks; return the slips."""
    for slips in range(8):
        await ClockCycles(dut.clk, WAIT_CYCLES)
        await ReadOnly()
        if int(dut.locked.value):
            return slips
        await FallingEdge(dut.clk)
        dut.slip.value = 1
        await FallingEdge(dut.clk)
        dut.slip.value = 0
    raise AssertionError("no lock after seven slips")


async def plant(dut, delay, changes):
    """Change trits of the codeword that starts a frame; return its cost."""
    while True:
        await FallingEdge(dut.clk)
        if int(dut.valid.value) and int(dut.frame.value):
            break
    word = int(dut.received_clean.value)
    trits = [PAIRS[(word >> (2 * (delay + k))) & 3] for k in range(7)]
    changed = list(trits)
    for place, value in changes.items():
        changed[place] = (trits[place] + 1) % 3 if value is None else value
    flip = 0
    for k in range(7):
        flip |= (THERMOMETER[trits[k]] ^ THERMOMETER[changed[k]]) << (2 * (delay + k))
    dut.flip.value = flip
    await FallingEdge(dut.clk)
    dut.flip.value = 0
    sent, _ = code11b7t.decode(tuple(trits))
    got, error = code11b7t.decode(tuple(changed))
    return bin(sent ^ got).count("1"), int(error)


@cocotb.test()
async def sent_trits_are_coded_prbs(dut):
    """The transmit path sends the model's codewords of the model's PRBS."""
    checks = 0
    Clock(dut.clk, PERIOD_PS, unit="ps").start()
    for order, degree in ORDERS.items():
        await start(dut, order, 0)
        trits, frames = [], []
        for cycle in range(30):
            await RisingEdge(dut.clk)
            await ReadOnly()
            word = int(dut.sent.value)
            if int(dut.valid.value):
                frames.append(int(dut.frame.value))
                trits += [PAIRS[(word >> (2 * k)) & 3] for k in range(32)]
            await FallingEdge(dut.clk)
        whole = len(trits) // 7 * 7
        bits, errors = code11b7t.decode_stream(trits[:whole])
        expected = Prbs(degree).bits(len(bits))
        assert errors == 0 and bits == expected, f"PRBS{degree}: sent trits differ from the model"
        assert frames[:8] == [1, 0, 0, 0, 0, 0, 0, 1], f"frame marks {frames[:8]}"
        checks += 2
        dut._log.info(f"PRBS{degree}: {len(trits)} sent trits decode to the model's "
                      f"{len(bits)} bits")
    record("sent_trits_are_coded_prbs", checks)


@cocotb.test()
async def locks_after_slipping(dut):
    Clock(dut.clk, PERIOD_PS, unit="ps").start()
    checks = 0
    for order, degree in ORDERS.items():
        needed = {}
        for delay in (0, 1, 2, 3, 4, 5, 6, 13, 31):
            await start(dut, order, delay)
            slips = await align(dut)
            needed[delay] = slips
            await ClockCycles(dut.clk, 60)
            await ReadOnly()
            assert status(dut) == (1, 0, 0, 0), f"PRBS{degree} delay {delay}: {status(dut)}"
            checks += 1
        # Each trit of delay needs one more slip, modulo seven
        assert all(slips == delay % 7 for delay, slips in needed.items()), f"slips {needed}"
        checks += 1
        dut._log.info(f"PRBS{degree}: locked at every delay, slips by delay {needed}")

        # Wrong trits in one codeword cost exactly what the model says
        await start(dut, order, 3)
        await align(dut)
        bits = flagged = 0
        for changes in ({3: None}, {4: 2, 5: 2, 2: 2, 3: 2}, {6: None}):
            cost = await plant(dut, 3, changes)
            bits += cost[0]
            flagged += cost[1]
            await ClockCycles(dut.clk, 10)
            await ReadOnly()
            assert status(dut) == (1, bits, flagged, 0), \
                f"PRBS{degree} {changes}: {status(dut)}, model {bits} bits, {flagged} flagged"
            checks += 1
            dut._log.info(f"PRBS{degree}: codeword changed at {sorted(changes)} costs "
                          f"{cost[0]} bits and {cost[1]} flagged words, as the model")

        # A slip after lock loses it, and six more find it again
        await FallingEdge(dut.clk)
        dut.slip.value = 1
        await FallingEdge(dut.clk)
        dut.slip.value = 0
        slips = await align(dut)
        await ClockCycles(dut.clk, 40)
        await ReadOnly()
        assert slips == 6 and status(dut) == (1, 0, 0, 1), \
            f"PRBS{degree}: {slips} slips, {status(dut)} after relock"
        checks += 1

        # Pauses of the transmit path move nothing
        for cycle in range(60):
            await FallingEdge(dut.clk)
            dut.enable.value = int(cycle % 5 != 3)
        dut.enable.value = 1
        await ClockCycles(dut.clk, 10)
        await ReadOnly()
        assert status(dut) == (1, 0, 0, 1), f"PRBS{degree}: {status(dut)} after pauses"
        checks += 1
        dut._log.info(f"PRBS{degree}: counts after one wrong trit, a slip and pauses checked")
    record("locks_after_slipping", checks)
