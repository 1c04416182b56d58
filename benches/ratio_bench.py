"""Every ratio on transistors at one corner: the loop started in lock, the detector and pump bench, and standby."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from benches import loop_bench, signoff_env
from benches.model_bench import cpu_s
from model import characterise, lockmeasure, registers, zdomain
from model.parameters import RATIOS, REFERENCE_HZ, ParameterError
from model.spice import ROOT, SimulationError, run_ngspice
from model.waveform import WaveformError, crossings

PUMP_DECK = ROOT / "benches" / "pump.sp"
PUMP_PARAMETERS = ("ratio", "band_code", "alpha_code", "icode")
PUMP_FIGURES = ("band", "lock_vctrl_v", "kinc_mhz_per_ma", "spur_dbc", "static_phase_error_ps")

LOCK_CYCLES = 9
FIGURE_CYCLES = 6
FREQUENCY_LIMIT_PPM = 5000
PERIOD_SPREAD = 0.1
STANDBY_START_S = 5e-9
STANDBY_CYCLES = 6
STANDBY_FIGURE_CYCLES = 4

FAILURES = (SimulationError, WaveformError, registers.RegisterError, characterise.CharacterisationError,
            ParameterError, zdomain.ModelError)


def duty_cycle(time, wave, level, start, stop):
    """Mean high time over whole periods, from the first rising crossing after start to the last before stop."""
    rising = crossings(time, wave, level)
    falling = crossings(time, wave, level, rising=False)
    rising = rising[(rising >= start) & (rising <= stop)]
    if rising.size < 2:
        raise WaveformError(f"{rising.size} rising edges between {start:.6g} and {stop:.6g} s")
    periods = np.diff(rising)
    if np.any(np.abs(periods / np.median(periods) - 1) > PERIOD_SPREAD):
        raise WaveformError(f"periods from {periods.min():.4g} to {periods.max():.4g} s, a missing or extra edge")
    high = 0.0
    for first, second in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > first) & (falling < second)]
        if inside.size != 1:
            raise WaveformError(f"{inside.size} falling edges in the period from {first:.6g} s")
        high += inside[0] - first
    return high / (rising[-1] - rising[0])


def summary(results):
    """Worst figures over the ratios, from {N: {name: value}}."""
    if not results:
        raise WaveformError("no ratio measured")
    column = {name: [figures[name] for figures in results.values()]
              for name in ("power_mw", "spur_dbc", "static_phase_error_ps", "duty_pct")}
    return {"power_max_mw": max(column["power_mw"]),
            "spur_max_dbc": max(column["spur_dbc"]),
            "static_phase_error_max_ps": max(column["static_phase_error_ps"]),
            "duty_min_pct": min(column["duty_pct"]),
            "duty_max_pct": max(column["duty_pct"])}


def pump_variant(text, values):
    """The pump deck with its ratio, first band and register parameters set to values.

    The title is replaced, because run_ngspice takes the word error in the
    echoed title for a failed run.
    """
    lines = text.split("\n", 1)
    if len(lines) < 2 or lines[0].lstrip().startswith("."):
        raise SimulationError("the pump deck must begin with its title line")
    title = "pump at N = {ratio}, band {band_code}, alpha code {alpha_code}, icode {icode}".format(**values)
    text = title + "\n" + lines[1]
    for name in PUMP_PARAMETERS:
        pattern = re.compile(rf"^\.param {name} = \S+$", re.M)
        if len(pattern.findall(text)) != 1:
            raise SimulationError(f"the pump deck must set .param {name} once")
        text = pattern.sub(f".param {name} = {int(values[name])}", text)
    return text


def measure_lock(waves, vdd, edges, target):
    threshold = vdd / 2
    time = waves["time"]
    reference, errors, clock = lockmeasure.loop_edges(waves, vdd, edges)
    start, stop = reference[-FIGURE_CYCLES - 1], reference[-1]
    frequency = lockmeasure.mean_frequency(clock, start, stop)
    # enabling the pumps moves the oscillator by up to about 1 % from its tuning
    # run, so the short run ends still pulling in; the guard refuses only a loop
    # that has not locked, and phase_errors already refuses a slipped cycle
    if abs(frequency / target - 1) * 1e6 > FREQUENCY_LIMIT_PPM:
        raise WaveformError(f"clk_out at {frequency / 1e6:.4f} MHz is not in lock at {target / 1e6:.1f} MHz")
    return {
        "power_mw": lockmeasure.mean_power(time, waves["supply"], vdd, start, stop) * 1e3,
        "duty_pct": duty_cycle(time, waves["clk_out"], threshold, start, stop) * 100,
        "frequency_mhz": frequency / 1e6,
        "vctrl_v": float(np.mean(np.interp(reference[-FIGURE_CYCLES - 1:], time, waves["vctrl"]))),
        "phase_error_ps": float(np.mean(errors[-FIGURE_CYCLES:])) * 1e12,
    }


def run_ratio(ratio, band, table, defaults, header, netlist, folder, vdd):
    alpha_code, icode = defaults[ratio]
    target = ratio * REFERENCE_HZ
    folder.mkdir(parents=True, exist_ok=True)
    bench = loop_bench.Bench(header, netlist, folder, vdd, [], alpha_code, icode, RATIOS.index(ratio))
    started, _ = bench.seeded(table, band, target, loop_bench.LOCK_TOLERANCE)

    # the reference lines up with the first divided edge, and the pumps are
    # released a quarter period before it, as in the loop bench
    edges = loop_bench.reference_edges(started[2], np.zeros(LOCK_CYCLES))
    stop = edges[-1] + loop_bench.REFERENCE_PERIOD_S / 2
    release = started[2] - loop_bench.REFERENCE_PERIOD_S / 4
    waves = bench.run("lock", band, started[0], stop, edges, release)
    figures = measure_lock(waves, vdd, edges, target)

    runner = characterise.Runner(header, netlist, folder / "pump")
    deck = pump_variant(PUMP_DECK.read_text(), {"ratio": ratio, "band_code": band,
                                                "alpha_code": alpha_code, "icode": icode})
    pump = characterise.read_figures(runner.run("pump", deck), PUMP_FIGURES)
    if int(pump["band"]) != band:
        raise SimulationError(f"the pump deck ran N = {ratio} in band {int(pump['band'])}, not band {band}")
    figures.update(band=band, alpha_code=alpha_code, icode=icode, start_vctrl_v=started[0],
                   spur_dbc=pump["spur_dbc"], static_phase_error_ps=pump["static_phase_error_ps"],
                   pump_vctrl_v=pump["lock_vctrl_v"], kinc_mhz_per_ma=pump["kinc_mhz_per_ma"],
                   cpu_s=bench.cpu_s + sum(runner.cpu_s.values()), cpu_tuning_runs_s=bench.tuning_cpu_s,
                   cpu_lock_s=bench.cpu_s - bench.tuning_cpu_s, cpu_pump_s=sum(runner.cpu_s.values()))
    return figures


def standby_deck(path, header, netlist, vdd, levels, vctrl, stop, edges):
    """The loop as the logic leaves it in standby: oscillator, transconductor and pumps off, Ci isolated."""
    lines = [f"* {path.stem}", f".include {header}", f".include {netlist}",
             f".include {ROOT / 'spice' / 'pll_core.spice'}", f"vsupply vdd 0 {vdd}"]
    lines += [f"v{name} {name} 0 {vdd * level}" for name, level in levels.items()]
    lines += ["vfast fast_settle 0 0", "vosc osc_enable 0 0", "vpump pump_enable 0 0", "vhold hold_n 0 0",
              "vpreset1 preset1 0 0", "vpreset0 preset0 0 0", f"vreset div_reset 0 {vdd}"]
    lines += loop_bench.reference_source(vdd, edges)
    lines += [
        "rreference source ref 50",
        "xcore ref fast_settle osc_enable pump_enable hold_n preset1 preset0 band1 band0",
        "+ ratio2 ratio1 ratio0 alpha1 alpha0 icode2 icode1 icode0 div_reset clk_out gray2 gray1 gray0",
        "+ vdd 0 pll_core",
        "cclock clk_out 0 50f", "cgray2 gray2 0 5f", "cgray1 gray1 0 5f", "cgray0 gray0 0 5f",
        f".ic v(xcore.vctrl)={vctrl:.6f}",
        ".options method=trap klu",
        f".tran 10p {stop:.6e} 0 {loop_bench.MAX_STEP_S:.6e}",
        ".save " + " ".join(loop_bench.SAVED),
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", "run",
        f"wrdata {path.with_suffix('.txt').name} " + " ".join(loop_bench.SAVED), ".endc", ".end"]
    path.write_text("\n".join(lines) + "\n")


def run_standby(ratio, band, vctrl, defaults, header, netlist, folder, vdd):
    folder.mkdir(parents=True, exist_ok=True)
    alpha_code, icode = defaults[ratio]
    levels = loop_bench.codes(band, alpha_code, icode, RATIOS.index(ratio))
    edges = loop_bench.reference_edges(STANDBY_START_S, np.zeros(STANDBY_CYCLES))
    stop = edges[-1] + loop_bench.REFERENCE_PERIOD_S / 2
    deck = folder / "standby.sp"
    standby_deck(deck, header, netlist, vdd, levels, vctrl, stop, edges)
    cpu = run_ngspice(deck, folder / "standby.log")
    waves = loop_bench.load(deck.with_suffix(".txt"), stop)
    reference = lockmeasure.detector_reference(waves, vdd, edges)
    start, stop = reference[-STANDBY_FIGURE_CYCLES - 1], reference[-1]
    if crossings(waves["time"], waves["clk_out"], vdd / 2).size:
        raise WaveformError("clk_out toggles in standby")
    return lockmeasure.mean_power(waves["time"], waves["supply"], vdd, start, stop) * 1e3, cpu


def report(name, value):
    print(f"{name} = {value:.6g}")


def run(args):
    started = cpu_s()
    folder = Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = Path(args.header).resolve(), Path(args.netlist).resolve()
    defaults = registers.read_defaults()

    runner = characterise.Runner(header, netlist, folder / "tuning")
    _, table = loop_bench.corner_tuning(runner)
    bands = {ratio: zdomain.searched_band(table, ratio) for ratio in RATIOS}
    cpu = {"tuning": sum(runner.cpu_s.values())}

    results = {ratio: run_ratio(ratio, bands[ratio], table, defaults, header, netlist, folder / f"n{ratio}",
                                args.vdd)
               for ratio in RATIOS}
    standby_ratio = RATIOS[-1]
    standby_mw, cpu["standby"] = run_standby(standby_ratio, bands[standby_ratio],
                                             results[standby_ratio]["vctrl_v"], defaults, header, netlist,
                                             folder / "standby", args.vdd)

    print("figures below are from transistors at this corner with nominal devices (no mismatch samples): "
          "the loop started in lock, the detector and pump bench at each ratio, and the loop in standby")
    for ratio, figures in results.items():
        for name in ("power_mw", "duty_pct", "frequency_mhz", "band", "vctrl_v", "spur_dbc",
                     "static_phase_error_ps", "phase_error_ps", "alpha_code", "icode", "start_vctrl_v",
                     "pump_vctrl_v", "kinc_mhz_per_ma"):
            report(f"n{ratio}_{name}", figures[name])
        cpu[f"n{ratio}"] = figures["cpu_s"]
    report("standby_power_mw", standby_mw)
    for name, level in zip(loop_bench.PRESET_FIGURES, table.preset_v):
        report(name, level)
    for name, value in summary(results).items():
        report(name, value)
    for part in ("tuning_runs", "lock", "pump"):
        cpu[f"{part}_all"] = sum(figures[f"cpu_{part}_s"] for figures in results.values())
    for name, seconds in cpu.items():
        report(f"cpu_{name}_s", seconds)
    report("cpu_ratios_s", cpu_s() - started)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    signoff_env.add_arguments(parser)
    args = parser.parse_args(argv)
    signoff_env.require(parser, args)
    try:
        run(args)
    except FAILURES as error:
        print(f"ratio bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
