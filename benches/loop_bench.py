"""Closed loop on transistors: a start 1 % off in frequency and 2 ns late, then a 2 ns reference step once settled."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import signoff_env
from model import characterise, cycle_loop, lockmeasure, registers
from model.agreement import AgreementError, agreement, proportional_gain
from model.spice import ROOT, SimulationError, count_mosfets, run_ngspice, strip_subcircuits
from model.waveform import WaveformError, crossings, read_wrdata

REFERENCE_HZ = 37.5e6
REFERENCE_PERIOD_S = 1 / REFERENCE_HZ
RATIO_CODE = 4
RATIO = 2 * (4 + RATIO_CODE)
TARGET_HZ = RATIO * REFERENCE_HZ

BANDS = (3, 2)
WINDOW_V = (0.5, 1.2)

START_OFFSET = 0.01
START_DELAY_S = 2e-9
SETTLE_CYCLES = 50
STEP_S = 2e-9
STEP_CYCLES = 60
FIGURE_CYCLES = 10

REFERENCE_RAMP_S = 0.625e-9
OSCILLATOR_START_S = 2e-9
DIVIDER_RELEASE_S = 12e-9
TUNING_STOP_S = 100e-9
TUNING_WINDOW_S = (45e-9, 100e-9)
TUNING_RUNS = 9
LOCK_TOLERANCE = 2e-4
START_TOLERANCE = 1e-3
MAX_STEP_S = 20e-12
SAVED = ("v(ref)", "v(xcore.fb)", "v(clk_out)", "i(vsupply)", "v(xcore.vctrl)",
         "v(gray2)", "v(gray1)", "v(gray0)")
NAMES = ("ref", "fb", "clk_out", "supply", "vctrl", "gray2", "gray1", "gray0")
STANDINS = ROOT / "benches" / "standins"


def codes(band, alpha_code, icode, ratio_code=RATIO_CODE):
    return {"band1": band >> 1, "band0": band & 1,
            "ratio2": ratio_code >> 2, "ratio1": ratio_code >> 1 & 1, "ratio0": ratio_code & 1,
            "alpha1": alpha_code >> 1, "alpha0": alpha_code & 1,
            "icode2": icode >> 2, "icode1": icode >> 1 & 1, "icode0": icode & 1}


def reference_edges(first_edge, cycles, step_cycle, step):
    """Rising 50 % points of the reference, every edge from step_cycle on delayed by step."""
    edges = first_edge + REFERENCE_PERIOD_S * np.arange(cycles)
    edges[step_cycle:] += step
    return edges


def reference_source(vdd, edges):
    """A piecewise-linear clock with the pulse source's ramps, high for half a period after each rising edge."""
    half = REFERENCE_RAMP_S / 2
    points = [(0.0, 0.0)]
    for edge in edges:
        for time, level in ((edge - half, 0), (edge + half, vdd),
                            (edge + REFERENCE_PERIOD_S / 2 - half, vdd),
                            (edge + REFERENCE_PERIOD_S / 2 + half, 0)):
            points.append((time, level))
    lines = ["vreference source 0 pwl("]
    for start in range(0, len(points), 4):
        lines.append("+ " + " ".join(f"{time:.6e} {level:g}" for time, level in points[start:start + 4]))
    lines.append("+ )")
    return lines


def pump_source(vdd, release):
    """pump_enable low, which holds the detector in reset and both pumps off, until release (None: never)."""
    if release is None:
        return "vpump pump_enable 0 0"
    return f"vpump pump_enable 0 pwl(0 0 {release:.6e} 0 {release + 0.1e-9:.6e} {vdd})"


def stimulus(vdd, levels, vctrl, stop, edges, release, running=False):
    """Sources and the core. running enables the oscillator from the operating point, with its outputs
    pulled apart there to start it, in place of at 2 ns."""
    lines = [f"vsupply vdd 0 {vdd}"]
    for name, level in levels.items():
        lines.append(f"v{name} {name} 0 {vdd * level}")
    if running:
        oscillator = f"vosc osc_enable 0 {vdd}"
        start = f" v(xcore.outp)={vdd - 0.1:.6f} v(xcore.outn)=1.0"
    else:
        oscillator = f"vosc osc_enable 0 pwl(0 0 {OSCILLATOR_START_S} 0 {OSCILLATOR_START_S + 0.1e-9} {vdd})"
        start = ""
    lines += [
        "vfast fast_settle 0 0",
        oscillator,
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
        f".ic v(xcore.vctrl)={vctrl:.6f}" + start,
        ".options method=trap",
        f".tran 10p {stop:.6e} 0 {MAX_STEP_S:.6e}",
        ".save " + " ".join(SAVED),
    ]
    return lines


def write_deck(path, title, header, netlist, vdd, levels, vctrl, stop, edges, release, running=False):
    lines = [f"* {title}", f".include {header}", f".include {netlist}",
             f".include {ROOT / 'spice' / 'pll_core.spice'}"]
    lines += stimulus(vdd, levels, vctrl, stop, edges, release, running)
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


class Bench:
    def __init__(self, header, netlist, folder, vdd, standins, alpha_code, icode, ratio_code=RATIO_CODE,
                 running=False):
        self.header = header
        self.ratio_code = ratio_code
        self.running = running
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

    def run(self, name, band, vctrl, stop, edges, release):
        deck = self.folder / f"{name}.sp"
        levels = codes(band, self.alpha_code, self.icode, self.ratio_code)
        write_deck(deck, name, self.header, self.netlist, self.vdd, levels, vctrl, stop, edges, release,
                   self.running)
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

    def search(self, band, target, tolerance, points):
        """The tuning point within tolerance of target, by secant steps from the two nearest points."""
        while True:
            nearest = sorted(points, key=lambda point: abs(point[1] - target))
            if abs(nearest[0][1] / target - 1) < tolerance:
                return nearest[0]
            (v0, f0, _), (v1, f1, _) = nearest[:2]
            if f1 == f0:
                raise SimulationError("the oscillator does not tune with vctrl")
            vctrl = v0 + (target - f0) * (v1 - v0) / (f1 - f0)
            if not WINDOW_V[0] <= vctrl <= WINDOW_V[1]:
                raise SimulationError(f"{target / 1e6:.2f} MHz needs vctrl = {vctrl:.3f} V, outside the window")
            points.append(self.tune(band, vctrl))

    def band(self):
        """Band 3 unless 16 fref lies below its window, as the band search would then choose band 2."""
        for band in BANDS:
            bottom = self.tune(band, WINDOW_V[0])
            if bottom[1] <= TARGET_HZ:
                middle = self.tune(band, sum(WINDOW_V) / 2)
                return band, [bottom, middle]
        raise SimulationError("16 fref lies below the window in every band tried")

    def start(self, offset):
        """Band, start point offset from lock as (vctrl, frequency, first edge), and the locked vctrl.

        The locked vctrl is interpolated between the two tuning points
        nearest 16 fref, which saves a run.
        """
        band, points = self.band()
        if offset == 0:
            started = self.search(band, TARGET_HZ, LOCK_TOLERANCE, points)
        else:
            try:
                started = self.search(band, TARGET_HZ * (1 + offset), START_TOLERANCE, points)
            except SimulationError:
                # start on the other side of lock where this one leaves the window
                started = self.search(band, TARGET_HZ * (1 - offset), START_TOLERANCE, points)
        (v0, f0, _), (v1, f1, _) = sorted(points, key=lambda point: abs(point[1] - TARGET_HZ))[:2]
        if f1 == f0:
            raise SimulationError("the oscillator does not tune with vctrl")
        return band, started, v0 + (TARGET_HZ - f0) * (v1 - v0) / (f1 - f0)


def measure(waves, vdd, edges, step_cycle):
    threshold = vdd / 2
    time = waves["time"]
    reference, errors, clock = lockmeasure.loop_edges(waves, vdd, edges)
    if errors.size <= step_cycle + FIGURE_CYCLES:
        raise WaveformError(f"{errors.size} reference edges, more than {step_cycle + FIGURE_CYCLES} needed")
    start, stop = reference[-FIGURE_CYCLES - 1], reference[-1]
    offset = lockmeasure.frequency_error_ppm(clock, start, stop, TARGET_HZ)
    transitions = np.concatenate([crossings(time, waves[name], threshold, rising)
                                  for name in ("gray2", "gray1", "gray0") for rising in (True, False)])
    settled = errors[:step_cycle]
    return {
        "reference": reference,
        "errors": errors,
        "vctrl": np.interp(reference, time, waves["vctrl"]),
        "step_response": errors[step_cycle - 1:],
        "residual_phase_ps": lockmeasure.residual(errors, FIGURE_CYCLES) * 1e12,
        "phase_wander_ps": lockmeasure.wander(errors, FIGURE_CYCLES) * 1e12,
        "frequency_offset_ppm": offset,
        "frequency_error_ppm": abs(offset),
        "power_mw": lockmeasure.mean_power(time, waves["supply"], vdd, start, stop) * 1e3,
        "gray_delay_ns": lockmeasure.edge_distance(reference, transitions, start, stop) * 1e9,
        "initial_phase_ps": errors[0] * 1e12,
        "peak_phase_ps": errors[np.argmax(np.abs(settled))] * 1e12,
        "pre_step_residual_ps": lockmeasure.residual(settled, FIGURE_CYCLES) * 1e12,
        "pre_step_wander_ps": lockmeasure.wander(settled, FIGURE_CYCLES) * 1e12,
        "pre_step_vctrl_v": float(np.mean(np.interp(reference[step_cycle - FIGURE_CYCLES:step_cycle],
                                                    time, waves["vctrl"]))),
    }


def model_response(parameters, band, ratio, vctrl, step, cycles, alpha_code, icode):
    """Phase errors of the per-cycle loop model from the last comparison before the reference is delayed by step.

    The model settles from vctrl before the step. Its undisturbed error at
    the step's comparison stands for the comparison before it, so that both
    responses start alike.
    """
    ratio_code = ratio // 2 - 4
    settled = cycle_loop.step_response(parameters, band, ratio_code, vctrl, 0.0, 1, alpha=alpha_code, icode=icode)
    stepped = cycle_loop.step_response(parameters, band, ratio_code, vctrl, step, cycles, alpha=alpha_code,
                                       icode=icode)
    return np.concatenate([settled[:1], stepped])


def corner_parameters(header, netlist, folder, corner, vdd, temp):
    folder.mkdir(exist_ok=True)
    return characterise.characterise(header, netlist, folder, corner, vdd, temp, parts=characterise.LOOP_PARTS)


def write_cycles(path, result, edges, first_edge):
    shift = edges - first_edge - REFERENCE_PERIOD_S * np.arange(edges.size)
    with open(path, "w") as handle:
        handle.write("time_s,phase_error_s,vctrl_v,reference_shift_s\n")
        for row in zip(result["reference"], result["errors"], result["vctrl"], shift):
            handle.write("{:.12e},{:.6e},{:.6f},{:.6e}\n".format(*row))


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
    parser.add_argument("--step-cycles", type=int, default=STEP_CYCLES)
    args = parser.parse_args(argv)
    signoff_env.require(parser, args)
    if args.settle_cycles < FIGURE_CYCLES + 1 or args.step_cycles < FIGURE_CYCLES + 1:
        parser.error(f"the settle and step runs need {FIGURE_CYCLES + 1} cycles or more")
    folder = Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    standins = [name for name in args.standins.split(",") if name]
    header, netlist = Path(args.header).resolve(), Path(args.netlist).resolve()

    # the model's characterisation decks run beside the transistor runs, as neither needs the other
    pool = ThreadPoolExecutor(max_workers=1)
    characterising = pool.submit(corner_parameters, header, netlist, folder / "characterise",
                                 args.corner, args.vdd, args.temp)
    try:
        status = compare(args, header, netlist, folder, standins, characterising)
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    return status


def compare(args, header, netlist, folder, standins, characterising):
    try:
        alpha_code, icode = registers.read_defaults()[RATIO]
        bench = Bench(header, netlist, folder, args.vdd, standins, alpha_code, icode)
        band, started, locked = bench.start(args.start_offset)
        first_edge = started[2] + args.start_delay
        cycles = args.settle_cycles + args.step_cycles
        edges = reference_edges(first_edge, cycles, args.settle_cycles, STEP_S)
        stop = edges[-1] + REFERENCE_PERIOD_S / 2
        # the pumps are released a quarter period before the first divided edge,
        # as the sequencer releases them aligned (standby exit); released at
        # time zero, the detector would start with a stray down state that the
        # divided clock, high through the divider reset, leaves it in
        release = started[2] - REFERENCE_PERIOD_S / 4
        waves = bench.run("loop", band, started[0], stop, edges, release)
        result = measure(waves, args.vdd, edges, args.settle_cycles)
    except (SimulationError, WaveformError, registers.RegisterError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    write_cycles(folder / "loop_cycles.csv", result, edges, first_edge)

    figures = {
        "band": band,
        "alpha_code": alpha_code,
        "icode": icode,
        "vctrl_lock_v": locked,
        "vctrl_start_v": started[0],
        "start_offset_ppm": (started[1] / TARGET_HZ - 1) * 1e6,
        "initial_phase_ps": result["initial_phase_ps"],
        "peak_phase_ps": result["peak_phase_ps"],
        "pre_step_residual_ps": result["pre_step_residual_ps"],
        "pre_step_wander_ps": result["pre_step_wander_ps"],
        "pre_step_vctrl_v": result["pre_step_vctrl_v"],
        "residual_phase_ps": result["residual_phase_ps"],
        "phase_wander_ps": result["phase_wander_ps"],
        "frequency_offset_ppm": result["frequency_offset_ppm"],
        "frequency_error_ppm": result["frequency_error_ppm"],
        "power_mw": result["power_mw"],
        "gray_delay_ns": result["gray_delay_ns"],
        "loop_mosfets": bench.mosfets,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"ngspice cpu time: tuning {bench.tuning_runs} runs {bench.tuning_cpu_s / 60:.2f} min, "
          f"loop {(bench.cpu_s - bench.tuning_cpu_s) / 60:.2f} min")
    try:
        print(f"step_gain = {proportional_gain(result['step_response']):.6g}")
    except AgreementError as error:
        print(f"no proportional gain fits the step response: {error}", file=sys.stderr)

    try:
        parameters = characterising.result()
        # the model starts at its own lock, because the transistors' locked vctrl
        # would leave it off lock by the error of its tuning table
        model_vctrl = cycle_loop.CycleLoop(parameters).lock_vctrl(band, RATIO_CODE)
        model = model_response(parameters, band, RATIO, model_vctrl, STEP_S, args.step_cycles, alpha_code, icode)
        compared = agreement(model, result["step_response"])
    except AgreementError as error:
        # a loop that doesn't answer the step keeps its lock figures, and the
        # missing agreement_pct fails its row as not measured
        print(f"agreement not measured: {error}", file=sys.stderr)
        return 0
    except (RuntimeError, ValueError) as error:
        print(f"loop bench failed in the model comparison: {error}", file=sys.stderr)
        return 1
    print(f"characterisation cpu time: {sum(parameters.notes.get('cpu_s', {}).values()) / 60:.2f} min")
    print(f"model_vctrl_lock_v = {model_vctrl:.6g}")
    for name in ("model_gain", "trace_pct", "gain_pct", "agreement_pct"):
        print(f"{name} = {compared[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
