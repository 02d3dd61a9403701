# Lane measurement tests

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "measure"
sys.path.insert(0, str(ROOT / "scripts"))

import measure  # noqa: E402
from measure import UI, MeasureError  # noqa: E402

LEVELS = (0.35, 0.525, 0.70)
H0 = 0.12
H1 = 0.03
BASE = 0.40


def say(message):
    print(f"[measure] {message}", flush=True)


# Synthetic burst
def burst(trits, shift=(0.0, 0.0), start=1e-9):
    """Pad trits on both ends and draw a piecewise-linear waveform through the trit centres.

    Centre n sits at BASE + H0 x[n] + H1 x[n-1], plus shift[phase of n].
    Returns time, v, the centre values, the measured instants and phases.
    """
    trits = np.asarray(trits)
    padded = np.concatenate(([1], trits, [1]))
    phases = np.arange(padded.size) % 2
    previous = np.concatenate(([1], padded[:-1]))
    centres = BASE + H0 * padded + H1 * previous + np.asarray(shift)[phases]
    time = start + np.arange(padded.size) * UI
    return time, centres, centres, time[1:-1], phases[1:-1]


def mid_refs():
    return np.array([BASE + H0 * (j + 0.5) + H1 * p for p in range(3) for j in range(2)])


def crossing_widths(trits, centres, refs):
    """Per-threshold widths by solving each straight segment for its crossing."""
    trits = np.asarray(trits)
    widths = {}
    for ph in (0, 1):
        for p in range(3):
            for j in range(2):
                ref = refs[2 * p + j]
                right, left = UI, UI
                found = {True: 0, False: 0}
                for n in range(1, trits.size):
                    k = n + 1
                    if k % 2 != ph or trits[n - 1] != p:
                        continue
                    is_above = trits[n] > j
                    found[is_above] += 1
                    sign = 1.0 if is_above else -1.0
                    here = sign * (centres[k] - ref)
                    if here <= 0:
                        right = left = 0.0
                        continue
                    for neighbour, side in ((centres[k + 1], "right"), (centres[k - 1], "left")):
                        there = sign * (neighbour - ref)
                        if there <= 0:
                            tau = UI * here / (here - there)
                            if side == "right":
                                right = min(right, tau)
                            else:
                                left = min(left, tau)
                if found[True] and found[False]:
                    widths[(ph, p, j)] = (right + left) / UI
    return widths


def random_trits(count=200, seed=7):
    return np.random.default_rng(seed).integers(0, 3, count)


def row_of(eye, key):
    return next(row for row in eye.table if (row.phase, row.previous, row.threshold) == key)


# read_wrdata
def test_read_wrdata_single_scale():
    say("read_wrdata: single-scale file")
    time, data = measure.read_wrdata(CASES / "single.txt", ["v(pad)", "i(vdd_rx)"])
    assert np.allclose(time, [0, 10e-12, 20e-12, 30e-12], rtol=0, atol=1e-18)
    assert np.allclose(data["v(pad)"], [0.35, 0.40, 0.525, 0.70])
    assert np.allclose(data["i(vdd_rx)"], [-1e-3, -1.5e-3, -2e-3, -2e-3])


def test_read_wrdata_paired_and_case():
    say("read_wrdata: paired columns, names in upper case")
    time, data = measure.read_wrdata(CASES / "paired.txt", ["I(VDD_RX)", "V(PAD)"])
    assert time.size == 4
    assert np.allclose(data["V(PAD)"], [0.35, 0.40, 0.525, 0.70])
    assert np.allclose(data["I(VDD_RX)"][1], -1.5e-3)


@pytest.mark.parametrize(
    "case, names, extra, reason",
    [
        ("absent.txt", ["v(pad)"], {}, "no such file"),
        ("empty.txt", ["v(pad)"], {}, "empty file"),
        ("no_header.txt", ["v(pad)"], {}, "not time"),
        ("single.txt", ["v(pad)", "i(vdd_tx)"], {}, "no column"),
        ("single.txt", [], {}, "no vector names"),
        ("non_numeric.txt", ["v(pad)"], {}, "not numeric"),
        ("nan_value.txt", ["v(pad)"], {}, "not finite"),
        ("short.txt", ["v(pad)"], {}, "data rows"),
        ("truncated.txt", ["v(pad)"], {}, "fields"),
        ("time_back.txt", ["v(pad)"], {}, "does not increase"),
        ("time_stuck.txt", ["v(pad)"], {}, "does not increase"),
        ("paired_skewed.txt", ["v(pad)"], {}, "differs"),
        ("single.txt", ["v(pad)"], {"t_end": 40e-12}, "stopped early"),
    ],
)
def test_read_wrdata_rejects(case, names, extra, reason):
    say(f"read_wrdata: {case} {names} {extra} must raise ({reason})")
    with pytest.raises(MeasureError, match=reason):
        measure.read_wrdata(CASES / case, names, **extra)


def test_read_wrdata_from_ngspice(tmp_path):
    say("read_wrdata: end to end through ngspice")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = tmp_path / "pwl_probe.cir"
    shutil.copy(CASES / "pwl_probe.cir", deck)
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr

    time, data = measure.read_wrdata(tmp_path / "probe.txt", ["v(pad)", "i(vsup)", "v(sup)"], t_end=3e-9)
    say(f"  {time.size} rows up to {time[-1]:.3e} s")
    assert data["v(pad)"][np.searchsorted(time, 0.5e-9)] == pytest.approx(0.35, abs=1e-9)
    assert np.all(data["i(vsup)"] == pytest.approx(-2e-3, rel=1e-9))

    decided = measure.decide_trits(time, data["v(pad)"], [0.5e-9, 1.5e-9, 2.5e-9], (0.4375, 0.6125))
    assert decided.tolist() == [0, 1, 2]

    # 0.7 V x 2 mA over 2 ns, shared by 4 bits
    energy = measure.energy_pj_per_bit(time, data["v(sup)"], data["i(vsup)"], 0.5e-9, 2.5e-9, 4)
    say(f"  supply energy {energy:.6f} pJ/bit")
    assert energy == pytest.approx(0.7, rel=1e-6)


# energy_pj_per_bit
def test_energy_constant_current():
    say("energy: 0.7 V, 2 mA delivered, 10 ns, 198 bits")
    time = np.linspace(0, 12e-9, 13)
    energy = measure.energy_pj_per_bit(time, np.full(13, 0.7), np.full(13, -2e-3), 1e-9, 11e-9, 198)
    assert energy == pytest.approx(0.7 * 2e-3 * 10e-9 / 198 * 1e12, rel=1e-12)
    assert energy == pytest.approx(0.070707, rel=1e-5)


def test_energy_window_between_samples():
    say("energy: ramp current, window edges between samples")
    time = np.linspace(0, 10e-9, 11)
    slope = 1e6
    energy = measure.energy_pj_per_bit(time, np.full(11, 0.7), -slope * time, 0.5e-9, 9.25e-9, 1)
    expected = 0.7 * slope * (9.25e-9**2 - 0.5e-9**2) / 2 * 1e12
    assert energy == pytest.approx(expected, rel=1e-12)


def test_energy_product_of_ramps():
    say("energy: voltage and current both ramp")
    time = np.linspace(0, 4e-9, 5)
    alpha, beta = 0.7 / 4e-9, 3e-3 / 4e-9
    energy = measure.energy_pj_per_bit(time, alpha * time, -beta * time, 1e-9, 3.5e-9, 2)
    expected = alpha * beta * (3.5e-9**3 - 1e-9**3) / 3 / 2 * 1e12
    assert energy == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize(
    "change",
    ["absorbs", "before", "after", "reversed", "zero_bits", "half_bit", "time_back", "short_current", "nan_voltage"],
)
def test_energy_rejects(change):
    say(f"energy: {change} must raise")
    time = np.linspace(0, 10e-9, 11)
    voltage = np.full(11, 0.7)
    current = np.full(11, -1e-3)
    t_start, t_stop, bits = 1e-9, 9e-9, 198
    if change == "absorbs":
        current = -current
    elif change == "before":
        t_start = -1e-12
    elif change == "after":
        t_stop = 10.001e-9
    elif change == "reversed":
        t_start, t_stop = t_stop, t_start
    elif change == "zero_bits":
        bits = 0
    elif change == "half_bit":
        bits = 197.5
    elif change == "time_back":
        time = time.copy()
        time[5] = time[3]
    elif change == "short_current":
        current = current[:-1]
    elif change == "nan_voltage":
        voltage = voltage.copy()
        voltage[4] = np.nan
    with pytest.raises(MeasureError):
        measure.energy_pj_per_bit(time, voltage, current, t_start, t_stop, bits)


# decide_trits
def test_decide_trits_levels_and_edges():
    say("decide_trits: pad levels at the centres and half-way")
    trits = np.array([0, 1, 2, 2, 0, 1, 0, 2, 1, 1])
    time = np.arange(trits.size) * UI
    v = np.array(LEVELS)[trits]
    thresholds = (0.4375, 0.6125)
    assert measure.decide_trits(time, v, time, thresholds).tolist() == trits.tolist()

    # Half-way from 2 down to 0 is 0.525 V, so trit 1
    assert measure.decide_trits(time, v, [3.5 * UI], thresholds).tolist() == [1]

    # A quarter of the way from 0 up to 1 is 0.39375 V, so trit 0
    assert measure.decide_trits(time, v, [0.25 * UI], thresholds).tolist() == [0]


@pytest.mark.parametrize("change", ["swapped", "equal", "three", "outside", "backwards", "empty", "nan", "text"])
def test_decide_trits_rejects(change):
    say(f"decide_trits: {change} must raise")
    time = np.arange(5) * UI
    v = np.array([0.35, 0.525, 0.7, 0.525, 0.35])
    instants, thresholds = time[1:4], (0.4375, 0.6125)
    if change == "swapped":
        thresholds = thresholds[::-1]
    elif change == "equal":
        thresholds = (0.5, 0.5)
    elif change == "three":
        thresholds = (0.4, 0.5, 0.6)
    elif change == "text":
        instants = ["1e-10", "two"]
    elif change == "outside":
        instants = [time[-1] + 1e-12]
    elif change == "backwards":
        instants = instants[::-1]
    elif change == "empty":
        instants = []
    elif change == "nan":
        v = v.copy()
        v[2] = np.nan
    with pytest.raises(MeasureError):
        measure.decide_trits(time, v, instants, thresholds)


# crossings
def test_crossings_rising_and_falling():
    say("crossings: 20 ps edges of a 0.7 V clock at 0.35 V")
    edge = 20e-12
    time = np.array([0, 100, 120, 200, 220, 300, 320]) * 1e-12
    v = np.array([0, 0, 0.7, 0.7, 0, 0, 0.7])
    rising = measure.crossings(time, v, 0.35, rising=True)
    falling = measure.crossings(time, v, 0.35, rising=False)
    assert np.allclose(rising, [100e-12 + edge / 2, 300e-12 + edge / 2], rtol=0, atol=1e-18)
    assert np.allclose(falling, [200e-12 + edge / 2], rtol=0, atol=1e-18)

    # A quarter of the swing is reached a quarter of the way up the edge
    assert np.allclose(measure.crossings(time, v, 0.175), [105e-12, 305e-12], rtol=0, atol=1e-18)
    assert np.allclose(measure.crossings(time, v, 0.175, rising=False), [215e-12], rtol=0, atol=1e-18)


@pytest.mark.parametrize("change", ["never", "only_rising", "time_back", "nan", "single"])
def test_crossings_rejects(change):
    say(f"crossings: {change} must raise")
    time = np.array([0, 100, 120, 200]) * 1e-12
    v = np.array([0, 0, 0.7, 0.7])
    rising = True
    if change == "never":
        v = v * 0.4
    elif change == "only_rising":
        rising = False
    elif change == "time_back":
        time = time[[0, 2, 1, 3]]
    elif change == "nan":
        v = v.copy()
        v[1] = np.nan
    elif change == "single":
        time, v = time[:1], v[:1]
    with pytest.raises(MeasureError):
        measure.crossings(time, v, 0.35, rising=rising)


# align_and_compare
def test_align_finds_latency_and_counts_errors():
    say("align: latency 5, three flipped trits")
    sent = random_trits(126, seed=3)
    received = np.concatenate((random_trits(5, seed=4), sent, random_trits(4, seed=5)))
    for index in (0, 60, 125):
        received[5 + index] = (received[5 + index] + 1) % 3
    assert measure.align_and_compare(sent, received, (0, 9)) == (3, 126, 5)
    assert measure.align_and_compare(sent, received, (5, 5)) == (3, 126, 5)


def test_align_stays_in_window():
    say("align: window that misses the latency")
    sent = random_trits(126, seed=3)
    received = np.concatenate((random_trits(5, seed=4), sent, random_trits(8, seed=5)))
    errors, compared, offset = measure.align_and_compare(sent, received, (6, 12))
    say(f"  best outside the latency: {errors} errors at offset {offset}")
    assert compared == 126 and 6 <= offset <= 12 and errors > 40


@pytest.mark.parametrize("change", ["short", "empty", "window", "garbled", "no_sent"])
def test_align_rejects(change):
    say(f"align: {change} must raise")
    sent = random_trits(126, seed=3)
    received = np.concatenate((random_trits(5, seed=4), sent))[:-1]
    window = (5, 9)
    if change == "empty":
        received = []
    elif change == "window":
        window = (9, 5)
        received = np.concatenate((received, [0] * 20))
    elif change == "garbled":
        received = np.concatenate((received, [0] * 20)).astype(float)
        received[40] = 0.5
    elif change == "no_sent":
        sent = []
    with pytest.raises(MeasureError):
        measure.align_and_compare(sent, received, window)


# read_eye
def test_read_eye_centred_refs():
    say("read_eye: refs mid-way between class levels, h1 = 0.25 h0")
    trits = random_trits()
    time, v, centres, instants, phases = burst(trits)
    refs = mid_refs()
    eye = measure.read_eye(time, v, instants, trits, refs, phases)
    for line in measure.format_eye_table(eye).splitlines():
        say("  " + line)

    # Every class sits H0 / 2 from its threshold
    assert eye.height_mv == pytest.approx(H0 * 1e3, abs=1e-9)
    for row in eye.table:
        assert row.height_mv == pytest.approx(120.0, abs=1e-9)
        assert row.margin_above_mv == pytest.approx(60.0, abs=1e-9)
        assert row.margin_below_mv == pytest.approx(60.0, abs=1e-9)

    expected = crossing_widths(trits, centres, refs)
    assert len(expected) == 12
    for key, width in expected.items():
        assert row_of(eye, key).width_ui == pytest.approx(width, abs=0.003), key
    worst = min(expected, key=expected.get)
    say(f"  width {eye.width_ui:.4f} UI at {eye.width_worst}, segments give {expected[worst]:.4f} at {worst}")
    assert eye.width_ui == pytest.approx(expected[worst], abs=0.003)


def test_read_eye_hand_width():
    say("read_eye: 1 0 1 2 repeated, worked out in closed form")
    # Trits 0 and 2 always follow a 1 and fall on phase 0, and every 1 falls on phase 1
    trits = np.array([1, 0, 1, 2] * 12 + [1])
    time, v, centres, instants, phases = burst(trits)
    eye = measure.read_eye(time, v, instants, trits, mid_refs(), phases)

    # Class 1 refs are 0.49 and 0.61 V. Trit 2 sits at 0.67 V between 1s at
    # 0.52 V (before) and 0.58 V (after), so it meets the upper ref 0.4 UI
    # early and 2/3 UI late. Trit 0 sits at 0.43 V between 1s at 0.58 V and
    # 0.52 V, so it meets the lower ref 0.4 UI early and 2/3 UI late.
    for threshold in (0, 1):
        row = row_of(eye, (0, 1, threshold))
        assert row.height_mv == pytest.approx(120.0, abs=1e-9)
        assert row.width_ui == pytest.approx(0.4 + 2 / 3, abs=0.003)
    assert eye.width_ui == pytest.approx(0.4 + 2 / 3, abs=0.003)
    assert eye.height_mv == pytest.approx(120.0, abs=1e-9)

    # Only these two thresholds see both classes
    assert sum(row.height_mv is not None for row in eye.table) == 2


def test_read_eye_width_stops_at_first_closure():
    say("read_eye: a narrow dip after one trit 2 ends the width there")
    trits = np.array([1, 0, 1, 2] * 12 + [1])
    time, v, centres, instants, phases = burst(trits)

    # Dip to 0.60 V, under the 0.61 V ref, 0.08 to 0.12 UI after the first trit 2
    k = 4
    offsets = np.array([0.08, 0.10, 0.12]) * UI
    line = v[k] + (v[k + 1] - v[k]) * offsets / UI
    dip = np.array([line[0], 0.60, line[2]])
    time = np.concatenate((time[: k + 1], time[k] + offsets, time[k + 1 :]))
    v = np.concatenate((v[: k + 1], dip, v[k + 1 :]))
    eye = measure.read_eye(time, v, instants, trits, mid_refs(), phases)

    # The line is at 0.6628 V at 0.08 UI and the dip crosses 0.61 V at 0.0968 UI
    crossing = 0.08 + 0.02 * (line[0] - 0.61) / (line[0] - 0.60)
    assert crossing == pytest.approx(0.0968, abs=1e-4)
    assert eye.width_ui == pytest.approx(0.4 + crossing, abs=0.003)
    assert eye.width_worst == (0, 1, 1)
    assert row_of(eye, (0, 1, 0)).width_ui == pytest.approx(0.4 + 2 / 3, abs=0.003)
    assert eye.height_mv == pytest.approx(120.0, abs=1e-9)


@pytest.mark.parametrize("worst_index, key", [(0, (0, 0)), (5, (2, 1))])
def test_read_eye_worst_threshold(worst_index, key):
    say(f"read_eye: worst threshold at ref {worst_index}")
    trits = random_trits()
    time, v, centres, instants, phases = burst(trits)
    shifts = np.array([1.0, -2.0, 3.0, -4.0, 5.0, -6.0]) * 1e-3
    shifts[worst_index] = 35e-3 * np.sign(shifts[worst_index])
    refs = mid_refs() + shifts
    eye = measure.read_eye(time, v, instants, trits, refs, phases)
    assert eye.height_mv == pytest.approx(120.0 - 70.0, abs=1e-9)
    assert eye.height_worst[1:] == key
    for row in eye.table:
        assert row.height_mv == pytest.approx(120.0 - 2e3 * abs(shifts[2 * row.previous + row.threshold]), abs=1e-9)

    expected = crossing_widths(trits, centres, refs)
    worst = min(expected, key=expected.get)
    say(f"  width {eye.width_ui:.4f} UI at {eye.width_worst}, segments give {expected[worst]:.4f} at {worst}")
    # Both phases see the same shifted ref, so either may set the width
    assert worst[1:] == key
    assert eye.width_worst[1:] == key
    assert eye.width_ui == pytest.approx(expected[worst], abs=0.003)


@pytest.mark.parametrize("shift, worst_phase", [((9e-3, 3e-3), 0), ((-3e-3, 9e-3), 1)])
def test_read_eye_worst_phase(shift, worst_phase):
    say(f"read_eye: phase shifts {shift}, phase {worst_phase} worst")
    trits = random_trits()
    time, v, centres, instants, phases = burst(trits, shift=shift)
    refs = mid_refs()
    eye = measure.read_eye(time, v, instants, trits, refs, phases)
    assert eye.height_mv == pytest.approx(120.0 - 18.0, abs=1e-9)
    assert eye.height_worst[0] == worst_phase
    for row in eye.table:
        assert row.height_mv == pytest.approx(120.0 - 2e3 * abs(shift[row.phase]), abs=1e-9)

    expected = crossing_widths(trits, centres, refs)
    worst = min(expected, key=expected.get)
    assert eye.width_worst == worst
    assert eye.width_ui == pytest.approx(expected[worst], abs=0.003)
    by_phase = [min(width for key, width in expected.items() if key[0] == ph) for ph in (0, 1)]
    say(f"  narrowest by phase {by_phase[0]:.4f} and {by_phase[1]:.4f} UI")
    assert by_phase[worst_phase] < by_phase[1 - worst_phase]


def test_read_eye_closed_is_negative():
    say("read_eye: ref moved past a level gives a negative height")
    trits = random_trits()
    time, v, centres, instants, phases = burst(trits)
    refs = mid_refs()
    refs[3] += 80e-3
    eye = measure.read_eye(time, v, instants, trits, refs, phases)
    assert eye.height_mv == pytest.approx(120.0 - 160.0, abs=1e-9)
    assert eye.height_worst[1:] == (1, 1)
    assert eye.width_ui == 0.0 and eye.width_worst[1:] == (1, 1)


def test_read_eye_skips_one_sided_thresholds():
    say("read_eye: steps of one level leave some thresholds one-sided")
    trits = np.array([0, 1, 0, 1, 1, 2, 1, 2, 2, 1, 0, 0, 1, 2, 2, 1, 1, 0, 1, 2, 1, 0] * 4)
    time, v, centres, instants, phases = burst(trits)
    eye = measure.read_eye(time, v, instants, trits, mid_refs(), phases)
    for line in measure.format_eye_table(eye).splitlines():
        say("  " + line)
    for row in eye.table:
        if (row.previous, row.threshold) in ((0, 1), (2, 0)):
            assert row.height_mv is None
        assert (row.height_mv is None) == (row.above == 0 or row.below == 0)
        assert row.above + row.below > 0
    assert sum(row.height_mv is not None for row in eye.table) == 6
    assert eye.height_mv == pytest.approx(120.0, abs=1e-9)


@pytest.mark.parametrize(
    "change",
    ["constant", "outside", "scan_outside", "lengths", "refs", "trit_value", "phase_value", "time_back", "nan", "backwards"],
)
def test_read_eye_rejects(change):
    say(f"read_eye: {change} must raise")
    trits = random_trits(40)
    time, v, centres, instants, phases = burst(trits)
    refs = mid_refs()
    instants = instants.copy()
    if change == "constant":
        trits = np.ones(40, dtype=int)
    elif change == "outside":
        instants[-1] = time[-1] + UI
    elif change == "scan_outside":
        instants[0] = time[0] + 0.5 * UI
    elif change == "lengths":
        trits = trits[:-1]
    elif change == "refs":
        refs = refs[:5]
    elif change == "trit_value":
        trits = trits.copy()
        trits[3] = 3
    elif change == "phase_value":
        phases = phases.copy()
        phases[3] = 2
    elif change == "time_back":
        time = time.copy()
        time[10] = time[9]
    elif change == "nan":
        v = v.copy()
        v[10] = np.nan
    elif change == "backwards":
        instants = instants[::-1]
    with pytest.raises(MeasureError):
        measure.read_eye(time, v, instants, trits, refs, phases)


# write_receiver
def far_pad(trits, latency, h=(0.7, 0.15, 0.15), start=0.5e-9, idle=2):
    """Far-pad waveform of a burst behind `latency` idle trits of 2, one-tap-plus-tail ISI,
    trit centres at start + (n + 0.5) UI, straight lines between centres."""
    stream = np.concatenate(([2] * (latency + idle), np.asarray(trits), [2] * 12))
    centres = 0.35 + 0.175 * (h[0] * stream + h[1] * np.roll(stream, 1) + h[2] * np.roll(stream, 2))
    time = start + (np.arange(stream.size) + 0.5) * UI
    return time, centres, stream


def test_write_receiver_known_burst():
    say("write receiver: burst of 126 trits, latency 9, ISI 0.15 and 0.15")
    sent = random_trits(126, seed=3)
    time, v, stream = far_pad(sent, latency=9)
    check = measure.write_receiver(time, v, sent, time[0], time[-1] - UI / 2, phase_step=UI / 16)
    assert check.errors == 0 and check.compared == 126
    assert check.first_instant == pytest.approx(time[0] + 11 * UI, abs=0.3e-12)

    # references midway between the class means, worked from the same sums
    window = v[11:11 + 126]
    means = [window[sent == trit].mean() for trit in range(3)]
    assert check.thresholds[0] == pytest.approx((means[0] + means[1]) / 2, abs=1e-9)
    assert check.thresholds[1] == pytest.approx((means[1] + means[2]) / 2, abs=1e-9)
    margin = np.min(np.abs(window[:, None] - np.array(check.thresholds)[None, :]))
    assert check.margin_mv == pytest.approx(margin * 1e3, abs=1e-6)


def test_write_receiver_counts_a_wrong_trit():
    say("write receiver: one trit driven wrong is one error")
    sent = random_trits(126, seed=4)
    driven = sent.copy()
    driven[40] = 2 if sent[40] == 0 else 0
    time, v, _ = far_pad(driven, latency=5, h=(0.9, 0.05, 0.05))
    check = measure.write_receiver(time, v, sent, time[0], time[-1] - UI / 2, phase_step=UI / 8)
    assert check.errors == 1


def test_write_receiver_rejects():
    say("write receiver: a span too short for the burst, and a burst missing a level")
    sent = random_trits(126, seed=5)
    time, v, _ = far_pad(sent, latency=3)
    with pytest.raises(MeasureError):
        measure.write_receiver(time, v, sent, time[0], time[0] + 100 * UI)
    with pytest.raises(MeasureError):
        measure.write_receiver(time, v, np.where(sent == 1, 2, sent), time[0], time[-1] - UI / 2)
