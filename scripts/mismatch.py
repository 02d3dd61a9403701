#!/usr/bin/env python3
# Slicer offset over fixed mismatch seeds

import argparse
import math
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import slicer  # noqa: E402
import spice  # noqa: E402


def seed_range(text):
    """Seeds from 'FIRST-LAST', both included."""
    try:
        first, last = (int(part) for part in text.split("-"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"seeds take FIRST-LAST, not {text!r}") from None
    if first < 1 or last < first:
        raise argparse.ArgumentTypeError(f"empty or negative seed range {text!r}")
    return list(range(first, last + 1))


def fractions(text):
    try:
        values = [float(part) for part in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"common modes take fractions of vdd, not {text!r}") from None
    if not values or not all(0.3 <= value <= 1.0 for value in values):
        raise argparse.ArgumentTypeError(f"common modes {text!r} leave the reference range")
    return values


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    parser = argparse.ArgumentParser(description="input-referred slicer offset over fixed delvtrand seeds")
    parser.add_argument("--seeds", type=seed_range, required=True, help="FIRST-LAST, seeds of numpy's default_rng")
    parser.add_argument("--sigma-mv", type=float, required=True, help="threshold sigma of a one-fin device")
    parser.add_argument("--common-modes", type=fractions, required=True, help="reference levels as fractions of vdd")
    arguments = parser.parse_args()

    corner = spice.corner_from_environment()
    folder = corner["dir"]
    fins = slicer.input_pair_fins(Path(corner["netlist"]).read_text())
    sigma_mv = arguments.sigma_mv / math.sqrt(fins)
    seeds = arguments.seeds
    print(f"[mismatch] corner {corner['corner']}, wire_scale {corner['wire_scale']:g}: {len(seeds)} seeds "
          f"{seeds[0]} to {seeds[-1]}, {sigma_mv:.3f} mV a device ({fins} fins), common modes "
          f"{', '.join(f'{value:g}' for value in arguments.common_modes)} of vdd", flush=True)

    # search every seed at every common mode in one run
    levels = [fraction * corner["vdd"] for fraction in arguments.common_modes]
    found = slicer.offsets(corner, folder, seeds * len(levels), [level for level in levels for _ in seeds],
                           sigma_one_fin=1e-3 * arguments.sigma_mv)

    # keep every seed's offset beside the log
    device_sigma = 1e-3 * sigma_mv
    rows = ["seed,common_mode,dvt_in_mv,dvt_ref_mv,offset_mv"]
    for number, fraction in enumerate(arguments.common_modes):
        for seed, value in zip(seeds, found[number * len(seeds):(number + 1) * len(seeds)]):
            dvt_in, dvt_ref = slicer.draw(seed, device_sigma)
            rows.append(f"{seed},{fraction:g},{1e3 * dvt_in:.4f},{1e3 * dvt_ref:.4f},{value:.4f}")
    (folder / "offsets.csv").write_text("\n".join(rows) + "\n")

    # report each common mode, then the worse
    figures = []
    for number, fraction in enumerate(arguments.common_modes):
        values = found[number * len(seeds):(number + 1) * len(seeds)]
        mean, sigma, figure = slicer.three_sigma(values)
        worst = max(range(len(seeds)), key=lambda index: abs(values[index]))
        shifts = [1e3 * (dvt_ref - dvt_in) for dvt_in, dvt_ref in (slicer.draw(seed, device_sigma) for seed in seeds)]
        slope, intercept = np.polyfit(shifts, values, 1)
        print(f"[mismatch] {fraction:g} of vdd: offset = {slope:.3f} (dvt_ref - dvt_in) {intercept:+.3f} mV", flush=True)
        figures.append((figure, mean, sigma, seeds[worst], values[worst], fraction))
        tag = f"cm{round(100 * fraction):03d}"
        print(f"offset_3sigma_{tag}_mv = {figure:.3f}")
        print(f"offset_mean_{tag}_mv = {mean:.3f}")
        print(f"offset_sigma_{tag}_mv = {sigma:.3f}")
        print(f"offset_worst_{tag}_mv = {values[worst]:.3f}")
        print(f"offset_worst_seed_{tag} = {seeds[worst]}")
    figure, mean, sigma, seed, value, fraction = max(figures)
    print(f"[mismatch] worse common mode {fraction:g} of vdd", flush=True)
    print(f"seeds = {len(seeds)}")
    print(f"sigma_device_mv = {sigma_mv:.3f}")
    print(f"offset_mean_mv = {mean:.3f}")
    print(f"offset_sigma_mv = {sigma:.3f}")
    print(f"offset_worst_seed = {seed}")
    print(f"offset_worst_mv = {value:.3f}")
    print(f"offset_3sigma_mv = {figure:.3f}")
    print(f"mismatch_cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"[mismatch] failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
