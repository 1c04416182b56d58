"""Writes interim corner parameter sets for the logic bench from the tuning bench's band ends.

Run from the project root: python3 tests/cases/interim_corners.py. The band ends
and window currents were printed by the tuning bench on the schematic:
tt by `signoff sim signoff/pll.toml tuning --corner tt` (27 C, 1.8 V), ss_hot by
`... --corner ss_hot --at temp=125` (1.71 V) and ff_cold by
`... --corner ff_cold --at temp=-40 --at vdd=1.89`. Each band's frequency and the
input current are taken as straight lines in vctrl between the window ends.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from model.parameters import Band, Parameters  # noqa: E402

HERE = Path(__file__).resolve().parent
WINDOW_V = (0.5, 1.2)
POINTS = 8

# band ends in MHz, band 0 first, and the window currents in mA
TUNING = {
    "tt": dict(vdd=1.8, temp=27,
               bands=[(173.57, 353.92), (212.64, 432.91), (323.87, 646.63), (492.27, 950.87)],
               iin=(0.44581, 0.93239)),
    "ss_hot": dict(vdd=1.71, temp=125,
                   bands=[(136.96, 287.85), (168.09, 352.88), (256.96, 525.70), (392.19, 767.62)],
                   iin=(0.33451, 0.73529)),
    "ff_cold": dict(vdd=1.89, temp=-40,
                    bands=[(247.56, 494.50), (302.40, 600.58), (457.70, 895.70), (691.32, 1312.5)],
                    iin=(0.5561, 1.1424)),
}

# integral pump source at tt by icode, integral_pump bench (block records)
INTEGRAL_TT_UA = [2.09, 4.16, 6.23, 8.30, 10.35, 12.41, 14.46, 16.51]

# Ci current in hold: the integral_pump bench's 0.004 nA at tt, and the
# architecture's 0.5 nA budget at 125 C, both taken as discharging
HOLD_LEAKAGE_A = {"tt": -4e-12, "ss_hot": -0.5e-9, "ff_cold": -4e-12}

NOTES = {
    "interim": "yes: written by tests/cases/interim_corners.py until the characterisation's sets replace it",
    "tuning": "band ends from the tuning bench on the schematic, straight lines in between",
    "integral_pump": "tt from the integral_pump bench, other corners the design values 2 (code + 1) uA",
    "proportional_pump": "design ratio (3 + code)/16, no mismatch",
    "overlap": "183.1 ps from the detector bench at tt, at every corner",
    "restart": "oscillator taken as stopped until the 5.39 ns restart of the standby_exit bench at tt",
    "first_comparison": "not yet measured, taken as zero",
}


def line(low, high):
    return [round(low + (high - low) * index / (POINTS - 1), 9) for index in range(POINTS)]


def corner(name):
    tuning = TUNING[name]
    vctrl = line(*WINDOW_V)
    iin = [round(value * 1e-3, 12) for value in line(*tuning["iin"])]
    bands = [Band(vctrl, iin, [round(value * 1e6) for value in line(low, high)])
             for low, high in tuning["bands"]]
    if name == "tt":
        up = [round(value * 1e-6, 12) for value in INTEGRAL_TT_UA]
    else:
        up = [round(2e-6 * (code + 1), 12) for code in range(8)]
    return Parameters(
        corner=name, vdd_v=tuning["vdd"], temp_c=tuning["temp"], bands=bands,
        proportional_ratio=[(3 + code) / 16 for code in range(4)],
        proportional_mismatch=[0.0] * 4,
        integral_up_a=up, integral_down_a=list(up), integral_offset_c=[0.0] * 8,
        ci_f=10e-12, hold_leakage_a=HOLD_LEAKAGE_A[name], overlap_s=183.1e-12,
        restart_time_s=[0.0, 5.39e-9, 5.4e-9], restart_error=[-1.0, -1.0, 0.0],
        notes=dict(NOTES),
    ).check()


def main():
    for name in TUNING:
        corner(name).to_json(HERE / f"corner_{name}.json")


if __name__ == "__main__":
    main()
