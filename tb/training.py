"""Training of the pins around the model front end, in Icarus through cocotb."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "tb" / "logic"
for _path in (str(ROOT), str(LOGIC)):
    if _path not in sys.path:
        sys.path.insert(0, _path)

import harness  # noqa: E402

CAUSES = {0: "none", 1: "no level clusters", 2: "no passing window",
          3: "no lock in tap estimation", 4: "no PAM3 lock or PRBS errors in the check"}

TRAIN_BUDGET = 0x02

# Pins train in turn under one budget. Three nominal trainings a pin (about 8000
# core cycles each) let a channel that cannot train end in the time-out within a
# short simulation.
BENCH_BUDGET_PER_PIN = 24000


def train_pins(pins, folder, name="training", registers=(), trace=False, writes=(), trainings=1):
    """Train len(pins) pins in turn; each pin is a dict of params, phase_ps, seed and
    optionally extra_loss_db and skew_trits. writes are register writes ({cycle, address,
    value}) on cycles of the first training, and trainings the number of starts. Returns
    the last training's result with one entry a pin, every training in runs, and the pin
    events of the whole run."""
    if not pins:
        raise ValueError("no pins to train")
    registers = dict([(TRAIN_BUDGET, BENCH_BUDGET_PER_PIN * len(pins))]
                     + [tuple(item) for item in registers])
    budget = registers[TRAIN_BUDGET]
    build_dir = harness.build("train_top", folder, {"PINS": len(pins)})
    case = {"pins": [{"params": pin["params"].to_json(), "phase_ps": float(pin["phase_ps"]),
                      "seed": int(pin["seed"]), "extra_loss_db": float(pin.get("extra_loss_db", 0.0)),
                      "skew_trits": int(pin.get("skew_trits", 3 + 5 * index))}
                     for index, pin in enumerate(pins)],
            "registers": [[address, value] for address, value in registers.items()],
            "max_cycles": budget + 2000, "trace": trace, "writes": list(writes), "trainings": trainings}
    result = harness.run("training", "train_top", build_dir, case, name)
    if len(result["pins"]) != len(pins):
        raise RuntimeError(f"{name}: {len(result['pins'])} pins came back, {len(pins)} were trained")
    result["cause_text"] = CAUSES.get(result["cause"], f"cause {result['cause']}")
    return result


def train(params, phase_ps, seed, folder, extra_loss_db=0.0, trace=False):
    """Train one pin with regs, sequencer and trainer; return its codes and status."""
    result = train_pins([{"params": params, "phase_ps": phase_ps, "seed": seed,
                          "extra_loss_db": extra_loss_db, "skew_trits": 3}],
                        folder, name=f"train_{params.corner}_{seed}", trace=trace)
    pin = result["pins"][0]
    steps = [dict(step, codes=step["codes"][0]) for step in result["trace"]]
    return {"coarse": pin["coarse"], "fine": pin["fine"], "delay_code": pin["delay_code"],
            "tap_codes": pin["tap_codes"], "timeout": result["timeout"],
            "cause": result["cause_text"], "core_cycles": result["core_cycles"],
            "trace": steps}
