"""Closed loop on transistors: a start 1 % off in frequency and 2 ns late, then the reference delayed by 2 ns
and advanced again once settled."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import signoff_env
from benches.model_bench import cpu_s
from model import characterise, cycle_loop, lockmeasure, registers, zdomain
from model.agreement import AgreementError, agreement
from model.parameters import ParameterError
from model.spice import ROOT, SimulationError, count_mosfets, run_ngspice, strip_subcircuits
from model.waveform import WaveformError, crossings, read_wrdata

REFERENCE_HZ = 37.5e6
REFERENCE_PERIOD_S = 1 / REFERENCE_HZ
RATIO_CODE = 4
RATIO = 2 * (4 + RATIO_CODE)
TARGET_HZ = RATIO * REFERENCE_HZ

START_OFFSET = 0.01
START_DELAY_S = 2e-9
SETTLE_CYCLES = 30
STEP_S = 2e-9
DELAYED_CYCLES = 40
ADVANCED_CYCLES = 55
FIGURE_CYCLES = 10
LEAD_CYCLES = 10
MODEL_SETTLE_CYCLES = 40

REFERENCE_RAMP_S = 0.625e-9
DIVIDER_RELEASE_S = 12e-9
TUNING_STOP_S = 55e-9
TUNING_WINDOW_S = (15e-9, 55e-9)
TUNING_RUNS = 6
START_STEP_V = 0.04
LOCK_TOLERANCE = 2e-4
START_TOLERANCE = 1e-3
MAX_STEP_S = 20e-12
PRESET_FIGURES = ("vpreset_low_v", "vpreset_mid_v", "vpreset_high_v")
SAVED = ("v(ref)", "v(xcore.fb)", "v(clk_out)", "i(vsupply)", "v(xcore.vctrl)",
         "v(gray2)", "v(gray1)", "v(gray0)")
NAMES = ("ref", "fb", "clk_out", "supply", "vctrl", "gray2", "gray1", "gray0")
STANDINS = ROOT / "benches" / "standins"


def codes(band, alpha_code, icode, ratio_code=RATIO_CODE):
    return {"band1": band >> 1, "band0": band & 1,
            "ratio2": ratio_code >> 2, "ratio1": ratio_code >> 1 & 1, "ratio0": ratio_code & 1,
            "alpha1": alpha_code >> 1, "alpha0": alpha_code & 1,
            "icode2": icode >> 2, "icode1": icode >> 1 & 1, "icode0": icode & 1}


def step_shifts(settle, delayed, advanced, step=STEP_S):
    """Delay of each reference edge: none while settling, step while delayed, none again once advanced."""
    return np.r_[np.zeros(settle), np.full(delayed, step), np.zeros(advanced)]


def reference_edges(first_edge, shifts):
    """Rising 50 % points of the reference, each edge k at k periods after the first, later by shifts[k]."""
    shifts = np.asarray(shifts, dtype=float)
    return first_edge + REFERENCE_PERIOD_S * np.arange(shifts.size) + shifts


def reference_source(vdd, edges, name="reference", node="source", high_s=REFERENCE_PERIOD_S / 2):
    """A piecewise-linear clock with the pulse source's ramps, high for high_s after each rising edge."""
    half = REFERENCE_RAMP_S / 2
    points = [(0.0, 0.0)]
    for edge in edges:
        for time, level in ((edge - half, 0), (edge + half, vdd), (edge + high_s - half, vdd),
                            (edge + high_s + half, 0)):
            points.append((time, level))
    lines = [f"v{name} {node} 0 pwl("]
    for start in range(0, len(points), 4):
        lines.append("+ " + " ".join(f"{time:.6e} {level:g}" for time, level in points[start:start + 4]))
    lines.append("+ )")
    return lines


def pump_source(vdd, release):
    """pump_enable low, which holds the detector in reset and both pumps off, until release (None: never)."""
    if release is None:
        return "vpump pump_enable 0 0"
    return f"vpump pump_enable 0 pwl(0 0 {release:.6e} 0 {release + 0.1e-9:.6e} {vdd})"


def stimulus(vdd, levels, vctrl, stop, edges, release, supply=None):
    """Sources and the core, with the oscillator enabled from the operating point.

    Its outputs are pulled apart there to start it. Enabled from a
    transient with osc_enable low, the oscillator drifts by about 1 % over
    the first few hundred nanoseconds, which the loop would have to chase.
    """
    lines = [f"vsupply vdd 0 {supply or vdd}"]
    for name, level in levels.items():
        lines.append(f"v{name} {name} 0 {vdd * level}")
    lines += [
        "vfast fast_settle 0 0",
        f"vosc osc_enable 0 {vdd}",
        pump_source(vdd, release),
        f"vhold hold_n 0 {vdd}",
        "vpreset1 preset1 0 0",
        "vpreset0 preset0 0 0",
        f"vreset div_reset 0 pwl(0 {vdd} {DIVIDER_RELEASE_S} {vdd} {DIVIDER_RELEASE_S + 0.1e-9} 0)",
    ]
    if edges is None:
        lines.append("vreference source 0 0")
    else:
        lines += reference_source(vdd, edges)
    lines += [
        "rreference source ref 50",
        "xcore ref fast_settle osc_enable pump_enable hold_n preset1 preset0 band1 band0",
        "+ ratio2 ratio1 ratio0 alpha1 alpha0 icode2 icode1 icode0 div_reset clk_out gray2 gray1 gray0",
        "+ vdd 0 pll_core",
        "cclock clk_out 0 50f",
        "cgray2 gray2 0 5f",
        "cgray1 gray1 0 5f",
        "cgray0 gray0 0 5f",
        f".ic v(xcore.vctrl)={vctrl:.6f} v(xcore.outp)={vdd - 0.1:.6f} v(xcore.outn)=1.0",
        # klu gives the same edges within a few fs here, for less CPU than the default solver
        ".options method=trap klu",
        f".tran 10p {stop:.6e} 0 {MAX_STEP_S:.6e}",
        ".save " + " ".join(SAVED),
    ]
    return lines


def write_deck(path, title, header, netlist, vdd, levels, vctrl, stop, edges, release, supply=None):
    lines = [f"* {title}", f".include {header}", f".include {netlist}",
             f".include {ROOT / 'spice' / 'pll_core.spice'}"]
    lines += stimulus(vdd, levels, vctrl, stop, edges, release, supply)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=12", "run", f"wrdata {path.with_suffix('.txt').name} " + " ".join(SAVED),
              ".endc", ".end"]
    path.write_text("\n".join(lines) + "\n")


def load(path, stop):
    columns = read_wrdata(path)
    values = list(columns.values())
    if len(values) != len(NAMES) + 1:
        raise WaveformError(f"{path}: {len(values)} columns, {len(NAMES) + 1} expected")
    waves = dict(zip(("time",) + NAMES, values))
    if waves["time"][-1] < stop * 0.999:
        raise WaveformError(f"{path}: the run stopped at {waves['time'][-1]:.4g} s")
    return waves


class TuningTable:
    """The tuning_curve deck's bands and the preset taps it measured, all that the band search reads."""

    def __init__(self, bands, preset_v):
        for index, band in enumerate(bands):
            band.check(f"band {index}")
        preset_v = tuple(float(level) for level in preset_v)
        if len(preset_v) != 3 or not 0 < preset_v[0] < preset_v[1] < preset_v[2]:
            raise ParameterError(f"preset taps {preset_v} are not three rising levels")
        self.bands = bands
        self.reference_hz = REFERENCE_HZ
        self.preset_v = preset_v
        self.window_v = (preset_v[0], preset_v[2])

    def predict(self, band, f_hz):
        """vctrl at which the table runs band at f_hz, or None outside the window."""
        curve = self.bands[band]
        if not curve.f_hz[0] <= f_hz <= curve.f_hz[-1]:
            return None
        vctrl = float(np.interp(f_hz, curve.f_hz, curve.vctrl_v))
        return vctrl if self.window_v[0] <= vctrl <= self.window_v[1] else None

    def slope(self, band, vctrl):
        curve = self.bands[band]
        return float((np.interp(vctrl + START_STEP_V, curve.vctrl_v, curve.f_hz)
                      - np.interp(vctrl - START_STEP_V, curve.vctrl_v, curve.f_hz)) / (2 * START_STEP_V))


def corner_tuning(runner):
    """The tuning_curve deck's values for the parameter set, and its table with the taps that it printed."""
    values = characterise.tuning(runner)
    return values, TuningTable(values["bands"], values["preset_v"])


def loop_parameters(runner, tuning_values, corner, vdd, temp):
    """The model's parameter set from the tuning values already measured and the other loop decks, run one
    after another beside the transistor runs."""
    values = dict(tuning_values)
    for part in characterise.LOOP_PARTS:
        if part != "tuning":
            values.update(characterise.STEPS[part](runner))
    return characterise.assemble(values, corner, vdd, temp, runner.cpu_s, characterise.LOOP_PARTS)


class Bench:
    def __init__(self, header, netlist, folder, vdd, standins, alpha_code, icode, ratio_code=RATIO_CODE):
        self.header = header
        self.ratio_code = ratio_code
        self.alpha_code = alpha_code
        self.icode = icode
        self.folder = folder
        self.vdd = vdd
        self.cpu_s = 0.0
        self.tuning_runs = 0
        self.tuning_cpu_s = 0.0
        text = Path(netlist).read_text()
        if standins:
            text = strip_subcircuits(text, standins)
            text += "".join(f".include {STANDINS / (name + '.spice')}\n" for name in standins)
        self.netlist = folder / "loop_cells.spice"
        self.netlist.write_text(text)
        self.mosfets = count_mosfets(text + Path(ROOT / "spice" / "pll_core.spice").read_text())("pll_core")

    def run(self, name, band, vctrl, stop, edges, release, supply=None):
        deck = self.folder / f"{name}.sp"
        levels = codes(band, self.alpha_code, self.icode, self.ratio_code)
        write_deck(deck, name, self.header, self.netlist, self.vdd, levels, vctrl, stop, edges, release, supply)
        self.cpu_s += run_ngspice(deck, self.folder / f"{name}.log")
        return load(deck.with_suffix(".txt"), stop)

    def tune(self, band, vctrl):
        """Frequency and first divided edge at a preset vctrl with the pumps idle."""
        if self.tuning_runs >= TUNING_RUNS:
            raise SimulationError(f"no tuning found in {TUNING_RUNS} runs")
        before = self.cpu_s
        waves = self.run(f"tuning{self.tuning_runs}", band, vctrl, TUNING_STOP_S, None, None)
        self.tuning_runs += 1
        self.tuning_cpu_s += self.cpu_s - before
        threshold = self.vdd / 2
        clock = crossings(waves["time"], waves["clk_out"], threshold)
        frequency = lockmeasure.mean_frequency(clock, *TUNING_WINDOW_S)
        feedback = crossings(waves["time"], waves["fb"], threshold)
        if feedback.size == 0:
            raise WaveformError("no divided edge in the tuning run")
        return vctrl, frequency, feedback[0]

    def search(self, band, target, tolerance, points, window):
        """The tuning point within tolerance of target, by secant steps from the two nearest points."""
        while True:
            nearest = sorted(points, key=lambda point: abs(point[1] - target))
            if abs(nearest[0][1] / target - 1) < tolerance:
                return nearest[0]
            (v0, f0, _), (v1, f1, _) = nearest[:2]
            if f1 == f0:
                raise SimulationError("the oscillator does not tune with vctrl")
            vctrl = v0 + (target - f0) * (v1 - v0) / (f1 - f0)
            if not window[0] <= vctrl <= window[1]:
                raise SimulationError(f"{target / 1e6:.2f} MHz needs vctrl = {vctrl:.3f} V, outside the window "
                                      f"{window[0]:.3f} to {window[1]:.3f} V")
            points.append(self.tune(band, vctrl))

    def seeded(self, table, band, target, tolerance, guess=None):
        """The tuning point within tolerance of target, and every point run to find it: the table's prediction,
        a second point along the table's slope, then secant steps."""
        low, high = table.window_v
        guess = table.predict(band, target) if guess is None else guess
        if guess is None:
            raise SimulationError(f"{target / 1e6:.2f} MHz lies outside band {band}'s window in the tuning table")
        first = self.tune(band, guess)
        if abs(first[1] / target - 1) < tolerance:
            return first, [first]
        second = float(np.clip(guess + (target - first[1]) / table.slope(band, guess), low, high))
        if abs(second - guess) < 1e-4:
            second = guess + START_STEP_V if guess + START_STEP_V <= high else guess - START_STEP_V
        points = [first, self.tune(band, second)]
        return self.search(band, target, tolerance, points, table.window_v), points

    def start(self, table, offset):
        """Band, start point offset from lock as (vctrl, frequency, first edge), and the locked vctrl.

        The band is the one that the band search keeps. The start lies above
        lock where the window allows, below it otherwise. The locked vctrl
        is read along the secant of the two tuning points nearest 16 fref,
        or along the table's slope when the first run hit the start, which
        saves a run.
        """
        band = zdomain.searched_band(table, RATIO)
        targets = [TARGET_HZ * (1 + offset), TARGET_HZ * (1 - offset)] if offset else [TARGET_HZ]
        tolerance = START_TOLERANCE if offset else LOCK_TOLERANCE
        for target in targets:
            if table.predict(band, target) is None:
                continue
            try:
                started, points = self.seeded(table, band, target, tolerance)
                break
            except SimulationError as error:
                if self.tuning_runs >= TUNING_RUNS or target == targets[-1]:
                    raise
                print(f"start at {target / 1e6:.2f} MHz not found ({error}), trying the other side", file=sys.stderr)
        else:
            raise SimulationError(f"no start point of band {band} lies inside the window")
        if len(points) == 1:
            return band, started, started[0] + (TARGET_HZ - started[1]) / table.slope(band, started[0])
        (v0, f0, _), (v1, f1, _) = sorted(points, key=lambda point: abs(point[1] - TARGET_HZ))[:2]
        if f1 == f0:
            raise SimulationError("the oscillator does not tune with vctrl")
        return band, started, v0 + (TARGET_HZ - f0) * (v1 - v0) / (f1 - f0)


def measure(waves, vdd, edges, steps):
    """Lock figures over the last cycles, and the settling before each step at the cycles in steps."""
    threshold = vdd / 2
    time = waves["time"]
    reference, errors, clock = lockmeasure.loop_edges(waves, vdd, edges)
    if steps[0] < FIGURE_CYCLES or errors.size < steps[-1] + FIGURE_CYCLES:
        raise WaveformError(f"{errors.size} reference edges and steps at {steps}, "
                            f"{FIGURE_CYCLES} cycles needed around each")
    start, stop = reference[-FIGURE_CYCLES - 1], reference[-1]
    offset = lockmeasure.frequency_error_ppm(clock, start, stop, TARGET_HZ)
    transitions = np.concatenate([crossings(time, waves[name], threshold, rising)
                                  for name in ("gray2", "gray1", "gray0") for rising in (True, False)])
    vctrl = np.interp(reference, time, waves["vctrl"])
    first = errors[:steps[0]]
    result = {
        "reference": reference,
        "errors": errors,
        "vctrl": vctrl,
        "residual_phase_ps": lockmeasure.residual(errors, FIGURE_CYCLES) * 1e12,
        "phase_wander_ps": lockmeasure.wander(errors, FIGURE_CYCLES) * 1e12,
        "frequency_offset_ppm": offset,
        "frequency_error_ppm": abs(offset),
        "power_mw": lockmeasure.mean_power(time, waves["supply"], vdd, start, stop) * 1e3,
        "gray_delay_ns": lockmeasure.edge_distance(reference, transitions, start, stop) * 1e9,
        "initial_phase_ps": errors[0] * 1e12,
        "peak_phase_ps": first[np.argmax(np.abs(first))] * 1e12,
        "pre_step_vctrl_v": float(np.mean(vctrl[steps[0] - FIGURE_CYCLES:steps[0]])),
    }
    for name, step in zip(("pre_step", "pre_advance"), steps):
        before = errors[:step]
        result[f"{name}_residual_ps"] = lockmeasure.residual(before, FIGURE_CYCLES) * 1e12
        result[f"{name}_wander_ps"] = lockmeasure.wander(before, FIGURE_CYCLES) * 1e12
    return result


def model_record(parameters, band, vctrl, shifts, alpha_code, icode, settle_cycles=MODEL_SETTLE_CYCLES):
    """Detector errors of the per-cycle loop model, one a reference cycle, under the same reference shifts.

    The model settles from vctrl before the first cycle. A later reference
    is applied as an earlier divided clock, as in cycle_loop.step_response.
    A divided edge more than the logic delay late is compared in the next
    model cycle, so the errors are taken in order and not cycle by cycle.
    """
    loop = cycle_loop.CycleLoop(parameters, vctrl_v=vctrl)
    cycle_loop.run_codes(loop, cycle_loop.Codes(osc_enable=1, band=band, ratio=RATIO_CODE, alpha=alpha_code,
                                                icode=icode), 3)
    running = cycle_loop.locked_codes(band, RATIO_CODE, alpha_code, icode)
    cycle_loop.run_codes(loop, running, settle_cycles)
    errors = []
    applied = 0.0
    for shift in shifts:
        loop.phase_cycles += (shift - applied) * loop.frequency_hz()
        applied = shift
        errors += loop.step(running, running).errors_s
    for _ in range(2):
        if len(errors) >= len(shifts):
            break
        errors += loop.step(running, running).errors_s
    if len(errors) != len(shifts):
        raise AgreementError(f"the model made {len(errors)} comparisons in {len(shifts)} reference cycles")
    return np.array(errors)


def write_cycles(path, result, edges, first_edge):
    shift = edges - first_edge - REFERENCE_PERIOD_S * np.arange(edges.size)
    with open(path, "w") as handle:
        handle.write("time_s,phase_error_s,vctrl_v,reference_shift_s\n")
        for row in zip(result["reference"], result["errors"], result["vctrl"], shift):
            handle.write("{:.12e},{:.6e},{:.6f},{:.6e}\n".format(*row))


def report(name, value):
    print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    signoff_env.add_arguments(parser)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", ""))
    parser.add_argument("--temp", type=float, default=float(os.environ.get("SIGNOFF_TEMP", "nan")))
    parser.add_argument("--standins", default="", help="comma-separated cells replaced by bench stand-ins")
    parser.add_argument("--start-offset", type=float, default=START_OFFSET,
                        help="start frequency over 16 fref, less one")
    parser.add_argument("--start-delay", type=float, default=START_DELAY_S,
                        help="reference delay after the first divided edge (s)")
    parser.add_argument("--settle-cycles", type=int, default=SETTLE_CYCLES)
    parser.add_argument("--delayed-cycles", type=int, default=DELAYED_CYCLES)
    parser.add_argument("--advanced-cycles", type=int, default=ADVANCED_CYCLES)
    args = parser.parse_args(argv)
    signoff_env.require(parser, args)
    if min(args.settle_cycles, args.delayed_cycles, args.advanced_cycles) < FIGURE_CYCLES + 1:
        parser.error(f"the settle, delayed and advanced parts need {FIGURE_CYCLES + 1} cycles or more")
    folder = Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    standins = [name for name in args.standins.split(",") if name]
    header, netlist = Path(args.header).resolve(), Path(args.netlist).resolve()
    started = cpu_s()

    try:
        runner = characterise.Runner(header, netlist, folder / "characterise")
        tuning_values, table = corner_tuning(runner)
    except (SimulationError, characterise.CharacterisationError, ParameterError) as error:
        print(f"loop bench failed in the tuning deck: {error}", file=sys.stderr)
        return 1

    # the other decks of the model run beside the transistor runs, as neither needs the other
    pool = ThreadPoolExecutor(max_workers=1)
    characterising = pool.submit(loop_parameters, runner, tuning_values, args.corner, args.vdd, args.temp)
    try:
        status = compare(args, header, netlist, folder, standins, table, characterising)
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    report("cpu_tuning_curve_s", runner.cpu_s.get("tuning_curve", 0.0))
    report("cpu_characterisation_s", sum(runner.cpu_s.values()) - runner.cpu_s.get("tuning_curve", 0.0))
    report("cpu_bench_s", cpu_s() - started)
    return status


def compare(args, header, netlist, folder, standins, table, characterising):
    try:
        alpha_code, icode = registers.read_defaults()[RATIO]
        bench = Bench(header, netlist, folder, args.vdd, standins, alpha_code, icode)
        band, started, locked = bench.start(table, args.start_offset)
        first_edge = started[2] + args.start_delay
        shifts = step_shifts(args.settle_cycles, args.delayed_cycles, args.advanced_cycles)
        steps = (args.settle_cycles, args.settle_cycles + args.delayed_cycles)
        edges = reference_edges(first_edge, shifts)
        stop = edges[-1] + REFERENCE_PERIOD_S / 2
        # the pumps are released a quarter period before the first divided edge,
        # as the sequencer releases them aligned (standby exit); released at
        # time zero, the detector would start with a stray down state that the
        # divided clock, high through the divider reset, leaves it in
        release = started[2] - REFERENCE_PERIOD_S / 4
        waves = bench.run("loop", band, started[0], stop, edges, release)
        result = measure(waves, args.vdd, edges, steps)
    except (SimulationError, WaveformError, registers.RegisterError, zdomain.ModelError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    write_cycles(folder / "loop_cycles.csv", result, edges, first_edge)

    figures = {
        "band": band,
        "alpha_code": alpha_code,
        "icode": icode,
        "vpreset_low_v": table.preset_v[0],
        "vpreset_high_v": table.preset_v[2],
        "vctrl_lock_v": locked,
        "vctrl_start_v": started[0],
        "start_offset_ppm": (started[1] / TARGET_HZ - 1) * 1e6,
    }
    figures.update({name: result[name] for name in (
        "initial_phase_ps", "peak_phase_ps", "pre_step_residual_ps", "pre_step_wander_ps", "pre_step_vctrl_v",
        "pre_advance_residual_ps", "pre_advance_wander_ps", "residual_phase_ps", "phase_wander_ps",
        "frequency_offset_ppm", "frequency_error_ppm", "power_mw", "gray_delay_ns")})
    figures.update(loop_mosfets=bench.mosfets, tuning_runs=bench.tuning_runs, cpu_tuning_runs_s=bench.tuning_cpu_s,
                   cpu_loop_s=bench.cpu_s - bench.tuning_cpu_s)
    for name, value in figures.items():
        report(name, value)

    lead = args.settle_cycles - LEAD_CYCLES
    transistor = result["errors"][lead:]
    compared_shifts = shifts[lead:]
    try:
        parameters = characterising.result()
        # the model starts at its own lock, because the transistors' locked vctrl
        # would leave it off lock by the error of its tuning table
        model_vctrl = cycle_loop.CycleLoop(parameters).lock_vctrl(band, RATIO_CODE)
        model = model_record(parameters, band, model_vctrl, compared_shifts, alpha_code, icode)
        compared = agreement(model, transistor, compared_shifts, LEAD_CYCLES)
    except AgreementError as error:
        # a loop that doesn't answer the steps keeps its lock figures, and the
        # missing agreement_pct fails its row as not measured
        print(f"agreement not measured: {error}", file=sys.stderr)
        return 0
    except (SimulationError, characterise.CharacterisationError, ParameterError, RuntimeError,
            ValueError) as error:
        print(f"loop bench failed in the model comparison: {error}", file=sys.stderr)
        return 1
    report("model_vctrl_lock_v", model_vctrl)
    for name in ("transistor_gain", "model_gain", "transistor_integral_gain", "model_integral_gain",
                 "transistor_fit_residual_pct", "model_fit_residual_pct"):
        report(name, compared[name])
    try:
        fitted = zdomain.Loop(compared["transistor_gain"], compared["transistor_integral_gain"], REFERENCE_HZ, RATIO)
        report("transistor_phase_margin_deg", fitted.phase_margin_deg())
        own = zdomain.Loop.from_parameters(parameters, band, RATIO, alpha_code, icode)
        report("model_phase_margin_deg", own.phase_margin_deg())
    except zdomain.ModelError as error:
        print(f"no phase margin: {error}", file=sys.stderr)
    print("agreement_pct is the worst of trace_pct, proportional_pct and integral_pct")
    for name in ("trace_pct", "proportional_pct", "integral_pct", "agreement_pct"):
        report(name, compared[name])
    return 0


if __name__ == "__main__":
    sys.exit(main())
