import json
from pathlib import Path

import numpy as np
import pytest

from model.cycle_loop import (COUNTER_RESET_STATE, Codes, Cycle, CycleLoop, counter_fb, counter_next,
                              gray_encode, locked_codes, run_codes, step_response)
from model.parameters import ParameterError, Parameters

CASES = Path(__file__).parent / "cases"
REFERENCE_HZ = 37.5e6


def tt():
    return Parameters.from_json(CASES / "straight_line_tt.json")


def quiet(parameters):
    parameters.hold_leakage_a = 0.0
    return parameters


def settled(parameters, band, ratio_code, **codes):
    """A loop released at the locked vctrl and run until the first comparisons are over."""
    loop = CycleLoop(parameters)
    loop.vctrl_v = loop.lock_vctrl(band, ratio_code)
    run_codes(loop, Codes(osc_enable=1, band=band, ratio=ratio_code), 3)
    running = locked_codes(band, ratio_code)
    for name, value in codes.items():
        setattr(running, name, value)
    run_codes(loop, running, 20)
    return loop, running


@pytest.mark.parametrize("ratio_code", [0, 1, 2, 3, 4])
def test_divided_cycles_wanted_pattern_from_reset(ratio_code):
    ratio = 4 + ratio_code
    state = COUNTER_RESET_STATE
    pattern = []
    for _ in range(3 * ratio):
        state = counter_next(state, ratio_code)
        pattern.append(counter_fb(state))
    rises = [index for index in range(1, len(pattern)) if pattern[index] and not pattern[index - 1]]
    assert rises[0] == ratio - 1
    assert np.diff(rises).tolist() == [ratio, ratio]
    assert sum(pattern[rises[0]:rises[1]]) == ratio // 2


def test_free_running_frequency_and_gray_sequence():
    parameters = quiet(tt())
    loop = CycleLoop(parameters)
    loop.vctrl_v = 0.85
    free = Codes(osc_enable=1, div_reset=0, band=2, ratio=4)
    cycles = run_codes(loop, free, 40)
    _, f_hz, _ = loop.tables[2].lookup(0.85)
    # straight-line table: band 2 at mid window
    assert f_hz == pytest.approx((323.87e6 + 646.63e6) / 2, rel=1e-6)
    assert cycles[-1].frequency_hz == pytest.approx(f_hz, rel=1e-9)
    rises = np.concatenate([cycle.fb_rise_s for cycle in cycles[5:]])
    assert np.mean(np.diff(rises)) == pytest.approx(16 / f_hz, rel=1e-9)
    changes = [change for cycle in cycles for change in cycle.gray_changes]
    values = [gray for _, gray in changes]
    assert values[:9] == [gray_encode(count % 8) for count in range(1, 10)]
    falls = np.concatenate([cycle.fb_fall_s for cycle in cycles])
    assert changes[0][0] - falls[0] == pytest.approx(0.2e-9)


def test_phase_step_decays_by_one_minus_g_a_cycle():
    band, ratio_code = 2, 4
    loop, running = settled(quiet(tt()), band, ratio_code, hold_n=0)
    iin_a, f_hz, kinc = loop.tables[band].lookup(loop.vctrl_v)
    g = kinc * loop.parameters.proportional_ratio[running.alpha] * iin_a / f_hz
    assert 0.15 < g < 0.35

    # fb made 1 ns early, no integral path
    loop.phase_cycles += 1e-9 * f_hz
    errors = [cycle.errors_s[0] for cycle in run_codes(loop, running, 6)]
    assert errors[0] == pytest.approx(-1e-9, rel=1e-3)
    ratios = np.array(errors[1:]) / np.array(errors[:-1])
    assert ratios == pytest.approx(1 - g, rel=1e-3)


@pytest.mark.parametrize("ratios", [[0.2, 0.25, 0.35], [0.35, 0.25, 0.2]])
def test_phase_step_takes_the_pulse_ratio_at_the_operating_current(ratios):
    band, ratio_code = 2, 4
    parameters = quiet(tt())
    parameters.pulse_iin_a = [0.5e-3, 0.7e-3, 0.9e-3]
    parameters.pulse_ratio = [list(ratios)] * 4
    loop, running = settled(parameters.check(), band, ratio_code, hold_n=0)
    iin_a, f_hz, kinc = loop.tables[band].lookup(loop.vctrl_v)
    ratio = np.interp(iin_a, parameters.pulse_iin_a, ratios)
    assert abs(ratio - 0.25) > 0.005
    g = kinc * ratio * iin_a / f_hz

    loop.phase_cycles += 1e-9 * f_hz
    errors = [cycle.errors_s[0] for cycle in run_codes(loop, running, 6)]
    assert np.array(errors[1:]) / np.array(errors[:-1]) == pytest.approx(1 - g, rel=1e-3)


def test_late_feedback_is_pulled_in():
    band, ratio_code = 2, 4
    loop, running = settled(quiet(tt()), band, ratio_code)
    loop.phase_cycles -= 2e-9 * 600e6
    errors = [error for cycle in run_codes(loop, running, 120) for error in cycle.errors_s]
    assert len(errors) == 120
    assert errors[0] == pytest.approx(2e-9, rel=1e-3)
    assert errors[1] < errors[0]
    assert abs(errors[-1]) < 5e-12


def test_step_response_starts_at_minus_the_step():
    parameters = quiet(tt())
    vctrl_v = CycleLoop(parameters).lock_vctrl(2, 4)
    errors = step_response(parameters, 2, 4, vctrl_v, 2e-9, 60)
    assert errors.size == 60
    assert errors[0] == pytest.approx(-2e-9, rel=1e-3)
    assert -2e-9 < errors[1] < 0
    assert abs(errors[-1]) < 0.05e-9


def test_hold_leakage_moves_vctrl_by_ileak_tref_over_ci():
    parameters = tt()
    parameters.hold_leakage_a = -0.5e-9
    loop = CycleLoop(parameters, vctrl_v=0.9)
    run_codes(loop, Codes(), 100)
    assert loop.vctrl_v - 0.9 == pytest.approx(-0.5e-9 * 100 / REFERENCE_HZ / 10e-12, rel=1e-6)


def test_preset_settles_vctrl_to_its_level():
    loop = CycleLoop(tt(), vctrl_v=0.0)
    run_codes(loop, Codes(osc_enable=1, preset=3), 20)
    assert loop.vctrl_v == pytest.approx(1.2, abs=1e-4)


def test_stray_state_returns_by_itself():
    parameters = quiet(tt())
    loop = CycleLoop(parameters, vctrl_v=0.85, counter_state=0b0100)
    free = Codes(osc_enable=1, div_reset=0, band=2, ratio=4)
    # the earlier counter repeated 11010010 from 0100 at ratio 4; the added term
    # brings it back to the wanted cycle within eight counter clocks
    cycles = run_codes(loop, free, 20)
    rises = np.concatenate([cycle.fb_rise_s for cycle in cycles[3:]])
    assert np.mean(np.diff(rises)) == pytest.approx(16 / loop.frequency_hz(), rel=1e-6)


def test_div_reset_loads_the_state_after_the_fb_rise():
    loop = CycleLoop(quiet(tt()), vctrl_v=0.85, counter_state=0b0110)
    run_codes(loop, Codes(osc_enable=1, div_reset=0, band=2, ratio=4), 1)
    run_codes(loop, Codes(osc_enable=1, band=2, ratio=4), 2)
    assert loop.counter_state == 0b0001


def test_removed_edge_skips_one_gray_step():
    loop = CycleLoop(quiet(tt()), vctrl_v=0.85)
    free = Codes(osc_enable=1, div_reset=0, band=0, ratio=4)
    run_codes(loop, free, 4)
    before = loop.gray_count
    loop.removed_edges = 1
    cycles = run_codes(loop, free, 30)
    steps = sum(len(cycle.gray_changes) for cycle in cycles)
    rises = sum(len(cycle.fb_rise_s) for cycle in cycles)
    assert (loop.gray_count - before) % 8 == steps % 8
    assert steps == rises


def test_stopped_oscillator_gives_no_divided_edge():
    loop = CycleLoop(quiet(tt()), vctrl_v=0.85)
    loop.oscillator_fails = True
    cycles = run_codes(loop, Codes(osc_enable=1, div_reset=0, band=3, ratio=4), 10)
    assert all(not cycle.fb_rise_s and cycle.frequency_hz == 0 for cycle in cycles)


def garbled(change):
    data = json.loads((CASES / "straight_line_tt.json").read_text())
    change(data)
    return data


@pytest.mark.parametrize("change", [
    lambda data: data["bands"].pop(),
    lambda data: data["bands"][1]["f_hz"].reverse(),
    lambda data: data["bands"][2]["vctrl_v"].__setitem__(0, 0.6),
    lambda data: data.__setitem__("ci_f", 10.0),
    lambda data: data.__setitem__("ci_f", -1e-12),
    lambda data: data.__setitem__("integral_up_a", data["integral_up_a"][:5]),
    lambda data: data.pop("overlap_s"),
])
def test_garbled_parameters_fail(tmp_path, change):
    path = tmp_path / "corner.json"
    path.write_text(json.dumps(garbled(change)))
    with pytest.raises(ParameterError):
        CycleLoop(Parameters.from_json(path))


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        Parameters.from_json(tmp_path / "absent.json")


def test_div_reset_inside_the_gray_delay_cancels_the_change():
    loop = CycleLoop(quiet(tt()), vctrl_v=0.85)
    free = Codes(osc_enable=1, div_reset=0, band=2, ratio=4)
    run_codes(loop, free, 4)
    # a divided fall just before the reset leaves its Gray change pending
    loop._cycle = Cycle(loop.index, loop.time_s, 0.0, 0.0, 0)
    loop.codes = free
    loop.fb = 1
    loop._set_fb(0)
    pending_s = loop.gray_history[-1][0]
    assert pending_s > loop.time_s
    loop._apply(Codes(osc_enable=1, div_reset=1, band=2, ratio=4))
    times = [time_s for time_s, _ in loop.gray_history]
    assert times == sorted(times)
    assert loop.gray_history[-1] == (loop.time_s, gray_encode(0))
    assert loop.gray_count == 0
    assert all(time_s <= loop.time_s for time_s in times)
