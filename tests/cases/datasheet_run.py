"""Writes tests/cases/datasheet_run/, a sign-off run folder for the datasheet tests.

Every figure in it is made up to exercise the generator and is no result of
the design. The tuning tables are the corner sets tests/cases/corner_*.json,
and at a corner that has none, the tt set with its frequencies scaled.
A bench has a run folder at every place where values.csv holds one of its
rows, as in a sign-off run. Run from the project root:
python tests/cases/datasheet_run.py
"""

import itertools
import json
import math
import shutil
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model.parameters import RATIOS  # noqa: E402

FOLDER = ROOT / "tests" / "cases" / "datasheet_run"
LIMITS = tomllib.loads((ROOT / "signoff" / "pll.limits.toml").read_text())
CORNERS = tuple(corner["name"] for corner in LIMITS["corner"])
SOURCES = ("input mirror", "loads", "divider and detector")
NOISE_RATIO = 16
FREQUENCY_SCALE = {"fs_cold": 0.92, "sf_hot": 1.12}
MADE_UP = "made-up figures for the datasheet tests, not a result of the design"

CELLS = """* The cells of bench {bench}
* pll_oscillator, extracted by Magic
.subckt pll_oscillator iin band1 band0 enable outp outn vdd vss
.ends
* pll_bias
.subckt pll_bias iref_osc iref_pump iref_buf vpreset_low vpreset_mid vpreset_high vdd vss
.ends
"""


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def run(spec, bench, where, lines, log="command.log"):
    folder = spec / bench / where.replace(" ", "_").replace("=", "_")
    write(folder / "cells.spice", CELLS.format(bench=bench))
    if lines is not None:
        write(folder / log, "\n".join([MADE_UP] + lines) + "\n")
    return folder


def model_lines(offset):
    lines = ["figures below are from the loop model, with parameters from block decks on the schematic"]
    parts = [5.0 + offset, 2.0 + offset, 2.5]
    jitter = math.sqrt(sum(part ** 2 for part in parts))
    lines += [f"jitter_ps = {jitter:.6g}", "jitter_band = 3", "jitter_vctrl_v = 0.78", "jitter_alpha_code = 2",
              f"jitter_overlap_ps = {180 + offset:g}"]
    for index, ratio in enumerate(RATIOS):
        tag = f"n{ratio}"
        lines += [f"{tag}_chosen_band = {min(3, index)}", f"{tag}_vctrl_v = {0.6 + 0.1 * index:.3f}",
                  f"{tag}_bandwidth_mhz = {2.0 + 0.1 * index + offset:.4f}",
                  f"{tag}_phase_margin_deg = {60 + index + offset:.4f}"]
        if ratio == NOISE_RATIO:
            lines.append(f"{tag}_jitter_ps = {jitter:.6g}")
            lines += [f"{tag}_jitter_{source.replace(' ', '_')}_ps = {part:.6g}"
                      for source, part in zip(SOURCES, parts)]
        lines += [f"{tag}_lock_us = {13.0 + 0.1 * index:.4f}", f"{tag}_relock_us = {0.05 + 0.01 * index:.4f}"]
    frequencies, gains, jitters = ripple(offset)
    worst = max(range(len(jitters)), key=lambda index: jitters[index])
    lines += [f"ripple_rail_gain_mhz_per_v = {40 + offset:g}", f"ripple_current_gain_mhz_per_ma = {850 + offset:g}",
              f"ripple_worst_mhz = {frequencies[worst] / 1e6:g}", f"ripple_jitter_ps = {jitters[worst] * 1e12:.6g}"]
    return lines


def ripple(offset):
    frequencies = [1e6, 2e6, 3e6, 5e6, 10e6, 20e6, 50e6]
    gains = [(0.0, -(90 + offset + index) * 1e6) for index in range(len(frequencies))]
    jitters = [(280 - 30 * index + offset) * 1e-12 for index in range(len(frequencies))]
    return frequencies, gains, jitters


def ratios_lines(offset):
    lines = []
    for index, ratio in enumerate(RATIOS):
        tag = f"n{ratio}"
        lines += [f"{tag}_power_mw = {8 + index + offset:.3f}", f"{tag}_duty_pct = {50 + 0.1 * index:.3f}",
                  f"{tag}_spur_dbc = {-50 - index:.3f}", f"{tag}_static_phase_error_ps = {5 + index:.3f}",
                  f"{tag}_band = {min(3, index)}", f"{tag}_vctrl_v = {0.62 + 0.1 * index:.3f}",
                  f"{tag}_frequency_mhz = {37.5 * ratio:.3f}"]
    return lines + [f"standby_power_mw = {1.5 + offset:.3f}"]


def tuning_lines(offset):
    return [f"f_low_mhz = {230 - 10 * offset:g}", f"f_high_mhz = {700 + 10 * offset:g}",
            f"vpreset_low_v = {0.45 + 0.01 * offset:.3f}", f"vpreset_mid_v = {0.82 + 0.01 * offset:.3f}",
            f"vpreset_high_v = {1.2 + 0.01 * offset:.3f}", "lock_band = 3", "f_lock_mhz = 600.5",
            f"supply_gain_mhz_per_v = {150 + 10 * offset:g}"]


def parameter_set(corner):
    """The corner set of tests/cases, or a made-up one from tt's with every frequency scaled."""
    own = ROOT / "tests" / "cases" / f"corner_{corner}.json"
    if own.is_file():
        return own.read_text()
    data = json.loads((ROOT / "tests" / "cases" / "corner_tt.json").read_text())
    settings = next(entry for entry in LIMITS["corner"] if entry["name"] == corner)
    data.update(corner=corner, vdd_v=float(settings["vdd"]), temp_c=float(settings["temp"]),
                generated_by="tests/cases/datasheet_run.py", notes={"made_up": MADE_UP})
    for band in data["bands"]:
        band["f_hz"] = [value * FREQUENCY_SCALE[corner] for value in band["f_hz"]]
    return json.dumps(data, indent=1)


def spectra():
    frequency = [10 ** (3 + 0.1 * step) for step in range(51)]
    by_source = {source: [level * (1e5 / value) ** 2 / (1 + (value / 2e6) ** 2) for value in frequency]
                 for source, level in zip(SOURCES, (1e-10, 3e-11, 1e-12))}
    return {"n16": {"band": 3, "vctrl_v": 0.78, "output_hz": 600e6, "frequency_hz": frequency,
                    "by_source": by_source, "note": MADE_UP}}


def cycles():
    rows = ["time_s,phase_error_s,vctrl_v,reference_shift_s"]
    for step in range(60):
        shift = 2e-9 if step >= 30 else 0.0
        error = -1e-9 * 0.8 ** (step % 30)
        rows.append(f"{40e-9 + step / 37.5e6:.12e},{error:.6e},{0.7 + 1e-3 * 0.9 ** step:.6f},{shift:.6e}")
    return "\n".join(rows) + "\n"


def row_places(row):
    """Every corner of a row with every setting of its at table, as values.csv writes them."""
    settings = [[f"{name}={value:g}" for value in (values if isinstance(values, list) else [values])]
                for name, values in row.get("at", {}).items()]
    return [" ".join([corner, *chosen]) for corner in row.get("corners", CORNERS)
            for chosen in itertools.product(*settings)]


def values(rows):
    """A made-up value per row and place, two samples where the row has samples. The first place's last
    sample is the worst of every row, and each later place lies 0.1 further from the limit."""
    lines = ["row,where,value,unit,netlist"]
    places = []
    for row in rows:
        low, high = row.get("min"), row.get("max")
        if low is not None and high is not None:
            value = (low + high) / 2
        elif low is not None:
            value = low + abs(low) * 0.5 + 1
        else:
            value = high - abs(high) * 0.5
        away = 0.1 if high is None else -0.1
        for place, corner in enumerate(row_places(row)):
            wheres = [f"{corner} sample 1", f"{corner} sample 2"] if row.get("samples") else [corner]
            for index, where in enumerate(wheres):
                made_up = value + away * place + index * 0.5
                lines.append(f"{row['name']},{where},{made_up:.6g},{row.get('unit', '')},schematic")
                places.append((row["figure"].split(".")[0], where))
    return "\n".join(lines) + "\n", places


def main():
    if FOLDER.exists():
        shutil.rmtree(FOLDER)
    spec = FOLDER / "spec"
    rows = [row for name in ("pll.limits.toml", "pll.toml")
            for row in tomllib.loads((ROOT / "signoff" / name).read_text()).get("spec", [])]
    text, places = values(rows)
    write(spec / "values.csv", text)
    for bench, where in sorted(set(places)):
        if bench not in ("model", "ratios", "flow") and not (bench == "tuning" and where in CORNERS):
            run(spec, bench, where, None)

    for offset, corner in enumerate(CORNERS):
        if ("model", corner) in places:
            model = run(spec, "model", corner, model_lines(offset))
            write(model / "parameters.json", parameter_set(corner))
            frequencies, gains, jitters = ripple(offset)
            write(model / "ripple.json", json.dumps({"frequency_hz": frequencies, "gain_hz_per_v": gains,
                                                     "jitter_s": jitters, "note": MADE_UP}))
        if ("ratios", corner) in places:
            run(spec, "ratios", corner, ratios_lines(offset))
        if ("tuning", corner) in places:
            run(spec, "tuning", corner, tuning_lines(offset), log="run.log")
    write(spec / "model" / "tt" / "phase_noise.json", json.dumps(spectra()))
    write(spec / "loop" / "tt" / "loop_cycles.csv", cycles())
    run(spec, "flow", "tt", ["setup_slack_ns = 1.25", "hold_slack_ns = 0.125", "violations = 0",
                             "gate_cases = 12", "gate_failures = 0", "gate_unknown_outputs = 0"])


if __name__ == "__main__":
    main()
