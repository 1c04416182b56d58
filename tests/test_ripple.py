import math

import numpy as np
import pytest

from model import ripple
from model.ripple import RippleError

F0 = 600e6
FREF = 37.5e6
AMPLITUDE = 0.01


def modulated_edges(deviation_hz, ripple_hz, phase, stop=1.2e-6, start=0.0):
    """Rising edges of a clock whose frequency is F0 + deviation cos(w t + phase)."""
    w = 2 * math.pi * ripple_hz
    time = np.linspace(start, stop, 2_000_001)
    cycles = F0 * time + deviation_hz * (np.sin(w * time + phase) - math.sin(phase)) / w
    whole = np.floor(cycles)
    index = np.nonzero(np.diff(whole) > 0)[0]
    fraction = (whole[index + 1] - cycles[index]) / (cycles[index + 1] - cycles[index])
    return time[index] + fraction * (time[index + 1] - time[index])


# supply gain from edges

def test_fit_returns_the_deviation_and_its_phase():
    edges = modulated_edges(1.0e6, 10e6, 0.6)
    gain = ripple.fit_edges(edges, 10e6, AMPLITUDE)
    assert gain.magnitude_hz_per_v == pytest.approx(1.0e6 / AMPLITUDE, rel=0.01)
    assert np.angle(gain.gain_hz_per_v) == pytest.approx(0.6, abs=0.02)
    assert gain.f0_hz == pytest.approx(F0, rel=1e-4)


def test_fit_tells_a_falling_from_a_rising_frequency():
    rising = ripple.fit_edges(modulated_edges(0.5e6, 5e6, 0.0), 5e6, AMPLITUDE)
    falling = ripple.fit_edges(modulated_edges(-0.5e6, 5e6, 0.0), 5e6, AMPLITUDE)
    assert rising.gain_hz_per_v.real == pytest.approx(0.5e6 / AMPLITUDE, rel=0.02)
    assert falling.gain_hz_per_v.real == pytest.approx(-0.5e6 / AMPLITUDE, rel=0.02)


def test_fit_scales_with_the_amplitude():
    edges = modulated_edges(0.2e6, 20e6, 1.0)
    single = ripple.fit_edges(edges, 20e6, AMPLITUDE).magnitude_hz_per_v
    double = ripple.fit_edges(edges, 20e6, 2 * AMPLITUDE).magnitude_hz_per_v
    assert single / double == pytest.approx(2.0, rel=1e-6)


def test_fit_refuses_short_or_garbled_edges():
    edges = modulated_edges(1e6, 10e6, 0.0)
    with pytest.raises(RippleError, match="edges to fit"):
        ripple.fit_edges(edges[:10], 10e6, AMPLITUDE)
    with pytest.raises(RippleError, match="do not increase"):
        ripple.fit_edges(edges[::-1], 10e6, AMPLITUDE)
    with pytest.raises(RippleError, match="under one ripple period"):
        ripple.fit_edges(edges, 0.3e6, AMPLITUDE)
    with pytest.raises(RippleError, match="positive"):
        ripple.fit_edges(edges, 10e6, 0.0)


def test_a_clock_wave_gives_the_gain_and_a_short_or_flat_one_fails():
    stop = ripple.run_stop_s(10e6)
    time = np.arange(0, stop, 5e-12)
    cycles = F0 * time + 1e6 * np.sin(2 * math.pi * 10e6 * time) / (2 * math.pi * 10e6)
    clock = 0.9 + 0.9 * np.sign(np.sin(2 * math.pi * cycles))
    gain = ripple.gain_from_clock(time, clock, 10e6, AMPLITUDE, 0.9)
    assert gain.magnitude_hz_per_v == pytest.approx(1e6 / AMPLITUDE, rel=0.03)
    short = time < 100e-9
    with pytest.raises(RippleError, match="stopped"):
        ripple.gain_from_clock(time[short], clock[short], 10e6, AMPLITUDE, 0.9)
    with pytest.raises(RippleError, match="edges to fit"):
        ripple.gain_from_clock(time, np.zeros_like(time), 10e6, AMPLITUDE, 0.9)


# loop

def test_a_loop_with_no_gain_gives_the_open_loop_figure():
    gain = 5e6 + 0j
    open_loop = ripple.open_loop_jitter_s(F0, gain, 10e6)
    assert open_loop == pytest.approx(2 * 5e6 * AMPLITUDE / (2 * math.pi * 10e6 * F0))
    closed = ripple.periodic_jitter_s(1e-7, 0.0, FREF, F0, gain, 10e6)
    assert closed == pytest.approx(open_loop, rel=0.02)


def test_the_loop_suppresses_slow_ripple_and_not_fast_ripple():
    gain = 10e6 + 0j
    slow = ripple.periodic_jitter_s(0.28, 0.0075, FREF, F0, gain, 0.1e6)
    fast = ripple.periodic_jitter_s(0.28, 0.0075, FREF, F0, gain, 20e6)
    assert slow < 0.1 * ripple.open_loop_jitter_s(F0, gain, 0.1e6)
    assert fast == pytest.approx(ripple.open_loop_jitter_s(F0, gain, 20e6), rel=0.3)


def test_jitter_is_linear_in_gain_and_blind_to_its_phase():
    base = ripple.periodic_jitter_s(0.28, 0.0075, FREF, F0, 4e6 + 0j, 2e6)
    doubled = ripple.periodic_jitter_s(0.28, 0.0075, FREF, F0, 8e6 + 0j, 2e6)
    turned = ripple.periodic_jitter_s(0.28, 0.0075, FREF, F0, 4e6j, 2e6)
    assert doubled / base == pytest.approx(2.0, rel=1e-3)
    assert turned == pytest.approx(base, rel=0.02)


def test_error_transfer_near_the_bandwidth_matches_the_sampled_loop():
    # |1 / (1 + L)| of zdomain's loop at 3 MHz with g = 0.28, a = 0.0075, and the
    # displacement's half-cycle hold, within the ripple of the sub-cycle grid
    from model.zdomain import Loop
    loop = Loop(0.28, 0.0075, FREF, 16)
    expected = abs(loop.error_transfer(3e6))
    ratio = ripple.periodic_jitter_s(0.28, 0.0075, FREF, F0, 1e6 + 0j, 3e6) / ripple.open_loop_jitter_s(F0, 1e6, 3e6)
    assert ratio == pytest.approx(expected, rel=0.15)


def test_unstable_gains_are_refused():
    with pytest.raises(RippleError):
        ripple.periodic_jitter_s(2.5, 0.0, FREF, F0, 1e6, 1e6)
    with pytest.raises(RippleError):
        ripple.periodic_jitter_s(0.2, -0.01, FREF, F0, 1e6, 1e6)


# worst frequency

@pytest.mark.parametrize("order", [(1e6, 3e6), (3e6, 1e6)])
def test_worst_picks_the_largest_in_either_order(order):
    values = {1e6: 5e-12, 3e6: 9e-12}
    jitters = {f: values[f] for f in order}
    assert ripple.worst(jitters) == (3e6, 9e-12)


def test_worst_refuses_empty_or_non_finite():
    with pytest.raises(RippleError):
        ripple.worst({})
    with pytest.raises(RippleError):
        ripple.worst({1e6: float("nan"), 2e6: 1e-12})


def test_frequency_tags_are_distinct():
    tags = [ripple.frequency_tag(f) for f in ripple.RIPPLE_FREQUENCIES_HZ]
    assert len(set(tags)) == len(tags)
    assert ripple.frequency_tag(0.3e6) == "f0p3"


# quasi-static transfer

def test_sine_component_reads_amplitude_and_phase_under_drift():
    time = np.linspace(0, 12e-6, 20001)
    w = 2 * math.pi * 0.1e6
    values = 1.75 + 3e-4 * np.cos(w * time + 0.4) + 2e-4 * np.exp(-time / 13e-6)
    found = ripple.sine_component(time, values, 0.1e6, settle_s=0.15e-6)
    assert abs(found) == pytest.approx(3e-4, rel=0.02)
    assert np.angle(found) == pytest.approx(0.4, abs=0.02)


def test_sine_component_of_a_sine_source_is_minus_j():
    time = np.linspace(0, 2.2e-6, 8001)
    values = 1.8 + 0.01 * np.sin(2 * math.pi * 1e6 * time)
    found = ripple.sine_component(time, values, 1e6)
    assert found.real == pytest.approx(0.0, abs=1e-5)
    assert found.imag == pytest.approx(-0.01, rel=1e-3)


def test_sine_component_refuses_a_short_or_broken_run():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(RippleError, match="stopped"):
        ripple.sine_component(time, np.zeros_like(time), 0.3e6)
    values = np.zeros_like(time)
    values[5] = np.nan
    with pytest.raises(RippleError, match="finite"):
        ripple.sine_component(time, values, 2e6)


def test_quasi_static_gain_adds_both_paths():
    gain = ripple.quasi_static_gain(0.03 + 0j, 2e-5 + 0j, 80e6, 850e9)
    assert gain == pytest.approx(0.03 * 80e6 + 2e-5 * 850e9)
    opposed = ripple.quasi_static_gain(0.03 + 0j, -2e-5 + 0j, 80e6, 850e9)
    assert abs(opposed) < abs(gain)
    with pytest.raises(RippleError):
        ripple.quasi_static_gain(0.03, 2e-5, 80e6, -850e9)


def test_rail_sensitivity_takes_out_the_current_change():
    low = (1.74, 0.6000e-3, 600.0e6)
    high = (1.76, 0.6010e-3, 602.0e6)
    # 2 MHz over 20 mV less 850 MHz/mA times 1 uA
    assert ripple.rail_sensitivity(low, high, 850e9) == pytest.approx((2e6 - 0.85e6) / 0.02)
    assert ripple.rail_sensitivity(high, low, 850e9) == pytest.approx((2e6 - 0.85e6) / 0.02)
    with pytest.raises(RippleError):
        ripple.rail_sensitivity(low, low, 850e9)


def test_rail_source_moves_the_oscillator_and_transconductor():
    lines = ["vsupply vdd 0 1.8", "xbias a b c d e f vdd vss pll_bias",
             "xtransconductor v i f e o t vreg vss pll_transconductor",
             "xoscillator i b1 b0 e p n vreg vss pll_oscillator", "xbuffer p n e i c vdd vss pll_buffer"]
    assert ripple.rail_node(lines) == "vreg"
    moved = ripple.on_rail_source(lines, 1.75)
    assert moved[-1] == "vrail rail_source 0 1.750000"
    assert moved[2].split()[-3] == "rail_source" and moved[3].split()[-3] == "rail_source"
    assert moved[1] == lines[1] and moved[4] == lines[4]


def test_rail_source_leaves_a_transconductor_on_another_rail():
    lines = ["xtransconductor v i f e o t vdd vss pll_transconductor",
             "xoscillator i b1 b0 e p n vreg vss pll_oscillator"]
    moved = ripple.on_rail_source(lines, 1.75)
    assert moved[0] == lines[0]
    assert moved[1].split()[-3] == "rail_source"
    with pytest.raises(RippleError, match="oscillator"):
        ripple.rail_node(lines[:1])


def test_trajectory_from_rest_reaches_the_periodic_state():
    times, x = ripple.trajectory(0.28, 0.0075, FREF, F0, 5e6 + 0j, 2e6, 2000)
    settled = x[len(x) // 2:]
    assert settled.max() - settled.min() == pytest.approx(
        ripple.periodic_jitter_s(0.28, 0.0075, FREF, F0, 5e6 + 0j, 2e6), rel=0.02)
    assert times[0] > 0 and np.all(np.diff(times) > 0)


@pytest.mark.parametrize("ripple_hz", ripple.CI_FREQUENCIES_HZ)
def test_a_run_to_its_stop_holds_a_whole_period_of_edges(ripple_hz):
    stop = ripple.run_stop_s(ripple_hz)
    edges = modulated_edges(0.1e6, ripple_hz, 0.0, stop=stop)
    gain = ripple.fit_edges(edges[edges >= ripple.SETTLE_S], ripple_hz, AMPLITUDE)
    assert gain.magnitude_hz_per_v == pytest.approx(0.1e6 / AMPLITUDE, rel=0.05)


def test_sine_component_sees_through_the_oscillator_own_swing():
    rng = np.random.default_rng(3)
    time = np.sort(rng.uniform(0, 1.2e-6, 20000))
    time[0], time[-1] = 0.0, 1.2e-6
    tone = 0.5e-6 * np.cos(2 * math.pi * 1e6 * time + 1.0)
    swing = 5.4e-6 * np.sign(np.sin(2 * math.pi * 250e6 * time))
    found = ripple.sine_component(time, 0.618e-3 + tone + swing, 1e6, settle_s=0.15e-6)
    assert abs(found) == pytest.approx(0.5e-6, rel=0.03)
    assert np.angle(found) == pytest.approx(1.0, abs=0.1)


def test_a_slower_clock_gets_a_span_with_enough_edges():
    assert ripple.span_s(50e6) == pytest.approx(ripple.MIN_SPAN_S)
    assert ripple.span_s(50e6, 300e6) * 300e6 >= 1.2 * ripple.MIN_EDGES
    assert ripple.span_s(0.3e6, 300e6) == pytest.approx(1 / 0.3e6)


# solver of the ripple runs

def test_a_written_ripple_deck_runs_on_klu(tmp_path):
    from model.noise import bench_lines, write_transient
    deck = tmp_path / "ripple_f1.sp"
    write_transient(deck, "ripple_f1", tmp_path / "header.spice", tmp_path / "cells.spice",
                    bench_lines(1.8, 3, 0.7, supply=ripple.ripple_source(1.8, 1e6, AMPLITUDE)), 1e-6, 2e-11,
                    saved=("v(clk_out)",))
    ripple.on_klu(deck)
    text = deck.read_text()
    assert ".options klu method=trap" in text
    assert "sparse" not in text


def test_a_deck_without_the_sparse_line_fails(tmp_path):
    deck = tmp_path / "ripple_f1.sp"
    deck.write_text("* ripple_f1\n.options method=gear\n.end\n")
    with pytest.raises(RippleError, match="klu"):
        ripple.on_klu(deck)
    deck.write_text("* ripple_f1\n.options sparse method=trap\n.options sparse method=trap\n.end\n")
    with pytest.raises(RippleError, match="single"):
        ripple.on_klu(deck)
