import numpy as np

FIT_CYCLES = 6


class AgreementError(ValueError):
    pass


def _response(errors, name):
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < FIT_CYCLES + 2:
        raise AgreementError(f"the {name} response needs {FIT_CYCLES + 2} or more cycles")
    if not np.all(np.isfinite(errors)):
        raise AgreementError(f"the {name} response holds a value that is not a number")
    return errors


def proportional_gain(errors, cycles=FIT_CYCLES):
    """Per-cycle proportional gain g fitted from the first cycles after a phase step.

    errors[0] is the last comparison before the step and sets the baseline.
    Each later cycle follows e[k+1] - e[k] = -g e[k] - h S[k], with e taken
    from the baseline and S the running sum of e since the step, which the
    integral path integrates. Leaving h out would charge the integral path's
    pull to g.
    """
    errors = _response(errors, "stepped")
    if cycles < 3 or errors.size < cycles + 2:
        raise AgreementError(f"{cycles} fit cycles need {cycles + 2} errors")
    deviation = errors[1:cycles + 2] - errors[0]
    if np.max(np.abs(deviation)) == 0:
        raise AgreementError("the response shows no step")
    current = deviation[:-1]
    running = np.cumsum(current)
    change = np.diff(deviation)
    terms = np.column_stack([-current, -running])
    if np.linalg.cond(terms) > 1e6:
        raise AgreementError("the first cycles do not separate the proportional and integral paths")
    (gain, _), *_ = np.linalg.lstsq(terms, change, rcond=None)
    if not 0 < gain < 2:
        raise AgreementError(f"fitted proportional gain {gain:.3g} lies outside 0 to 2")
    return float(gain)


def agreement(model, transistor, cycles=FIT_CYCLES):
    """Trace and gain disagreement of two step responses, in percent of the transistor's.

    Both responses start at the last comparison before the step and have
    the same number of cycles.
    """
    model = _response(model, "model")
    transistor = _response(transistor, "transistor")
    if model.size != transistor.size:
        raise AgreementError(f"{model.size} model cycles against {transistor.size} transistor cycles")
    largest = np.max(np.abs(transistor[1:]))
    if largest == 0:
        raise AgreementError("the transistor response shows no error after the step")
    trace_pct = 100 * np.max(np.abs(model[1:] - transistor[1:])) / largest
    model_gain = proportional_gain(model, cycles)
    transistor_gain = proportional_gain(transistor, cycles)
    gain_pct = 100 * abs(model_gain - transistor_gain) / transistor_gain
    return {
        "agreement_pct": float(max(trace_pct, gain_pct)),
        "trace_pct": float(trace_pct),
        "gain_pct": float(gain_pct),
        "model_gain": model_gain,
        "transistor_gain": transistor_gain,
    }
