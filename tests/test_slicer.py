# Slicer offset and aperture search tests

import os
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import slicer  # noqa: E402
from spice import SimulationError  # noqa: E402

VDD = 0.7
RESOLVED_MV = 695.0


def say(message):
    print(f"[slicer] {message}", flush=True)


def offset_log(true_offsets):
    """The trial lines that the offset deck prints for comparators with these offsets (volts)."""
    lines = []
    for index, offset in enumerate(true_offsets):
        trials = slicer.bisect(lambda x: x > offset, (-slicer.OFFSET_WINDOW, slicer.OFFSET_WINDOW), slicer.OFFSET_STEPS)
        for step, (x, high) in enumerate(trials):
            lines.append(f"trial {index} {step} {1e6 * x:.6g} {RESOLVED_MV if high else -RESOLVED_MV:g}")
    return "\n".join(lines) + "\nrun_done\n"


def levels(count):
    return [(0.6 * VDD, 0.0, 0.0)] * count


# Offset search on a known comparator

def test_offset_search_finds_known_offsets():
    truth = [3.217e-3, -7.5e-3, 0.41e-3, -0.02e-3]
    say(f"comparators with offsets {[1e3 * value for value in truth]} mV")
    found = slicer.read_offsets(offset_log(truth), levels(len(truth)), VDD)
    say(f"search found {[round(1e3 * value, 4) for value in found]} mV")
    for got, want in zip(found, truth):
        assert abs(got - want) <= slicer.OFFSET_RESOLUTION / 2


def test_offset_search_rejects_bad_logs():
    truth = [2.0e-3, -5.0e-3]
    good = offset_log(truth)
    lines = good.splitlines()
    cases = {
        "missing step": "\n".join(line for line in lines if line != lines[3]),
        "missing slicer": "\n".join(line for line in lines if not line.startswith("trial 1 ")),
        "garbled value": good.replace(lines[2], lines[2].rsplit(" ", 1)[0] + " 6.9e-1x"),
        "extra field": good.replace(lines[2], lines[2] + " 7"),
        "not finite": good.replace(lines[2], " ".join(lines[2].split()[:3]) + " nan"),
        "repeated step": good + lines[4] + "\n",
        "unknown slicer": good + "trial 2 0 0 695\n",
        "empty": "",
        "not monotonic": good.replace(lines[1], lines[1].replace(" -695", " 695") if " -695" in lines[1]
                                      else lines[1].replace(" 695", " -695")),
        "unresolved": "\n".join(line.rsplit(" ", 1)[0] + (" 0.01" if line.endswith(" 695") else " -0.01")
                                for line in lines if line.startswith("trial")),
    }
    for name, text in cases.items():
        say(f"bad log: {name}")
        with pytest.raises(SimulationError):
            slicer.read_offsets(text, levels(len(truth)), VDD)


def test_offset_outside_window_fails():
    say("an offset beyond the search window raises")
    with pytest.raises(SimulationError, match="outside"):
        slicer.read_offsets(offset_log([30e-3]), levels(1), VDD)


def test_boundary_picks_bracket_in_either_order():
    trials = [(0.0, True), (-1.0, False), (-0.5, True), (-0.75, False)]
    say("boundary of one bracket given in two orders")
    assert slicer.boundary(trials, 0.3) == pytest.approx(-0.625)
    assert slicer.boundary(trials[::-1], 0.3) == pytest.approx(-0.625)
    with pytest.raises(SimulationError, match="wider"):
        slicer.boundary(trials, 0.2)


# Statistic

def test_three_sigma_takes_magnitude_of_mean():
    values = [1.0, -2.0, 4.0, 0.5]
    sigma = np.sqrt((0.125 ** 2 + 2.875 ** 2 + 3.125 ** 2 + 0.375 ** 2) / 3)
    for order in (values, values[::-1], [-value for value in values], [-value for value in values[::-1]]):
        mean, spread, figure = slicer.three_sigma(order)
        say(f"{order}: mean {mean:.4f}, sigma {spread:.4f}, figure {figure:.4f}")
        assert abs(mean) == pytest.approx(0.875)
        assert spread == pytest.approx(sigma)
        assert figure == pytest.approx(0.875 + 3 * sigma)


def test_three_sigma_rejects_short_or_broken_samples():
    for values in ([], [3.0], [1.0, float("nan")], [[1.0, 2.0]]):
        say(f"bad sample {values}")
        with pytest.raises(ValueError):
            slicer.three_sigma(values)


# Draws and the deck

def test_draws_follow_sigma_and_seed():
    sigma = 0.010 / np.sqrt(24)
    draws = np.array([slicer.draw(seed, sigma) for seed in range(1, 2001)])
    say(f"2000 seeds: sigma {1e3 * draws.std():.3f} mV against {1e3 * sigma:.3f}")
    assert draws.std() == pytest.approx(sigma, rel=0.05)
    assert slicer.draw(7, sigma) == slicer.draw(7, sigma)
    assert slicer.draw(7, sigma) != slicer.draw(8, sigma)


def test_input_pair_fins_read_from_circuit():
    text = (ROOT / "circuits" / "rx_slicer.sp").read_text()
    say("input pair fins of circuits/rx_slicer.sp")
    assert slicer.input_pair_fins(text) == 24
    with pytest.raises(SimulationError):
        slicer.input_pair_fins(text.replace("delvtrand={dvt_ref}", ""))
    with pytest.raises(SimulationError):
        slicer.input_pair_fins(text.replace("nfin=24 delvtrand={dvt_ref}", "nfin=16 delvtrand={dvt_ref}"))
    with pytest.raises(SimulationError):
        slicer.input_pair_fins("* no slicer here\n")


def test_offset_deck_gives_each_seed_its_devices():
    corner = {"corner": "tt_0p70v_25c", "header": "header.spice", "netlist": "cells.spice"}
    slicers = [(0.3 + 0.01 * index, 1e-3 * index, -1e-3 * index) for index in range(8)]
    deck = slicer.offset_deck(corner, slicers)
    say("offset deck: 8 seeds on 6 slicers, two groups")
    assert deck.count(" rx_slicer") == 6 and deck.count(" rx_select") == 1
    assert "alter @n.x1.n2[delvtrand] = 0.007" in deck and "alter @n.x1.n3[delvtrand] = -0.007" in deck
    assert "alter vref1 dc = 0.37" in deck
    assert 'echo "trial 7 $&step' in deck and 'echo "trial 8 ' not in deck


# Aperture reading

def write_aperture_wave(path, clock_mid, crossings, rising_flags):
    time = np.arange(0.0, slicer.APERTURE_STOP + 0.5e-12, 0.5e-12)
    columns = [np.clip((time - clock_mid) / 20e-12 + 0.5, 0.0, 1.0) * VDD]
    for crossing, rising in zip(crossings, rising_flags):
        ramp = np.clip((time - crossing) / 10e-12, -0.5, 0.5) * 0.04
        columns += [0.5 + (ramp if rising else -ramp), np.full_like(time, 0.5)]
    names = ["time", "v(ck0)"] + [f"v({kind}{index})" for index in range(len(crossings)) for kind in ("in", "ref")]
    rows = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in zip(time, *columns)]
    path.write_text("\n".join(rows) + "\n")


def aperture_log(instants, rising_flags):
    lines = []
    for index, (instant, rising) in enumerate(zip(instants, rising_flags)):
        trials = slicer.bisect(lambda x: x > instant, slicer.APERTURE_WINDOW, slicer.APERTURE_STEPS)
        for step, (x, late) in enumerate(trials):
            high = late != rising
            lines.append(f"trial {index} {step} {1e12 * x:.6g} {RESOLVED_MV if high else -RESOLVED_MV:g}")
    return "\n".join(lines) + "\nrun_done\n"


def test_aperture_read_from_crossings(tmp_path):
    steps = [(0.5, True), (0.5, False)]
    clock_mid, crossings = 73e-12, [78.25e-12, 70.5e-12]
    write_aperture_wave(tmp_path / "wave.txt", clock_mid, crossings, [True, False])
    text = aperture_log([80e-12, 81e-12], [True, False])
    found = slicer.read_apertures(text, steps, tmp_path / "wave.txt", VDD)
    say(f"apertures {[round(1e12 * float(value), 3) for value in found]} ps against 5.25 and -2.5")
    assert found == pytest.approx([5.25e-12, -2.5e-12], abs=0.01e-12)


def test_aperture_rejects_swapped_edge_and_missing_wave(tmp_path):
    steps = [(0.5, True), (0.5, False)]
    text = aperture_log([80e-12, 81e-12], [True, False])
    say("aperture: step 0 falls where the deck made it rise")
    write_aperture_wave(tmp_path / "wave.txt", 73e-12, [78e-12, 79e-12], [False, False])
    with pytest.raises(SimulationError):
        slicer.read_apertures(text, steps, tmp_path / "wave.txt", VDD)
    say("aperture: decisions read with the step direction swapped")
    write_aperture_wave(tmp_path / "wave.txt", 73e-12, [78e-12, 79e-12], [True, False])
    with pytest.raises(SimulationError):
        slicer.read_apertures(aperture_log([80e-12, 81e-12], [False, True]), steps, tmp_path / "wave.txt", VDD)
    say("aperture: no waveform file")
    with pytest.raises(SimulationError):
        slicer.read_apertures(text, steps, tmp_path / "none.txt", VDD)


# Short run on transistors

def ngspice_corner(folder, model):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or shutil.which("ngspice") is None:
        pytest.fail("ngspice and PDK_ROOT are needed")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
                                       f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
    (folder / "header.spice").write_text(f".include {pdk}/asap7/models/ngspice/{model}\n.temp 25\n.param vdd=0.7\n"
                                         ".param rscale=1.0\n.param cscale=1.0\n.param wire_scale=1.0\n")
    (folder / "cells.spice").write_text((ROOT / "circuits" / "rx_slicer.sp").read_text()
                                        + (ROOT / "circuits" / "rx_select.sp").read_text())
    return {"corner": "tt_0p70v_25c", "vdd": VDD, "header": str(folder / "header.spice"),
            "netlist": str(folder / "cells.spice")}


def test_offset_on_transistors_follows_threshold_shifts(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    corner = ngspice_corner(tmp_path, "7nm_TT.pm")
    seeds = [3, 1]
    sigma = slicer.SIGMA_ONE_FIN / np.sqrt(24)
    expected = [1e3 * (slicer.draw(seed, sigma)[1] - slicer.draw(seed, sigma)[0]) for seed in seeds]
    found = slicer.offsets(corner, tmp_path, seeds, [0.6 * VDD] * 2)
    say(f"seeds {seeds}: offsets {[round(value, 3) for value in found]} mV, "
        f"threshold differences (ref - in) {[round(value, 3) for value in expected]} mV")
    for got, want in zip(found, expected):
        assert abs(got - want) < 0.8


def test_offset_run_fails_on_missing_models(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    corner = ngspice_corner(tmp_path, "nokit.pm")
    say("offset search with the models of a kit that is not here")
    with pytest.raises(SimulationError):
        slicer.offsets(corner, tmp_path, [1], [0.6 * VDD])
