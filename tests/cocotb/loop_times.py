import json
import os

import cocotb

from model.logic_harness import ADDRESS_CONTROL, ADDRESS_RATIO, RESEARCH_ENABLE, STANDBY, ClosedLoop
from model.logic_measure import first_settled_cycle
from model.parameters import Parameters

LOCK_LIMIT = 4000
STANDBY_50US = 1875
AFTER_STANDBY = 400


def parameters():
    return Parameters.from_json(os.environ["PLL_PARAMETERS"])


def report(**figures):
    with open(os.environ["LOGIC_RESULTS"], "a") as handle:
        handle.write(json.dumps(figures) + "\n")


async def lock(dut, ratio_code):
    loop = ClosedLoop(dut, parameters())
    await loop.start()
    await loop.write(ADDRESS_RATIO, ratio_code)
    index = await loop.wait_for(lambda record: record.locked, LOCK_LIMIT)
    assert index is not None, f"no lock within {LOCK_LIMIT} reference cycles"
    return loop, loop.time_us(index - loop.release_index)


async def cold_lock_time(dut, ratio_code):
    _, lock_us = await lock(dut, ratio_code)
    report(case="cold_lock", ratio=8 + 2 * ratio_code, lock_us=lock_us)


@cocotb.test()
async def cold_lock_time_0(dut):
    await cold_lock_time(dut, 0)


@cocotb.test()
async def cold_lock_time_1(dut):
    await cold_lock_time(dut, 1)


@cocotb.test()
async def cold_lock_time_2(dut):
    await cold_lock_time(dut, 2)


@cocotb.test()
async def cold_lock_time_3(dut):
    await cold_lock_time(dut, 3)


@cocotb.test()
async def cold_lock_time_4(dut):
    await cold_lock_time(dut, 4)


async def relock_time(dut, ratio_code):
    loop, _ = await lock(dut, ratio_code)
    await loop.cycles(64)
    await loop.write(ADDRESS_CONTROL, RESEARCH_ENABLE | STANDBY)
    await loop.cycles(STANDBY_50US)
    release = await loop.write(ADDRESS_CONTROL, RESEARCH_ENABLE)
    await loop.cycles(AFTER_STANDBY)
    frequencies = [record.frequency_hz for record in loop.since(release)]
    settled = first_settled_cycle(frequencies, loop.target_hz(ratio_code), 0.01)
    assert settled is not None, "the output never stays within 1 % after standby"
    report(case="relock", ratio=8 + 2 * ratio_code, relock_us=loop.time_us(settled))


@cocotb.test()
async def relock_time_0(dut):
    await relock_time(dut, 0)


@cocotb.test()
async def relock_time_1(dut):
    await relock_time(dut, 1)


@cocotb.test()
async def relock_time_2(dut):
    await relock_time(dut, 2)


@cocotb.test()
async def relock_time_3(dut):
    await relock_time(dut, 3)


@cocotb.test()
async def relock_time_4(dut):
    await relock_time(dut, 4)
