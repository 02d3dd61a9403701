"""Replay of the lane's read burst."""

import sys
from pathlib import Path

import numpy as np

from model.pulse import UI, pad_wave, pulse_response

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import measure  # noqa: E402

READ_TRITS = 126
STEP = UI / 256


def replay_eye(params, trits, instants_s, refs_v, phases, t_first_edge_s, read_trits=READ_TRITS,
               pulse=None):
    """The lane's read eye, rebuilt at the pad by pulse-response superposition.

    trits are the preamble and the read trits in the order sent, the DRAM edge of
    trits[0] starting at t_first_edge_s; instants_s and phases give the lane's
    sampling instant and clock phase of each trit. Noise, jitter and slicer offset
    are off. The eye is taken by measure.read_eye over the last read_trits trits,
    the trit before them supplying only the first one's class.
    """
    trits = np.asarray(trits)
    instants = np.asarray(instants_s, dtype=float)
    phases = np.asarray(phases)
    if trits.ndim != 1 or not trits.size == instants.size == phases.size:
        raise ValueError(f"{trits.size} trits, {instants.size} instants and {phases.size} phases: "
                         "one instant and phase a trit are needed")
    if not 0 < read_trits < trits.size:
        raise ValueError(f"{trits.size} trits hold no preamble before {read_trits} read trits")
    if not np.all(np.isin(trits, (0, 1, 2))):
        raise ValueError("trits must be 0, 1 or 2")
    if not np.all(np.isfinite(instants)) or not np.isfinite(t_first_edge_s):
        raise ValueError("instants and the first edge must be finite")
    pulse = pulse_response(params) if pulse is None else pulse

    # rebuild the pad over the measured trits, one UI of scan each side
    start = trits.size - read_trits - 1
    # keep the grid on the pulse's own grid, whatever the instants
    first = int(np.floor((instants[start] - 2 * UI - t_first_edge_s) / STEP))
    last = int(np.ceil((instants[-1] + 2 * UI - t_first_edge_s) / STEP))
    time = t_first_edge_s + np.arange(first, last + 1) * STEP
    wave = pad_wave(pulse, params.vdd, trits.tolist(), t_first_edge_s, time)
    return measure.read_eye(time, wave, instants[start:], trits[start:], refs_v, phases[start:])
