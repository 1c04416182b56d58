"""Per-reference-cycle loop around the logic: oscillator, dividers, detector and pumps."""

import math
from dataclasses import dataclass, field, replace

import numpy as np
from scipy.interpolate import PchipInterpolator

from . import counter
from .logic_measure import first_settled_cycle
from .parameters import RATIOS, ParameterError, Parameters

# the routed release delay at the flow's slow corner, as in the standby exit deck
LOGIC_DELAY_S = 2.495e-9
GRAY_DELAY_S = 0.2e-9
PRESET_RESISTANCE_OHM = 2e3
SUBSTEP_S = 0.5e-9
TABLE_POINTS = 141
GRAY_MODULUS = 8
JITTER_SEED = 7

# as rtl/pll_pkg.sv: osc_enable rises on the edge after the release write and the
# counter is released WAKE_CYCLES edges later
WAKE_CYCLES = 4
RELOCK_TOLERANCE = 0.01
RELOCK_CYCLES = 400

# The register is kept as an integer, q0 in bit 0 to q3 in bit 3, and fb is q0.
COUNTER_RESET_STATE = sum(bit << index for index, bit in enumerate(counter.RESET_STATE))


def counter_bits(state):
    return tuple((state >> index) & 1 for index in range(4))


def counter_next(state, ratio_code):
    bits = counter.next_state(counter_bits(state), ratio_code)
    return sum(bit << index for index, bit in enumerate(bits))


def counter_fb(state):
    return state & 1


def gray_encode(count):
    return count ^ (count >> 1)


def ratio_of(ratio_code):
    return 8 + 2 * ratio_code


@dataclass
class Codes:
    osc_enable: int = 0
    pump_enable: int = 0
    hold_n: int = 0
    div_reset: int = 1
    preset: int = 0
    band: int = 0
    ratio: int = 4
    alpha: int = 1
    icode: int = 3
    fast_settle: int = 0


@dataclass
class Cycle:
    index: int
    reference_s: float
    frequency_hz: float
    vctrl_v: float
    gray: int
    gray_changes: list = field(default_factory=list)
    fb_rise_s: list = field(default_factory=list)
    fb_fall_s: list = field(default_factory=list)
    errors_s: list = field(default_factory=list)


class RelockError(RuntimeError):
    pass


class BandTable:
    """One band's tuning: iin against vctrl, f against iin, and df/diin."""

    def __init__(self, band, window_v):
        vctrl = np.asarray(band.vctrl_v, dtype=float)
        iin = np.asarray(band.iin_a, dtype=float)
        f = np.asarray(band.f_hz, dtype=float)
        if vctrl[0] > window_v[0] or vctrl[-1] < window_v[1]:
            raise ParameterError("the tuning table must span the control window")
        current = PchipInterpolator(vctrl, iin)
        frequency = PchipInterpolator(iin, f)
        self.vctrl_v = np.linspace(window_v[0], window_v[1], TABLE_POINTS)
        self.iin_a = current(self.vctrl_v)
        self.f_hz = frequency(self.iin_a)
        self.kinc_hz_per_a = frequency.derivative()(self.iin_a)

    def lookup(self, vctrl_v):
        """iin, f and Kinc at vctrl, held at the window's ends beyond it."""
        iin = float(np.interp(vctrl_v, self.vctrl_v, self.iin_a))
        f = float(np.interp(vctrl_v, self.vctrl_v, self.f_hz))
        kinc = float(np.interp(vctrl_v, self.vctrl_v, self.kinc_hz_per_a))
        return iin, f, kinc

    def vctrl_for(self, f_hz):
        return float(np.interp(f_hz, self.f_hz, self.vctrl_v))


class CycleLoop:
    """The analog side, stepped once a reference cycle.

    Reference edge k falls at k/fref. Step k covers the time from edge k plus
    the logic delay to edge k + 1 plus the logic delay: the codes launched on
    edge k apply from its start, those launched on the falling edge from its
    middle, and the detector sees reference edge k + 1 inside it.
    """

    def __init__(self, parameters: Parameters, vctrl_v=0.0, counter_state=COUNTER_RESET_STATE, ran_before=False):
        self.parameters = parameters.check()
        if not 0 < parameters.ci_f < 1e-9:
            raise ParameterError(f"Ci of {parameters.ci_f} F is not credible")
        if not 1e6 < parameters.reference_hz < 1e9:
            raise ParameterError(f"reference of {parameters.reference_hz} Hz is not credible")
        self.period_s = 1 / parameters.reference_hz
        self.tables = [BandTable(band, parameters.window_v) for band in parameters.bands]
        self.preset_tau_s = PRESET_RESISTANCE_OHM * parameters.ci_f
        self.restart_end_s = parameters.restart_time_s[-1] if parameters.restart_time_s else 0.0

        self.codes = Codes()
        self.index = 0
        self.time_s = LOGIC_DELAY_S
        self.vctrl_v = vctrl_v
        self.phase_cycles = 0.0
        self.enabled_at_s = None
        self.released = False
        self.divider_origin_cycles = 0.0
        self.clocks = 0
        self.counter_state = counter_state
        self.fb = counter_fb(counter_state)
        self.gray_count = 0
        self.gray_history = [(0.0, 0)]
        self.up_since_s = None
        self.down_since_s = None

        # standby exit terms, set when the oscillator starts again after it has run
        self.oscillator_ran = ran_before
        self.restarted = False
        self.restart_offset = 0.0
        self.gate_step_due = False
        self.first_step_due = False
        self.first_edge_due_s = None

        # faults the testbench may set
        self.oscillator_fails = False
        self.removed_edges = 0
        self.swallowing = False
        self.jitter_s = 0.0
        self._jitter_offset_s = 0.0
        self._jitter = np.random.default_rng(JITTER_SEED)

        self._cycle = None

    # oscillator

    def frequency_hz(self, time_s=None):
        time_s = self.time_s if time_s is None else time_s
        if not self.codes.osc_enable or self.oscillator_fails:
            return 0.0
        _, f, _ = self.tables[self.codes.band].lookup(self.vctrl_v)
        if self.enabled_at_s is not None and self.parameters.restart_time_s:
            since = time_s - self.enabled_at_s
            if since < self.restart_end_s:
                error = np.interp(since, self.parameters.restart_time_s, self.parameters.restart_error)
                f *= max(0.0, 1 + float(error))

        # The deck's curve runs against the restarted frequency and its offset against the locked one.
        # The offset is held after the curve ends because the deck does not follow it past the release.
        if self.restarted:
            f *= 1 + self.restart_offset
        return f

    def _settling(self):
        restarting = self.enabled_at_s is not None and self.time_s - self.enabled_at_s < self.restart_end_s
        return self.codes.preset != 0 or (restarting and self.codes.osc_enable)

    def _move(self, time_s, f_hz):
        dt = time_s - self.time_s
        self.phase_cycles += f_hz * dt
        if self.codes.preset:
            level = self.parameters.preset_v[self.codes.preset - 1]
            self.vctrl_v = level + (self.vctrl_v - level) * math.exp(-dt / self.preset_tau_s)
        elif not (self.codes.hold_n and self.codes.pump_enable):
            self.vctrl_v += self.parameters.hold_leakage_a * dt / self.parameters.ci_f
        self.vctrl_v = min(max(self.vctrl_v, 0.0), self.parameters.vdd_v)
        self.time_s = time_s

    def _advance(self, stop_s):
        while self.time_s < stop_s:
            f = self.frequency_hz()
            end = min(stop_s, self.time_s + SUBSTEP_S) if self._settling() else stop_s
            if f > 0 and self.released:
                target = self.divider_origin_cycles + 2 * (self.clocks + 1)
                clock_s = self.time_s + max(target - self.phase_cycles, 0.0) / f
                if clock_s <= end:
                    self._move(clock_s, f)
                    self.phase_cycles = max(self.phase_cycles, target)
                    self._counter_clock()
                    continue
            self._move(end, f)

    # prescaler, counter and Gray count

    def _counter_clock(self):
        self.clocks += 1
        self.counter_state = counter_next(self.counter_state, self.codes.ratio)
        self._set_fb(counter_fb(self.counter_state))

    def _set_fb(self, level):
        if level == self.fb:
            return
        self.fb = level
        if level:
            if self.removed_edges > 0:
                self.removed_edges -= 1
                self.swallowing = True
                return
            self._cycle.fb_rise_s.append(self.time_s)
            self._feedback_edge(self.time_s)
        else:
            if self.swallowing:
                self.swallowing = False
                return
            self._cycle.fb_fall_s.append(self.time_s)
            if not self.codes.div_reset:
                self._set_gray((self.gray_count + 1) % GRAY_MODULUS, self.time_s + GRAY_DELAY_S)

    def _set_gray(self, count, time_s):
        if count == self.gray_count:
            return
        self.gray_count = count
        self.gray_history.append((time_s, gray_encode(count)))
        self._cycle.gray_changes.append((time_s, gray_encode(count)))

    def _clear_gray(self, time_s):
        # the reset clears the Gray register at once, so a change still inside
        # its clock-to-output delay never appears
        self.gray_history = [change for change in self.gray_history if change[0] <= time_s]
        self._cycle.gray_changes = [change for change in self._cycle.gray_changes if change[0] <= time_s]
        self.gray_count = 0
        if not self.gray_history or self.gray_history[-1][1] != gray_encode(0):
            self.gray_history.append((time_s, gray_encode(0)))
            self._cycle.gray_changes.append((time_s, gray_encode(0)))

    def gray_at(self, time_s):
        value = self.gray_history[0][1]
        for change_s, gray in self.gray_history:
            if change_s > time_s:
                break
            value = gray
        return value

    # detector and pumps

    def _reference_edge(self, time_s):
        if not self.codes.pump_enable:
            return
        if self.down_since_s is not None:
            error_s = self.down_since_s - time_s
            self.down_since_s = None
            self._charge(error_s)
        elif self.up_since_s is None:
            self.up_since_s = time_s

    def _feedback_edge(self, time_s):
        if not self.codes.pump_enable:
            return
        if self.up_since_s is not None:
            error_s = time_s - self.up_since_s
            self.up_since_s = None
            self._charge(error_s)
        elif self.down_since_s is None:
            self.down_since_s = time_s

    def _charge(self, error_s):
        p = self.parameters
        overlap_s = p.overlap_s
        iin_a, _, kinc_hz_per_a = self.tables[self.codes.band].lookup(self.vctrl_v)

        # proportional path: a phase kick of Kinc Qp cycles
        ip_a = p.pulse_ratio_at(self.codes.alpha, iin_a) * iin_a
        qp_c = ip_a * (error_s + p.proportional_mismatch[self.codes.alpha] * overlap_s)
        self.phase_cycles += kinc_hz_per_a * qp_c

        # integral path onto Ci
        if self.codes.hold_n and self.first_step_due:
            # the deck's step already holds this comparison's own integral charge
            self.first_step_due = False
            self.vctrl_v = min(max(self.vctrl_v + p.first_vctrl_step_v, 0.0), p.vdd_v)
        elif self.codes.hold_n:
            up_c = p.integral_up_a[self.codes.icode] * (max(error_s, 0.0) + overlap_s)
            down_c = p.integral_down_a[self.codes.icode] * (max(-error_s, 0.0) + overlap_s)
            charge_c = up_c - down_c + p.integral_offset(self.codes.icode, self.vctrl_v)
            self.vctrl_v = min(max(self.vctrl_v + charge_c / p.ci_f, 0.0), p.vdd_v)
        self._cycle.errors_s.append(error_s)

    # codes

    def _apply(self, codes):
        old = self.codes
        self.codes = codes
        if codes.osc_enable and not old.osc_enable:
            self.enabled_at_s = self.time_s
            self._restart()
        elif old.osc_enable and not codes.osc_enable:
            self.restarted = False
            self.gate_step_due = False
            self.first_step_due = False
        if codes.hold_n and codes.pump_enable and not (old.hold_n and old.pump_enable) and self.gate_step_due:
            self._gate_step()
        if not codes.pump_enable:
            self.up_since_s = None
            self.down_since_s = None
        if codes.div_reset and not old.div_reset:
            self.released = False
            self.counter_state = COUNTER_RESET_STATE
            self.swallowing = False
            self._set_fb(counter_fb(self.counter_state))
            self._clear_gray(self.time_s)
        elif not codes.div_reset and old.div_reset:
            self._release()

    def _restart(self):
        self.restarted = self.oscillator_ran
        self.oscillator_ran = True
        if self.restarted:
            _, self.restart_offset = self.parameters.standby_exit_terms()
            self.gate_step_due = True
            self.first_step_due = True

    def _gate_step(self):
        # The first fb rise stays where the deck measured it, which the step's change
        # of frequency was already part of.
        self.gate_step_due = False
        before_hz = self.frequency_hz()
        step_v = self.parameters.gate_vctrl_step_v
        self.vctrl_v = min(max(self.vctrl_v + step_v, 0.0), self.parameters.vdd_v)
        if self.released and self.first_edge_due_s is not None and self.first_edge_due_s > self.time_s:
            self.divider_origin_cycles += (self.frequency_hz() - before_hz) * (self.first_edge_due_s - self.time_s)

    def _release(self):
        # placed so that at the frequency of the release the first fb rise lands
        # first_comparison_s after the reference edge that follows
        f = self.frequency_hz()
        offset_s = self.parameters.first_comparison_s - LOGIC_DELAY_S
        self.released = True
        self.clocks = 0
        self.divider_origin_cycles = self.phase_cycles + f * offset_s
        self.first_edge_due_s = None
        if f > 0:
            self.first_edge_due_s = self.time_s + offset_s + 2 * first_rise_clocks(self.codes.ratio) / f

    def step(self, rising: Codes, falling: Codes):
        """Advance one reference cycle under the codes launched on its two edges."""
        edge_s = self.index * self.period_s
        self._cycle = Cycle(self.index, edge_s + self.period_s, 0.0, 0.0, 0)
        start_s = self.time_s
        start_phase = self.phase_cycles

        self._apply(rising)
        if self.jitter_s:
            self._shift_divided_clock(self._jitter.uniform(-self.jitter_s, self.jitter_s))
        self._advance(edge_s + self.period_s / 2 + LOGIC_DELAY_S)
        self._apply(falling)
        self._advance(edge_s + self.period_s)
        self._reference_edge(self.time_s)
        self._advance(edge_s + self.period_s + LOGIC_DELAY_S)

        cycle = self._cycle
        cycle.frequency_hz = (self.phase_cycles - start_phase) / (self.time_s - start_s)
        cycle.vctrl_v = self.vctrl_v
        cycle.gray = self.gray_at(cycle.reference_s)
        self._trim_history(cycle.reference_s - self.period_s)
        self.index += 1
        return cycle

    def _shift_divided_clock(self, offset_s):
        # a divided-clock edge offset that does not accumulate, positive late
        self.phase_cycles += (self._jitter_offset_s - offset_s) * self.frequency_hz()
        self._jitter_offset_s = offset_s

    def _trim_history(self, before_s):
        while len(self.gray_history) > 1 and self.gray_history[1][0] < before_s:
            self.gray_history.pop(0)

    # helpers for testbenches

    def lock_vctrl(self, band, ratio_code):
        return self.tables[band].vctrl_for(ratio_of(ratio_code) * self.parameters.reference_hz)


def first_rise_clocks(ratio_code):
    """Prescaler clocks from the counter's reset to its first fb rise."""
    state = COUNTER_RESET_STATE
    for clocks in range(1, 64):
        following = counter_next(state, ratio_code)
        if counter_fb(following) and not counter_fb(state):
            return clocks
        state = following
    raise ParameterError(f"the counter never raises fb at ratio code {ratio_code}")


def locked_codes(band, ratio_code, alpha=1, icode=3):
    return Codes(osc_enable=1, pump_enable=1, hold_n=1, div_reset=0, band=band,
                 ratio=ratio_code, alpha=alpha, icode=icode)


def run_codes(loop, codes, cycles):
    return [loop.step(codes, codes) for _ in range(cycles)]


def step_response(parameters, band, ratio_code, vctrl_v, step_s, cycles, alpha=1, icode=3,
                  settle_cycles=40):
    """Detector errors (fb minus ref) per comparison after the reference is delayed by step_s.

    The loop starts at vctrl_v with the counter released on a reference edge and
    runs settle_cycles before the step.
    """
    loop = CycleLoop(parameters, vctrl_v=vctrl_v)
    run_codes(loop, Codes(osc_enable=1, band=band, ratio=ratio_code, alpha=alpha, icode=icode), 3)
    running = locked_codes(band, ratio_code, alpha, icode)
    run_codes(loop, running, settle_cycles)
    loop.phase_cycles += step_s * loop.frequency_hz()
    errors = [error for cycle in run_codes(loop, running, cycles) for error in cycle.errors_s]
    return np.array(errors[:cycles])


@dataclass
class Relock:
    relock_s: float
    # signed relative errors furthest from N fref from the counter's release on, of the
    # cycles' mean output frequency and of the oscillator's own at each cycle's end
    worst_error: float
    oscillator_error: float
    frequencies_hz: list
    oscillator_hz: list
    vctrl_v: list
    # detector errors, fb minus ref, in the order of the comparisons
    errors_s: list


def worst_error(values, target, start=0):
    """The signed relative error furthest from target among values[start:]."""
    if not target or len(values) <= start:
        raise ValueError("no values or no target to judge")
    return max((value / target - 1 for value in values[start:]), key=abs)


def relock(parameters, ratio, band, vctrl_v, standby_s, alpha_code, icode, cycles=RELOCK_CYCLES,
           tolerance=RELOCK_TOLERANCE):
    """Relock at ratio N in band from a loop held at vctrl_v through standby_s of standby.

    The codes follow the logic's wake from the edge that takes the release write, and the
    relock runs from that edge to the first reference cycle from which every cycle's mean
    output frequency stays within tolerance of N fref. The oscillator is taken to have run
    before standby, so the standby exit deck's terms apply.
    """
    if ratio not in RATIOS:
        raise ParameterError(f"N = {ratio} is not one of {RATIOS}")
    standby_cycles = round(standby_s * parameters.reference_hz)
    if standby_cycles < 1:
        raise ParameterError(f"a standby of {standby_s:g} s is shorter than a reference cycle")
    if cycles <= WAKE_CYCLES + 1:
        raise ParameterError(f"{cycles} cycles end before the counter is released")
    target_hz = ratio * parameters.reference_hz

    loop = CycleLoop(parameters, vctrl_v=vctrl_v, ran_before=True)
    held = Codes(band=band, ratio=(ratio - 8) // 2, alpha=alpha_code, icode=icode)
    waking = replace(held, osc_enable=1)
    released = replace(waking, div_reset=0)
    running = replace(released, pump_enable=1, hold_n=1)
    run_codes(loop, held, standby_cycles)

    # standby, wake, the counter's release with the pumps on its falling edge, then the loop
    sequence = [(held, held)] + [(waking, waking)] * WAKE_CYCLES + [(released, running)]
    sequence += [(running, running)] * (cycles - len(sequence))
    records, oscillator = [], []
    for rising, falling in sequence:
        records.append(loop.step(rising, falling))
        oscillator.append(loop.frequency_hz())

    frequencies = [record.frequency_hz for record in records]
    settled = first_settled_cycle(frequencies, target_hz, tolerance)
    if settled is None:
        raise RelockError(f"N = {ratio}, band {band}: the output is not within {tolerance:.1%} of N fref "
                          f"for good within {cycles} cycles of the release")
    release = WAKE_CYCLES + 1
    return Relock(relock_s=settled / parameters.reference_hz,
                  worst_error=worst_error(frequencies, target_hz, release),
                  oscillator_error=worst_error(oscillator, target_hz, release), frequencies_hz=frequencies,
                  oscillator_hz=oscillator, vctrl_v=[record.vctrl_v for record in records],
                  errors_s=[error for record in records for error in record.errors_s])
