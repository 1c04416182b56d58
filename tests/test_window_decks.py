import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
STANDINS = ROOT / "tests" / "cases" / "window_standins.spice"
KIT_LOADS = ("xload_pump", "xtrack_in")


def run_deck(tmp_path, bench, vdd=1.8, mhz_per_ma=500, supply_per_v=0.25):
    """The bench's own deck with its cells and kit loads replaced by the stand-ins."""
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    deck = [lines[0], f".include {STANDINS}",
            f".param vdd={vdd} osc_mhz_per_ma={mhz_per_ma} osc_supply_per_v={supply_per_v}"]
    deck += [line for line in lines[1:] if not line.startswith(".include") and not line.startswith(KIT_LOADS)]
    path = tmp_path / f"{bench}.sp"
    path.write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True,
                            timeout=300)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    return result.returncode, figures


def test_tuning_reads_the_window_at_the_taps(tmp_path):
    status, figures = run_deck(tmp_path, "tuning", vdd=1.71)
    assert status == 0
    assert figures["vpreset_low_v"] == pytest.approx(0.4275, rel=1e-3)
    assert figures["vpreset_mid_v"] == pytest.approx(0.855, rel=1e-3)
    assert figures["vpreset_high_v"] == pytest.approx(1.2825, rel=1e-3)
    assert figures["iin_low_ma"] == pytest.approx(0.4275, rel=1e-2)
    assert figures["iin_high_ma"] == pytest.approx(1.2825, rel=1e-2)
    assert figures["f_band0_low_mhz"] < figures["f_band3_low_mhz"]


@pytest.mark.parametrize("supply_per_v", [0.25, -0.1])
def test_supply_gain_has_the_known_slope_and_sign(tmp_path, supply_per_v):
    status, figures = run_deck(tmp_path, "tuning", supply_per_v=supply_per_v)
    assert status == 0
    assert figures["lock_band"] == 3
    assert figures["f_lock_mhz"] == pytest.approx(600, rel=0.01)
    assert figures["supply_gain_mhz_per_v"] == pytest.approx(600 * supply_per_v, rel=0.03)


def test_lock_point_moves_to_band_2_when_band_3_starts_above_600_mhz(tmp_path):
    status, figures = run_deck(tmp_path, "tuning", mhz_per_ma=800)
    assert status == 0
    assert figures["f_band3_low_mhz"] > 600
    assert figures["lock_band"] == 2
    assert figures["f_lock_mhz"] == pytest.approx(600, rel=0.01)


def test_tuning_fails_when_600_mhz_is_out_of_reach(tmp_path):
    status, figures = run_deck(tmp_path, "tuning", mhz_per_ma=200)
    assert status != 0
    assert "supply_gain_mhz_per_v" not in figures


def test_duty_searches_inside_the_window_at_the_taps(tmp_path):
    status, figures = run_deck(tmp_path, "duty", vdd=1.89)
    assert status == 0
    assert figures["vpreset_low_v"] == pytest.approx(0.4725, rel=1e-3)
    assert figures["vpreset_high_v"] == pytest.approx(1.4175, rel=1e-3)
    assert figures["vpreset_low_v"] <= figures["vctrl_v"] <= figures["vpreset_high_v"]
    assert figures["frequency_mhz"] == pytest.approx(600, rel=0.01)
    assert figures["duty_pct"] == pytest.approx(50, abs=1)
