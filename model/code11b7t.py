"""Right-trapezoid 11B7T code."""

# A codeword is a tuple of seven trits indexed by trit number, (T0, ..., T6).
# T0 goes first on the wire, so codeword trit k is trit k of its group on the
# wire and on a trit bus, and the gearbox needs no reversal.
# In a bit stream each codeword takes 11 bits, B10 first.

BITS = 11
TRITS = 7
IDENTIFIER = (2, 2)

# 3B2T labels, (T1, T0) for B[2:0]
LABELS = {
    0b000: (1, 1),
    0b001: (0, 1),
    0b010: (1, 0),
    0b100: (1, 2),
    0b111: (2, 1),
    0b011: (0, 0),
    0b101: (0, 2),
    0b110: (2, 0),
}
GROUPS = {pair: bits for bits, pair in LABELS.items()}

# A stray identifier in a data place decodes as 110, one bit away from both
# of its neighbours (2,1) = 111 and (1,2) = 100.
STRAY_IDENTIFIER = 0b110

# Gray 2B1T of branch 1, B[10:9] to T6
GRAY_2B1T = {0b00: 0, 0b01: 1, 0b11: 2}
GRAY_1T2B = {trit: bits for bits, trit in GRAY_2B1T.items()}

BRANCH_2 = 0b10

# Place of the identifier for P1 = 0, 1, 2, as the low trit of its pair
IDENTIFIER_PLACE = {2: 4, 1: 2, 0: 0}
PLACE_P1 = {place: p1 for p1, place in IDENTIFIER_PLACE.items()}


def encode(word):
    """Return the codeword (T0..T6) of an 11-bit word."""
    if not 0 <= word < 1 << BITS:
        raise ValueError(f"word {word} is not 11 bits")
    top = word >> 9
    b, c, d = (word >> 6) & 7, (word >> 3) & 7, word & 7
    trits = [0] * TRITS

    if top != BRANCH_2:
        for place, group in ((4, b), (2, c), (0, d)):
            trits[place + 1], trits[place] = LABELS[group]
        trits[6] = GRAY_2B1T[top]
        return tuple(trits)

    p1, p0 = LABELS[b]
    identifier_place = IDENTIFIER_PLACE[p1]
    data_places = [place for place in (4, 2, 0) if place != identifier_place]
    trits[identifier_place + 1], trits[identifier_place] = IDENTIFIER
    for place, group in zip(data_places, (c, d)):
        trits[place + 1], trits[place] = LABELS[group]
    trits[6] = p0
    return tuple(trits)


def is_legal(trits):
    """True when a codeword's pairs are 3B2T labels or one identifier."""
    if len(trits) != TRITS or any(t not in (0, 1, 2) for t in trits):
        return False
    pairs = [(trits[place + 1], trits[place]) for place in (4, 2, 0)]
    identifiers = pairs.count(IDENTIFIER)
    if identifiers > 1:
        return False
    if identifiers == 1 and pairs[0] == IDENTIFIER and trits[6] == 2:
        return False
    return True


def _group(pair):
    return STRAY_IDENTIFIER if pair == IDENTIFIER else GROUPS[pair]


def decode(trits):
    """Return (word, error) for a received codeword (T0..T6).

    error is set for two or three identifiers, and for an identifier at
    T[5:4] with T6 = 2, which would give B the unused label {2,2}. The word
    is still decoded, taking the highest identifier as the real one.
    """
    if len(trits) != TRITS or any(t not in (0, 1, 2) for t in trits):
        raise ValueError(f"not a codeword of trits: {trits!r}")
    pairs = {place: (trits[place + 1], trits[place]) for place in (4, 2, 0)}
    identifiers = [place for place in (4, 2, 0) if pairs[place] == IDENTIFIER]

    if not identifiers:
        top = GRAY_1T2B[trits[6]]
        b, c, d = (GROUPS[pairs[place]] for place in (4, 2, 0))
        return (top << 9) | (b << 6) | (c << 3) | d, False

    identifier_place = identifiers[0]
    p1 = PLACE_P1[identifier_place]
    b = _group((p1, trits[6]))
    c, d = (_group(pairs[place]) for place in (4, 2, 0)
            if place != identifier_place)
    error = len(identifiers) > 1 or (p1, trits[6]) == IDENTIFIER
    return (BRANCH_2 << 9) | (b << 6) | (c << 3) | d, error


# Whole streams

def bits_to_words(bits):
    if len(bits) % BITS:
        raise ValueError(f"{len(bits)} bits is not a whole number of words")
    words = []
    for start in range(0, len(bits), BITS):
        word = 0
        for bit in bits[start:start + BITS]:
            word = (word << 1) | (bit & 1)
        words.append(word)
    return words


def words_to_bits(words):
    return [(word >> shift) & 1 for word in words
            for shift in range(BITS - 1, -1, -1)]


def encode_stream(bits):
    """Bits (a multiple of 11) to trits in wire order."""
    return [trit for word in bits_to_words(bits) for trit in encode(word)]


def decode_stream(trits):
    """Trits in wire order to (bits, decode errors)."""
    if len(trits) % TRITS:
        raise ValueError(f"{len(trits)} trits is not a whole number of codewords")
    words, errors = [], 0
    for start in range(0, len(trits), TRITS):
        word, error = decode(tuple(trits[start:start + TRITS]))
        words.append(word)
        errors += error
    return words_to_bits(words), errors


def compare_stream(sent_bits, received_trits):
    """Decode received trits against the sent bits and count errors."""
    bits, decode_errors = decode_stream(received_trits)
    if len(bits) != len(sent_bits):
        raise ValueError(f"{len(bits)} bits decoded against {len(sent_bits)} sent")
    bit_errors = sum(a != b for a, b in zip(bits, sent_bits))
    word_errors = sum(
        bits[start:start + BITS] != list(sent_bits[start:start + BITS])
        for start in range(0, len(bits), BITS))
    return {"bits": len(bits), "bit_errors": bit_errors,
            "word_errors": word_errors, "decode_errors": decode_errors}


# Single-trit errors

def single_trit_errors(adjacent_only=True):
    """Bits lost by every single-trit error over all 2048 words.

    Returns one row per trit position (T0..T6) with the number of error
    events, the bits they cost after decoding and the decode errors flagged.
    adjacent_only keeps errors to the next level, the likely ones after a
    slicer.
    """
    table = []
    for position in range(TRITS):
        events = lost = flagged = 0
        for word in range(1 << BITS):
            trits = encode(word)
            for wrong in (0, 1, 2):
                if wrong == trits[position]:
                    continue
                if adjacent_only and abs(wrong - trits[position]) != 1:
                    continue
                received = list(trits)
                received[position] = wrong
                decoded, error = decode(tuple(received))
                events += 1
                lost += bin(decoded ^ word).count("1")
                flagged += error
        table.append({"position": position, "events": events,
                      "bits_lost": lost, "flagged": flagged})
    return table


def average_bits_lost(table):
    events = sum(row["events"] for row in table)
    return sum(row["bits_lost"] for row in table) / events
