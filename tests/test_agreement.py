import numpy as np
import pytest

from model.agreement import AgreementError, agreement, fit_gains

STEP = 2e-9
LEAD = 5


def shifts(first=30, second=30):
    return np.r_[np.zeros(LEAD), np.full(first, STEP), np.zeros(second)]


def record(gain, integral, shift=None, level=20e-12, start=0.0, charge=0.0):
    """The sampled loop's errors for a reference that moves by shift, from level plus start with charge
    left on Ci (in seconds of summed error)."""
    shift = shifts() if shift is None else shift
    errors = [level + start]
    for k in range(1, shift.size):
        deviation = errors[-1] - level
        charge += deviation
        errors.append(level + deviation - gain * deviation - integral * charge - (shift[k] - shift[k - 1]))
    return np.array(errors)


def test_fit_recovers_both_gains():
    for gain, integral in ((0.12, 0.004), (0.28, 0.021), (0.4, 0.05)):
        fitted = fit_gains(record(gain, integral), shifts(), LEAD)
        assert fitted[0] == pytest.approx(gain, rel=1e-6)
        assert fitted[1] == pytest.approx(integral, rel=1e-6)
        assert fitted[2] < 1e-6


def test_fit_reads_an_advanced_step_alike():
    advanced = -shifts(40, 0)
    fitted = fit_gains(record(0.28, 0.021, advanced), advanced, LEAD)
    assert fitted[:2] == pytest.approx((0.28, 0.021), rel=1e-6)


def test_fit_ignores_the_settled_level():
    assert fit_gains(record(0.28, 0.021, level=-150e-12), shifts(), LEAD)[:2] == pytest.approx((0.28, 0.021))


def test_fit_sees_through_a_start_still_settling():
    unsettled = record(0.23, 0.014, start=120e-12, charge=3e-9)
    assert abs(unsettled[LEAD - 1] - unsettled[0]) > 50e-12
    assert fit_gains(unsettled, shifts(), LEAD)[:2] == pytest.approx((0.23, 0.014), rel=1e-6)
    result = agreement(record(0.23, 0.014), unsettled, shifts(), LEAD)
    assert result["trace_pct"] == pytest.approx(0, abs=1e-4)


def test_a_wrong_gain_shows_under_a_start_still_settling():
    unsettled = record(0.23, 0.014, start=120e-12, charge=3e-9)
    result = agreement(record(0.23, 0.028), unsettled, shifts(), LEAD)
    assert result["integral_pct"] == pytest.approx(100, rel=1e-4)
    assert result["trace_pct"] > 20


def test_equal_records_agree():
    result = agreement(record(0.28, 0.021), record(0.28, 0.021), shifts(), LEAD)
    assert result["agreement_pct"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("factor, expected", [(2, 100), (0.5, 50)])
def test_a_wrong_integral_gain_fails_on_every_part(factor, expected):
    result = agreement(record(0.28, 0.021 * factor), record(0.28, 0.021), shifts(), LEAD)
    assert result["integral_pct"] == pytest.approx(expected, rel=1e-4)
    assert result["proportional_pct"] == pytest.approx(0, abs=1e-4)
    assert result["trace_pct"] > 20
    assert result["agreement_pct"] == pytest.approx(expected, rel=1e-4)


def test_a_wrong_proportional_gain_reads_its_share():
    result = agreement(record(0.14, 0.021), record(0.28, 0.021), shifts(), LEAD)
    assert result["proportional_pct"] == pytest.approx(50, rel=1e-4)
    assert result["integral_pct"] == pytest.approx(0, abs=1e-4)
    assert result["agreement_pct"] == pytest.approx(max(50, result["trace_pct"]))


def test_transistor_is_the_reference_in_both_orders():
    forward = agreement(record(0.28, 0.0105), record(0.28, 0.021), shifts(), LEAD)
    reverse = agreement(record(0.28, 0.021), record(0.28, 0.0105), shifts(), LEAD)
    assert forward["integral_pct"] == pytest.approx(50, rel=1e-4)
    assert reverse["integral_pct"] == pytest.approx(100, rel=1e-4)


def test_trace_is_against_the_largest_correction_in_one_cycle():
    single = shifts(60, 0)
    transistor = record(0.28, 0.021, single)
    largest = (0.28 + 0.021) * STEP
    model = transistor.copy()
    model[LEAD + 8] += 0.1 * largest
    assert agreement(model, transistor, single, LEAD)["trace_pct"] == pytest.approx(10, rel=0.03)
    model = transistor + 40e-12
    assert agreement(model, transistor, single, LEAD)["trace_pct"] == pytest.approx(0, abs=1e-4)


def test_the_trace_sees_both_steps():
    transistor = record(0.28, 0.021)
    largest = np.max(np.abs(np.diff(transistor) + np.diff(shifts())))
    assert largest > (0.28 + 0.021) * STEP
    model = transistor.copy()
    model[-10] -= 0.25 * largest
    assert agreement(model, transistor, shifts(), LEAD)["trace_pct"] == pytest.approx(25, rel=0.03)


def test_a_loop_that_pushes_the_error_away_fails():
    with pytest.raises(AgreementError):
        fit_gains(record(-0.2, 0.021), shifts(), LEAD)
    with pytest.raises(AgreementError):
        fit_gains(record(0.28, -0.01), shifts(), LEAD)


def test_a_dead_loop_fails():
    dead = np.r_[np.zeros(LEAD), np.full(60, -STEP)]
    with pytest.raises(AgreementError):
        fit_gains(dead, shifts(), LEAD)


def test_steps_taken_the_wrong_way_show_in_the_trace_and_the_fit():
    result = agreement(record(0.28, 0.021), record(0.28, 0.021, -shifts()), shifts(), LEAD)
    assert result["trace_pct"] > 100
    assert result["transistor_fit_residual_pct"] > 10


@pytest.mark.parametrize("model, transistor, shift, lead", [
    (record(0.28, 0.021)[:40], record(0.28, 0.021), shifts(), LEAD),
    (np.r_[record(0.28, 0.021)[:10], np.nan, record(0.28, 0.021)[11:]], record(0.28, 0.021), shifts(), LEAD),
    (record(0.28, 0.021), record(0.28, 0.021), shifts()[:-1], LEAD),
    (record(0.28, 0.021), record(0.28, 0.021), shifts(), LEAD + 1),
    (record(0.28, 0.021), record(0.28, 0.021), np.r_[0, STEP, shifts()[2:]], LEAD),
    (record(0.28, 0.021)[:LEAD + 8], record(0.28, 0.021)[:LEAD + 8], shifts()[:LEAD + 8], LEAD),
    ([], [], [], LEAD),
    (np.ones((2, 65)), np.ones((2, 65)), shifts(), LEAD),
])
def test_garbled_records_fail(model, transistor, shift, lead):
    with pytest.raises(AgreementError):
        agreement(model, transistor, shift, lead)
