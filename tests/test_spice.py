import pytest

from model.spice import (SimulationError, count_mosfets, describe_sources, failure_in, netlist_sources,
                         strip_subcircuits)

NETLIST = """\
.subckt inverter a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends inverter
.subckt chain a y vdd vss
x1 a m vdd vss inverter
x2 m y vdd vss inverter
xr m vss vss sky130_fd_pr__res_high_po_0p35 l=10
.ends chain
"""


def test_count_mosfets_through_the_hierarchy():
    count = count_mosfets(NETLIST)
    assert count("inverter") == 2
    assert count("chain") == 4


def test_strip_subcircuits_keeps_the_others():
    text = strip_subcircuits(NETLIST, ["inverter"])
    assert ".subckt inverter" not in text
    assert ".subckt chain" in text


def test_strip_subcircuits_refuses_an_unterminated_block():
    with pytest.raises(SimulationError):
        strip_subcircuits(".subckt inverter a y\nxp y a vdd vdd sky130_fd_pr__pfet_01v8\n", ["inverter"])


def test_count_mosfets_skips_comments_and_joins_continuations():
    netlist = """\
.subckt pair a b
* comment line xq a b sky130_fd_pr__nfet_01v8
xp a b a a sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ reason inverter
xn a b 0 0
+ sky130_fd_pr__nfet_01v8 w=1 l=0.15 ; reason
.ends pair
"""
    assert count_mosfets(netlist)("pair") == 2


def test_figure_lines_named_error_are_not_failures():
    log = "restart_error_pct_0 = -5.48884\nfrequency_error_ppm = 12\nNo errors\n"
    assert failure_in(log) is None


@pytest.mark.parametrize("line", [
    "Error: no such vector v(out)",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
    "restart_error_pct_0 = nan error",
    "Warning: singular matrix:  check node out",
])
def test_failure_lines_are_found(line):
    assert failure_in("ratio_alpha0 = 0.19\n" + line + "\n") == line.lower()


LABELLED = """* The cells of bench model
* pll_oscillator, extracted by Magic
.subckt pll_oscillator a b
.ends
* pll_counter
.subckt pll_counter_latch d q
.ends
.subckt pll_counter clk fb
.ends
"""


def test_netlist_labels_tell_drawn_from_schematic():
    sources = netlist_sources(LABELLED)
    assert sources == {"pll_oscillator": "extracted by Magic", "pll_counter": None}
    assert describe_sources(sources) == (
        "on pll_oscillator extracted by Magic and the schematic of every other cell")
    assert describe_sources({"pll_counter": None}) == "on the schematic"


def test_unlabelled_netlist_fails():
    with pytest.raises(SimulationError, match="label"):
        netlist_sources(LABELLED.split("\n", 2)[2].replace("* pll_counter\n", ""))
