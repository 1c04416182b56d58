import pytest

from benches.flow_bench import STAGE, ReportError, flow_figures
from model.rtl_loop import RtlError, build, cell_models

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 280.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = {final}.
[INFO DRT-0267] cpu time = 00:00:09, elapsed time = 00:00:07
[INFO DRT-0198] Complete detail routing.
[INFO GRT-0012] Found 0 antenna violations.
[INFO ANT-0002] Found 4 net violations.
[INFO ANT-0001] Found 5 pin violations.
[INFO ANT-0002] Found {antenna} net violations.
[INFO ANT-0001] Found {antenna} pin violations.
"""
FINISH = """==========================================================================
finish max_slew_violation_count
--------------------------------------------------------------------------
max slew violation count {slew}

==========================================================================
finish max_fanout_violation_count
--------------------------------------------------------------------------
max fanout violation count {fanout}

==========================================================================
finish max_cap_violation_count
--------------------------------------------------------------------------
max cap violation count {cap}
"""
NETLIST = """module pll_control (ref_clk);
 input ref_clk;
 sky130_fd_sc_hd__dfrtp_1 \\state[0]$_DFF_PN0_  (.CLK(clknet_1_0_0_ref_clk));
 sky130_fd_sc_hd__clkbuf_16 clkbuf_0_ref_clk (.A(ref_clk), .X(clkbuf_0_ref_clk));
 sky130_fd_sc_hd__nor2_1 _123_ (.A(a), .B(b), .Y(y));
endmodule
"""
SLOW_RELEASE = {"div_reset": "2.4363", "hold_n": "2.4555", "pump_enable": "2.4583"}
FAST_RELEASE = {"div_reset": "0.8303", "hold_n": "0.8576", "pump_enable": "0.8586"}


def timing_log(corner, setup, hold, release):
    lines = [f"worst slack max 0.55", f"derated {corner} setup_slack_ns {setup}",
             f"derated {corner} hold_slack_ns {hold}"]
    lines += [f"derated {corner} release_delay_ns {port} {delay}" for port, delay in release.items()]
    return "\n".join(lines) + "\n"


def write_flow(work, slow=("0.4866", "0.3273"), fast=("1.4464", "0.1255"), final="0", drc="0\n",
               slow_release=SLOW_RELEASE, fast_release=FAST_RELEASE, antenna="0",
               drv=("0", "0", "0")):
    reports, logs, results = (work / kind / STAGE for kind in ("reports", "logs", "results"))
    for folder in (reports, logs, results):
        folder.mkdir(parents=True, exist_ok=True)
    (reports / "derated_slow.log").write_text(timing_log("slow", *slow, slow_release))
    (reports / "derated_fast.log").write_text(timing_log("fast", *fast, fast_release))
    (logs / "5_2_route.log").write_text(ROUTE_LOG.format(final=final, antenna=antenna))
    (reports / "6_drc_count.rpt").write_text(drc)
    slew, cap, fanout = drv
    (reports / "6_finish.rpt").write_text(FINISH.format(slew=slew, cap=cap, fanout=fanout))
    (results / "6_final.v").write_text(NETLIST)
    return reports, logs, results


def test_known_answer(tmp_path):
    write_flow(tmp_path, final="2", drc="3\n", antenna="7", drv=("11", "13", "17"))
    figures = flow_figures(tmp_path)
    assert figures["setup_slack_ns"] == pytest.approx(0.4866)
    assert figures["hold_slack_ns"] == pytest.approx(0.1255)
    assert figures["setup_slack_fast_ns"] == pytest.approx(1.4464)
    assert figures["route_violations"] == 2 and figures["drc_violations"] == 3
    assert figures["antenna_violations"] == 7
    assert figures["slew_violations"] == 11
    assert figures["capacitance_violations"] == 13
    assert figures["fanout_violations"] == 17
    assert figures["violations"] == 2 + 3 + 7 + 11 + 13 + 17
    assert figures["cells"] == 3


def test_release_delays_known_answer(tmp_path):
    write_flow(tmp_path)
    figures = flow_figures(tmp_path)
    assert figures["release_delay_slow_div_reset_ns"] == pytest.approx(2.4363)
    assert figures["release_delay_slow_hold_n_ns"] == pytest.approx(2.4555)
    assert figures["release_delay_fast_pump_enable_ns"] == pytest.approx(0.8586)
    assert figures["release_delay_slow_ns"] == pytest.approx(2.4583)
    assert figures["release_delay_fast_ns"] == pytest.approx(0.8586)


@pytest.mark.parametrize("largest", ["div_reset", "hold_n", "pump_enable"])
def test_release_delay_takes_the_worst_port(tmp_path, largest):
    slow = {port: "1.5" for port in SLOW_RELEASE}
    slow[largest] = "2.9"
    fast = {port: "0.9" for port in FAST_RELEASE}
    fast[largest] = "0.4"
    write_flow(tmp_path, slow_release=slow, fast_release=fast)
    figures = flow_figures(tmp_path)
    assert figures["release_delay_slow_ns"] == pytest.approx(2.9)
    assert figures["release_delay_fast_ns"] == pytest.approx(0.9)
    assert figures[f"release_delay_fast_{largest}_ns"] == pytest.approx(0.4)


@pytest.mark.parametrize("drv, kind", [(("1", "0", "0"), "slew"), (("0", "1", "0"), "capacitance"),
                                       (("0", "0", "1"), "fanout")])
def test_each_violation_kind_counts(tmp_path, drv, kind):
    write_flow(tmp_path, drv=drv)
    figures = flow_figures(tmp_path)
    assert figures[f"{kind}_violations"] == 1
    assert figures["violations"] == 1


@pytest.mark.parametrize("slow, fast, setup, hold", [
    (("0.5", "-0.2"), ("-0.1", "0.3"), -0.1, -0.2),
    (("-0.1", "0.3"), ("0.5", "-0.2"), -0.1, -0.2),
])
def test_worst_of_both_corners(tmp_path, slow, fast, setup, hold):
    write_flow(tmp_path, slow=slow, fast=fast)
    figures = flow_figures(tmp_path)
    assert figures["setup_slack_ns"] == pytest.approx(setup)
    assert figures["hold_slack_ns"] == pytest.approx(hold)


DAMAGE = {
    "no fast timing": lambda r, l, x: (r / "derated_fast.log").unlink(),
    "garbled slack": lambda r, l, x: (r / "derated_fast.log").write_text(
        timing_log("fast", "1.44.64", "0.1255", FAST_RELEASE)),
    "unconstrained slack": lambda r, l, x: (r / "derated_fast.log").write_text(
        timing_log("fast", "1e+30", "0.1255", FAST_RELEASE)),
    "two setup lines": lambda r, l, x: (r / "derated_fast.log").write_text(
        timing_log("fast", "1.4", "0.1", FAST_RELEASE) + "derated fast setup_slack_ns 1.2\n"),
    "no release line": lambda r, l, x: (r / "derated_slow.log").write_text(
        timing_log("slow", "0.4", "0.3", {"div_reset": "2.4", "hold_n": "2.4"})),
    "two release lines": lambda r, l, x: (r / "derated_slow.log").write_text(
        timing_log("slow", "0.4", "0.3", SLOW_RELEASE) + "derated slow release_delay_ns hold_n 2.0\n"),
    "garbled release": lambda r, l, x: (r / "derated_slow.log").write_text(
        timing_log("slow", "0.4", "0.3", {**SLOW_RELEASE, "hold_n": "2,45"})),
    "release from the other edge": lambda r, l, x: (r / "derated_slow.log").write_text(
        timing_log("slow", "0.4", "0.3", {**SLOW_RELEASE, "pump_enable": "15.66"})),
    "negative release": lambda r, l, x: (r / "derated_fast.log").write_text(
        timing_log("fast", "1.4", "0.1", {**FAST_RELEASE, "div_reset": "-0.2"})),
    "release of the wrong corner": lambda r, l, x: (r / "derated_fast.log").write_text(
        timing_log("fast", "1.4", "0.1", FAST_RELEASE).replace("fast release", "slow release")),
    "route unfinished": lambda r, l, x: (l / "5_2_route.log").write_text(
        ROUTE_LOG.format(final="0", antenna="0").replace("Complete", "Stopped")),
    "no route count": lambda r, l, x: (l / "5_2_route.log").write_text(
        "[INFO DRT-0198] Complete detail routing.\n[INFO ANT-0002] Found 0 net violations.\n"),
    "antenna check before routing only": lambda r, l, x: (l / "5_2_route.log").write_text(
        "[INFO ANT-0002] Found 0 net violations.\n[INFO DRT-0199]   Number of violations = 0.\n"
        "[INFO DRT-0198] Complete detail routing.\n"),
    "garbled antenna count": lambda r, l, x: (l / "5_2_route.log").write_text(
        ROUTE_LOG.format(final="0", antenna="x")),
    "no finish report": lambda r, l, x: (r / "6_finish.rpt").unlink(),
    "no slew count": lambda r, l, x: (r / "6_finish.rpt").write_text(
        FINISH.format(slew="0", cap="0", fanout="0").replace("max slew violation count 0", "")),
    "two cap counts": lambda r, l, x: (r / "6_finish.rpt").write_text(
        FINISH.format(slew="0", cap="0", fanout="0") + "max cap violation count 0\n"),
    "garbled fanout count": lambda r, l, x: (r / "6_finish.rpt").write_text(
        FINISH.format(slew="0", cap="0", fanout="-1")),
    "garbled drc": lambda r, l, x: (r / "6_drc_count.rpt").write_text("grep: no such file\n"),
    "empty drc": lambda r, l, x: (r / "6_drc_count.rpt").write_text(""),
    "unconstrained endpoint": lambda r, l, x: (r / "derated_fast.log").write_text(
        "Warning: There is 1 unconstrained endpoint.\n  div_reset\n" + (r / "derated_fast.log").read_text()),
    "unclocked register": lambda r, l, x: (r / "derated_slow.log").write_text(
        (r / "derated_slow.log").read_text() + "Warning: There is 1 unclocked register/latch.\n  _123_\n"),
    "no netlist": lambda r, l, x: (x / "6_final.v").unlink(),
    "empty netlist": lambda r, l, x: (x / "6_final.v").write_text("module pll_control ();\nendmodule\n"),
}


@pytest.mark.parametrize("damage", list(DAMAGE))
def test_missing_or_garbled_reports_fail(tmp_path, damage):
    DAMAGE[damage](*write_flow(tmp_path))
    with pytest.raises(ReportError):
        flow_figures(tmp_path)


def test_gate_level_build_needs_its_files(tmp_path, monkeypatch):
    with pytest.raises(RtlError):
        build(tmp_path, netlist=tmp_path / "6_final.v")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RtlError):
        cell_models()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(RtlError):
        cell_models()
