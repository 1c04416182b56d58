import re

import numpy as np
import pytest

from benches import loop_bench
from model import cycle_loop, zdomain
from model.agreement import agreement
from model.characterise import CharacterisationError
from model.parameters import Band, ParameterError
from model.spice import SimulationError
from model.waveform import WaveformError, crossings

PERIOD = loop_bench.REFERENCE_PERIOD_S
TAPS = (0.55, 0.9, 1.14)


def pwl_points(lines):
    text = " ".join(line.lstrip("+") for line in lines)
    numbers = [float(word) for word in re.search(r"pwl\((.*)\)", text).group(1).split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def test_reference_is_delayed_then_advanced_once_each():
    edges = loop_bench.reference_edges(40e-9, loop_bench.step_shifts(4, 3, 2))
    assert np.allclose(np.diff(edges), [PERIOD] * 3 + [PERIOD + 2e-9] + [PERIOD] * 2 + [PERIOD - 2e-9] + [PERIOD])
    assert edges[0] == pytest.approx(40e-9)


def test_reference_source_crosses_mid_supply_at_the_edges():
    edges = loop_bench.reference_edges(40e-9, loop_bench.step_shifts(5, 3, 2))
    time, level = pwl_points(loop_bench.reference_source(1.8, edges))
    assert np.all(np.diff(time) > 0)
    dense = np.linspace(0, time[-1], 400001)
    wave = np.interp(dense, time, level)
    assert np.allclose(crossings(dense, wave, 0.9), edges, atol=1e-12)
    falling = crossings(dense, wave, 0.9, rising=False)
    assert np.allclose(falling - edges, PERIOD / 2, atol=1e-12)


def test_the_oscillator_starts_at_the_operating_point():
    lines = loop_bench.stimulus(1.8, {}, 0.85, 2e-7, None, 30e-9)
    assert "vosc osc_enable 0 1.8" in lines
    assert ".ic v(xcore.vctrl)=0.850000 v(xcore.outp)=1.700000 v(xcore.outn)=1.0" in lines
    assert ".options method=trap klu" in lines


def table(make_band, centres=(260e6, 330e6, 470e6, 640e6), taps=TAPS):
    """A tuning table whose bands span 0.5 to 1.2 V, read between the taps."""
    return loop_bench.TuningTable([make_band(centre) for centre in centres], taps)


def test_the_window_is_the_measured_taps(make_band):
    tuning = table(make_band)
    assert tuning.window_v == (0.55, 1.14)
    assert tuning.preset_v == TAPS
    curve = tuning.bands[3]
    assert tuning.predict(3, float(np.interp(0.52, curve.vctrl_v, curve.f_hz))) is None
    assert tuning.predict(3, float(np.interp(1.16, curve.vctrl_v, curve.f_hz))) is None
    assert tuning.predict(3, float(np.interp(1.0, curve.vctrl_v, curve.f_hz))) == pytest.approx(1.0)


@pytest.mark.parametrize("taps", [(0.5, 1.2), (0.9, 0.55, 1.14), (0.55, 0.9, 0.9), (-0.1, 0.9, 1.14)])
def test_the_table_refuses_taps_out_of_order(make_band, taps):
    with pytest.raises(ParameterError):
        table(make_band, taps=taps)


class Runner:
    """Writes a tuning_curve log as the deck would, with or without the taps."""

    def __init__(self, folder, make_band, taps=True):
        self.folder = folder
        self.cpu_s = {}
        bands = [make_band(centre) for centre in (260e6, 330e6, 470e6, 640e6)]
        lines = [f"vctrl_p{k}_v = {value}" for k, value in enumerate(bands[0].vctrl_v)]
        for b, band in enumerate(bands):
            for k in range(len(band.vctrl_v)):
                lines += [f"f_band{b}_p{k}_mhz = {band.f_hz[k] / 1e6}", f"iin_band{b}_p{k}_ma = {band.iin_a[k] * 1e3}"]
        if taps:
            lines += [f"{name} = {level}" for name, level in zip(loop_bench.PRESET_FIGURES, (0.5, 0.88, 1.2))]
        self.text = "\n".join(lines) + "\n"

    def run(self, name, text):
        (self.folder / f"{name}.log").write_text(self.text)
        return self.text


def test_corner_tuning_reads_the_taps_that_the_deck_printed(tmp_path, make_band):
    values, tuning = loop_bench.corner_tuning(Runner(tmp_path, make_band))
    assert tuning.preset_v == (0.5, 0.88, 1.2)
    assert tuning.window_v == (0.5, 1.2)
    assert tuning.bands is values["bands"]


def test_corner_tuning_fails_without_the_taps(tmp_path, make_band):
    with pytest.raises(CharacterisationError):
        loop_bench.corner_tuning(Runner(tmp_path, make_band, taps=False))


class LinearOscillator(loop_bench.Bench):
    """A bench whose tuning runs follow the table's band, scaled by error, with no simulation."""

    def __init__(self, tuning, error=1.02):
        self.table = tuning
        self.error = error
        self.tuning_runs = 0
        self.voltages = []

    def tune(self, band, vctrl):
        if self.tuning_runs >= loop_bench.TUNING_RUNS:
            raise SimulationError("too many runs")
        self.tuning_runs += 1
        self.voltages.append(vctrl)
        curve = self.table.bands[band]
        return vctrl, self.error * float(np.interp(vctrl, curve.vctrl_v, curve.f_hz)), 40e-9


def test_start_finds_the_offset_point_from_the_table(make_band):
    tuning = table(make_band)
    bench = LinearOscillator(tuning)
    band, started, locked = bench.start(tuning, 0.01)
    assert band == 3
    assert started[1] / loop_bench.TARGET_HZ - 1 == pytest.approx(0.01, abs=loop_bench.START_TOLERANCE)
    curve = tuning.bands[3]
    assert locked == pytest.approx(np.interp(loop_bench.TARGET_HZ / 1.02, curve.f_hz, curve.vctrl_v), abs=1e-4)
    assert started[0] > locked
    assert bench.tuning_runs <= 3


def test_start_takes_one_run_where_the_table_is_right(make_band):
    tuning = table(make_band)
    bench = LinearOscillator(tuning, error=1.0)
    _, started, locked = bench.start(tuning, 0.01)
    assert bench.tuning_runs == 1
    assert started[1] == pytest.approx(1.01 * loop_bench.TARGET_HZ, rel=1e-9)
    curve = tuning.bands[3]
    assert locked == pytest.approx(np.interp(loop_bench.TARGET_HZ, curve.f_hz, curve.vctrl_v), abs=1e-3)


def test_start_from_lock_for_a_zero_offset(make_band):
    tuning = table(make_band)
    bench = LinearOscillator(tuning, error=0.98)
    _, started, locked = bench.start(tuning, 0)
    assert started[1] == pytest.approx(loop_bench.TARGET_HZ, rel=loop_bench.LOCK_TOLERANCE)
    assert started[0] == pytest.approx(locked, abs=1e-3)


def test_start_takes_the_other_side_at_the_window_top(make_band):
    # band 3 reaches 600 MHz just under the top tap, so 1 % above lies outside the window
    tuning = table(make_band, centres=(180e6, 250e6, 340e6, 466e6))
    bench = LinearOscillator(tuning, error=1.0)
    band, started, locked = bench.start(tuning, 0.01)
    assert band == 3
    assert locked < tuning.window_v[1]
    assert started[1] / loop_bench.TARGET_HZ - 1 == pytest.approx(-0.01, abs=loop_bench.START_TOLERANCE)
    assert max(bench.voltages) <= tuning.window_v[1]


def test_start_keeps_the_band_that_the_search_keeps(make_band):
    tuning = table(make_band, centres=(330e6, 420e6, 560e6, 780e6))
    band, _, _ = LinearOscillator(tuning).start(tuning, 0.01)
    assert band == zdomain.searched_band(tuning, 16) == 2


def test_start_fails_when_the_search_leaves_the_window(make_band):
    tuning = table(make_band)
    with pytest.raises(SimulationError):
        LinearOscillator(tuning, error=1.6).start(tuning, 0.01)
    with pytest.raises(zdomain.ModelError):
        table_low = table(make_band, centres=(100e6, 130e6, 160e6, 200e6))
        LinearOscillator(table_low).start(table_low, 0.01)


def clock(time, edges, vdd=1.8, edge=40e-12, high=None):
    """A clock whose rising 50 % points fall at edges, high for high (half its period) after each."""
    wave = np.zeros_like(time)
    for index, rise in enumerate(edges):
        width = high if high is not None else (edges[min(index + 1, len(edges) - 1)] - edges[max(index - 1, 0)]) / 4
        wave += np.clip((time - rise) / edge + 0.5, 0, 1) - np.clip((time - rise - width) / edge + 0.5, 0, 1)
    return vdd * wave


def loop_waves(errors, shifts, output_hz=loop_bench.TARGET_HZ, supply_a=-6e-3):
    """Waves of a loop run whose divided edges lead or lag the reference by errors."""
    reference = loop_bench.reference_edges(40e-9, shifts)
    feedback = reference + errors
    stop = reference[-1] + PERIOD / 2
    time = np.arange(0, stop, 10e-12)
    output = np.arange(1e-9, stop, 1 / output_hz)
    waves = {"time": time, "ref": clock(time, reference, high=PERIOD / 2),
             "fb": clock(time, feedback, high=PERIOD / 2), "clk_out": clock(time, output, high=0.5 / output_hz),
             "supply": np.full_like(time, supply_a), "vctrl": 0.7 + 1e-3 * np.sin(time / 1e-7)}
    gray = clock(time, (feedback + PERIOD / 2)[::2], high=PERIOD)
    waves.update(gray2=gray, gray1=np.zeros_like(time), gray0=np.zeros_like(time))
    return waves, reference


def test_measure_reads_lock_and_settling_around_both_steps():
    shifts = loop_bench.step_shifts(20, 15, 20)
    errors = np.full(shifts.size, 10e-12)
    errors[10:20] = np.linspace(-30e-12, 50e-12, 10)
    errors[25:35] = np.linspace(70e-12, 40e-12, 10)
    errors[-10:] = np.linspace(-5e-12, -25e-12, 10)
    waves, reference = loop_waves(errors, shifts)
    result = loop_bench.measure(waves, 1.8, reference, (20, 35))
    assert np.allclose(result["errors"], errors, atol=0.5e-12)
    assert result["phase_wander_ps"] == pytest.approx(20, abs=0.5)
    assert result["residual_phase_ps"] == pytest.approx(15, abs=0.5)
    assert result["pre_step_wander_ps"] == pytest.approx(80, abs=0.5)
    assert result["pre_step_residual_ps"] == pytest.approx(10, abs=0.5)
    assert result["pre_advance_wander_ps"] == pytest.approx(30, abs=0.5)
    assert result["pre_advance_residual_ps"] == pytest.approx(55, abs=0.5)
    assert result["frequency_error_ppm"] == pytest.approx(0, abs=2)
    assert result["power_mw"] == pytest.approx(10.8, rel=1e-6)
    assert result["gray_delay_ns"] == pytest.approx(PERIOD / 2 * 1e9 - 0.025, abs=0.01)


def test_measure_reads_a_fast_clock_with_its_sign():
    shifts = loop_bench.step_shifts(20, 15, 20)
    waves, reference = loop_waves(np.zeros(shifts.size), shifts, output_hz=loop_bench.TARGET_HZ * 1.0005)
    result = loop_bench.measure(waves, 1.8, reference, (20, 35))
    assert result["frequency_offset_ppm"] == pytest.approx(500, abs=5)


def test_measure_refuses_a_run_too_short_for_its_steps():
    shifts = loop_bench.step_shifts(20, 15, 8)
    waves, reference = loop_waves(np.zeros(shifts.size), shifts)
    with pytest.raises(WaveformError):
        loop_bench.measure(waves, 1.8, reference, (20, 35))
    with pytest.raises(WaveformError):
        loop_bench.measure(waves, 1.8, reference, (8, 35))


def test_model_record_repeats_the_step_response_of_the_model(parameters):
    loop = cycle_loop.CycleLoop(parameters)
    vctrl = loop.lock_vctrl(3, 4)
    shifts = loop_bench.step_shifts(4, 20, 0)
    record = loop_bench.model_record(parameters, 3, vctrl, shifts, 2, 3)
    settled = cycle_loop.step_response(parameters, 3, 4, vctrl, 0.0, 4, alpha=2, icode=3, settle_cycles=40)
    stepped = cycle_loop.step_response(parameters, 3, 4, vctrl, 2e-9, 20, alpha=2, icode=3, settle_cycles=44)
    assert np.allclose(record[:4], settled, atol=1e-15)
    assert np.allclose(record[4:], stepped, atol=1e-15)


def test_model_record_advanced_step_mirrors_the_delayed_one(parameters):
    vctrl = cycle_loop.CycleLoop(parameters).lock_vctrl(3, 4)
    delayed = loop_bench.model_record(parameters, 3, vctrl, loop_bench.step_shifts(4, 30, 0), 2, 3)
    advanced = loop_bench.model_record(parameters, 3, vctrl, -loop_bench.step_shifts(4, 30, 0), 2, 3)
    assert delayed[4] - delayed[3] == pytest.approx(-2e-9, rel=1e-3)
    assert advanced[4] - advanced[3] == pytest.approx(2e-9, rel=1e-3)
    assert np.allclose(advanced - advanced[3], -(delayed - delayed[3]), atol=0.05 * 2e-9)


def record_of(parameters, shifts):
    vctrl = cycle_loop.CycleLoop(parameters).lock_vctrl(3, 4)
    return loop_bench.model_record(parameters, 3, vctrl, shifts, 2, 3)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_a_model_with_a_wrong_integral_gain_fails_the_row(make_parameters, factor):
    shifts = loop_bench.step_shifts(loop_bench.LEAD_CYCLES, loop_bench.DELAYED_CYCLES, loop_bench.ADVANCED_CYCLES)
    true = make_parameters()
    transistor = record_of(true, shifts)
    wrong = make_parameters(integral_up_a=[factor * value for value in true.integral_up_a],
                            integral_down_a=[factor * value for value in true.integral_down_a])
    result = agreement(record_of(wrong, shifts), transistor, shifts, loop_bench.LEAD_CYCLES)
    assert result["integral_pct"] == pytest.approx(100 * abs(factor - 1), rel=0.1)
    assert result["trace_pct"] > 20
    assert result["agreement_pct"] > 20


def test_a_model_with_the_right_gains_passes_the_row(make_parameters):
    shifts = loop_bench.step_shifts(loop_bench.LEAD_CYCLES, loop_bench.DELAYED_CYCLES, loop_bench.ADVANCED_CYCLES)
    true = make_parameters()
    result = agreement(record_of(true, shifts), record_of(true, shifts), shifts, loop_bench.LEAD_CYCLES)
    assert result["agreement_pct"] < 1e-6
    fitted = zdomain.Loop(result["transistor_gain"], result["transistor_integral_gain"], 37.5e6, 16)
    own = zdomain.Loop.from_parameters(true, 3, 16, 2, 3)
    assert result["transistor_gain"] == pytest.approx(own.g, rel=0.03)
    assert result["transistor_integral_gain"] == pytest.approx(own.a, rel=0.05)
    assert fitted.phase_margin_deg() == pytest.approx(own.phase_margin_deg(), abs=1.5)


def test_the_band_search_reads_the_measured_mid_tap(make_band):
    centres = (260e6, 330e6, 470e6, 640e6)
    middle = table(make_band, centres, taps=(0.5, 0.85, 1.2))
    assert [zdomain.searched_band(middle, ratio) for ratio in (8, 10, 12, 14, 16)] == [1, 1, 2, 2, 3]
    # with the mid tap low, band 3 runs nearer 525 MHz than band 2 does
    low = table(make_band, centres, taps=(0.5, 0.6, 1.2))
    assert zdomain.searched_band(low, 14) == 3


def test_the_table_refuses_a_falling_band(make_band):
    bands = [make_band(centre) for centre in (260e6, 330e6, 470e6, 640e6)]
    bands[2] = Band(vctrl_v=bands[2].vctrl_v, iin_a=bands[2].iin_a, f_hz=bands[2].f_hz[::-1])
    with pytest.raises(ParameterError):
        loop_bench.TuningTable(bands, TAPS)
