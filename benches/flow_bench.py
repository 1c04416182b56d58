import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from benches.logic_bench import expected_cases, listed_misses
from model.rtl_loop import GATE_ENV, ROOT, RtlError, build, read_figures, run_module

SCRIPT = ROOT / "flow" / "run_flow.sh"
WORK = ROOT / "build" / "flow"
STAGE = Path("sky130hd") / "pll_control" / "base"
CORNERS = ("slow", "fast")
GATE_MODULES = ("logic_cases", "reset_check")
RELEASE_PORTS = ("div_reset", "hold_n", "pump_enable")
HALF_PERIOD_NS = 26.667 / 2
DRV_KINDS = (("slew", "slew"), ("capacitance", "cap"), ("fanout", "fanout"))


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
    # check_setup only warns of an unconstrained endpoint or an unclocked register,
    # and the slack leaves such paths out
    warnings = re.findall(r"^Warning.*$", text, re.MULTILINE)
    if warnings:
        raise ReportError(f"{len(warnings)} warnings in the {corner} timing log, the first: {warnings[0]}")
    slacks = []
    for check in ("setup", "hold"):
        found = re.findall(rf"^derated {corner} {check}_slack_ns (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ReportError(f"{len(found)} {check} slack lines for the {corner} corner")
        slacks.append(number(found[0], f"{corner} {check} slack"))
    return tuple(slacks)


def release_delays(text, corner):
    """Delay in ns from the launching reference edge to each bounded port, at one corner."""
    delays = {}
    for port in RELEASE_PORTS:
        found = re.findall(rf"^derated {corner} release_delay_ns {port} (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ReportError(f"{len(found)} release delay lines for {port} at the {corner} corner")
        delay = number(found[0], f"{corner} release delay of {port}")
        # measured from the wrong edge it would come out past the half period
        if not 0 < delay < HALF_PERIOD_NS:
            raise ReportError(f"{corner} release delay of {port} is {delay} ns, not within half a period")
        delays[port] = delay
    return delays


def drv_violations(text):
    """Slew, capacitance and fanout violations in the flow's final report, both corners loaded."""
    counts = {}
    for kind, word in DRV_KINDS:
        found = re.findall(rf"^max {word} violation count (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ReportError(f"{len(found)} {kind} violation counts in the final report")
        counts[kind] = count(found[0], f"{kind} violations")
    return counts


def antenna_violations(text):
    """Nets that break the antenna rule in the check after detailed routing."""
    marker = "[INFO DRT-0198] Complete detail routing."
    if marker not in text:
        raise ReportError("detailed routing did not complete")
    after = text[text.index(marker):]
    found = re.findall(r"\[INFO ANT-0002\] Found (\S+) net violations\.$", after, re.MULTILINE)
    if not found:
        raise ReportError("no antenna check after detailed routing")
    return count(found[-1], "antenna violations")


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
    timing = {corner: report_text(reports / f"derated_{corner}.log") for corner in CORNERS}
    slacks = {corner: derated_slacks(text, corner) for corner, text in timing.items()}
    releases = {corner: release_delays(text, corner) for corner, text in timing.items()}
    route_log = report_text(logs / "5_2_route.log")
    violations = {"route": route_violations(route_log),
                  "drc": drc_violations(report_text(reports / "6_drc_count.rpt")),
                  "antenna": antenna_violations(route_log),
                  **drv_violations(report_text(reports / "6_finish.rpt"))}

    figures = {}
    for corner, (setup, hold) in slacks.items():
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold
    figures["setup_slack_ns"] = min(setup for setup, _ in slacks.values())
    figures["hold_slack_ns"] = min(hold for _, hold in slacks.values())
    for corner, delays in releases.items():
        for port, delay in delays.items():
            figures[f"release_delay_{corner}_{port}_ns"] = delay
        figures[f"release_delay_{corner}_ns"] = max(delays.values())
    for kind, found in violations.items():
        figures[f"{kind}_violations"] = found
    figures["violations"] = sum(violations.values())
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
    misses = [name for name in listed_misses("logic_cases") if passed.get(name)]
    unknown = [record["unknown_outputs"] for record in records if record["case"] == "reset"]
    if len(unknown) != 1:
        raise RtlError(f"{len(unknown)} reset counts in {figures_path}")
    return {"cases": len(passed), "failed": failed, "not_run": not_run, "misses": misses,
            "unknown": unknown[0]}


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
    for name in gates["misses"]:
        print(f"listed miss at gate level, failed as known: {name}", file=sys.stderr)

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"flow_minutes = {minutes:.2f}")
    print(f"gate_cases = {gates['cases']}")
    print(f"gate_failures = {len(gates['failed']) + len(gates['not_run'])}")
    print(f"gate_listed_misses = {len(gates['misses'])}")
    print(f"gate_unknown_outputs = {gates['unknown']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
