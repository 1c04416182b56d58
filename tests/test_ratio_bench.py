import numpy as np
import pytest

from benches import ratio_bench
from model import registers
from model.spice import SimulationError
from model.waveform import WaveformError


def clock(period, high, cycles, delay=1e-9, points=400):
    """A clock with straight 20 ps edges, high for high seconds from each rising 50 % point."""
    edge = 20e-12
    time, level = [0.0], [0.0]
    for cycle in range(cycles):
        rise = delay + cycle * period
        for at, value in ((rise - edge / 2, 0), (rise + edge / 2, 1.8),
                          (rise + high - edge / 2, 1.8), (rise + high + edge / 2, 0)):
            time.append(at)
            level.append(value)
    dense = np.linspace(0, time[-1] + period / 4, points * cycles)
    return dense, np.interp(dense, time, level)


def test_duty_cycle_reads_a_known_clock():
    time, wave = clock(1 / 450e6, 0.4 / 450e6, 12)
    assert ratio_bench.duty_cycle(time, wave, 0.9, 0, time[-1]) == pytest.approx(0.4, abs=2e-3)


def test_duty_cycle_tells_high_from_low():
    time, wave = clock(2e-9, 0.8e-9, 10)
    assert ratio_bench.duty_cycle(time, wave, 0.9, 0, time[-1]) == pytest.approx(0.4, abs=2e-3)
    assert ratio_bench.duty_cycle(time, 1.8 - wave, 0.9, 0, time[-1]) == pytest.approx(0.6, abs=2e-3)


def test_duty_cycle_counts_whole_periods_inside_the_window():
    time, wave = clock(2e-9, 0.5e-9, 10)
    assert ratio_bench.duty_cycle(time, wave, 0.9, 4.5e-9, 16e-9) == pytest.approx(0.25, abs=2e-3)


def test_duty_cycle_fails_on_a_missing_edge_or_a_flat_wave():
    time, wave = clock(2e-9, 0.8e-9, 10)
    broken = wave.copy()
    broken[(time > 6.5e-9) & (time < 9.5e-9)] = 1.8
    with pytest.raises(WaveformError):
        ratio_bench.duty_cycle(time, broken, 0.9, 0, time[-1])
    with pytest.raises(WaveformError):
        ratio_bench.duty_cycle(time, np.zeros_like(time), 0.9, 0, time[-1])


def figures(power, spur, error, duty):
    return {"power_mw": power, "spur_dbc": spur, "static_phase_error_ps": error, "duty_pct": duty}


@pytest.mark.parametrize("order", [1, -1])
def test_summary_picks_the_worst_in_either_order(order):
    rows = [figures(9.5, -52.0, 12.0, 49.0), figures(14.0, -41.0, 30.0, 51.5), figures(11.0, -47.0, 4.0, 50.2)]
    results = dict(zip((8, 12, 16), rows[::order]))
    worst = ratio_bench.summary(results)
    assert worst == {"power_max_mw": 14.0, "spur_max_dbc": -41.0, "static_phase_error_max_ps": 30.0,
                     "duty_min_pct": 49.0, "duty_max_pct": 51.5}


def test_summary_fails_with_no_ratio():
    with pytest.raises(WaveformError):
        ratio_bench.summary({})


def test_pump_deck_defaults_are_the_n16_registers():
    text = ratio_bench.PUMP_DECK.read_text()
    alpha_code, icode = registers.read_defaults()[16]
    same = {"ratio": 16, "band_code": 3, "alpha_code": alpha_code, "icode": icode}
    variant = ratio_bench.pump_variant(text, same)
    assert variant.splitlines()[1:] == text.splitlines()[1:]
    assert variant.splitlines()[0] == f"pump at N = 16, band 3, alpha code {alpha_code}, icode {icode}"


def test_pump_variant_sets_each_parameter():
    text = ratio_bench.PUMP_DECK.read_text()
    variant = ratio_bench.pump_variant(text, {"ratio": 10, "band_code": 1, "alpha_code": 1, "icode": 2})
    for line in (".param ratio = 10", ".param band_code = 1", ".param alpha_code = 1", ".param icode = 2"):
        assert variant.count(line + "\n") == 1
    assert "error" not in variant.splitlines()[0]


def test_pump_variant_fails_on_a_deck_without_the_parameter():
    text = ratio_bench.PUMP_DECK.read_text().replace(".param icode = ", ".param icode_value = ")
    with pytest.raises(SimulationError):
        ratio_bench.pump_variant(text, {"ratio": 10, "band_code": 1, "alpha_code": 1, "icode": 2})
