import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
INTEGRAL_DECK = ROOT / "benches" / "integral_pump.sp"
PUMP_DECK = ROOT / "benches" / "pump.sp"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def block(deck, label):
    """The lines of a deck's control section from the comment that starts with label to the next blank line."""
    lines = deck.read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith(f"* {label}")]
    assert len(starts) == 1, f"{deck.name}: {len(starts)} blocks labelled '{label}'"
    body = []
    for line in lines[starts[0]:]:
        if not line.strip():
            break
        body.append(line)
    return body


def run_control(tmp_path, lines):
    """Runs control lines in ngspice on a one-resistor circuit; the exit code and the printed figures."""
    deck = tmp_path / "block.sp"
    deck.write_text("\n".join(["block", "v1 a 0 1", "r1 a 0 1k", ".control", "op", *lines, ".endc", ".end", ""]))
    process = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60)
    figures = {}
    for line in process.stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return process.returncode, figures


def vector_lines(name, values):
    return [f"let {name} = 0 * vector({len(values)})"] + [f"let {name}[{k}] = {v}" for k, v in enumerate(values)]


MISMATCH_ECHO = ['echo "low = $&mismatch_low_max_pct"', 'echo "high = $&mismatch_high_max_pct"',
                 'echo "worst = $&mismatch_max_pct"']


def mismatch(tmp_path, up, down):
    lines = vector_lines("up_end", up) + vector_lines("dn_end", down)
    lines += block(INTEGRAL_DECK, "mismatch of up to down") + MISMATCH_ECHO
    return run_control(tmp_path, lines)


def test_mismatch_known_answer(tmp_path):
    # code 0 low end 10 against 9.5 (5.128 %), code 7 high end 16 against 17 (6.061 %)
    up = [8.0] * 16
    down = [8.0] * 16
    up[0], down[0] = 10.0, 9.5
    up[15], down[15] = 16.0, 17.0
    code, figures = mismatch(tmp_path, up, down)
    assert code == 0
    assert figures["low"] == pytest.approx(200 * 0.5 / 19.5, rel=1e-4)
    assert figures["high"] == pytest.approx(200 * 1.0 / 33.0, rel=1e-4)
    assert figures["worst"] == pytest.approx(200 * 1.0 / 33.0, rel=1e-4)


@pytest.mark.parametrize("worst_index", [1, 13])
def test_mismatch_worst_in_either_order(tmp_path, worst_index):
    # indices 1 and 13 are high-end entries; the other high-end entry holds a smaller mismatch
    other = 13 if worst_index == 1 else 1
    up = [4.0] * 16
    down = [4.0] * 16
    up[worst_index], down[worst_index] = 4.0, 4.4
    up[other], down[other] = 4.1, 4.0
    code, figures = mismatch(tmp_path, up, down)
    assert code == 0
    assert figures["high"] == pytest.approx(200 * 0.4 / 8.4, rel=1e-4)
    assert figures["low"] == pytest.approx(0.0, abs=1e-9)


def test_mismatch_sign_does_not_matter(tmp_path):
    up = [6.0] * 16
    down = [6.0] * 16
    up[4], down[4] = 6.3, 6.0
    up[6], down[6] = 6.0, 6.3
    code, figures = mismatch(tmp_path, up, down)
    assert code == 0
    assert figures["low"] == pytest.approx(200 * 0.3 / 12.3, rel=1e-4)


def test_mismatch_missing_current_fails(tmp_path):
    up = [5.0] * 16
    down = [5.0] * 16
    down[9] = 0.0
    code, figures = mismatch(tmp_path, up, down)
    assert code != 0
    assert "worst" not in figures


def reach(tmp_path, frequencies_mhz, target_mhz=600.0):
    lines = vector_lines("frequencies", [f * 1e6 for f in frequencies_mhz])
    lines += [f"let target = {target_mhz * 1e6}", "let band = vector(2)", "let band[0] = 3",
              "let levels = vector(4)", "let levels[0] = 0.475", "let levels[3] = 1.14"]
    lines += block(PUMP_DECK, "a target outside the window") + ['echo "reached = 1"']
    return run_control(tmp_path, lines)


def test_target_inside_the_window_goes_on(tmp_path):
    code, figures = reach(tmp_path, [450.0, 530.0, 610.0, 690.0])
    assert code == 0
    assert figures.get("reached") == 1


@pytest.mark.parametrize("frequencies", [[300.0, 400.0, 500.0, 571.2], [610.0, 700.0, 800.0, 900.0]])
def test_target_outside_the_window_ends_the_run(tmp_path, frequencies):
    code, figures = reach(tmp_path, frequencies)
    assert code != 0
    assert "reached" not in figures
