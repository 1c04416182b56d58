"""Loop parameters at one corner, as the characterisation decks measure them.

Every quantity is in SI units and its name carries the unit. A set is written
to and read from JSON, so that a run folder keeps the figures that a model run
used.
"""

import argparse
import hashlib
import json
import math
import subprocess
import sys
from dataclasses import asdict, dataclass, field, fields
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
REFERENCE_HZ = 37.5e6
RATIOS = (8, 10, 12, 14, 16)
BANDS = 4
ALPHA_CODES = 4
ICODES = 8
PULSE_POINTS = 3
STAMPED_FOLDERS = ("spice", "benches", "layout")
# preset taps and the tuning points that stand on them are printed to about 1 uV
WINDOW_TOLERANCE_V = 1e-4


class ParameterError(ValueError):
    pass


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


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
    # cycle left by equal up and dn pulses (switch charge, positive charges Ci),
    # at the bottom (integral_offset_c) and the top of the window
    integral_up_a: list
    integral_down_a: list
    integral_offset_c: list
    ci_f: float
    # Ci current in hold at the corner's temperature, positive when it charges Ci
    hold_leakage_a: float
    overlap_s: float
    # control window (the preset taps, or the integral pump's compliance where
    # narrower) and the low, mid and high preset taps, all measured at the corner
    window_v: tuple
    preset_v: tuple
    integral_offset_high_c: list = field(default_factory=list)
    # proportional pulse ratio per alpha code at a few input currents across the window
    pulse_iin_a: list = field(default_factory=list)
    pulse_ratio: list = field(default_factory=list)
    # restarted oscillator: relative frequency error against time from osc_enable
    restart_time_s: list = field(default_factory=list)
    restart_error: list = field(default_factory=list)
    # first comparison after standby exit: fb minus ref, and the vctrl step it makes
    first_comparison_s: float = 0.0
    first_vctrl_step_v: float = 0.0
    # standby exit: the vctrl step as hold_n and pump_enable rise, and the restarted
    # frequency before the release over the locked one, less 1; None where not measured
    gate_vctrl_step_v: float | None = None
    restart_offset: float | None = None
    reference_hz: float = REFERENCE_HZ
    generated_by: str = ""
    stamp: dict = field(default_factory=dict)
    notes: dict = field(default_factory=dict)

    def check(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if item.type is float and not number(value):
                raise ParameterError(f"{item.name} is not a finite number")
        if not isinstance(self.bands, list) or len(self.bands) != BANDS:
            raise ParameterError(f"{BANDS} bands expected")
        for name, value in self.lists():
            if not isinstance(value, list) or not all(number(item) for item in value):
                raise ParameterError(f"{name} must be a list of finite numbers")
        for index, band in enumerate(self.bands):
            band.check(f"band {index}")
        for name, size in (("proportional_ratio", ALPHA_CODES), ("proportional_mismatch", ALPHA_CODES),
                           ("integral_up_a", ICODES), ("integral_down_a", ICODES),
                           ("integral_offset_c", ICODES)):
            values = getattr(self, name)
            if len(values) != size:
                raise ParameterError(f"{name}: {len(values)} values, {size} expected")
        if self.integral_offset_high_c and len(self.integral_offset_high_c) != ICODES:
            raise ParameterError(f"integral_offset_high_c: {len(self.integral_offset_high_c)} values, "
                                 f"{ICODES} expected")

        # ranges wide enough for every corner, narrow enough to catch a unit slip
        for name, value, low, high in (
                ("ci_f", self.ci_f, 1e-12, 100e-12),
                ("overlap_s", self.overlap_s, 1e-12, 2e-9),
                ("hold_leakage_a", abs(self.hold_leakage_a), 0, 1e-6),
                ("reference_hz", self.reference_hz, 1e6, 1e9),
                ("first_comparison_s", abs(self.first_comparison_s), 0, 20e-9),
                ("first_vctrl_step_v", abs(self.first_vctrl_step_v), 0, 0.5)):
            if not low <= value <= high:
                raise ParameterError(f"{name} = {value:g} lies outside {low:g} to {high:g}")
        for name, value, high in (("gate_vctrl_step_v", self.gate_vctrl_step_v, 0.5),
                                  ("restart_offset", self.restart_offset, 0.2)):
            if value is None:
                continue
            if not number(value) or abs(value) > high:
                raise ParameterError(f"{name} = {value!r} is not a number within {high:g} of zero")
        for name, values, low, high in (
                ("proportional_ratio", self.proportional_ratio, 0.02, 1.0),
                ("proportional_mismatch", [abs(value) for value in self.proportional_mismatch], 0, 0.5),
                ("integral_up_a", self.integral_up_a, 0.1e-6, 100e-6),
                ("integral_down_a", self.integral_down_a, 0.1e-6, 100e-6),
                ("integral_offset_c", [abs(value) for value in self.integral_offset_c], 0, 100e-15),
                ("integral_offset_high_c", [abs(value) for value in self.integral_offset_high_c], 0, 100e-15)):
            if values and not low <= min(values) <= max(values) <= high:
                raise ParameterError(f"{name} lies outside {low:g} to {high:g}")
        for index, band in enumerate(self.bands):
            if not (0.1e-3 <= band.iin_a[0] and band.iin_a[-1] <= 10e-3
                    and 10e6 <= band.f_hz[0] and band.f_hz[-1] <= 5e9):
                raise ParameterError(f"band {index}: iin or frequency outside any plausible range")

        self.check_window()
        self.check_pulses()

        if len(self.restart_time_s) != len(self.restart_error):
            raise ParameterError("restart curve columns differ in length")
        if any(b <= a for a, b in zip(self.restart_time_s, self.restart_time_s[1:])):
            raise ParameterError("restart times must ascend")
        return self

    def check_window(self):
        for name, values, size in (("window_v", self.window_v, 2), ("preset_v", self.preset_v, 3)):
            if not isinstance(values, tuple) or len(values) != size or not all(number(v) for v in values):
                raise ParameterError(f"{name} must hold {size} finite numbers")
            if any(b <= a for a, b in zip(values, values[1:])) or not 0 < values[0] < values[-1] < self.vdd_v:
                raise ParameterError(f"{name} = {values} must ascend inside the supply")
        low, high = self.window_v
        if low < self.preset_v[0] - WINDOW_TOLERANCE_V or high > self.preset_v[2] + WINDOW_TOLERANCE_V:
            raise ParameterError(f"window {low:.4f} to {high:.4f} V lies outside the preset taps")
        for index, band in enumerate(self.bands):
            if band.vctrl_v[0] > low + WINDOW_TOLERANCE_V or band.vctrl_v[-1] < high - WINDOW_TOLERANCE_V:
                raise ParameterError(f"band {index}: the tuning table does not span the window")

    def check_pulses(self):
        if not self.pulse_iin_a and not self.pulse_ratio:
            return
        currents = self.pulse_iin_a
        if len(currents) != PULSE_POINTS or any(b <= a for a, b in zip(currents, currents[1:])):
            raise ParameterError(f"pulse_iin_a must hold {PULSE_POINTS} ascending currents")
        if not 0.1e-3 <= currents[0] < currents[-1] <= 10e-3:
            raise ParameterError("pulse_iin_a lies outside any plausible input current")
        if (not isinstance(self.pulse_ratio, list) or len(self.pulse_ratio) != ALPHA_CODES
                or any(not isinstance(row, list) or len(row) != PULSE_POINTS for row in self.pulse_ratio)):
            raise ParameterError(f"pulse_ratio must hold {PULSE_POINTS} values for each of {ALPHA_CODES} codes")
        values = [value for row in self.pulse_ratio for value in row]
        if not all(number(value) and 0.02 <= value <= 1.0 for value in values):
            raise ParameterError("pulse_ratio lies outside 0.02 to 1")

    def standby_exit_terms(self):
        """The gate step and the restart offset, refused where the set does not carry them."""
        missing = [name for name in ("gate_vctrl_step_v", "restart_offset") if getattr(self, name) is None]
        if missing:
            raise ParameterError(f"the {self.corner} set lacks the standby exit's {' and '.join(missing)}, so a "
                                 f"restart can't be modelled; the set must be made again from the standby exit deck")
        return self.gate_vctrl_step_v, self.restart_offset

    def pulse_ratio_at(self, alpha_code, iin_a):
        """Pulse current over iin at alpha_code, interpolated at iin_a and held beyond the points.

        A set without points across the window (one written before they were
        measured) gives the mid-window ratio.
        """
        if not self.pulse_iin_a:
            return self.proportional_ratio[alpha_code]
        return float(np.interp(iin_a, self.pulse_iin_a, self.pulse_ratio[alpha_code]))

    def lists(self):
        yield from ((name, getattr(self, name)) for name in (
            "proportional_ratio", "proportional_mismatch", "integral_up_a", "integral_down_a",
            "integral_offset_c", "integral_offset_high_c", "restart_time_s", "restart_error", "pulse_iin_a"))
        for index, band in enumerate(self.bands):
            if not isinstance(band, Band):
                raise ParameterError(f"band {index} is not a tuning table")
            for name in ("vctrl_v", "iin_a", "f_hz"):
                yield f"band {index} {name}", getattr(band, name)

    def integral_offset(self, code, vctrl_v):
        """Net charge a cycle of equal pulses at icode, linear in vctrl between the window ends."""
        low = self.integral_offset_c[code]
        if not self.integral_offset_high_c:
            return low
        high = self.integral_offset_high_c[code]
        bottom, top = self.window_v
        share = min(max((vctrl_v - bottom) / (top - bottom), 0.0), 1.0)
        return low + share * (high - low)

    def to_json(self, path):
        with open(path, "w") as handle:
            json.dump(asdict(self), handle, indent=1)

    @classmethod
    def from_json(cls, path):
        with open(path) as handle:
            try:
                data = json.load(handle)
            except json.JSONDecodeError as error:
                raise ParameterError(f"{path}: {error}") from None
        try:
            data["bands"] = [Band(**band) for band in data["bands"]]
            data["window_v"] = tuple(data["window_v"])
            data["preset_v"] = tuple(data["preset_v"])
            return cls(**data).check()
        except (KeyError, TypeError, AttributeError) as error:
            raise ParameterError(f"{path}: {error}") from None


HASHED = "every file that git tracks under spice/, benches/ and layout/, in path order, as its path, size and contents"


def git(*arguments, root=ROOT):
    try:
        result = subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise ParameterError(f"git {' '.join(arguments)} failed: {error}") from None
    return result.stdout


def tracked_sources(root=ROOT):
    paths = sorted(path for path in git("ls-files", "-z", "--", *STAMPED_FOLDERS, root=root).split("\0") if path)
    if not paths:
        raise ParameterError(f"git tracks no file under {', '.join(STAMPED_FOLDERS)}")
    return paths


def source_hash(root=ROOT):
    """sha256 of HASHED, read from the working tree; a tracked file that is gone counts as changed."""
    digest = hashlib.sha256()
    for path in tracked_sources(root):
        try:
            content = (Path(root) / path).read_bytes()
        except FileNotFoundError:
            digest.update(f"{path}\0gone\0".encode())
            continue
        digest.update(f"{path}\0{len(content)}\0".encode())
        digest.update(content)
    return digest.hexdigest()


def make_stamp(root=ROOT):
    return {"commit": git("rev-parse", "HEAD", root=root).strip(),
            "modified_sources": bool(git("status", "--porcelain", "--", *STAMPED_FOLDERS, root=root).strip()),
            "source_hash": source_hash(root), "hashed": HASHED}


def staleness(parameters, root=ROOT):
    """Why a set no longer stands for the sources, or an empty string."""
    if not parameters.stamp:
        return "the set carries no stamp"
    if parameters.stamp.get("source_hash") != source_hash(root):
        return f"the sources changed since the set was made at {parameters.stamp.get('commit', 'an unknown commit')}"
    return ""


def newest_source_s(root=ROOT):
    times = [(Path(root) / path).stat().st_mtime for path in tracked_sources(root) if (Path(root) / path).exists()]
    return max(times)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Copy a parameter set, checked and stamped with what made it.")
    parser.add_argument("source")
    parser.add_argument("destination")
    parser.add_argument("--generated-by", required=True)
    args = parser.parse_args(argv)
    try:
        parameters = Parameters.from_json(args.source)
        started = parameters.notes.get("started_unix_s")
        if not number(started):
            raise ParameterError(f"{args.source} does not say when its run started")
        if newest_source_s() > started:
            raise ParameterError(f"{args.source} is older than the sources, so its run must be repeated")
        parameters.generated_by = args.generated_by
        parameters.stamp = make_stamp()
    except ParameterError as error:
        print(f"parameters: {error}", file=sys.stderr)
        return 1
    parameters.to_json(args.destination)
    return 0


if __name__ == "__main__":
    sys.exit(main())
