# Slicer offset and aperture searches

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import spice  # noqa: E402
from spice import SimulationError  # noqa: E402

CLOCK_PERIOD = 178.57e-12
CLOCK_EDGE = 20e-12
CLOCK_OHMS = 50.0
SLICERS_PER_SELECT = 6
SIGMA_ONE_FIN = 0.010

# offset search: input minus reference, bisected over a window
OFFSET_WINDOW = 0.0256
OFFSET_STEPS = 10
OFFSET_RESOLUTION = 0.1e-3
OFFSET_CLOCK_DELAY = 10e-12
OFFSET_STOP = 110e-12

# aperture search: step centre time, bisected over a window around the ck edge
APERTURE_LEVELS = (0.55, 0.75, 0.90)
APERTURE_STEP = 0.020
APERTURE_EDGE = 10e-12
APERTURE_CLOCK_DELAY = 60e-12
APERTURE_WINDOW = (20e-12, 130e-12)
APERTURE_STEPS = 11
APERTURE_RESOLUTION = 0.1e-12
APERTURE_STOP = 160e-12

TRIAL = re.compile(r"^trial\b(.*)$", re.M)


def log(message):
    print(f"[slicer] {message}", flush=True)


# Mismatch draws

def input_pair_fins(netlist_text):
    """Fin count of the input pair of rx_slicer, read from the devices that take dvt_in and dvt_ref."""
    body = re.search(r"(?ims)^\.subckt\s+rx_slicer\b(.*?)^\.ends", netlist_text)
    if not body:
        raise SimulationError("the netlist holds no rx_slicer")
    fins = []
    for name in ("dvt_in", "dvt_ref"):
        device = re.search(rf"(?im)^n\S*\s.*\bdelvtrand\s*=\s*\{{\s*{name}\s*\}}.*$", body[1])
        if not device:
            raise SimulationError(f"rx_slicer has no device with delvtrand={{{name}}}")
        count = re.search(r"(?i)\bnfin\s*=\s*(\d+)", device[0])
        if not count:
            raise SimulationError(f"the {name} device of rx_slicer gives no nfin")
        fins.append(int(count[1]))
    if fins[0] != fins[1]:
        raise SimulationError(f"the rx_slicer input pair has unequal fins {fins}")
    return fins[0]


def draw(seed, sigma):
    """Threshold shifts (dvt_in, dvt_ref) in volts of one seed, one normal draw a device."""
    shifts = np.random.default_rng(seed).normal(0.0, sigma, 2)
    return float(shifts[0]), float(shifts[1])


def threshold_shifts(corner, seeds, sigma_one_fin=SIGMA_ONE_FIN):
    """(dvt_in, dvt_ref) in volts for each seed, with sigma_one_fin / sqrt(nfin) of the corner's
    rx_slicer input pair."""
    sigma = sigma_one_fin / math.sqrt(input_pair_fins(Path(corner["netlist"]).read_text()))
    return [draw(seed, sigma) for seed in seeds]


def three_sigma(values):
    """(mean, sigma, |mean| + 3 sigma) of a sample, sigma with n - 1."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise ValueError(f"a 3-sigma figure needs at least two values, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise ValueError("a value is not finite")
    mean = float(values.mean())
    sigma = float(values.std(ddof=1))
    return mean, sigma, abs(mean) + 3 * sigma


# Search log

def read_trials(text, count, steps):
    """Every slicer's trials from a search log, as {slicer: [(x, d), ...]} in step order.

    A log line reads 'trial SLICER STEP X D'. A garbled line, a missing or repeated
    step, or a slicer out of range raises."""
    trials = {slicer: {} for slicer in range(count)}
    for match in TRIAL.finditer(text):
        words = match[1].split()
        try:
            slicer, step, x, d = int(words[0]), int(words[1]), float(words[2]), float(words[3])
        except (IndexError, ValueError):
            raise SimulationError(f"garbled trial line: {match[0].strip()!r}") from None
        if len(words) != 4 or not (math.isfinite(x) and math.isfinite(d)):
            raise SimulationError(f"garbled trial line: {match[0].strip()!r}")
        if slicer not in trials or not 0 <= step < steps or step in trials[slicer]:
            raise SimulationError(f"unexpected trial line: {match[0].strip()!r}")
        trials[slicer][step] = (x, d)
    for slicer, found in trials.items():
        if len(found) != steps:
            raise SimulationError(f"slicer {slicer} has {len(found)} of {steps} trials in the log")
    return {slicer: [found[step] for step in range(steps)] for slicer, found in trials.items()}


def boundary(trials, resolution):
    """The boundary of a monotonic search: the midpoint between the highest x flagged False
    and the lowest flagged True. trials are (x, flag). Raises unless both sides were seen,
    every False lies below every True, and the two are within resolution."""
    below = [x for x, flag in trials if not flag]
    above = [x for x, flag in trials if flag]
    if not below or not above:
        side = "above" if not below else "below"
        raise SimulationError(f"every trial fell {side} the boundary, so it lies outside the search window")
    low, high = max(below), min(above)
    if low >= high:
        raise SimulationError(f"the decisions are not monotonic: {low:.6g} is below and {high:.6g} above the boundary")
    if high - low > resolution:
        raise SimulationError(f"the search ended with a bracket of {high - low:.4g}, wider than {resolution:.4g}")
    return (low + high) / 2


def bisect(flag, window, steps):
    """The trials (x, flag(x)) of the bisection that the decks run, for checking the reading of its log."""
    low, high = window
    trials = []
    for _ in range(steps):
        middle = (low + high) / 2
        above = bool(flag(middle))
        trials.append((middle, above))
        if above:
            high = middle
        else:
            low = middle
    return trials


# Decks

def _format(value):
    return f"{value:.9g}"


def _slicer_lines(index, group, level, source):
    return [
        f"* slicer {index} on the pad and its reference",
        f"Vin{index} inraw{index} 0 {source}",
        f"Rin{index} inraw{index} in{index} 20",
        f"Cpad{index} in{index} 0 200f",
        f"Vref{index} refraw{index} 0 dc {_format(level)}",
        f"Rref{index} refraw{index} ref{index} 1k",
        f"Cref{index} ref{index} 0 {{1p*cscale}}",
        f"X{index} in{index} ref{index} ck{group} op{index} on{index} vs 0 rx_slicer",
        f"Cop{index} op{index} 0 {{0.15f*wire_scale*cscale}}",
        f"Con{index} on{index} 0 {{0.15f*wire_scale*cscale}}",
    ]


def _select_lines(group, members):
    pins = []
    for position in range(SLICERS_PER_SELECT):
        pins += [f"op{members[position]}", f"on{members[position]}"] if position < len(members) else ["0", "0"]
    return [f"Rck{group} ckraw ck{group} {CLOCK_OHMS:g}",
            f"Xsel{group} {' '.join(pins)} 0 0 ck{group} t1_{group} t0_{group} vs 0 rx_select"]


def _bench(title, corner, levels, sources, clock_delay):
    """Slicers at their reference levels, six to a selecting latch on class 0, clock through 50 ohm."""
    lines = [f"* {title} at {corner['corner']}",
             f'.include "{corner["header"]}"',
             f'.include "{corner["netlist"]}"',
             "",
             "* supply and 5.6 GHz clock, 20 ps edges",
             "Vs vs 0 {vdd}",
             f"Vck ckraw 0 pulse(0 {{vdd}} {_format(clock_delay)} {_format(CLOCK_EDGE)} {_format(CLOCK_EDGE)} "
             f"{_format(CLOCK_PERIOD / 2 - CLOCK_EDGE)} {_format(CLOCK_PERIOD)})",
             ""]
    for group in range(0, len(levels), SLICERS_PER_SELECT):
        members = list(range(group, min(group + SLICERS_PER_SELECT, len(levels))))
        number = group // SLICERS_PER_SELECT
        lines += [f"* selecting latch {number}, previous trit 0"] + _select_lines(number, members)
        for index in members:
            lines += _slicer_lines(index, number, levels[index], sources[index])
        lines.append("")
    return lines


def offset_deck(corner, slicers):
    """Bisect v(in) - v(ref) of six slicers at a time, one decision from reset per trial.

    The slicers take each group of seeds in turn by alter, so every seed runs in one
    ngspice process on one small circuit."""
    width = min(SLICERS_PER_SELECT, len(slicers))
    lines = _bench("slicer offset search", corner, [level for level, _, _ in slicers[:width]],
                   [f"dc {_format(level)}" for level, _, _ in slicers[:width]], OFFSET_CLOCK_DELAY)
    lines += [".control"]
    for first in range(0, len(slicers), width):
        group = list(enumerate(slicers[first:first + width], start=first))
        lines += [f"* seeds of slicers {first} to {group[-1][0]}"]
        for position, (_, (level, dvt_in, dvt_ref)) in enumerate(group):
            lines += [f"alter @n.x{position}.n2[delvtrand] = {_format(dvt_in)}",
                      f"alter @n.x{position}.n3[delvtrand] = {_format(dvt_ref)}",
                      f"alter vref{position} dc = {_format(level)}"]
        # unitvec(1) is a scalar, which cannot be indexed
        lines += [f"let low = unitvec({max(width, 2)})*{-OFFSET_WINDOW:g}",
                  f"let high = unitvec({max(width, 2)})*{OFFSET_WINDOW:g}",
                  "let step = 0",
                  f"while step < {OFFSET_STEPS}",
                  "  let middle = (low + high)/2"]
        for position, (_, (level, _, _)) in enumerate(group):
            lines += [f"  let x = {_format(level)} + middle[{position}]",
                      f"  alter vin{position} dc = $&x"]
        lines += [f"  tran 0.5p {_format(OFFSET_STOP)} 0 1p",
                  "  let last = length(time) - 1"]
        for position, (index, _) in enumerate(group):
            lines += [f"  let d = v(x{position}.xn)[last] - v(x{position}.xp)[last]",
                      f"  let xu = 1e6*middle[{position}]",
                      "  let dm = 1e3*d",
                      f'  echo "trial {index} $&step $&xu $&dm"',
                      "  if d gt 0",
                      f"    let high[{position}] = middle[{position}]",
                      "  else",
                      f"    let low[{position}] = middle[{position}]",
                      "  end"]
        lines += ["  destroy all",
                  "  let step = step + 1",
                  "end"]
    lines += ['echo "run_done"',
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def read_offsets(text, slicers, vdd):
    """Offsets in volts from an offset search log, one for each slicer."""
    found = read_trials(text, len(slicers), OFFSET_STEPS)
    offsets = []
    for index in range(len(slicers)):
        trials = [(1e-6 * x_uv, d_mv > 0) for x_uv, d_mv in found[index]]
        offset = boundary(trials, OFFSET_RESOLUTION)
        farthest = max(found[index], key=lambda trial: abs(1e-6 * trial[0] - offset))
        if abs(farthest[1]) < 0.5e3 * vdd:
            raise SimulationError(f"slicer {index} never resolved: {farthest[1]:.3g} mV at {farthest[0]:.4g} uV overdrive")
        offsets.append(offset)
    return offsets


def offsets(corner, folder, seeds, levels_v, sigma_one_fin=SIGMA_ONE_FIN, minutes=30):
    """Input-referred offset in mV of one slicer for each seed, each at its own reference level.

    The slicer decides high when v(in) > v(ref) + offset. Seed s shifts the thresholds of
    the input pair by numpy.random.default_rng(s).normal(0, sigma, 2) volts (in, ref), with
    sigma = sigma_one_fin / sqrt(nfin). A positive delvtrand lowers the threshold, so a
    positive shift on the in device gives a negative offset."""
    seeds = list(seeds)
    levels_v = [float(level) for level in levels_v]
    if len(seeds) != len(levels_v) or not seeds:
        raise SimulationError(f"{len(seeds)} seeds for {len(levels_v)} levels")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    slicers = [(level, *shift) for shift, level in zip(threshold_shifts(corner, seeds, sigma_one_fin), levels_v)]

    deck = folder / "slicer_offset.sp"
    deck.write_text(offset_deck(corner, slicers))
    text, seconds = spice.run(deck, folder, "slicer_offset.log", minutes=minutes)
    found = read_offsets(text, slicers, corner["vdd"])
    log(f"{len(seeds)} offsets at {corner['corner']} in {seconds:.0f} CPU s")
    return [1e3 * offset for offset in found]


def aperture_slicers(vdd):
    """(level, rising) of the six aperture slicers: a rising and a falling step at each level."""
    return [(fraction * vdd, rising) for fraction in APERTURE_LEVELS for rising in (True, False)]


def _step_levels(level, rising):
    return (level - APERTURE_STEP, level + APERTURE_STEP) if rising else (level + APERTURE_STEP, level - APERTURE_STEP)


def _step_source(level, rising, centre):
    start, end = _step_levels(level, rising)
    return (f"pulse({_format(start)} {_format(end)} {_format(centre - APERTURE_EDGE / 2)} "
            f"{_format(APERTURE_EDGE)} {_format(APERTURE_EDGE)} 1n 2n)")


def aperture_deck(corner, steps):
    """Bisect the centre time of an input step across each reference so that the decision flips."""
    start = APERTURE_WINDOW[0]
    lines = _bench("slicer aperture search", corner, [level for level, _ in steps],
                   [_step_source(level, rising, start) for level, rising in steps], APERTURE_CLOCK_DELAY)
    count = len(steps)
    lines += [".control",
              "set wr_singlescale",
              "set wr_vecnames",
              f"let low = unitvec({count})*{APERTURE_WINDOW[0]:g}",
              f"let high = unitvec({count})*{APERTURE_WINDOW[1]:g}",
              "let step = 0",
              f"while step <= {APERTURE_STEPS}"]
    lines += ["  let middle = (low + high)/2"]
    for index, (level, rising) in enumerate(steps):
        start, end = _step_levels(level, rising)
        lines += [f"  let td = middle[{index}] - {APERTURE_EDGE / 2:g}",
                  f"  alter @vin{index}[pulse] = [ {_format(start)} {_format(end)} $&td "
                  f"{_format(APERTURE_EDGE)} {_format(APERTURE_EDGE)} 1n 2n ]"]
    lines += [f"  tran 0.25p {_format(APERTURE_STOP)} 0 0.5p"]
    # The last pass runs at the bracket centres and keeps the waveforms for the crossing times.
    lines += [f"  if step eq {APERTURE_STEPS}",
              "    wrdata aperture_wave.txt v(ck0) " + " ".join(f"v(in{index}) v(ref{index})" for index in range(count)),
              "  else",
              "    let last = length(time) - 1"]
    for index, (_, rising) in enumerate(steps):
        early = "gt" if rising else "lt"
        lines += [f"    let d = v(x{index}.xn)[last] - v(x{index}.xp)[last]",
                  f"    let xt = 1e12*middle[{index}]",
                  "    let dm = 1e3*d",
                  f'    echo "trial {index} $&step $&xt $&dm"',
                  f"    if d {early} 0",
                  f"      let low[{index}] = middle[{index}]",
                  "    else",
                  f"      let high[{index}] = middle[{index}]",
                  "    end"]
    lines += ["  end",
              "  destroy all",
              "  let step = step + 1",
              "end",
              'echo "run_done"',
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def read_apertures(text, steps, wave_path, vdd):
    """Sampling instants in seconds after the ck mid-crossing, one for each step of the aperture deck."""
    found = read_trials(text, len(steps), APERTURE_STEPS)
    names = ["v(ck0)"] + [f"v({kind}{index})" for index in range(len(steps)) for kind in ("in", "ref")]
    try:
        time, waves = measure.read_wrdata(wave_path, names, t_end=APERTURE_STOP)
        clock = measure.crossings(time, waves["v(ck0)"], vdd / 2, rising=True)[0]
        instants = []
        for index, (_, rising) in enumerate(steps):
            # A step that arrives before the sampling instant decides for its final level.
            trials = [(1e-12 * x_ps, (d_mv > 0) != rising) for x_ps, d_mv in found[index]]
            boundary(trials, APERTURE_RESOLUTION)
            difference = waves[f"v(in{index})"] - waves[f"v(ref{index})"]
            crossing = measure.crossings(time, difference, 0.0, rising=rising)
            if crossing.size != 1:
                raise SimulationError(f"step {index} crosses its reference {crossing.size} times")
            instants.append(crossing[0] - clock)
    except measure.MeasureError as error:
        raise SimulationError(f"aperture waveform: {error}") from None
    return instants


def aperture(corner, folder, minutes=10):
    """Effective sampling instant in ps after the ck rising mid-crossing at the slicer's ck pin.

    The input steps by 40 mV across the reference in 10 ps; the instant is where its
    crossing flips the decision, averaged over a rising and a falling step at three levels."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    steps = aperture_slicers(corner["vdd"])
    deck = folder / "slicer_aperture.sp"
    deck.write_text(aperture_deck(corner, steps))
    wave = folder / "aperture_wave.txt"
    wave.unlink(missing_ok=True)
    text, seconds = spice.run(deck, folder, "slicer_aperture.log", minutes=minutes)
    instants = read_apertures(text, steps, wave, corner["vdd"])
    for (level, rising), instant in zip(steps, instants):
        log(f"aperture {'rising' if rising else 'falling'} step at {level:.3f} V: {1e12 * instant:.2f} ps")
    log(f"aperture at {corner['corner']} in {seconds:.0f} CPU s")
    return 1e12 * float(np.mean(instants))
