import os
import sys
from pathlib import Path

from model.rtl_loop import COCOTB_TESTS, ROOT, RtlError, build, read_figures, run_module


def declared_cases(module):
    """(name, listed miss) for each cocotb test that a module defines, in order."""
    lines = (COCOTB_TESTS / f"{module}.py").read_text().splitlines()
    cases = []
    for previous, line in zip(lines, lines[1:]):
        decorator = previous.strip()
        if decorator in ("@cocotb.test()", "@cocotb.test(expect_fail=True)") and line.startswith("async def "):
            name = line.split("(")[0].removeprefix("async def ").strip()
            cases.append((name, decorator.endswith("(expect_fail=True)")))
    return cases


def expected_cases(module):
    """Names of the cocotb tests that a module defines."""
    return [name for name, _ in declared_cases(module)]


def listed_misses(module):
    """Tests that are known to fail. cocotb counts one as passed only when it fails an assertion."""
    return [name for name, missed in declared_cases(module) if missed]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    figures_path = folder / "logic_results.jsonl"
    figures_path.unlink(missing_ok=True)
    environment = {"LOGIC_RESULTS": str(figures_path)}

    try:
        runner = build(folder)
        cases = run_module(runner, folder, "logic_cases", extra_env=environment)
        reset = run_module(runner, folder, "reset_check", extra_env=environment)
        figures = read_figures(figures_path)
    except RtlError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    missing = [name for name in expected_cases("logic_cases") if name not in cases]
    missing += [name for name in expected_cases("reset_check") if name not in reset]
    unknown = [record["unknown_outputs"] for record in figures if record["case"] == "reset"]
    if missing or len(unknown) != 1:
        print(f"logic bench: not run: {', '.join(missing) or 'the reset count'}", file=sys.stderr)
        return 1

    failed = [name for name, passed in {**cases, **reset}.items() if not passed]
    for name in failed:
        print(f"failed case: {name}", file=sys.stderr)
    misses = [name for name in listed_misses("logic_cases") if cases.get(name)]
    for name in misses:
        print(f"listed miss, failed as known: {name}", file=sys.stderr)

    for record in figures:
        for key, value in record.items():
            if key.endswith("_us"):
                print(f"{record['case']}_{key} = {value:.4g}")
    print(f"cases = {len(cases) + len(reset)}")
    print(f"failures = {len(failed)}")
    print(f"listed_misses = {len(misses)}")
    print(f"unknown_outputs = {unknown[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
