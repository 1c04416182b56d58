"""Closed loop on transistors: preset at the locked control voltage, a 2 ns reference step, 1.5 us."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import lockmeasure
from .spice import ROOT, SimulationError, count_mosfets, run_ngspice, strip_subcircuits
from .waveform import WaveformError, crossings, read_wrdata

REFERENCE_HZ = 37.5e6
RATIO = 16
TARGET_HZ = RATIO * REFERENCE_HZ
CODES = {"ratio2": 1, "ratio1": 0, "ratio0": 0,
         "alpha1": 0, "alpha0": 1, "icode2": 0, "icode1": 1, "icode0": 1}
BANDS = (3, 2)
WINDOW_V = (0.5, 1.2)

STEP_S = 2e-9
RUN_S = 1.5e-6
REFERENCE_RAMP_S = 0.625e-9
OSCILLATOR_START_S = 2e-9
DIVIDER_RELEASE_S = 12e-9
TUNING_STOP_S = 130e-9
TUNING_WINDOW_S = (60e-9, 130e-9)
TUNING_RUNS = 7
TUNING_TOLERANCE = 2e-4
MAX_STEP_S = 10e-12
SAVED = ("v(ref)", "v(xcore.fb)", "v(clk_out)", "i(vsupply)", "v(xcore.vctrl)")
NAMES = ("ref", "fb", "clk_out", "supply", "vctrl")
STANDINS = ROOT / "benches" / "standins"


def stimulus(vdd, band, vctrl, stop, reference_delay, pumps_on):
    lines = [f"vsupply vdd 0 {vdd}"]
    codes = {"band1": band >> 1, "band0": band & 1, **CODES}
    for name, level in codes.items():
        lines.append(f"v{name} {name} 0 {vdd * level}")
    lines += [
        "vfast fast_settle 0 0",
        f"vosc osc_enable 0 pwl(0 0 {OSCILLATOR_START_S} 0 {OSCILLATOR_START_S + 0.1e-9} {vdd})",
        f"vpump pump_enable 0 {vdd if pumps_on else 0}",
        f"vhold hold_n 0 {vdd}",
        "vpreset1 preset1 0 0",
        "vpreset0 preset0 0 0",
        f"vreset div_reset 0 pwl(0 {vdd} {DIVIDER_RELEASE_S} {vdd} {DIVIDER_RELEASE_S + 0.1e-9} 0)",
    ]
    period = 1 / REFERENCE_HZ
    if reference_delay is None:
        lines.append("vreference source 0 0")
    else:
        lines.append(
            f"vreference source 0 pulse(0 {vdd} {reference_delay:.6e} {REFERENCE_RAMP_S} "
            f"{REFERENCE_RAMP_S} {period / 2 - REFERENCE_RAMP_S:.6e} {period:.6e})")
    lines += [
        "rreference source ref 50",
        "xcore ref fast_settle osc_enable pump_enable hold_n preset1 preset0 band1 band0",
        "+ ratio2 ratio1 ratio0 alpha1 alpha0 icode2 icode1 icode0 div_reset clk_out gray2 gray1 gray0",
        "+ vdd 0 pll_core",
        "cclock clk_out 0 50f",
        "cgray2 gray2 0 5f",
        "cgray1 gray1 0 5f",
        "cgray0 gray0 0 5f",
        f".ic v(xcore.vctrl)={vctrl:.6f}",
        ".options method=trap",
        f".tran 10p {stop:.6e} 0 {MAX_STEP_S:.6e}",
        ".save " + " ".join(SAVED),
    ]
    return lines


def write_deck(path, title, header, netlist, vdd, band, vctrl, stop, reference_delay, pumps_on):
    lines = [f"* {title}", f".include {header}", f".include {netlist}",
             f".include {ROOT / 'spice' / 'pll_core.spice'}"]
    lines += stimulus(vdd, band, vctrl, stop, reference_delay, pumps_on)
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
    def __init__(self, header, netlist, folder, vdd, standins):
        self.header = header
        self.folder = folder
        self.vdd = vdd
        self.cpu_s = 0.0
        text = Path(netlist).read_text()
        if standins:
            text = strip_subcircuits(text, standins)
            text += "".join(f".include {STANDINS / (name + '.spice')}\n" for name in standins)
        self.netlist = folder / "loop_cells.spice"
        self.netlist.write_text(text)
        self.mosfets = count_mosfets(text + Path(ROOT / "spice" / "pll_core.spice").read_text())("pll_core")

    def run(self, name, band, vctrl, stop, reference_delay, pumps_on):
        deck = self.folder / f"{name}.sp"
        write_deck(deck, name, self.header, self.netlist, self.vdd, band, vctrl, stop, reference_delay, pumps_on)
        self.cpu_s += run_ngspice(deck, self.folder / f"{name}.log")
        return load(deck.with_suffix(".txt"), stop)

    def tune(self, band, vctrl, index):
        waves = self.run(f"tuning{index}", band, vctrl, TUNING_STOP_S, None, False)
        threshold = self.vdd / 2
        clock = crossings(waves["time"], waves["clk_out"], threshold)
        frequency = lockmeasure.mean_frequency(clock, *TUNING_WINDOW_S)
        feedback = crossings(waves["time"], waves["fb"], threshold)
        if feedback.size == 0:
            raise WaveformError("no divided edge in the tuning run")
        return frequency, feedback[0]

    def locked_vctrl(self):
        """Band and control voltage for 16 fref with the pumps idle, in at most TUNING_RUNS runs.

        Band 3 is used unless 16 fref lies below its window at this corner, as
        the band search would then choose band 2. A secant search from the
        window bottom and middle finds the voltage.
        """
        runs = 0
        for band in BANDS:
            bottom = self.tune(band, WINDOW_V[0], runs)
            runs += 1
            if bottom[0] <= TARGET_HZ:
                break
        else:
            raise SimulationError("16 fref lies below the window in every band tried")
        points = [(WINDOW_V[0],) + bottom]
        vctrl = sum(WINDOW_V) / 2
        while runs < TUNING_RUNS:
            frequency, first_edge = self.tune(band, vctrl, runs)
            runs += 1
            points.append((vctrl, frequency, first_edge))
            if abs(frequency / TARGET_HZ - 1) < TUNING_TOLERANCE:
                return band, vctrl, frequency, first_edge
            (v0, f0, _), (v1, f1, _) = points[-2:]
            if f1 == f0:
                raise SimulationError("the oscillator does not tune with vctrl")
            vctrl = v1 + (TARGET_HZ - f1) * (v1 - v0) / (f1 - f0)
            if not WINDOW_V[0] <= vctrl <= WINDOW_V[1]:
                raise SimulationError(f"16 fref needs vctrl = {vctrl:.3f} V, outside the window in band {band}")
        raise SimulationError(f"no control voltage within {TUNING_TOLERANCE:g} of 16 fref in {TUNING_RUNS} runs")


def measure(waves, vdd):
    threshold = vdd / 2
    time = waves["time"]
    reference = crossings(time, waves["ref"], threshold)
    feedback = crossings(time, waves["fb"], threshold)
    clock = crossings(time, waves["clk_out"], threshold)
    errors = lockmeasure.phase_errors(reference, feedback)
    start, stop = reference[-11], reference[-1]
    offset = lockmeasure.frequency_error_ppm(clock, start, stop, TARGET_HZ)
    return {
        "reference": reference,
        "errors": errors,
        "vctrl": np.interp(reference, time, waves["vctrl"]),
        "phase_wander_ps": lockmeasure.wander(errors) * 1e12,
        "frequency_offset_ppm": offset,
        "frequency_error_ppm": abs(offset),
        "power_mw": lockmeasure.mean_power(time, waves["supply"], vdd, start, stop) * 1e3,
        "initial_phase_ps": errors[0] * 1e12,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--standins", default="", help="comma-separated cells replaced by bench stand-ins")
    args = parser.parse_args(argv)
    if not (args.header and args.netlist and args.dir) or np.isnan(args.vdd):
        parser.error("header, netlist, folder and vdd are needed (signoff sets them)")
    folder = Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    standins = [name for name in args.standins.split(",") if name]

    try:
        bench = Bench(Path(args.header).resolve(), Path(args.netlist).resolve(), folder, args.vdd, standins)
        band, vctrl, frequency, first_edge = bench.locked_vctrl()
        delay = first_edge + STEP_S - REFERENCE_RAMP_S / 2
        stop = delay + RUN_S
        waves = bench.run("loop", band, vctrl, stop, delay, True)
        result = measure(waves, args.vdd)
    except (SimulationError, WaveformError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1

    with open(folder / "loop_cycles.csv", "w") as handle:
        handle.write("time_s,phase_error_s,vctrl_v\n")
        for row in zip(result["reference"], result["errors"], result["vctrl"]):
            handle.write("{:.12e},{:.6e},{:.6f}\n".format(*row))
    figures = {
        "band": band,
        "vctrl_lock_v": vctrl,
        "tuned_frequency_mhz": frequency / 1e6,
        "initial_phase_ps": result["initial_phase_ps"],
        "phase_wander_ps": result["phase_wander_ps"],
        "frequency_offset_ppm": result["frequency_offset_ppm"],
        "frequency_error_ppm": result["frequency_error_ppm"],
        "power_mw": result["power_mw"],
        "loop_mosfets": bench.mosfets,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"ngspice cpu time: {bench.cpu_s / 60:.2f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
