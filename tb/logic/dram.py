"""Bench DRAM and model front ends of the logic bench."""

import numpy as np

from model.code11b7t import encode
from model.frontend import FrontEnd
from model.parameters import BlockParameters
from model.prbs import Prbs

UI_PS = 1e12 / 11.2e9
TRITS_PER_WORD = 32
ORDERS = {0: 7, 1: 15, 2: 31}

PATTERN_IDLE = 0
PATTERN_NRZ = 1
PATTERN_PAM3 = 2

# thermometer pair of each decided trit, 9 being the illegal pair 10
PAIRS = np.zeros(10, dtype=np.uint8)
PAIRS[[0, 1, 2, 9]] = [0b00, 0b01, 0b11, 0b10]


class Dram:
    """Far-end source: idle trit 2, NRZ PRBS on the outer levels, or 11B7T-coded PRBS."""

    def __init__(self, select=1, seed=None):
        if select not in ORDERS:
            raise ValueError(f"PRBS select {select} is not one of {sorted(ORDERS)}")
        self.nrz = Prbs(ORDERS[select], seed)
        self.pam3 = Prbs(ORDERS[select], seed)
        self.queue = []

    def trits(self, pattern, count):
        if pattern == PATTERN_IDLE:
            return np.full(count, 2, dtype=np.int8)
        if pattern == PATTERN_NRZ:
            return np.array([2 * self.nrz.next_bit() for _ in range(count)], dtype=np.int8)
        if pattern == PATTERN_PAM3:
            while len(self.queue) < count:
                word = 0
                for _ in range(11):
                    word = (word << 1) | self.pam3.next_bit()
                self.queue.extend(encode(word))
            out, self.queue = self.queue[:count], self.queue[count:]
            return np.array(out, dtype=np.int8)
        raise ValueError(f"pattern request {pattern} is not 0, 1 or 2")


def vref_volts(params, tap_codes):
    """Reference volts of six tap codes: lower codes from tap 4, upper from tap 32."""
    return [params.tap_volts[code + (32 if r % 2 else 4)] for r, code in enumerate(tap_codes)]


def delay_index(coarse, fine):
    """Delay order of a code: nine steps a coarse stage, fine codes above 8 as 8."""
    return 9 * coarse + min(fine, 8)


def unpack_codes(value, pins):
    """Split the codes bus into (delay code index, coarse, fine, six tap codes) a pin."""
    out = []
    for p in range(pins):
        field = (value >> (38 * p)) & ((1 << 38) - 1)
        taps = [(field >> (5 * r)) & 31 for r in range(6)]
        coarse, fine = (field >> 34) & 15, (field >> 30) & 15
        out.append((delay_index(coarse, fine), coarse, fine, taps))
    return out


class Pin:
    """One pin: its model front end and the words on their way to the RTL."""

    def __init__(self, params, phase_ps, seed, extra_loss_db=0.0, skew_trits=0):
        self.params = params
        self.front = FrontEnd(params, phase_ps, seed, extra_loss_db=extra_loss_db)
        self.pending = np.full(skew_trits, 2, dtype=np.int64)

    def words(self, trits, delay_code, tap_codes):
        """Decide the trits and return whole 64-bit words as bit arrays."""
        decided = self.front.decide(trits, delay_code, vref_volts(self.params, tap_codes))
        stream = np.concatenate((self.pending, decided))
        whole = stream.size - stream.size % TRITS_PER_WORD
        self.pending = stream[whole:]
        pairs = PAIRS[stream[:whole]]
        bits = np.stack((pairs & 1, pairs >> 1), axis=1).reshape(-1, 2 * TRITS_PER_WORD)
        return bits


def load_params(source):
    """Parameters from a JSON text or file, or the nominal set of a corner name."""
    if isinstance(source, BlockParameters):
        return source
    if isinstance(source, str) and not source.lstrip().startswith("{") and "/" not in source \
            and not source.endswith(".json"):
        return BlockParameters.nominal(source)
    return BlockParameters.from_json(source)
