"""Block parameters of one corner."""

import dataclasses
import json
import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "saddle_trit.limits.toml"

TAPS = 64
DELAY_CODES = 144
SLICERS = 12
LEVELS = 3

# ideal ladder: tap n at (0.40 + 0.60 n / 63) vdd
LADDER_BOTTOM = 0.40
LADDER_SPAN = 0.60

# nominal read clock path
NOMINAL_DELAY_START_PS = 60.0
NOMINAL_FINE_STEP_PS = 1.7
NOMINAL_FINE_PER_COARSE = 8
NOMINAL_APERTURE_PS = 10.0
NOMINAL_EDGE_PS = 25.0
NOMINAL_TERM_OHMS = 40.0
NOT_MEASURED = "nominal, not measured"

LISTS = {"tap_volts": TAPS, "delay_ps": DELAY_CODES, "slicer_offsets_mv": SLICERS,
         "driver_levels_v": LEVELS}


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name}: {value!r} is not a number")
    if not math.isfinite(value):
        raise ValueError(f"{name}: {value!r} is not finite")
    return float(value)


@dataclass
class BlockParameters:
    """Model parameters of one corner, in the units their names give."""

    corner: str
    vdd: float
    temp: float
    rscale: float
    cscale: float
    wire_scale: float
    term_ohms: float
    pad_farads: float
    tap_volts: list
    delay_ps: list
    ckb_skew_ps: float
    slicer_offsets_mv: list
    aperture_ps: float
    driver_levels_v: list
    driver_rise_ps: float
    driver_fall_ps: float
    sources: dict = field(default_factory=dict)

    def __post_init__(self):
        self.validate()

    def validate(self):
        """Check every field and coerce numbers to float; raise ValueError naming the field."""
        if not isinstance(self.corner, str) or not self.corner:
            raise ValueError(f"corner: {self.corner!r} is not a corner name")
        for name in ("vdd", "temp", "rscale", "cscale", "wire_scale", "term_ohms", "pad_farads",
                     "ckb_skew_ps", "aperture_ps", "driver_rise_ps", "driver_fall_ps"):
            setattr(self, name, _number(name, getattr(self, name)))
        for name, length in LISTS.items():
            values = getattr(self, name)
            if not isinstance(values, (list, tuple)) or len(values) != length:
                raise ValueError(f"{name}: needs a list of {length} numbers")
            setattr(self, name, [_number(f"{name}[{index}]", value) for index, value in enumerate(values)])

        # physical ranges
        for name in ("vdd", "rscale", "cscale", "wire_scale", "term_ohms", "driver_rise_ps", "driver_fall_ps"):
            if getattr(self, name) <= 0:
                raise ValueError(f"{name}: {getattr(self, name)} must be positive")
        if self.pad_farads < 0:
            raise ValueError(f"pad_farads: {self.pad_farads} is negative")
        if self.delay_ps[0] < 0:
            raise ValueError(f"delay_ps: {self.delay_ps[0]} ps at code 0 is negative")
        if not isinstance(self.sources, dict) or not all(
                isinstance(key, str) and isinstance(value, str) for key, value in self.sources.items()):
            raise ValueError("sources: needs a mapping of field name to text")
        unknown = set(self.sources) - {item.name for item in dataclasses.fields(self)}
        if unknown:
            raise ValueError(f"sources: names no field {sorted(unknown)}")

    # JSON

    def to_json(self, path=None):
        """The parameters as JSON text, also written to path when one is given."""
        text = json.dumps(dataclasses.asdict(self), indent=1) + "\n"
        if path is not None:
            Path(path).write_text(text)
        return text

    @classmethod
    def from_json(cls, source):
        """Parameters from a JSON file (a Path, or a str that is not JSON text) or from JSON text."""
        if isinstance(source, Path) or (isinstance(source, str) and not source.lstrip().startswith("{")):
            path = Path(source)
            if not path.is_file():
                raise FileNotFoundError(f"no parameter file at {path}")
            text, origin = path.read_text(), str(path)
        else:
            text, origin = source, "parameter text"
        try:
            data = json.loads(text)
        except json.JSONDecodeError as error:
            raise ValueError(f"{origin} is not JSON: {error}") from None
        if not isinstance(data, dict):
            raise ValueError(f"{origin} does not hold one object of fields")

        # reject missing and extra fields by name
        names = [item.name for item in dataclasses.fields(cls)]
        missing = [name for name in names if name not in data]
        if missing:
            raise ValueError(f"{origin}: missing field {missing[0]}")
        extra = sorted(set(data) - set(names))
        if extra:
            raise ValueError(f"{origin}: unknown field {extra[0]}")
        try:
            return cls(**data)
        except ValueError as error:
            raise ValueError(f"{origin}: {error}") from None

    # Nominal sets

    @classmethod
    def nominal(cls, corner_name, limits=LIMITS):
        """Ideal parameters at a corner of the locked limits, for use until measured sets exist."""
        corners = corner_table(limits)
        if corner_name not in corners:
            raise ValueError(f"corner: {corner_name!r} is not one of {sorted(corners)}")
        corner = corners[corner_name]
        vdd, rscale = corner["vdd"], corner["params"]["rscale"]
        taps = [(LADDER_BOTTOM + LADDER_SPAN * tap / (TAPS - 1)) * vdd for tap in range(TAPS)]
        delays = [NOMINAL_DELAY_START_PS + NOMINAL_FINE_STEP_PS * (NOMINAL_FINE_PER_COARSE * coarse + fine)
                  for coarse in range(16) for fine in range(9)]
        values = dict(
            corner=corner_name, vdd=vdd, temp=corner["temp"], rscale=rscale,
            cscale=corner["params"]["cscale"], wire_scale=corner["params"]["wire_scale"],
            term_ohms=NOMINAL_TERM_OHMS * rscale, pad_farads=0.0, tap_volts=taps, delay_ps=delays,
            ckb_skew_ps=0.0, slicer_offsets_mv=[0.0] * SLICERS, aperture_ps=NOMINAL_APERTURE_PS,
            driver_levels_v=[vdd / 2, 0.75 * vdd, vdd], driver_rise_ps=NOMINAL_EDGE_PS,
            driver_fall_ps=NOMINAL_EDGE_PS)
        sources = {name: NOT_MEASURED for name in values}
        for name in ("corner", "vdd", "temp", "rscale", "cscale", "wire_scale"):
            sources[name] = "corner table of the locked limits"
        return cls(**values, sources=sources)


def corner_table(limits=LIMITS):
    """Corners of the limits file by name."""
    path = Path(limits)
    if not path.is_file():
        raise FileNotFoundError(f"no limits file at {path}")
    with open(path, "rb") as stream:
        table = tomllib.load(stream)
    return {corner["name"]: corner for corner in table.get("corner", [])}
