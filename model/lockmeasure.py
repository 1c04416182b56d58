import numpy as np

from .waveform import WaveformError, crossings


def phase_errors(reference_edges, feedback_edges):
    """Feedback edge minus the nearest-in-time reference edge, for every reference edge.

    A positive error means the divided clock is late. Reference edges with no
    feedback edge within half a reference period are an error, because a
    missing edge must never read as a small phase error.
    """
    reference = np.asarray(reference_edges, dtype=float)
    feedback = np.asarray(feedback_edges, dtype=float)
    if reference.size < 2 or feedback.size < 1:
        raise WaveformError("too few edges for a phase error")
    period = np.median(np.diff(reference))
    nearest = np.searchsorted(feedback, reference)
    errors = []
    for edge, index in zip(reference, nearest):
        candidates = feedback[max(index - 1, 0):index + 1]
        best = candidates[np.argmin(np.abs(candidates - edge))]
        if abs(best - edge) > period / 2:
            raise WaveformError(f"no feedback edge near the reference edge at {edge:.6g} s")
        errors.append(best - edge)
    return np.array(errors)


def detector_reference(waves, vdd, source_edges):
    """Reference edges at the detector, read at mid-supply.

    The detector must see every edge of the reference source, so that no
    dropped edge shifts the cycle count.
    """
    reference = crossings(waves["time"], waves["ref"], vdd / 2)
    if reference.size != source_edges.size:
        raise WaveformError(f"{reference.size} reference edges at the detector, {source_edges.size} in the source")
    return reference


def loop_edges(waves, vdd, source_edges):
    """Reference edges at the detector, the phase errors and the output clock's edges of a loop run, at mid-supply."""
    reference = detector_reference(waves, vdd, source_edges)
    errors = phase_errors(reference, crossings(waves["time"], waves["fb"], vdd / 2))
    return reference, errors, crossings(waves["time"], waves["clk_out"], vdd / 2)


def wander(errors, cycles=10):
    """Peak-to-peak of the last cycles errors."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < cycles:
        raise WaveformError(f"{errors.size} phase errors, {cycles} needed")
    last = errors[-cycles:]
    return float(last.max() - last.min())


def mean_frequency(edges, start, stop):
    """Mean frequency from the rising edges between start and stop."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 3:
        raise WaveformError(f"{inside.size} edges between {start:.6g} and {stop:.6g} s")
    return (inside.size - 1) / (inside[-1] - inside[0])


def frequency_error_ppm(edges, start, stop, target_hz):
    return (mean_frequency(edges, start, stop) / target_hz - 1) * 1e6


def mean_power(time, supply_current, supply_voltage, start, stop):
    """Mean power drawn from a supply whose source current ngspice prints (negative when it delivers)."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(supply_current, dtype=float)
    if time[0] > start or time[-1] < stop or stop <= start:
        raise WaveformError("the power window lies outside the run")
    inside = (time >= start) & (time <= stop)
    window_time = time[inside]
    window_current = current[inside]
    charge = np.sum(0.5 * (window_current[1:] + window_current[:-1]) * np.diff(window_time))
    return -supply_voltage * charge / (window_time[-1] - window_time[0])


def residual(errors, cycles=10):
    """Magnitude of the mean of the last cycles errors."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < cycles:
        raise WaveformError(f"{errors.size} phase errors, {cycles} needed")
    return float(abs(np.mean(errors[-cycles:])))


def edge_distance(reference_edges, transitions, start, stop):
    """Least distance of a transition between start and stop from its nearest reference edge."""
    reference = np.sort(np.asarray(reference_edges, dtype=float))
    transitions = np.asarray(transitions, dtype=float)
    inside = transitions[(transitions >= start) & (transitions <= stop)]
    if reference.size < 2:
        raise WaveformError("too few reference edges")
    if inside.size == 0:
        raise WaveformError(f"no transition between {start:.6g} and {stop:.6g} s")
    index = np.clip(np.searchsorted(reference, inside), 1, reference.size - 1)
    nearest = np.minimum(np.abs(inside - reference[index - 1]), np.abs(inside - reference[index]))
    return float(nearest.min())
