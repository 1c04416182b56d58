"""Impulse sensitivity of the oscillator, from transients with charge kicks on its nodes."""

from dataclasses import dataclass

import numpy as np

from .noise import OSCILLATOR, WAVE_NAMES
from .waveform import WaveformError, crossings, read_wrdata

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

# the other side's isf is the kicked side's half a cycle later
KICKED_NODES = ("sp", "outp")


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
