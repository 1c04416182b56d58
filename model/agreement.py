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


def deviations(errors, lead):
    """Errors less their settled level, the mean of the lead cycles before the first step."""
    return errors - np.mean(errors[:lead])


def corrections(errors, shifts):
    """How far the loop moved the divided edge in each cycle: the change in error plus the reference's own move."""
    return np.diff(errors) + np.diff(shifts)


def fit_gains(errors, shifts, lead):
    """Per-cycle proportional gain g and integral gain a fitted to a phase record.

    errors holds fb minus ref at every reference edge, shifts the delay of
    each reference edge against an even clock, and the first lead cycles
    are settled. From the first step on, every cycle obeys

        c(k) = -g d(k) - a S(k)

    with c the correction of cycle k, d the error less its settled level
    and S the running sum of d since the step, which is the integral path's
    charge on Ci. These are the gains of the sampled loop model.
    Returns g, a and the rms fit residual over the largest correction.
    """
    errors = _record(errors, "phase")
    shifts = _shifts(shifts, errors.size, lead)
    deviation = deviations(errors, lead)[lead:]
    correction = corrections(errors, shifts)[lead:]
    terms = np.column_stack([-deviation[:-1], -np.cumsum(deviation)[:-1]])
    if np.linalg.cond(terms) > CONDITION_LIMIT:
        raise AgreementError("the record does not separate the proportional and integral paths")
    (gain, integral), *_ = np.linalg.lstsq(terms, correction, rcond=None)
    if not 0 < gain < 2:
        raise AgreementError(f"fitted proportional gain {gain:.3g} lies outside 0 to 2")
    if not 0 < integral < 1:
        raise AgreementError(f"fitted integral gain {integral:.3g} lies outside 0 to 1")
    residual = correction - terms @ np.array([gain, integral])
    return float(gain), float(integral), float(np.sqrt(np.mean(residual ** 2)) / np.max(np.abs(correction)))


def agreement(model, transistor, shifts, lead):
    """The model's phase record judged against the transistors' on three parts, in percent.

    Both records cover the same reference cycles and steps. trace_pct is
    the largest difference between their deviations after the first step,
    over the largest correction that the transistor loop makes in one
    cycle. proportional_pct and integral_pct are the differences of the
    fitted gains over the transistors' gains. agreement_pct is the worst of
    the three.
    """
    model = _record(model, "model")
    transistor = _record(transistor, "transistor")
    if model.size != transistor.size:
        raise AgreementError(f"{model.size} model cycles against {transistor.size} transistor cycles")
    model_gain, model_integral, model_residual = fit_gains(model, shifts, lead)
    gain, integral, residual = fit_gains(transistor, shifts, lead)
    largest = np.max(np.abs(corrections(transistor, np.asarray(shifts, dtype=float))[lead:]))
    difference = np.max(np.abs(deviations(model, lead) - deviations(transistor, lead))[lead:])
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
