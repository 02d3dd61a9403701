#!/usr/bin/env python3
# Statistical eye bathtubs

import argparse
import sys
import time
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import stateye  # noqa: E402
from model.parameters import BlockParameters  # noqa: E402
from model.pulse import UI, pulse_response  # noqa: E402

FLOOR = 1e-40


def log(message):
    print(f"[plot_model] {message}", flush=True)


def main():
    parser = argparse.ArgumentParser(description="bathtubs of the statistical eye for one parameter set")
    parser.add_argument("params", type=Path, help="BlockParameters JSON file")
    parser.add_argument("out", type=Path, help="PNG to write")
    parser.add_argument("--sample-ps", type=float, help="sampling time after the DRAM edge (default: eye centre)")
    parser.add_argument("--thresholds", type=float, nargs=6, metavar="V",
                        help="six references in volts, r = 2p + j (default: ideal, on the nearest ladder taps)")
    parser.add_argument("--label", default="", help="text naming the run that made the parameters")
    arguments = parser.parse_args()

    params = BlockParameters.from_json(arguments.params)
    log(f"{arguments.params}: corner {params.corner}")
    pulse = pulse_response(params)

    # pick the operating point
    sample_ps = arguments.sample_ps
    if sample_ps is None:
        sample_ps = stateye.eye_centre(pulse, params.vdd) * 1e12
    if arguments.thresholds is None:
        ideal = stateye.ideal_thresholds(pulse, params.vdd, stateye.lift(pulse, sample_ps * 1e-12))
        thresholds, codes = stateye.snap_to_ladder(params, ideal)
        log(f"ideal references on the ladder, codes {codes}")
    else:
        thresholds = arguments.thresholds

    # estimate with bathtubs
    started = time.process_time()
    result = stateye.estimate(params, thresholds, sample_ps, bathtub=True)
    log(f"estimate took {time.process_time() - started:.1f} CPU s")
    for name in ("sample_ps", "eye_height_mv", "eye_width_ui", "ser", "error_propagation", "ber_estimate",
                 "h0_v", "h1_over_h0"):
        log(f"{name} = {result[name]:.4g}")

    # draw
    bathtub = result["bathtub"]
    figure, (horizontal, vertical) = plt.subplots(1, 2, figsize=(8, 3.4), dpi=100)
    tau = np.array(bathtub["tau_ui"])
    for phase, name in enumerate(("ck", "ckb")):
        style = "-" if phase == 0 else "--"
        horizontal.semilogy(tau, np.maximum(bathtub["worst"][phase], FLOOR), style, color="tab:red",
                            lw=1, label=f"worst threshold, {name}")
        horizontal.semilogy(tau, np.maximum(bathtub["ser"][phase], FLOOR), style, color="tab:blue",
                            lw=1, label=f"SER, {name}")
        curves = bathtub["vertical"][phase]
        p, j = curves["threshold"]
        vertical.semilogy(curves["mv"], np.maximum(curves["lower_class"], FLOOR), style, color="tab:green",
                          lw=1, label=f"class below, {name} p={p} j={j}")
        vertical.semilogy(curves["mv"], np.maximum(curves["upper_class"], FLOOR), style, color="tab:purple",
                          lw=1, label=f"class above, {name} p={p} j={j}")
    for axis in (horizontal, vertical):
        axis.axhline(result["target"], color="k", lw=0.5)
        axis.set_ylim(FLOOR, 1)
        axis.legend(fontsize=6, loc="lower right" if axis is horizontal else "lower left")
        axis.grid(True, which="major", lw=0.3)
    horizontal.set_xlabel(f"time from {result['sample_ps']:.1f} ps (UI of {UI * 1e12:.2f} ps)")
    horizontal.set_ylabel("error probability")
    horizontal.set_title(f"width {result['eye_width_ui']:.3f} UI at 1e-12", fontsize=8)
    vertical.set_xlabel("distance from the reference plus offset (mV)")
    vertical.set_title(f"height {result['eye_height_mv']:.1f} mV at 1e-12", fontsize=8)
    label = arguments.label or f"model, {params.corner}"
    figure.suptitle(f"{label}: {result['noise_mv']:g} mV rms noise, {result['jitter_ps']:g} ps rms jitter, "
                    f"a {result['error_propagation']:.1e}, decoded BER {result['ber_estimate']:.1e}", fontsize=8)
    figure.tight_layout()
    figure.savefig(arguments.out)
    log(f"wrote {arguments.out}")


if __name__ == "__main__":
    main()
