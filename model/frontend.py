"""Analog front end of one pin for the logic bench."""

import math

import numpy as np
from numpy.lib.stride_tricks import as_strided

from model import stateye
from model.parameters import DELAY_CODES
from model.pulse import UI, pulse_response

NEAR = 64
FAR = 512
ILLEGAL = 9
IDLE_TRIT = 2


class FrontEnd:
    """Slicers, selecting latches and read clock of one pin, trit by trit.

    The pad is rebuilt by pulse-response superposition over the last 512 sent
    trits (jitter applied to the last 64, which hold nearly all of the ISI).
    Slot k is sampled phase_ps + delay_ps[code] + aperture_ps (+ ckb_skew_ps on
    odd slots) after the start of trit k's DRAM edge, by clock phase k % 2, with
    noise_mv rms of Gaussian noise and jitter_ps rms of Gaussian jitter drawn
    for each slot from numpy.random.default_rng(seed).

    A slot can depend on trits sent after it when the sampling edge is late, so
    decisions come out latency trits after their slot (latency is even, so the
    phase of a slot is kept). Before the first call the DRAM idles at trit 2.
    """

    def __init__(self, params, phase_ps, seed, noise_mv=2.0, jitter_ps=1.0, extra_loss_db=0.0):
        if not (math.isfinite(phase_ps) and noise_mv >= 0 and jitter_ps >= 0 and extra_loss_db >= 0):
            raise ValueError("phase_ps must be finite and noise_mv, jitter_ps and extra_loss_db not negative")
        self.params = params
        self.vdd = params.vdd
        self.pulse = pulse_response(params, extra_loss_db)
        self.rng = np.random.default_rng(seed)
        self.noise = noise_mv * 1e-3
        self.jitter = jitter_ps * 1e-12
        self.phase = phase_ps * 1e-12
        self.offsets = np.asarray(params.slicer_offsets_mv).reshape(2, 6) * 1e-3

        # latency covers the latest sampling edge and its jitter
        latest = self.phase + max(params.delay_ps) * 1e-12 + params.aperture_ps * 1e-12 \
            + max(params.ckb_skew_ps, 0.0) * 1e-12 + 8 * self.jitter
        self.lookahead = max(0, math.ceil(latest / UI))
        self.latency = self.lookahead + self.lookahead % 2
        self.window = FAR + self.lookahead + 1
        self.near_lags = UI * np.arange(NEAR, -self.lookahead - 1, -1)
        self.far_lags = UI * np.arange(FAR, NEAR, -1)

        # history holds trit - 2, the source swing below vdd in half-vdd steps
        self.history = np.zeros(self.latency + FAR)
        self.sent = 0
        self.previous = (1, 1)
        self._far = {}
        self._centre = None

    def sample_s(self, delay_code, odd=False):
        """Sampling time of a slot after the start of its trit's DRAM edge, without jitter."""
        params = self.params
        return self.phase + (params.delay_ps[delay_code] + params.aperture_ps
                             + (params.ckb_skew_ps if odd else 0.0)) * 1e-12

    def _far_cursors(self, delay_code):
        if delay_code not in self._far:
            self._far[delay_code] = np.array([self.pulse.at(self.sample_s(delay_code, odd) + self.far_lags)
                                              for odd in (False, True)])
        return self._far[delay_code]

    def pad_samples(self, trits, delay_code, jitter=None):
        """Pad volts at the slots decided by this call (noise not added); advances the history."""
        count = trits.size
        buffer = np.concatenate((self.history, trits - IDLE_TRIT))
        stride = buffer.strides[0]
        near_start = FAR - NEAR
        windows = as_strided(buffer[near_start:], (count, self.window - near_start), (stride, stride))
        first_slot = self.sent - self.latency
        odd = (first_slot + np.arange(count)) % 2

        # near trits with jitter, far trits at the mean instant
        base = np.array([self.sample_s(delay_code, False), self.sample_s(delay_code, True)])[odd]
        if jitter is not None:
            base = base + jitter
        near = self.pulse.at(base[:, None] + self.near_lags[None, :])
        swing = np.einsum("ij,ij->i", windows, near)
        far = self._far_cursors(delay_code)
        reach = buffer[:count + FAR - NEAR - 1]
        swing += np.where(odd == 1, np.correlate(reach, far[1]), np.correlate(reach, far[0]))

        self.history = buffer[-self.history.size:]
        self.sent += count
        return self.vdd + self.vdd / 2 * swing, odd

    def decide(self, trits, delay_code, vref_volts):
        """One decided trit (0, 1, 2, or 9 for the illegal pair) a sent trit, latency trits late."""
        trits = np.asarray(trits)
        if trits.ndim != 1 or trits.dtype.kind not in "iu" or (trits.size and (trits.min() < 0 or trits.max() > 2)):
            raise ValueError(f"trits must be a list of 0, 1 and 2, got {trits!r}")
        if isinstance(delay_code, bool) or int(delay_code) != delay_code or not 0 <= delay_code < DELAY_CODES:
            raise ValueError(f"delay code {delay_code!r} is not in 0..{DELAY_CODES - 1}")
        refs = np.asarray(vref_volts, dtype=float)
        if refs.shape != (6,) or not np.all(np.isfinite(refs)):
            raise ValueError(f"six finite references are needed, got {vref_volts!r}")
        count = trits.size
        if count == 0:
            return np.zeros(0, dtype=int)

        # sample the pad
        jitter = self.rng.normal(0.0, 1.0, count) * self.jitter
        noise = self.rng.normal(0.0, 1.0, count) * self.noise
        v, odd = self.pad_samples(trits.astype(float), int(delay_code), jitter)
        v = v + noise

        # slice against each phase's references and offsets
        high = v[:, None] > refs[None, :] + self.offsets[odd]
        lower = high[:, 0::2].tolist()
        upper = high[:, 1::2].tolist()

        # select by the other phase's last pair; the illegal pair 10 enables classes 0 and 2,
        # and a set stack wins over a reset stack in rx_select, so the enabled slicers are ORed
        decided = np.empty(count, dtype=int)
        prev1, prev0 = self.previous
        for slot in range(count):
            if prev1 and not prev0:
                t0 = lower[slot][0] or lower[slot][2]
                t1 = upper[slot][0] or upper[slot][2]
            else:
                t0 = lower[slot][prev1 + prev0]
                t1 = upper[slot][prev1 + prev0]
            decided[slot] = ILLEGAL if t1 and not t0 else t1 + t0
            prev1, prev0 = t1, t0
        self.previous = (prev1, prev0)
        return decided

    def eye_centre_ps(self):
        """Sampling time after the DRAM edge start, modulo one UI, at the centre of the noiseless eye."""
        if self._centre is None:
            self._centre = (stateye.eye_centre(self.pulse, self.vdd) % UI) * 1e12
        return self._centre

    def ideal_vrefs(self, sample_ps=None):
        """Six references at the centre of each class gap at a sampling time (the eye centre by default)."""
        sample = self.eye_centre_ps() if sample_ps is None else sample_ps
        t = stateye.lift(self.pulse, sample * 1e-12)
        return stateye.ideal_thresholds(self.pulse, self.vdd, t).tolist()
