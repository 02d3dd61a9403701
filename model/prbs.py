"""PRBS bit generators."""

TAPS = {7: (7, 6), 15: (15, 14), 31: (31, 28)}


class Prbs:
    """Fibonacci LFSR for x^n + x^m + 1, one bit a step.

    The output bit is the feedback bit, which is also shifted in, so a
    checker fed with the stream can seed itself from any n received bits.
    """

    def __init__(self, order, seed=None):
        if order not in TAPS:
            raise ValueError(f"no PRBS{order}, choose one of {sorted(TAPS)}")
        self.order = order
        self.mask = (1 << order) - 1
        state = self.mask if seed is None else seed & self.mask
        if state == 0:
            raise ValueError("an all-zero seed locks the LFSR")
        self.state = state

    def next_bit(self):
        high, low = TAPS[self.order]
        bit = ((self.state >> (high - 1)) ^ (self.state >> (low - 1))) & 1
        self.state = ((self.state << 1) | bit) & self.mask
        return bit

    def bits(self, count):
        return [self.next_bit() for _ in range(count)]

    def __iter__(self):
        while True:
            yield self.next_bit()


def prbs_bits(order, count, seed=None):
    return Prbs(order, seed).bits(count)


def period(order, seed=None):
    generator = Prbs(order, seed)
    start = generator.state
    steps = 0
    while True:
        generator.next_bit()
        steps += 1
        if generator.state == start:
            return steps
