import math

import numpy as np
import pytest

from model import zdomain
from model.cycle_loop import step_response
from model.parameters import ParameterError, Parameters
from model.zdomain import Figure, Loop, ModelError, operating_point, serving_bands

REFERENCE_HZ = 37.5e6


def design_loop(gain):
    """The architecture's loop: g a cycle and a zero at a quarter of the crossover."""
    return Loop(gain, gain ** 2 / 4, REFERENCE_HZ, 16)


def test_continuous_limit_at_alpha_four_sixteenths():
    loop = design_loop(0.25)
    # crossover near alpha fref in rad/s, raised about 3 % by the zero
    assert loop.crossovers_hz() == pytest.approx([0.25 * REFERENCE_HZ / (2 * math.pi) * 1.06], rel=0.03)
    assert loop.bandwidth_hz() == pytest.approx(2.2e6, rel=0.03)
    # atan(4) less half a reference period of delay at the crossover
    delay_deg = 360 * loop.crossovers_hz()[0] / REFERENCE_HZ / 2
    assert loop.phase_margin_deg() == pytest.approx(math.degrees(math.atan(4)) - delay_deg, abs=2.5)


def test_bandwidth_follows_the_proportional_gain():
    assert design_loop(0.125).bandwidth_hz() == pytest.approx(1.0e6, rel=0.05)
    assert design_loop(0.34).bandwidth_hz() == pytest.approx(3.2e6, rel=0.05)


def test_more_integral_gain_costs_phase_margin():
    gentle = Loop(0.25, 0.01, REFERENCE_HZ, 16)
    strong = Loop(0.25, 0.03, REFERENCE_HZ, 16)
    assert strong.phase_margin_deg() < gentle.phase_margin_deg() - 5
    assert strong.bandwidth_hz() > gentle.bandwidth_hz()


def test_transfers_at_low_and_high_offsets():
    loop = design_loop(0.25)
    assert abs(loop.closed_loop(10e3)) == pytest.approx(1, abs=1e-3)
    assert abs(loop.error_transfer(10e3)) < 1e-3
    assert abs(loop.error_transfer(15e6)) == pytest.approx(1, abs=0.25)
    assert np.allclose(loop.closed_loop(1e6) + loop.error_transfer(1e6), 1)


def test_unstable_loop_is_refused():
    loop = Loop(2.5, 0.01, REFERENCE_HZ, 16)
    assert not loop.stable()
    with pytest.raises(ModelError):
        loop.phase_margin_deg()
    with pytest.raises(ModelError):
        loop.bandwidth_hz()


def test_gains_from_a_linear_oscillator(parameters):
    point = operating_point(parameters, 3, 16)
    assert point.linearity == pytest.approx(1, abs=1e-6)
    assert point.gm_s == pytest.approx(0.7e-3, rel=1e-6)
    loop = Loop.from_parameters(parameters, 3, 16, alpha_code=1, icode=3)
    assert loop.g == pytest.approx(0.25, rel=1e-6)
    expected = (1 / REFERENCE_HZ) * point.kinc_hz_per_a * 0.7e-3 * 8e-6 / (600e6 * 10e-12)
    assert loop.a == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("ratios", [[0.2, 0.25, 0.35], [0.35, 0.25, 0.2]])
def test_proportional_gain_takes_the_pulse_ratio_at_the_operating_current(make_parameters, ratios):
    parameters = make_parameters(pulse_iin_a=[0.45e-3, 0.55e-3, 0.85e-3], pulse_ratio=[list(ratios)] * 4)
    point = operating_point(parameters, 3, 16)
    ratio = np.interp(point.iin_a, [0.45e-3, 0.55e-3, 0.85e-3], ratios)
    assert abs(ratio - 0.25) > 0.005
    loop = Loop.from_parameters(parameters, 3, 16, alpha_code=1, icode=3)
    assert loop.g == pytest.approx(ratio * point.linearity, rel=1e-6)


def test_linearity_is_resolved_from_a_bent_table(make_parameters, make_band):
    offset = 0.1e-3
    parameters = make_parameters(bands=[make_band(640e6, offset_a=offset) for _ in range(4)])
    point = operating_point(parameters, 3, 16)
    assert point.linearity == pytest.approx(point.iin_a / (point.iin_a + offset), rel=2e-3)
    assert Loop.from_parameters(parameters, 3, 16, 1, 3).g == pytest.approx(0.25 * point.linearity, rel=2e-3)


def test_linearity_over_the_window(make_parameters, make_band):
    offset = 0.1e-3
    band = make_band(640e6, offset_a=offset)
    parameters = make_parameters(bands=[band] * 4)
    low, high = zdomain.linearity_range(parameters, 3)
    assert low == pytest.approx(band.iin_a[0] / (band.iin_a[0] + offset), rel=1e-3)
    assert high == pytest.approx(band.iin_a[-1] / (band.iin_a[-1] + offset), rel=1e-3)
    assert zdomain.linearity_range(make_parameters(), 0) == pytest.approx((1, 1), rel=1e-6)


def test_serving_bands(parameters):
    assert serving_bands(parameters, 16) == [2, 3]
    assert serving_bands(parameters, 8) == [0, 1]
    with pytest.raises(ModelError):
        operating_point(parameters, 0, 16)


def test_summary_picks_the_worst_in_either_order(parameters):
    def figure(bandwidth, margin):
        return Figure(16, 3, 1, 3, bandwidth, margin, 1e6, 0.25, 0.015, operating_point(parameters, 3, 16))

    first, second = figure(1.2e6, 70.0), figure(2.6e6, 58.0)
    for figures in ([first, second], [second, first]):
        assert zdomain.summary(figures) == (1.2e6, 2.6e6, 58.0)
    with pytest.raises(ModelError):
        zdomain.summary([])


def test_evaluate_covers_every_ratio_and_serving_band(parameters):
    defaults = {ratio: (1, 2) for ratio in (8, 10, 12, 14, 16)}
    figures = zdomain.evaluate(parameters, defaults)
    pairs = {(figure.ratio, figure.band) for figure in figures}
    assert pairs == {(ratio, band) for ratio in (8, 10, 12, 14, 16) for band in serving_bands(parameters, ratio)}
    assert all(1e6 < figure.bandwidth_hz < 3e6 for figure in figures)


@pytest.mark.parametrize("offset", [0.0, 0.15e-3])
def test_linear_model_follows_the_per_cycle_loop(make_parameters, make_band, offset):
    parameters = make_parameters(bands=[make_band(centre, offset_a=offset) for centre in (260e6, 330e6, 470e6, 640e6)])
    step = 20e-12
    cycles = 60
    loop = Loop.from_parameters(parameters, 3, 16, 1, 3)
    linear = loop.step_errors(step, cycles)
    stepped = step_response(parameters, 3, 4, operating_point(parameters, 3, 16).vctrl_v, step, cycles,
                            alpha=1, icode=3)
    assert linear[0] == pytest.approx(-step, rel=1e-6)
    assert linear[1] == pytest.approx(-step * (1 - loop.g - loop.a), rel=1e-6)
    assert np.max(np.abs(linear - stepped)) < 0.01 * step


def test_half_the_proportional_gain_is_seen_by_the_comparison(parameters):
    loop = Loop.from_parameters(parameters, 3, 16, 1, 3)
    weak = Loop(loop.g / 2, loop.a, REFERENCE_HZ, 16)
    difference = weak.step_errors(20e-12, 20) - loop.step_errors(20e-12, 20)
    assert np.max(np.abs(difference)) > 0.1 * 20e-12


def test_garbled_parameters_fail(tmp_path, parameters, make_parameters, make_band):
    path = tmp_path / "set.json"
    parameters.to_json(path)
    path.write_text(path.read_text().replace('"ci_f": 1e-11', '"ci_f": 10'))
    with pytest.raises(ParameterError):
        Parameters.from_json(path)
    with pytest.raises(ModelError):
        Loop.from_parameters(parameters, 3, 16, alpha_code=4, icode=3)
    with pytest.raises(ModelError):
        Loop.from_parameters(parameters, 3, 16, alpha_code=1, icode=-1)
    slow = make_parameters(bands=[make_band(centre) for centre in (200e6, 210e6, 220e6, 230e6)])
    with pytest.raises(ModelError):
        zdomain.evaluate(slow, {ratio: (1, 2) for ratio in (8, 10, 12, 14, 16)})
