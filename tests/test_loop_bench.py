import re

import numpy as np
import pytest

from benches import loop_bench
from model.spice import SimulationError
from model.waveform import crossings

PERIOD = loop_bench.REFERENCE_PERIOD_S


def pwl_points(lines):
    text = " ".join(line.lstrip("+") for line in lines)
    numbers = [float(word) for word in re.search(r"pwl\((.*)\)", text).group(1).split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def test_reference_edges_shift_once_at_the_step():
    edges = loop_bench.reference_edges(40e-9, 8, 5, 2e-9)
    assert np.allclose(np.diff(edges), [PERIOD] * 4 + [PERIOD + 2e-9] + [PERIOD] * 2)
    assert edges[0] == pytest.approx(40e-9)


def test_reference_source_crosses_mid_supply_at_the_edges():
    edges = loop_bench.reference_edges(40e-9, 8, 5, 2e-9)
    time, level = pwl_points(loop_bench.reference_source(1.8, edges))
    assert np.all(np.diff(time) > 0)
    dense = np.linspace(0, time[-1], 400001)
    wave = np.interp(dense, time, level)
    assert np.allclose(crossings(dense, wave, 0.9), edges, atol=1e-12)
    falling = crossings(dense, wave, 0.9, rising=False)
    assert np.allclose(falling - edges, PERIOD / 2, atol=1e-12)


class LinearOscillator(loop_bench.Bench):
    """A bench whose tuning runs follow f = a + b vctrl with no simulation."""

    def __init__(self, bottom_hz, slope_hz_per_v):
        self.bottom_hz = bottom_hz
        self.slope = slope_hz_per_v
        self.tuning_runs = 0

    def tune(self, band, vctrl):
        if self.tuning_runs >= loop_bench.TUNING_RUNS:
            raise SimulationError("too many runs")
        self.tuning_runs += 1
        bottom = self.bottom_hz + (3 - band) * -150e6
        return vctrl, bottom + self.slope * (vctrl - 0.5), 40e-9


def test_start_finds_the_offset_point_and_interpolates_lock():
    bench = LinearOscillator(450e6, 400e6)
    band, started, locked = bench.start(0.01)
    assert band == 3
    assert started[1] / loop_bench.TARGET_HZ - 1 == pytest.approx(0.01, abs=loop_bench.START_TOLERANCE)
    assert locked == pytest.approx(0.5 + 150e6 / 400e6, abs=1e-6)
    assert started[0] > locked
    assert bench.tuning_runs <= 4


def test_start_from_lock_for_a_zero_offset():
    bench = LinearOscillator(450e6, 400e6)
    _, started, locked = bench.start(0)
    assert started[1] == pytest.approx(loop_bench.TARGET_HZ, rel=loop_bench.LOCK_TOLERANCE)
    assert started[0] == pytest.approx(locked, abs=1e-6)


def test_start_takes_the_other_side_at_the_window_top():
    bench = LinearOscillator(600e6 - 400e6 * 0.695, 400e6)
    _, started, locked = bench.start(0.01)
    assert locked < loop_bench.WINDOW_V[1]
    assert started[1] / loop_bench.TARGET_HZ - 1 == pytest.approx(-0.01, abs=loop_bench.START_TOLERANCE)


def test_start_falls_back_to_band_2_above_the_window_bottom():
    bench = LinearOscillator(650e6, 400e6)
    band, _, locked = bench.start(0.01)
    assert band == 2
    assert locked == pytest.approx(0.5 + 100e6 / 400e6, abs=1e-6)


def test_start_fails_when_no_band_reaches():
    with pytest.raises(SimulationError):
        LinearOscillator(900e6, 400e6).start(0.01)
    with pytest.raises(SimulationError):
        LinearOscillator(100e6, 100e6).start(0.01)


class StubLoop:
    """Stands in for the per-cycle loop: a settled error of 30 ps and a (1 - g) decay after the step."""

    def __init__(self):
        self.calls = []

    def step_response(self, parameters, band, ratio_code, vctrl_v, step_s, cycles, alpha, icode):
        self.calls.append((band, ratio_code, vctrl_v, step_s, cycles, alpha, icode))
        return 30e-12 - step_s * 0.8 ** np.arange(cycles)


def test_model_response_leads_with_the_settled_comparison(monkeypatch):
    stub = StubLoop()
    monkeypatch.setattr(loop_bench, "cycle_loop", stub)
    response = loop_bench.model_response(None, 3, 16, 0.69, 2e-9, 12, 2, 5)
    assert response.size == 13
    assert response[0] == pytest.approx(30e-12)
    assert response[1] == pytest.approx(30e-12 - 2e-9)
    assert {call[1] for call in stub.calls} == {4}
    assert {(call[5], call[6]) for call in stub.calls} == {(2, 5)}
