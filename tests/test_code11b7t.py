"""11B7T code and PRBS tests."""

import itertools

import pytest

from model import code11b7t, prbs


def test_all_patterns_round_trip():
    codewords = set()
    for word in range(2048):
        trits = code11b7t.encode(word)
        assert code11b7t.decode(trits) == (word, False), f"word {word:011b}"
        codewords.add(trits)
    assert len(codewords) == 2048
    print("2048 patterns round-trip, all codewords distinct")


def test_codewords_use_legal_pairs():
    for word in range(2048):
        trits = code11b7t.encode(word)
        pairs = [(trits[place + 1], trits[place]) for place in (4, 2, 0)]
        identifiers = pairs.count(code11b7t.IDENTIFIER)
        branch_2 = word >> 9 == 0b10
        assert identifiers == (1 if branch_2 else 0), f"word {word:011b}"
        for pair in pairs:
            assert pair in code11b7t.GROUPS or pair == code11b7t.IDENTIFIER
        assert code11b7t.is_legal(trits)
    print("every codeword holds 3B2T labels and at most one identifier")


@pytest.mark.parametrize("word, trits", [
    # branch 1, B = 000 000 000 with B[10:9] = 00, 01, 11
    (0b00_000_000_000, (1, 1, 1, 1, 1, 1, 0)),
    (0b01_000_000_000, (1, 1, 1, 1, 1, 1, 1)),
    (0b11_000_000_000, (1, 1, 1, 1, 1, 1, 2)),
    # branch 1, groups 100, 011, 110 at T[5:4], T[3:2], T[1:0]
    (0b00_100_011_110, (0, 2, 0, 0, 2, 1, 0)),
    # branch 2, B[8:6] = 100 is (1,2): identifier at T[3:2], T6 = 2
    (0b10_100_001_010, (0, 1, 2, 2, 1, 0, 2)),
    # branch 2, B[8:6] = 111 is (2,1): identifier at T[5:4], T6 = 1
    (0b10_111_001_010, (0, 1, 1, 0, 2, 2, 1)),
    # branch 2, B[8:6] = 011 is (0,0): identifier at T[1:0], T6 = 0
    (0b10_011_001_010, (2, 2, 0, 1, 1, 0, 0)),
])
def test_labels(word, trits):
    assert code11b7t.encode(word) == trits


def test_two_identifiers_flagged():
    flagged = 0
    for trits in itertools.product((0, 1, 2), repeat=7):
        pairs = [(trits[place + 1], trits[place]) for place in (4, 2, 0)]
        word, error = code11b7t.decode(trits)
        if pairs.count(code11b7t.IDENTIFIER) > 1:
            assert error, f"{trits} not flagged"
            flagged += 1
        assert error == (not code11b7t.is_legal(trits))
    assert code11b7t.decode((2, 2, 2, 2, 1, 1, 0))[1]
    print(f"{flagged} words with two or more identifiers, every one flagged")


def test_single_trit_error_table():
    table = code11b7t.single_trit_errors()
    print()
    print("trit  events  bits lost  per error  flagged")
    for row in table:
        print(f"T{row['position']}    {row['events']:6d}  {row['bits_lost']:9d}"
              f"  {row['bits_lost'] / row['events']:9.3f}  {row['flagged']:7d}")
    average = code11b7t.average_bits_lost(table)
    print(f"average bits lost per adjacent-level trit error: {average:.4f}")
    any_level = code11b7t.average_bits_lost(code11b7t.single_trit_errors(False))
    print(f"average bits lost per trit error of any size: {any_level:.4f}")
    assert all(row["bits_lost"] >= row["events"] for row in table)
    assert 1.0 < average < 3.0


def test_stream_round_trip_and_error_count():
    bits = prbs.prbs_bits(15, 11 * 64, seed=0x1234)
    trits = code11b7t.encode_stream(bits)
    assert len(trits) == 7 * 64
    result = code11b7t.compare_stream(bits, trits)
    assert result == {"bits": 704, "bit_errors": 0, "word_errors": 0,
                      "decode_errors": 0}

    # Move T6 of word 3 by one level
    damaged = list(trits)
    damaged[3 * 7 + 6] = 1 if damaged[3 * 7 + 6] != 1 else 0
    result = code11b7t.compare_stream(bits, damaged)
    assert result["word_errors"] == 1 and result["bit_errors"] >= 1
    print(f"stream of 64 codewords, one trit error: {result}")


def test_stream_rejects_partial_words():
    with pytest.raises(ValueError):
        code11b7t.encode_stream([0] * 12)
    with pytest.raises(ValueError):
        code11b7t.decode_stream([0] * 8)
    with pytest.raises(ValueError):
        code11b7t.decode((0, 1, 3, 0, 0, 0, 0))


@pytest.mark.parametrize("order, length", [(7, 127), (15, 32767)])
def test_prbs_period(order, length):
    assert prbs.period(order) == length
    assert prbs.period(order, seed=0x55) == length
    ones = sum(prbs.prbs_bits(order, length))
    assert ones == (length + 1) // 2
    print(f"PRBS{order}: period {length}, {ones} ones")


def test_prbs31_polynomial():
    generator = prbs.Prbs(31, seed=1)
    bits = generator.bits(200)
    # Every bit obeys b[n] = b[n-28] ^ b[n-31] once the seed has shifted out
    for n in range(31, 200):
        assert bits[n] == bits[n - 28] ^ bits[n - 31]


def test_prbs_seed_checks():
    with pytest.raises(ValueError):
        prbs.Prbs(9)
    with pytest.raises(ValueError):
        prbs.Prbs(7, seed=0)
    assert prbs.prbs_bits(7, 50, seed=3) == prbs.prbs_bits(7, 50, seed=3)
    assert prbs.prbs_bits(7, 50, seed=3) != prbs.prbs_bits(7, 50, seed=5)
