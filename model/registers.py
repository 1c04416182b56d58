"""Register defaults of the loop codes, read from the logic's package, and their choice."""

import argparse
import math
import re
import sys
from pathlib import Path

from .cycle_loop import Codes, CycleLoop, locked_codes, run_codes
from .parameters import ALPHA_CODES, ICODES, RATIOS, ParameterError, Parameters
from .spice import ROOT
from .zdomain import ModelError, evaluate, operating_point, searched_band, serving_bands, summary

PACKAGE = ROOT / "rtl" / "pll_pkg.sv"
NAMES = {"alpha": "ALPHA_DEFAULT", "icode": "ICODE_DEFAULT"}
LIMITS = {"alpha": ALPHA_CODES, "icode": ICODES}

BANDWIDTH_HZ = (1e6, 3e6)
BANDWIDTH_TARGET_HZ = 2.8e6
PHASE_MARGIN_TARGET_DEG = 58
BASE_ALPHA_CODE = 1
ALPHA_GAIN_LIMIT = 0.30
ZERO_RATIO = 0.25
SETTLE_TOLERANCE = 1e-3
SETTLE_RUN_CYCLES = 200

LITERAL = re.compile(r"^(\d+)'([dbh])([0-9a-fA-F_]+)$")


class RegisterError(ValueError):
    pass


def literal(text):
    text = text.strip()
    match = LITERAL.match(text)
    if match:
        width, base, digits = int(match.group(1)), match.group(2), match.group(3).replace("_", "")
        value = int(digits, {"d": 10, "b": 2, "h": 16}[base])
        if value >= 2 ** width:
            raise RegisterError(f"{text}: value exceeds its width")
        return value
    if re.fullmatch(r"\d+", text):
        return int(text)
    raise RegisterError(f"unparsed literal '{text}'")


def array(text, name):
    """Values of the localparam name, indexed by ratio code."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    matches = list(re.finditer(r"\blocalparam\b([^;=]*?)\b" + name + r"\b\s*(\[[^\]]*\])?\s*=\s*([^;]*);", text))
    if len(matches) != 1:
        raise RegisterError(f"{name}: {len(matches)} declarations, one expected")
    _, unpacked, value = matches[0].groups()
    value = value.strip()
    if value.startswith("'{") and value.endswith("}"):
        items = [literal(item) for item in value[2:-1].split(",")]
        if unpacked is None:
            raise RegisterError(f"{name}: an unpacked list needs an unpacked range")
        bounds = [int(bound) for bound in re.findall(r"\d+", unpacked)]
        descending = len(bounds) == 2 and bounds[0] > bounds[1]
        if descending:
            items.reverse()
    elif value.startswith("{") and value.endswith("}"):
        if unpacked is not None:
            raise RegisterError(f"{name}: a concatenation cannot fill an unpacked array")
        # leftmost item of a packed concatenation holds the most significant bits
        items = [literal(item) for item in value[1:-1].split(",")][::-1]
    else:
        raise RegisterError(f"{name}: unparsed value '{value}'")
    if len(items) != len(RATIOS):
        raise RegisterError(f"{name}: {len(items)} values, {len(RATIOS)} ratio codes expected")
    return items


def read_defaults(path=PACKAGE):
    """{N: (alpha code, icode)} at every ratio, from the logic's package."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RegisterError(f"{path}: {error}") from None
    values = {kind: array(text, name) for kind, name in NAMES.items()}
    for kind, items in values.items():
        if not all(0 <= item < LIMITS[kind] for item in items):
            raise RegisterError(f"{NAMES[kind]}: a code outside 0 to {LIMITS[kind] - 1}")
    return {ratio: (values["alpha"][code], values["icode"][code]) for code, ratio in enumerate(RATIOS)}


def alpha_allowed(parameter_sets, ratio, alpha_code):
    """alpha above 4/16 only where alpha Kinc/Kavg stays at most 0.30 at every corner, in the band that
    the search keeps there.

    The other bands that serve the ratio run only under a band override; the
    bandwidth and phase margin bounds hold the pair in every one of them.
    """
    if alpha_code <= BASE_ALPHA_CODE:
        return True
    alpha = (3 + alpha_code) / 16
    return all(alpha * operating_point(parameters, searched_band(parameters, ratio), ratio).linearity
               <= ALPHA_GAIN_LIMIT for parameters in parameter_sets)


def margins(parameter_sets, ratio, alpha_code, icode):
    """Least and greatest bandwidth and least phase margin of one code pair over every corner and band."""
    figures = []
    for parameters in parameter_sets:
        figures += evaluate(parameters, {ratio: (alpha_code, icode)}, ratios=[ratio])
    return summary(figures)


def lock_cycles(path=PACKAGE):
    """LOCK_CYCLES of the logic's package: reference cycles of good increments before the lock flag."""
    try:
        text = re.sub(r"//[^\n]*", " ", Path(path).read_text())
    except OSError as error:
        raise RegisterError(f"{path}: {error}") from None
    matches = re.findall(r"\blocalparam\s+int\s+LOCK_CYCLES\s*=\s*(\d+)\s*;", text)
    if len(matches) != 1:
        raise RegisterError(f"LOCK_CYCLES: {len(matches)} declarations in {path}, one expected")
    return int(matches[0])


def settle_cycles(parameters, ratio, alpha_code, icode):
    """Reference cycles from the end of band search, with vctrl at the middle preset in the band that the
    search keeps, to the last cycle whose output lies over SETTLE_TOLERANCE from N fref (the per-cycle loop)."""
    band = searched_band(parameters, ratio)
    ratio_code = RATIOS.index(ratio)
    loop = CycleLoop(parameters)
    loop.vctrl_v = parameters.preset_v[1]
    run_codes(loop, Codes(osc_enable=1, band=band, ratio=ratio_code), 3)
    cycles = run_codes(loop, locked_codes(band, ratio_code, alpha=alpha_code, icode=icode), SETTLE_RUN_CYCLES)
    target = ratio * parameters.reference_hz
    outside = [index for index, cycle in enumerate(cycles) if abs(cycle.frequency_hz / target - 1) > SETTLE_TOLERANCE]
    if outside and outside[-1] == len(cycles) - 1:
        raise ModelError(f"N = {ratio} has not settled within {SETTLE_RUN_CYCLES} cycles at {parameters.corner}")
    return outside[-1] + 1 if outside else 0


def zero_ratio(parameter_sets, ratio, alpha_code, icode):
    """Geometric mean over every corner and band of a / g^2, the integral zero over the crossover."""
    values = []
    for parameters in parameter_sets:
        figures = evaluate(parameters, {ratio: (alpha_code, icode)}, ratios=[ratio])
        values += [figure.integral_gain / figure.proportional_gain ** 2 for figure in figures]
    return math.exp(sum(math.log(value) for value in values) / len(values))


def choose(parameter_sets):
    """Per ratio, the alpha and icode defaults.

    Every pair considered meets the bounds at every corner given and every band
    that serves the ratio there: bandwidth 1 to 2.8 MHz, phase margin 58
    degrees, and the alpha rule. Both targets sit inside the specification's
    3 MHz and 55 degrees, so that a corner set written after a small circuit
    change does not put a default on the row. alpha is the largest that
    leaves a pair, because a wider loop suppresses more of the oscillator's
    noise at every ratio; the reference spur that grows with it is measured
    at every ratio on transistors. icode then puts the zero nearest a quarter
    of the crossover (critical damping), among the icodes that bring the
    output within 0.1 % of N fref, from the middle preset in the band that
    the search keeps, before the lock detector's LOCK_CYCLES can end, so that
    the lock flag never rises on a loop still pulling in.
    """
    chosen = {}
    earliest_lock = lock_cycles()
    for ratio in RATIOS:
        candidates = []
        for alpha_code in range(ALPHA_CODES):
            if not alpha_allowed(parameter_sets, ratio, alpha_code):
                continue
            for icode in range(ICODES):
                try:
                    low, high, margin = margins(parameter_sets, ratio, alpha_code, icode)
                    zero = zero_ratio(parameter_sets, ratio, alpha_code, icode)
                    settle = max(settle_cycles(parameters, ratio, alpha_code, icode) for parameters in parameter_sets)
                except ModelError:
                    continue
                if (low >= BANDWIDTH_HZ[0] and high <= BANDWIDTH_TARGET_HZ and margin >= PHASE_MARGIN_TARGET_DEG
                        and settle <= earliest_lock):
                    rank = (-alpha_code, abs(math.log(zero / ZERO_RATIO)))
                    candidates.append((rank, alpha_code, icode, low, high, margin, zero, settle))
        if not candidates:
            raise RegisterError(f"no alpha and icode meet the bounds at N = {ratio}")
        _, alpha_code, icode, low, high, margin, zero, settle = min(candidates)
        chosen[ratio] = {"alpha_code": alpha_code, "icode": icode, "bandwidth_min_hz": low,
                         "bandwidth_max_hz": high, "phase_margin_min_deg": margin, "zero_ratio": zero,
                         "settle_cycles": settle}
    return chosen


def main(argv=None):
    parser = argparse.ArgumentParser(description="Choose the alpha and icode defaults over parameter sets.")
    parser.add_argument("sets", nargs="+", help="parameters.json of a model bench run, or a corner set")
    args = parser.parse_args(argv)
    try:
        parameter_sets = [Parameters.from_json(path) for path in args.sets]
        chosen = choose(parameter_sets)
    except (ParameterError, RegisterError, ModelError, OSError) as error:
        print(f"registers: {error}", file=sys.stderr)
        return 1
    print("corners = " + ", ".join(parameters.corner for parameters in parameter_sets))
    print(f"lock_cycles = {lock_cycles()}")
    for ratio, choice in chosen.items():
        print(f"n{ratio}: alpha_code = {choice['alpha_code']}, icode = {choice['icode']}, "
              f"bandwidth {choice['bandwidth_min_hz'] / 1e6:.2f} to {choice['bandwidth_max_hz'] / 1e6:.2f} MHz, "
              f"phase margin {choice['phase_margin_min_deg']:.1f} deg, a/g^2 {choice['zero_ratio']:.3f}, "
              f"settle {choice['settle_cycles']} cycles")
    return 0


if __name__ == "__main__":
    sys.exit(main())
