import math

import pytest

from model.logic_measure import first_settled_cycle, nearest_edge_distance, unknown_bits

TARGET = 600e6


def test_first_settled_cycle_known_answer():
    values = [0, 480e6, 590e6, 597e6, 601e6, 600e6, 599e6]
    assert first_settled_cycle(values, TARGET, 0.01) == 3


def test_a_later_excursion_moves_the_settled_cycle():
    early = [597e6, 610e6, 601e6, 600e6]
    late = [610e6, 597e6, 601e6, 600e6]
    assert first_settled_cycle(early, TARGET, 0.01) == 2
    assert first_settled_cycle(late, TARGET, 0.01) == 1


def test_never_settled_is_none_and_tolerance_is_relative():
    assert first_settled_cycle([600e6, 600e6, 607e6], TARGET, 0.01) is None
    assert first_settled_cycle([605e6, 605e6], TARGET, 0.01) == 0
    assert first_settled_cycle([605e6, 605e6], TARGET, 0.005) is None


@pytest.mark.parametrize("values, target, tolerance", [
    ([], TARGET, 0.01), ([600e6, math.nan], TARGET, 0.01), ([600e6], 0, 0.01), ([600e6], TARGET, 0),
])
def test_garbled_input_fails(values, target, tolerance):
    with pytest.raises(ValueError):
        first_settled_cycle(values, target, tolerance)


def test_unknown_bits_counts_x_and_z():
    assert unknown_bits(["0101", "1"]) == 0
    assert unknown_bits(["01x1", "z", "XZ10"]) == 4


def test_unknown_bits_refuses_other_text():
    with pytest.raises(ValueError):
        unknown_bits(["01a1"])
    with pytest.raises(ValueError):
        unknown_bits([""])


PERIOD = 26.666e-9


def test_nearest_edge_distance_known_answer():
    assert nearest_edge_distance([3 * PERIOD + 13.5e-9], PERIOD) == pytest.approx(13.166e-9)
    assert nearest_edge_distance([3 * PERIOD - 0.2e-9], PERIOD) == pytest.approx(0.2e-9)
    assert nearest_edge_distance([5 * PERIOD + 0.1e-9], PERIOD) == pytest.approx(0.1e-9)


def test_nearest_edge_distance_takes_the_least_in_both_orders():
    early, late = 2 * PERIOD + 10.7e-9, 4 * PERIOD + 1.5e-9
    assert nearest_edge_distance([early, late], PERIOD) == pytest.approx(1.5e-9)
    assert nearest_edge_distance([late, early], PERIOD) == pytest.approx(1.5e-9)


@pytest.mark.parametrize("times, period", [([], PERIOD), ([math.nan], PERIOD), ([1e-9], 0.0)])
def test_nearest_edge_distance_garbled_input_fails(times, period):
    with pytest.raises(ValueError):
        nearest_edge_distance(times, period)
