"""cocotb coupling of pll_control with the per-cycle loop model."""

import copy
import os
from dataclasses import dataclass, field

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from .cycle_loop import Codes, CycleLoop, ratio_of
from .synchroniser import Synchroniser

PERIOD_PS = 26666

# A routed netlist's flip-flops switch one unit delay after the clock edge, so
# its outputs are read that much later than the RTL's.
OUTPUT_SETTLE_PS = int(os.environ.get("PLL_OUTPUT_SETTLE_PS", "0"))

# register map, as in rtl/pll_pkg.sv
ADDRESS_RATIO = 0x0
ADDRESS_CONTROL = 0x1
ADDRESS_LOOP0 = 0x2
ADDRESS_STATUS = 0x8
ADDRESS_STATE = 0x9

STANDBY = 0x01
RESEARCH_ENABLE = 0x02
OVERRIDE_ENABLE = 0x04

STATUS_LOCKED = 0x01
STATUS_LOST_LOCK = 0x02
STATUS_CALIBRATION_FAILURE = 0x04
STATUS_REFUSED = 0x08

STATES = ("reset", "bias_wait", "search_start", "search", "align", "acquire", "locked",
          "standby", "wake")

CODE_PORTS = ("osc_enable", "pump_enable", "hold_n", "div_reset", "preset", "band", "ratio",
              "alpha", "icode", "fast_settle")
STATUS_PORTS = ("locked", "lost_lock", "calibration_failure", "refused_write", "state")


@dataclass
class Record:
    index: int
    codes: Codes
    locked: int
    lost_lock: int
    calibration_failure: int
    refused_write: int
    state: str
    frequency_hz: float
    vctrl_v: float
    errors_s: list = field(default_factory=list)
    gray_changes_s: list = field(default_factory=list)


def expected_band(parameters, ratio_code, window_count=64):
    """The band whose count at mid window lies nearest the target, the slower on a tie."""
    loop = CycleLoop(parameters)
    target_hz = ratio_of(ratio_code) * parameters.reference_hz
    mid_v = parameters.preset_v[1]
    counts = [window_count * table.lookup(mid_v)[1] / target_hz for table in loop.tables]
    distances = [abs(round(count) - window_count) for count in counts]
    return distances.index(min(distances))


def reach_edge(parameters, ratio_code, band, window_count=64):
    """The window edge that the reach check presets in band, "low" or "high"."""
    loop = CycleLoop(parameters)
    target_hz = ratio_of(ratio_code) * parameters.reference_hz
    count = window_count * loop.tables[band].lookup(parameters.preset_v[1])[1] / target_hz
    if abs(count - window_count) < 0.5:
        raise ValueError(f"band {band} counts {count:.2f} at mid window, too near the target to tell the edge")
    return "low" if count > window_count else "high"


def reach_count(parameters, ratio_code, band, edge, window_count=64):
    """Divided cycles that band gives in the count window with vctrl preset to a window edge."""
    if edge not in ("low", "high"):
        raise ValueError(f"edge {edge!r} is neither low nor high")
    loop = CycleLoop(parameters)
    level_v = parameters.preset_v[0 if edge == "low" else 2]
    target_hz = ratio_of(ratio_code) * parameters.reference_hz
    return window_count * loop.tables[band].lookup(level_v)[1] / target_hz


def scaled_to_reach(parameters, ratio_code, band, edge, count, window_count=64):
    """A copy whose bands are all scaled in frequency so that band counts count with vctrl
    preset to edge; fails unless the search would keep band and check it at that edge."""
    if not 0 < count < 4 * window_count:
        raise ValueError(f"a reach count of {count} is not credible")
    scale = count / reach_count(parameters, ratio_code, band, edge, window_count)
    scaled = copy.deepcopy(parameters)
    for item in scaled.bands:
        item.f_hz = [f * scale for f in item.f_hz]
    scaled.check()

    kept = expected_band(scaled, ratio_code, window_count)
    if kept != band:
        raise ValueError(f"scaled by {scale:.3f} the search keeps band {kept}, not {band}")
    if reach_edge(scaled, ratio_code, band, window_count) != edge:
        raise ValueError(f"scaled by {scale:.3f} band {band} is checked at its other edge")
    return scaled


async def settled(edge):
    """Wait for a clock edge and then until the outputs it moves have settled."""
    await edge
    if OUTPUT_SETTLE_PS:
        await Timer(OUTPUT_SETTLE_PS, unit="ps")
    await ReadOnly()


class ClosedLoop:
    def __init__(self, dut, parameters, seed=1, **model_options):
        self.dut = dut
        self.parameters = parameters
        self.model = CycleLoop(parameters, **model_options)
        self.synchroniser = Synchroniser(seed)
        self.records = []
        self.ratio_violations = []
        self.release_index = None
        # a Gray path delay that a case may add, to move the changes against the reference edge
        self.gray_delay_s = 0.0
        self._task = None

    # simulation

    async def start(self, reset_cycles=4):
        dut = self.dut
        dut.rst_n.value = 0
        dut.reg_write.value = 0
        dut.reg_address.value = 0
        dut.reg_write_data.value = 0
        dut.gray.value = 0
        await Timer(1, unit="ns")
        cocotb.start_soon(Clock(dut.ref_clk, PERIOD_PS, unit="ps").start())
        self._task = cocotb.start_soon(self._run())
        for _ in range(reset_cycles):
            await FallingEdge(dut.ref_clk)
        dut.rst_n.value = 1
        self.release_index = len(self.records) + 1

        # the reset synchroniser holds the logic two more cycles
        for _ in range(3):
            await FallingEdge(dut.ref_clk)

    def _read(self, names):
        values = {}
        for name in names:
            value = getattr(self.dut, name).value
            if not value.is_resolvable:
                raise AssertionError(f"{name} is {value} in cycle {len(self.records)}")
            values[name] = int(value)
        return values

    async def _run(self):
        clock = self.dut.ref_clk
        previous = None
        while True:
            await settled(RisingEdge(clock))
            rising = Codes(**self._read(CODE_PORTS))
            await settled(FallingEdge(clock))
            falling = Codes(**self._read(CODE_PORTS))
            status = self._read(STATUS_PORTS)

            cycle = self.model.step(rising, falling)
            history = [(time_s + self.gray_delay_s, value) for time_s, value in self.model.gray_history]
            captured = self.synchroniser.capture(history, cycle.reference_s)
            status["state"] = STATES[status["state"]] if status["state"] < len(STATES) else "unknown"
            changes_s = [time_s + self.gray_delay_s for time_s, _ in cycle.gray_changes]
            self.records.append(Record(len(self.records), falling, frequency_hz=cycle.frequency_hz,
                                       vctrl_v=cycle.vctrl_v, errors_s=cycle.errors_s,
                                       gray_changes_s=changes_s, **status))
            if previous is not None and rising.ratio != previous.ratio:
                if not (previous.div_reset and rising.div_reset):
                    self.ratio_violations.append(len(self.records) - 1)
            previous = rising

            await Timer(1, unit="ps")
            self.dut.gray.value = captured

    # register bus

    async def write(self, address, data):
        """Write one register; returns the cycle whose edge takes it."""
        indices = await self.write_sequence([(address, data)])
        return indices[0]

    async def write_sequence(self, writes):
        """Writes in consecutive cycles, None for a cycle without one; returns the
        cycle whose edge takes each write (None for an empty cycle)."""
        dut = self.dut
        indices = []
        await FallingEdge(dut.ref_clk)
        for item in writes:
            if item is None:
                dut.reg_write.value = 0
                indices.append(None)
            else:
                dut.reg_write.value = 1
                dut.reg_address.value, dut.reg_write_data.value = item
                indices.append(len(self.records) + 1)
            await FallingEdge(dut.ref_clk)
        dut.reg_write.value = 0
        return indices

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.reg_address.value = address
        await RisingEdge(dut.ref_clk)
        await FallingEdge(dut.ref_clk)
        return int(dut.reg_read_data.value)

    # waiting

    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.ref_clk)

    async def wait_for(self, condition, limit):
        """Run until condition(record) holds; the record's index, or None after limit cycles."""
        start = len(self.records)
        for _ in range(limit):
            await FallingEdge(self.dut.ref_clk)
            await Timer(OUTPUT_SETTLE_PS + 2, unit="ps")
            if len(self.records) > start and condition(self.records[-1]):
                return self.records[-1].index
        return None

    # figures

    def target_hz(self, ratio_code):
        return ratio_of(ratio_code) * self.parameters.reference_hz

    def since(self, index):
        return self.records[index:]

    def time_us(self, cycles):
        return cycles / self.parameters.reference_hz * 1e6
