"""Writes tests/cases/straight_line_tt.json, a tt parameter set with straight tuning lines.

The unit tests of the per-cycle loop and of the expected band check the
loop's arithmetic against figures worked out by hand, which straight lines
allow; the logic bench and the model use the corner sets that
make corner-cases writes from the characterisation decks.

Run from the project root: python3 tests/cases/straight_line_tt.py. The band
ends and window currents were printed by the tuning bench on the schematic at
tt by `signoff sim signoff/pll.toml tuning --corner tt` (27 C, 1.8 V), on an
earlier oscillator. Each band's frequency and the input current are taken as
straight lines in vctrl between the window ends.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from model.parameters import Band, Parameters  # noqa: E402

HERE = Path(__file__).resolve().parent
WINDOW_V = (0.5, 1.2)
PRESET_V = (0.5, 0.85, 1.2)
POINTS = 8

# band ends in MHz, band 0 first, and the window currents in mA
TUNING = {
    "tt": dict(vdd=1.8, temp=27,
               bands=[(173.57, 353.92), (212.64, 432.91), (323.87, 646.63), (492.27, 950.87)],
               iin=(0.44581, 0.93239)),
}

# integral pump source at tt by icode, integral_pump bench (block records)
INTEGRAL_TT_UA = [2.09, 4.16, 6.23, 8.30, 10.35, 12.41, 14.46, 16.51]

# Ci current in hold: the integral_pump bench's 0.004 nA at tt, taken as discharging
HOLD_LEAKAGE_A = {"tt": -4e-12}

NOTES = {
    "use": "unit tests worked by hand",
    "tuning": "band ends from the tuning bench on the schematic, straight lines in between",
    "integral_pump": "from the integral_pump bench at tt",
    "proportional_pump": "design ratio (3 + code)/16, no mismatch",
    "overlap": "183.1 ps from the detector bench at tt, at every corner",
    "restart": "oscillator taken as stopped until the 5.39 ns restart of the standby_exit bench at tt",
    "first_comparison": "not yet measured, taken as zero",
    "presets": "the ladder's design taps at 1.8 V",
}


def line(low, high):
    return [round(low + (high - low) * index / (POINTS - 1), 9) for index in range(POINTS)]


def corner(name):
    tuning = TUNING[name]
    vctrl = line(*WINDOW_V)
    iin = [round(value * 1e-3, 12) for value in line(*tuning["iin"])]
    bands = [Band(vctrl, iin, [round(value * 1e6) for value in line(low, high)])
             for low, high in tuning["bands"]]
    up = [round(value * 1e-6, 12) for value in INTEGRAL_TT_UA]
    return Parameters(
        corner=name, vdd_v=tuning["vdd"], temp_c=tuning["temp"], bands=bands,
        proportional_ratio=[(3 + code) / 16 for code in range(4)],
        proportional_mismatch=[0.0] * 4,
        integral_up_a=up, integral_down_a=list(up), integral_offset_c=[0.0] * 8,
        ci_f=10e-12, hold_leakage_a=HOLD_LEAKAGE_A[name], overlap_s=183.1e-12,
        window_v=WINDOW_V, preset_v=PRESET_V,
        restart_time_s=[0.0, 5.39e-9, 5.4e-9], restart_error=[-1.0, -1.0, 0.0],
        notes=dict(NOTES), generated_by="tests/cases/straight_line_tt.py",
    ).check()


def main():
    corner("tt").to_json(HERE / "straight_line_tt.json")


if __name__ == "__main__":
    main()
