import re
import shutil
import subprocess

import pytest

from model import registers, rtl_loop, zdomain
from model.cycle_loop import relock
from model.parameters import Parameters
from model.spice import ROOT

VIEW = ROOT / "views" / "pll_top_behavioural.sv"
TESTBENCH = ROOT / "tests" / "views" / "pll_top_behavioural_tb.sv"
CORNER = ROOT / "tests" / "cases" / "corner_tt.json"
RATIO_CODES = (0, 1, 2, 3, 4)
PERIOD_US = 1 / 37.5
# the view starts its clock and flag on a reference edge, the loop model counts whole cycles
TOLERANCE_US = PERIOD_US + 1e-6
FIGURE = re.compile(r"^(\w+) = (\S+)$")
NAMES = ("lock_us", "locked_state", "locked_ratio", "standby_edges", "standby_level", "standby_state",
         "standby_locked", "relock_us", "relocked_ratio", "relocked_state", "calibration_failure")


def parse(text, names=NAMES):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in figures:
                raise ValueError(f"{match.group(1)} printed twice")
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"figures missing: {', '.join(missing)}")
    return figures


@pytest.fixture(scope="module")
def simulation(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not installed")
    program = tmp_path_factory.mktemp("view") / "testbench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(VIEW), str(TESTBENCH)],
                   check=True, capture_output=True, text=True)

    def run(ratio_code):
        result = subprocess.run(["vvp", "-n", str(program), f"+ratio_code={ratio_code}"],
                                check=True, capture_output=True, text=True, timeout=120)
        return parse(result.stdout)
    return {code: run(code) for code in RATIO_CODES}


@pytest.fixture(scope="module")
def model_times(tmp_path_factory):
    """Cold lock of the logic around the per-cycle loop and relock() at every ratio, from the tt set."""
    lock_us, _ = rtl_loop.lock_times(CORNER, tmp_path_factory.mktemp("rtl"), relock=False)
    return lock_us


def test_parse_reads_every_figure():
    text = "\n".join(f"{name} = {index}.5" for index, name in enumerate(NAMES))
    assert parse(text)["relock_us"] == pytest.approx(NAMES.index("relock_us") + 0.5)


@pytest.mark.parametrize("text", ["lock_us = 1\n", "\n".join(f"{name} = x" for name in NAMES)])
def test_parse_refuses_a_missing_or_garbled_figure(text):
    with pytest.raises(ValueError):
        parse(text)


@pytest.mark.parametrize("ratio_code", RATIO_CODES)
def test_clk_out_runs_at_n_times_the_reference(simulation, ratio_code):
    figures = simulation[ratio_code]
    assert figures["locked_ratio"] == pytest.approx(8 + 2 * ratio_code, rel=1e-5)
    assert figures["relocked_ratio"] == pytest.approx(8 + 2 * ratio_code, rel=1e-5)


@pytest.mark.parametrize("ratio_code", RATIO_CODES)
def test_standby_stops_clk_out_and_the_state_codes_follow_the_logic(simulation, ratio_code):
    figures = simulation[ratio_code]
    assert figures["standby_edges"] == 0
    assert figures["standby_level"] == 0
    assert figures["standby_locked"] == 0
    assert figures["standby_state"] == 7
    assert figures["locked_state"] == figures["relocked_state"] == 6
    assert figures["calibration_failure"] == 0


@pytest.mark.parametrize("ratio_code", RATIO_CODES)
def test_lock_time_is_the_loop_models_at_tt(simulation, model_times, ratio_code):
    ratio = 8 + 2 * ratio_code
    assert abs(simulation[ratio_code]["lock_us"] - model_times[ratio]) <= TOLERANCE_US


@pytest.mark.parametrize("ratio_code", RATIO_CODES)
def test_relock_time_is_the_loop_models_at_tt(simulation, ratio_code):
    parameters = Parameters.from_json(CORNER)
    ratio = 8 + 2 * ratio_code
    band = zdomain.searched_band(parameters, ratio)
    point = zdomain.operating_point(parameters, band, ratio)
    expected_us = relock(parameters, ratio, band, point.vctrl_v, 50e-6, *registers.read_defaults()[ratio]).relock_s * 1e6
    assert abs(simulation[ratio_code]["relock_us"] - expected_us) <= TOLERANCE_US
