""".noise decks of the oscillator and its feeding blocks, the device names that they probe and their output."""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .noise_shaping import REFERENCE_HZ, NoiseError
from .spice import SimulationError, logical_lines, run_ngspice
from .waveform import read_wrdata

NOISE_SWEEP = "dec 10 1k 1g"
LOAD_DEVICE = "xmp1"

CORE_NODES = ("outp", "outn", "sp", "sn")
BIAS_NODES = ("iin", "pbias")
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
