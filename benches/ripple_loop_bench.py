"""Closed loop on transistors in lock at 600 MHz with the stated sine on vdd from a reference edge on, and the
model's answer to the same run."""

import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import loop_bench, signoff_env
from benches.model_bench import cpu_s
from model import characterise, lockmeasure, registers, ripple, zdomain
from model.parameters import ParameterError
from model.spice import SimulationError
from model.waveform import WaveformError, crossings

SETTLE_CYCLES = 20
RIPPLE_PERIODS = 1
MIN_RIPPLE_CYCLES = 24


def report(name, value):
    print(f"{name} = {value:.6g}")


def supply_source(vdd, ripple_hz, onset_s):
    amplitude = ripple.RIPPLE_PEAK_TO_PEAK_V / 2
    return f"dc {vdd} sin({vdd} {amplitude} {ripple_hz:.6g} {onset_s:.6e} 0 0)"


def tone(times, displacement, ripple_hz):
    """Peak-to-peak of the displacement's component at the ripple frequency, slow drift taken out."""
    return 2 * abs(ripple.sine_component(times, displacement, ripple_hz, settle_s=0.0))


def transistor_displacement(clock_edges, onset_s, stop_s):
    """clk_out edges after the onset as times from it, and their displacement from an even clock."""
    edges = np.asarray(clock_edges, dtype=float)
    edges = edges[(edges >= onset_s) & (edges <= stop_s)]
    if edges.size < ripple.MIN_EDGES:
        raise WaveformError(f"{edges.size} clk_out edges after the sine's onset")
    n = np.arange(edges.size, dtype=float)
    period = (edges[-1] - edges[0]) / (edges.size - 1)
    return edges - onset_s, edges - (edges[0] + n * period)


def supply_gain(header, netlist, folder, vdd, point, ripple_hz):
    """The supply gain at the lock point at ripple_hz, as the model bench measures it, with its CPU seconds."""
    run = ripple.Measurement(header, netlist, folder, vdd, point.band, point.vctrl_v, point.f_hz,
                             point.kinc_hz_per_a)
    if ripple_hz >= ripple.QUASI_STATIC_HZ:
        gain = run.direct(ripple_hz)
    else:
        gain = run.quasi_static(ripple_hz, run.rail_gain())[0]
    return gain, sum(run.cpu_s.values())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    signoff_env.add_arguments(parser)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", ""))
    parser.add_argument("--temp", type=float, default=float(os.environ.get("SIGNOFF_TEMP", "nan")))
    parser.add_argument("--ripple-mhz", type=float, required=True, help="ripple frequency of the run (MHz)")
    args = parser.parse_args(argv)
    signoff_env.require(parser, args)
    ripple_hz = args.ripple_mhz * 1e6
    if ripple_hz not in ripple.RIPPLE_FREQUENCIES_HZ:
        parser.error(f"{args.ripple_mhz} MHz is not one of the stated ripple frequencies")
    folder = Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = Path(args.header).resolve(), Path(args.netlist).resolve()
    started = cpu_s()

    try:
        runner = characterise.Runner(header, netlist, folder / "characterise")
        tuning_values, table = loop_bench.corner_tuning(runner)
        alpha_code, icode = registers.read_defaults()[loop_bench.RATIO]
        bench = loop_bench.Bench(header, netlist, folder, args.vdd, [], alpha_code, icode)
        with ThreadPoolExecutor(max_workers=1) as pool:
            characterising = pool.submit(loop_bench.loop_parameters, runner, tuning_values, args.corner,
                                         args.vdd, args.temp)
            band, started_point, _ = bench.start(table, 0.0)
            first_edge = started_point[2]
            period = loop_bench.REFERENCE_PERIOD_S
            ripple_cycles = max(MIN_RIPPLE_CYCLES, math.ceil(RIPPLE_PERIODS * loop_bench.REFERENCE_HZ / ripple_hz) + 1)
            edges = loop_bench.reference_edges(first_edge, np.zeros(SETTLE_CYCLES + ripple_cycles))
            onset = edges[SETTLE_CYCLES]
            stop = edges[-1] + period / 2
            release = first_edge - period / 4
            waves = bench.run("ripple_loop", band, started_point[0], stop, edges, release,
                              supply=supply_source(args.vdd, ripple_hz, onset))
            parameters = characterising.result()
    except (SimulationError, WaveformError, characterise.CharacterisationError, ParameterError,
            registers.RegisterError, zdomain.ModelError, ripple.RippleError) as error:
        print(f"ripple loop bench failed: {error}", file=sys.stderr)
        return 1

    try:
        _, errors, clock = lockmeasure.loop_edges(waves, args.vdd, edges)
        times, displacement = transistor_displacement(clock, onset, edges[-1])
        transistor = tone(times, displacement, ripple_hz)

        loop = zdomain.Loop.from_parameters(parameters, band, loop_bench.RATIO, alpha_code, icode)
        gain, gain_cpu = supply_gain(header, netlist, folder / "supply", args.vdd, loop.point, ripple_hz)
        model_times, model_x = ripple.trajectory(loop.g, loop.a, loop_bench.REFERENCE_HZ, loop_bench.TARGET_HZ,
                                                 gain.gain_hz_per_v, ripple_hz, ripple_cycles)
        inside = model_times <= times[-1]
        model = tone(model_times[inside], model_x[inside], ripple_hz)
        steady = ripple.periodic_jitter_s(loop.g, loop.a, loop_bench.REFERENCE_HZ, loop_bench.TARGET_HZ,
                                          gain.gain_hz_per_v, ripple_hz)
    except (WaveformError, ripple.RippleError, zdomain.ModelError, SimulationError, ParameterError) as error:
        print(f"ripple loop bench failed in the measurement: {error}", file=sys.stderr)
        return 1

    print(f"periodic jitter here is twice the amplitude of the clk_out displacement at {args.ripple_mhz:g} MHz, "
          f"fitted over {ripple_cycles} reference cycles from the sine's onset with the slow drift taken out, "
          f"on transistors and in the model for the same onset")
    report("ripple_mhz", args.ripple_mhz)
    report("band", band)
    report("vctrl_start_v", started_point[0])
    report("pre_onset_wander_ps", lockmeasure.wander(errors[:SETTLE_CYCLES], 10) * 1e12)
    report("supply_gain_mhz_per_v", gain.magnitude_hz_per_v / 1e6)
    report("transistor_jitter_ps", transistor * 1e12)
    report("model_jitter_ps", model * 1e12)
    report("model_steady_jitter_ps", steady * 1e12)
    report("agreement_pct", abs(model / transistor - 1) * 100)
    report("cpu_loop_s", bench.cpu_s)
    report("cpu_supply_gain_s", gain_cpu)
    report("cpu_bench_s", cpu_s() - started)
    return 0


if __name__ == "__main__":
    sys.exit(main())
