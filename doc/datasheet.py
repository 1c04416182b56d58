"""Datasheet of the PLL from a sign-off run: doc/datasheet.rst and its plots.

    python -m doc.datasheet build/signoff/pll --run "clean-clone CI run at <commit>"
"""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from doc import phase_noise, plot_lock
from model import noise_shaping, registers
from model.parameters import RATIOS, ParameterError, Parameters
from model.spice import ROOT, SimulationError, netlist_sources

LIMITS = ROOT / "signoff" / "pll.limits.toml"
CONFIGURATION = ROOT / "signoff" / "pll.toml"
PACKAGE = ROOT / "rtl" / "pll_pkg.sv"
CONTROL = ROOT / "rtl" / "pll_control.sv"
CORE = ROOT / "spice" / "pll_core.spice"
NOISE_RATIO = 16
IMAGE_LIMIT_BYTES = 150_000
GENERATOR = "python -m doc.datasheet"

FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")

JITTER_FIGURE = "n{n}_jitter_ps"
JITTER_ELSEWHERE = "in Phase noise and jitter, Other ratios (make noise-ratios)"
NOT_RUN = "not run at this corner"

# label, unit, bench, figure at ratio N, format
RATIO_FIGURES = (
    ("band kept by the band search", "", "model", "n{n}_chosen_band", "{:.0f}"),
    ("control voltage in that band", "V", "model", "n{n}_vctrl_v", "{:.3f}"),
    ("band of the transistor loop", "", "ratios", "n{n}_band", "{:.0f}"),
    ("control voltage of the transistor loop", "V", "ratios", "n{n}_vctrl_v", "{:.3f}"),
    ("output frequency of the transistor loop", "MHz", "ratios", "n{n}_frequency_mhz", "{:.2f}"),
    ("closed-loop bandwidth", "MHz", "model", "n{n}_bandwidth_mhz", "{:.2f}"),
    ("phase margin", "deg", "model", "n{n}_phase_margin_deg", "{:.1f}"),
    ("jitter, 10 kHz to 15 MHz, estimate", "ps rms", "model", JITTER_FIGURE, "{:.2f}"),
    ("reference spur", "dBc", "ratios", "n{n}_spur_dbc", "{:.1f}"),
    ("static phase error", "ps", "ratios", "n{n}_static_phase_error_ps", "{:.1f}"),
    ("output duty cycle", "%", "ratios", "n{n}_duty_pct", "{:.2f}"),
    ("cold lock, band search included", "us", "model", "n{n}_lock_us", "{:.2f}"),
    ("relock after 50 us of standby", "us", "model", "n{n}_relock_us", "{:.3f}"),
    ("supply power in lock", "mW", "ratios", "n{n}_power_mw", "{:.2f}"),
)
STANDBY_FIGURE = ("ratios", "standby_power_mw")
FLOW_FIGURES = (
    ("worst setup slack", "ns", "setup_slack_ns", "{:.3g}"),
    ("worst hold slack", "ns", "hold_slack_ns", "{:.3g}"),
    ("routing and DRC violations", "", "violations", "{:.0f}"),
    ("gate-level cases run", "", "gate_cases", "{:.0f}"),
    ("gate-level cases failed", "", "gate_failures", "{:.0f}"),
    ("unknown outputs in gate-level simulation", "", "gate_unknown_outputs", "{:.0f}"),
)
JITTER_PART = re.compile(rf"^n{NOISE_RATIO}_jitter_(\w+)_ps$")
JITTER_CONDITIONS = (
    ("band", "-", "jitter_band", "{:.0f}"),
    ("proportional alpha code", "-", "jitter_alpha_code", "{:.0f}"),
    ("detector overlap", "ps", "jitter_overlap_ps", "{:.0f}"),
)
TUNING_FIGURES = ("vpreset_low_v", "vpreset_mid_v", "vpreset_high_v", "supply_gain_mhz_per_v")
RIPPLE_FIGURES = ("ripple_jitter_ps", "ripple_worst_mhz", "ripple_rail_gain_mhz_per_v", "ripple_current_gain_mhz_per_ma")
PAGE_BENCHES = ("model", "ratios", "tuning")

PINS = (
    ("ref_clk", "in", 1, "37.5 MHz reference, to the logic and to the detector (pll_core ref)"),
    ("rst_n", "in", 1, "reset, active low, asserted asynchronously and released through a two-flop synchroniser"),
    ("reg_write", "in", 1, "register write strobe, taken on the rising reference edge"),
    ("reg_address", "in", 4, "register address"),
    ("reg_write_data", "in", 8, "register write data"),
    ("reg_read_data", "out", 8, "the register at reg_address, one cycle later"),
    ("locked", "out", 1, "lock flag, as STATUS bit 0"),
    ("lost_lock", "out", 1, "sticky lost-lock flag, as STATUS bit 1"),
    ("calibration_failure", "out", 1, "the band search found no band that reaches N fref, as STATUS bit 2"),
    ("refused_write", "out", 1, "sticky refused-write flag, as STATUS bit 3"),
    ("state", "out", 4, "sequencer state, as the STATE register"),
    ("clk_out", "out", 1, "300 to 600 MHz output clock (pll_core)"),
    ("vdd", "supply", 1, "1.8 V supply of every block"),
    ("vss", "supply", 1, "ground"),
)
CORE_PINS = ("ref", "clk_out", "vdd", "vss")

# address parameter in the package, name, bits, function
REGISTERS = (
    ("ADDRESS_RATIO", "RATIO", "[2:0] ratio code r, N = 8 + 2r",
     "Codes 5 to 7 are refused. Every accepted write starts a band search."),
    ("ADDRESS_CONTROL", "CONTROL", "[0] standby, [1] research_enable, [2] override_enable, [5:4] band",
     "With override_enable set the band field drives the band code and the search is skipped."),
    ("ADDRESS_LOOP0", "LOOP0 to LOOP4", "[1:0] alpha code, [6:4] icode",
     "Loop codes for ratio codes 0 to 4. Bits 2, 3 and 7 are reserved, and a write that sets one is refused."),
    ("ADDRESS_STATUS", "STATUS",
     "[0] locked, [1] lost-lock, [2] calibration failure, [3] refused write, [5:4] band driven",
     "Lost-lock and refused write are sticky and cleared by writing one to their bits."),
    ("ADDRESS_STATE", "STATE", "[3:0] sequencer state", "Read only. Writes are refused."),
)
CONTROL_RESET = 0x02


class DatasheetError(ValueError):
    pass


# reading the run

def parse_number(text, where):
    if not NUMBER.match(text):
        raise DatasheetError(f"{where}: unparsed value '{text}'")
    value = float(text)
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: value {text} is not finite")
    return value


def read_figures(path, names):
    """{name: value} for every name, each printed once as 'name = number' in the log at path."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    wanted, found = set(names), {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in wanted:
            continue
        name = match.group(1)
        if name in found:
            raise DatasheetError(f"{path}:{number}: {name} printed twice")
        found[name] = parse_number(match.group(2), f"{path}:{number}")
    missing = sorted(wanted - set(found))
    if missing:
        raise DatasheetError(f"{path} lacks {', '.join(missing)}")
    return found


def figure_names(path, pattern):
    """Names printed in the log at path that match pattern."""
    names = set()
    for line in Path(path).read_text().splitlines():
        match = FIGURE_LINE.match(line)
        if match and pattern.match(match.group(1)):
            names.add(match.group(1))
    return names


def run_folder(spec, where):
    """The folder of one run: 'tt' is tt, 'tt sample 3' is tt_sample_3, 'ss_hot temp=-40' is ss_hot_temp_-40."""
    return Path(spec) / re.sub(r"[ =]", "_", where)


def bench_log(spec, bench, corner):
    folder = run_folder(Path(spec) / bench, corner)
    logs = [folder / name for name in ("command.log", "run.log") if (folder / name).is_file()]
    if len(logs) != 1:
        raise DatasheetError(f"{folder} holds {len(logs)} of command.log and run.log, one expected")
    return logs[0]


def read_values(path):
    """The rows of spec/values.csv as (row, where, value, unit, netlist)."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}: unexpected header {lines[0] if lines else 'none'}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if len(line) != 5 or not line[0] or not line[1]:
            raise DatasheetError(f"{path}:{number}: unparsed line {','.join(line)}")
        rows.append((line[0], line[1], parse_number(line[2], f"{path}:{number}"), line[3], line[4]))
    return rows


def worst(values, low=None, high=None):
    """(value, where) of the entry nearest its limit: the greatest under a maximum alone,
    the least under a minimum alone, and the least margin to either between both."""
    if not values:
        raise DatasheetError("no values to judge")
    if low is None and high is None:
        raise DatasheetError("a row needs a minimum or a maximum")

    def margin(item):
        value = item[0]
        margins = [value - low] if low is not None else []
        margins += [high - value] if high is not None else []
        return min(margins)

    return min(values, key=margin)


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    return f"at most {row['max']:g}"


def netlist_kind(folder):
    """The netlist of a transistor run, from the cell labels in its cells.spice."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    try:
        sources = netlist_sources(path.read_text())
    except SimulationError as error:
        raise DatasheetError(f"{path}: {error}") from None
    drawn = sorted(cell for cell, how in sources.items() if how)
    if not drawn:
        return "transistors, schematic"
    return f"transistors, schematic with {' and '.join(drawn)} extracted"


# design sources

def package_values(path=PACKAGE):
    text = Path(path).read_text()
    values = {}
    for match in re.finditer(r"localparam\s+(?:int|logic\s*\[[^\]]*\])\s+(\w+)\s*=\s*([^;{]+);", text):
        try:
            values[match.group(1)] = registers.literal(match.group(2))
        except registers.RegisterError:
            continue
    return values


def width_of(declaration, package):
    match = re.search(r"\[\s*(\w+)\s*(-\s*1)?\s*:\s*0\s*\]", declaration)
    if declaration.strip().startswith("state_t"):
        return 4
    if not match:
        return 1
    top = match.group(1)
    top = int(top) if top.isdigit() else package.get(top)
    if top is None:
        raise DatasheetError(f"unknown width in '{declaration.strip()}'")
    return top if match.group(2) else top + 1


def control_ports(path=CONTROL, package=None):
    """{port: (direction, width)} of pll_control."""
    package = package_values() if package is None else package
    text = Path(path).read_text()
    header = re.search(r"module\s+pll_control\b.*?\((.*?)\);", text, re.S)
    if not header:
        raise DatasheetError(f"{path}: no port list of pll_control")
    ports = {}
    for match in re.finditer(r"^\s*(input|output)\s+logic\s*(.*?)\b(\w+)\s*,?\s*$|^\s*(input|output)\s+(state_t)\s+(\w+)",
                             header.group(1), re.M):
        if match.group(1):
            ports[match.group(3)] = ("in" if match.group(1) == "input" else "out",
                                     width_of(match.group(2), package))
        else:
            ports[match.group(6)] = ("in" if match.group(4) == "input" else "out", 4)
    return ports


def core_ports(path=CORE):
    lines = Path(path).read_text().splitlines()
    text = ""
    for index, line in enumerate(lines):
        if line.lower().startswith(".subckt pll_core"):
            text = line
            for following in lines[index + 1:]:
                if not following.startswith("+"):
                    break
                text += " " + following[1:]
            break
    if not text:
        raise DatasheetError(f"{path}: no pll_core")
    return text.split()[2:]


def check_pins(pins=PINS):
    """Every typed pin agrees with the RTL or pll_core, and every outer port of pll_control is typed."""
    rtl = control_ports()
    core = core_ports()
    typed = {name for name, *_ in pins}
    for name, direction, width, _ in pins:
        if name in rtl:
            if rtl[name] != (direction, width):
                raise DatasheetError(f"pin {name}: {direction} {width} typed, {rtl[name]} in pll_control")
        elif name not in core and not (name == "ref_clk" and "ref" in core):
            raise DatasheetError(f"pin {name} is neither a port of pll_control nor of pll_core")
    inner = set(core)
    inner.update({"preset", "band", "ratio", "alpha", "icode", "gray"})
    outer = {name for name in rtl if name not in inner}
    if outer - typed:
        raise DatasheetError(f"pins of pll_control missing from the table: {', '.join(sorted(outer - typed))}")


def register_rows():
    """(address, name, bits, reset, function) for every register, from the package where it holds them."""
    package = package_values()
    defaults = registers.read_defaults(PACKAGE)
    rows = []
    for parameter, name, bits, function in REGISTERS:
        if parameter not in package:
            raise DatasheetError(f"{parameter} is not in the package")
        address = package[parameter]
        if parameter == "ADDRESS_LOOP0":
            last = package.get("ADDRESS_LOOP4")
            if last != address + len(RATIOS) - 1:
                raise DatasheetError("LOOP0 to LOOP4 are not consecutive in the package")
            codes = [defaults[ratio][1] << 4 | defaults[ratio][0] for ratio in RATIOS]
            reset = ", ".join(f"0x{code:02x}" for code in codes)
            rows.append((f"0x{address:x} to 0x{last:x}", name, bits, reset, function))
            continue
        reset = {"ADDRESS_RATIO": package["RATIO_DEFAULT"], "ADDRESS_CONTROL": CONTROL_RESET}.get(parameter, 0)
        rows.append((f"0x{address:x}", name, bits, f"0x{reset:02x}", function))
    return rows


# integration, from the RTL and the architecture

RTL = ROOT / "rtl"
ARCHITECTURE = ROOT / "doc" / "architecture.rst"
CLOCK_OUT_LOAD_F = 50e-15
SEQUENCER_CONSTANTS = ("BIAS_WAIT_CYCLES", "SETTLE_CYCLES", "COUNT_CYCLES", "COUNT_TARGET", "WAKE_CYCLES",
                       "LOCK_CYCLES", "LOCK_RELEASE_CYCLES", "RATIO_CODES", "BAND_WIDTH", "ALPHA_WIDTH",
                       "ICODE_WIDTH", "RATIO_DEFAULT", "PRESET_NONE", "PRESET_LOW", "PRESET_MID", "PRESET_HIGH")
COLD_LOCK = re.compile(r"A cold\s+lock takes ([\d.]+) us \((\d+) cycles\) from rst_n to the lock flag.*?"
                       r"\((logic bench,\s+cases\s[^)]*)\)", re.S)


def rtl_text(rtl, name):
    path = Path(rtl) / name
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    return path.read_text()


def rtl_constants(rtl=RTL):
    """The package's sequencer, lock and code constants, every one of them required."""
    path = Path(rtl) / "pll_pkg.sv"
    rtl_text(rtl, "pll_pkg.sv")
    values = package_values(path)
    missing = [name for name in SEQUENCER_CONSTANTS if name not in values]
    if missing:
        raise DatasheetError(f"{path} lacks {', '.join(missing)}")
    return values


def state_codes(rtl=RTL):
    """[(name, code)] of the sequencer's state_t, in code order."""
    text = rtl_text(rtl, "pll_pkg.sv")
    body = re.search(r"typedef\s+enum\s+logic\s*\[3:0\]\s*\{(.*?)\}\s*state_t\s*;", text, re.S)
    if not body:
        raise DatasheetError(f"{Path(rtl) / 'pll_pkg.sv'}: no state_t")
    codes = []
    for item in body.group(1).split(","):
        match = re.fullmatch(r"\s*STATE_(\w+)\s*=\s*(\S+)\s*", item)
        if not match:
            raise DatasheetError(f"state_t: unparsed item '{item.strip()}'")
        try:
            codes.append((match.group(1), registers.literal(match.group(2))))
        except registers.RegisterError as error:
            raise DatasheetError(f"state_t: {error}") from None
    if len({code for _, code in codes}) != len(codes):
        raise DatasheetError("state_t: two states share a code")
    return sorted(codes, key=lambda item: item[1])


def reset_stages(rtl=RTL):
    """Flip-flops of the reset synchroniser, all of which must be cleared by rst_n."""
    text = rtl_text(rtl, "pll_reset_synchroniser.sv")
    cleared = re.findall(r"^\s*(\w+)\s*<=\s*1'b0\s*;", text, re.M)
    if not cleared or len(set(cleared)) != len(cleared):
        raise DatasheetError("pll_reset_synchroniser: no reset stages found")
    return len(cleared)


def lock_window(rtl=RTL):
    """The lock detector's acquisition window in divided cycles, either side of the sum's rest."""
    text = rtl_text(rtl, "pll_lock_detector.sv")
    match = re.search(r"sum_next\s*>\s*5'sd(\d+)\s*\|\|\s*sum_next\s*<\s*-5'sd(\d+)", text)
    if not match or match.group(1) != match.group(2):
        raise DatasheetError("pll_lock_detector: no symmetric acquisition window")
    return int(match.group(1))


def registers_on_synchronised_reset(rtl=RTL):
    """Whether the register block, its refused flag included, is reset by the synchronised reset."""
    text = rtl_text(rtl, "pll_control.sv")
    return bool(re.search(r"pll_registers\s+\w+\s*\(\s*\.clk\(ref_clk\),\s*\.rst_n\(rst_sync_n\)", text))


def cold_lock(path=ARCHITECTURE):
    """(us, cycles, run) of the logic bench's cold lock, as the architecture gives it."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    match = COLD_LOCK.search(path.read_text())
    if not match:
        raise DatasheetError(f"{path}: no cold lock figure of the logic bench")
    return float(match.group(1)), int(match.group(2)), " ".join(match.group(3).split())


def microseconds(cycles, reference_hz):
    return f"{cycles / reference_hz * 1e6:.3g}"


def search_cycles(constants):
    bands = 2 ** constants["BAND_WIDTH"]
    return (bands + 1) * (constants["SETTLE_CYCLES"] + constants["COUNT_CYCLES"])


def power_up_rows(constants, stages, reference_hz):
    """(step, state, cycles, us, what happens) from the release of rst_n to the lock flag."""
    settle, lock = constants["SETTLE_CYCLES"], constants["LOCK_CYCLES"]
    search = search_cycles(constants)
    steps = [
        ("reset release", "RESET", stages, f"rst_n passes the {stages}-flop reset synchroniser, which takes "
         f"{stages - 1} to {stages} cycles after an asynchronous release; register writes are dropped"),
        ("reset", "RESET", 1, "every code at its reset value, oscillator off"),
        ("bias wait", "BIAS_WAIT", constants["BIAS_WAIT_CYCLES"], "oscillator on, fast_settle high, "
         "vctrl preset to mid window"),
        ("search start", "SEARCH_START", 2, "ratio code taken from RATIO"),
        ("band search", "SEARCH", search + 1, f"each of the {2 ** constants['BAND_WIDTH']} bands settles "
         f"{settle} cycles and is counted {constants['COUNT_CYCLES']}, then the kept band is counted again "
         "from the window edge, and one cycle passes for the registered done"),
        ("align", "ALIGN", settle + 2, f"vctrl preset to mid window for {settle} cycles, divider held"),
        ("acquire", "ACQUIRE", constants["LOCK_RELEASE_CYCLES"] - 1 + lock, "divider and pumps released, "
         f"then the lock detector, which flags lock after {lock} cycles in its window at the earliest"),
    ]
    return [[step, state, str(cycles), microseconds(cycles, reference_hz), what] for step, state, cycles, what in steps]


def standby_rows(constants, reference_hz):
    """(edge after the write, state, what happens) of standby entry and exit."""
    wake = constants["WAKE_CYCLES"]
    release = wake + 1 + constants["LOCK_RELEASE_CYCLES"] - 1
    lock = release + constants["LOCK_CYCLES"]
    rows = [
        ("entry", 0, "any", "CONTROL written with bit 0 set"),
        ("entry", 1, "STANDBY", "osc_enable, pump_enable and hold_n low, div_reset high; band, vctrl and "
         "loop codes held"),
        ("exit", 0, "STANDBY", "CONTROL written with bit 0 clear"),
        ("exit", 1, "WAKE", "osc_enable high, divider and pumps still held"),
        ("exit", wake + 1, "ACQUIRE", "div_reset low; pumps and hold gate released on the next falling edge"),
        ("exit", release, "ACQUIRE", "lock detector released, armed if the loop was locked before standby"),
        ("exit", lock, "LOCKED", "earliest lock flag"),
    ]
    return [[sequence, str(edge), microseconds(edge, reference_hz), state, what]
            for sequence, edge, state, what in rows]


def code_rows(constants, states):
    ratio = [f"{code} (N = {8 + 2 * code})" for code in range(constants["RATIO_CODES"])]
    presets = ", ".join(f"{constants['PRESET_' + name.upper()]} {name}" for name in ("none", "low", "mid", "high"))
    return [
        ["state", "4", ", ".join(f"{code} {name}" for name, code in states), "STATE, state"],
        ["band", str(constants["BAND_WIDTH"]), f"0 to {2 ** constants['BAND_WIDTH'] - 1}, from the slowest band "
         "to the fastest", "STATUS[5:4], CONTROL[5:4]"],
        ["ratio", "3", ", ".join(ratio) + f"; {constants['RATIO_CODES']} to 7 refused", "RATIO"],
        ["alpha", str(constants["ALPHA_WIDTH"]), f"0 to {2 ** constants['ALPHA_WIDTH'] - 1}, proportional "
         "current alpha iosc with alpha = (3 + code)/16", "LOOP0 to LOOP4 [1:0]"],
        ["icode", str(constants["ICODE_WIDTH"]), f"0 to {2 ** constants['ICODE_WIDTH'] - 1}, integral current "
         "2 (code + 1) uA", "LOOP0 to LOOP4 [6:4]"],
        ["preset", "2", presets, "none (inside pll_core)"],
    ]


def integration(rtl=None, architecture=None, reference_hz=37.5e6):
    """Every figure of the integration sections, from the RTL and the architecture."""
    rtl = RTL if rtl is None else rtl
    architecture = ARCHITECTURE if architecture is None else architecture
    constants = rtl_constants(rtl)
    if not registers_on_synchronised_reset(rtl):
        raise DatasheetError("pll_registers is not reset by the synchronised reset")
    stages = reset_stages(rtl)
    return {"constants": constants, "states": state_codes(rtl), "stages": stages, "window": lock_window(rtl),
            "cold_lock": cold_lock(architecture), "reference_hz": reference_hz,
            "power_up": power_up_rows(constants, stages, reference_hz),
            "standby": standby_rows(constants, reference_hz)}


def integration_sections(facts):
    """The register interface, codes, lock, sequences and the reference and output sections of the page."""
    constants, reference_hz = facts["constants"], facts["reference_hz"]
    stages = facts["stages"]
    lock, window = constants["LOCK_CYCLES"], facts["window"]
    out = []
    add = out.append

    add("Register interface\n------------------\n")
    add("The register interface is synchronous to ref_clk. reg_write, reg_address and reg_write_data are "
        "sampled on the rising edge of ref_clk and must meet its setup and hold time there. reg_read_data "
        "shows the register at reg_address from the next rising edge. A write that is refused sets "
        "refused_write and changes nothing else.\n")
    add(f"The logic leaves reset through a {stages}-flop reset synchroniser (pll_reset_synchroniser), and the "
        f"register block is reset by its output. A write on any of the first {stages} rising edges of ref_clk "
        f"after rst_n rises is dropped without being flagged, because refused_write is held in reset with the "
        f"registers. The first write is taken on edge {stages + 1}. A write must therefore wait at least "
        f"{stages} edges after the release of rst_n, and its effect can be confirmed by reading the register "
        "back.\n")

    add("Codes\n-----\n")
    add("The codes below are those of pll_pkg and of the blocks that they drive (Architecture, Blocks and "
        "ports).\n")
    add(table(["Code", "Bits", "Values", "Register"], code_rows(constants, facts["states"])))

    add("\nLock detection\n--------------\n")
    add(f"Each reference cycle the lock detector (pll_lock_detector) adds one for the reference edge and "
        f"subtracts the divided cycles seen, from the synchronised Gray count. While the loop acquires, a sum "
        f"within +-{window} divided cycle{'s' if window > 1 else ''} counts as in window. After {lock} consecutive cycles in window "
        f"(LOCK_CYCLES) locked is asserted, and STATE moves to LOCKED on the next edge. From then on a single divided cycle "
        f"gained or lost is a slip. A slip clears locked, sets the sticky lost_lock flag and sends the "
        f"sequencer back to a band search, or to ALIGN with research_enable clear.\n")
    add("The lock detector does not look at the band search's result. calibration_failure is set when no band "
        "reaches N times the reference from its window edge. The sequencer still runs the loop in the nearest "
        "band, so locked alone does not show that the search succeeded. clk_out is at N times the reference "
        "only while locked is asserted and calibration_failure is clear.\n")

    add("Sequences\n---------\n")
    microseconds_per_cycle = 1e6 / reference_hz
    add(f"The sequencer (pll_sequencer) counts in reference cycles, one cycle being "
        f"{microseconds_per_cycle * 1e3:.3g} ns at {reference_hz / 1e6:g} MHz. The cycle counts below are its "
        "constants in pll_pkg and the transitions of its state machine. Every code to pll_core is registered "
        "from the next state, so it changes on the edge that enters the state.\n")
    add("Power-up\n~~~~~~~~\n")
    add("The table runs from the release of rst_n with standby clear. With override_enable set, SEARCH_START "
        "goes to ALIGN and the band search is skipped.\n")
    add(table(["Step", "State", "Reference cycles", "Time (us)", "What happens"], facts["power_up"]))
    lock_us, lock_cycles, lock_run = facts["cold_lock"]
    add(f"\nThe logic bench measured {lock_cycles} cycles ({lock_us:g} us) from the release of rst_n to locked, "
        f"in {lock_run.removeprefix('logic bench, ')} (Architecture, Band search).\n")
    add("Standby entry and exit\n~~~~~~~~~~~~~~~~~~~~~~\n")
    add("Standby is entered and left by writing bit 0 of CONTROL. The edges count from the rising edge of "
        "ref_clk on which the write is taken. Standby is entered from any running state, and from BIAS_WAIT "
        f"at its end. The exit goes through WAKE for {constants['WAKE_CYCLES']} cycles (WAKE_CYCLES) and then to "
        "ACQUIRE, or to a band search if RATIO was written in standby or no search has completed. Setting "
        "bit 0 again during WAKE returns to STANDBY.\n")
    add(table(["Sequence", "Edge after the write", "Time (us)", "State", "What happens"], facts["standby"]))

    add("\nReference input and clock output\n--------------------------------\n")
    add("ref_clk drives the logic and the detector's receiver in pll_core. The logic acts on the rising edge, "
        "except the flip-flop that releases the pumps, which acts on the falling edge. The benches drive ref_clk "
        "with a 50 % duty cycle, and every figure on this page holds only for the conditions below.\n")
    add(table(["Parameter", "Value"], [
        ["frequency", f"{reference_hz / 1e6:g} MHz"],
        ["active edge", "rising, the falling edge releasing the pumps"],
        ["duty cycle", "50 %, as in the benches"],
        ["edge", "0.5 ns (10 to 90 %)"],
        ["source impedance", "50 ohm"],
        ["noise", "taken as noiseless in the jitter estimate"],
        ["clk_out load", f"{CLOCK_OUT_LOAD_F * 1e15:g} fF, as in the benches"],
    ]))
    return "\n".join(out)


# plots

def check_image(path):
    size = Path(path).stat().st_size
    if size > IMAGE_LIMIT_BYTES:
        raise DatasheetError(f"{path} is {size} bytes, over {IMAGE_LIMIT_BYTES}")


def plot_tuning(parameter_sets, reference_hz, path, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(parameter_sets), sharey=True, figsize=(3 * len(parameter_sets), 3.4), dpi=90)
    for axis, (corner, parameters) in zip(np.atleast_1d(axes), parameter_sets.items()):
        for band, table in enumerate(parameters.bands):
            axis.plot(table.vctrl_v, np.asarray(table.f_hz) / 1e6, marker=".", markersize=3, linewidth=1,
                      label=f"band {band}")
        for ratio in RATIOS:
            axis.axhline(ratio * reference_hz / 1e6, color="grey", linewidth=0.5, linestyle=":")
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("vctrl (V)")
        axis.grid(True, linewidth=0.3)
    first = np.atleast_1d(axes)[0]
    first.set_ylabel("frequency (MHz)")
    first.legend(fontsize=7)
    figure.suptitle(f"Tuning curves of every band, dotted at N fref\n{run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": f"generated by {GENERATOR}", "Description": run})
    plt.close(figure)


def read_spectra(path, ratio):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    try:
        entry = json.loads(path.read_text())[f"n{ratio}"]
        frequency = np.asarray(entry["frequency_hz"], dtype=float)
        by_source = {name: np.asarray(values, dtype=float) for name, values in entry["by_source"].items()}
        band = int(entry["band"])
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise DatasheetError(f"{path}: {error!r}") from None
    if not by_source or any(values.shape != frequency.shape for values in by_source.values()):
        raise DatasheetError(f"{path}: spectra do not match their frequencies")
    return noise_shaping.Spectra(frequency, by_source, entry.get("note", "")), band


# the page

def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        for index, cell in enumerate(row):
            if cell is None or str(cell).strip() == "":
                raise DatasheetError(f"blank cell in the row {row}")
            lines.append(f"   {'*' if index == 0 else ' '} - {cell}")
    return "\n".join(lines) + "\n"


def bench_corners(limits, corners):
    """{bench: corners}, each bench at the corners of its rows and every corner where a row names none."""
    runs = {}
    for row in limits.values():
        named = row.get("corners", corners)
        unknown = sorted(set(named) - set(corners))
        if unknown:
            raise DatasheetError(f"row {row['name']} names corners that the limits lack: {', '.join(unknown)}")
        runs.setdefault(row["figure"].split(".")[0], set()).update(named)
    return {bench: [corner for corner in corners if corner in named] for bench, named in runs.items()}


def wanted_figures(bench):
    if bench == "tuning":
        return set(TUNING_FIGURES)
    names = {template.format(n=ratio) for _, _, figure_bench, template, _ in RATIO_FIGURES if figure_bench == bench
             for ratio in RATIOS if template != JITTER_FIGURE or ratio == NOISE_RATIO}
    if bench == "ratios":
        names.add(STANDBY_FIGURE[1])
    if bench == "model":
        names.update(name for _, _, name, _ in JITTER_CONDITIONS)
        names.update(RIPPLE_FIGURES)
    return names


def jitter_sources(log, figures):
    """Sources of the N = 16 jitter, whose parts must add in quadrature to its total."""
    sources = sorted(JITTER_PART.match(name).group(1) for name in figures if JITTER_PART.match(name))
    if not sources:
        raise DatasheetError(f"{log}: no jitter by source at N = {NOISE_RATIO}")
    total = figures[JITTER_FIGURE.format(n=NOISE_RATIO)]
    quadrature = math.sqrt(sum(figures[f"n{NOISE_RATIO}_jitter_{source}_ps"] ** 2 for source in sources))
    if not math.isclose(quadrature, total, rel_tol=0.01, abs_tol=1e-6):
        raise DatasheetError(f"{log}: the parts of the N = {NOISE_RATIO} jitter add to {quadrature:.4g} ps "
                             f"in quadrature, not to its {total:.4g} ps")
    return sources


def collect(run_path):
    """Every figure of the page, read from the run folder; fails on the first one missing."""
    spec = Path(run_path) / "spec"
    if not spec.is_dir():
        raise DatasheetError(f"{spec} is missing")
    limits = {}
    for path in (LIMITS, CONFIGURATION):
        for row in tomllib.loads(path.read_text()).get("spec", []):
            if row["name"] in limits:
                raise DatasheetError(f"row {row['name']} is written twice")
            limits[row["name"]] = row
    corners = [corner["name"] for corner in limits_corners()]
    runs = bench_corners(limits, corners)
    for bench in PAGE_BENCHES:
        if bench not in runs:
            raise DatasheetError(f"no row runs the {bench} bench")
    if "tt" not in runs["model"]:
        raise DatasheetError("the model bench does not run at tt, where the page plots its phase noise")
    data = {"spec": spec, "limits": limits, "values": read_values(spec / "values.csv"), "runs": runs,
            "corners": {}}

    # the benches of the page at each corner where they run
    for corner in corners:
        entry = {"logs": {}, "figures": {}, "netlists": {}}
        for bench in PAGE_BENCHES:
            if corner not in runs[bench]:
                continue
            log = bench_log(spec, bench, corner)
            names = wanted_figures(bench)
            if bench == "model":
                names |= figure_names(log, JITTER_PART)
            entry["logs"][bench] = log
            entry["figures"][bench] = read_figures(log, names)
            entry["netlists"][bench] = netlist_kind(log.parent)
        if "model" in entry["logs"]:
            entry["sources"] = jitter_sources(entry["logs"]["model"], entry["figures"]["model"])
            parameters_path = entry["logs"]["model"].parent / "parameters.json"
            if not parameters_path.is_file():
                raise DatasheetError(f"{parameters_path} is missing")
            try:
                entry["parameters"] = Parameters.from_json(parameters_path)
            except (ParameterError, KeyError, TypeError, ValueError) as error:
                raise DatasheetError(f"{parameters_path}: {error}") from None
        if "model" in entry["logs"]:
            entry["ripple"] = read_ripple(entry["logs"]["model"].parent / "ripple.json")
        data["corners"][corner] = entry

    known = {source for corner in runs["model"] for source in data["corners"][corner]["sources"]}
    for corner in runs["model"]:
        if set(data["corners"][corner]["sources"]) != known:
            raise DatasheetError(f"{corner}: jitter sources differ from the other corners'")
    data["flow_log"] = bench_log(spec, "flow", "tt")
    data["flow"] = read_figures(data["flow_log"], [name for _, _, name, _ in FLOW_FIGURES])
    data["cycles"] = spec / "loop" / "tt" / "loop_cycles.csv"
    data["spectra"] = spec / "model" / "tt" / "phase_noise.json"
    return data


def read_ripple(path):
    """{frequency: (supply gain in Hz/V, jitter in s)} from a model bench's ripple.json."""
    try:
        saved = json.loads(Path(path).read_text())
        pairs = list(zip(saved["frequency_hz"], saved["gain_hz_per_v"], saved["jitter_s"], strict=True))
        ripple = {float(f): (math.hypot(float(gain[0]), float(gain[1])), float(jitter)) for f, gain, jitter in pairs}
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not ripple or not all(math.isfinite(value) for pair in ripple.values() for value in pair):
        raise DatasheetError(f"{path}: no finite ripple figures")
    return ripple


def ripple_table(data):
    """Supply gain and periodic jitter at 600 MHz under the stated ripple, one row a corner of the model bench."""
    rows = []
    for corner in data["runs"]["model"]:
        entry = data["corners"][corner]
        model = entry["figures"]["model"]
        ripple = entry["ripple"]
        worst = model["ripple_jitter_ps"]
        gain_1mhz = ripple[1e6][0] / 1e6 if 1e6 in ripple else float("nan")
        dc = entry["figures"].get("tuning", {}).get("supply_gain_mhz_per_v")
        rows.append([corner, f"{dc:.0f}" if dc is not None else NOT_RUN, f"{gain_1mhz:.0f}",
                     f"{model['ripple_rail_gain_mhz_per_v']:.0f}", f"{worst:.0f}", f"{model['ripple_worst_mhz']:g}",
                     f"{20 * 20 / worst:.1f}"])
    return table(["Corner", "Supply gain, dc step (MHz/V)", "Supply gain at 1 MHz (MHz/V)",
                  "Oscillator on its rail (MHz/V)", "Periodic jitter, worst (ps pk-pk)", "Worst at (MHz)",
                  "Ripple for 20 ps (mV pk-pk)"], rows)


def plot_ripple(data, path, run):
    from model import ripple as ripple_model
    curves = {corner: {f: pair[1] for f, pair in data["corners"][corner]["ripple"].items()}
              for corner in data["runs"]["model"]}
    ripple_model.plot(curves, path, f"Periodic jitter at 600 MHz under 20 mV pk-pk on vdd, model from transistor "
                                    f"supply transfers\nmodel bench, {run}", limit_s=ripple_model.JITTER_LIMIT_S)


def summary_rows(data):
    """Worst value of every row in values.csv, in the order of the limits file."""
    grouped = {}
    for row, where, value, unit, _ in data["values"]:
        grouped.setdefault(row, []).append((value, where, unit))
    unknown = sorted(set(grouped) - set(data["limits"]))
    if unknown:
        raise DatasheetError(f"values.csv holds rows with no limit: {', '.join(unknown)}")
    rows = []
    for name, limit in data["limits"].items():
        if name not in grouped:
            raise DatasheetError(f"values.csv has no value of row {name}")
        value, where, unit = worst(grouped[name], limit.get("min"), limit.get("max"))
        bench = limit["figure"].split(".")[0]
        if bench == "model":
            source = "model"
        elif bench == "logic":
            source = "RTL around the model"
        elif bench == "flow":
            source = "routed logic"
        else:
            source = netlist_kind(run_folder(data["spec"] / bench, where))
        about = limit.get("about", name)
        if limit.get("stretch") and "stretch" not in about:
            about += " (stretch)"
        rows.append([about, limit_text(limit), f"{value:.4g}", unit or "-", where, f"{bench} bench, {source}"])
    return rows


def ratio_cell(entry, bench, template, style, ratio):
    if bench not in entry["figures"]:
        return NOT_RUN
    if template == JITTER_FIGURE and ratio != NOISE_RATIO:
        return JITTER_ELSEWHERE
    return style.format(entry["figures"][bench][template.format(n=ratio)])


def ratio_table(entry):
    header = ["Figure", "Unit", "From"] + [f"N = {ratio}" for ratio in RATIOS]
    rows = []
    for label, unit, bench, template, style in RATIO_FIGURES:
        source = "model" if bench == "model" else entry["netlists"].get(bench, NOT_RUN)
        cells = [ratio_cell(entry, bench, template, style, ratio) for ratio in RATIOS]
        rows.append([label, unit or "-", f"{bench} bench, {source}"] + cells)
    return table(header, rows)


def jitter_table(data):
    """Jitter at N = 16 by source, one column a corner of the model bench."""
    corners = data["runs"]["model"]
    figures = {corner: data["corners"][corner]["figures"]["model"] for corner in corners}
    sources = data["corners"][corners[0]]["sources"]

    def part(corner, source):
        return figures[corner][f"n{NOISE_RATIO}_jitter_{source}_ps"]

    ranked = sorted(sources, key=lambda source: -max(part(corner, source) for corner in corners))
    rows = [[source.replace("_", " "), "ps rms"] + [f"{part(corner, source):.3g}" for corner in corners]
            for source in ranked]
    rows.append(["total", "ps rms"] + [f"{figures[corner][JITTER_FIGURE.format(n=NOISE_RATIO)]:.3g}"
                                       for corner in corners])
    rows += [[label, unit] + [style.format(figures[corner][name]) for corner in corners]
             for label, unit, name, style in JITTER_CONDITIONS]
    return table(["Source", "Unit"] + list(corners), rows)


def window_table(data):
    rows = []
    for corner, entry in data["corners"].items():
        if "tuning" not in entry["figures"]:
            rows.append([corner] + [NOT_RUN] * len(TUNING_FIGURES) + ["tuning bench"])
            continue
        figures = entry["figures"]["tuning"]
        rows.append([corner] + [f"{figures[name]:.3f}" for name in TUNING_FIGURES[:3]]
                    + [f"{figures['supply_gain_mhz_per_v']:.0f}", f"tuning bench, {entry['netlists']['tuning']}"])
    return table(["Corner", "vpreset_low (V)", "vpreset_mid (V)", "vpreset_high (V)",
                  "Supply gain at 600 MHz (MHz/V)", "From"], rows)


def standby_table(data):
    rows = []
    for corner, entry in data["corners"].items():
        if "ratios" in entry["figures"]:
            rows.append([corner, f"{entry['figures']['ratios'][STANDBY_FIGURE[1]]:.2f}",
                         f"ratios bench, {entry['netlists']['ratios']}"])
        else:
            rows.append([corner, NOT_RUN, "ratios bench"])
    return table(["Corner", "Standby power (mW)", "From"], rows)


def listing(names):
    names = list(names)
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def where_text(data, bench):
    named = data["runs"][bench]
    return "every corner" if named == list(data["corners"]) else f"{listing(named)} only"


def bench_sentence(data):
    """Which benches run where, grouped by their corners, leaving out the benches that signoff runs once."""
    once = {bench["name"] for bench in tomllib.loads(CONFIGURATION.read_text()).get("bench", [])
            if "no_corners" in bench}
    groups = {}
    for bench, named in data["runs"].items():
        if bench not in once:
            groups.setdefault(tuple(named), []).append(bench)
    clauses = []
    for named, benches in sorted(groups.items(), key=lambda item: -len(item[0])):
        noun = "bench" if len(benches) == 1 else "benches"
        if not clauses:
            noun += " runs" if len(benches) == 1 else " run"
        clauses.append(f"the {listing(benches)} {noun} at {where_text(data, benches[0])}")
    text = clauses[0] if len(clauses) == 1 else f"{', '.join(clauses[:-1])}, and {clauses[-1]}"
    return text[0].upper() + text[1:] + "."


def relative(path, spec):
    return Path(path).relative_to(Path(spec).parent).as_posix()


def render(data, run, images):
    spec = data["spec"]
    corners = data["corners"]
    netlists = {netlist for entry in corners.values() for netlist in entry["netlists"].values()}
    limits = data["limits"]
    out = []
    add = out.append

    add("Transmit clock PLL datasheet\n============================\n")
    add("The IP is a transmit clock PLL for a multi-rate serial-link transmitter in SKY130 at 1.8 V. From a "
        "37.5 MHz reference it delivers 300, 375, 450, 525 or 600 MHz (N = 8, 10, 12, 14 or 16). The "
        "oscillator is a source-coupled relaxation oscillator in four bands, tuned by current. A dual-path "
        "type-II loop adds proportional current pulses at the oscillator input and integrates on a 10 pF "
        "capacitor read by a transconductor. The logic runs a start-up sequence and a band search, detects "
        "lock and loss of lock, and holds its codes through a standby state that relocks within a few "
        "reference cycles.\n")
    folder = Path(spec).parent
    shown = "/".join(folder.parts[-3:]) if folder.parts[-3:-1] == ("build", "signoff") else folder
    add(f"This page was generated from the sign-off run {run} by ``{GENERATOR} {shown}``. Its "
        "figures come from spec/values.csv and from the bench logs at each corner (spec/BENCH/CORNER/command.log "
        "or run.log). Every figure names its bench and whether it comes from the loop model or from "
        "transistors. The model takes its parameters from block decks at the same corner. The transistor runs "
        f"and the model's block decks used: {'; '.join(sorted(netlists))}.\n")

    add("Pins\n----\n")
    check_pins()
    add(table(["Pin", "Direction", "Width", "Function"],
              [[name, direction, str(width), function] for name, direction, width, function in PINS]))
    add("\nThe logic (pll_control) and the analog top level (pll_core) are connected inside the IP by the "
        "codes fast_settle, osc_enable, pump_enable, hold_n, preset, band, ratio, alpha, icode and div_reset, "
        "and by the Gray count gray[2:0].\n")

    add("Registers\n---------\n")
    add("Registers are 8 bits wide and written on the rising reference edge. A write that holds an "
        "unsupported code, sets a reserved bit or addresses STATE or an unmapped address is refused. It "
        "sets the sticky refused flag and changes nothing.\n")
    add(table(["Address", "Register", "Bits", "Reset", "Function"], [list(row) for row in register_rows()]))
    add("\nThe LOOP resets are the package defaults for ratio codes 0 to 4 (N = 8 to 16).\n")
    add(integration_sections(data["integration"]))

    add("Operating conditions\n--------------------\n")
    add(table(["Condition", "Value"], [
        ["supply vdd", "1.8 V +-5 % (1.71 to 1.89 V)"],
        ["junction temperature", "-40 to 125 C"],
        ["reference frequency", "37.5 MHz"],
        ["reference edge", "0.5 ns (10 to 90 %) through 50 ohm, as in the benches"],
        ["output frequency", "N times the reference, N = 8, 10, 12, 14 or 16"],
    ]))
    corner_rows = []
    for corner in limits_corners():
        corner_rows.append([corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                            corner.get("res", "typical"), corner.get("cap", "typical")])
    add(f"\nThe figures are given at the corners below. {bench_sentence(data)}\n")
    add(table(["Corner", "Devices", "vdd (V)", "Temperature (C)", "Resistors", "Capacitors"], corner_rows))
    add("\nThe control window runs between the bias ladder's preset taps vpreset_low and vpreset_high, which "
        "the tuning bench reads from its own bias at each corner. The supply gain is the change of the "
        "oscillator's frequency with vdd at its 600 MHz lock point in the band that the search keeps for "
        "N = 16, with vctrl held. Both are transistor figures of the tuning bench.\n")
    add(window_table(data))

    add("Performance at each ratio\n-------------------------\n")
    add("The model bench evaluates the sampled loop at the band that the band search keeps at the corner, "
        "with parameters from the block benches at that corner, and runs the logic around the per-cycle "
        "model for cold lock and relock. Its jitter is an estimate from .noise at the oscillator's bias "
        "points and its impulse sensitivity, not a noisy transient. The bench makes it at N = 16 alone, "
        "because the jitter row judges 600 MHz, and the other ratios' estimates are given in Phase noise and "
        "jitter, Other ratios (make noise-ratios). The ratios bench runs the transistor loop and the detector "
        "and pump deck at each ratio with nominal devices. The figures with mismatch are in the sign-off "
        f"summary below. The model bench runs at {where_text(data, 'model')}, and the ratios bench at "
        f"{where_text(data, 'ratios')}.\n")
    for corner, entry in corners.items():
        title = f"Corner {corner}"
        add(f"{title}\n{'~' * len(title)}\n")
        logs = [relative(log, spec) for bench, log in entry["logs"].items() if bench != "tuning"]
        absent = [bench for bench in ("model", "ratios") if bench not in entry["logs"]]
        sources = f"From {listing(logs)}." if logs else "No bench of this table runs at this corner."
        if absent:
            sources += f" The {listing(absent)} bench{'es are' if len(absent) > 1 else ' is'} not run at this corner."
        add(sources + "\n")
        add(ratio_table(entry))

    add("Jitter by source\n----------------\n")
    add(f"The model bench's estimate at N = {NOISE_RATIO} (600 MHz), integrated from 10 kHz to 15 MHz, in the "
        "band that the search keeps, at the register default alpha code and the detector overlap measured at "
        "the corner. The reference is taken as noiseless.\n")
    add(jitter_table(data))

    add("Standby power\n-------------\n")
    add("In standby the oscillator, the pumps and the divider stop, but the bias stays on and the "
        "transconductor steers its output currents into a dump, so that its filtered gate and Gm device "
        "stay settled and the loop restarts within a few reference cycles. By the transconductor bench, "
        "that steered current accounts for 0.9 to 1.9 mW at tt over the control window. The figures "
        "below are the whole of pll_core in standby at N = 16.\n")
    add(standby_table(data))

    add("Supply ripple\n-------------\n")
    add("The oscillator and its transconductor run from vdd. The IP has no regulator, so a ripple on vdd "
        "moves the output frequency, and the loop removes it only below its bandwidth. The model bench "
        "measures the supply gain at the N = 16 lock point with a 20 mV peak-to-peak sine on vdd, one "
        "transient of the blocks from bias to prescaler a ripple frequency, and takes it through the sampled "
        "loop at the register defaults. The table gives the worst of the ripple frequencies from 1 to 50 MHz "
        "and the ripple that would keep the periodic jitter at 20 ps, by scaling. The specification states "
        "20 mV peak-to-peak from 0.1 to 50 MHz with at most 20 ps, which the IP does not meet at any corner "
        "(Architecture, Supply). The sign-off run leaves out 0.1 and 0.3 MHz, which make ripple-low measures "
        "outside it. Run at the five corners, that gave less than at 1 MHz except at fs_cold, where 0.3 MHz "
        "gave 416 ps (Architecture, Supply). The supply gain from a dc step is the tuning bench's, with vctrl "
        "held.\n")
    add(ripple_table(data))


    add("Sign-off summary\n----------------\n")
    add("Each row gives the value nearest its limit over the corners, samples and conditions of the run. "
        "The mismatch rows (reference spur, static phase error, duty cycle) run ten fixed-seed samples at "
        "each corner at 600 MHz.\n")
    add(table(["Row", "Limit", "Worst", "Unit", "Where", "From"], summary_rows(data)))

    add("Logic implementation\n--------------------\n")
    add(f"From {relative(data['flow_log'], spec)} (the logic's OpenROAD flow at its own slow and fast "
        "corners, and gate-level simulation of the routed netlist).\n")
    add(table(["Figure", "Unit", "Value"],
              [[label, unit or "-", style.format(data["flow"][name])] for label, unit, name, style in FLOW_FIGURES]))

    add("Plots\n-----\n")
    for image, caption in images:
        add(f".. figure:: {image}\n\n   {caption}\n")
    return "\n".join(out)


def limits_corners():
    return tomllib.loads(LIMITS.read_text())["corner"]


def generate(run_path, run, doc=ROOT / "doc"):
    doc = Path(doc)
    data = collect(run_path)
    for name in ("layout_oscillator.png", "flow_routed.png"):
        if not (doc / name).is_file():
            raise DatasheetError(f"{doc / name} is missing")

    # plots
    parameter_sets = {corner: data["corners"][corner]["parameters"] for corner in data["runs"]["model"]}
    reference_hz = parameter_sets["tt"].reference_hz
    data["integration"] = integration(reference_hz=reference_hz)
    plot_tuning(parameter_sets, reference_hz, doc / "tuning_curves.png", f"model bench, {run}")
    try:
        cycles = plot_lock.read_cycles(data["cycles"])
    except (OSError, plot_lock.CycleFileError) as error:
        raise DatasheetError(str(error)) from None
    plot_lock.plot(cycles, doc / "lock_transient.png", f"loop bench, tt, {run}",
                   software=f"generated by {GENERATOR}")
    spectra, band = read_spectra(data["spectra"], NOISE_RATIO)
    phase_noise.plot(spectra, doc / "phase_noise.png", f"Phase noise at 600 MHz by source, band {band}, tt, "
                     f"model estimate from .noise and the ISF\n{run}")
    plot_ripple(data, doc / "supply_ripple.png", run)
    for name in ("tuning_curves.png", "lock_transient.png", "phase_noise.png", "supply_ripple.png"):
        check_image(doc / name)

    images = [
        ("tuning_curves.png", "Frequency against vctrl in every band at each corner, from the model bench's "
         "tuning decks (dotted lines at the five output frequencies)."),
        ("lock_transient.png", "Lock transient of the transistor loop at tt (loop bench, loop_cycles.csv)."),
        ("phase_noise.png", "Phase noise at 600 MHz by source at tt (model bench, estimate)."),
        ("supply_ripple.png", "Periodic jitter at 600 MHz against the frequency of a 20 mV peak-to-peak "
         "ripple on vdd at each corner (model bench, model from transistor supply transfers)."),
        ("layout_oscillator.png", "Layout of pll_oscillator, drawn by layout/pll_oscillator.tcl "
         "(make layout-plot)."),
        ("flow_routed.png", "The logic after routing, the flow's own picture (make flow-plot) from the run "
         "that the Logic flow document names. The flow figures above are from the sign-off run."),
    ]
    text = render(data, run, images)
    (doc / "datasheet.rst").write_text(text)
    return doc / "datasheet.rst"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write doc/datasheet.rst and its plots from a sign-off run.")
    parser.add_argument("run_folder", help="the sign-off run's folder, e.g. build/signoff/pll")
    parser.add_argument("--run", required=True, help="the run, as the page names it")
    parser.add_argument("--doc", default=str(ROOT / "doc"), help="folder of the page and its plots")
    args = parser.parse_args(argv)
    try:
        path = generate(args.run_folder, args.run, args.doc)
    except (DatasheetError, registers.RegisterError, noise_shaping.NoiseError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
