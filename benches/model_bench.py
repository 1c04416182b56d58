"""Loop model at one corner: block decks through the corner's header and netlist, then the sampled loop,
the phase noise and the logic's cold lock and relock around the per-cycle loop."""

import argparse
import json
import math
import os
import re
import resource
import sys
import time
import traceback
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from doc import phase_noise
from model import noise_estimate, noise_shaping, registers, ripple, rtl_loop, zdomain
from model.characterise import PARTS, CharacterisationError, characterise
from model.cycle_loop import RelockError, relock
from model.parameters import RATIOS, ParameterError, Parameters
from model.spice import SimulationError, describe_sources, netlist_sources

JITTER_BAND_HZ = (10e3, 15e6)
NOISE_RATIO = 16
STANDBY_S = 50e-6
ENVIRONMENT_FILE = "environment.json"

FAILURES = (CharacterisationError, SimulationError, ParameterError, zdomain.ModelError, registers.RegisterError,
            rtl_loop.RtlError, RelockError, noise_shaping.NoiseError, ripple.RippleError, OSError, KeyError)


def cpu_s():
    """CPU time of this process and of every simulator and Icarus run it has waited for."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.process_time() + children.ru_utime + children.ru_stime


ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")


# where signoff puts the .spiceinit that sets the kit's compatibility mode
SPICE_INIT = "SPICE_USERINIT_DIR"


def environment(source=os.environ):
    missing = [name for name in ENVIRONMENT if not source.get(name)]
    if missing:
        raise KeyError(f"environment lacks {', '.join(missing)}")
    return {name: source[name] for name in ENVIRONMENT + (SPICE_INIT,) if name in source}


def report(name, value):
    print(f"{name} = {value:.6g}")


def loop_figures(parameters, defaults):
    figures = zdomain.evaluate(parameters, defaults)
    for figure in figures:
        tag = f"n{figure.ratio}_band{figure.band}"
        report(f"{tag}_bandwidth_mhz", figure.bandwidth_hz / 1e6)
        report(f"{tag}_phase_margin_deg", figure.phase_margin_deg)
        report(f"{tag}_crossover_mhz", figure.crossover_hz / 1e6)
        report(f"{tag}_kinc_over_kavg", figure.point.linearity)
        report(f"{tag}_vctrl_v", figure.point.vctrl_v)
        report(f"{tag}_proportional_gain", figure.proportional_gain)
        report(f"{tag}_integral_gain", figure.integral_gain)
    for band in range(len(parameters.bands)):
        low, high = zdomain.linearity_range(parameters, band)
        report(f"band{band}_kinc_over_kavg_min", low)
        report(f"band{band}_kinc_over_kavg_max", high)
    for ratio, (alpha_code, icode) in sorted(defaults.items()):
        report(f"n{ratio}_alpha_code", alpha_code)
        report(f"n{ratio}_icode", icode)
    bandwidth_min, bandwidth_max, margin_min = zdomain.summary(figures)
    report("bandwidth_min_mhz", bandwidth_min / 1e6)
    report("bandwidth_max_mhz", bandwidth_max / 1e6)
    report("phase_margin_min_deg", margin_min)
    return figures


def source_name(source):
    return re.sub(r"[^a-z0-9]+", "_", source.lower()).strip("_")


def chosen_figures(parameters, figures):
    """The loop figures of the band that the band search keeps at each ratio."""
    chosen = {}
    for ratio in RATIOS:
        band = zdomain.searched_band(parameters, ratio)
        matches = [figure for figure in figures if figure.ratio == ratio and figure.band == band]
        if len(matches) != 1:
            raise zdomain.ModelError(f"no loop figure for N = {ratio} in band {band}")
        chosen[ratio] = matches[0]
    return chosen


def noise_at(parameters, defaults, chosen, env, folder, ratio):
    """Phase noise by source and jitter at one ratio in its chosen band, with the simulator's CPU time."""
    band = chosen[ratio].band
    alpha_code, icode = defaults[ratio]
    loop = zdomain.Loop.from_parameters(parameters, band, ratio, alpha_code, icode)
    sources = noise_estimate.characterise(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                                          folder / "noise" / f"n{ratio}", float(env["SIGNOFF_VDD"]), band,
                                          loop.point.vctrl_v, alpha_code, parameters.overlap_s)
    spectra = noise_shaping.closed_loop(sources, loop.open_loop, ratio)
    output_hz = ratio * parameters.reference_hz
    parts = noise_shaping.jitter_by_source(spectra, output_hz, *JITTER_BAND_HZ)
    names = {source: source_name(source) for source in parts}
    if len(set(names.values())) != len(names):
        raise noise_shaping.NoiseError(f"two noise sources share a figure name: {sorted(names.values())}")
    saved = {"band": band, "vctrl_v": loop.point.vctrl_v, "output_hz": output_hz, "alpha_code": alpha_code,
             "overlap_s": parameters.overlap_s, "frequency_hz": list(spectra.frequency_hz), "note": spectra.note,
             "by_source": {source: list(density) for source, density in spectra.by_source.items()},
             "jitter_s": noise_shaping.jitter_s(spectra, output_hz, *JITTER_BAND_HZ),
             "jitter_by_source_s": {names[source]: seconds for source, seconds in parts.items()}}
    return sources.operating_point["cpu_s"], spectra, saved


def jitter_note(saved):
    return (f"jitter_ps is an estimate from simulated sensitivities and device noise (.noise at the oscillator's "
            f"bias points and its impulse sensitivity), not from a noisy run, with the proportional pump at its "
            f"register default alpha code {saved['alpha_code']} and the detector overlap measured at this corner "
            f"({saved['overlap_s'] * 1e12:.1f} ps); {noise_estimate.ASSUMPTIONS}")


def jitter(parameters, defaults, chosen, env, folder):
    """Jitter at N = 16 as the row judges it, with its plot and spectra."""
    corner = env["SIGNOFF_CORNER"]
    cpu, spectra, saved = noise_at(parameters, defaults, chosen, env, folder, NOISE_RATIO)
    phase_noise.plot(spectra, folder / "phase_noise.png",
                     f"Phase noise at 600 MHz, band {saved['band']}, {corner}, model estimate from .noise and the ISF\n"
                     f"signoff sim signoff/pll.toml model --corner {corner}")
    print(jitter_note(saved))
    report("jitter_ps", saved["jitter_s"] * 1e12)
    report("jitter_band", saved["band"])
    report("jitter_vctrl_v", saved["vctrl_v"])
    report("jitter_alpha_code", saved["alpha_code"])
    report("jitter_overlap_ps", saved["overlap_s"] * 1e12)
    (folder / "phase_noise.json").write_text(json.dumps({f"n{NOISE_RATIO}": saved}))
    return cpu, {f"n{NOISE_RATIO}": saved}


def ripple_figures(chosen, env, folder, frequencies, name, ratio=NOISE_RATIO, prefix=""):
    """Supply gain and periodic jitter at ratio N at each ripple frequency, from the supply transfer of its lock
    point, each figure's name led by prefix."""
    figure = chosen[ratio]
    point = figure.point
    output_hz = ratio * noise_shaping.REFERENCE_HZ
    gains, rails, rail_gain, cpu = ripple.measure(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], folder / name,
                                                  float(env["SIGNOFF_VDD"]), figure.band, point.vctrl_v, output_hz,
                                                  point.kinc_hz_per_a, frequencies)
    jitters = {frequency: ripple.periodic_jitter_s(figure.proportional_gain, figure.integral_gain,
                                                   noise_shaping.REFERENCE_HZ, output_hz, gain.gain_hz_per_v, frequency)
               for frequency, gain in gains.items()}
    print(f"ripple figures: {ripple.RIPPLE_PEAK_TO_PEAK_V * 1e3:g} mV peak-to-peak on vdd, one frequency a "
          f"transient of the blocks from bias to prescaler at the N = {ratio} lock point (band "
          f"{figure.band}, vctrl {point.vctrl_v:.4f} V); from {ripple.QUASI_STATIC_HZ / 1e6:g} MHz up the clk_out "
          f"edges are fitted, below it the rail and input current ripple of a band {ripple.SLOW_BAND} run are taken "
          f"through the oscillator's own sensitivities; then the sampled loop with the register defaults")
    report(f"{prefix}ripple_rail_gain_mhz_per_v", rail_gain / 1e6)
    report(f"{prefix}ripple_current_gain_mhz_per_ma", point.kinc_hz_per_a / 1e9)
    for frequency in sorted(gains):
        tag = ripple.frequency_tag(frequency)
        report(f"{prefix}ripple_gain_{tag}_mhz_per_v", gains[frequency].magnitude_hz_per_v / 1e6)
        if frequency in rails:
            report(f"{prefix}ripple_rail_{tag}_db", 20 * math.log10(abs(rails[frequency])))
        report(f"{prefix}ripple_open_loop_{tag}_ps", ripple.open_loop_jitter_s(
            output_hz, gains[frequency].gain_hz_per_v, frequency) * 1e12)
        report(f"{prefix}ripple_jitter_{tag}_ps", jitters[frequency] * 1e12)
    saved = {"band": figure.band, "vctrl_v": point.vctrl_v, "output_hz": output_hz,
             "proportional_gain": figure.proportional_gain, "integral_gain": figure.integral_gain,
             "rail_gain_hz_per_v": rail_gain, "current_gain_hz_per_a": point.kinc_hz_per_a,
             "frequency_hz": sorted(gains),
             "gain_hz_per_v": [[gains[f].gain_hz_per_v.real, gains[f].gain_hz_per_v.imag] for f in sorted(gains)],
             "jitter_s": [jitters[f] for f in sorted(gains)]}
    (folder / f"{name}.json").write_text(json.dumps(saved))
    return jitters, cpu


def ripple_worst(jitters, corner, folder, note):
    worst_hz, worst_s = ripple.worst(jitters)
    print(note)
    report("ripple_worst_mhz", worst_hz / 1e6)
    report("ripple_jitter_ps", worst_s * 1e12)
    ripple.plot({corner: jitters}, folder / "ripple_jitter.png",
                f"Periodic jitter at 600 MHz under 20 mV pk-pk on vdd, {corner}, model from transistor transfers\n"
                f"signoff sim signoff/pll.toml model --corner {corner}", limit_s=ripple.JITTER_LIMIT_S)


def supply_ripple(chosen, env, folder):
    """The CI frequencies; make ripple-low adds the two lowest."""
    jitters, cpu = ripple_figures(chosen, env, folder, ripple.CI_FREQUENCIES_HZ, "ripple")
    ripple_worst(jitters, env["SIGNOFF_CORNER"], folder,
                 f"ripple_jitter_ps is the worst of {', '.join(f'{f / 1e6:g}' for f in sorted(jitters))} MHz; "
                 f"{' and '.join(f'{f / 1e6:g}' for f in ripple.LOW_FREQUENCIES_HZ)} MHz are measured by make "
                 f"ripple-low outside CI")
    return cpu


def ratio_report(chosen, noise_figures, relocks, logic_relock_us):
    print("nN figures are at the band that the band search keeps at this corner; nN_jitter_ps and its parts by "
          "source are estimates from .noise and the impulse sensitivity, integrated from 10 kHz to 15 MHz, "
          "and are made here at N = 16 alone (make noise-ratios gives the others)")
    for ratio in RATIOS:
        figure = chosen[ratio]
        report(f"n{ratio}_chosen_band", figure.band)
        report(f"n{ratio}_vctrl_v", figure.point.vctrl_v)
        report(f"n{ratio}_bandwidth_mhz", figure.bandwidth_hz / 1e6)
        report(f"n{ratio}_phase_margin_deg", figure.phase_margin_deg)
        if f"n{ratio}" in noise_figures:
            report(f"n{ratio}_jitter_ps", noise_figures[f"n{ratio}"]["jitter_s"] * 1e12)
            for name, seconds in noise_figures[f"n{ratio}"]["jitter_by_source_s"].items():
                report(f"n{ratio}_jitter_{name}_ps", seconds * 1e12)
        report(f"n{ratio}_relock_us", relocks[ratio].relock_s * 1e6)
        report(f"n{ratio}_relock_error_pct", relocks[ratio].worst_error * 100)
        report(f"n{ratio}_relock_oscillator_error_pct", relocks[ratio].oscillator_error * 100)
        report(f"n{ratio}_relock_logic_us", logic_relock_us[ratio])


def relock_all(parameters, defaults, chosen):
    """The relock at every ratio from its lock point in the band that the search keeps."""
    return {ratio: relock(parameters, ratio, chosen[ratio].band, chosen[ratio].point.vctrl_v, STANDBY_S,
                          *defaults[ratio]) for ratio in RATIOS}


def lock(lock_us, relocks):
    for ratio in sorted(lock_us):
        report(f"n{ratio}_lock_us", lock_us[ratio])
    report("lock_us", max(lock_us.values()))
    print(f"relock_us is the worst of N = {', '.join(str(ratio) for ratio in RATIOS)}, each the per-cycle loop's "
          f"relock from its lock point in the searched band after {STANDBY_S * 1e6:g} us of standby, with the "
          f"standby exit deck's gate step, first comparison, its step and the restart offset against the locked "
          f"frequency; nN_relock_error_pct and nN_relock_oscillator_error_pct are the worst errors after the "
          f"release of the cycle's mean output and of the oscillator itself, and nN_relock_logic_us is the "
          f"logic's relock case in Icarus around the same loop from its own cold lock")
    report("relock_us", max(result.relock_s for result in relocks.values()) * 1e6)


def window_report(parameters):
    print("the control window runs between the preset taps of the tuning deck's own bias at this corner")
    for name, value in zip(("vpreset_low_v", "vpreset_mid_v", "vpreset_high_v"), parameters.preset_v):
        report(name, value)
    report("window_low_v", parameters.window_v[0])
    report("window_high_v", parameters.window_v[1])
    for index, current in enumerate(parameters.pulse_iin_a):
        report(f"pulse_iin_p{index}_ma", current * 1e3)
        for alpha_code, ratios in enumerate(parameters.pulse_ratio):
            report(f"pulse_ratio_alpha{alpha_code}_p{index}", ratios[index])


def run():
    started = cpu_s()
    started_unix_s = time.time()
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    (folder / ENVIRONMENT_FILE).write_text(json.dumps(env))
    parameters = characterise(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], folder / "characterisation",
                              env["SIGNOFF_CORNER"], env["SIGNOFF_VDD"], env["SIGNOFF_TEMP"], parts=PARTS)
    parameters.notes["started_unix_s"] = started_unix_s
    parameters_path = folder / "parameters.json"
    parameters.to_json(parameters_path)
    used = describe_sources(netlist_sources(Path(env["SIGNOFF_NETLIST"]).read_text()))
    print(f"figures below are from the loop model, with parameters from block decks {used} at this corner")
    window_report(parameters)

    defaults = registers.read_defaults()
    figures = loop_figures(parameters, defaults)
    chosen = chosen_figures(parameters, figures)

    cpu = dict(parameters.notes["cpu_s"])
    # the logic's lock in Icarus runs beside the noise decks, as neither needs the other
    with ThreadPoolExecutor(max_workers=1) as pool:
        locking = pool.submit(rtl_loop.lock_times, parameters_path, folder / "rtl")
        cpu["noise"], noise_figures = jitter(parameters, defaults, chosen, env, folder)
        cpu["ripple"] = supply_ripple(chosen, env, folder)
        lock_us, logic_relock_us = locking.result()
    relocks = relock_all(parameters, defaults, chosen)
    lock(lock_us, relocks)
    ratio_report(chosen, noise_figures, relocks, logic_relock_us)
    cpu["rtl_and_python"] = cpu_s() - started - sum(cpu.values())

    for name, seconds in cpu.items():
        report(f"cpu_{name}_s", seconds)
    report("cpu_model_s", cpu_s() - started)


def finished_run(run_folder):
    """Folder, environment, parameters, register defaults and chosen figures of a finished run of the bench."""
    folder = Path(run_folder).resolve()
    env = environment(json.loads((folder / ENVIRONMENT_FILE).read_text()))
    # the decks run outside signoff here, so they need its .spiceinit, which the noise decks check
    if SPICE_INIT in env:
        os.environ[SPICE_INIT] = env[SPICE_INIT]
    parameters = Parameters.from_json(folder / "parameters.json")
    defaults = registers.read_defaults()
    return folder, env, parameters, defaults, chosen_figures(parameters, zdomain.evaluate(parameters, defaults))


def other_ratios(run_folder):
    """Jitter at every ratio but N = 16 from a finished run of the bench, with the corner files it used."""
    started = cpu_s()
    folder, env, parameters, defaults, chosen = finished_run(run_folder)
    print(f"noise estimate at {env['SIGNOFF_CORNER']} from the parameters and corner files of {folder}")
    saved = {}
    for ratio in RATIOS:
        if ratio == NOISE_RATIO:
            continue
        _, _, saved[f"n{ratio}"] = noise_at(parameters, defaults, chosen, env, folder / "ratios", ratio)
        figures = saved[f"n{ratio}"]
        report(f"n{ratio}_chosen_band", figures["band"])
        report(f"n{ratio}_vctrl_v", figures["vctrl_v"])
        report(f"n{ratio}_alpha_code", figures["alpha_code"])
        report(f"n{ratio}_jitter_ps", figures["jitter_s"] * 1e12)
        for name, seconds in figures["jitter_by_source_s"].items():
            report(f"n{ratio}_jitter_{name}_ps", seconds * 1e12)
    (folder / "phase_noise_ratios.json").write_text(json.dumps(saved))
    report("cpu_noise_ratios_s", cpu_s() - started)


def low_ripple(run_folder):
    """The two lowest ripple frequencies from a finished run of the bench, and the worst of all nine."""
    started = cpu_s()
    folder, env, _, _, chosen = finished_run(run_folder)
    print(f"supply ripple at {env['SIGNOFF_CORNER']} from the parameters and corner files of {folder}")
    jitters, _ = ripple_figures(chosen, env, folder, ripple.LOW_FREQUENCIES_HZ, "ripple_low")
    ci = json.loads((folder / "ripple.json").read_text())
    jitters.update(zip(ci["frequency_hz"], ci["jitter_s"]))
    ripple_worst(jitters, env["SIGNOFF_CORNER"], folder, "ripple_jitter_ps is the worst of all nine frequencies")
    report("cpu_ripple_low_s", cpu_s() - started)


def ratio_ripple(run_folder):
    """The supply ripple at the CI frequencies at N = 8 to 14 from a finished run of the bench."""
    started = cpu_s()
    folder, env, _, _, chosen = finished_run(run_folder)
    print(f"supply ripple at {env['SIGNOFF_CORNER']} from the parameters and corner files of {folder}; the "
          f"nN figures are at N's own lock point and output frequency")
    for ratio in RATIOS:
        if ratio == NOISE_RATIO:
            continue
        jitters, _ = ripple_figures(chosen, env, folder, ripple.CI_FREQUENCIES_HZ, f"ripple_n{ratio}", ratio,
                                    f"n{ratio}_")
        worst_hz, worst_s = ripple.worst(jitters)
        report(f"n{ratio}_ripple_worst_mhz", worst_hz / 1e6)
        report(f"n{ratio}_ripple_jitter_ps", worst_s * 1e12)
    report("cpu_ripple_ratios_s", cpu_s() - started)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Loop model bench at the corner that signoff gives.")
    parser.add_argument("--other-ratios", metavar="RUN_FOLDER",
                        help="the noise estimate at N = 8 to 14 from a finished run of this bench")
    parser.add_argument("--ripple-low", metavar="RUN_FOLDER",
                        help="the supply ripple at 0.1 and 0.3 MHz from a finished run of this bench")
    parser.add_argument("--ripple-ratios", metavar="RUN_FOLDER",
                        help="the supply ripple at N = 8 to 14 from a finished run of this bench")
    args = parser.parse_args(argv)
    try:
        if args.other_ratios:
            other_ratios(args.other_ratios)
        elif args.ripple_low:
            low_ripple(args.ripple_low)
        elif args.ripple_ratios:
            ratio_ripple(args.ripple_ratios)
        else:
            run()
    except FAILURES as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    except Exception:
        traceback.print_exc()
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
