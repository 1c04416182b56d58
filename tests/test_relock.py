import pytest

from model.cycle_loop import WAKE_CYCLES, Codes, CycleLoop, RelockError, relock, worst_error
from model.parameters import ParameterError

RATIO = 16
BAND = 3
TARGET_HZ = RATIO * 37.5e6
RELEASE = WAKE_CYCLES + 1
# late enough that the cycle of the release shows the gate step alone and the next one the first comparison alone
FIRST_COMPARISON_S = 5e-9


@pytest.fixture
def exit_set(make_parameters):
    def make(**changes):
        values = dict(gate_vctrl_step_v=0.0, restart_offset=0.0, first_vctrl_step_v=0.0,
                      first_comparison_s=FIRST_COMPARISON_S)
        values.update(changes)
        return make_parameters(**values)
    return make


def lock_point(parameters):
    return CycleLoop(parameters).tables[BAND].vctrl_for(TARGET_HZ)


def run(parameters, standby_s=50e-6, **options):
    return relock(parameters, RATIO, BAND, lock_point(parameters), standby_s, 2, 1, **options)


def kvco_hz_per_v(parameters, vctrl_v):
    table = CycleLoop(parameters).tables[BAND]
    return (table.lookup(vctrl_v + 1e-3)[1] - table.lookup(vctrl_v - 1e-3)[1]) / 2e-3


# restart offset

@pytest.mark.parametrize("offset", [0.006, -0.006])
def test_restart_offset_holds_the_oscillator_off_the_locked_frequency(exit_set, offset):
    result = run(exit_set(restart_offset=offset))
    before_release = result.oscillator_hz[RELEASE - 1] / TARGET_HZ - 1
    assert before_release == pytest.approx(offset, rel=0.02)


def test_restart_curve_runs_against_the_locked_frequency(exit_set):
    parameters = exit_set(restart_offset=-0.004, restart_time_s=[10e-9, 20e-9, 30e-9],
                          restart_error=[-0.2, -0.1, 0.0])
    loop = CycleLoop(parameters, vctrl_v=lock_point(parameters), ran_before=True)
    loop.step(Codes(osc_enable=1, band=BAND, ratio=4), Codes(osc_enable=1, band=BAND, ratio=4))
    started = loop.enabled_at_s
    assert loop.frequency_hz(started + 20e-9) / TARGET_HZ == pytest.approx(0.9 * 0.996, rel=1e-4)
    assert loop.frequency_hz(started + 40e-9) / TARGET_HZ == pytest.approx(0.996, rel=1e-4)


def test_cold_start_takes_no_standby_exit_term(exit_set):
    parameters = exit_set(restart_offset=0.05, gate_vctrl_step_v=0.1)
    loop = CycleLoop(parameters, vctrl_v=lock_point(parameters))
    codes = Codes(osc_enable=1, band=BAND, ratio=4)
    loop.step(codes, codes)
    assert loop.frequency_hz() / TARGET_HZ == pytest.approx(1, abs=1e-4)


# gate step

@pytest.mark.parametrize("step_v", [4e-3, -4e-3])
def test_gate_step_moves_vctrl_and_the_oscillator_as_the_pumps_start(exit_set, step_v):
    parameters = exit_set(gate_vctrl_step_v=step_v)
    start_v = lock_point(parameters)
    result = run(parameters)
    assert result.vctrl_v[RELEASE] - result.vctrl_v[RELEASE - 1] == pytest.approx(step_v, rel=1e-3)
    expected = kvco_hz_per_v(parameters, start_v) * step_v / TARGET_HZ
    assert result.oscillator_hz[RELEASE] / TARGET_HZ - 1 == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("step_v", [0.0, 20e-3, -20e-3])
def test_first_comparison_keeps_its_measured_time_error(exit_set, step_v):
    result = run(exit_set(gate_vctrl_step_v=step_v))
    assert result.errors_s[0] == pytest.approx(FIRST_COMPARISON_S, abs=2e-12)


# first comparison step

@pytest.mark.parametrize("step_v", [3e-3, -3e-3])
def test_first_comparison_moves_vctrl_by_the_measured_step(exit_set, step_v):
    result = run(exit_set(first_vctrl_step_v=step_v))
    across = result.vctrl_v[RELEASE + 1] - result.vctrl_v[RELEASE]
    assert across == pytest.approx(step_v, rel=1e-3)
    assert len(result.errors_s) >= 2


def test_first_comparison_step_replaces_the_pump_charge_once(exit_set):
    measured = run(exit_set(first_vctrl_step_v=0.0))
    assert measured.vctrl_v[RELEASE + 1] == pytest.approx(measured.vctrl_v[RELEASE], abs=1e-6)
    later = measured.vctrl_v[RELEASE + 2] - measured.vctrl_v[RELEASE + 1]
    # a 3 ns late fb at icode 1 charges 4 uA x (3 ns) / 10 pF on the second comparison's pulse or so
    assert later > 0.5e-3


# relock

# with the first comparison on the reference edge, so that only the terms pull the loop

@pytest.mark.parametrize("term, value", [("restart_offset", -0.03), ("restart_offset", 0.03),
                                         ("gate_vctrl_step_v", -40e-3), ("gate_vctrl_step_v", 40e-3),
                                         ("first_vctrl_step_v", -40e-3), ("first_vctrl_step_v", 40e-3)])
def test_terms_that_pull_the_oscillator_off_lengthen_the_relock(exit_set, term, value):
    plain = run(exit_set(first_comparison_s=0.0)).relock_s
    half = run(exit_set(first_comparison_s=0.0, **{term: value / 2})).relock_s
    full = run(exit_set(first_comparison_s=0.0, **{term: value})).relock_s
    assert plain < half < full


def test_offset_and_gate_step_that_cancel_bring_the_oscillator_back_to_lock(exit_set):
    parameters = exit_set()
    step_v = -30e-3
    stepped_hz = TARGET_HZ + kvco_hz_per_v(parameters, lock_point(parameters)) * step_v
    alone = run(exit_set(gate_vctrl_step_v=step_v))
    both = run(exit_set(gate_vctrl_step_v=step_v, restart_offset=TARGET_HZ / stepped_hz - 1))
    assert alone.oscillator_hz[RELEASE] == pytest.approx(stepped_hz, rel=1e-4)
    assert both.oscillator_hz[RELEASE] == pytest.approx(TARGET_HZ, rel=1e-4)


def test_relock_counts_from_the_edge_that_takes_the_release(exit_set):
    result = run(exit_set())
    assert result.frequencies_hz[0] == 0.0
    assert result.frequencies_hz[1] > 0.0
    assert result.relock_s >= RELEASE / 37.5e6


def test_a_relock_that_never_settles_fails(exit_set):
    with pytest.raises(RelockError):
        run(exit_set(restart_offset=0.15), cycles=20)


@pytest.mark.parametrize("change", ["gate_vctrl_step_v", "restart_offset"])
def test_a_set_without_the_exit_terms_fails(exit_set, change):
    with pytest.raises(ParameterError, match=change):
        run(exit_set(**{change: None}))


@pytest.mark.parametrize("ratio, standby_s", [(15, 50e-6), (16, 1e-9)])
def test_relock_refuses_a_start_it_cannot_run(exit_set, ratio, standby_s):
    parameters = exit_set()
    with pytest.raises(ParameterError):
        relock(parameters, ratio, BAND, lock_point(parameters), standby_s, 2, 1)


def test_worst_error_keeps_its_sign_in_both_orders():
    assert worst_error([101.0, 97.0], 100.0) == pytest.approx(-0.03)
    assert worst_error([97.0, 101.0], 100.0) == pytest.approx(-0.03)
    assert worst_error([103.0, 99.0], 100.0) == pytest.approx(0.03)
    assert worst_error([0.0, 103.0, 99.0], 100.0, start=1) == pytest.approx(0.03)
    with pytest.raises(ValueError):
        worst_error([100.0], 100.0, start=1)
