"""11B7T encoder and decoder against the Python model."""

import itertools

import cocotb
from cocotb.triggers import Timer

from model import code11b7t
from tally import record

THERMOMETER = {0: 0b00, 1: 0b01, 2: 0b11}
TRIT_OF_PAIR = {0b00: 0, 0b01: 1, 0b11: 2, 0b10: 1}


def pack(trits):
    return sum(THERMOMETER[trit] << (2 * k) for k, trit in enumerate(trits))


@cocotb.test()
async def all_words_round_trip(dut):
    checks = patterns = 0
    codewords = set()
    for word in range(2048):
        dut.bits.value = word
        await Timer(1, unit="ps")
        trits = int(dut.trits.value)
        assert trits == pack(code11b7t.encode(word)), \
            f"word {word:011b}: encoder gives {trits:014b}"
        assert int(dut.round_bits.value) == word and int(dut.round_error.value) == 0, \
            f"word {word:011b}: decoder gives {int(dut.round_bits.value):011b}"
        codewords.add(trits)
        checks += 2
        patterns += 1
        if (word + 1) % 512 == 0:
            dut._log.info(f"{word + 1} of 2048 words round-trip")
    assert len(codewords) == 2048, "two words share a codeword"
    record("all_words_round_trip", checks + 1, roundtrip_patterns=patterns)


@cocotb.test()
async def every_trit_word_decodes(dut):
    checks = flagged = 0
    for index, pairs in enumerate(itertools.product((0b00, 0b01, 0b11, 0b10), repeat=7)):
        received = sum(pair << (2 * k) for k, pair in enumerate(pairs))
        clean = tuple(TRIT_OF_PAIR[pair] for pair in pairs)
        word, error = code11b7t.decode(clean)
        error = error or 0b10 in pairs
        dut.received.value = received
        await Timer(1, unit="ps")
        assert int(dut.decoded.value) == word and int(dut.error.value) == error, \
            (f"trits {clean} pairs {pairs}: decoder gives {int(dut.decoded.value):011b} "
             f"error {int(dut.error.value)}, model {word:011b} error {int(error)}")
        checks += 1
        flagged += error
        if (index + 1) % 4096 == 0:
            dut._log.info(f"{index + 1} of 16384 seven-pair words decoded")
    record("every_trit_word_decodes", checks)
    dut._log.info(f"{flagged} words flagged")


@cocotb.test()
async def two_identifiers_flagged(dut):
    checks = 0
    generator = __import__("random").Random(5)
    for places in ((4, 2), (4, 0), (2, 0), (4, 2, 0)):
        for _ in range(20):
            trits = [generator.choice((0, 1, 2)) for _ in range(7)]
            for place in places:
                trits[place] = trits[place + 1] = 2
            dut.received.value = pack(trits)
            await Timer(1, unit="ps")
            assert int(dut.error.value) == 1, f"two identifiers in {trits} not flagged"
            checks += 1
    # One identifier at T[1:0] is a legal codeword
    dut.received.value = pack(code11b7t.encode(0b10_011_001_010))
    await Timer(1, unit="ps")
    assert int(dut.error.value) == 0 and int(dut.decoded.value) == 0b10_011_001_010
    record("two_identifiers_flagged", checks + 1)
