import pytest

from model.synchroniser import Synchroniser

EDGE_S = 100e-9


def test_change_far_from_the_edge_is_taken_as_it_is():
    synchroniser = Synchroniser(seed=3)
    assert synchroniser.capture([(0.0, 0), (90e-9, 1)], EDGE_S) == 1
    assert synchroniser.capture([(0.0, 0), (110e-9, 1)], EDGE_S) == 0
    assert synchroniser.ambiguous == 0


@pytest.mark.parametrize("offset_s", [-0.2e-9, 0.0, 0.2e-9])
def test_change_inside_the_aperture_gives_old_or_new(offset_s):
    synchroniser = Synchroniser(seed=3)
    history = [(0.0, 3), (50e-9, 2), (EDGE_S + offset_s, 6)]
    taken = [synchroniser.capture(history, EDGE_S) for _ in range(200)]
    assert set(taken) == {2, 6}
    assert 60 < taken.count(6) < 140
    assert synchroniser.ambiguous == 200


def test_same_seed_same_choices():
    history = [(0.0, 0), (EDGE_S, 1)]
    first = Synchroniser(seed=5)
    second = Synchroniser(seed=5)
    assert [first.capture(history, EDGE_S) for _ in range(50)] == \
        [second.capture(history, EDGE_S) for _ in range(50)]


def test_empty_or_unordered_history_fails():
    synchroniser = Synchroniser(seed=3)
    with pytest.raises(ValueError):
        synchroniser.capture([], EDGE_S)
    with pytest.raises(ValueError):
        synchroniser.capture([(0.0, 0), (90e-9, 1), (80e-9, 3)], EDGE_S)
