import numpy as np
import pytest

from model import lockmeasure
from model.waveform import WaveformError, crossings, read_wrdata

PERIOD = 1 / 37.5e6


def square(time, period, delay, vdd=1.8, edge=50e-12):
    """A clock with linear edges whose rising 50 % points fall at delay + k period."""
    phase = np.mod(time - delay + edge / 2, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return vdd * (rise - fall)


def test_crossings_find_rising_midpoints():
    time = np.linspace(0, 10 * PERIOD, 200001)
    edges = crossings(time, square(time, PERIOD, 3e-9), 0.9)
    expected = 3e-9 + PERIOD * np.arange(edges.size)
    assert edges.size == 10
    assert np.max(np.abs(edges - expected)) < 1e-13


def test_crossings_falling_are_half_a_period_later():
    time = np.linspace(0, 4 * PERIOD, 100001)
    wave = square(time, PERIOD, 3e-9)
    rising = crossings(time, wave, 0.9)
    falling = crossings(time, wave, 0.9, rising=False)
    assert falling[0] - rising[0] == pytest.approx(PERIOD / 2, abs=1e-12)


def test_phase_error_sign_late_feedback_is_positive():
    reference = 5e-9 + PERIOD * np.arange(20)
    errors = lockmeasure.phase_errors(reference, reference + 120e-12)
    assert np.allclose(errors, 120e-12)
    errors = lockmeasure.phase_errors(reference, reference - 2e-9)
    assert np.allclose(errors, -2e-9)


def test_phase_error_refuses_a_missing_feedback_edge():
    reference = 5e-9 + PERIOD * np.arange(20)
    feedback = np.delete(reference + 10e-12, 7)
    with pytest.raises(WaveformError):
        lockmeasure.phase_errors(reference, feedback)


def test_wander_is_peak_to_peak_of_the_last_cycles_in_both_orders():
    early = [500e-12] * 5
    rising = list(np.linspace(-10e-12, 30e-12, 10))
    assert lockmeasure.wander(early + rising) == pytest.approx(40e-12)
    assert lockmeasure.wander(early + rising[::-1]) == pytest.approx(40e-12)


def test_wander_needs_ten_cycles():
    with pytest.raises(WaveformError):
        lockmeasure.wander([0.0] * 9)


def test_frequency_error_of_a_known_clock():
    for ppm in (500.0, -500.0):
        frequency = 600e6 * (1 + ppm * 1e-6)
        edges = np.arange(2000) / frequency
        measured = lockmeasure.frequency_error_ppm(edges, 1e-6, 3e-6, 600e6)
        assert measured == pytest.approx(ppm, abs=0.5)


def test_frequency_counts_rising_edges_only():
    edges = np.arange(2000) / 600e6
    assert lockmeasure.mean_frequency(edges, 0, 3e-6) == pytest.approx(600e6)
    assert lockmeasure.mean_frequency(np.sort(np.r_[edges, edges + 0.5 / 600e6]), 0, 3e-6) == pytest.approx(1.2e9)


def test_mean_power_from_a_delivering_supply():
    time = np.linspace(0, 1e-6, 1001)
    current = np.where(time < 0.5e-6, -5e-3, -7e-3)
    assert lockmeasure.mean_power(time, current, 1.8, 0, 0.5e-6) == pytest.approx(9e-3, rel=1e-3)
    assert lockmeasure.mean_power(time, current, 1.8, 0.6e-6, 1e-6) == pytest.approx(12.6e-3, rel=1e-3)


def test_mean_power_refuses_a_window_outside_the_run():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(WaveformError):
        lockmeasure.mean_power(time, -np.ones(11), 1.8, 0.5e-6, 2e-6)


def test_read_wrdata(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(a) i(vsupply)\n 0.0 1.0 -1e-3\n 1e-9 1.5 -2e-3\n")
    columns = read_wrdata(path)
    assert list(columns) == ["time", "v(a)", "i(vsupply)"]
    assert columns["v(a)"][1] == 1.5


@pytest.mark.parametrize("text", [
    "",
    " time v(a)\n 0.0 1.0\n",
    " time v(a)\n 0.0 1.0\n 1e-9 nope\n",
    " time v(a)\n 0.0 1.0\n 1e-9\n",
    " time v(a)\n 1e-9 1.0\n 0.0 1.0\n",
])
def test_read_wrdata_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(WaveformError):
        read_wrdata(path)


def test_read_wrdata_refuses_a_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.txt")


def test_residual_is_the_magnitude_of_the_mean_in_both_signs():
    early = [2e-9] * 5
    late = list(np.linspace(100e-12, 140e-12, 10))
    assert lockmeasure.residual(early + late) == pytest.approx(120e-12)
    assert lockmeasure.residual([-value for value in early + late]) == pytest.approx(120e-12)
    assert lockmeasure.residual(early + late[::-1]) == pytest.approx(120e-12)


def test_residual_sees_an_offset_that_the_wander_misses():
    errors = [300e-12] * 10
    assert lockmeasure.wander(errors) == 0
    assert lockmeasure.residual(errors) == pytest.approx(300e-12)


def test_residual_needs_ten_cycles():
    with pytest.raises(WaveformError):
        lockmeasure.residual([0.0] * 9)


def test_edge_distance_takes_the_nearest_reference_edge_on_either_side():
    reference = 5e-9 + PERIOD * np.arange(12)
    transitions = reference[:-1] + PERIOD / 2
    assert lockmeasure.edge_distance(reference, transitions, 0, 1) == pytest.approx(PERIOD / 2)
    late = np.r_[transitions, reference[6] + 3e-9]
    early = np.r_[transitions, reference[6] - 2e-9]
    assert lockmeasure.edge_distance(reference, late, 0, 1) == pytest.approx(3e-9)
    assert lockmeasure.edge_distance(reference, early, 0, 1) == pytest.approx(2e-9)
    assert lockmeasure.edge_distance(reference, np.r_[late, early[-1]], 0, 1) == pytest.approx(2e-9)


def test_edge_distance_keeps_to_its_window():
    reference = 5e-9 + PERIOD * np.arange(12)
    transitions = np.r_[reference[2] + 0.1e-9, reference[:-1] + PERIOD / 2]
    assert lockmeasure.edge_distance(reference, transitions, reference[2], reference[-1]) == pytest.approx(0.1e-9)
    assert lockmeasure.edge_distance(reference, transitions, reference[3], reference[-1]) == pytest.approx(PERIOD / 2)


def test_edge_distance_fails_with_no_transition():
    reference = 5e-9 + PERIOD * np.arange(12)
    with pytest.raises(WaveformError):
        lockmeasure.edge_distance(reference, [], 0, 1)
    with pytest.raises(WaveformError):
        lockmeasure.edge_distance(reference, [reference[1] + 1e-9], reference[3], 1)


def loop_waves(time, delay, vdd=1.8):
    return {"time": time, "ref": square(time, PERIOD, 3e-9, vdd), "fb": square(time, PERIOD, 3e-9 + delay, vdd),
            "clk_out": square(time, PERIOD / 16, 1e-9, vdd)}


def test_loop_edges_give_the_reference_the_errors_and_the_clock():
    time = np.linspace(0, 12 * PERIOD, 400001)
    source = 3e-9 + PERIOD * np.arange(12)
    reference, errors, clock = lockmeasure.loop_edges(loop_waves(time, 20e-12), 1.8, source)
    assert np.max(np.abs(reference - source)) < 1e-12
    assert np.max(np.abs(errors - 20e-12)) < 1e-12
    assert clock.size == 12 * 16


def test_loop_edges_refuse_a_reference_edge_lost_at_the_detector():
    time = np.linspace(0, 12 * PERIOD, 400001)
    source = 3e-9 + PERIOD * np.arange(13)
    with pytest.raises(WaveformError, match="12 reference edges at the detector, 13 in the source"):
        lockmeasure.loop_edges(loop_waves(time, 0.0), 1.8, source)


def test_detector_reference_needs_no_feedback_or_clock():
    time = np.linspace(0, 12 * PERIOD, 400001)
    source = 3e-9 + PERIOD * np.arange(12)
    reference = lockmeasure.detector_reference({"time": time, "ref": square(time, PERIOD, 3e-9)}, 1.8, source)
    assert np.max(np.abs(reference - source)) < 1e-12
