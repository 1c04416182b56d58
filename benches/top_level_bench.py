"""The IP's top level on transistors with pll_control in the loop: standby entered and left by register
writes from the lock at N = 16, and the relock against the model's."""

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import signoff_env
from benches.loop_bench import Bench, corner_tuning
from benches.model_bench import cpu_s
from model import characterise, registers, rtl_loop, zdomain
from model.logic_measure import first_settled_cycle
from model.parameters import ParameterError
from model.spice import ROOT, SimulationError, run_ngspice
from model.waveform import WaveformError, crossings, read_wrdata

REFERENCE_HZ = 37.5e6
REFERENCE_PERIOD_S = 1 / REFERENCE_HZ
RATIO_CODE = 4
RATIO = 2 * (4 + RATIO_CODE)
TARGET_HZ = RATIO * REFERENCE_HZ
RELOCK_TOLERANCE = 0.01

REFERENCE_RAMP_S = 0.625e-9
RESET_RELEASE_S = 1e-9
# the oscillator runs four cycles before the counter release, as in a wake
FIRST_EDGE_S = 4 * REFERENCE_PERIOD_S + 4e-9
STANDBY_EDGE = 10
STANDBY_CYCLES = 1875
AFTER_WAKE_CYCLES = 24
COLD_LOCK_CYCLES = 1500

ADDRESS_CONTROL = 1
RESEARCH_ENABLE = 0x02
STANDBY = 0x01

COSIM = ROOT / "benches" / "top_level_cosim.sv"
SAVED = ("v(ref_clk)", "v(clk_out)", "v(xtop.div_reset)", "v(xtop.pump_enable)", "v(xtop.osc_enable)",
         "v(xtop.xcore.fb)", "v(xtop.xcore.vctrl)", "v(locked)", "v(state3)", "v(state2)", "v(state1)",
         "v(state0)")
NAMES = ("ref", "clk_out", "div_reset", "pump_enable", "osc_enable", "fb", "vctrl", "locked",
         "state3", "state2", "state1", "state0")


class TopLevelError(RuntimeError):
    pass


def edge_time(index):
    return FIRST_EDGE_S + index * REFERENCE_PERIOD_S


def step_source(name, node, vdd, windows, ramp=0.1e-9):
    """A pin driven high through each (start, stop) window and low outside them."""
    points = [(0.0, 0.0)]
    for start, stop in windows:
        points += [(start, 0.0), (start + ramp, vdd), (stop, vdd), (stop + ramp, 0.0)]
    text = " ".join(f"{time:.6e} {level:g}" for time, level in points)
    return f"v{name} {node} 0 pwl({text})"


def write_window(edge):
    """The register bus held from the falling edge before the taking edge to the one after it."""
    return edge_time(edge - 0.5), edge_time(edge + 0.5)


def compile_logic(folder, locked_start, band):
    """pll_control and its d_cosim shell compiled by Icarus into folder/top_level.vvp."""
    rtl = ROOT / "rtl"
    package = rtl / "pll_pkg.sv"
    # the top level and the macro's port view are not part of the logic that runs
    sources = [package] + sorted(path for path in rtl.glob("*.sv")
                                 if path.name not in ("pll_pkg.sv", "pll_top.sv", "pll_core.sv"))
    command = ["iverilog", "-g2012", "-s", "pll_control_cosim", "-o", "top_level.vvp",
               f"-Ppll_control_cosim.LOCKED_BAND={band}"]
    if locked_start:
        command.append("-DLOCKED_START")
    command += [str(path) for path in sources + [COSIM]]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or not (folder / "top_level.vvp").is_file():
        raise TopLevelError(f"Icarus did not compile the logic: {result.stderr.strip()}")


def deck_lines(header, netlist, vdd, vctrl, stop, cold, max_step=None):
    lines = ["* top level: pll_top on transistors with pll_control in d_cosim",
             f".include {header}", f".include {netlist}",
             f".include {ROOT / 'spice' / 'pll_core.spice'}", f".include {ROOT / 'spice' / 'pll_top.spice'}",
             '.model pll_control_cosim d_cosim simulation="ivlng" sim_args=["top_level.vvp"] delay=1e-12',
             f"vsupply vdd 0 {vdd}",
             f"vreference source 0 pulse(0 {vdd} {FIRST_EDGE_S - REFERENCE_RAMP_S / 2:.6e} {REFERENCE_RAMP_S:.6e} "
             f"{REFERENCE_RAMP_S:.6e} {REFERENCE_PERIOD_S / 2 - REFERENCE_RAMP_S:.6e} {REFERENCE_PERIOD_S:.6e})",
             "rreference source ref_clk 50",
             f"vreset rst_n 0 pwl(0 0 {RESET_RELEASE_S:.6e} 0 {RESET_RELEASE_S + 0.1e-9:.6e} {vdd})"]
    address = [(ADDRESS_CONTROL >> bit) & 1 for bit in range(4)]
    for bit in range(4):
        lines.append(f"vaddress{bit} reg_address{bit} 0 {vdd * address[bit]}")
    if cold:
        windows, standby_windows = [], []
    else:
        standby_edge = STANDBY_EDGE
        wake_edge = STANDBY_EDGE + STANDBY_CYCLES
        windows = [write_window(standby_edge), write_window(wake_edge)]
        standby_windows = [write_window(standby_edge)]
    lines.append(step_source("write", "reg_write", vdd, windows))
    lines.append(step_source("data0", "reg_write_data0", vdd, standby_windows))
    lines.append(f"vdata1 reg_write_data1 0 {vdd}")
    for bit in range(2, 8):
        lines.append(f"vdata{bit} reg_write_data{bit} 0 0")
    read = " ".join(f"reg_read_data{bit}" for bit in range(7, -1, -1))
    lines += ["xtop ref_clk rst_n reg_write reg_address3 reg_address2 reg_address1 reg_address0",
              "+ " + " ".join(f"reg_write_data{bit}" for bit in range(7, -1, -1)),
              f"+ {read} locked lost_lock calibration_failure refused_write state3 state2 state1 state0",
              f"+ clk_out vdd 0 pll_top supply={vdd}",
              "cclock clk_out 0 50f"]
    if vctrl is not None:
        lines.append(f".ic v(xtop.xcore.vctrl)={vctrl:.6f}")
    step = f" 0 {max_step:.6e}" if max_step else ""
    lines += [".options method=trap klu reltol=1e-4",
              f".tran 1n {stop:.6e}{step}",
              ".save " + " ".join(SAVED),
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              "run", "wrdata top_level.txt " + " ".join(SAVED), ".endc", ".end"]
    return lines


def load(path, stop):
    columns = read_wrdata(path)
    values = list(columns.values())
    if len(values) != len(NAMES) + 1:
        raise WaveformError(f"{path}: {len(values)} columns, {len(NAMES) + 1} expected")
    waves = dict(zip(("time",) + NAMES, values))
    if waves["time"][-1] < stop * 0.999:
        raise WaveformError(f"{path}: the run stopped at {waves['time'][-1]:.4g} s")
    return waves


def cycle_frequencies(clock_edges, start, cycles, period=REFERENCE_PERIOD_S):
    """Mean clock frequency in each of cycles reference periods from start, from its rising edges.

    The edge count is interpolated between edges, so a period split by a
    window boundary counts in part on each side. Before the first edge the
    count is zero, which reads a stopped oscillator as zero frequency.
    """
    clock_edges = np.asarray(clock_edges, dtype=float)
    if clock_edges.ndim != 1 or clock_edges.size < 2 or np.any(np.diff(clock_edges) <= 0):
        raise WaveformError("clock edges must be two or more rising times")
    bounds = start + period * np.arange(cycles + 1)
    if bounds[-1] > clock_edges[-1]:
        raise WaveformError(f"the clock stops at {clock_edges[-1]:.4g} s, before the last cycle ends")
    count = np.interp(bounds, clock_edges, np.arange(clock_edges.size, dtype=float), left=0.0)
    before = bounds < clock_edges[0]
    count[before] = 0.0
    return np.diff(count) / period


def relock_us(clock_edges, wake_edge, cycles, target_hz=TARGET_HZ, tolerance=RELOCK_TOLERANCE,
              period=REFERENCE_PERIOD_S):
    """Time from the edge that takes the wake write to the start of the first reference cycle from which the
    clock stays within tolerance of target_hz, the model's relock."""
    frequencies = cycle_frequencies(clock_edges, wake_edge, cycles, period)
    settled = first_settled_cycle(list(frequencies), target_hz, tolerance)
    if settled is None:
        raise WaveformError(f"the clock is not within {tolerance:.0%} of {target_hz / 1e6:.1f} MHz at the end")
    return settled * period * 1e6


def launch_delay(edges, event):
    """Delay from the last edge at or before event to event; an event more than half a period after its edge
    was launched by another edge, and an event before every edge has none."""
    edges = np.asarray(edges, dtype=float)
    earlier = edges[edges <= event]
    if earlier.size == 0:
        raise WaveformError(f"no reference edge before the event at {event:.4g} s")
    delay = event - earlier[-1]
    if delay >= REFERENCE_PERIOD_S / 2:
        raise WaveformError(f"the event at {event:.4g} s lies {delay * 1e9:.3f} ns after its edge")
    return delay


def first_comparison(reference_rises, feedback_rises, enabled):
    """Divided edge less reference edge at the first rise of each after the pumps are enabled."""
    reference_rises = np.asarray(reference_rises, dtype=float)
    feedback_rises = np.asarray(feedback_rises, dtype=float)
    reference = reference_rises[reference_rises > enabled]
    feedback = feedback_rises[feedback_rises > enabled]
    if reference.size == 0 or feedback.size == 0:
        raise WaveformError("no comparison after the pumps are enabled")
    return feedback[0] - reference[0]


def first_after(times, moment, label):
    times = np.asarray(times, dtype=float)
    later = times[times > moment]
    if later.size == 0:
        raise WaveformError(f"no {label} after {moment:.4g} s")
    return later[0]


def measure(waves, vdd):
    """Release delays, first comparison and relock after the wake write, from the top level's waveform."""
    half = vdd / 2
    time = waves["time"]
    rises = crossings(time, waves["ref"], half)
    falls = crossings(time, waves["ref"], half, rising=False)
    wake = edge_time(STANDBY_EDGE + STANDBY_CYCLES)
    wake_edge = rises[np.argmin(np.abs(rises - wake))]
    if abs(wake_edge - wake) > REFERENCE_PERIOD_S / 4:
        raise WaveformError("no reference edge at the wake write")
    released = first_after(crossings(time, waves["div_reset"], half, rising=False), wake_edge, "counter release")
    enabled = first_after(crossings(time, waves["pump_enable"], half), wake_edge, "pump enable")
    clock = crossings(time, waves["clk_out"], half)
    feedback = crossings(time, waves["fb"], half)
    return {
        "release_delay_div_reset_ns": launch_delay(rises, released) * 1e9,
        "release_delay_pump_enable_ns": launch_delay(falls, enabled) * 1e9,
        "first_comparison_ps": first_comparison(rises, feedback, enabled) * 1e12,
        "relock_us": relock_us(clock, wake_edge, AFTER_WAKE_CYCLES - 1),
    }


def cold_lock_us(waves, vdd):
    """Reset release to the lock flag, from the top level's waveform."""
    locked = crossings(waves["time"], waves["locked"], vdd / 2)
    if locked.size == 0:
        raise WaveformError("the lock flag never rises")
    return (locked[0] - RESET_RELEASE_S) * 1e6


def agreement_pct(transistor, model):
    if not model > 0 or not transistor > 0:
        raise ValueError(f"relock times {transistor} and {model} us must be positive")
    return (transistor / model - 1) * 100


def model_relock(runner, tuning_values, corner, vdd, temp, folder):
    """The model's relock at N = 16 from the corner's own parameter set, through the model bench's function."""
    values = dict(tuning_values)
    for part in characterise.PARTS:
        if part != "tuning":
            values.update(characterise.STEPS[part](runner))
    parameters = characterise.assemble(values, corner, vdd, temp, runner.cpu_s, characterise.PARTS)
    path = folder / "parameters.json"
    parameters.to_json(path)
    _, relock = rtl_loop.lock_times(path, folder / "rtl", ratio_codes=(RATIO_CODE,))
    return relock[RATIO]


def report(name, value):
    print(f"{name} = {value:.6g}")


def run_top(args, header, netlist, folder, vctrl, band, cold):
    compile_logic(folder, not cold, band)
    stop = (edge_time(COLD_LOCK_CYCLES) if cold
            else edge_time(STANDBY_EDGE + STANDBY_CYCLES + AFTER_WAKE_CYCLES))
    if args.stop_ns:
        stop = args.stop_ns * 1e-9
    deck = folder / "top_level.sp"
    deck.write_text("\n".join(deck_lines(header, netlist, args.vdd, vctrl, stop, cold,
                                         args.max_step_ps * 1e-12 if args.max_step_ps else None)) + "\n")
    seconds = run_ngspice(deck, folder / "top_level.log")
    return load(folder / "top_level.txt", stop), seconds


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    signoff_env.add_arguments(parser)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", ""))
    parser.add_argument("--temp", type=float, default=float(os.environ.get("SIGNOFF_TEMP", "nan")))
    parser.add_argument("--cold", action="store_true", help="cold lock with band search from reset")
    parser.add_argument("--stop-ns", type=float, default=0, help="end the run early, for timing a slice")
    parser.add_argument("--max-step-ps", type=float, default=0, help="largest time step, none by default")
    parser.add_argument("--band", type=int, help="start band, with --vctrl skipping the tuning runs")
    parser.add_argument("--vctrl", type=float, help="start control voltage, with --band")
    args = parser.parse_args(argv)
    signoff_env.require(parser, args)
    folder = Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = Path(args.header).resolve(), Path(args.netlist).resolve()
    started = cpu_s()

    if args.cold or args.stop_ns:
        return hand_run(args, header, netlist, folder, started)

    try:
        runner = characterise.Runner(header, netlist, folder / "characterise")
        tuning_values, table = corner_tuning(runner)
    except (SimulationError, characterise.CharacterisationError, ParameterError) as error:
        print(f"top level bench failed in the tuning deck: {error}", file=sys.stderr)
        return 1

    # the model's decks and Icarus run beside the transistor runs
    pool = ThreadPoolExecutor(max_workers=1)
    modelling = pool.submit(model_relock, runner, tuning_values, args.corner, args.vdd, args.temp, folder / "model")
    try:
        status = compare(args, header, netlist, folder, table, modelling)
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    report("cpu_tuning_curve_s", runner.cpu_s.get("tuning_curve", 0.0))
    report("cpu_characterisation_s", sum(runner.cpu_s.values()) - runner.cpu_s.get("tuning_curve", 0.0))
    report("cpu_bench_s", cpu_s() - started)
    return status


def compare(args, header, netlist, folder, table, modelling):
    try:
        alpha_code, icode = registers.read_defaults()[RATIO]
        bench = Bench(header, netlist, folder, args.vdd, [], alpha_code, icode)
        band, _, locked = bench.start(table, 0.0)
        waves, seconds = run_top(args, header, bench.netlist, folder, locked, band, False)
        figures = measure(waves, args.vdd)
    except (SimulationError, WaveformError, TopLevelError, registers.RegisterError, zdomain.ModelError) as error:
        print(f"top level bench failed: {error}", file=sys.stderr)
        return 1
    report("band", band)
    report("vctrl_lock_v", locked)
    report("tuning_runs", bench.tuning_runs)
    report("cpu_tuning_runs_s", bench.tuning_cpu_s)
    report("cpu_top_level_s", seconds)
    for name, value in figures.items():
        report(name, value)
    try:
        model = modelling.result()
        difference = agreement_pct(figures["relock_us"], model)
    except (SimulationError, characterise.CharacterisationError, ParameterError, rtl_loop.RtlError,
            ValueError) as error:
        print(f"top level bench failed in the model's relock: {error}", file=sys.stderr)
        return 1
    report("model_relock_us", model)
    report("relock_difference_pct", difference)
    report("relock_agreement_pct", abs(difference))
    return 0


def hand_run(args, header, netlist, folder, started):
    """A cold lock from reset, or a slice of the standby run for timing, at a given start."""
    try:
        if args.cold:
            band, vctrl = 0, None
        else:
            if args.band is None or args.vctrl is None:
                raise TopLevelError("a slice needs --band and --vctrl")
            band, vctrl = args.band, args.vctrl
        waves, seconds = run_top(args, header, netlist, folder, vctrl, band, args.cold)
        report("cpu_top_level_s", seconds)
        report("stop_ns", waves["time"][-1] * 1e9)
        if args.cold:
            report("cold_lock_us", cold_lock_us(waves, args.vdd))
    except (SimulationError, WaveformError, TopLevelError) as error:
        print(f"top level run failed: {error}", file=sys.stderr)
        return 1
    report("cpu_bench_s", cpu_s() - started)
    return 0


if __name__ == "__main__":
    sys.exit(main())
