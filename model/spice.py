import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

FAILURE_PATTERNS = (
    "error",
    "timestep too small",
    "simulation(s) aborted",
    "singular matrix",
    "no such vector",
    "could not find",
)

FIGURE_LINE = re.compile(r"^\w+ = [-+0-9.e]+$")


class SimulationError(RuntimeError):
    pass


def strip_subcircuits(netlist, names):
    """The netlist text without the .subckt definitions of names."""
    names = {name.lower() for name in names}
    kept = []
    skipping = False
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() in names:
            skipping = True
            continue
        if skipping:
            if words and words[0].lower() == ".ends":
                skipping = False
            continue
        kept.append(line)
    if skipping:
        raise SimulationError("unterminated .subckt in the netlist")
    return "\n".join(kept) + "\n"


def defined_subcircuits(netlist):
    return {match.group(1).lower() for match in re.finditer(r"^\s*\.subckt\s+(\S+)", netlist, re.I | re.M)}


def logical_lines(netlist):
    """Lines with comments removed and continuations joined."""
    lines = []
    for raw in netlist.splitlines():
        line = re.split(r"\s[$;]|^[*]", raw, maxsplit=1)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip():
            lines.append(line)
    return lines


def count_mosfets(netlist):
    """A function giving the MOSFETs in a subcircuit, counted through the hierarchy."""
    bodies = {}
    current = None
    for line in logical_lines(netlist):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            bodies[current] = []
        elif head == ".ends":
            current = None
        elif current and head.startswith("x"):
            bodies[current].append(words)
    memo = {}

    def count(name):
        if name in memo:
            return memo[name]
        total = 0
        for words in bodies.get(name, []):
            targets = [word.lower() for word in words[1:] if "=" not in word]
            model = targets[-1] if targets else ""
            if re.match(r"sky130_fd_pr__[np]fet", model):
                total += 1
            elif model in bodies:
                total += count(model)
        memo[name] = total
        return total

    return count


def run_ngspice(deck, log):
    """Run one deck in batch mode; raise on any sign of a failed simulation.

    Returns the run's own user CPU seconds, read from its exit status, so that
    runs made side by side from threads each count only their own time.
    """
    with open(log, "w") as output:
        process = subprocess.Popen(
            ["ngspice", "-b", str(deck)],
            cwd=Path(deck).parent,
            stdout=output,
            stderr=subprocess.STDOUT,
            env={**os.environ, "OMP_NUM_THREADS": "1"},
        )
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    if process.returncode != 0:
        raise SimulationError(f"ngspice exited with {process.returncode}, see {log}")
    failure = failure_in(Path(log).read_text(errors="replace"))
    if failure:
        raise SimulationError(f"ngspice reported '{failure}', see {log}")
    return usage.ru_utime


def failure_in(text):
    """The first log line that shows a failed simulation, or None.

    A figure line (name = number) is skipped, because names such as
    restart_error_pct_0 hold the word error.
    """
    for line in text.lower().splitlines():
        if FIGURE_LINE.match(line.strip()):
            continue
        for pattern in FAILURE_PATTERNS:
            if pattern in line and "no error" not in line:
                return line.strip()
    return None


NETLIST_LABEL = re.compile(r"^\*\s*(\w+)(?:,\s*(.+?))?\s*$")


def netlist_sources(netlist):
    """{cell: None for its schematic, or how it was extracted} from the labels that head each cell of a bench netlist.

    signoff writes '* pll_bias' above a schematic and '* pll_oscillator,
    extracted by Magic' above a drawn cell, before the cell's subcircuits.
    """
    defined = defined_subcircuits(netlist)
    sources, labelled = {}, False
    for line in netlist.splitlines():
        match = NETLIST_LABEL.match(line.strip())
        if match and match.group(1).lower() in defined:
            sources[match.group(1).lower()] = match.group(2)
            labelled = True
        elif re.match(r"^\s*\.subckt\s", line, re.I) and not labelled:
            raise SimulationError(f"no cell label above '{line.strip()}' in the netlist")
    if not sources:
        raise SimulationError("the netlist labels no cell")
    return sources


def describe_sources(sources):
    """'the schematic', or the drawn cells by name and the schematic of the rest."""
    drawn = sorted(cell for cell, how in sources.items() if how)
    if not drawn:
        return "on the schematic"
    parts = [f"{cell} {sources[cell]}" for cell in drawn]
    rest = "every other cell" if len(drawn) < len(sources) else None
    text = " and ".join(parts)
    return f"on {text} and the schematic of {rest}" if rest else f"on {text}"
