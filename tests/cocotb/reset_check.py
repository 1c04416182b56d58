import json
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.types import LogicArray

from model.logic_harness import PERIOD_PS, settled
from model.logic_measure import unknown_bits

INPUTS = ("ref_clk", "rst_n", "reg_write", "reg_address", "reg_write_data", "gray")
OUTPUTS = ("reg_read_data", "fast_settle", "osc_enable", "pump_enable", "hold_n", "preset", "band",
           "ratio", "alpha", "icode", "div_reset", "locked", "lost_lock", "calibration_failure",
           "refused_write", "state")
CHECKED_CYCLES = 200


def unknown(dut, name):
    signal = getattr(dut, name)
    signal.value = LogicArray("x" * len(signal))


def sample(dut):
    return [str(getattr(dut, name).value) for name in OUTPUTS]


@cocotb.test()
async def unknown_outputs_after_reset(dut):
    for name in INPUTS:
        unknown(dut, name)
    await Timer(50, unit="ns")

    # reset asserted with the clock still unknown, then the clock starts
    dut.rst_n.value = 0
    await Timer(10, unit="ns")
    cocotb.start_soon(Clock(dut.ref_clk, PERIOD_PS, unit="ps").start())
    for _ in range(3):
        await FallingEdge(dut.ref_clk)
    dut.reg_write.value = 0
    dut.reg_address.value = 0
    dut.reg_write_data.value = 0
    dut.gray.value = 0
    for _ in range(3):
        await FallingEdge(dut.ref_clk)
    count = unknown_bits(sample(dut))

    dut.rst_n.value = 1
    for _ in range(CHECKED_CYCLES):
        await settled(RisingEdge(dut.ref_clk))
        count += unknown_bits(sample(dut))
        await settled(FallingEdge(dut.ref_clk))
        count += unknown_bits(sample(dut))
        await Timer(1, unit="ps")

    path = os.environ.get("LOGIC_RESULTS")
    if path:
        with open(path, "a") as handle:
            handle.write(json.dumps({"case": "reset", "unknown_outputs": count}) + "\n")
    assert count == 0, f"{count} unknown output bits after reset"
