import re
from pathlib import Path

import pytest

from benches import logic_bench
from benches.logic_bench import expected_cases, listed_misses
from model import logic_harness
from model.logic_harness import expected_band, reach_count, reach_edge, scaled_to_reach
from model.parameters import Parameters
from model.rtl_loop import RtlError, outcomes, read_figures

ROOT = Path(__file__).resolve().parents[1]
PACKAGE = (ROOT / "rtl" / "pll_pkg.sv").read_text()
RESULTS = """<testsuites><testsuite name="all" tests="3">
<testcase name="first" classname="logic_cases"/>
<testcase name="second" classname="logic_cases"><failure message="assert"/></testcase>
<testcase name="third" classname="logic_cases"><error message="crash"/></testcase>
</testsuite></testsuites>"""


def test_outcomes_known_answer(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    assert outcomes(path) == {"first": True, "second": False, "third": False}


@pytest.mark.parametrize("text", [None, "<testsuites><testsuite", "<testsuites/>",
                                  "<testsuites><testsuite><testcase/></testsuite></testsuites>"])
def test_missing_or_garbled_results_fail(tmp_path, text):
    path = tmp_path / "results.xml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(RtlError):
        outcomes(path)


def test_garbled_figures_fail(tmp_path):
    path = tmp_path / "figures.jsonl"
    path.write_text('{"case": "reset", "unknown_outputs": 0}\n')
    assert read_figures(path) == [{"case": "reset", "unknown_outputs": 0}]
    path.write_text('{"case": "reset", "unknown_outputs": 0\n')
    with pytest.raises(RtlError):
        read_figures(path)
    path.write_text('{"unknown_outputs": 0}\n')
    with pytest.raises(RtlError):
        read_figures(path)


def test_bench_lists_every_case():
    names = expected_cases("logic_cases")
    assert len(names) == 27 and len(set(names)) == 27
    assert "synchroniser_near_edge" in names and "unreachable_target_flags" in names
    assert listed_misses("logic_cases") == ["gray_change_in_aperture"]
    assert expected_cases("reset_check") == ["unknown_outputs_after_reset"]


MODULE = """import cocotb

@cocotb.test()
async def first(dut):
    pass


@cocotb.test(expect_fail=True)
async def known(dut):
    pass


async def helper(dut):
    pass


@cocotb.test()
async def last(dut):
    pass
"""


def test_declared_cases_known_answer(tmp_path, monkeypatch):
    (tmp_path / "cases.py").write_text(MODULE)
    monkeypatch.setattr(logic_bench, "COCOTB_TESTS", tmp_path)
    assert expected_cases("cases") == ["first", "known", "last"]
    assert listed_misses("cases") == ["known"]


def test_declared_cases_of_a_missing_module_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_bench, "COCOTB_TESTS", tmp_path)
    with pytest.raises(OSError):
        expected_cases("absent")


def package_value(name):
    match = re.search(rf"localparam logic \[3:0\] {name} = 4'h([0-9a-f]);", PACKAGE)
    assert match, f"{name} not in the package"
    return int(match.group(1), 16)


def test_register_map_matches_the_package():
    for name in ("ADDRESS_RATIO", "ADDRESS_CONTROL", "ADDRESS_LOOP0", "ADDRESS_STATUS", "ADDRESS_STATE"):
        assert getattr(logic_harness, name) == package_value(name)


def test_package_defaults_cover_every_ratio():
    for name, width, largest in (("ALPHA_DEFAULT", 2, 3), ("ICODE_DEFAULT", 3, 7)):
        match = re.search(rf"{name} = \{{([^}}]*)\}};", PACKAGE)
        assert match, f"{name} not in the package"
        items = [item.strip() for item in match.group(1).split(",")]
        assert len(items) == 5
        for item in items:
            size, value = item.split("'d")
            assert int(size) == width and 0 <= int(value) <= largest


def with_counts(counts):
    """The tt set with each band scaled to give the stated mid-window count at N = 16."""
    parameters = Parameters.from_json(ROOT / "tests" / "cases" / "straight_line_tt.json")
    for band, count in zip(parameters.bands, counts):
        mid_hz = (band.f_hz[3] + band.f_hz[4]) / 2
        band.f_hz = [f * count / 64 * 600e6 / mid_hz for f in band.f_hz]
    return parameters


def test_expected_band_is_the_nearest_count():
    parameters = Parameters.from_json(ROOT / "tests" / "cases" / "straight_line_tt.json")
    # straight-line tables at tt: N = 8 counts 56 in band 0 and 69 in band 1
    assert expected_band(parameters, 0) == 1
    # N = 16 counts 52 in band 2 and 77 in band 3
    assert expected_band(parameters, 4) == 2


def test_expected_band_in_both_orders_and_on_a_tie():
    assert expected_band(with_counts([30, 60, 67, 90]), 4) == 2
    assert expected_band(with_counts([30, 61, 68, 90]), 4) == 1
    assert expected_band(with_counts([30, 60, 68, 90]), 4) == 1


def straight_lines():
    return Parameters.from_json(ROOT / "tests" / "cases" / "straight_line_tt.json")


def test_reach_count_known_answer():
    parameters = straight_lines()
    # band 1 starts at 212.64 MHz and band 2 ends at 646.63 MHz on the straight lines
    assert reach_count(parameters, 0, 1, "low") == pytest.approx(64 * 212.64 / 300)
    assert reach_count(parameters, 4, 2, "high") == pytest.approx(64 * 646.63 / 600)


def test_reach_count_reads_the_preset_levels():
    parameters = straight_lines()
    parameters.preset_v = (0.6, 0.85, 1.1)
    parameters.window_v = (0.6, 1.1)
    low_hz = 212.64e6 + (432.91e6 - 212.64e6) * 0.1 / 0.7
    assert reach_count(parameters, 0, 1, "low") == pytest.approx(64 * low_hz / 300e6)


def test_reach_edge_toward_the_target_both_ways():
    parameters = straight_lines()
    assert reach_edge(parameters, 0, 1) == "low"
    assert reach_edge(parameters, 4, 2) == "high"


def test_scaled_to_reach_puts_the_count_at_the_edge():
    parameters = straight_lines()
    first = list(parameters.bands[0].f_hz)
    scaled = scaled_to_reach(parameters, 0, 0, "low", 63)
    assert reach_count(scaled, 0, 0, "low") == pytest.approx(63)
    assert expected_band(scaled, 0) == 0
    assert parameters.bands[0].f_hz == first
    scaled = scaled_to_reach(parameters, 4, 3, "high", 65)
    assert reach_count(scaled, 4, 3, "high") == pytest.approx(65)


@pytest.mark.parametrize("ratio_code, band, edge, count", [
    (0, 1, "low", 63),    # band 0 becomes the nearer one
    (4, 2, "low", 63),    # band 1 becomes the nearer one
    (0, 0, "middle", 63),
    (0, 0, "low", 0),
])
def test_scaled_to_reach_refuses_what_it_cannot_build(ratio_code, band, edge, count):
    with pytest.raises(ValueError):
        scaled_to_reach(straight_lines(), ratio_code, band, edge, count)


def test_reach_edge_refuses_a_mid_count_at_the_target():
    parameters = straight_lines()
    # band 1 at mid window is 322.775 MHz on the straight lines
    scale = 300 / 322.775
    for band in parameters.bands:
        band.f_hz = [f * scale for f in band.f_hz]
    with pytest.raises(ValueError):
        reach_edge(parameters, 0, 1)
