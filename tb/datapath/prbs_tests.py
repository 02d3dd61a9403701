"""PRBS generator and checker against the Python model."""

import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from model.prbs import Prbs
from tally import record

ORDERS = {0: 7, 1: 15, 2: 31}
PERIOD_PS = 2856
WIDTH = 32
LOCK_CYCLES = 4
DROP_CYCLES = 4


def pack(bits):
    return sum(bit << k for k, bit in enumerate(bits))


async def reset(dut):
    cocotb.start_soon(Clock(dut.clk, PERIOD_PS, unit="ps").start())
    for name in ("enable", "gen_order", "clear", "check_order", "valid", "check_bits"):
        getattr(dut, name).value = 0
    dut.rst_n.value = 0
    await Timer(PERIOD_PS // 3, unit="ps")
    dut.rst_n.value = 1
    await FallingEdge(dut.clk)


class Feeder:
    """Drives check_bits from a model stream, one word a cycle."""

    def __init__(self, dut, order, skip):
        self.dut = dut
        self.stream = iter(Prbs(ORDERS[order]))
        for _ in range(skip):
            next(self.stream)

    def take(self, count):
        return [next(self.stream) for _ in range(count)]

    async def word(self, flips=(), valid=True):
        bits = self.take(WIDTH) if valid else [random.getrandbits(1) for _ in range(WIDTH)]
        for position in flips:
            bits[position] ^= 1
        self.dut.valid.value = int(valid)
        self.dut.check_bits.value = pack(bits)
        await RisingEdge(self.dut.clk)
        await ReadOnly()
        state = (int(self.dut.locked.value), int(self.dut.bit_errors.value),
                 int(self.dut.lost.value))
        await FallingEdge(self.dut.clk)
        self.dut.valid.value = 0
        return state


@cocotb.test()
async def generator_matches_model(dut):
    await reset(dut)
    checks = 0
    for order, degree in ORDERS.items():
        dut.gen_order.value = order
        dut.enable.value = 0
        await FallingEdge(dut.clk)
        expected = Prbs(degree).bits(WIDTH * 160)
        words = []
        for index in range(160):
            dut.enable.value = 1
            await RisingEdge(dut.clk)
            await ReadOnly()
            words.append(int(dut.gen_bits.value))
            await FallingEdge(dut.clk)
            # Hold enable low for a cycle now and then
            if index % 37 == 5:
                dut.enable.value = 0
                await RisingEdge(dut.clk)
                await ReadOnly()
                assert int(dut.gen_bits.value) == words[-1], "bits moved with enable low"
                await FallingEdge(dut.clk)
                checks += 1
        for index, word in enumerate(words):
            assert word == pack(expected[WIDTH * index:WIDTH * (index + 1)]), \
                f"PRBS{degree} word {index}: {word:08x}"
        checks += len(words)
        dut._log.info(f"PRBS{degree}: {len(words)} words equal the model")
    record("generator_matches_model", checks)


async def lock(feeder, limit):
    for count in range(1, limit + 1):
        locked, errors, lost = await feeder.word()
        if locked:
            return count, errors, lost
    raise AssertionError(f"no lock within {limit} words")


@cocotb.test()
async def checker_counts_and_relocks(dut):
    await reset(dut)
    checks = 0
    generator = random.Random(3)
    for order, degree in ORDERS.items():
        dut.check_order.value = order
        dut.clear.value = 1
        await FallingEdge(dut.clk)
        dut.clear.value = 0
        feeder = Feeder(dut, order, skip=generator.randrange(1, 5000))

        # Lock from an arbitrary point; the first word fills the history
        words, errors, lost = await lock(feeder, LOCK_CYCLES + 1)
        assert words == LOCK_CYCLES + 1 and errors == 0 and lost == 0, \
            f"PRBS{degree}: locked after {words} words, {errors} errors"
        checks += 1

        # Gaps with garbage on the bits must be ignored
        for index in range(40):
            state = await feeder.word(valid=index % 3 != 2)
        assert state == (1, 0, 0), f"PRBS{degree}: {state} on a clean stream"
        checks += 1

        # One planted error counts once, three more count three
        state = await feeder.word(flips=[generator.randrange(WIDTH)])
        assert state == (1, 1, 0), f"PRBS{degree}: {state} after one planted error"
        for _ in range(3):
            await feeder.word()
            state = await feeder.word(flips=[generator.randrange(WIDTH)])
        assert state == (1, 4, 0), f"PRBS{degree}: {state} after four planted errors"
        checks += 2

        # A burst of wrong bits below the burst level keeps lock
        state = await feeder.word(flips=range(0, WIDTH, 5))
        assert state == (1, 4 + 7, 0), f"PRBS{degree}: {state} after seven errors"
        checks += 1

        # Slip by one bit, each way: lock is lost, then found again from zero
        for slip in ("drop", "repeat"):
            if slip == "drop":
                feeder.take(1)
            else:
                feeder.stream = iter([feeder.take(1)[0]] * 2 + feeder.take(WIDTH * 400))
            history = []
            for _ in range(DROP_CYCLES + LOCK_CYCLES + 4):
                history.append(await feeder.word())
            lost_at = next(i for i, state in enumerate(history) if not state[0])
            # The word that holds the slip may fall below the burst level
            assert lost_at in (DROP_CYCLES - 1, DROP_CYCLES), \
                f"PRBS{degree} {slip}: lock lost on word {lost_at}: {history}"
            relocked_at = next(i for i, state in enumerate(history) if i > lost_at and state[0])
            assert relocked_at <= lost_at + LOCK_CYCLES + 1, \
                f"PRBS{degree} {slip}: relocked on word {relocked_at}"
            assert history[-1] == (1, 0, 1), f"PRBS{degree} {slip}: {history[-1]} after relock"
            state = await feeder.word(flips=[generator.randrange(WIDTH)])
            assert state == (1, 1, 1), f"PRBS{degree} {slip}: {state} after a planted error"
            checks += 4
            dut._log.info(f"PRBS{degree}: slip ({slip}) lost lock on word {lost_at + 1}, "
                          f"relocked on word {relocked_at + 1}")

        # Clear returns to hunting with the counts at zero
        dut.clear.value = 1
        await RisingEdge(dut.clk)
        await ReadOnly()
        assert (int(dut.locked.value), int(dut.bit_errors.value), int(dut.lost.value)) == (0, 0, 0)
        await FallingEdge(dut.clk)
        dut.clear.value = 0
        words, errors, lost = await lock(feeder, LOCK_CYCLES)
        assert words == LOCK_CYCLES and errors == 0 and lost == 0
        checks += 2
        dut._log.info(f"PRBS{degree}: planted errors counted exactly, relocked after slips")
    record("checker_counts_and_relocks", checks)


@cocotb.test()
async def checker_never_locks_on_junk(dut):
    await reset(dut)
    checks = 0
    generator = random.Random(9)
    for order, degree in ORDERS.items():
        dut.check_order.value = order
        for name, source in (("zeros", lambda: 0), ("ones", lambda: (1 << WIDTH) - 1),
                             ("random", lambda: generator.getrandbits(WIDTH)),
                             ("other order", None)):
            if source is None:
                stream = iter(Prbs(ORDERS[(order + 1) % 3]))
                source = lambda: pack([next(stream) for _ in range(WIDTH)])
            dut.clear.value = 1
            await FallingEdge(dut.clk)
            dut.clear.value = 0
            dut.valid.value = 1
            for _ in range(300):
                dut.check_bits.value = source()
                await RisingEdge(dut.clk)
                await ReadOnly()
                assert int(dut.locked.value) == 0, f"PRBS{degree} checker locked on {name}"
                await FallingEdge(dut.clk)
            dut.valid.value = 0
            checks += 1
    dut._log.info("no lock on zeros, ones, random bits or another order")
    record("checker_never_locks_on_junk", checks)


@cocotb.test()
async def error_count_saturates(dut):
    await reset(dut)
    dut.check_order.value = 0
    feeder = Feeder(dut, 0, skip=17)
    await lock(feeder, LOCK_CYCLES + 1)
    assert int(dut.steady_locked.value) == 1
    # Every bit wrong: the normal checker drops lock, the steady one counts on
    for _ in range(2050):
        state = await feeder.word(flips=range(WIDTH))
    assert int(dut.steady_locked.value) == 1
    assert int(dut.steady_errors.value) == 0xFFFF, int(dut.steady_errors.value)
    assert state[0] == 0 and state[2] == 1
    dut._log.info("error count saturates at 65535")
    record("error_count_saturates", 3)
