import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from benches.logic_bench import expected_cases
from model.rtl_loop import GATE_ENV, ROOT, RtlError, build, read_figures, run_module

SCRIPT = ROOT / "flow" / "run_flow.sh"
WORK = ROOT / "build" / "flow"
STAGE = Path("sky130hd") / "pll_control" / "base"
CORNERS = ("slow", "fast")
GATE_MODULES = ("logic_cases", "reset_check")


class ReportError(RuntimeError):
    pass


def report_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no report at {path}")
    return path.read_text()


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what} is not a number: {text!r}") from None
    # OpenSTA gives an unconstrained design a slack of about 1e30
    if not math.isfinite(value) or abs(value) > 1e6:
        raise ReportError(f"{what} is out of range: {text}")
    return value


def count(text, what):
    if not re.fullmatch(r"\d+", text):
        raise ReportError(f"{what} is not a count: {text!r}")
    return int(text)


def derated_slacks(text, corner):
    """Setup and hold slack in ns from one corner's derated timing log."""
    slacks = []
    for check in ("setup", "hold"):
        found = re.findall(rf"^derated {corner} {check}_slack_ns (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ReportError(f"{len(found)} {check} slack lines for the {corner} corner")
        slacks.append(number(found[0], f"{corner} {check} slack"))
    return tuple(slacks)


def route_violations(text):
    """Violations left after the detailed router's last pass."""
    if "[INFO DRT-0198] Complete detail routing." not in text:
        raise ReportError("detailed routing did not complete")
    found = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\S+)\.$", text, re.MULTILINE)
    if not found:
        raise ReportError("no violation count in the detailed route log")
    return count(found[-1], "detailed route violations")


def drc_violations(text):
    """Markers in the flow's KLayout DRC count."""
    return count(text.strip(), "DRC count")


def cell_count(netlist_text):
    """Instances in the routed netlist, where fill and tap cells are already left out."""
    cells = re.findall(r"^\s*sky130_fd_sc_hd__\w+\s+\S+\s*\(", netlist_text, re.MULTILINE)
    if not cells:
        raise ReportError("no cells in the routed netlist")
    return len(cells)


def flow_figures(work):
    """Figures of a finished flow under work, worst over the corners."""
    work = Path(work)
    reports, logs, results = (work / kind / STAGE for kind in ("reports", "logs", "results"))
    slacks = {corner: derated_slacks(report_text(reports / f"derated_{corner}.log"), corner)
              for corner in CORNERS}
    routed = route_violations(report_text(logs / "5_2_route.log"))
    checked = drc_violations(report_text(reports / "6_drc_count.rpt"))

    figures = {}
    for corner, (setup, hold) in slacks.items():
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold
    figures["setup_slack_ns"] = min(setup for setup, _ in slacks.values())
    figures["hold_slack_ns"] = min(hold for _, hold in slacks.values())
    figures["route_violations"] = routed
    figures["drc_violations"] = checked
    figures["violations"] = routed + checked
    figures["cells"] = cell_count(report_text(results / "6_final.v"))
    return figures


def gate_level(netlist, folder):
    """The logic bench's cases and reset test on the routed netlist."""
    folder = Path(folder)
    figures_path = folder / "gate_results.jsonl"
    figures_path.unlink(missing_ok=True)
    environment = {**GATE_ENV, "LOGIC_RESULTS": str(figures_path)}

    runner = build(folder, netlist=netlist)
    passed = {}
    for module in GATE_MODULES:
        passed.update(run_module(runner, folder, module, extra_env=environment))
    records = read_figures(figures_path)

    expected = [name for module in GATE_MODULES for name in expected_cases(module)]
    not_run = [name for name in expected if name not in passed]
    failed = [name for name, ok in passed.items() if not ok]
    unknown = [record["unknown_outputs"] for record in records if record["case"] == "reset"]
    if len(unknown) != 1:
        raise RtlError(f"{len(unknown)} reset counts in {figures_path}")
    return {"cases": len(passed), "failed": failed, "not_run": not_run, "unknown": unknown[0]}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow_bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "flow.log"

    started = time.monotonic()
    with log.open("w") as handle:
        run = subprocess.run([str(SCRIPT)], cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT,
                             env={**os.environ, "FLOW_WORK": str(WORK)})
    minutes = (time.monotonic() - started) / 60
    if run.returncode != 0:
        print("\n".join(log.read_text().splitlines()[-30:]), file=sys.stderr)
        print(f"flow bench: the flow stopped with exit {run.returncode}, see {log}", file=sys.stderr)
        return 1

    try:
        figures = flow_figures(WORK)
        gates = gate_level(WORK / "results" / STAGE / "6_final.v", folder / "gate")
    except (ReportError, RtlError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1

    # a case that did not run counts as failed
    for name in gates["not_run"]:
        print(f"not run at gate level: {name}", file=sys.stderr)
    for name in gates["failed"]:
        print(f"failed at gate level: {name}", file=sys.stderr)

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"flow_minutes = {minutes:.2f}")
    print(f"gate_cases = {gates['cases']}")
    print(f"gate_failures = {len(gates['failed']) + len(gates['not_run'])}")
    print(f"gate_unknown_outputs = {gates['unknown']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
