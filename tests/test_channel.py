# Channel model tests

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from channel import build, model  # noqa: E402

LOSS_TARGET_DB = 6.0
LOSS_TOLERANCE_DB = 0.2
PULSE_TOLERANCE = 0.02
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def say(message):
    print(f"[channel] {message}", flush=True)


def write_network(path, s, freqs):
    frequency = skrf.Frequency.from_f(freqs, unit="Hz")
    skrf.Network(frequency=frequency, s=s, z0=model.Z_REF).write_touchstone(str(path))
    return path


def ideal_line(freqs, delay):
    s = np.zeros((len(freqs), 2, 2), dtype=complex)
    s[:, 0, 1] = s[:, 1, 0] = np.exp(-2j * np.pi * freqs * delay)
    return s


def grid():
    return np.arange(0.0, 40e9 + 1, 20e6)


# Loss
def test_loss_at_nyquist():
    loss = -20 * np.log10(np.abs(model.s21([5.6e9])[0]))
    say(f"loss at 5.6 GHz {loss:.3f} dB")
    assert abs(loss - LOSS_TARGET_DB) <= LOSS_TOLERANCE_DB


def test_loss_rises_with_frequency():
    loss = -20 * np.log10(np.abs(model.s21([1e9, 5.6e9, 11.2e9, 20e9])))
    say("loss at 1, 5.6, 11.2 and 20 GHz: " + ", ".join(f"{value:.2f}" for value in loss) + " dB")
    assert np.all(np.diff(loss) > 0)


# Generated files
def compare_numbers(generated, committed, name):
    generated_lines = generated.read_text().splitlines()
    committed_lines = committed.read_text().splitlines()
    assert len(generated_lines) == len(committed_lines), f"{name} line count differs"
    for number, (new, old) in enumerate(zip(generated_lines, committed_lines), 1):
        assert NUMBER.sub("#", new) == NUMBER.sub("#", old), f"{name} line {number} differs"
        new_values = np.array([float(text) for text in NUMBER.findall(new)])
        old_values = np.array([float(text) for text in NUMBER.findall(old)])
        assert np.allclose(new_values, old_values, rtol=1e-5, atol=1e-12), f"{name} line {number} differs"


def subcircuit_response(path, folder, tag):
    """S21 and S11 of a channel subcircuit from an ngspice AC run between Z_REF ports."""
    deck = folder / f"ac_{tag}.cir"
    table = folder / f"ac_{tag}.txt"
    deck.write_text(f"""channel response
.include {path}
Vsource source 0 dc 0 ac 1
Rsource source a {model.Z_REF}
Xchannel a b channel
Rload b 0 {model.Z_REF}
.control
ac lin 201 10meg 20g
wrdata {table} v(a) v(b)
.endc
.end
""")
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=300)
    assert run.returncode == 0 and table.exists(), f"ngspice AC run of {path} failed: {run.stderr[-500:]}"
    values = np.loadtxt(table)
    assert values.shape == (201, 6), f"unexpected AC table shape {values.shape} from {path}"
    v_a = values[:, 1] + 1j * values[:, 2]
    v_b = values[:, 4] + 1j * values[:, 5]
    return 2 * v_b, 2 * v_a - 1


def test_generated_files_are_current(tmp_path):
    say("regenerating the channel into a temporary folder")
    result = build.build(tmp_path)
    say(f"fit of {result['poles']} poles, S21 error {result['s21_error']:.2e}, delay {result['delay'] * 1e12:.2f} ps")
    for name in ("channel.s2p", "board_to_dram.s2p"):
        compare_numbers(tmp_path / name, ROOT / "channel" / name, name)
        say(f"{name} matches the committed file")

    # compare the fitted subcircuit by its response, because the fit's coefficients follow the CPU's rounding
    new_s21, new_s11 = subcircuit_response(tmp_path / "channel.sp", tmp_path, "new")
    old_s21, old_s11 = subcircuit_response(ROOT / "channel" / "channel.sp", tmp_path, "old")
    s21_error = float(np.abs(new_s21 - old_s21).max())
    s11_error = float(np.abs(new_s11 - old_s11).max())
    say(f"channel.sp against the committed file: largest difference {s21_error:.2e} in S21, {s11_error:.2e} in S11")
    assert s21_error < 2e-3 and s11_error < 1e-2


def test_subcircuit_response_sees_a_changed_channel(tmp_path):
    committed = ROOT / "channel" / "channel.sp"
    longer = tmp_path / "longer.sp"
    longer.write_text(re.sub(r"td=([0-9.eE+-]+)", lambda m: f"td={float(m.group(1)) * 1.05:.6e}",
                             committed.read_text()))
    base_s21, _ = subcircuit_response(committed, tmp_path, "base")
    moved_s21, _ = subcircuit_response(longer, tmp_path, "longer")
    say(f"5 % more bulk delay moves S21 by {np.abs(moved_s21 - base_s21).max():.2e}")
    assert np.abs(moved_s21 - base_s21).max() > 2e-3


# Subcircuit against the FFT
@pytest.mark.parametrize("source, r_source, r_load", [("a", 40.0, 40.0), ("a", 20.0, 40.0), ("b", 40.0, 48.0)])
def test_subcircuit_pulse_matches_fft(tmp_path, source, r_source, r_load):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    flat = model.UI - model.EDGE
    load = "b" if source == "a" else "a"
    waveform = tmp_path / "pulse.txt"
    deck = tmp_path / "pulse.cir"
    deck.write_text(f"""channel pulse
.include {ROOT / 'channel' / 'channel.sp'}
Vsource source 0 PULSE(0 1 0 {model.EDGE} {model.EDGE} {flat} 1)
Rsource source {source} {r_source}
Xchannel a b channel
Rload {load} 0 {r_load}
.options num_threads=1
.tran 0.5p 3n 0 0.5p
.control
run
wrdata {waveform} v({load})
.endc
.end
""")
    say(f"running the subcircuit's pulse in ngspice, {r_source:g} ohm source at {source}, "
        f"{r_load:g} ohm load at {load}")
    subprocess.run([ngspice, "-b", str(deck)], capture_output=True, text=True, timeout=120)
    assert waveform.is_file(), "ngspice wrote no waveform"
    data = np.loadtxt(waveform)
    time, spice = data[:, 0], data[:, 1]
    assert time[-1] >= 2.99e-9, "ngspice run did not finish"

    fft_time, fft_pulse = model.pulse_response(r_source=r_source, r_load=r_load, dt=model.UI / 128,
                                                 source=source)
    peak = np.max(fft_pulse)
    shifts = np.arange(-4, 5) * 0.25e-12
    errors = [np.max(np.abs(spice - np.interp(time + shift, fft_time, fft_pulse))) / peak for shift in shifts]
    best = int(np.argmin(errors))
    say(f"pulse peak {peak:.4f} V (FFT), {np.max(spice):.4f} V (ngspice); "
        f"largest difference {errors[best] * 100:.2f} % of peak at {shifts[best] * 1e12:+.2f} ps")
    assert abs(shifts[best]) <= 0.5e-12
    assert errors[best] <= PULSE_TOLERANCE


# Cursors
def test_cursors_of_channel():
    values = model.cursors()
    say(f"sampling at {values['t_peak'] * 1e12:.1f} ps, step {values['step']:.4f} V")
    say(f"h0 {values['h0']:.3f} of the step, h1/h0 {values['h1_over_h0']:.3f}, "
        f"tail {values['tail']:.3f} of the step ({values['tail_over_h0']:.3f} of h0)")
    assert 0.5 < values["h0"] < 0.9
    assert 0.0 < values["h1_over_h0"] < 0.4

    read = model.cursors(source="b", r_load=48.0)
    say(f"read with 48 ohm termination: h0 {read['h0']:.3f} of the step, h1/h0 {read['h1_over_h0']:.3f}, "
        f"tail {read['tail']:.3f} of the step")


def test_cursors_of_ideal_line(tmp_path):
    freqs = grid()
    net = model.network(write_network(tmp_path / "line.s2p", ideal_line(freqs, 100e-12), freqs))
    time, pulse = model.pulse_response(net=net)
    values = model.cursors(net=net)
    say(f"ideal line: peak {np.max(pulse):.4f} V at {time[np.argmax(pulse)] * 1e12:.1f} ps, h0 {values['h0']:.4f}")
    assert np.max(pulse) == pytest.approx(0.5, abs=0.02)
    assert values["step"] == pytest.approx(0.5, abs=1e-9)
    assert 124e-12 <= values["t_peak"] <= 100e-12 + model.UI + 1e-12
    assert values["h0"] == pytest.approx(1.0, abs=0.02)
    assert abs(values["h1_over_h0"]) < 0.02
    assert values["tail"] < 0.03


def test_terminations_of_ideal_line(tmp_path):
    freqs = grid()
    net = model.network(write_network(tmp_path / "line.s2p", ideal_line(freqs, 0.0), freqs))
    for r_source, r_load in ((20.0, 40.0), (40.0, 20.0)):
        _, step = model.step_response(r_source=r_source, r_load=r_load, net=net)
        settled = step[len(step) // 4]
        expected = r_load / (r_source + r_load)
        say(f"ideal line, {r_source:g} ohm source, {r_load:g} ohm load: step {settled:.4f} V")
        assert settled == pytest.approx(expected, abs=0.01)


def test_source_side(tmp_path):
    freqs = grid()
    abcd = np.zeros((len(freqs), 2, 2), dtype=complex)
    abcd[:, 0, 0] = 1 + 20.0 / 80.0
    abcd[:, 0, 1] = 20.0
    abcd[:, 1, 0] = 1 / 80.0
    abcd[:, 1, 1] = 1
    s = skrf.network.a2s(abcd, model.Z_REF)
    net = model.network(write_network(tmp_path / "pad.s2p", s, freqs))
    for source, expected in (("a", 0.4), ("b", 0.8 * 40 / 76)):
        _, step = model.step_response(r_source=20.0, r_load=40.0, net=net, source=source)
        settled = step[len(step) // 4]
        say(f"20 ohm series, 80 ohm shunt at b, source at {source}: step {settled:.4f} V")
        assert settled == pytest.approx(expected, abs=0.005)


# Loader
def test_missing_touchstone_fails(tmp_path):
    say("loading a missing file")
    with pytest.raises(FileNotFoundError):
        model.network(tmp_path / "missing.s2p")


def test_garbled_touchstone_fails(tmp_path):
    committed = (ROOT / "channel" / "channel.s2p").read_text().splitlines()
    data_start = next(index for index, line in enumerate(committed) if line.startswith("#")) + 1
    cases = {
        "truncated": "\n".join(committed[: data_start + 20]) + "\n",
        "text": "\n".join(committed[:data_start] + ["not a number"] + committed[data_start:]) + "\n",
        "empty": "",
        "short line": "\n".join(committed[: data_start + 5] + ["1e9 0.1 0.2"] + committed[data_start + 5:]) + "\n",
    }
    fields = committed[data_start + 5].split()
    fields[1] = "nan"
    cases["nan"] = "\n".join(committed[: data_start + 5] + [" ".join(fields)] + committed[data_start + 6:]) + "\n"
    for name, text in cases.items():
        path = tmp_path / "garbled.s2p"
        path.write_text(text)
        say(f"loading a garbled file ({name})")
        with pytest.raises(Exception):
            model.network(path)

    freqs = grid()
    gain = ideal_line(freqs, 0.0) * 1.2
    say("loading an active network")
    with pytest.raises(ValueError):
        model.network(write_network(tmp_path / "active.s2p", gain, freqs))
