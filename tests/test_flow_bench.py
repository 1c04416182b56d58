import pytest

from benches.flow_bench import STAGE, ReportError, flow_figures
from model.rtl_loop import RtlError, build, cell_models

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 280.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = {final}.
[INFO DRT-0267] cpu time = 00:00:09, elapsed time = 00:00:07
[INFO DRT-0198] Complete detail routing.
"""
NETLIST = """module pll_control (ref_clk);
 input ref_clk;
 sky130_fd_sc_hd__dfrtp_1 \\state[0]$_DFF_PN0_  (.CLK(clknet_1_0_0_ref_clk));
 sky130_fd_sc_hd__clkbuf_16 clkbuf_0_ref_clk (.A(ref_clk), .X(clkbuf_0_ref_clk));
 sky130_fd_sc_hd__nor2_1 _123_ (.A(a), .B(b), .Y(y));
endmodule
"""


def timing_log(corner, setup, hold):
    return (f"worst slack max 0.55\nderated {corner} setup_slack_ns {setup}\n"
            f"derated {corner} hold_slack_ns {hold}\n")


def write_flow(work, slow=("0.4866", "0.3273"), fast=("1.4464", "0.1255"), final="0", drc="0\n"):
    reports, logs, results = (work / kind / STAGE for kind in ("reports", "logs", "results"))
    for folder in (reports, logs, results):
        folder.mkdir(parents=True, exist_ok=True)
    (reports / "derated_slow.log").write_text(timing_log("slow", *slow))
    (reports / "derated_fast.log").write_text(timing_log("fast", *fast))
    (logs / "5_2_route.log").write_text(ROUTE_LOG.format(final=final))
    (reports / "6_drc_count.rpt").write_text(drc)
    (results / "6_final.v").write_text(NETLIST)
    return reports, logs, results


def test_known_answer(tmp_path):
    write_flow(tmp_path, final="2", drc="3\n")
    figures = flow_figures(tmp_path)
    assert figures["setup_slack_ns"] == pytest.approx(0.4866)
    assert figures["hold_slack_ns"] == pytest.approx(0.1255)
    assert figures["setup_slack_fast_ns"] == pytest.approx(1.4464)
    assert figures["route_violations"] == 2 and figures["drc_violations"] == 3
    assert figures["violations"] == 5
    assert figures["cells"] == 3


@pytest.mark.parametrize("slow, fast, setup, hold", [
    (("0.5", "-0.2"), ("-0.1", "0.3"), -0.1, -0.2),
    (("-0.1", "0.3"), ("0.5", "-0.2"), -0.1, -0.2),
])
def test_worst_of_both_corners(tmp_path, slow, fast, setup, hold):
    write_flow(tmp_path, slow=slow, fast=fast)
    figures = flow_figures(tmp_path)
    assert figures["setup_slack_ns"] == pytest.approx(setup)
    assert figures["hold_slack_ns"] == pytest.approx(hold)


@pytest.mark.parametrize("damage", [
    "no fast timing", "garbled slack", "unconstrained slack", "two setup lines", "route unfinished",
    "no route count", "garbled drc", "empty drc", "no netlist", "empty netlist",
])
def test_missing_or_garbled_reports_fail(tmp_path, damage):
    reports, logs, results = write_flow(tmp_path)
    fast = reports / "derated_fast.log"
    if damage == "no fast timing":
        fast.unlink()
    elif damage == "garbled slack":
        fast.write_text(timing_log("fast", "1.44.64", "0.1255"))
    elif damage == "unconstrained slack":
        fast.write_text(timing_log("fast", "1e+30", "0.1255"))
    elif damage == "two setup lines":
        fast.write_text(timing_log("fast", "1.4", "0.1") + "derated fast setup_slack_ns 1.2\n")
    elif damage == "route unfinished":
        (logs / "5_2_route.log").write_text(ROUTE_LOG.format(final="0").replace("Complete", "Stopped"))
    elif damage == "no route count":
        (logs / "5_2_route.log").write_text("[INFO DRT-0198] Complete detail routing.\n")
    elif damage == "garbled drc":
        (reports / "6_drc_count.rpt").write_text("grep: no such file\n")
    elif damage == "empty drc":
        (reports / "6_drc_count.rpt").write_text("")
    elif damage == "no netlist":
        (results / "6_final.v").unlink()
    elif damage == "empty netlist":
        (results / "6_final.v").write_text("module pll_control ();\nendmodule\n")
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
