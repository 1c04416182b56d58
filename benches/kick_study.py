"""Phase kick of single proportional pump pulses on the running oscillator, against Kinc Ip w."""

import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import loop_bench
from model.spice import ROOT, run_ngspice
from model.waveform import WaveformError, crossings, read_wrdata

FIRST_EVENT_S = 60e-9
SPACING_S = 40e-9
HIGH_S = 5e-9
MAX_STEP_S = 20e-12
WIDTHS_S = (0.3e-9, 1e-9, 2e-9, -0.3e-9, -1e-9, -2e-9)
STATIC_STEP_V = 0.005
STATIC_WINDOW_S = (20e-9, 60e-9)
SETTLED_S = (12e-9, 2e-9)
LATE_S = (40e-9, 80e-9)
SAVED = ("v(clk_out)", "v(up)", "v(dn)", "i(vmeasure)", "i(vsense_in)", "i(vsense_osc)", "v(iin)")
NAMES = ("clk_out", "up", "dn", "pump", "oscillator_in", "transconductor", "iin")


class KickError(RuntimeError):
    pass


def edge_source(name, vdd, edges):
    """A clock rising at each of edges and high for HIGH_S, through 50 ohm."""
    lines = loop_bench.reference_source(vdd, edges, name, f"{name}_source", HIGH_S)
    return lines + [f"r{name} {name}_source {name} 50", f"cw_{name} {name} 0 20f"]


def event_edges(widths, shift=0.0):
    """Reference and divided edges of each event: a positive width puts ref ahead, so up is the longer pulse."""
    starts = FIRST_EVENT_S + shift + SPACING_S * np.arange(len(widths))
    widths = np.asarray(widths, dtype=float)
    return starts + np.maximum(-widths, 0), starts + np.maximum(widths, 0)


def deck(header, netlist, vdd, vctrl, band, alpha_code, widths, stop, shift=0.0, max_step=MAX_STEP_S,
         method="trap"):
    reference, feedback = event_edges(widths, shift)
    lines = ["* proportional kick on the running oscillator", f".include {header}", f".include {netlist}",
             f".include {ROOT / 'spice' / 'pll_prescaler.spice'}",
             f"vsupply vdd 0 {vdd}",
             "xbias iref_osc iref_pump iref_buf vpreset_low vpreset_mid vpreset_high vdd 0 pll_bias",
             "xload_pump iref_pump iref_pump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9 "
             "pd=10.58 ps=21.16",
             "cw_iref_osc iref_osc 0 20f", "cw_iref_pump iref_pump 0 20f", "cw_iref_buf iref_buf 0 20f",
             f"vcontrol vctrl 0 {vctrl:.6f}", "vfast fast_settle 0 0", f"venable enable 0 {vdd}",
             "xtransconductor vctrl iref_osc fast_settle enable iosc itrack vdd 0 pll_transconductor",
             "cw_itrack itrack 0 10f",
             "vsense_osc iosc sum 0", "vsense_in sum iin 0", "cw_iin sum 0 15f",
             f"vband1 band1 0 {vdd * (band >> 1)}", f"vband0 band0 0 {vdd * (band & 1)}",
             "xoscillator iin band1 band0 enable outp outn vdd 0 pll_oscillator",
             "xbuffer outp outn enable iref_buf clk_out vdd 0 pll_buffer",
             "vreset reset 0 0", "xprescaler clk_out reset prescaled vdd 0 pll_prescaler",
             "cclock clk_out 0 50f", "ccounter prescaled 0 20f"]
    lines += edge_source("ref", vdd, reference) + edge_source("fb", vdd, feedback)
    lines += [f"vpump_enable pump_enable 0 {vdd}",
              "xdetector ref fb pump_enable up upb dn dnb vdd 0 pll_detector",
              "cw_up up 0 11f", "cw_upb upb 0 11f", "cw_dn dn 0 11f", "cw_dnb dnb 0 11f",
              f"valpha1 alpha1 0 {vdd * (alpha_code >> 1)}", f"valpha0 alpha0 0 {vdd * (alpha_code & 1)}",
              "xpump up upb dn dnb itrack alpha1 alpha0 pump_enable pump_out vdd 0 pll_proportional_pump",
              "vmeasure pump_out sum 0",
              f".ic v(outp)={vdd - 0.1:.6f} v(outn)=1.0",
              f".options method={method}" + (" reltol=1e-4" if method == "gear" else ""),
              f".tran 10p {stop:.6e} 0 {max_step:.6e}",
              ".save " + " ".join(SAVED)]
    return lines


def run(folder, name, lines):
    path = Path(folder) / f"{name}.sp"
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
               "run", f"wrdata {name}.txt " + " ".join(SAVED), ".endc", ".end"]
    path.write_text("\n".join(lines + control) + "\n")
    cpu = run_ngspice(path, path.with_suffix(".log"))
    columns = list(read_wrdata(path.with_suffix(".txt")).values())
    if len(columns) != len(NAMES) + 1:
        raise WaveformError(f"{path}: {len(columns)} columns, {len(NAMES) + 1} expected")
    return dict(zip(("time",) + NAMES, columns)), cpu


def phase_shift(reference_edges, kicked_edges, windows):
    """Mean advance of the kicked clock over the reference one in each window, in reference periods.

    Edges are matched by index, so both runs must have the same edges up to
    the first kick and a kick must stay under half a period. The period is
    the median spacing of the reference edges inside the window.
    """
    reference = np.asarray(reference_edges, dtype=float)
    kicked = np.asarray(kicked_edges, dtype=float)
    count = min(reference.size, kicked.size)
    if count < 4 or abs(reference.size - kicked.size) > 2:
        raise KickError(f"{reference.size} and {kicked.size} edges cannot be matched")
    reference, kicked = reference[:count], kicked[:count]
    shifts = []
    for start, stop in windows:
        inside = (reference >= start) & (reference <= stop)
        if inside.sum() < 3:
            raise KickError(f"fewer than three edges from {start:.4g} to {stop:.4g} s")
        period = float(np.median(np.diff(reference[inside])))
        advance = (reference[inside] - kicked[inside]) / period
        if np.ptp(advance) > 0.25:
            raise KickError(f"the advance moves by {np.ptp(advance):.3f} periods from {start:.4g} to {stop:.4g} s")
        shifts.append(float(np.mean(advance)))
    return np.array(shifts)


def charge_between(time, current, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise KickError(f"no points from {start:.4g} to {stop:.4g} s")
    return float(np.trapezoid(current[inside], time[inside]))


def pulse_widths(waves, vdd, events, shift=0.0):
    """Up minus down width at mid-supply for each event."""
    widths = []
    for index in range(events):
        start = FIRST_EVENT_S + shift + SPACING_S * index - 2e-9
        width = 0.0
        for name, sign in (("up", 1), ("dn", -1)):
            rise = crossings(waves["time"], waves[name], vdd / 2, True)
            fall = crossings(waves["time"], waves[name], vdd / 2, False)
            rise = rise[(rise > start) & (rise < start + SPACING_S)]
            fall = fall[(fall > start) & (fall < start + SPACING_S)]
            if rise.size != 1 or fall.size != 1:
                raise KickError(f"{name} pulsed {rise.size} times in event {index}")
            width += sign * (fall[0] - rise[0])
        widths.append(width)
    return np.array(widths)


def static_gain(folder, header, netlist, vdd, vctrl, band, alpha_code, max_step):
    """f, iin and df/diin of the oscillator at vctrl with the pumps idle, from runs at vctrl and vctrl + step."""
    points = []
    cpu = 0.0
    for index, level in enumerate((vctrl - STATIC_STEP_V, vctrl + STATIC_STEP_V)):
        waves, used = run(folder, f"static{index}", deck(header, netlist, vdd, level, band, alpha_code, [],
                                                         STATIC_WINDOW_S[1] + 1e-9, max_step=max_step))
        cpu += used
        edges = crossings(waves["time"], waves["clk_out"], vdd / 2)
        edges = edges[(edges >= STATIC_WINDOW_S[0]) & (edges <= STATIC_WINDOW_S[1])]
        if edges.size < 10:
            raise KickError("the oscillator did not run in the static run")
        frequency = (edges.size - 1) / (edges[-1] - edges[0])
        inside = (waves["time"] >= edges[0]) & (waves["time"] <= edges[-1])
        current = np.trapezoid(waves["oscillator_in"][inside], waves["time"][inside]) / (edges[-1] - edges[0])
        points.append((frequency, current))
    (f0, i0), (f1, i1) = points
    return {"f_hz": (f0 + f1) / 2, "iin_a": (i0 + i1) / 2, "kinc_hz_per_a": (f1 - f0) / (i1 - i0), "cpu_s": cpu}


def measure_event(waves, width, vdd, shift):
    """Advance, width and charges of one lone event against the run with coincident edges."""
    clocks = {name: crossings(wave["time"], wave["clk_out"], vdd / 2) for name, wave in waves.items()}
    windows = [(FIRST_EVENT_S + shift - SETTLED_S[0], FIRST_EVENT_S + shift - SETTLED_S[1])]
    windows += [(FIRST_EVENT_S + shift + late - SETTLED_S[0], FIRST_EVENT_S + shift + late - SETTLED_S[1])
                for late in LATE_S]
    shifts = phase_shift(clocks["even"], clocks["kicked"], windows)
    result = {"width_s": width,
              "measured_width_s": float(pulse_widths(waves["kicked"], vdd, 1, shift)[0]
                                        - pulse_widths(waves["even"], vdd, 1, shift)[0]),
              "advance_cycles": (shifts[1:] - shifts[0]).tolist()}
    # vmeasure and vsense_osc carry current into the summing node, vsense_in from it into the oscillator
    for name in ("pump", "oscillator_in", "transconductor"):
        charges = []
        for late in LATE_S:
            start, stop = FIRST_EVENT_S + shift - 2e-9, FIRST_EVENT_S + shift + late - SETTLED_S[1]
            charges.append(charge_between(waves["kicked"]["time"], waves["kicked"][name], start, stop)
                           - charge_between(waves["even"]["time"], waves["even"][name], start, stop))
        result[f"{name}_charge_c"] = charges
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="holds header.spice and cells.spice of the corner")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--vctrl", type=float, required=True)
    parser.add_argument("--band", type=int, default=3)
    parser.add_argument("--alpha", type=int, default=2)
    parser.add_argument("--shift", type=float, default=0.0, help="delay of the event (s)")
    parser.add_argument("--max-step", type=float, default=MAX_STEP_S)
    parser.add_argument("--tag", default="")
    parser.add_argument("--method", choices=("trap", "gear"), default="trap")
    args = parser.parse_args(argv)
    folder = args.folder.resolve()
    header, netlist = folder / "header.spice", folder / "cells.spice"
    stop = FIRST_EVENT_S + args.shift + LATE_S[-1]

    def lone(name, width):
        return run(folder, f"{name}{args.tag}", deck(header, netlist, args.vdd, args.vctrl, args.band, args.alpha,
                                                     [width], stop, args.shift, args.max_step,
                                                     method=args.method))

    static = static_gain(folder, header, netlist, args.vdd, args.vctrl, args.band, args.alpha, args.max_step)
    with ThreadPoolExecutor(max_workers=2) as pool:
        even = pool.submit(lone, "even", 0.0)
        kicked = [pool.submit(lone, f"kicked{index}", width) for index, width in enumerate(WIDTHS_S)]
        even_waves, cpu = even.result()
        events = []
        for width, future in zip(WIDTHS_S, kicked):
            waves, used = future.result()
            cpu += used
            events.append(measure_event({"even": even_waves, "kicked": waves}, width, args.vdd, args.shift))
    result = {"static": static, "events": events, "cpu_s": cpu + static["cpu_s"]}
    (folder / f"kick{args.tag}.json").write_text(json.dumps(result, indent=1))
    print(json.dumps(result, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
