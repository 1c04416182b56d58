"""Phase noise of the loop from its sources: impulse sensitivity conversion, loop shaping and integrated jitter."""

import math
from dataclasses import dataclass

import numpy as np

OFFSETS_HZ = np.logspace(3, 8, 51)
REFERENCE_HZ = 37.5e6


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
