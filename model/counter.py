"""pll_counter as logic: the shift register, its feedback gate, fb and the Gray count.

A register state is the tuple (q0, q1, q2, q3) of slave outputs, and fb is q0.
The feedback gate is the circuit's own:

    feedback = not (tap or tap_next and (ratio0 or not q0 and q1))

with tap = q3 when ratio2, else q2 when ratio1, else q1, and tap_next = q3
when ratio1, else q2. The last product term is the one that returns the
register to its cycle from every state.
"""

RATIOS = range(5)
RESET_STATE = (1, 0, 0, 0)
GRAY_RESET = (0, 0, 0, 0, 0)

# the prescaler's output first rises on this oscillator rising edge after div_reset falls
PRESCALER_FIRST_EDGE = 2


class CounterError(ValueError):
    pass


def check_ratio(ratio):
    if isinstance(ratio, bool) or not isinstance(ratio, int) or ratio not in RATIOS:
        raise CounterError(f"ratio code {ratio!r} is not supported (0 to 4)")
    return ratio


def check_state(state):
    state = tuple(state)
    if len(state) != 4 or any(bit not in (0, 1) or isinstance(bit, bool) for bit in state):
        raise CounterError(f"register state {state!r} is not four bits")
    return state


def modulus(ratio):
    """Counter clocks in one divided period, M."""
    return 4 + check_ratio(ratio)


def high_clocks(ratio):
    return modulus(ratio) // 2


def feedback(state, ratio):
    q0, q1, q2, q3 = check_state(state)
    check_ratio(ratio)
    ratio2, ratio1, ratio0 = (ratio >> 2) & 1, (ratio >> 1) & 1, ratio & 1
    tap_low = q2 if ratio1 else q1
    tap = q3 if ratio2 else tap_low
    tap_next = q3 if ratio1 else q2
    return int(not (tap or tap_next and (ratio0 or not q0 and q1)))


def next_state(state, ratio):
    state = check_state(state)
    return (feedback(state, ratio),) + state[:3]


def fb(state):
    return check_state(state)[0]


def wanted_cycle(ratio):
    """The M register states of the wanted cycle, starting just after the fb rise.

    fb is high for floor(M/2) clocks of every M, and each stage holds fb
    delayed by its index, so the cycle follows from that pattern alone.
    """
    count = modulus(ratio)
    pattern = [1] * high_clocks(ratio) + [0] * (count - high_clocks(ratio))
    return [tuple(pattern[(phase - delay) % count] for delay in range(4)) for phase in range(count)]


def clocks_to_return(state, ratio, limit=64):
    """Counter clocks until the register is on the wanted cycle, 0 if it is already there."""
    state = check_state(state)
    cycle = set(wanted_cycle(ratio))
    for clocks in range(limit + 1):
        if state in cycle:
            return clocks
        state = next_state(state, ratio)
    raise CounterError(f"state {state} at ratio {ratio} does not return within {limit} clocks")


def fb_sequence(state, ratio, clocks):
    """fb after each of the next counter clocks."""
    state = check_state(state)
    levels = []
    for _ in range(clocks):
        state = next_state(state, ratio)
        levels.append(fb(state))
    return levels


def first_rise_clocks(ratio, state=RESET_STATE):
    """Counter clock on which fb first rises after the register leaves state."""
    previous = fb(state)
    for clocks, level in enumerate(fb_sequence(state, ratio, 4 * modulus(ratio)), start=1):
        if level and not previous:
            return clocks
        previous = level
    raise CounterError(f"fb never rises from {state} at ratio {ratio}")


def first_rise_oscillator_edges(ratio):
    """Oscillator rising edge after the release of div_reset on which fb first rises.

    The prescaler output rises on PRESCALER_FIRST_EDGE and then on every
    second edge, and each of its rises clocks the counter.
    """
    return PRESCALER_FIRST_EDGE + 2 * (first_rise_clocks(ratio) - 1)


def gray_step(chain):
    """The Gray latches after one falling edge of fb.

    chain is (parity, gray0, quarter, gray1, gray2). gray0 takes the inverse of
    quarter as parity rises and quarter copies gray0 as parity falls, then gray1
    takes the inverse of gray2 as quarter rises and gray2 copies gray1 as it falls.
    """
    parity, gray0, quarter, gray1, gray2 = chain
    old_quarter = quarter
    parity = 1 - parity
    if parity:
        gray0 = 1 - quarter
    else:
        quarter = gray0
    if quarter and not old_quarter:
        gray1 = 1 - gray2
    elif old_quarter and not quarter:
        gray2 = gray1
    return (parity, gray0, quarter, gray1, gray2)


def gray_bits(chain):
    """(gray2, gray1, gray0) as the pins carry them."""
    return (chain[4], chain[3], chain[1])


def gray_to_binary(bits):
    gray2, gray1, gray0 = bits
    binary2 = gray2
    binary1 = gray1 ^ binary2
    binary0 = gray0 ^ binary1
    return 4 * binary2 + 2 * binary1 + binary0


class Counter:
    """The counter clocked edge by edge, from reset unless a state is given."""

    def __init__(self, ratio, state=RESET_STATE, chain=GRAY_RESET):
        self.ratio = check_ratio(ratio)
        self.state = check_state(state)
        self.chain = tuple(chain)

    def reset(self, ratio=None):
        if ratio is not None:
            self.ratio = check_ratio(ratio)
        self.state = RESET_STATE
        self.chain = GRAY_RESET

    def clock(self):
        """One counter clock; returns fb after it."""
        before = fb(self.state)
        self.state = next_state(self.state, self.ratio)
        if before and not fb(self.state):
            self.chain = gray_step(self.chain)
        return fb(self.state)

    @property
    def fb(self):
        return fb(self.state)

    @property
    def gray(self):
        return gray_bits(self.chain)

    @property
    def count(self):
        return gray_to_binary(self.gray)
