import math

import numpy as np
import pytest

from benches import ripple_loop_bench
from model.waveform import WaveformError

F0 = 600e6


def test_tone_is_twice_the_displacement_amplitude():
    times = np.arange(0, 1.2e-6, 1 / F0)
    displacement = 30e-12 * np.sin(2 * math.pi * 1e6 * times + 0.3) + 5e-12 + 2e-6 * times
    assert ripple_loop_bench.tone(times, displacement, 1e6) == pytest.approx(60e-12, rel=0.01)
    assert ripple_loop_bench.tone(times, 2 * displacement, 1e6) == pytest.approx(120e-12, rel=0.01)


def test_displacement_is_taken_from_an_even_clock_after_the_onset():
    period = 1 / F0
    edges = np.arange(0, 2e-6, period)
    late = edges + 10e-12 * np.sin(2 * math.pi * 1e6 * edges)
    times, displacement = ripple_loop_bench.transistor_displacement(late, 0.5e-6, 1.8e-6)
    assert times[0] >= 0 and times[-1] <= 1.3e-6
    assert ripple_loop_bench.tone(times, displacement, 1e6) == pytest.approx(20e-12, rel=0.02)


def test_too_few_edges_after_the_onset_fail():
    edges = np.arange(0, 100e-9, 1 / F0)
    with pytest.raises(WaveformError):
        ripple_loop_bench.transistor_displacement(edges, 90e-9, 100e-9)


def test_supply_source_starts_the_sine_at_the_onset():
    text = ripple_loop_bench.supply_source(1.8, 1e6, 533e-9)
    assert text == "dc 1.8 sin(1.8 0.01 1e+06 5.330000e-07 0 0)"


def test_a_frequency_outside_the_stated_list_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        ripple_loop_bench.main(["--header", "h", "--netlist", "n", "--dir", str(tmp_path), "--vdd", "1.8",
                                "--ripple-mhz", "7"])
