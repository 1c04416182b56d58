import numpy as np

MIN_CYCLES = 12
CONDITION_LIMIT = 1e6


class AgreementError(ValueError):
    pass


def _record(errors, name):
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1:
        raise AgreementError(f"the {name} record must be one error a reference cycle")
    if not np.all(np.isfinite(errors)):
        raise AgreementError(f"the {name} record holds a value that is not a number")
    return errors


def _shifts(shifts, size, lead):
    shifts = _record(shifts, "reference shift")
    if shifts.size != size:
        raise AgreementError(f"{shifts.size} reference shifts for {size} errors")
    if not 2 <= lead <= size - MIN_CYCLES:
        raise AgreementError(f"{size} cycles with {lead} before the step leave fewer than {MIN_CYCLES} to fit")
    if np.any(shifts[:lead] != shifts[0]):
        raise AgreementError("the reference moves before the first step")
    if shifts[lead] == shifts[lead - 1]:
        raise AgreementError("the reference does not move at the first compared cycle")
    return shifts


def corrections(errors, shifts):
    """How far the loop moved the divided edge in each cycle: the change in error plus the reference's own move."""
    return np.diff(errors) + np.diff(shifts)


def fit_loop(errors, shifts, lead):
    """Per-cycle proportional gain g and integral gain a fitted to a phase record, with the record's own start.

    errors holds fb minus ref at every reference edge, shifts the delay of
    each reference edge against an even clock, and the first step comes
    after the lead cycles. Every cycle of a sampled loop obeys

        c(k) = -g e(k) - a S(k) + c0 + c1 k

    with c the correction of cycle k and S the running sum of e over the
    record, which is the integral path's charge on Ci. c0 and c1 stand for
    the static phase offset and for the charge that the record starts
    with, so a loop still settling from its start is fitted as well as a
    settled one. g and a are the gains of the sampled loop model.
    Returns (g, a, c0, c1) and the rms fit residual over the largest
    correction after the step.
    """
    errors = _record(errors, "phase")
    shifts = _shifts(shifts, errors.size, lead)
    correction = corrections(errors, shifts)
    cycle = np.arange(errors.size - 1) / errors.size
    terms = np.column_stack([-errors[:-1], -np.cumsum(errors)[:-1], np.ones_like(cycle), cycle])
    if np.linalg.cond(terms / np.max(np.abs(terms), axis=0)) > CONDITION_LIMIT:
        raise AgreementError("the record does not separate the proportional and integral paths")
    solution, *_ = np.linalg.lstsq(terms, correction, rcond=None)
    gain, integral = solution[:2]
    if not 0 < gain < 2:
        raise AgreementError(f"fitted proportional gain {gain:.3g} lies outside 0 to 2")
    if not 0 < integral < 1:
        raise AgreementError(f"fitted integral gain {integral:.3g} lies outside 0 to 1")
    residual = correction - terms @ solution
    spread = float(np.sqrt(np.mean(residual ** 2)) / np.max(np.abs(correction[lead:])))
    return tuple(float(value) for value in solution), spread


def stepped(errors, shifts, lead):
    """The part of a record that answers the reference steps, from the first step on.

    The record less its free response, which the fitted loop gives from the
    record's first error with no step: the static offset and whatever the
    start has left to settle.
    """
    errors = _record(errors, "phase")
    (gain, integral, offset, ramp), _ = fit_loop(errors, shifts, lead)
    free = np.empty_like(errors)
    free[0] = errors[0]
    charge = 0.0
    for k in range(errors.size - 1):
        charge += free[k]
        free[k + 1] = free[k] - gain * free[k] - integral * charge + offset + ramp * k / errors.size
    return (errors - free)[lead:]


def fit_gains(errors, shifts, lead):
    """g, a and the fit residual of fit_loop."""
    (gain, integral, _, _), spread = fit_loop(errors, shifts, lead)
    return gain, integral, spread


def agreement(model, transistor, shifts, lead):
    """The model's phase record judged against the transistors' on three parts, in percent.

    Both records cover the same reference cycles and steps. trace_pct is
    the largest difference between their responses to the steps, over the
    largest correction that the transistor loop makes in one cycle after
    the first step. proportional_pct and integral_pct are the differences
    of the fitted gains over the transistors' gains. agreement_pct is the
    worst of the three.
    """
    model = _record(model, "model")
    transistor = _record(transistor, "transistor")
    if model.size != transistor.size:
        raise AgreementError(f"{model.size} model cycles against {transistor.size} transistor cycles")
    model_gain, model_integral, model_residual = fit_gains(model, shifts, lead)
    gain, integral, residual = fit_gains(transistor, shifts, lead)
    largest = np.max(np.abs(corrections(transistor, np.asarray(shifts, dtype=float))[lead:]))
    difference = np.max(np.abs(stepped(model, shifts, lead) - stepped(transistor, shifts, lead)))
    parts = {
        "trace_pct": 100 * difference / largest,
        "proportional_pct": 100 * abs(model_gain - gain) / gain,
        "integral_pct": 100 * abs(model_integral - integral) / integral,
    }
    return {
        **parts,
        "agreement_pct": max(parts.values()),
        "model_gain": model_gain,
        "model_integral_gain": model_integral,
        "model_fit_residual_pct": 100 * model_residual,
        "transistor_gain": gain,
        "transistor_integral_gain": integral,
        "transistor_fit_residual_pct": 100 * residual,
    }
