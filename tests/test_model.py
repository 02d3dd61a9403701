# Model tests

import dataclasses
import math
import sys
import time
from pathlib import Path

import numpy as np
import pytest
from scipy import optimize

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model_tests"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from channel import model as channel_model  # noqa: E402
from model import code11b7t, prbs, pulse, stateye  # noqa: E402
from model.frontend import FrontEnd  # noqa: E402
from model.parameters import BlockParameters  # noqa: E402
from model.replay import replay_eye  # noqa: E402
from corner import read_levels  # noqa: E402

UI = pulse.UI
CORNERS = ["tt_0p70v_25c", "ss_0p665v_105c", "ff_0p735v_0c"]
Q_INVERSE_1E12 = 7.034484


def say(message):
    print(f"[model] {message}", flush=True)


def q(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


# Synthetic pulse: a triangle of half-width 1 UI, so its cursors are A at the peak and zero
# elsewhere, and between peaks the pad moves linearly from one trit to the next
PEAK = 3 * UI


def triangle(amplitude):
    dt = UI / 256
    t = np.arange(12 * 256 + 1) * dt
    values = amplitude * np.clip(1 - np.abs(t - PEAK) / UI, 0, None)
    return pulse.PulseResponse(dt, values, amplitude)


def triangle_thresholds(vdd, amplitude):
    c0 = vdd / 2 * amplitude
    mid = vdd - c0
    return np.array([mid + c0 * (j - 0.5) for p in range(3) for j in range(2)])


def nominal(corner="tt_0p70v_25c", **changes):
    return dataclasses.replace(BlockParameters.nominal(corner), **changes)


def coded_prbs(count, seed=0x2B5):
    words = -(-count // code11b7t.TRITS)
    bits = prbs.prbs_bits(15, words * code11b7t.BITS, seed=seed)
    return np.array(code11b7t.encode_stream(bits)[:count])


def de_bruijn_trits(count):
    """Every triple of trits, at both clock phases, then repeated to count."""
    sequence = []

    def extend(t, p, a):
        if t > 3:
            if 3 % p == 0:
                sequence.extend(a[1:p + 1])
        else:
            a[t] = a[t - p]
            extend(t + 1, p, a)
            for value in range(a[t - p] + 1, 3):
                a[t] = value
                extend(t + 1, t, a)

    extend(1, 1, [0] * 4)
    return np.resize(np.array(sequence), count)


# Parameters

def test_nominal_parameters():
    for corner in CORNERS:
        params = BlockParameters.nominal(corner)
        assert params.tap_volts[0] == pytest.approx(0.40 * params.vdd)
        assert params.tap_volts[63] == pytest.approx(params.vdd)
        assert params.term_ohms == pytest.approx(40 * params.rscale)
        assert params.delay_ps[0] == pytest.approx(60.0)
        assert params.delay_ps[9] - params.delay_ps[0] == pytest.approx(8 * 1.7)
        assert params.delay_ps[8] == pytest.approx(params.delay_ps[9])
        assert params.sources["tap_volts"] == "nominal, not measured"
        again = BlockParameters.from_json(params.to_json())
        assert again == params
        say(f"{corner}: vdd {params.vdd} V, term {params.term_ohms:.1f} ohm, delay "
            f"{params.delay_ps[0]:.1f} to {params.delay_ps[-1]:.1f} ps, JSON round trip equal")
    assert BlockParameters.from_json(CASES / "ss_nominal.json") == BlockParameters.nominal("ss_0p665v_105c")
    with pytest.raises(ValueError, match="nokit"):
        BlockParameters.nominal("nokit_0p70v_25c")


@pytest.mark.parametrize("name, field", [
    ("missing_field.json", "term_ohms"),
    ("extra_field.json", "gain_db"),
    ("short_list.json", "tap_volts"),
    ("garbled_number.json", "vdd"),
    ("truncated.json", "not JSON"),
])
def test_bad_parameter_files(name, field):
    with pytest.raises(ValueError, match=field):
        BlockParameters.from_json(CASES / name)
    say(f"{name} raises, naming {field}")


def test_missing_parameter_file_and_values():
    with pytest.raises(FileNotFoundError):
        BlockParameters.from_json(CASES / "no_such_corner.json")
    with pytest.raises(ValueError, match="slicer_offsets_mv"):
        nominal(slicer_offsets_mv=[0.0] * 11 + [float("nan")])
    with pytest.raises(ValueError, match="term_ohms"):
        nominal(term_ohms=-40.0)
    say("a missing file, a NaN offset and a negative termination raise")


def test_snap_to_ladder_groups():
    params = BlockParameters.nominal("ss_0p665v_105c")
    wanted = [params.tap_volts[tap] + 1e-4 for tap in (4, 32, 20, 40, 35, 63)]
    volts, codes = stateye.snap_to_ladder(params, wanted)
    assert codes == [0, 0, 16, 8, 31, 31]
    assert volts == [params.tap_volts[tap] for tap in (4, 32, 20, 40, 35, 63)]
    _, clipped = stateye.snap_to_ladder(params, [0.0, 0.0, 0.0, 1.0, 1.0, 1.0])
    assert clipped == [0, 0, 0, 31, 31, 31]
    say("lower references snap to taps 4..35 and upper ones to taps 32..63")


# Pulse response

def test_pulse_matches_channel_and_settles_at_read_levels():
    params = nominal()
    response = pulse.pulse_response(params)
    time_ref, reference = channel_model.pulse_response(r_source=40, r_load=40, source="b")
    ours = response.at(time_ref[:4096])
    assert np.max(np.abs(ours - reference[:4096])) < 1e-6 * np.max(reference)
    say("pulse with 40 ohm and no pad capacitance equals the channel's own pulse response")

    # the cursors add up to the DC gain, so the level scale is right
    t_peak, _ = response.peak()
    total = response.cursors(t_peak % UI, 0, int(response.span / UI) - 1).sum()
    assert total == pytest.approx(response.dc, rel=2e-3)
    for corner in CORNERS:
        params = BlockParameters.nominal(corner)
        levels = pulse.settled_levels(params)
        ideal = read_levels(params.vdd, params.rscale)
        swing = ideal[2] - ideal[0]
        say(f"{corner}: settled levels {[round(v, 4) for v in levels]} V, read_levels "
            f"{[round(v, 4) for v in ideal]} V")
        assert levels[2] == pytest.approx(params.vdd)
        assert np.all(np.abs(np.array(levels) - ideal) < 0.02 * swing)
        assert levels[0] > ideal[0]


def test_pad_load_and_extra_loss_lower_the_main_cursor():
    base = pulse.pulse_response(nominal())
    loaded = pulse.pulse_response(nominal(pad_farads=1e-12))
    lossy = pulse.pulse_response(nominal(), extra_loss_db=20)
    assert loaded.dc == pytest.approx(base.dc) and lossy.dc == pytest.approx(base.dc)
    assert loaded.peak()[1] < 0.95 * base.peak()[1]
    assert loaded.peak()[0] > base.peak()[0]
    assert lossy.peak()[1] < 0.5 * base.peak()[1]
    assert abs(pulse.extra_loss([5.6e9], 20.0)[0]) == pytest.approx(0.1)
    say(f"peak {base.peak()[1]:.4f}, with 1 pF {loaded.peak()[1]:.4f}, with 20 dB {lossy.peak()[1]:.4f}")


# Equations

def test_error_propagation_approaches_two_thirds():
    values = [stateye.error_propagation(1.0, d) for d in (2, 5, 10, 20, 40)]
    say("a at h1/h0 = 1 for d/sigma 2, 5, 10, 20, 40: " + ", ".join(f"{a:.6f}" for a in values))
    assert all(later >= earlier for earlier, later in zip(values, values[1:]))
    assert values[-1] == pytest.approx(2 / 3, abs=1e-9)

    # known value at h1/h0 = 0.25, d/sigma = 4: 2/3 (Q(6) + Q(2))
    known = 2 / 3 * (9.865876450377e-10 + 0.022750131948179)
    assert stateye.error_propagation(0.25, 4.0) == pytest.approx(known, rel=1e-6)
    assert stateye.error_propagation(0.16, 7.0) < 1e-3
    say(f"a(0.25, 4) = {known:.6f}; a(0.16, 7) = {stateye.error_propagation(0.16, 7.0):.2e}")


def test_ser_ber_snr_equations():
    ser = stateye.ser_from_d(5.0)
    assert ser == pytest.approx(4 / 3 * 2.866515718791939e-07, rel=1e-9)
    assert stateye.ber_from_ser(ser) == pytest.approx(ser / 1.584962500721156)
    assert 10 * math.log10(stateye.snr_from_d(5.0)) == pytest.approx(18.2391, abs=1e-3)
    assert stateye.d_from_ser(ser) == pytest.approx(5.0, rel=1e-9)
    bits = code11b7t.average_bits_lost(code11b7t.single_trit_errors())
    assert stateye.decoded_ber(1e-13, 0.0) == pytest.approx(1e-13 * bits * 7 / 11)
    assert stateye.decoded_ber(1e-13, 0.5) == pytest.approx(2e-13 * bits * 7 / 11)
    say(f"SER(5) {ser:.4e}, {bits:.4f} bits lost a trit error over all 2048 words")


# Statistical eye on the synthetic pulse

def test_gaussian_tail_known_answer():
    # d / sigma = 5: SER = 4/3 Q(5) with no ISI and no jitter
    params = nominal()
    amplitude = 4 * 5 * 2e-3 / params.vdd
    shape = triangle(amplitude)
    result = stateye.estimate(params, triangle_thresholds(params.vdd, amplitude), PEAK * 1e12,
                              jitter_ps=0.0, pulse=shape)
    expected = 4 / 3 * q(5.0)
    say(f"d/sigma 5: SER {result['ser']:.4e} against 4/3 Q(5) = {expected:.4e}, "
        f"d/sigma back {result['d_over_sigma']:.3f}")
    assert result["ser"] == pytest.approx(expected, rel=0.01)
    assert result["d_over_sigma"] == pytest.approx(5.0, abs=0.01)

    # d / sigma = 10: height at 1e-12 is 2 (d - 7.034 sigma)
    amplitude = 4 * 10 * 2e-3 / params.vdd
    result = stateye.estimate(params, triangle_thresholds(params.vdd, amplitude), PEAK * 1e12,
                              jitter_ps=0.0, pulse=triangle(amplitude))
    expected = 2 * (20.0 - Q_INVERSE_1E12 * 2.0)
    say(f"d/sigma 10: eye height {result['eye_height_mv']:.3f} mV against {expected:.3f} mV")
    assert result["eye_height_mv"] == pytest.approx(expected, abs=0.15)
    assert result["h0_v"] == pytest.approx(0.04)
    assert result["channel_h1_over_h0"] == pytest.approx(0.0, abs=1e-9)


def expected_triangle_width(c0, sigma, target=1e-12):
    """Width of the synthetic eye by its own formula: linear moves between trit centres."""
    def error(p, j, x):
        worst = 0.0
        for a in range(3):
            values = [(a - 1) * (1 - abs(x)) + ((p if x < 0 else following) - 1) * abs(x)
                      for following in range(3)]
            threshold = j - 0.5
            side = 1 if a > j else -1
            probability = np.mean([q(side * (value - threshold) * c0 / sigma) for value in values])
            worst = max(worst, probability)
        return worst

    widths = []
    for p in range(3):
        for j in range(2):
            ends = [optimize.brentq(lambda x: math.log(error(p, j, x)) - math.log(target), 0, side * 0.999)
                    for side in (-1, 1)]
            widths.append(ends[1] - ends[0])
    return min(widths)


def test_eye_width_known_answer():
    params = nominal()
    amplitude = 4 * 20 * 2e-3 / params.vdd
    result = stateye.estimate(params, triangle_thresholds(params.vdd, amplitude), PEAK * 1e12,
                              jitter_ps=0.0, pulse=triangle(amplitude))
    expected = expected_triangle_width(params.vdd / 2 * amplitude, 2e-3)
    say(f"d/sigma 20: eye width {result['eye_width_ui']:.4f} UI against {expected:.4f} UI")
    assert result["eye_width_ui"] == pytest.approx(expected, abs=0.004)

    # jitter narrows and lowers the eye
    jittered = stateye.estimate(params, triangle_thresholds(params.vdd, amplitude), PEAK * 1e12,
                                jitter_ps=1.0, pulse=triangle(amplitude))
    say(f"with 1 ps rms jitter: {jittered['eye_width_ui']:.4f} UI, {jittered['eye_height_mv']:.2f} mV")
    assert jittered["eye_width_ui"] < result["eye_width_ui"] - 0.02
    assert jittered["eye_height_mv"] < result["eye_height_mv"]


@pytest.mark.parametrize("order", ["first larger", "second larger"])
def test_worst_phase_and_threshold(order):
    amplitude = 4 * 12 * 2e-3 / 0.7
    thresholds = triangle_thresholds(0.7, amplitude)
    clean = stateye.estimate(nominal(), thresholds, PEAK * 1e12, jitter_ps=0.0, pulse=triangle(amplitude))
    big, small = 4.0, 2.0
    first, second = (big, small) if order == "first larger" else (small, big)

    # phase: the same slicer (r = 1) on ck and on ckb
    offsets = [0.0] * 12
    offsets[1], offsets[6 + 1] = first, second
    result = stateye.estimate(nominal(slicer_offsets_mv=offsets), thresholds, PEAK * 1e12,
                              jitter_ps=0.0, pulse=triangle(amplitude))
    worst_phase = 0 if first > second else 1
    assert result["eye_height_worst"] == (worst_phase, 0, 1)
    assert result["eye_height_mv"] == pytest.approx(clean["eye_height_mv"] - 2 * big, abs=0.15)
    assert result["eye_width_worst"][0] == worst_phase
    say(f"offsets {first} and {second} mV on ck and ckb: worst phase {worst_phase}, "
        f"{result['eye_height_mv']:.2f} mV against {clean['eye_height_mv']:.2f} mV clean")

    # threshold: references of r = 1 and r = 4, the narrowest of this pulse, moved
    moved = thresholds.copy()
    moved[1] += first * 1e-3
    moved[4] -= second * 1e-3
    result = stateye.estimate(nominal(), moved, PEAK * 1e12, jitter_ps=0.0, pulse=triangle(amplitude))
    worst_threshold = (0, 1) if first > second else (2, 0)
    assert result["eye_height_worst"][1:] == worst_threshold
    assert result["eye_width_worst"][1:] == worst_threshold
    assert result["eye_height_mv"] == pytest.approx(clean["eye_height_mv"] - 2 * big, abs=0.15)
    say(f"references of r = 1 and 4 moved by {first} and {second} mV: worst {worst_threshold}")


def test_trained_tap_sets_error_propagation():
    params = nominal()
    amplitude = 4 * 5 * 2e-3 / params.vdd
    thresholds = triangle_thresholds(params.vdd, amplitude)
    c0 = params.vdd / 2 * amplitude
    # thresholds of a trained tap h1 = 0.3 h0: class p moves by h1 (p - 1)
    tapped = thresholds + np.repeat([-0.3 * c0, 0.0, 0.3 * c0], 2)
    result = stateye.estimate(params, tapped, PEAK * 1e12, jitter_ps=0.0, pulse=triangle(amplitude))
    assert result["h1_over_h0"] == pytest.approx(0.3)
    assert result["error_propagation"] == pytest.approx(
        stateye.error_propagation(0.3, result["d_over_sigma"]), rel=1e-9)
    with pytest.raises(ValueError, match="h0"):
        stateye.estimate(params, thresholds[[1, 0, 3, 2, 5, 4]], PEAK * 1e12, pulse=triangle(amplitude))
    say(f"trained h1/h0 0.3: a {result['error_propagation']:.3e} at d/sigma {result['d_over_sigma']:.2f}")


def test_eye_centre_of_symmetric_pulse():
    amplitude = 0.3
    centre = stateye.eye_centre(triangle(amplitude), 0.7)
    say(f"triangle peak {PEAK * 1e12:.2f} ps, eye centre {centre * 1e12:.2f} ps")
    assert centre == pytest.approx(PEAK, abs=0.3e-12)


# Replay of a burst

def test_replay_known_eye():
    params = nominal()
    amplitude = 0.2
    c0 = params.vdd / 2 * amplitude
    preamble = [0, 2, 0, 2, 0, 2, 1, 1]
    trits = np.concatenate((preamble, de_bruijn_trits(126)))
    t_first = 1e-9
    instants = t_first + np.arange(trits.size) * UI + PEAK
    phases = np.arange(trits.size) % 2
    refs = triangle_thresholds(params.vdd, amplitude)

    eye = replay_eye(params, trits, instants, refs, phases, t_first, pulse=triangle(amplitude))
    say(f"ideal references: {eye.height_mv:.3f} mV, {eye.width_ui:.4f} UI (expected {c0 * 1e3:.3f} mV, 0.5 UI)")
    assert eye.height_mv == pytest.approx(c0 * 1e3, abs=0.01)
    assert eye.width_ui == pytest.approx(0.5, abs=0.005)

    # a reference 3 mV high costs 6 mV; only read trits are measured
    moved = refs.copy()
    moved[2] += 3e-3
    eye = replay_eye(params, trits, instants, moved, phases, t_first, pulse=triangle(amplitude))
    say(f"r = 2 moved 3 mV: {eye.height_mv:.3f} mV at {eye.height_worst}")
    assert eye.height_mv == pytest.approx(c0 * 1e3 - 6.0, abs=0.01)
    assert eye.height_worst[1:] == (1, 0)
    assert sum(row.above + row.below for row in eye.table) == 2 * 126

    # preamble instants are never measured
    early = instants.copy()
    early[:8] -= 0.3 * UI
    shifted = replay_eye(params, trits, early, moved, phases, t_first, pulse=triangle(amplitude))
    assert shifted.height_mv == eye.height_mv and shifted.width_ui == eye.width_ui
    with pytest.raises(ValueError, match="instants"):
        replay_eye(params, trits, instants[:-1], refs, phases, t_first, pulse=triangle(amplitude))


# Front end

def centre_code(front_end):
    centre = front_end.eye_centre_ps()
    ui_ps = UI * 1e12
    return min(range(144), key=lambda code: abs(((front_end.sample_s(code) * 1e12 - centre) / ui_ps + 0.5) % 1 - 0.5))


def run_front_end(front_end, trits, code, refs, chunk=32):
    return np.concatenate([front_end.decide(trits[start:start + chunk], code, refs)
                           for start in range(0, trits.size, chunk)])


def best_alignment(sent, decided, window=16):
    errors = [np.count_nonzero(decided[shift:] != sent[:sent.size - shift]) for shift in range(window)]
    shift = int(np.argmin(errors))
    return errors[shift], shift


def test_front_end_clean_channel_and_speed():
    params = nominal()
    front_end = FrontEnd(params, phase_ps=20.0, seed=7)
    code = centre_code(front_end)
    refs = front_end.ideal_vrefs()
    trits = coded_prbs(320_000)
    started = time.process_time()
    decided = run_front_end(front_end, trits, code, refs)
    seconds = time.process_time() - started
    errors, shift = best_alignment(trits, decided)
    say(f"eye centre {front_end.eye_centre_ps():.1f} ps, code {code}, latency {front_end.latency}, "
        f"{errors} errors in {trits.size - shift} trits at shift {shift}; 10,000 calls of 32 trits "
        f"took {seconds:.2f} CPU s")
    assert errors == 0
    assert shift >= front_end.latency


def test_front_end_phases_and_offset_sign():
    # ckb slicers 500 mV high decide 0 on every odd slot and nothing else changes
    offsets = [0.0] * 6 + [500.0] * 6
    front_end = FrontEnd(nominal(slicer_offsets_mv=offsets), phase_ps=0.0, seed=3, noise_mv=0, jitter_ps=0)
    code = centre_code(front_end)
    trits = coded_prbs(3200)
    decided = run_front_end(front_end, trits, code, front_end.ideal_vrefs())
    clean = FrontEnd(nominal(), phase_ps=0.0, seed=3, noise_mv=0, jitter_ps=0)
    reference = run_front_end(clean, trits, code, clean.ideal_vrefs())
    _, shift = best_alignment(trits, reference)
    odd = np.arange(decided.size) % 2 == 1
    assert np.all(decided[odd] == 0)

    # an even slot after a true 0 picks the right class, so it stays correct
    sent = np.concatenate((np.full(shift, 2), trits))[:decided.size]
    after_zero = ~odd & (np.roll(sent, 1) == 0)
    after_zero[:shift + 1] = False
    assert after_zero.sum() > 200
    assert np.array_equal(decided[after_zero], sent[after_zero])
    say(f"ckb slicers offset +500 mV: every odd slot decides 0, {after_zero.sum()} even slots after a 0 correct")

    # an illegal pair comes out as 9
    refs = front_end.ideal_vrefs()
    refs[0], refs[1] = 1.0, 0.0
    assert 9 in FrontEnd(nominal(), 0.0, seed=3).decide(trits[:320], code, refs)
    with pytest.raises(ValueError):
        clean.decide([0, 1, 3], code, refs)
    with pytest.raises(ValueError):
        clean.decide([0, 1, 2], 144, refs)
    with pytest.raises(ValueError):
        clean.decide([0, 1, 2], code, refs[:5])


def test_front_end_fails_on_lossy_channel():
    params = nominal()
    clean = FrontEnd(params, phase_ps=0.0, seed=11)
    refs = clean.ideal_vrefs()
    trits = coded_prbs(3200)
    lossy_pulse = pulse.pulse_response(params, extra_loss_db=20)
    with pytest.raises(ValueError, match="closed"):
        stateye.eye_centre(lossy_pulse, params.vdd)
    rates = []
    for code in range(0, 144, 6):
        lossy = FrontEnd(params, phase_ps=0.0, seed=11, extra_loss_db=20)
        errors, shift = best_alignment(trits, run_front_end(lossy, trits, code, refs))
        rates.append(errors / (trits.size - shift))
    say(f"20 dB extra loss: least trit error rate over 24 delay codes {min(rates):.3f}")
    assert min(rates) > 0.05


def test_front_end_agrees_with_statistical_eye():
    # With 22 mV of noise the SER is near 5e-3, so 200,000 random trits count about a thousand errors
    params = BlockParameters.nominal("ss_0p665v_105c")
    front_end = FrontEnd(params, phase_ps=0.0, seed=5, noise_mv=22.0)
    code = centre_code(front_end)
    sample_ps = front_end.sample_s(code) * 1e12
    refs = front_end.ideal_vrefs(sample_ps % (UI * 1e12))
    trits = np.random.default_rng(9).integers(0, 3, 200_000)
    errors, shift = best_alignment(trits, run_front_end(front_end, trits, code, refs))
    counted = errors / (trits.size - shift)
    result = stateye.estimate(params, refs, sample_ps, noise_mv=22.0)
    expected = result["ser"] / (1 - result["error_propagation"])
    say(f"22 mV noise: front end {counted:.3e} trit errors ({errors} counted), statistical eye "
        f"SER / (1 - a) {expected:.3e}")
    assert counted == pytest.approx(expected, rel=0.10)


# Figures at the slow corner

def test_nominal_slow_corner_figures():
    params = BlockParameters.nominal("ss_0p665v_105c")
    front_end = FrontEnd(params, 0.0, seed=1)
    centre = front_end.eye_centre_ps()
    refs, codes = stateye.snap_to_ladder(params, front_end.ideal_vrefs())
    started = time.process_time()
    result = stateye.estimate(params, refs, centre)
    seconds = time.process_time() - started
    say(f"ss nominal at {result['sample_ps']:.1f} ps, ladder codes {codes}: a {result['error_propagation']:.3e}, "
        f"decoded BER {result['ber_estimate']:.3e}, SER {result['ser']:.3e}, eye {result['eye_height_mv']:.1f} mV "
        f"{result['eye_width_ui']:.3f} UI at 1e-12 ({seconds:.1f} CPU s)")
    assert result["error_propagation"] <= 0.15
    assert result["ber_estimate"] <= 1e-12
    assert 30 < result["eye_height_mv"] < 80
    assert result["ser"] > 0
