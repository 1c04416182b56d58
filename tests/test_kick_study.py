import numpy as np
import pytest

from benches import kick_study


def clock(period, count, start=0.0):
    return start + period * np.arange(count)


def test_advance_after_a_kick_in_periods():
    period = 1 / 600e6
    reference = clock(period, 600)
    kicked = reference.copy()
    kicked[300:] -= 0.2 * period
    shifts = kick_study.phase_shift(reference, kicked, [(100 * period, 200 * period), (400 * period, 500 * period)])
    assert np.diff(shifts) == pytest.approx([0.2], abs=1e-9)


def test_retard_reads_negative():
    period = 1 / 600e6
    reference = clock(period, 600)
    kicked = reference.copy()
    kicked[300:] += 0.1 * period
    shifts = kick_study.phase_shift(reference, kicked, [(100 * period, 200 * period), (400 * period, 500 * period)])
    assert np.diff(shifts) == pytest.approx([-0.1], abs=1e-9)


def test_windows_in_either_order_keep_their_own_shift():
    period = 1 / 600e6
    reference = clock(period, 600)
    kicked = reference.copy()
    kicked[300:] -= 0.3 * period
    early, late = (100 * period, 200 * period), (400 * period, 500 * period)
    assert kick_study.phase_shift(reference, kicked, [late, early]) == pytest.approx([0.3, 0.0], abs=1e-9)


def test_window_without_edges_fails():
    reference = clock(1e-9, 100)
    with pytest.raises(kick_study.KickError):
        kick_study.phase_shift(reference, reference, [(200e-9, 300e-9)])


def test_unmatched_runs_fail():
    reference = clock(1e-9, 100)
    with pytest.raises(kick_study.KickError):
        kick_study.phase_shift(reference, reference[:50], [(10e-9, 40e-9)])


def test_kick_inside_a_window_fails():
    reference = clock(1e-9, 100)
    kicked = reference.copy()
    kicked[50:] -= 0.4e-9
    with pytest.raises(kick_study.KickError):
        kick_study.phase_shift(reference, kicked, [(40e-9, 60e-9)])


def test_event_edges_put_the_leading_input_first():
    reference, feedback = kick_study.event_edges([1e-9, -2e-9])
    assert feedback[0] - reference[0] == pytest.approx(1e-9)
    assert reference[1] - feedback[1] == pytest.approx(2e-9)


def test_charge_of_a_known_pulse():
    time = np.linspace(0, 200e-9, 20001)
    current = np.where((time > 60e-9) & (time < 61e-9), 2e-4, 0.0)
    assert kick_study.charge_between(time, current, 58e-9, 98e-9) == pytest.approx(2e-13, abs=2e-16)
    assert kick_study.charge_between(time, -current, 58e-9, 98e-9) == pytest.approx(-2e-13, abs=2e-16)
    assert kick_study.charge_between(time, current, 62e-9, 98e-9) == pytest.approx(0.0, abs=1e-18)


def test_charge_outside_the_run_fails():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(kick_study.KickError):
        kick_study.charge_between(time, np.zeros_like(time), 150e-9, 190e-9)


def test_pulse_widths_read_up_less_down():
    time = np.linspace(0, 100e-9, 100001)
    up = np.where((time > 60e-9) & (time < 61.5e-9), 1.8, 0.0)
    dn = np.where((time > 61.2e-9) & (time < 61.5e-9), 1.8, 0.0)
    widths = kick_study.pulse_widths({"time": time, "up": up, "dn": dn}, 1.8, 1)
    assert widths == pytest.approx([1.2e-9], abs=2e-12)
    swapped = kick_study.pulse_widths({"time": time, "up": dn, "dn": up}, 1.8, 1)
    assert swapped == pytest.approx([-1.2e-9], abs=2e-12)


def test_missing_pulse_fails():
    time = np.linspace(0, 100e-9, 1001)
    up = np.where((time > 60e-9) & (time < 61e-9), 1.8, 0.0)
    with pytest.raises(kick_study.KickError):
        kick_study.pulse_widths({"time": time, "up": up, "dn": np.zeros_like(time)}, 1.8, 1)
