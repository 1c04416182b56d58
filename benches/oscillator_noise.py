"""Phase noise by source and jitter at 600 MHz, with a sampled type-II loop of g = 0.25 a cycle."""

import argparse
import os
import re
import sys
from pathlib import Path

from benches import signoff_env
from doc import phase_noise
from model import noise_estimate, noise_shaping, registers
from model.spice import SimulationError
from model.waveform import WaveformError

TARGET_HZ = 16 * noise_shaping.REFERENCE_HZ
RATIO = 16
LOOP_GAIN = 0.25
ZERO_FRACTION = 0.25
# the detector's overlap budget at its top, because this bench runs no detector deck
OVERLAP_S = 300e-12


def label(name):
    return re.sub(r"[^a-z0-9]+", "_", name.lower()).strip("_")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    signoff_env.add_arguments(parser)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "unnamed"))
    args = parser.parse_args(argv)
    signoff_env.require(parser, args)
    folder = Path(args.dir).resolve()

    try:
        band, vctrl, search_s = noise_estimate.find_control(args.header, args.netlist, folder / "search", args.vdd,
                                                            TARGET_HZ)
        alpha_code, _ = registers.read_defaults()[RATIO]
        sources = noise_estimate.characterise(args.header, args.netlist, folder / "noise", args.vdd, band, vctrl,
                                              alpha_code, OVERLAP_S)
        f0 = sources.operating_point["f0_hz"]
        spectra = noise_shaping.closed_loop(sources, noise_shaping.sampled_type2(LOOP_GAIN, ZERO_FRACTION), RATIO)
        jitter = noise_shaping.jitter_by_source(spectra, f0)
        total = noise_shaping.jitter_s(spectra, f0)
    except (SimulationError, WaveformError, noise_shaping.NoiseError, registers.RegisterError) as error:
        print(f"oscillator noise bench failed: {error}", file=sys.stderr)
        return 1

    point = sources.operating_point
    oscillator_total = sum(sources.oscillator.values())
    figures = {
        "band": band,
        "alpha_code": alpha_code,
        "overlap_ps": OVERLAP_S * 1e12,
        "vctrl_v": vctrl,
        "f0_mhz": f0 / 1e6,
        "k_input": point["k_input"],
        "k_input_isf": point["k_input_isf"],
        "swing_gain": point["swing_gain"],
        "swing_gain_isf": point["swing_gain_isf"],
        "duty": point["duty"],
        "kick_nonlinearity": point["kick_nonlinearity"],
        "divider_edge_ps": point["divider_edge_s"] * 1e12,
        "oscillator_l1m_dbc": noise_shaping.level_dbc(sources.frequency_hz, oscillator_total, 1e6),
    }
    for name, density in sorted(sources.oscillator.items()):
        figures[f"l1m_dbc_{label(name)}"] = noise_shaping.level_dbc(sources.frequency_hz, density, 1e6)
    for name, value in sorted(jitter.items()):
        figures[f"jitter_ps_{label(name)}"] = value * 1e12
    figures["jitter_ps"] = total * 1e12
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    title = (f"signoff sim signoff/pll.toml oscillator_noise --corner {args.corner}, schematic, band {band}, "
             f"{f0 / 1e6:.1f} MHz\nestimate, sampled loop g = {LOOP_GAIN}: {total * 1e12:.2f} ps rms "
             f"from 10 kHz to 15 MHz")
    phase_noise.plot(spectra, folder / "phase_noise.png", title, noise_shaping.REFERENCE_HZ / 2)
    with open(folder / "spectra.csv", "w") as handle:
        names = sorted(spectra.by_source)
        handle.write("frequency_hz," + ",".join(label(name) for name in names) + "\n")
        for index, frequency in enumerate(spectra.frequency_hz):
            handle.write(f"{frequency:.6e}," + ",".join(f"{spectra.by_source[name][index]:.6e}" for name in names) + "\n")
    print(f"ngspice cpu time: {(search_s + point['cpu_s']) / 60:.2f} min, "
          f"{search_s / 60:.2f} min of it finding the control voltage")
    return 0


if __name__ == "__main__":
    sys.exit(main())
