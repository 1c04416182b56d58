import itertools

import pytest

from model import counter

ALL_STATES = list(itertools.product((0, 1), repeat=4))


@pytest.mark.parametrize("ratio", counter.RATIOS)
def test_wanted_cycle_is_closed(ratio):
    cycle = counter.wanted_cycle(ratio)
    for phase, state in enumerate(cycle):
        assert counter.next_state(state, ratio) == cycle[(phase + 1) % len(cycle)]


@pytest.mark.parametrize("ratio", counter.RATIOS)
def test_every_state_returns(ratio):
    cycle = set(counter.wanted_cycle(ratio))
    for state in ALL_STATES:
        clocks = counter.clocks_to_return(state, ratio)
        assert clocks <= 8
        for _ in range(clocks):
            state = counter.next_state(state, ratio)
        assert state in cycle


@pytest.mark.parametrize("ratio", counter.RATIOS)
def test_fb_high_for_half_the_count(ratio):
    count = counter.modulus(ratio)
    levels = counter.fb_sequence(counter.RESET_STATE, ratio, 10 * count)[-5 * count:]
    assert sum(levels) == 5 * (count // 2)
    runs = [len(list(group)) for _, group in itertools.groupby(levels)][1:-1]
    assert set(runs) == {count // 2, count - count // 2}


def test_duties_by_ratio():
    highs = [counter.high_clocks(ratio) for ratio in counter.RATIOS]
    assert highs == [2, 2, 3, 3, 4]
    assert [counter.modulus(ratio) for ratio in counter.RATIOS] == [4, 5, 6, 7, 8]


def test_old_stray_cycles_now_return():
    # from 0100 the earlier counter repeated 11010010 at ratio 4 and toggled at ratio 2
    assert counter.fb_sequence((0, 1, 0, 0), 4, 16) == [1, 1, 0, 0, 0, 0, 1, 1, 1, 1, 0, 0, 0, 0, 1, 1]
    assert counter.fb_sequence((0, 1, 0, 1), 2, 12) == [0, 0, 1, 1, 1, 0, 0, 0, 1, 1, 1, 0]
    assert counter.clocks_to_return((0, 1, 0, 0), 4) == 4
    assert counter.clocks_to_return((0, 1, 0, 1), 2) == 2
    assert counter.clocks_to_return((1, 0, 0, 0), 4) == 0


@pytest.mark.parametrize("ratio", counter.RATIOS)
def test_first_rise_one_divided_period_after_reset(ratio):
    assert counter.first_rise_clocks(ratio) == counter.modulus(ratio)
    assert counter.first_rise_oscillator_edges(ratio) == 2 * counter.modulus(ratio) - 2 \
        + counter.PRESCALER_FIRST_EDGE


def test_reset_state_is_just_after_the_fb_rise():
    assert counter.RESET_STATE[:2] == (1, 0)
    for ratio in range(1, 5):
        assert counter.wanted_cycle(ratio)[0] == counter.RESET_STATE


def test_gray_count_advances_once_a_divided_period():
    unit = counter.Counter(4)
    counts = []
    for _ in range(8 * 10):
        unit.clock()
        counts.append(unit.count)
    changes = [index for index in range(1, len(counts)) if counts[index] != counts[index - 1]]
    assert len(changes) == 10
    assert all(later - earlier == 8 for earlier, later in zip(changes, changes[1:]))
    steps = [(counts[index] - counts[index - 1]) % 8 for index in changes]
    assert steps == [1] * 10


def test_gray_changes_one_bit_and_on_the_fb_fall():
    unit = counter.Counter(2)
    previous_gray, previous_fb = unit.gray, unit.fb
    for _ in range(6 * 16):
        level = unit.clock()
        if unit.gray != previous_gray:
            assert previous_fb == 1 and level == 0
            assert sum(a != b for a, b in zip(unit.gray, previous_gray)) == 1
        previous_gray, previous_fb = unit.gray, level


def test_gray_sequence_known_answer():
    chain = counter.GRAY_RESET
    codes = []
    for _ in range(8):
        chain = counter.gray_step(chain)
        codes.append(counter.gray_bits(chain))
    assert codes == [(0, 0, 1), (0, 1, 1), (0, 1, 0), (1, 1, 0), (1, 1, 1), (1, 0, 1), (1, 0, 0), (0, 0, 0)]
    assert [counter.gray_to_binary(code) for code in codes] == [1, 2, 3, 4, 5, 6, 7, 0]


@pytest.mark.parametrize("ratio", [5, 7, -1, 1.0, True, "2"])
def test_unsupported_ratio_fails(ratio):
    with pytest.raises(counter.CounterError):
        counter.next_state(counter.RESET_STATE, ratio)


@pytest.mark.parametrize("state", [(1, 0, 0), (1, 0, 0, 2), (1, 0, 0, 0, 0), (True, 0, 0, 0)])
def test_garbled_state_fails(state):
    with pytest.raises(counter.CounterError):
        counter.next_state(state, 0)
