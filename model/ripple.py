"""Periodic jitter at clk_out under a sine on vdd.

Supply transfer. A transient of the oscillator's blocks at the lock point, with
vdd = Vdd + A sin(w t), gives the clk_out rising edges t_n. They are fitted with

    t_n = t0 + n T + q n^2 + s sin(w t_n) + c cos(w t_n)

where q takes up the slow settling that is left. A late edge is a slow clock,
so with x(t) = s sin(w t) + c cos(w t) = Re((c - j s) exp(j w t)) the frequency
moves by df = -f0 dx/dt = Re(D exp(j w t)) with

    D = -j w f0 (c - j s)

and the supply gain is H = D / A in Hz/V, phase kept.

Below QUASI_STATIC_HZ a run spans up to ten microseconds, too long for the
steps that a fitted edge needs. There the oscillator follows its two inputs,
its rail and its input current, with no lag of its own, so

    H = Kv Hrail + Ki Hiin

where Hrail and Hiin are the ripple of the rail and of iin over A, fitted
from a run whose steps are coarse enough to leave the frequency wrong but the
currents right, Ki = df/diin is the tuning table's slope at the lock point and
Kv = df/drail at fixed iin comes from two short runs on a rail source. The
oscillator draws its rail current from its input current alone (three iin for
the load gate and six for the sinks) in every band, so these slow runs use
band 0 at the lock point's vctrl, whose edges are fewest.

Loop. The per-cycle equations of the sampled loop (zdomain) with the
disturbance added between reference edges t_k = k Tref:

    e_k     = x(t_k)
    u_k+1   = u_k + a e_k
    x(t)    = x(t_k) - g e_k - u_k+1 (t - t_k) / Tref - (1/f0) int_t_k^t df dt

for t_k < t <= t_k+1. g is the proportional and a the integral gain a cycle.
The periodic jitter is the peak-to-peak of x(t) over whole ripple periods
once the loop has settled.
"""

import math
from dataclasses import dataclass

import numpy as np

from .lockmeasure import mean_frequency
from .waveform import crossings, read_wrdata

# the specification's stated ripple
RIPPLE_PEAK_TO_PEAK_V = 0.020
RIPPLE_FREQUENCIES_HZ = (0.1e6, 0.3e6, 1e6, 2e6, 3e6, 5e6, 10e6, 20e6, 50e6)
# the two lowest run three and ten microseconds of the oscillator a corner, which the CI budget leaves out
CI_FREQUENCIES_HZ = tuple(f for f in RIPPLE_FREQUENCIES_HZ if f >= 1e6)
LOW_FREQUENCIES_HZ = tuple(f for f in RIPPLE_FREQUENCIES_HZ if f < 1e6)
JITTER_LIMIT_S = 20e-12

SETTLE_S = 150e-9
QUASI_STATIC_HZ = 1e6
SLOW_BAND = 0
COARSE_STEP_S = 100e-12
RAIL_STEP_V = 0.02
# 20 ps at 600 MHz; 50 steps a cycle moved the fitted gain by up to 14 %, 80 and more agreed within 0.5 %
STEPS_PER_CYCLE = 83
PARALLEL_RUNS = 2
MIN_SPAN_S = 120e-9
MIN_EDGES = 60
SUBSTEPS = 64
LOOP_SETTLE_CYCLES = 600
LOOP_SETTLE_PERIODS = 3
MEASURED_PERIODS = 2


class RippleError(ValueError):
    pass


@dataclass
class SupplyGain:
    ripple_hz: float
    gain_hz_per_v: complex
    f0_hz: float
    residual_s: float
    edges: int

    @property
    def magnitude_hz_per_v(self):
        return abs(self.gain_hz_per_v)


def span_s(ripple_hz, output_hz=600e6):
    """Fitted span of a run: one ripple period, at least MIN_SPAN_S, and room for a fifth more than MIN_EDGES
    clock edges."""
    return max(1.0 / ripple_hz, MIN_SPAN_S, 1.2 * MIN_EDGES / output_hz)


def run_stop_s(ripple_hz, output_hz=600e6):
    """End of a run: the settling, the span and a margin of edges, so that the fitted edges span the whole
    period."""
    return SETTLE_S + span_s(ripple_hz, output_hz) * 1.02 + 10e-9


def sine_component(time, values, ripple_hz, settle_s=SETTLE_S, points=4096):
    """Complex amplitude X of values = Re(X exp(j w t)) + slow drift, over the run after settle_s.

    The fit is made on the running integral of values, which averages out
    the oscillator's own current and voltage swings that a sampled wave
    would alias into the tone.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1 or len(time) < 2:
        raise RippleError("time and values must be equal one-dimensional arrays")
    if not np.all(np.isfinite(values)):
        raise RippleError("values are not finite")
    needed = settle_s + 0.999 / ripple_hz
    if time[-1] < needed:
        raise RippleError(f"the run stopped at {time[-1] * 1e9:.1f} ns, {needed * 1e9:.1f} ns needed")
    keep = time >= settle_s
    time, values = time[keep], values[keep]
    integral = np.concatenate([[0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)])
    grid = np.linspace(time[0], time[-1], points)
    sampled = np.interp(grid, time, integral)
    w = 2 * math.pi * ripple_hz
    scaled = (grid - grid[0]) / (grid[-1] - grid[0])
    span = grid[-1] - grid[0]
    # the integral of Re(X e^{jwt}) is Re(X) sin(wt) / w + Im(X) cos(wt) / w
    basis = np.column_stack([np.ones_like(grid), span * scaled, span * scaled ** 2, span * scaled ** 3,
                             np.sin(w * grid) / w, np.cos(w * grid) / w])
    coefficients, *_ = np.linalg.lstsq(basis, sampled, rcond=None)
    return complex(coefficients[4], coefficients[5])


def fit_edges(edges, ripple_hz, amplitude_v):
    """Supply gain from rising edge times under a sine of amplitude_v (peak) at ripple_hz."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) < MIN_EDGES:
        raise RippleError(f"{len(edges)} edges to fit, {MIN_EDGES} needed")
    if np.any(np.diff(edges) <= 0):
        raise RippleError("edge times do not increase")
    if ripple_hz <= 0 or amplitude_v <= 0:
        raise RippleError("the ripple needs a positive frequency and amplitude")
    if edges[-1] - edges[0] < 0.999 / ripple_hz:
        raise RippleError(f"the edges span {(edges[-1] - edges[0]) * 1e9:.1f} ns, under one ripple period")
    w = 2 * math.pi * ripple_hz
    n = np.arange(len(edges), dtype=float)
    basis = np.column_stack([np.ones_like(n), n, n ** 2, np.sin(w * edges), np.cos(w * edges)])
    coefficients, *_ = np.linalg.lstsq(basis, edges, rcond=None)
    period = coefficients[1]
    if period <= 0:
        raise RippleError("the fitted period is not positive")
    f0 = 1.0 / period
    s, c = coefficients[3], coefficients[4]
    # x = s sin + c cos = Re((c - j s) e^{jwt}); df = -f0 dx/dt = Re(-j w f0 (c - j s) e^{jwt})
    deviation = -1j * w * f0 * complex(c, -s)
    residual = float(np.std(edges - basis @ coefficients))
    return SupplyGain(ripple_hz, deviation / amplitude_v, f0, residual, len(edges))


def gain_from_clock(time, clock, ripple_hz, amplitude_v, threshold_v, output_hz=600e6):
    """Supply gain from a run's clk_out wave, its rising edges after SETTLE_S fitted."""
    time = np.asarray(time, dtype=float)
    needed = run_stop_s(ripple_hz, output_hz)
    if time[-1] < needed * 0.999:
        raise RippleError(f"the run stopped at {time[-1] * 1e9:.1f} ns, {needed * 1e9:.1f} ns needed")
    edges = crossings(time, clock, threshold_v, rising=True)
    return fit_edges(edges[edges >= SETTLE_S], ripple_hz, amplitude_v)


def trajectory(proportional_gain, integral_gain, reference_hz, output_hz, gain_hz_per_v, ripple_hz, cycles,
               amplitude_v=RIPPLE_PEAK_TO_PEAK_V / 2, substeps=SUBSTEPS):
    """Times from the sine's start at a reference edge, and the output time displacement x(t) in seconds,
    for a loop at rest when the sine starts."""
    if not (0 < proportional_gain < 2 and integral_gain >= 0):
        raise RippleError(f"loop gains g = {proportional_gain}, a = {integral_gain} are not a stable sampled loop")
    reference_period = 1.0 / reference_hz
    w = 2 * math.pi * ripple_hz
    fractions = np.arange(1, substeps + 1) / substeps
    deviation = complex(gain_hz_per_v) * amplitude_v

    x_k, u = 0.0, 0.0
    times, values = [], []
    for k in range(cycles):
        t_k = k * reference_period
        t = t_k + fractions * reference_period
        # -(1/f0) times the integral of Re(D e^{jwt}) from t_k to t
        drift = -np.real(deviation * (np.exp(1j * w * t) - np.exp(1j * w * t_k)) / (1j * w)) / output_hz
        error = x_k
        u += integral_gain * error
        x = x_k - proportional_gain * error - u * fractions + drift
        times.append(t)
        values.append(x)
        x_k = x[-1]
    return np.concatenate(times), np.concatenate(values)


def displacement(proportional_gain, integral_gain, reference_hz, output_hz, gain_hz_per_v, ripple_hz,
                 amplitude_v=RIPPLE_PEAK_TO_PEAK_V / 2, substeps=SUBSTEPS):
    """Output time displacement x(t) in seconds over the measured periods, once the loop has settled."""
    cycles_per_period = reference_hz / ripple_hz
    settle = max(LOOP_SETTLE_CYCLES, math.ceil(LOOP_SETTLE_PERIODS * cycles_per_period))
    measured = max(math.ceil(MEASURED_PERIODS * cycles_per_period), 8)
    _, x = trajectory(proportional_gain, integral_gain, reference_hz, output_hz, gain_hz_per_v, ripple_hz,
                      settle + measured, amplitude_v, substeps)
    return x[settle * substeps:]


def periodic_jitter_s(proportional_gain, integral_gain, reference_hz, output_hz, gain_hz_per_v, ripple_hz,
                      amplitude_v=RIPPLE_PEAK_TO_PEAK_V / 2):
    x = displacement(proportional_gain, integral_gain, reference_hz, output_hz, gain_hz_per_v, ripple_hz,
                     amplitude_v)
    return float(x.max() - x.min())


def open_loop_jitter_s(output_hz, gain_hz_per_v, ripple_hz, amplitude_v=RIPPLE_PEAK_TO_PEAK_V / 2):
    """Peak-to-peak displacement with no loop: 2 |D| / (w f0)."""
    return 2 * abs(gain_hz_per_v) * amplitude_v / (2 * math.pi * ripple_hz * output_hz)


def worst(jitters):
    """(frequency, jitter) of the largest jitter in {frequency: jitter}."""
    if not jitters:
        raise RippleError("no ripple frequency to judge")
    for frequency, value in jitters.items():
        if not math.isfinite(value):
            raise RippleError(f"jitter at {frequency / 1e6:g} MHz is not finite")
    frequency = max(jitters, key=lambda key: jitters[key])
    return frequency, jitters[frequency]


def plot(curves, path, title, limit_s=None):
    """Jitter against ripple frequency, one curve a label in {label: {frequency: jitter}}."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for label, jitters in curves.items():
        frequencies = sorted(jitters)
        axes.loglog([f / 1e6 for f in frequencies], [jitters[f] * 1e12 for f in frequencies], marker="o", label=label)
    if limit_s is not None:
        axes.axhline(limit_s * 1e12, color="black", linestyle="--", linewidth=1, label="limit")
    axes.set_xlabel("ripple frequency (MHz), 20 mV peak-to-peak on vdd")
    axes.set_ylabel("periodic jitter at clk_out (ps pk-pk)")
    axes.set_title(title, fontsize=8)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def quasi_static_gain(rail_transfer, current_transfer_a_per_v, rail_gain_hz_per_v, current_gain_hz_per_a):
    """H = Kv Hrail + Ki Hiin, in Hz/V."""
    if not (math.isfinite(rail_gain_hz_per_v) and math.isfinite(current_gain_hz_per_a)):
        raise RippleError("the oscillator's sensitivities are not finite")
    if current_gain_hz_per_a <= 0:
        raise RippleError("the oscillator's frequency must rise with its input current")
    return rail_gain_hz_per_v * complex(rail_transfer) + current_gain_hz_per_a * complex(current_transfer_a_per_v)


def rail_sensitivity(low, high, current_gain_hz_per_a):
    """Kv = (df - Ki diin) / drail from two runs, each (rail_v, iin_a, f_hz)."""
    rail = high[0] - low[0]
    if abs(rail) < 1e-6:
        raise RippleError("the two rail levels are the same")
    return ((high[2] - low[2]) - current_gain_hz_per_a * (high[1] - low[1])) / rail


# runs

RAIL_SOURCE = "rail_source"
SPARSE_OPTIONS = ".options sparse method=trap"
KLU_OPTIONS = ".options klu method=trap"
RAIL_BLOCKS = ("xtransconductor ", "xoscillator ")


def deck_lines(vdd, band, vctrl, supply):
    from .noise import bench_lines
    return bench_lines(vdd, band, vctrl, supply=supply)


def rail_node(lines):
    """The node that feeds the oscillator's supply pin in the bench."""
    found = [line.split() for line in lines if line.startswith("xoscillator ")]
    if len(found) != 1 or len(found[0]) < 4:
        raise RippleError("the bench has no single oscillator instance")
    return found[0][-3]


def on_rail_source(lines, level_v):
    """The bench with the oscillator, and the transconductor where it shares its rail, moved onto a rail
    source at level_v."""
    rail = rail_node(lines)
    moved = []
    for line in lines:
        words = line.split()
        if line.startswith(RAIL_BLOCKS) and words[-3] == rail:
            words[-3] = RAIL_SOURCE
            line = " ".join(words)
        moved.append(line)
    return moved + [f"vrail {RAIL_SOURCE} 0 {level_v:.6f}"]


def ripple_source(vdd, ripple_hz, amplitude_v):
    return f"dc {vdd} sin({vdd} {amplitude_v} {ripple_hz:.6g} 0 0 0)"


def on_klu(deck):
    """The deck moved from the sparse solver to klu.

    The shared transient writer keeps the sparse solver, which the .noise decks
    need. These runs hold no .noise, and klu takes less CPU for the same edges.
    """
    text = deck.read_text()
    if text.count(SPARSE_OPTIONS) != 1:
        raise RippleError(f"{deck}: no single '{SPARSE_OPTIONS}' line to move to klu")
    deck.write_text(text.replace(SPARSE_OPTIONS, KLU_OPTIONS))


def step_s(output_hz, steps=STEPS_PER_CYCLE):
    return 1.0 / (output_hz * steps)


def frequency_tag(ripple_hz):
    return "f" + f"{ripple_hz / 1e6:g}".replace(".", "p")


class Measurement:
    """The runs of one corner's lock point, each deck in its own file under folder."""

    def __init__(self, header, netlist, folder, vdd, band, vctrl, output_hz, current_gain_hz_per_a):
        from pathlib import Path
        self.header, self.netlist = header, netlist
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.vdd, self.band, self.vctrl, self.output_hz = vdd, band, vctrl, output_hz
        self.current_gain = current_gain_hz_per_a
        self.amplitude = RIPPLE_PEAK_TO_PEAK_V / 2
        self.cpu_s = {}

    def _run(self, name, lines, stop, step, saved):
        from .noise import write_transient
        from .spice import run_ngspice
        deck = self.folder / f"{name}.sp"
        write_transient(deck, f"{name}, band {self.band}, vctrl {self.vctrl:.4f} V", self.header, self.netlist,
                        lines, stop, step, saved=saved)
        on_klu(deck)
        self.cpu_s[name] = run_ngspice(deck, deck.with_suffix(".log"))
        columns = read_wrdata(deck.with_suffix(".txt"))
        values = list(columns.values())
        if len(values) != len(saved) + 1:
            raise RippleError(f"{deck.with_suffix('.txt')}: {len(values)} columns, {len(saved) + 1} expected")
        if values[0][-1] < stop * 0.999:
            raise RippleError(f"{name}: the run stopped at {values[0][-1] * 1e9:.1f} ns")
        return values

    def direct(self, ripple_hz):
        """Edges of clk_out fitted, at the fine step."""
        stop = run_stop_s(ripple_hz, self.output_hz)
        lines = deck_lines(self.vdd, self.band, self.vctrl, ripple_source(self.vdd, ripple_hz, self.amplitude))
        time, clock = self._run(f"ripple_{frequency_tag(ripple_hz)}", lines, stop, step_s(self.output_hz),
                                ("v(clk_out)",))
        return gain_from_clock(time, clock, ripple_hz, self.amplitude, self.vdd / 2, self.output_hz)

    def rail_gain(self):
        """Kv at fixed input current, from two short runs on a rail source either side of the regulated level."""
        lines = deck_lines(self.vdd, self.band, self.vctrl, f"{self.vdd}")
        if rail_node(lines) == "vdd":
            level = self.vdd
        else:
            time, rail, _ = self._run("rail_level", lines, SETTLE_S, COARSE_STEP_S,
                                      (f"v({rail_node(lines)})", "i(vsense)"))
            level = float(np.mean(rail[time >= SETTLE_S / 2]))
        points = []
        stop = SETTLE_S + span_s(1.0 / MIN_SPAN_S, self.output_hz)
        for sign, name in ((-1, "low"), (1, "high")):
            rail_v = level + sign * RAIL_STEP_V / 2
            time, clock, current = self._run(f"rail_{name}", on_rail_source(lines, rail_v), stop,
                                             step_s(self.output_hz), ("v(clk_out)", "i(vsense)"))
            edges = crossings(time, clock, self.vdd / 2, rising=True)
            if np.count_nonzero(edges >= SETTLE_S) < MIN_EDGES:
                raise RippleError(f"rail_{name}: {np.count_nonzero(edges >= SETTLE_S)} edges, {MIN_EDGES} needed")
            frequency = mean_frequency(edges, SETTLE_S, stop)
            points.append((rail_v, float(np.mean(current[time >= SETTLE_S])), frequency))
        self.rail_level_v = level
        return rail_sensitivity(points[0], points[1], self.current_gain)

    def quasi_static(self, ripple_hz, rail_gain):
        """Kv Hrail + Ki Hiin from a coarse-step run."""
        stop = run_stop_s(ripple_hz, self.output_hz)
        lines = deck_lines(self.vdd, SLOW_BAND, self.vctrl, ripple_source(self.vdd, ripple_hz, self.amplitude))
        time, rail, current = self._run(f"ripple_{frequency_tag(ripple_hz)}", lines, stop, COARSE_STEP_S,
                                        (f"v({rail_node(lines)})", "i(vsense)"))
        rail_transfer = sine_component(time, rail, ripple_hz) / self.amplitude
        current_transfer = sine_component(time, current, ripple_hz) / self.amplitude
        gain = quasi_static_gain(rail_transfer, current_transfer, rail_gain, self.current_gain)
        return SupplyGain(ripple_hz, gain, self.output_hz, float("nan"), 0), rail_transfer, current_transfer


def measure(header, netlist, folder, vdd, band, vctrl, output_hz, current_gain_hz_per_a,
            frequencies=CI_FREQUENCIES_HZ):
    """{frequency: SupplyGain}, {frequency: rail transfer} where it was measured, Kv and the CPU seconds."""
    from concurrent.futures import ThreadPoolExecutor

    run = Measurement(header, netlist, folder, vdd, band, vctrl, output_hz, current_gain_hz_per_a)
    rail_gain = run.rail_gain()
    # longest first, so that the runs finish together
    order = sorted(frequencies, key=lambda f: -(span_s(f) if f >= QUASI_STATIC_HZ else span_s(f) / 2))
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        futures = {f: pool.submit(run.quasi_static, f, rail_gain) if f < QUASI_STATIC_HZ else pool.submit(run.direct, f)
                   for f in order}
        results = {f: future.result() for f, future in futures.items()}
    gains = {f: result[0] if f < QUASI_STATIC_HZ else result for f, result in results.items()}
    rails = {f: result[1] for f, result in results.items() if f < QUASI_STATIC_HZ}
    return {f: gains[f] for f in frequencies}, rails, rail_gain, sum(run.cpu_s.values())
