"""Loop parameters at one corner from block decks run through the corner's header and netlist."""

import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .parameters import ALPHA_CODES, BANDS, ICODES, PULSE_POINTS, WINDOW_TOLERANCE_V, Band, ParameterError, Parameters
from .spice import ROOT, SimulationError, defined_subcircuits, run_ngspice

TUNING_DECK = ROOT / "benches" / "tuning_curve.sp"
DETECTOR_DECK = ROOT / "benches" / "detector.sp"
PROPORTIONAL_DECK = ROOT / "benches" / "proportional_pump.sp"
INTEGRAL_DECK = ROOT / "benches" / "integral_pump.sp"
STANDBY_DECK = ROOT / "benches" / "standby_exit.sp"
RESTART_POINTS = 8
MIN_TUNING_POINTS = 6
# two ngspice runs at a time, so that a two-core machine is never oversubscribed
PARALLEL_DECKS = 2
TAPS = ("vpreset_low_v", "vpreset_mid_v", "vpreset_high_v")

PARTS = ("tuning", "proportional", "integral", "detector", "standby")
LOOP_PARTS = ("tuning", "proportional", "integral", "detector")
# longest first, so that two at a time finish together
START_ORDER = ("standby", "tuning", "proportional", "integral", "detector")

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.I)
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class CharacterisationError(RuntimeError):
    pass


def prepare_deck(text, header, netlist):
    """The deck with its ../spice includes replaced by the corner's header and netlist.

    The header and netlist go where the first spice include stood. A spice file
    whose cells the netlist does not define (pll_core) is kept, by absolute path.
    """
    cells = defined_subcircuits(Path(netlist).read_text())
    lines = text.splitlines()
    if len(lines) < 2 or lines[0].lstrip().startswith("."):
        raise CharacterisationError("a deck must begin with its title line")
    output = [lines[0]]
    placed = False
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if not match or not match.group(1).startswith("../spice/"):
            if match:
                raise CharacterisationError(f"include outside spice/ in a block deck: {line.strip()}")
            if re.match(r"^\s*\.lib\b", line, re.I):
                raise CharacterisationError("a block deck may not load a library")
            output.append(line)
            continue
        if not placed:
            output += [f".include {header}", f".include {netlist}"]
            placed = True
        path = ROOT / "spice" / match.group(1)[len("../spice/"):]
        if not path.is_file():
            raise CharacterisationError(f"{line.strip()}: no such file")
        if not defined_subcircuits(path.read_text()) <= cells:
            output.append(f".include {path}")
    if not placed:
        raise CharacterisationError("the deck includes no spice/ file")
    return "\n".join(output) + "\n"


def read_figures(text, names):
    """Values of names from a run log, each printed exactly once as 'name = number'."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise CharacterisationError(f"{match.group(1)} printed twice")
            try:
                value = float(match.group(2))
            except ValueError:
                raise CharacterisationError(f"unparsed figure: {line.strip()}") from None
            if not math.isfinite(value):
                raise CharacterisationError(f"{match.group(1)} is not finite: {line.strip()}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise CharacterisationError(f"figures missing: {', '.join(missing[:6])}"
                                    + (f" and {len(missing) - 6} more" if len(missing) > 6 else ""))
    return found


def indexed_names(text, pattern):
    """The indices k for which a figure named pattern.format(k) is printed, checked contiguous from 0."""
    regex = re.compile("^" + pattern.replace("{}", r"(\d+)") + " = ", re.M)
    indices = sorted({int(match.group(1)) for match in regex.finditer(text)})
    if indices != list(range(len(indices))):
        raise CharacterisationError(f"{pattern}: points {indices} are not numbered from 0")
    return len(indices)


class Runner:
    def __init__(self, header, netlist, folder):
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.folder = Path(folder)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise CharacterisationError(f"{path}: no such file")
        self.folder.mkdir(parents=True, exist_ok=True)
        self.cpu_s = {}

    def run(self, name, text):
        deck = self.folder / f"{name}.sp"
        deck.write_text(prepare_deck(text, self.header, self.netlist))
        log = self.folder / f"{name}.log"
        self.cpu_s[name] = run_ngspice(deck, log)
        return log.read_text(errors="replace")


def tuning(runner):
    """Every band's table from the preset taps of the deck's own bias, the window between the outer taps."""
    text = runner.run("tuning_curve", TUNING_DECK.read_text())
    points = indexed_names(text, "vctrl_p{}_v")
    if points < MIN_TUNING_POINTS:
        raise CharacterisationError(f"{points} tuning points, {MIN_TUNING_POINTS} needed")
    names = list(TAPS) + [f"vctrl_p{k}_v" for k in range(points)]
    names += [f"{kind}_band{b}_p{k}_{unit}" for b in range(BANDS) for k in range(points)
              for kind, unit in (("f", "mhz"), ("iin", "ma"))]
    figures = read_figures(text, names)
    vctrl = [figures[f"vctrl_p{k}_v"] for k in range(points)]
    presets = tuple(figures[name] for name in TAPS)
    if abs(vctrl[0] - presets[0]) > WINDOW_TOLERANCE_V or abs(vctrl[-1] - presets[2]) > WINDOW_TOLERANCE_V:
        raise CharacterisationError(f"tuning points {vctrl[0]:.4f} to {vctrl[-1]:.4f} V do not end at the "
                                    f"preset taps {presets[0]:.4f} and {presets[2]:.4f} V")
    return {"bands": [Band(vctrl_v=list(vctrl),
                           iin_a=[figures[f"iin_band{b}_p{k}_ma"] * 1e-3 for k in range(points)],
                           f_hz=[figures[f"f_band{b}_p{k}_mhz"] * 1e6 for k in range(points)])
                      for b in range(BANDS)],
            "preset_v": presets,
            "window_v": (presets[0], presets[2])}


def proportional(runner):
    """Pulse ratio and mismatch at mid window, and the ratio at PULSE_POINTS input currents across it."""
    text = runner.run("proportional_pump", PROPORTIONAL_DECK.read_text())
    names = [f"ratio_alpha{a}" for a in range(ALPHA_CODES)]
    names += [f"mismatch_alpha{a}_pct" for a in range(ALPHA_CODES)]
    names += [f"pulse_{kind}_p{k}_{unit}" for k in range(PULSE_POINTS)
              for kind, unit in (("vctrl", "v"), ("iin", "ma"))]
    names += [f"ratio_alpha{a}_p{k}" for a in range(ALPHA_CODES) for k in range(PULSE_POINTS)]
    figures = read_figures(text, names)
    if indexed_names(text, "pulse_iin_p{}_ma") != PULSE_POINTS:
        raise CharacterisationError(f"the proportional deck prints other than {PULSE_POINTS} pulse points")
    vctrl = [figures[f"pulse_vctrl_p{k}_v"] for k in range(PULSE_POINTS)]
    currents = [figures[f"pulse_iin_p{k}_ma"] * 1e-3 for k in range(PULSE_POINTS)]
    if any(b <= a for a, b in zip(vctrl, vctrl[1:])) or any(b <= a for a, b in zip(currents, currents[1:])):
        raise CharacterisationError(f"pulse points must ascend in vctrl and iin: {vctrl} V, {currents} A")
    return {"proportional_ratio": [figures[f"ratio_alpha{a}"] for a in range(ALPHA_CODES)],
            "proportional_mismatch": [figures[f"mismatch_alpha{a}_pct"] / 100 for a in range(ALPHA_CODES)],
            "pulse_iin_a": currents,
            "pulse_ratio": [[figures[f"ratio_alpha{a}_p{k}"] for k in range(PULSE_POINTS)]
                            for a in range(ALPHA_CODES)],
            "pulse_vctrl_v": vctrl}


def integral(runner):
    text = runner.run("integral_pump", INTEGRAL_DECK.read_text())
    names = ["leak_hold_na", "ci_pf"]
    for c in range(ICODES):
        names += [f"i_up_code{c}_ua", f"i_dn_code{c}_ua",
                  f"net_charge_code{c}_low_fc", f"net_charge_code{c}_high_fc"]
    figures = read_figures(text, names)
    return {"integral_up_a": [figures[f"i_up_code{c}_ua"] * 1e-6 for c in range(ICODES)],
            "integral_down_a": [figures[f"i_dn_code{c}_ua"] * 1e-6 for c in range(ICODES)],
            "integral_offset_c": [figures[f"net_charge_code{c}_low_fc"] * 1e-15 for c in range(ICODES)],
            "integral_offset_high_c": [figures[f"net_charge_code{c}_high_fc"] * 1e-15 for c in range(ICODES)],
            "hold_leakage_a": figures["leak_hold_na"] * 1e-9,
            "ci_f": figures["ci_pf"] * 1e-12}


def detector(runner):
    text = runner.run("detector", DETECTOR_DECK.read_text())
    return {"overlap_s": read_figures(text, ["overlap_ps"])["overlap_ps"] * 1e-12}


def standby(runner):
    text = runner.run("standby_exit", STANDBY_DECK.read_text())
    names = ["first_comparison_ps", "vctrl_step_mv", "vctrl_gate_step_mv", "restart_offset_pct"]
    names += [f"restart_{kind}_{k}" for k in range(RESTART_POINTS) for kind in ("time_ns", "error_pct")]
    figures = read_figures(text, names)
    return {"first_comparison_s": figures["first_comparison_ps"] * 1e-12,
            "first_vctrl_step_v": figures["vctrl_step_mv"] * 1e-3,
            "gate_vctrl_step_v": figures["vctrl_gate_step_mv"] * 1e-3,
            "restart_offset": figures["restart_offset_pct"] / 100,
            "restart_time_s": [figures[f"restart_time_ns_{k}"] * 1e-9 for k in range(RESTART_POINTS)],
            "restart_error": [figures[f"restart_error_pct_{k}"] / 100 for k in range(RESTART_POINTS)]}


def switch_charge(values):
    """Take the DC mismatch out of the pulsed net charge, which the loop equations carry on their own.

    The integral deck's equal pulses last one detector overlap, so their net
    charge holds (Iup - Idn) tr besides the switch charge Qoff.
    """
    overlap = values["overlap_s"]
    for name in ("integral_offset_c", "integral_offset_high_c"):
        values[name] = [charge - (up - down) * overlap for charge, up, down
                        in zip(values[name], values["integral_up_a"], values["integral_down_a"])]


STEPS = {"tuning": tuning, "proportional": proportional, "integral": integral,
         "detector": detector, "standby": standby}


def characterise(header, netlist, folder, corner, vdd_v, temp_c, parts=PARTS):
    """Run the decks of the chosen parts and return the checked parameter set.

    Every part that the loop needs (LOOP_PARTS) must be among parts, because
    the parameter set cannot stand without them.
    """
    unknown = set(parts) - set(PARTS)
    if unknown:
        raise CharacterisationError(f"unknown parts: {', '.join(sorted(unknown))}")
    missing = set(LOOP_PARTS) - set(parts)
    if missing:
        raise CharacterisationError(f"the loop parts are all needed, {', '.join(sorted(missing))} left out")
    runner = Runner(header, netlist, folder)
    chosen = [part for part in START_ORDER if part in parts]
    # the first deck to fail raises here
    with ThreadPoolExecutor(max_workers=PARALLEL_DECKS) as pool:
        results = [pool.submit(STEPS[part], runner) for part in chosen]
        values = {}
        for result in results:
            values.update(result.result())
    return assemble(values, corner, vdd_v, temp_c, runner.cpu_s, parts)


def assemble(values, corner, vdd_v, temp_c, cpu_s, parts):
    """The parameter set from the values of the decks that ran."""
    values = dict(values)
    switch_charge(values)
    pulse_vctrl = values.pop("pulse_vctrl_v")
    try:
        parameters = Parameters(corner=corner, vdd_v=float(vdd_v), temp_c=float(temp_c), **values)
        parameters.notes["pulse_vctrl_v"] = pulse_vctrl
        parameters.notes["cpu_s"] = dict(cpu_s)
        parameters.notes["parts"] = [part for part in PARTS if part in parts]
        return parameters.check()
    except (ParameterError, TypeError) as error:
        raise CharacterisationError(f"parameters at {corner}: {error}") from None

