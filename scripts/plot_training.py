#!/usr/bin/env python3
# Training trace plot

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import corner  # noqa: E402
from model.parameters import BlockParameters  # noqa: E402

STAGES = {1: "levels", 2: "delay", 3: "taps", 4: "check"}
CORE_NS = 1e9 / 350e6


def main():
    parser = argparse.ArgumentParser(description="plot the codes of one training run")
    parser.add_argument("run", type=Path, help="blocks or lane run folder of scripts/corner.py")
    parser.add_argument("out", type=Path)
    arguments = parser.parse_args()
    trace = json.loads((arguments.run / "training_trace.json").read_text())
    params = BlockParameters.from_json(arguments.run / "model_parameters.json")
    if not trace:
        raise SystemExit(f"{arguments.run} holds an empty training trace")
    print(f"[plot] {len(trace)} training steps at {params.corner}")

    # step the codes from one change to the next
    cycles = [step["cycle"] for step in trace] + [trace[-1]["cycle"] + 40]
    time_us = [cycle * CORE_NS / 1e3 for cycle in cycles]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1]})
    for reference in range(6):
        volts = [params.tap_volts[corner.tap_of(reference, step["codes"]["tap_codes"][reference])] * 1e3
                 for step in trace]
        upper.step(time_us, volts + volts[-1:], where="post", linewidth=1,
                   label=f"vref{reference}")
    lower.step(time_us, [step["codes"]["delay_code"] for step in trace] + [trace[-1]["codes"]["delay_code"]],
               where="post", color="black", linewidth=1)

    # mark the stages
    for step, following in zip(trace, trace[1:] + [None]):
        if following is None or following["stage"] != step["stage"]:
            for axis in (upper, lower):
                axis.axvline(following["cycle"] * CORE_NS / 1e3 if following else time_us[-1],
                             color="grey", linewidth=0.5)
    upper.set_ylabel("reference (mV)")
    lower.set_ylabel("delay code")
    lower.set_xlabel("time from training start (us, 350 MHz core)")
    upper.legend(fontsize=7, ncol=3, loc="lower right")
    upper.set_title(f"Training on the model at {params.corner}", fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.out, dpi=90)
    print(f"[plot] wrote {arguments.out}")


if __name__ == "__main__":
    main()
