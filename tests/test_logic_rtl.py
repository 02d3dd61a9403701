"""Short Icarus runs of the training logic: code pins and one training."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
for path in (ROOT, ROOT / "tb"):
    sys.path.insert(0, str(path))

import code_pins  # noqa: E402
import training  # noqa: E402


def test_code_pins_decode_each_group(tmp_path):
    levels = code_pins.code_pins([0, 0, 17, 17, 31, 31], 9, 3, tmp_path)
    assert len(levels) == 204
    for r, code in enumerate([0, 0, 17, 17, 31, 31]):
        pins = [levels[f"sel{r}_{c}"] for c in range(32)]
        if r % 2:
            assert pins.count(0) == 1 and pins[code] == 0, f"sel{r} is not one-cold at {code}"
        else:
            assert pins.count(1) == 1 and pins[code] == 1, f"sel{r} is not one-hot at {code}"
    assert [levels[f"c{i}"] for i in range(4)] == [1, 0, 0, 1]
    assert [levels[f"f{i}"] for i in range(8)] == [1, 1, 1, 0, 0, 0, 0, 0]
    with pytest.raises(ValueError):
        code_pins.code_pins([0, 0, 0, 0, 0, 32], 0, 0, tmp_path)
    with pytest.raises(ValueError):
        code_pins.code_pins([0] * 6, 0, 9, tmp_path)


def test_one_pin_trains_at_typical(tmp_path):
    from model.frontend import FrontEnd
    from model.parameters import BlockParameters

    params = BlockParameters.nominal("tt_0p70v_25c")
    result = training.train(params, 30.0, 5, tmp_path, trace=True)
    print({key: value for key, value in result.items() if key != "trace"})
    assert result["timeout"] == 0 and result["cause"] == "none"
    assert result["delay_code"] == 9 * result["coarse"] + result["fine"]
    sample = 30.0 + params.delay_ps[result["delay_code"]] + params.aperture_ps
    centre = FrontEnd(params, 30.0, 5).eye_centre_ps()
    miss = (sample - centre + 44.64) % 89.29 - 44.64
    print(f"instant {sample % 89.29:.1f} ps, eye centre {centre:.1f} ps")
    assert abs(miss) < 0.1 * 89.29
    assert [step["stage"] for step in result["trace"]].count(1) > 30
