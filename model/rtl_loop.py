"""pll_control in Icarus under cocotb, closed around the per-cycle loop model."""

import json
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
COCOTB_TESTS = ROOT / "tests" / "cocotb"
TOP = "pll_control"
SEED = 11
RATIO_CODES = (0, 1, 2, 3, 4)

# the kit's functional cell models, flip-flops switching 1 ns after their edge
CELL_DEFINES = {"FUNCTIONAL": 1, "UNIT_DELAY": "#1"}
GATE_ENV = {"PLL_OUTPUT_SETTLE_PS": "2000"}


class RtlError(RuntimeError):
    pass


def sources():
    package = RTL / "pll_pkg.sv"
    others = sorted(path for path in RTL.glob("*.sv") if path != package)
    if not package.is_file() or not others:
        raise RtlError(f"RTL missing in {RTL}")
    return [package] + others


def cell_models():
    if not os.environ.get("PDK_ROOT"):
        raise RtlError("PDK_ROOT is not set, so the kit's cell models can't be found")
    folder = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    missing = [str(path) for path in models if not path.is_file()]
    if missing:
        raise RtlError(f"cell models missing: {', '.join(missing)}")
    return models


def build(folder, netlist=None):
    """Build the RTL, or with netlist a gate-level Verilog netlist on the kit's cell models."""
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if netlist is None:
        files, defines = sources(), {}
    else:
        netlist = Path(netlist).resolve()
        if not netlist.is_file():
            raise RtlError(f"no netlist at {netlist}")
        files, defines = cell_models() + [netlist], CELL_DEFINES
    runner = get_runner("icarus")
    try:
        runner.build(sources=files, hdl_toplevel=TOP, build_dir=folder / "sim_build",
                     build_args=["-g2012"], defines=defines, timescale=("1ps", "1ps"),
                     always=True, log_file=folder / "build.log")
    except (SystemExit, Exception) as error:
        raise RtlError(f"{netlist or 'the RTL'} did not build: {error}") from None
    return runner


def run_module(runner, folder, module, testcase=None, extra_env=None):
    """Run one cocotb module of tests/cocotb; returns {test name: passed}."""
    folder = Path(folder).resolve()
    results = folder / f"{module}.xml"
    results.unlink(missing_ok=True)

    # the runner hands this process's path to the simulator's Python
    for path in (str(ROOT), str(COCOTB_TESTS)):
        if path not in sys.path:
            sys.path.insert(0, path)
    try:
        runner.test(test_module=module, hdl_toplevel=TOP, build_dir=folder / "sim_build",
                    test_dir=folder, results_xml=str(results), seed=SEED, testcase=testcase,
                    extra_env=extra_env or {}, log_file=folder / f"{module}.log")
    except (SystemExit, Exception) as error:
        raise RtlError(f"{module} did not run: {error}") from None
    return outcomes(results)


def outcomes(results):
    """{test name: passed} from a cocotb results file."""
    try:
        root = ElementTree.parse(results).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise RtlError(f"no readable results in {results}: {error}") from None
    passed = {}
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise RtlError(f"a test without a name in {results}")
        passed[name] = case.find("failure") is None and case.find("error") is None
    if not passed:
        raise RtlError(f"no test ran in {results}")
    return passed


def read_figures(path):
    """The figure records that the cocotb tests append, one JSON object a line."""
    path = Path(path)
    if not path.is_file():
        return []
    try:
        records = [json.loads(line) for line in path.read_text().splitlines()]
    except json.JSONDecodeError as error:
        raise RtlError(f"garbled figures in {path}: {error}") from None
    if any(not isinstance(record, dict) or "case" not in record for record in records):
        raise RtlError(f"a figure without its case in {path}")
    return records


def lock_times(parameters_json, folder, ratio_codes=RATIO_CODES, relock=True):
    """Cold lock in us per ratio N (reset release to the lock flag), and the relock
    in us per ratio after 50 us of standby (standby release to the first reference
    cycle from which the output stays within 1 % of N fref), empty without relock."""
    parameters_json = Path(parameters_json).resolve()
    if not parameters_json.is_file():
        raise RtlError(f"no parameter set at {parameters_json}")
    folder = Path(folder).resolve()
    figures_path = folder / "loop_times.jsonl"
    figures_path.unlink(missing_ok=True)

    runner = build(folder)
    cases = ("cold_lock", "relock") if relock else ("cold_lock",)
    tests = [f"cold_lock_time_{code}" for code in ratio_codes]
    if relock:
        tests += [f"relock_time_{code}" for code in ratio_codes]
    environment = {"LOGIC_RESULTS": str(figures_path), "PLL_PARAMETERS": str(parameters_json)}
    passed = run_module(runner, folder, "loop_times", testcase=tests, extra_env=environment)
    failed = [name for name in tests if not passed.get(name)]
    if failed:
        raise RtlError(f"loop_times: {', '.join(failed)} failed, see {folder / 'loop_times.log'}")

    figures = read_figures(figures_path)
    wanted = {8 + 2 * code for code in ratio_codes}
    times = {"relock": {}}
    for case, name in (("cold_lock", "lock_us"), ("relock", "relock_us")):
        if case not in cases:
            continue
        records = [record for record in figures if record["case"] == case]
        times[case] = {record["ratio"]: record[name] for record in records}
        if len(records) != len(wanted) or set(times[case]) != wanted:
            raise RtlError(f"loop_times left {case} figures at {sorted(times[case])}")
    return times["cold_lock"], times["relock"]
