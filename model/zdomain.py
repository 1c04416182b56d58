"""Sampled loop, linearised at the operating point of one band and ratio.

Per reference cycle k, with e_k = t_fb,k - t_ref,k in seconds:

    v(k+1)      = v(k) + (Ii / Ci) e_k
    t_fb,k+1    = t_fb,k + (N - Kinc Ip e_k) / f(iin(v(k+1)))

Linearised about f0 = N fref, with f moving by Kinc Gm per volt:

    x(k+1) - x(k) = -g e_k - (Tref Kinc Gm / f0) (v(k+1) - v0)

where x is the feedback time less k Tref, g = Kinc Ip / f0 is the proportional
gain a cycle and a = Tref Kinc Gm Ii / (f0 Ci) the integral gain a cycle. The
open-loop gain from e to -x is then

    L(z) = g / (z - 1) + a z / (z - 1)^2

The proportional path carries the half-period delay of the sample, the
integral path none, because the new vctrl sets the very next period.
"""

from dataclasses import dataclass

import control
import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from .parameters import RATIOS

GRID_POINTS = 4000
LOWEST_HZ = 1e3


class ModelError(ValueError):
    pass


@dataclass
class OperatingPoint:
    band: int
    ratio: int
    f_hz: float
    iin_a: float
    vctrl_v: float
    kinc_hz_per_a: float
    gm_s: float

    @property
    def kavg_hz_per_a(self):
        return self.f_hz / self.iin_a

    @property
    def linearity(self):
        """Kinc / Kavg, incremental over average current-to-frequency gain."""
        return self.kinc_hz_per_a / self.kavg_hz_per_a


def band_range_hz(parameters, band):
    table = parameters.bands[band]
    return table.f_hz[0], table.f_hz[-1]


def linearity_range(parameters, band, points=200):
    """Least and greatest Kinc/Kavg over the band's whole window."""
    table = parameters.bands[band]
    frequency = CubicSpline(table.iin_a, table.f_hz)
    current = np.linspace(table.iin_a[0], table.iin_a[-1], points)
    ratio = frequency(current, 1) * current / frequency(current)
    return float(ratio.min()), float(ratio.max())


def serving_bands(parameters, ratio):
    """Bands whose measured range at the corner contains N fref."""
    target = ratio * parameters.reference_hz
    return [band for band in range(len(parameters.bands))
            if band_range_hz(parameters, band)[0] <= target <= band_range_hz(parameters, band)[1]]


def searched_band(parameters, ratio):
    """The band that the band search keeps: count nearest the target with vctrl at the mid preset."""
    target = ratio * parameters.reference_hz
    middle = parameters.preset_v[1]
    distance = [abs(float(CubicSpline(table.vctrl_v, table.f_hz)(middle)) - target) for table in parameters.bands]
    band = int(np.argmin(distance))
    if band not in serving_bands(parameters, ratio):
        raise ModelError(f"the band search would keep band {band}, which does not reach N = {ratio}")
    return band


def operating_point(parameters, band, ratio):
    """Where band runs at N fref: iin, vctrl, and the slopes Kinc = df/diin and Gm = diin/dvctrl."""
    table = parameters.bands[band]
    target = ratio * parameters.reference_hz
    low, high = band_range_hz(parameters, band)
    if not low <= target <= high:
        raise ModelError(f"band {band} runs {low / 1e6:.1f} to {high / 1e6:.1f} MHz, "
                         f"{target / 1e6:.1f} MHz lies outside")
    frequency = CubicSpline(table.iin_a, table.f_hz)
    current = CubicSpline(table.vctrl_v, table.iin_a)
    iin = brentq(lambda value: frequency(value) - target, table.iin_a[0], table.iin_a[-1], xtol=1e-12)
    vctrl = brentq(lambda value: current(value) - iin, table.vctrl_v[0], table.vctrl_v[-1], xtol=1e-9)
    kinc = float(frequency(iin, 1))
    gm = float(current(vctrl, 1))
    if kinc <= 0 or gm <= 0:
        raise ModelError(f"band {band} at N = {ratio}: the tuning table is not monotone there")
    return OperatingPoint(band=band, ratio=ratio, f_hz=target, iin_a=iin, vctrl_v=vctrl,
                          kinc_hz_per_a=kinc, gm_s=gm)


class Loop:
    """The sampled loop from the per-cycle gains g and a, at reference frequency fref."""

    def __init__(self, proportional_gain, integral_gain, reference_hz, ratio, point=None):
        if not (proportional_gain > 0 and integral_gain > 0 and reference_hz > 0 and ratio > 0):
            raise ModelError("loop gains, reference and ratio must be positive")
        self.point = point
        self.g = proportional_gain
        self.a = integral_gain
        self.reference_hz = reference_hz
        self.ratio = ratio
        self.transfer = control.TransferFunction([self.g + self.a, -self.g], [1, -2, 1],
                                                 dt=1 / reference_hz)

    @classmethod
    def from_parameters(cls, parameters, band, ratio, alpha_code, icode):
        if not (0 <= alpha_code < len(parameters.proportional_ratio) and 0 <= icode < len(parameters.integral_up_a)):
            raise ModelError(f"alpha code {alpha_code} or icode {icode} is not a code of the pumps")
        point = operating_point(parameters, band, ratio)
        pulse_a = parameters.pulse_ratio_at(alpha_code, point.iin_a) * point.iin_a
        integral_a = (parameters.integral_up_a[icode] + parameters.integral_down_a[icode]) / 2
        period = 1 / parameters.reference_hz
        return cls(proportional_gain=point.kinc_hz_per_a * pulse_a / point.f_hz,
                   integral_gain=period * point.kinc_hz_per_a * point.gm_s * integral_a
                   / (point.f_hz * parameters.ci_f),
                   reference_hz=parameters.reference_hz, ratio=ratio, point=point)

    def open_loop(self, frequency_hz):
        """L at offset frequency f, complex, from the feedback error to the feedback time."""
        z = np.exp(2j * np.pi * np.asarray(frequency_hz, dtype=float) / self.reference_hz)
        return (self.g * (z - 1) + self.a * z) / (z - 1) ** 2

    def closed_loop(self, frequency_hz):
        """Feedback (and output) phase over reference phase, L / (1 + L)."""
        gain = self.open_loop(frequency_hz)
        return gain / (1 + gain)

    def error_transfer(self, frequency_hz):
        """Oscillator phase at the output over its own open-loop phase, 1 / (1 + L)."""
        return 1 / (1 + self.open_loop(frequency_hz))

    def poles(self):
        return control.poles(control.feedback(self.transfer, 1))

    def stable(self):
        return bool(np.all(np.abs(self.poles()) < 1))

    def grid(self):
        return np.geomspace(LOWEST_HZ, 0.4999 * self.reference_hz, GRID_POINTS)

    def bandwidth_hz(self):
        """Lowest frequency at which |L / (1 + L)| falls to -3 dB."""
        self.require_stable()
        frequency = self.grid()
        excess = np.abs(self.closed_loop(frequency)) ** 2 - 0.5
        below = np.nonzero(excess < 0)[0]
        if below.size == 0 or below[0] == 0:
            raise ModelError("no -3 dB point below half the reference frequency")
        index = below[0]
        return brentq(lambda f: abs(self.closed_loop(f)) ** 2 - 0.5, frequency[index - 1], frequency[index])

    def crossovers_hz(self):
        frequency = self.grid()
        excess = np.log(np.abs(self.open_loop(frequency)))
        change = np.nonzero(np.sign(excess[:-1]) != np.sign(excess[1:]))[0]
        return [brentq(lambda f: np.log(abs(self.open_loop(f))), frequency[i], frequency[i + 1])
                for i in change]

    def phase_margin_deg(self):
        """180 degrees plus the phase of L at unity gain, worst over the crossings."""
        self.require_stable()
        crossings = self.crossovers_hz()
        if not crossings:
            raise ModelError("|L| never crosses unity below half the reference frequency")
        phases = np.angle(self.open_loop(np.array(crossings)), deg=True)
        phases = np.where(phases > 0, phases - 360, phases)
        return float(np.min(180 + phases))

    def require_stable(self):
        if not self.stable():
            raise ModelError(f"closed loop unstable (g = {self.g:.3g}, a = {self.a:.3g})")

    def step_errors(self, step_s, cycles):
        """e_k for a reference that moves later by step_s at cycle 0."""
        period = 1 / self.reference_hz
        error = control.feedback(1, self.transfer)
        time = np.arange(cycles) * period
        response = control.forced_response(error, T=time, U=-step_s * np.ones(cycles))
        return np.asarray(response.outputs).ravel()


@dataclass
class Figure:
    ratio: int
    band: int
    alpha_code: int
    icode: int
    bandwidth_hz: float
    phase_margin_deg: float
    crossover_hz: float
    proportional_gain: float
    integral_gain: float
    point: OperatingPoint


def evaluate(parameters, defaults, ratios=RATIOS):
    """Bandwidth and phase margin at every ratio and serving band, defaults[ratio] = (alpha, icode)."""
    figures = []
    for ratio in ratios:
        bands = serving_bands(parameters, ratio)
        if not bands:
            raise ModelError(f"no band serves N = {ratio} at {parameters.corner}")
        alpha_code, icode = defaults[ratio]
        for band in bands:
            loop = Loop.from_parameters(parameters, band, ratio, alpha_code, icode)
            figures.append(Figure(ratio=ratio, band=band, alpha_code=alpha_code, icode=icode,
                                  bandwidth_hz=loop.bandwidth_hz(), phase_margin_deg=loop.phase_margin_deg(),
                                  crossover_hz=min(loop.crossovers_hz()), proportional_gain=loop.g,
                                  integral_gain=loop.a, point=loop.point))
    return figures


def summary(figures):
    """Least and greatest bandwidth and least phase margin over figures."""
    if not figures:
        raise ModelError("no loop figures")
    return (min(figure.bandwidth_hz for figure in figures), max(figure.bandwidth_hz for figure in figures),
            min(figure.phase_margin_deg for figure in figures))
