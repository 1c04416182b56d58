"""Phase noise by source and integrated jitter of the PLL at 600 MHz.

ngspice has no periodic noise analysis and its devices are silent in transient,
so every spectrum here is an estimate built from .noise runs at frozen bias
points and from sensitivities that transient runs measure.
"""

import math
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .impulse_sensitivity import (FIRST_STEP_S, KICK_CHARGE_C, KICK_SPACING, KICKED_NODES, NOMINAL_STOP_S,
                                  STEPS_PER_CYCLE, Waveform, duty, isf_from_kicks, kick_lines,
                                  kick_nonlinearity, kick_schedule, oscillation)
from .noise import (BIAS_NODES, CORE_NODES, LOAD_DEVICE, OSCILLATOR, SCHEMATIC, WAVE_NAMES, WAVES, Run,
                    bench_lines, bias_line_noise, core_noise, device_densities, group_of,
                    named_after_schematic, parse_figures, receiver_jitter, stepped_oscillator, subcircuit,
                    write_deck, write_transient)
from .noise_shaping import (OFFSETS_HZ, REFERENCE_HZ, NoiseError, interpolate_spectrum, isf_flicker, isf_white,
                            periodic_interpolation, relative_to_phase)

FROZEN_POINTS = 48

CONTROL_STEP_V = 0.01
LOAD_STEP = 0.01

DIVIDER_STAGES = 6
ASSUMPTIONS = ("the reference is noiseless and arrives as a 0.5 ns edge (10 to 90 %) from 50 ohm, both datasheet "
               "conditions; the divider and detector are taken as eight stages like the detector's ref receiver "
               "(two receivers, six for the prescaler and counter), white and independent from edge to edge, "
               "a stage count that is estimated")

MIRRORED_NODES = {"sn": "sp", "outn": "outp"}
SUPPLIES = ("vdd", "vss")


# characterisation

@dataclass
class Characterisation:
    frequency_hz: np.ndarray
    oscillator: dict
    inputs: dict
    operating_point: dict
    note: str = ""


def _transient(run, name, lines, stop, step, drains_only=False):
    deck = run.folder / f"{name}.sp"
    saved, names = (WAVES[:2], WAVE_NAMES[:2]) if drains_only else (WAVES, WAVE_NAMES)
    write_transient(deck, name, run.header, run.netlist, lines, stop, step, saved)
    run.ngspice(deck)
    return Waveform.load(deck.with_suffix(".txt"), stop, names)


def _add(target, name, density):
    target[name] = target.get(name, 0) + density


def characterise(header, netlist, folder, vdd, band, vctrl_v, alpha_code, overlap_s):
    """Open-loop S_phi (rad^2/Hz) at the output by source over OFFSETS_HZ, at one band and control voltage.

    The proportional pump runs at alpha_code, and its overlap noise lasts
    overlap_s a reference cycle. Oscillator sources are referred to the output,
    the reference and the divider to the reference input. Every figure is an
    estimate from .noise at frozen bias points and the impulse sensitivity of
    charge kicks.
    """
    if not 1e-12 <= overlap_s <= 2e-9:
        raise NoiseError(f"an overlap of {overlap_s:g} s is not credible")
    started = time.process_time()
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    for item in (header, netlist):
        if not item.is_file():
            raise NoiseError(f"{item} is missing")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    text = netlist.read_text()
    named = named_after_schematic(text, SCHEMATIC.read_text())
    if named != text:
        netlist = folder / "cells_named.spice"
        netlist.write_text(named)
    run = Run(header, netlist, folder, vdd)
    _, devices, oscillator_text = subcircuit(netlist.read_text(), "pll_oscillator")
    models = {device.name: device.model for device in devices}
    named = {device.name for device in devices}
    for needed in ("xmn0", "xmp0", "xmp1", "xmp2", "xmn1", "xmn2", LOAD_DEVICE):
        if needed not in named:
            raise NoiseError(f"the oscillator has no device {needed}")
    inner = {node for device in devices for node in device.nodes}
    for node in CORE_NODES + BIAS_NODES:
        if node not in inner:
            raise NoiseError(f"the oscillator has no node {node}")

    # frequency, input gain and swing gain
    nominal = _transient(run, "nominal", bench_lines(vdd, band, vctrl_v), NOMINAL_STOP_S, FIRST_STEP_S)
    f0, input_current, rising = oscillation(nominal)
    raised = _transient(run, "control_step", bench_lines(vdd, band, vctrl_v + CONTROL_STEP_V),
                        NOMINAL_STOP_S, FIRST_STEP_S)
    f_raised, current_raised, _ = oscillation(raised)
    k_input = math.log(f_raised / f0) / math.log(current_raised / input_current)
    stepped = stepped_oscillator(oscillator_text, LOAD_DEVICE, 1 + LOAD_STEP, "pll_oscillator_step")
    loaded = _transient(run, "load_step", bench_lines(vdd, band, vctrl_v, "pll_oscillator_step")
                        + stepped.splitlines(), NOMINAL_STOP_S, FIRST_STEP_S)
    f_loaded, _, _ = oscillation(loaded)
    swing_gain = (f_loaded / f0 - 1) / LOAD_STEP

    # impulse sensitivity
    period = 1 / f0
    step = min(FIRST_STEP_S, period / STEPS_PER_CYCLE)
    reference_edge = rising[0]
    kicks = kick_schedule(reference_edge, period)
    stop = kicks[-1][1] + (KICK_SPACING + 1) * period
    kicked = {}
    for sign, name in ((1, "kick_plus"), (-1, "kick_minus")):
        lines = bench_lines(vdd, band, vctrl_v) + kick_lines(kicks) + [f".param kick={sign}"]
        kicked[sign] = _transient(run, name, lines, stop, step, drains_only=True)
    isf = isf_from_kicks(kicked[1], kicked[-1], kicks)
    nonlinearity = kick_nonlinearity(nominal, kicked[1], kicked[-1], kicks)

    # frozen points over the last whole cycle of the nominal run
    grid = (np.arange(FROZEN_POINTS) + 0.5) / FROZEN_POINTS
    start, end = rising[-2], rising[-1]
    times = start + grid * (end - start)
    cycle = (nominal.time >= start) & (nominal.time <= end)
    samples, mean = [], {"vctrl": vctrl_v}
    for time_point in times:
        samples.append({node: float(np.interp(time_point, nominal.time, nominal.waves[node]))
                        for node in CORE_NODES + BIAS_NODES})
    for node in CORE_NODES + BIAS_NODES:
        mean[node] = float(np.trapezoid(nominal.waves[node][cycle], nominal.time[cycle]) / (end - start))
    half = duty(nominal, rising)
    node_isf = {node: periodic_interpolation(*isf[node], grid) for node in KICKED_NODES}
    node_isf.update({node: periodic_interpolation(*isf[side], grid - half) for node, side in MIRRORED_NODES.items()})
    node_isf.update({node: np.zeros(FROZEN_POINTS) for node in SUPPLIES})

    frequency, densities, currents = core_noise(run, band, samples, models)
    white_index = -1
    oscillator = {}
    for device in devices:
        path = f"{OSCILLATOR}.{device.name}"
        if device.polarity:
            channel = (device.nodes[0], device.nodes[2])
        elif device.model.startswith("sky130_fd_pr__res"):
            channel = (device.nodes[0], device.nodes[1])
        else:
            continue
        if set(channel) & set(BIAS_NODES):
            continue
        group = group_of(path)
        if set(channel) <= set(CORE_NODES + SUPPLIES) and device.polarity:
            probe = channel[0] if channel[0] in CORE_NODES else channel[1]
            drain, source = channel
            sign = 1 if device.polarity == "p" else -1
            weight = sign * (node_isf[drain] - node_isf[source])
            probes = [(probe, weight)]
        else:
            probes = [(node, node_isf[node]) for node in CORE_NODES]
        for probe, weight in probes:
            if any(path not in point[probe] for point in densities):
                raise NoiseError(f"no noise of {path} at the {probe} probe")
            total = np.array([point[probe][path][0] for point in densities])
            flicker = np.array([point[probe][path][1] for point in densities])
            white = np.maximum(total[:, white_index] - flicker[:, white_index], 0)
            flicker_at = np.array([interpolate_spectrum(frequency, row, OFFSETS_HZ) for row in flicker])
            _add(oscillator, group, isf_white(weight, white, f0, OFFSETS_HZ)
                 + isf_flicker(weight, flicker_at, f0, OFFSETS_HZ))

    # input current and load gate
    lines_noise, bias_figures = bias_line_noise(run, band, mean, models, alpha_code)
    overlap_duty = overlap_s * REFERENCE_HZ
    for name, sensitivity, current in (("iin", k_input, bias_figures["input_current"]),
                                       ("pbias", 2 * swing_gain, bias_figures["gate_current"]),
                                       ("overlap", k_input, bias_figures["input_current"])):
        vectors = lines_noise[name]
        for path, (total, _) in device_densities(vectors).items():
            group = group_of(path)
            if name == "overlap":
                if group != "proportional pump idle":
                    continue
                group, total = "proportional pump overlap", total * overlap_duty
            relative = interpolate_spectrum(vectors["frequency"], total, OFFSETS_HZ) / current ** 2
            _add(oscillator, group, relative_to_phase(relative, f0, sensitivity, OFFSETS_HZ))

    # inputs
    stage_s, receiver = receiver_jitter(run, netlist.read_text())
    edge_variance = (2 + DIVIDER_STAGES) * stage_s ** 2
    divider = np.full(OFFSETS_HZ.shape, (2 * math.pi * REFERENCE_HZ) ** 2 * 2 * edge_variance / REFERENCE_HZ)
    inputs = {"reference": np.zeros(OFFSETS_HZ.shape), "divider and detector": divider}

    load_isf = -np.mean(node_isf["outp"] * currents["xmp1"])
    input_isf = -np.mean(node_isf["outp"] * currents["xmp1"] + node_isf["outn"] * currents["xmp2"]
                         - node_isf["sp"] * currents["xmn1"] - node_isf["sn"] * currents["xmn2"])
    point = {
        "band": band, "vctrl_v": vctrl_v, "vdd_v": vdd, "f0_hz": f0, "input_current_a": input_current,
        "k_input": k_input, "k_input_isf": input_isf, "swing_gain": swing_gain, "swing_gain_isf": load_isf,
        "mirror_current_a": bias_figures["input_current"], "load_gate_current_a": bias_figures["gate_current"],
        "kick_charge_c": KICK_CHARGE_C, "kick_nonlinearity": nonlinearity, "duty": half,
        "isf_s_per_c": {node: (list(phases), list(delays)) for node, (phases, delays) in isf.items()},
        "alpha_code": alpha_code, "overlap_s": overlap_s, "overlap_duty": overlap_duty, "receiver_stage_s": stage_s, "receiver_trip_v": receiver["trip_v"],
        "divider_edge_s": math.sqrt(edge_variance), "cpu_s": run.cpu_s,
        "python_cpu_s": time.process_time() - started, "decks": run.decks,
    }
    note = f"estimate from .noise at frozen bias points and kick-measured sensitivities; {ASSUMPTIONS}"
    return Characterisation(OFFSETS_HZ.copy(), oscillator, inputs, point, note)


def preset_window(run):
    """The outer preset taps of the bench's own bias, from an operating point."""
    deck = run.folder / "preset_taps.sp"
    control = ["op"]
    for node in ("vpreset_low", "vpreset_high"):
        control += [f"let tap = v({node})", f'echo "{node}_v = $&tap"']
    write_deck(deck, "preset taps of the bias", run, bench_lines(run.vdd, 0, 0.5), control)
    figures = parse_figures(run.ngspice(deck), ("vpreset_low_v", "vpreset_high_v"))
    low, high = figures["vpreset_low_v"], figures["vpreset_high_v"]
    if not 0 < low < high < run.vdd:
        raise NoiseError(f"preset taps {low:.4f} and {high:.4f} V do not make a window")
    return low, high


def find_control(header, netlist, folder, vdd, target_hz, bands=(3, 2), runs=7, tolerance=2e-4):
    """Band and control voltage for target_hz, band 3 unless the target lies below its window.

    The window runs between the preset taps of the bench's own bias. A secant
    search from the window bottom and middle stops within tolerance and fails
    after the given number of runs or outside the window.
    """
    run = Run(Path(header).resolve(), Path(netlist).resolve(), Path(folder).resolve(), vdd)
    run.folder.mkdir(parents=True, exist_ok=True)
    window = preset_window(run)
    count = 0

    def frequency(band, vctrl):
        nonlocal count
        wave = _transient(run, f"find_{count}", bench_lines(vdd, band, vctrl), NOMINAL_STOP_S, FIRST_STEP_S)
        count += 1
        return oscillation(wave)[0]

    for band in bands:
        bottom = frequency(band, window[0])
        if bottom <= target_hz:
            break
    else:
        raise NoiseError(f"{target_hz:.4g} Hz lies below the window in every band tried")
    points = [(window[0], bottom)]
    vctrl = sum(window) / 2
    while count < runs:
        points.append((vctrl, frequency(band, vctrl)))
        if abs(points[-1][1] / target_hz - 1) < tolerance:
            return band, vctrl, run.cpu_s
        (v0, f0), (v1, f1) = points[-2:]
        if f1 == f0:
            raise NoiseError("the oscillator does not tune with vctrl")
        vctrl = v1 + (target_hz - f1) * (v1 - v0) / (f1 - f0)
        if not window[0] <= vctrl <= window[1]:
            raise NoiseError(f"{target_hz:.4g} Hz needs vctrl = {vctrl:.3f} V, outside the window in band {band}")
    raise NoiseError(f"no control voltage within {tolerance:g} of {target_hz:.4g} Hz in {runs} runs")
