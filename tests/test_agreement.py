import numpy as np
import pytest

from model.agreement import AgreementError, agreement, proportional_gain

STEP = -2e-9


def response(gain, integral=0.015, cycles=40, baseline=20e-12, offset=0.0):
    """The per-cycle loop after a reference step, led by one settled cycle."""
    baseline += offset
    errors = [baseline]
    deviation = STEP
    running = 0.0
    for _ in range(cycles):
        errors.append(baseline + deviation)
        running += deviation
        deviation += -gain * deviation - integral * running
    return np.array(errors)


def test_gain_fit_recovers_known_gains():
    for gain in (0.12, 0.25, 0.4):
        assert proportional_gain(response(gain)) == pytest.approx(gain, rel=1e-6)


def test_gain_fit_is_not_fooled_by_the_integral_path():
    assert proportional_gain(response(0.25, integral=0.04)) == pytest.approx(0.25, rel=1e-6)


def test_equal_responses_agree():
    result = agreement(response(0.25), response(0.25))
    assert result["agreement_pct"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("factor", [0.5, 1.5])
def test_a_gain_wrong_by_half_reads_fifty_percent(factor):
    result = agreement(response(0.25 * factor), response(0.25))
    assert result["gain_pct"] == pytest.approx(50, abs=0.5)
    assert result["trace_pct"] < result["gain_pct"]
    assert result["agreement_pct"] == pytest.approx(50, abs=0.5)


def test_transistor_is_the_reference_in_both_orders():
    forward = agreement(response(0.125), response(0.25))
    reverse = agreement(response(0.25), response(0.125))
    assert forward["gain_pct"] == pytest.approx(50, abs=0.5)
    assert reverse["gain_pct"] == pytest.approx(100, abs=1)


def test_the_trace_term_wins_when_it_is_larger():
    result = agreement(response(0.25, offset=600e-12), response(0.25))
    assert result["gain_pct"] < 1
    assert result["trace_pct"] == pytest.approx(30, abs=0.5)
    assert result["agreement_pct"] == pytest.approx(result["trace_pct"])


def test_the_trace_term_is_against_the_largest_transistor_error():
    transistor = response(0.25, baseline=0.0)
    model = transistor.copy()
    model[5] += 200e-12
    assert agreement(model, transistor)["trace_pct"] == pytest.approx(10, rel=1e-3)
    assert agreement(transistor, model)["trace_pct"] == pytest.approx(10, rel=1e-3)


@pytest.mark.parametrize("model, transistor", [
    (response(0.25)[:30], response(0.25)),
    (response(0.25), np.full(41, 20e-12)),
    (np.r_[response(0.25)[:10], np.nan, response(0.25)[11:]], response(0.25)),
    (response(0.25)[:5], response(0.25)[:5]),
    (response(0.25), response(-0.1)),
    ([], []),
    (np.ones((2, 41)), np.ones((2, 41))),
])
def test_garbled_responses_fail(model, transistor):
    with pytest.raises(AgreementError):
        agreement(model, transistor)


def test_a_response_with_no_step_fails_the_fit():
    with pytest.raises(AgreementError):
        proportional_gain(np.full(20, 15e-12))
