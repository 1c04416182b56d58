"""Phase noise by source and integrated jitter of the PLL at 600 MHz.

ngspice has no periodic noise analysis and its devices are silent in transient,
so every spectrum here is an estimate built from .noise runs at frozen bias
points and from sensitivities that transient runs measure.
"""

import math
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .spice import SimulationError, logical_lines, run_ngspice
from .waveform import WaveformError, crossings, read_wrdata

OFFSETS_HZ = np.logspace(3, 8, 51)
NOISE_SWEEP = "dec 10 1k 1g"
REFERENCE_HZ = 37.5e6

START_S = 30e-9
NOMINAL_STOP_S = 70e-9
FIRST_STEP_S = 8e-12
STEPS_PER_CYCLE = 200

KICK_CHARGE_C = 2e-15
KICK_RAMP_S = 10e-12
KICK_SPACING = 3
# even phases, and more where the next switching event builds up
KICK_PHASES = tuple(sorted([(k + 0.5) / 16 for k in range(16)]
                           + [0.375, 0.4375, 0.453, 0.484, 0.875, 0.9375, 0.953, 0.984]))
FROZEN_POINTS = 48

CONTROL_STEP_V = 0.01
LOAD_STEP = 0.01
LOAD_DEVICE = "xmp1"

DIVIDER_STAGES = 6
ASSUMPTIONS = ("the reference is noiseless and arrives as a 0.5 ns edge (10 to 90 %) from 50 ohm, both datasheet "
               "conditions; the divider and detector are taken as eight stages like the detector's ref receiver "
               "(two receivers, six for the prescaler and counter), white and independent from edge to edge, "
               "a stage count that is estimated")

CORE_NODES = ("outp", "outn", "sp", "sn")
# the other side's isf is the kicked side's half a cycle later
KICKED_NODES = ("sp", "outp")
MIRRORED_NODES = {"sn": "sp", "outn": "outp"}
BIAS_NODES = ("iin", "pbias")
SUPPLIES = ("vdd", "vss")
OSCILLATOR = "xoscillator"

GROUPS = {
    "xoscillator": {
        "xmn0": "input mirror", "xmen1": "input mirror",
        "xmp0": "load gate", "xmn3": "load gate", "xmep1": "load gate",
        "xmn1": "sinks", "xmn2": "sinks",
        "xmp1": "loads", "xmp2": "loads",
        "xma": "pair", "xmb": "pair",
    },
    "xtransconductor": {
        "xmpref": "fixed current", "xrf": "fixed current", "xmnfast": "fixed current",
        "xmpfast": "fixed current", "xmpcap": "fixed current", "xmpfo": "fixed current",
        "xmpft": "fixed current", "xmpfinv": "fixed current", "xmnfinv": "fixed current",
        "xmngm": "gm path", "xrdeg": "gm path", "xmpgm": "gm path", "xmpgo": "gm path",
        "xmpgt": "gm path",
    },
}
DEFAULT_GROUPS = {
    "xoscillator": "oscillator other",
    "xtransconductor": "transconductor steering",
    "xbias": "bias",
    "xpump": "proportional pump idle",
    "xload_pump": "bias users, estimated",
    "xload_buffer": "bias users, estimated",
}

MOSFET_VECTOR = re.compile(r"^onoise\.m\.(?P<path>.+)\.m[^.]*(?P<flicker>\.1overf)?$")
RESISTOR_VECTOR = re.compile(r"^onoise_r\.(?P<path>.+)\.r[a-z]+(?P<flicker>_1overf)?$")
FIGURE_LINE = re.compile(r"^\s*([a-z_0-9]+) = (\S+)\s*$", re.M)


class NoiseError(ValueError):
    pass


# spectra

def relative_to_phase(relative, f0, sensitivity, frequency):
    """S_phi (rad^2/Hz) from a relative current noise (1/Hz) and dln(f)/dln(I)."""
    relative = np.asarray(relative, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    return (f0 * sensitivity) ** 2 * relative / frequency ** 2


def isf_white(isf, white, f0, frequency):
    """S_phi of a cyclostationary white current, isf (s/C) and white (A^2/Hz) sampled evenly over a cycle."""
    isf, white = _cycle_arrays(isf, white)
    frequency = np.asarray(frequency, dtype=float)
    return f0 ** 2 * np.mean(isf ** 2 * white) / frequency ** 2


def isf_flicker(isf, flicker, f0, frequency):
    """S_phi of a modulated flicker current, flicker (A^2/Hz) given as points by frequency.

    The noise is taken as fully correlated over the cycle and scaled by the
    square root of its local density, so only the cycle mean of isf times that
    root converts it.
    """
    isf = np.asarray(isf, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if flicker.shape != (isf.size, frequency.size):
        raise NoiseError(f"flicker has shape {flicker.shape}, ({isf.size}, {frequency.size}) expected")
    if np.any(flicker < 0) or not np.all(np.isfinite(flicker)):
        raise NoiseError("flicker density must be finite and not negative")
    mean = np.mean(isf[:, None] * np.sqrt(flicker), axis=0)
    return f0 ** 2 * mean ** 2 / frequency ** 2


def _cycle_arrays(isf, density):
    isf = np.asarray(isf, dtype=float)
    density = np.asarray(density, dtype=float)
    if isf.ndim != 1 or isf.shape != density.shape or isf.size < 4:
        raise NoiseError("isf and density must be equal arrays of at least four points")
    if not (np.all(np.isfinite(isf)) and np.all(np.isfinite(density))) or np.any(density < 0):
        raise NoiseError("isf and density must be finite, density not negative")
    return isf, density


def periodic_interpolation(phases, values, grid):
    """Values at grid phases (0 to 1) by linear interpolation around the cycle."""
    phases = np.mod(np.asarray(phases, dtype=float), 1.0)
    values = np.asarray(values, dtype=float)
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    if phases.size < 4 or np.any(np.diff(phases) <= 0):
        raise NoiseError("at least four distinct phases are needed")
    phases = np.concatenate([phases[-1:] - 1, phases, phases[:1] + 1])
    values = np.concatenate([values[-1:], values, values[:1]])
    return np.interp(np.mod(grid, 1.0), phases, values)


def interpolate_spectrum(frequency, density, target):
    """Log-log interpolation of a density onto target frequencies inside its range."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    target = np.asarray(target, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise NoiseError("frequencies must ascend")
    if target.min() < frequency[0] * 0.999 or target.max() > frequency[-1] * 1.001:
        raise NoiseError("target frequencies lie outside the analysis range")
    floor = np.maximum(density, 1e-300)
    return np.exp(np.interp(np.log(target), np.log(frequency), np.log(floor)))


# loop shaping and jitter

@dataclass
class Spectra:
    frequency_hz: np.ndarray
    by_source: dict
    note: str = ""

    def total(self):
        return sum(self.by_source.values())


def closed_loop(sources, loop_gain, ratio):
    """Output S_phi by source with the loop closed.

    Oscillator sources are shaped by |1/(1+L)|^2 and input-referred sources by
    |N L/(1+L)|^2, where loop_gain returns the complex L at each frequency.
    """
    frequency = np.asarray(sources.frequency_hz, dtype=float)
    gain = np.asarray(loop_gain(frequency), dtype=complex)
    if gain.shape != frequency.shape or not np.all(np.isfinite(gain)):
        raise NoiseError("the loop gain must be finite at every frequency")
    error = np.abs(1 / (1 + gain)) ** 2
    tracking = np.abs(ratio * gain / (1 + gain)) ** 2
    shaped = {}
    for name, density in sources.oscillator.items():
        shaped[name] = np.asarray(density, dtype=float) * error
    for name, density in sources.inputs.items():
        if name in shaped:
            raise NoiseError(f"source {name} is both an oscillator and an input source")
        shaped[name] = np.asarray(density, dtype=float) * tracking
    return Spectra(frequency, shaped, sources.note)


def integrate(frequency, density, low, high, points_per_decade=200):
    """Integral of a density from low to high, log-log interpolated between its points."""
    if not np.any(density):
        return 0.0
    grid = np.logspace(math.log10(low), math.log10(high),
                       int(points_per_decade * math.log10(high / low)) + 1)
    values = interpolate_spectrum(frequency, density, grid)
    return np.trapezoid(values, grid)


def jitter_s(spectra, f0, low=10e3, high=15e6):
    """rms jitter in seconds of the total S_phi integrated from low to high."""
    if not spectra.by_source:
        raise NoiseError("no source to integrate")
    total = spectra.total()
    if not np.all(np.isfinite(total)) or np.any(total < 0):
        raise NoiseError("the total spectrum must be finite and not negative")
    return math.sqrt(integrate(spectra.frequency_hz, total, low, high)) / (2 * math.pi * f0)


def jitter_by_source(spectra, f0, low=10e3, high=15e6):
    return {name: math.sqrt(integrate(spectra.frequency_hz, density, low, high)) / (2 * math.pi * f0)
            for name, density in spectra.by_source.items()}


def level_dbc(frequency, density, at):
    """Single-sideband L(at) in dBc/Hz of a one-sided S_phi."""
    value = interpolate_spectrum(frequency, density, [at])[0]
    return 10 * math.log10(value / 2)


def sampled_type2(gain=0.25, zero_fraction=0.25, reference_hz=REFERENCE_HZ):
    """L(f) of a sampled type-II loop: proportional gain a cycle, integral zero at a fraction of crossover.

    The proportional correction of one comparison lands on the next edge, so
    both paths carry one cycle of delay.
    """
    integral = gain * zero_fraction

    def loop_gain(frequency):
        z = np.exp(2j * np.pi * np.asarray(frequency, dtype=float) / reference_hz)
        accumulate = 1 / (1 - 1 / z)
        return gain * accumulate / z * (1 + integral * accumulate)

    return loop_gain


# ngspice output

def read_raw(path):
    """Real vectors of an ASCII ngspice raw file, by name."""
    text = Path(path).read_text(errors="replace").splitlines()
    header = {}
    index = 0
    while index < len(text) and not text[index].startswith("Variables:"):
        key, _, value = text[index].partition(":")
        header[key.strip().lower()] = value.strip()
        index += 1
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise NoiseError(f"{path}: no variable or point count") from None
    if "complex" in header.get("flags", ""):
        raise NoiseError(f"{path}: complex data")
    names = []
    for line in text[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) < 2:
            raise NoiseError(f"{path}: garbled variable line '{line}'")
        names.append(fields[1])
    values_at = index + 1 + count
    if len(names) != count or values_at >= len(text) or not text[values_at].startswith("Values:"):
        raise NoiseError(f"{path}: no values section after {count} variables")
    numbers = []
    for line in text[values_at + 1:]:
        fields = line.split()
        if not fields:
            continue
        try:
            numbers.append(float(fields[-1]))
        except ValueError:
            raise NoiseError(f"{path}: garbled value line '{line}'") from None
    if len(numbers) != count * points or points < 2:
        raise NoiseError(f"{path}: {len(numbers)} values, {count * points} expected")
    data = np.array(numbers).reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise NoiseError(f"{path}: values that are not finite")
    return {name: data[:, column] for column, name in enumerate(names)}


def device_densities(vectors):
    """Total and flicker density (A^2/Hz or V^2/Hz) of each noisy device, keyed by instance path."""
    totals, flickers = {}, {}
    for name, values in vectors.items():
        match = MOSFET_VECTOR.match(name) or RESISTOR_VECTOR.match(name)
        if not match:
            continue
        target = flickers if match.group("flicker") else totals
        path = match.group("path")
        target[path] = target.get(path, 0) + np.asarray(values) ** 2
    if not totals:
        raise NoiseError("no device noise vectors (was the summary count given to .noise?)")
    return {path: (totals[path], flickers.get(path, np.zeros_like(totals[path]))) for path in totals}


def group_of(path):
    parts = path.lower().split(".")
    block = parts[0]
    if block not in DEFAULT_GROUPS:
        return "other"
    if len(parts) > 1 and parts[1] in GROUPS.get(block, {}):
        return GROUPS[block][parts[1]]
    return DEFAULT_GROUPS[block]


def parse_figures(log, names):
    found = {match.group(1): match.group(2) for match in FIGURE_LINE.finditer(Path(log).read_text(errors="replace"))}
    figures = {}
    for name in names:
        try:
            value = float(found[name])
        except (KeyError, ValueError):
            raise NoiseError(f"{log}: no figure {name}") from None
        if not math.isfinite(value):
            raise NoiseError(f"{log}: {name} is not finite")
        figures[name] = value
    return figures


# netlist

@dataclass
class Device:
    name: str
    nodes: list
    model: str

    @property
    def polarity(self):
        if "pfet" in self.model:
            return "p"
        if "nfet" in self.model:
            return "n"
        return ""


def subcircuit(netlist_text, name):
    """Devices of one subcircuit and its text, from a netlist."""
    lines, devices, inside = [], [], False
    for line in logical_lines(netlist_text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
            ports = [word.lower() for word in words[2:] if "=" not in word]
        elif inside and head == ".ends":
            lines.append(line)
            return ports, devices, lines
        if inside:
            lines.append(line)
            if head.startswith("x"):
                nodes = [word.lower() for word in words[1:] if "=" not in word]
                devices.append(Device(head, nodes[:-1], nodes[-1]))
    raise NoiseError(f"no complete subcircuit {name} in the netlist")


SCHEMATIC = Path(__file__).resolve().parents[1] / "spice" / "pll_oscillator.spice"
NAMED_DEVICES = ("xmn0", "xmp0", "xmp1", "xmp2", "xmn1", "xmn2", LOAD_DEVICE)
SUMMED = ("w", "nf", "ad", "as", "pd", "ps")


def _parameters(line):
    return {word.split("=", 1)[0].lower(): word.split("=", 1)[1] for word in line.split() if "=" in word}


def _match_key(device):
    model = re.sub(r"_\dp\d+$", "", device.model)
    if device.polarity:
        drain, gate, source, bulk = device.nodes[:4]
        return model, gate, frozenset((drain, source)), bulk
    if model.startswith("sky130_fd_pr__res"):
        return model, frozenset(device.nodes[:2])
    return None


def named_after_schematic(netlist_text, schematic_text):
    """The netlist with a drawn pll_oscillator's parallel units merged under the schematic's names.

    The noise decks probe devices by their schematic names, which an extracted
    netlist lacks. Units of one MOSFET (same model, gate, drain and source,
    bulk and length) become one device with the widths, finger counts and
    junction areas summed, shorted dummies are dropped, and a resistor takes
    the line of the one schematic resistor across the same nodes.
    Capacitors and everything else are kept as they are.
    """
    _, drawn, drawn_lines = subcircuit(netlist_text, "pll_oscillator")
    if all(name in {device.name for device in drawn} for name in NAMED_DEVICES):
        return netlist_text
    _, schematic, schematic_lines = subcircuit(schematic_text, "pll_oscillator")
    settings_of = {line.split()[0].lower(): _parameters(line) for line in schematic_lines[1:-1]}
    names, reference = {}, {}
    for device in schematic:
        key = _match_key(device)
        if key is not None:
            if key in names:
                raise NoiseError(f"{device.name} and {names[key]} of the schematic cannot be told apart")
            names[key] = device.name
            reference[device.name] = device

    groups, kept = {}, [drawn_lines[0]]
    for line in drawn_lines[1:-1]:
        words = line.split()
        if not words[0].lower().startswith("x"):
            kept.append(line)
            continue
        nodes = [word.lower() for word in words[1:] if "=" not in word]
        device = Device(words[0].lower(), nodes[:-1], nodes[-1])
        if device.polarity and len(set(device.nodes[:4])) == 1:
            continue
        key = _match_key(device)
        if key not in names:
            kept.append(line)
            continue
        groups.setdefault(key, []).append((device, _parameters(line)))

    for key, units in groups.items():
        name = names[key]
        device, first = units[0]
        if not device.polarity:
            # the kit's fixed-width resistors wrap the schematic's model, so the schematic's line serves
            if len(units) > 1:
                raise NoiseError(f"{len(units)} drawn resistors match {name}")
            schematic_settings = dict(settings_of[name], l=first.get("l", settings_of[name].get("l")))
            settings = " ".join(f"{item}={value}" for item, value in schematic_settings.items())
            kept.append(f"{name} {' '.join(reference[name].nodes)} {reference[name].model} {settings}")
            continue
        lengths = {float(parameters["l"]) for _, parameters in units}
        if len(lengths) > 1:
            raise NoiseError(f"the units of {name} differ in length")

        # drain and source as the schematic has them, so that currents keep their sign
        drain = reference[name].nodes[0]
        totals = dict.fromkeys(SUMMED, 0.0)
        for unit, parameters in units:
            swapped = unit.nodes[0] != drain
            for item in SUMMED:
                source_item = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(item, item) if swapped else item
                totals[item] += float(parameters.get(source_item, 1 if item == "nf" else 0))
        settings = " ".join(f"{item}={totals[item]:.6g}" for item in SUMMED)
        nodes = reference[name].nodes[:4]
        kept.append(f"{name} {' '.join(nodes)} {device.model} l={lengths.pop():g} {settings}")

    present = {names[key] for key in groups}
    missing = [name for name in NAMED_DEVICES if name not in present]
    if missing:
        raise NoiseError(f"the drawn oscillator has no units of {', '.join(missing)}")
    kept.append(drawn_lines[-1])

    out, inside = [], False
    for line in logical_lines(netlist_text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == "pll_oscillator":
            inside = True
            out.extend(kept)
        elif inside and head == ".ends":
            inside = False
        elif not inside:
            out.append(line)
    return "\n".join(out) + "\n"


def stepped_oscillator(lines, device, factor, name):
    """The oscillator's text under a new name, with one device's width scaled."""
    out, found = [], False
    for line in lines:
        words = line.split()
        if words[0].lower() in (".subckt", ".ends") and len(words) > 1:
            words[1] = name
        elif words[0].lower() == device:
            for index, word in enumerate(words):
                if word.lower().startswith("w="):
                    words[index] = f"w={float(word[2:]) * factor:.6g}"
                    found = True
        out.append(" ".join(words))
    if not found:
        raise NoiseError(f"no width on {device} in the oscillator")
    return "\n".join(out) + "\n"


# decks

def _levels(vdd, band):
    return {"band1": vdd * (band >> 1), "band0": vdd * (band & 1)}


def bench_lines(vdd, band, vctrl, oscillator="pll_oscillator", supply=None):
    """Bias, transconductor, oscillator, buffer and prescaler, as the tuning bench has them.

    supply, where given, is the value of the vdd source in place of a plain level.
    """
    levels = _levels(vdd, band)
    return [
        f"vsupply vdd 0 {supply or vdd}",
        "vground vss 0 0",
        "xbias iref_osc iref_pump iref_buf vpreset_low vpreset_mid vpreset_high vdd vss pll_bias",
        "xtransconductor vctrl iref_osc fast_settle enable iosc itrack vdd vss pll_transconductor",
        f"xoscillator iin band1 band0 enable outp outn vdd vss {oscillator}",
        "xbuffer outp outn enable iref_buf clk_out vdd vss pll_buffer",
        "xprescaler clk_out reset prescaled vdd vss pll_prescaler",
        "xload_pump iref_pump iref_pump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "xtrack_in itrack itrack vss vss sky130_fd_pr__nfet_01v8 w=64 l=3 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9",
        f"vcontrol vctrl_source 0 {vctrl:.6f}",
        "rcontrol vctrl_source vctrl 1k",
        "ccontrol vctrl 0 10p",
        f"vband1 band1_source 0 {levels['band1']}",
        f"vband0 band0_source 0 {levels['band0']}",
        "rband1 band1_source band1 1k",
        "rband0 band0_source band0 1k",
        "vfast fast_settle 0 0",
        f"venable enable_source 0 {vdd}",
        "renable enable_source enable 500",
        "vreset reset 0 0",
        "vsense iosc iin 0",
        "cwire_iin iin 0 15f",
        "cwire_iref_osc iref_osc 0 20f",
        "cwire_iref_buf iref_buf 0 20f",
        "cwire_clock clk_out 0 50f",
        "ccounter prescaled 0 20f",
        f".ic v(outp)={vdd - 0.1:.3f} v(outn)={vdd - 0.8:.3f}",
    ]


WAVES = ("v(outp)", "v(outn)", "v(xoscillator.sp)", "v(xoscillator.sn)", "v(iin)",
         "v(xoscillator.pbias)", "i(vsense)")
WAVE_NAMES = ("outp", "outn", "sp", "sn", "iin", "pbias", "current")


def _preamble(title, header, netlist):
    return [title, f".include {header}", f".include {netlist}"]


def write_transient(path, title, header, netlist, lines, stop, step, saved=WAVES):
    deck = _preamble(title, header, netlist) + lines + [
        ".save " + " ".join(saved),
        ".options sparse method=trap",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
        f"wrdata {path.with_suffix('.txt').name} " + " ".join(saved),
        ".endc",
        ".end",
    ]
    path.write_text("\n".join(deck) + "\n")


def kick_lines(kicks):
    """One pwl current source a node, each kick a triangle of KICK_CHARGE_C."""
    lines = []
    for node in KICKED_NODES:
        times = [start for target, start, _ in kicks if target == node]
        if not times:
            continue
        target = node if node in ("outp", "outn") else f"{OSCILLATOR}.{node}"
        lines.append(f"ikick_{node} 0 {target} pwl(0 0")
        peak = KICK_CHARGE_C / KICK_RAMP_S
        for start in times:
            lines.append(f"+ {start:.9e} 0 {start + KICK_RAMP_S:.9e} {{kick * {peak:.6e}}} "
                         f"{start + 2 * KICK_RAMP_S:.9e} 0")
        lines.append("+ )")
    return lines


def setup_problem(log_text):
    """Why a run's log shows the wrong solver or no hsa compatibility mode, or an empty string."""
    text = log_text.lower()
    if "using klu" in text or "using sparse" not in text:
        return "the deck did not run on the sparse solver, and KLU breaks .noise"
    modes = [line for line in text.splitlines() if "compatibility modes selected" in line]
    if not modes or not all("hs" in line.split(":", 1)[1].split() for line in modes):
        return "ngbehavior=hsa is not set, so nf and w are read differently from the kit's .spiceinit"
    return ""


@dataclass
class Run:
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    cpu_s: float = 0.0
    decks: dict = field(default_factory=dict)

    def ngspice(self, deck):
        log = deck.with_suffix(".log")
        seconds = run_ngspice(deck, log)
        self.cpu_s += seconds
        self.decks[deck.stem] = round(seconds, 1)
        problem = setup_problem(log.read_text(errors="replace"))
        if problem:
            raise SimulationError(f"{log}: {problem}")
        return log


# transient measurements

@dataclass
class Waveform:
    time: np.ndarray
    waves: dict

    @classmethod
    def load(cls, path, stop, names=WAVE_NAMES):
        columns = read_wrdata(path)
        values = list(columns.values())
        if len(values) != len(names) + 1:
            raise WaveformError(f"{path}: {len(values)} columns, {len(names) + 1} expected")
        time_axis = values[0]
        if time_axis[-1] < stop * 0.999:
            raise WaveformError(f"{path}: the run stopped at {time_axis[-1]:.4g} s")
        return cls(time_axis, dict(zip(names, values[1:])))

    def edges(self, rising=True):
        return crossings(self.time, self.waves["outp"] - self.waves["outn"], 0.0, rising)


def oscillation(wave, start=START_S):
    """Frequency, mean input current and rising edges after start."""
    rising = wave.edges()
    rising = rising[rising > start]
    if rising.size < 8:
        raise WaveformError(f"{rising.size} rising edges after {start:.3g} s, at least 8 needed")
    period = (rising[-1] - rising[0]) / (rising.size - 1)
    inside = (wave.time >= rising[0]) & (wave.time <= rising[-1])
    current = np.trapezoid(wave.waves["current"][inside], wave.time[inside]) / (rising[-1] - rising[0])
    if current <= 0:
        raise WaveformError("the oscillator draws no input current")
    return 1 / period, current, rising


def duty(wave, rising):
    """Mean phase of the falling drain crossing within the cycle."""
    falling = wave.edges(False)
    phases = []
    for first, second in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > first) & (falling < second)]
        if inside.size != 1:
            raise WaveformError(f"{inside.size} falling crossings in the cycle at {first:.6g} s")
        phases.append((inside[0] - first) / (second - first))
    return float(np.mean(phases))


def kick_schedule(reference_edge, period):
    """(node, start, nominal phase) of every kick, KICK_SPACING cycles apart, one spare cycle between nodes."""
    kicks, slot = [], 1
    for node in KICKED_NODES:
        for phase in KICK_PHASES:
            start = reference_edge + (slot * KICK_SPACING + phase) * period - KICK_RAMP_S
            kicks.append((node, start, phase))
            slot += 1
        slot += 1
    return kicks


def _both_edges(wave):
    return np.sort(np.concatenate([wave.edges(), wave.edges(False)]))


def _kick_windows(edges, centre):
    """Indices of the two edges before a kick and of the two in the third cycle after it."""
    first = int(np.searchsorted(edges, centre))
    if first < 2 or first + 6 > edges.size:
        raise WaveformError(f"kick at {centre:.6g} s lies too near the ends of the run")
    return slice(first - 2, first), slice(first + 4, first + 6)


def _paired(first, second):
    """Edges of two kicked runs, pair by pair.

    The kicks move the last edge by a few picoseconds, so a run may end just
    after an edge that the other run has not reached. One unpaired edge at the
    end is dropped; more, or pairs further apart than a quarter cycle, fail.
    """
    count = min(first.size, second.size)
    if abs(first.size - second.size) > 1 or count < 2:
        raise WaveformError("the kicked runs differ in their edge counts")
    first, second = first[:count], second[:count]
    spacing = np.median(np.diff(first))
    if np.max(np.abs(first - second)) > spacing / 4:
        raise WaveformError("the kicked runs' edges do not pair up")
    return first, second


def isf_from_kicks(plus, minus, kicks, charge=KICK_CHARGE_C):
    """Edge delay per unit charge (s/C) and the measured phase of every kick.

    Each kick's delay is the mean shift of the two edges in the third cycle
    after it less that of the two edges before it, taken as half the
    difference of a run with positive kicks and one with negative kicks.
    """
    edges_plus, edges_minus = _paired(_both_edges(plus), _both_edges(minus))
    rising_plus, rising_minus = _paired(plus.edges(), minus.edges())
    shift = (edges_plus - edges_minus) / 2
    mean_edges = (edges_plus + edges_minus) / 2
    rising = (rising_plus + rising_minus) / 2
    result = {node: ([], []) for node in KICKED_NODES}
    for node, start, _ in kicks:
        centre = start + KICK_RAMP_S
        before, after = _kick_windows(mean_edges, centre)
        last = rising[rising <= centre]
        following = rising[rising > centre]
        if last.size == 0 or following.size == 0:
            raise WaveformError(f"kick at {centre:.6g} s lies outside the run's edges")
        phase = (centre - last[-1]) / (following[0] - last[-1])
        result[node][0].append(phase)
        result[node][1].append((shift[after].mean() - shift[before].mean()) / charge)
    return {node: (np.array(phases), np.array(delays)) for node, (phases, delays) in result.items()}


def kick_nonlinearity(nominal, plus, minus, kicks):
    """Even part over odd part of the kick responses, for the kicks that the nominal run spans."""
    reference, edges_plus, edges_minus = _both_edges(nominal), _both_edges(plus), _both_edges(minus)
    count = min(reference.size, edges_plus.size, edges_minus.size)
    times = reference[:count]
    shifts = (edges_plus[:count] - times, edges_minus[:count] - times)
    even = odd = 0.0
    for _, start, _ in kicks:
        centre = start + KICK_RAMP_S
        if np.searchsorted(times, centre) + 6 > count:
            break
        before, after = _kick_windows(times, centre)
        plus_delay, minus_delay = (shift[after].mean() - shift[before].mean() for shift in shifts)
        even += abs(plus_delay + minus_delay) / 2
        odd += abs(plus_delay - minus_delay) / 2
    if odd == 0:
        raise WaveformError("no kick lies inside the nominal run")
    return even / odd


# frozen bias points

def _force_target(node):
    return node if node in ("outp", "outn", "iin") else f"{OSCILLATOR}.{node}"


def frozen_lines(vdd, band, values, whole_bench, alpha_code=None):
    """The oscillator with its core and bias nodes held by sources, optionally with its feeding blocks."""
    levels = _levels(vdd, band)
    lines = [
        f"vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "xoscillator iin band1 band0 enable outp outn vdd vss pll_oscillator",
        f"vband1 band1_source 0 {levels['band1']}",
        f"vband0 band0_source 0 {levels['band0']}",
        "rband1 band1_source band1 1k",
        "rband0 band0_source band0 1k",
        f"venable enable_source 0 {vdd}",
        "renable enable_source enable 500",
    ]
    for node in CORE_NODES + BIAS_NODES:
        lines.append(f"vforce_{node} {_force_target(node)} 0 dc {values[node]:.6f} ac 1")
        lines.append(f"hprobe_{node} probe_{node} 0 vforce_{node} 1")
    if whole_bench:
        if alpha_code not in range(4):
            raise NoiseError(f"alpha code {alpha_code} is not a code of the proportional pump")
        alpha = {"alpha1": vdd * (alpha_code >> 1), "alpha0": vdd * (alpha_code & 1)}
        lines += [
            "xbias iref_osc iref_pump iref_buf vpreset_low vpreset_mid vpreset_high vdd vss pll_bias",
            "xtransconductor vctrl iref_osc fast_settle enable iosc itrack vdd vss pll_transconductor",
            "xpump up upb dn dnb itrack alpha1 alpha0 enable iin vdd vss pll_proportional_pump",
            "xload_pump iref_pump iref_pump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
            "xload_buffer iref_buf iref_buf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74",
            f"vcontrol vctrl 0 {values['vctrl']:.6f}",
            "vfast fast_settle 0 0",
            "vsense iosc iin 0",
        ]
        for name, level in alpha.items():
            lines += [f"v{name} {name}_source 0 {level}", f"r{name} {name}_source {name} 1k"]
        for name, level in (("up", 0), ("upb", vdd), ("dn", 0), ("dnb", vdd)):
            lines += [f"v{name} {name}_source 0 {level}", f"r{name} {name}_source {name} 1k"]
    return lines


def _current(device, model):
    return f"@m.{OSCILLATOR}.{device}.m{model}[id]"


def _noise_block(probe, output, vectors=None):
    lines = [f"noise v(probe_{probe}) vforce_{probe} {NOISE_SWEEP} 1", "setplot previous"]
    if vectors is None:
        lines += ["set filetype=ascii", f"write {output}"]
    else:
        lines.append(f"wrdata {output} " + " ".join(vectors))
    return lines + ["destroy all"]


def write_deck(path, title, run, lines, control):
    deck = _preamble(title, run.header, run.netlist) + lines + [
        ".options sparse",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
    ] + control + [".endc", ".end"]
    path.write_text("\n".join(deck) + "\n")


def core_noise(run, band, samples, models):
    """Device densities at each core node's probe for every frozen point, and the mirror currents there."""
    names_deck = run.folder / "core_names.sp"
    write_deck(names_deck, "core noise vector names", run, frozen_lines(run.vdd, band, samples[0], False),
               _noise_block("outp", "core_names.raw"))
    run.ngspice(names_deck)
    vectors = [name for name in read_raw(run.folder / "core_names.raw")
               if (MOSFET_VECTOR.match(name) or RESISTOR_VECTOR.match(name))
               and name.split(".")[1 if name.startswith("onoise_r") else 2] == OSCILLATOR]
    if not vectors:
        raise NoiseError("no oscillator noise vectors in core_names.raw")

    watched = {name: _current(name, models[name]) for name in ("xmp1", "xmp2", "xmn1", "xmn2")}
    control = []
    for index, values in enumerate(samples):
        control += [f"alter vforce_{node} dc={values[node]:.6f}" for node in CORE_NODES + BIAS_NODES]
        for probe in CORE_NODES:
            control += _noise_block(probe, f"core_{index:02d}_{probe}.txt", vectors)
        control += ["op"]
        for name, vector in watched.items():
            control += [f"let current_{name} = abs({vector})", f'echo "current_{name}_{index:02d} = $&current_{name}"']
        control += ["destroy all"]
    deck = run.folder / "core_noise.sp"
    write_deck(deck, "oscillator core noise at frozen points", run,
               frozen_lines(run.vdd, band, samples[0], False), control)
    log = run.ngspice(deck)

    densities = []
    for index in range(len(samples)):
        point = {}
        for probe in CORE_NODES:
            columns = read_wrdata(run.folder / f"core_{index:02d}_{probe}.txt")
            frequency = next(iter(columns.values()))
            point[probe] = device_densities(columns)
        densities.append(point)
    names = [f"current_{name}_{index:02d}" for index in range(len(samples)) for name in watched]
    figures = parse_figures(log, names)
    currents = {name: np.array([figures[f"current_{name}_{index:02d}"] for index in range(len(samples))])
                for name in watched}
    return frequency, densities, currents


def bias_line_noise(run, band, values, models, alpha_code):
    """Device densities into the held iin and pbias nodes, with the pump idle and in overlap."""
    control = _noise_block("iin", "bias_iin.raw") + _noise_block("pbias", "bias_pbias.raw")
    control += ["op",
                f"let input_current = abs({_current('xmn0', models['xmn0'])})",
                f"let gate_current = abs({_current('xmp0', models['xmp0'])})",
                'echo "input_current = $&input_current"',
                'echo "gate_current = $&gate_current"',
                "destroy all",
                f"alter vup dc={run.vdd}", "alter vupb dc=0", f"alter vdn dc={run.vdd}", "alter vdnb dc=0"]
    control += _noise_block("iin", "bias_overlap.raw")
    deck = run.folder / "bias_noise.sp"
    write_deck(deck, "input and load gate noise of the oscillator", run,
               frozen_lines(run.vdd, band, values, True, alpha_code), control)
    log = run.ngspice(deck)
    result = {name: read_raw(run.folder / f"bias_{name}.raw") for name in ("iin", "pbias", "overlap")}
    return result, parse_figures(log, ("input_current", "gate_current"))


def receiver_lines(netlist_text):
    """The detector's ref receiver alone, the devices driven by ref and by its sense node, as a subcircuit."""
    _, devices, lines = subcircuit(netlist_text, "pll_detector")
    chosen = {device.name for device in devices if device.polarity and device.nodes[1] in ("ref", "ref_sense")}
    if len(chosen) < 2:
        raise NoiseError("no receiver on ref in pll_detector")
    body = [line for line in lines if line.split()[0].lower() in chosen]
    return [".subckt noise_receiver ref ref_sense ref_clock vdd vss"] + body + [".ends noise_receiver"]


def receiver_jitter(run, netlist_text):
    """Timing noise of one edge of the detector's receiver, from .noise at its trip point over its slew.

    The flip-flops are left out because they have no defined dc state at the
    trip point. Their clock gates are an estimated 5 fF on ref_clock.
    """
    half = run.vdd / 2
    period = 1 / REFERENCE_HZ
    lines = receiver_lines(netlist_text) + [
        f"vsupply vdd 0 {run.vdd}",
        "vground vss 0 0",
        "xtrip ref_dc sense_dc clock_dc vdd vss noise_receiver",
        "xedge ref_edge sense_edge clock_edge vdd vss noise_receiver",
        f"vreference ref_dc 0 dc {half} ac 1",
        f"vpulse ref_source 0 pulse(0 {run.vdd} 1n 0.625n 0.625n {period / 2:.4e} {period:.4e})",
        "rsource ref_source ref_edge 50",
        "cclock_dc clock_dc 0 5f",
        "cclock_edge clock_edge 0 5f",
    ]
    control = [
        f"dc vreference 0 {run.vdd} 1m",
        f"meas dc trip_v when v(sense_dc)={half}",
        'echo "trip_v = $&trip_v"',
        "set trip = $&trip_v",
        "alter vreference dc=$trip",
        "noise v(sense_dc) vreference dec 10 1k 100g",
        'echo "stage_noise_v = $&onoise_total"',
        "tran 1p 4n 0 2p",
        f"meas tran cross_s when v(sense_edge)={half} fall=1",
        "let slope = deriv(v(sense_edge))",
        "meas tran slope_v_per_s find slope at=cross_s",
        "let slew = abs(slope_v_per_s)",
        'echo "slew_v_per_s = $&slew"',
    ]
    deck = run.folder / "receiver_noise.sp"
    write_deck(deck, "detector receiver noise at its trip point", run, lines, control)
    figures = parse_figures(run.ngspice(deck), ("stage_noise_v", "trip_v", "slew_v_per_s"))
    if figures["slew_v_per_s"] <= 0:
        raise NoiseError("the receiver does not switch")
    return figures["stage_noise_v"] / figures["slew_v_per_s"], figures


# characterisation

@dataclass
class Characterisation:
    frequency_hz: np.ndarray
    oscillator: dict
    inputs: dict
    operating_point: dict
    note: str = ""


def _transient(run, name, lines, stop, step, drains_only=False):
    deck = run.folder / f"{name}.sp"
    saved, names = (WAVES[:2], WAVE_NAMES[:2]) if drains_only else (WAVES, WAVE_NAMES)
    write_transient(deck, name, run.header, run.netlist, lines, stop, step, saved)
    run.ngspice(deck)
    return Waveform.load(deck.with_suffix(".txt"), stop, names)


def _add(target, name, density):
    target[name] = target.get(name, 0) + density


def characterise(header, netlist, folder, vdd, band, vctrl_v, alpha_code, overlap_s):
    """Open-loop S_phi (rad^2/Hz) at the output by source over OFFSETS_HZ, at one band and control voltage.

    The proportional pump runs at alpha_code, and its overlap noise lasts
    overlap_s a reference cycle. Oscillator sources are referred to the output,
    the reference and the divider to the reference input. Every figure is an
    estimate from .noise at frozen bias points and the impulse sensitivity of
    charge kicks.
    """
    if not 1e-12 <= overlap_s <= 2e-9:
        raise NoiseError(f"an overlap of {overlap_s:g} s is not credible")
    started = time.process_time()
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    for item in (header, netlist):
        if not item.is_file():
            raise NoiseError(f"{item} is missing")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    text = netlist.read_text()
    named = named_after_schematic(text, SCHEMATIC.read_text())
    if named != text:
        netlist = folder / "cells_named.spice"
        netlist.write_text(named)
    run = Run(header, netlist, folder, vdd)
    _, devices, oscillator_text = subcircuit(netlist.read_text(), "pll_oscillator")
    models = {device.name: device.model for device in devices}
    named = {device.name for device in devices}
    for needed in ("xmn0", "xmp0", "xmp1", "xmp2", "xmn1", "xmn2", LOAD_DEVICE):
        if needed not in named:
            raise NoiseError(f"the oscillator has no device {needed}")
    inner = {node for device in devices for node in device.nodes}
    for node in CORE_NODES + BIAS_NODES:
        if node not in inner:
            raise NoiseError(f"the oscillator has no node {node}")

    # frequency, input gain and swing gain
    nominal = _transient(run, "nominal", bench_lines(vdd, band, vctrl_v), NOMINAL_STOP_S, FIRST_STEP_S)
    f0, input_current, rising = oscillation(nominal)
    raised = _transient(run, "control_step", bench_lines(vdd, band, vctrl_v + CONTROL_STEP_V),
                        NOMINAL_STOP_S, FIRST_STEP_S)
    f_raised, current_raised, _ = oscillation(raised)
    k_input = math.log(f_raised / f0) / math.log(current_raised / input_current)
    stepped = stepped_oscillator(oscillator_text, LOAD_DEVICE, 1 + LOAD_STEP, "pll_oscillator_step")
    loaded = _transient(run, "load_step", bench_lines(vdd, band, vctrl_v, "pll_oscillator_step")
                        + stepped.splitlines(), NOMINAL_STOP_S, FIRST_STEP_S)
    f_loaded, _, _ = oscillation(loaded)
    swing_gain = (f_loaded / f0 - 1) / LOAD_STEP

    # impulse sensitivity
    period = 1 / f0
    step = min(FIRST_STEP_S, period / STEPS_PER_CYCLE)
    reference_edge = rising[0]
    kicks = kick_schedule(reference_edge, period)
    stop = kicks[-1][1] + (KICK_SPACING + 1) * period
    kicked = {}
    for sign, name in ((1, "kick_plus"), (-1, "kick_minus")):
        lines = bench_lines(vdd, band, vctrl_v) + kick_lines(kicks) + [f".param kick={sign}"]
        kicked[sign] = _transient(run, name, lines, stop, step, drains_only=True)
    isf = isf_from_kicks(kicked[1], kicked[-1], kicks)
    nonlinearity = kick_nonlinearity(nominal, kicked[1], kicked[-1], kicks)

    # frozen points over the last whole cycle of the nominal run
    grid = (np.arange(FROZEN_POINTS) + 0.5) / FROZEN_POINTS
    start, end = rising[-2], rising[-1]
    times = start + grid * (end - start)
    cycle = (nominal.time >= start) & (nominal.time <= end)
    samples, mean = [], {"vctrl": vctrl_v}
    for time_point in times:
        samples.append({node: float(np.interp(time_point, nominal.time, nominal.waves[node]))
                        for node in CORE_NODES + BIAS_NODES})
    for node in CORE_NODES + BIAS_NODES:
        mean[node] = float(np.trapezoid(nominal.waves[node][cycle], nominal.time[cycle]) / (end - start))
    half = duty(nominal, rising)
    node_isf = {node: periodic_interpolation(*isf[node], grid) for node in KICKED_NODES}
    node_isf.update({node: periodic_interpolation(*isf[side], grid - half) for node, side in MIRRORED_NODES.items()})
    node_isf.update({node: np.zeros(FROZEN_POINTS) for node in SUPPLIES})

    frequency, densities, currents = core_noise(run, band, samples, models)
    white_index = -1
    oscillator = {}
    for device in devices:
        path = f"{OSCILLATOR}.{device.name}"
        if device.polarity:
            channel = (device.nodes[0], device.nodes[2])
        elif device.model.startswith("sky130_fd_pr__res"):
            channel = (device.nodes[0], device.nodes[1])
        else:
            continue
        if set(channel) & set(BIAS_NODES):
            continue
        group = group_of(path)
        if set(channel) <= set(CORE_NODES + SUPPLIES) and device.polarity:
            probe = channel[0] if channel[0] in CORE_NODES else channel[1]
            drain, source = channel
            sign = 1 if device.polarity == "p" else -1
            weight = sign * (node_isf[drain] - node_isf[source])
            probes = [(probe, weight)]
        else:
            probes = [(node, node_isf[node]) for node in CORE_NODES]
        for probe, weight in probes:
            if any(path not in point[probe] for point in densities):
                raise NoiseError(f"no noise of {path} at the {probe} probe")
            total = np.array([point[probe][path][0] for point in densities])
            flicker = np.array([point[probe][path][1] for point in densities])
            white = np.maximum(total[:, white_index] - flicker[:, white_index], 0)
            flicker_at = np.array([interpolate_spectrum(frequency, row, OFFSETS_HZ) for row in flicker])
            _add(oscillator, group, isf_white(weight, white, f0, OFFSETS_HZ)
                 + isf_flicker(weight, flicker_at, f0, OFFSETS_HZ))

    # input current and load gate
    lines_noise, bias_figures = bias_line_noise(run, band, mean, models, alpha_code)
    overlap_duty = overlap_s * REFERENCE_HZ
    for name, sensitivity, current in (("iin", k_input, bias_figures["input_current"]),
                                       ("pbias", 2 * swing_gain, bias_figures["gate_current"]),
                                       ("overlap", k_input, bias_figures["input_current"])):
        vectors = lines_noise[name]
        for path, (total, _) in device_densities(vectors).items():
            group = group_of(path)
            if name == "overlap":
                if group != "proportional pump idle":
                    continue
                group, total = "proportional pump overlap", total * overlap_duty
            relative = interpolate_spectrum(vectors["frequency"], total, OFFSETS_HZ) / current ** 2
            _add(oscillator, group, relative_to_phase(relative, f0, sensitivity, OFFSETS_HZ))

    # inputs
    stage_s, receiver = receiver_jitter(run, netlist.read_text())
    edge_variance = (2 + DIVIDER_STAGES) * stage_s ** 2
    divider = np.full(OFFSETS_HZ.shape, (2 * math.pi * REFERENCE_HZ) ** 2 * 2 * edge_variance / REFERENCE_HZ)
    inputs = {"reference": np.zeros(OFFSETS_HZ.shape), "divider and detector": divider}

    load_isf = -np.mean(node_isf["outp"] * currents["xmp1"])
    input_isf = -np.mean(node_isf["outp"] * currents["xmp1"] + node_isf["outn"] * currents["xmp2"]
                         - node_isf["sp"] * currents["xmn1"] - node_isf["sn"] * currents["xmn2"])
    point = {
        "band": band, "vctrl_v": vctrl_v, "vdd_v": vdd, "f0_hz": f0, "input_current_a": input_current,
        "k_input": k_input, "k_input_isf": input_isf, "swing_gain": swing_gain, "swing_gain_isf": load_isf,
        "mirror_current_a": bias_figures["input_current"], "load_gate_current_a": bias_figures["gate_current"],
        "kick_charge_c": KICK_CHARGE_C, "kick_nonlinearity": nonlinearity, "duty": half,
        "isf_s_per_c": {node: (list(phases), list(delays)) for node, (phases, delays) in isf.items()},
        "alpha_code": alpha_code, "overlap_s": overlap_s, "overlap_duty": overlap_duty, "receiver_stage_s": stage_s, "receiver_trip_v": receiver["trip_v"],
        "divider_edge_s": math.sqrt(edge_variance), "cpu_s": run.cpu_s,
        "python_cpu_s": time.process_time() - started, "decks": run.decks,
    }
    note = f"estimate from .noise at frozen bias points and kick-measured sensitivities; {ASSUMPTIONS}"
    return Characterisation(OFFSETS_HZ.copy(), oscillator, inputs, point, note)


def preset_window(run):
    """The outer preset taps of the bench's own bias, from an operating point."""
    deck = run.folder / "preset_taps.sp"
    control = ["op"]
    for node in ("vpreset_low", "vpreset_high"):
        control += [f"let tap = v({node})", f'echo "{node}_v = $&tap"']
    write_deck(deck, "preset taps of the bias", run, bench_lines(run.vdd, 0, 0.5), control)
    figures = parse_figures(run.ngspice(deck), ("vpreset_low_v", "vpreset_high_v"))
    low, high = figures["vpreset_low_v"], figures["vpreset_high_v"]
    if not 0 < low < high < run.vdd:
        raise NoiseError(f"preset taps {low:.4f} and {high:.4f} V do not make a window")
    return low, high


def find_control(header, netlist, folder, vdd, target_hz, bands=(3, 2), runs=7, tolerance=2e-4):
    """Band and control voltage for target_hz, band 3 unless the target lies below its window.

    The window runs between the preset taps of the bench's own bias. A secant
    search from the window bottom and middle stops within tolerance and fails
    after the given number of runs or outside the window.
    """
    run = Run(Path(header).resolve(), Path(netlist).resolve(), Path(folder).resolve(), vdd)
    run.folder.mkdir(parents=True, exist_ok=True)
    window = preset_window(run)
    count = 0

    def frequency(band, vctrl):
        nonlocal count
        wave = _transient(run, f"find_{count}", bench_lines(vdd, band, vctrl), NOMINAL_STOP_S, FIRST_STEP_S)
        count += 1
        return oscillation(wave)[0]

    for band in bands:
        bottom = frequency(band, window[0])
        if bottom <= target_hz:
            break
    else:
        raise NoiseError(f"{target_hz:.4g} Hz lies below the window in every band tried")
    points = [(window[0], bottom)]
    vctrl = sum(window) / 2
    while count < runs:
        points.append((vctrl, frequency(band, vctrl)))
        if abs(points[-1][1] / target_hz - 1) < tolerance:
            return band, vctrl, run.cpu_s
        (v0, f0), (v1, f1) = points[-2:]
        if f1 == f0:
            raise NoiseError("the oscillator does not tune with vctrl")
        vctrl = v1 + (target_hz - f1) * (v1 - v0) / (f1 - f0)
        if not window[0] <= vctrl <= window[1]:
            raise NoiseError(f"{target_hz:.4g} Hz needs vctrl = {vctrl:.3f} V, outside the window in band {band}")
    raise NoiseError(f"no control voltage within {tolerance:g} of {target_hz:.4g} Hz in {runs} runs")
