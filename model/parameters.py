"""Loop parameters at one corner, as the characterisation decks measure them.

Every quantity is in SI units and its name carries the unit. A set is written
to and read from JSON, so that a run folder keeps the figures that a model run
used.
"""

import json
import math
from dataclasses import asdict, dataclass, field, fields

REFERENCE_HZ = 37.5e6
WINDOW_V = (0.5, 1.2)
RATIOS = (8, 10, 12, 14, 16)
BANDS = 4
ALPHA_CODES = 4
ICODES = 8


class ParameterError(ValueError):
    pass


@dataclass
class Band:
    """Tuning of one band over the control window, vctrl ascending."""

    vctrl_v: list
    iin_a: list
    f_hz: list

    def check(self, name):
        size = len(self.vctrl_v)
        if size < 5 or len(self.iin_a) != size or len(self.f_hz) != size:
            raise ParameterError(f"{name}: at least five equal-length points are needed")
        if any(b <= a for a, b in zip(self.vctrl_v, self.vctrl_v[1:])):
            raise ParameterError(f"{name}: vctrl must ascend")
        if any(b <= a for a, b in zip(self.iin_a, self.iin_a[1:])):
            raise ParameterError(f"{name}: iin must rise with vctrl")
        if any(b <= a for a, b in zip(self.f_hz, self.f_hz[1:])):
            raise ParameterError(f"{name}: frequency must rise with iin")


@dataclass
class Parameters:
    corner: str
    vdd_v: float
    temp_c: float
    bands: list
    # proportional pump: pulse current over the oscillator input current, and the
    # relative up/down charge mismatch (up - down) / mean, per alpha code
    proportional_ratio: list
    proportional_mismatch: list
    # integral pump per icode: source and sink currents, and the net charge a
    # cycle left by equal up and dn pulses (switch charge, positive charges Ci)
    integral_up_a: list
    integral_down_a: list
    integral_offset_c: list
    ci_f: float
    # Ci current in hold at the corner's temperature, positive when it charges Ci
    hold_leakage_a: float
    overlap_s: float
    # restarted oscillator: relative frequency error against time from osc_enable
    restart_time_s: list = field(default_factory=list)
    restart_error: list = field(default_factory=list)
    # first comparison after standby exit: fb minus ref, and the vctrl step it makes
    first_comparison_s: float = 0.0
    first_vctrl_step_v: float = 0.0
    reference_hz: float = REFERENCE_HZ
    window_v: tuple = WINDOW_V
    preset_v: tuple = (0.5, 0.85, 1.2)
    notes: dict = field(default_factory=dict)

    def check(self):
        if len(self.bands) != BANDS:
            raise ParameterError(f"{len(self.bands)} bands, {BANDS} expected")
        for index, band in enumerate(self.bands):
            band.check(f"band {index}")
        for name, size in (("proportional_ratio", ALPHA_CODES), ("proportional_mismatch", ALPHA_CODES),
                           ("integral_up_a", ICODES), ("integral_down_a", ICODES),
                           ("integral_offset_c", ICODES)):
            values = getattr(self, name)
            if len(values) != size:
                raise ParameterError(f"{name}: {len(values)} values, {size} expected")
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, float) and not math.isfinite(value):
                raise ParameterError(f"{item.name} is not a finite number")
        if self.ci_f <= 0 or min(self.integral_up_a) <= 0 or min(self.integral_down_a) <= 0:
            raise ParameterError("Ci and the integral pump currents must be positive")
        if len(self.restart_time_s) != len(self.restart_error):
            raise ParameterError("restart curve columns differ in length")
        return self

    def to_json(self, path):
        with open(path, "w") as handle:
            json.dump(asdict(self), handle, indent=1)

    @classmethod
    def from_json(cls, path):
        with open(path) as handle:
            data = json.load(handle)
        try:
            data["bands"] = [Band(**band) for band in data["bands"]]
            data["window_v"] = tuple(data.get("window_v", WINDOW_V))
            data["preset_v"] = tuple(data.get("preset_v", (0.5, 0.85, 1.2)))
            return cls(**data).check()
        except (KeyError, TypeError) as error:
            raise ParameterError(f"{path}: {error}") from None
