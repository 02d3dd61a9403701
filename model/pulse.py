"""Read-path pulse response at our pad."""

import functools
from dataclasses import dataclass

import numpy as np

from channel import model as channel_model

UI = 1 / 11.2e9
NYQUIST = 5.6e9
STEPS_PER_UI = 256
SPAN_UI = 512
DRAM_OHMS = 40.0
DRAM_EDGE = 25e-12


@dataclass(frozen=True)
class PulseResponse:
    """Pad volts for a 1 V, 1 UI pulse of the bench DRAM source, from the start of its first edge.

    values[i] is the response at i * dt. Outside the stored span the response is taken as zero.
    dc is the settled gain of the path (pad step over source step).
    """

    dt: float
    values: np.ndarray
    dc: float

    @property
    def span(self):
        return self.dt * (self.values.size - 1)

    def at(self, t):
        position = np.asarray(t, dtype=float) / self.dt
        index = np.floor(position)
        inside = (index >= 0) & (index < self.values.size - 1)
        index = np.where(inside, index, 0).astype(np.intp)
        fraction = position - index
        values = self.values[index] * (1 - fraction) + self.values[index + 1] * fraction
        return np.where(inside, values, 0.0)

    def cursors(self, t, first, last):
        """Responses at t + j UI for j = first..last (j = 0 is the main cursor)."""
        return self.at(t + np.arange(first, last + 1) * UI)

    def peak(self):
        index = int(np.argmax(self.values))
        return index * self.dt, float(self.values[index])


def extra_loss(freqs, loss_db):
    """First-order low-pass with loss_db at 5.6 GHz and no loss at DC.

    The corner sits at 5.6 GHz / sqrt(10^(loss/10) - 1), 0.56 GHz for 20 dB.
    """
    freqs = np.asarray(freqs, dtype=float)
    if loss_db < 0:
        raise ValueError(f"extra loss {loss_db} dB is negative")
    if loss_db == 0:
        return np.ones_like(freqs, dtype=complex)
    corner = NYQUIST / np.sqrt(10 ** (loss_db / 10) - 1)
    return 1 / (1 + 1j * freqs / corner)


@functools.lru_cache(maxsize=1)
def _network():
    return channel_model.network()


@functools.lru_cache(maxsize=16)
def _pulse(term_ohms, pad_farads, extra_loss_db, steps_per_ui, edge):
    net = _network()
    dt = UI / steps_per_ui
    period = 1 / (net.f[1] - net.f[0])
    count = steps_per_ui * int(period / UI)
    freqs = np.fft.rfftfreq(count, dt)

    # load: termination in parallel with our pad capacitance, on the channel's own grid
    load = term_ohms / (1 + 2j * np.pi * net.f * term_ohms * pad_farads)
    gain = channel_model.transfer(freqs, r_source=DRAM_OHMS, r_load=load, net=net, source="b")
    gain = gain * extra_loss(freqs, extra_loss_db)

    # spectrum of a 1 UI pulse with linear edges
    omega = 2 * np.pi * freqs
    with np.errstate(divide="ignore", invalid="ignore"):
        pulse = (1 - np.exp(-1j * omega * UI)) / (1j * omega)
    pulse[0] = UI
    pulse *= np.sinc(freqs * edge) * np.exp(-1j * omega * edge / 2)

    values = np.fft.irfft(gain * pulse, count) / dt
    values = values[: SPAN_UI * steps_per_ui + 1].copy()
    values.setflags(write=False)
    return PulseResponse(dt, values, float(np.real(gain[0])))


def pulse_response(params, extra_loss_db=0.0, steps_per_ui=STEPS_PER_UI):
    """The pulse response of the read path for one corner's parameters."""
    if steps_per_ui < 64:
        raise ValueError(f"{steps_per_ui} steps a UI is coarser than UI/64")
    return _pulse(float(params.term_ohms), float(params.pad_farads), float(extra_loss_db),
                  int(steps_per_ui), DRAM_EDGE)


def settled_levels(params, pulse=None):
    """Pad levels for trits 0, 1, 2 held long: vdd + (trit - 2) vdd/2 times the path's DC gain.

    The termination pulls to VDDQ, so superposition runs on the source's swing below vdd.
    """
    pulse = pulse_response(params) if pulse is None else pulse
    return [params.vdd + (trit - 2) * params.vdd / 2 * pulse.dc for trit in range(3)]


def pad_wave(pulse, vdd, trits, t_first, time):
    """Pad voltage at the given times for trits sent one a UI from t_first, the DRAM idle at vdd."""
    time = np.asarray(time, dtype=float)
    wave = np.full(time.shape, float(vdd))
    for index, trit in enumerate(trits):
        if trit != 2:
            wave += (trit - 2) * vdd / 2 * pulse.at(time - t_first - index * UI)
    return wave
