import json
import os
from pathlib import Path

import cocotb

from model.logic_harness import (ADDRESS_CONTROL, ADDRESS_LOOP0, ADDRESS_RATIO, ADDRESS_STATE,
                                 ADDRESS_STATUS, OVERRIDE_ENABLE, RESEARCH_ENABLE, STANDBY,
                                 STATUS_CALIBRATION_FAILURE, STATUS_LOCKED, STATUS_LOST_LOCK,
                                 STATUS_REFUSED, ClosedLoop, expected_band, scaled_to_reach)
from model.logic_measure import first_settled_cycle, nearest_edge_distance
from model.parameters import Parameters

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"

# 40 us of reference cycles, the specification's cold lock
LOCK_LIMIT = 1500
STANDBY_50US = 1875
SEARCH_LIMIT = 600
WAKE_CYCLES = 4

# the Gray change in lock must keep clear of the reference edge by this much
GRAY_CLEARANCE_S = 10e-9


class CaseError(RuntimeError):
    """The case could not set up the condition that it checks."""


def corner(name):
    path = CASES / f"corner_{name}.json"
    if not path.is_file():
        raise CaseError(f"no parameter set for corner {name}: {path} is missing")
    return Parameters.from_json(path)


def report(case, **figures):
    path = os.environ.get("LOGIC_RESULTS")
    if path:
        with open(path, "a") as handle:
            handle.write(json.dumps({"case": case, **figures}) + "\n")


async def cold_lock(dut, parameters, ratio_code, control=RESEARCH_ENABLE, **model_options):
    loop = ClosedLoop(dut, parameters, **model_options)
    await loop.start()
    if control != RESEARCH_ENABLE:
        await loop.write(ADDRESS_CONTROL, control)
    await loop.write(ADDRESS_RATIO, ratio_code)
    index = await loop.wait_for(lambda record: record.locked, LOCK_LIMIT)
    assert index is not None, f"no lock within {LOCK_LIMIT} reference cycles"
    return loop, loop.time_us(index - loop.release_index)


def assert_clean(loop, ratio_code, band=None):
    record = loop.records[-1]
    assert record.locked, f"not locked, state {record.state}"
    assert not record.lost_lock, "lost-lock is set"
    assert not record.calibration_failure, "calibration failure is set"
    assert not record.refused_write, "a write was refused"
    assert not loop.ratio_violations, f"ratio moved outside div_reset in cycles {loop.ratio_violations}"
    assert record.codes.ratio == ratio_code
    if band is not None:
        assert record.codes.band == band, f"band {record.codes.band}, {band} expected"
    error = record.frequency_hz / loop.target_hz(ratio_code) - 1
    assert abs(error) < 1e-3, f"output {record.frequency_hz / 1e6:.3f} MHz when locked"


async def locked_loop(dut, ratio_code=4, name="tt", **model_options):
    parameters = corner(name)
    loop, _ = await cold_lock(dut, parameters, ratio_code, **model_options)
    await loop.cycles(64)
    return loop


async def standby(loop, cycles):
    entry = await loop.write(ADDRESS_CONTROL, RESEARCH_ENABLE | STANDBY)
    await loop.cycles(cycles)
    release = await loop.write(ADDRESS_CONTROL, RESEARCH_ENABLE)
    return entry, release


# cold lock at every ratio

async def cold_lock_case(dut, case, ratio_code, name="tt"):
    parameters = corner(name)
    loop, lock_us = await cold_lock(dut, parameters, ratio_code)
    assert_clean(loop, ratio_code, expected_band(parameters, ratio_code))
    report(case, lock_us=lock_us)
    dut._log.info("lock after %.2f us", lock_us)


@cocotb.test()
async def cold_lock_n8(dut):
    await cold_lock_case(dut, "cold_lock_n8", 0)


@cocotb.test()
async def cold_lock_n10(dut):
    await cold_lock_case(dut, "cold_lock_n10", 1)


@cocotb.test()
async def cold_lock_n12(dut):
    await cold_lock_case(dut, "cold_lock_n12", 2)


@cocotb.test()
async def cold_lock_n14(dut):
    await cold_lock_case(dut, "cold_lock_n14", 3)


@cocotb.test()
async def cold_lock_n16(dut):
    await cold_lock_case(dut, "cold_lock_n16", 4)


# DR1: the band search's reach check at the window edge. Every band of the corner's
# set is scaled so that the band kept counts one count beyond the target at the
# edge toward it, so the target lies one count inside that band's reach.

async def reach_case(dut, case, ratio_code, name, band, edge):
    parameters = scaled_to_reach(corner(name), ratio_code, band, edge, 63 if edge == "low" else 65)
    loop, lock_us = await cold_lock(dut, parameters, ratio_code)
    await loop.cycles(32)
    assert_clean(loop, ratio_code, band)
    report(case, lock_us=lock_us)


@cocotb.test()
async def reach_n8_tt(dut):
    await reach_case(dut, "reach_n8_tt", 0, "tt", 0, "low")


@cocotb.test()
async def reach_n8_ff_cold(dut):
    await reach_case(dut, "reach_n8_ff_cold", 0, "ff_cold", 0, "low")


@cocotb.test()
async def reach_n16_ss_hot(dut):
    await reach_case(dut, "reach_n16_ss_hot", 4, "ss_hot", 3, "high")


# The count at the low edge lies between one and two counts above the target, so
# a count that falls either side of a divided edge is still above it.
@cocotb.test()
async def below_band0_reach_flags(dut):
    parameters = scaled_to_reach(corner("tt"), 0, 0, "low", 65.5)
    loop = ClosedLoop(dut, parameters)
    await loop.start()
    await loop.write(ADDRESS_RATIO, 0)
    index = await loop.wait_for(lambda record: record.calibration_failure, SEARCH_LIMIT)
    assert index is not None, "no calibration failure for a target below band 0's reach"
    await loop.cycles(100)
    assert all(record.calibration_failure for record in loop.since(index)), "flag not held"
    assert loop.records[index].codes.band == 0


# BR2: the slow cold crossing with its measured preset levels

@cocotb.test()
async def cold_lock_n16_fs_cold(dut):
    parameters = corner("fs_cold")
    if parameters.corner != "fs_cold" or tuple(parameters.preset_v) == (0.5, 0.85, 1.2):
        raise CaseError("the fs_cold set does not carry its corner's measured preset levels")
    loop, lock_us = await cold_lock(dut, parameters, 4)
    assert_clean(loop, 4, expected_band(parameters, 4))
    report("cold_lock_n16_fs_cold", lock_us=lock_us)


@cocotb.test()
async def unreachable_target_flags(dut):
    parameters = corner("tt")
    for band in parameters.bands:
        band.f_hz = [f * 0.6 for f in band.f_hz]
    assert parameters.bands[3].f_hz[-1] < 600e6
    loop = ClosedLoop(dut, parameters)
    await loop.start()
    await loop.write(ADDRESS_RATIO, 4)
    index = await loop.wait_for(lambda record: record.calibration_failure, SEARCH_LIMIT)
    assert index is not None, "no calibration failure after the search"
    await loop.cycles(200)
    assert all(record.calibration_failure for record in loop.since(index)), "flag not held"
    assert loop.records[index].codes.band == 3


# R2: no divided clock after standby

@cocotb.test()
async def standby_no_divided_clock(dut):
    loop = await locked_loop(dut)
    entry = await loop.write(ADDRESS_CONTROL, RESEARCH_ENABLE | STANDBY)
    await loop.cycles(10)
    loop.model.oscillator_fails = True
    await loop.cycles(180)
    release = await loop.write(ADDRESS_CONTROL, RESEARCH_ENABLE)
    await loop.cycles(600)
    after = loop.since(release)
    assert all(not record.locked for record in after), "lock reported with no divided clock"
    assert loop.records[-1].lost_lock, "lost-lock not set"
    assert entry < release


# R4: every ratio change searches, with div_reset pulsed

async def ratio_change(dut, first, second):
    loop = await locked_loop(dut, first)
    await loop.write(ADDRESS_CONTROL, 0)
    written = await loop.write(ADDRESS_RATIO, second)
    assert await loop.wait_for(lambda record: not record.locked, 8) is not None, "still locked"
    index = await loop.wait_for(lambda record: record.locked, LOCK_LIMIT)
    assert index is not None, "no lock after the ratio change"
    after = loop.since(written)
    assert any(record.codes.div_reset for record in after[:4]), "div_reset not pulsed"
    assert any(record.state == "search" for record in after), "no band search"
    await loop.cycles(32)
    assert_clean(loop, second, expected_band(loop.parameters, second))
    report(f"ratio_change_n{8 + 2 * first}_to_n{8 + 2 * second}", lock_us=loop.time_us(index - written))


@cocotb.test()
async def ratio_change_n12_to_n14(dut):
    await ratio_change(dut, 2, 3)


@cocotb.test()
async def ratio_change_n8_to_n16(dut):
    await ratio_change(dut, 0, 4)


@cocotb.test()
async def standby_during_search(dut):
    parameters = corner("tt")
    loop = ClosedLoop(dut, parameters)
    await loop.start()
    await loop.write(ADDRESS_RATIO, 4)
    index = await loop.wait_for(lambda record: record.state == "search", 200)
    assert index is not None, "no band search"
    await loop.cycles(150)
    await standby(loop, 80)
    index = await loop.wait_for(lambda record: record.locked, LOCK_LIMIT)
    assert index is not None, "no lock after standby in the search"
    await loop.cycles(32)
    assert_clean(loop, 4, expected_band(parameters, 4))


# DR9: standby of 50 us keeps lock and relocks fast

@cocotb.test()
async def standby_relock(dut):
    loop = await locked_loop(dut)
    _, release = await standby(loop, STANDBY_50US)
    await loop.cycles(200)
    after = loop.since(release)
    assert not any(record.lost_lock for record in after), "lost-lock after standby"
    assert not any(record.state in ("search_start", "search") for record in after), "searched again"
    settled = first_settled_cycle([record.frequency_hz for record in after], loop.target_hz(4), 0.01)
    assert settled is not None, "frequency never settles within 1 %"
    relock_us = loop.time_us(settled)
    assert relock_us < 1.0, f"relock took {relock_us:.3f} us"
    assert loop.records[-1].locked
    report("standby_relock", relock_us=relock_us)
    dut._log.info("relock after %.3f us", relock_us)


# DR2: fb near the reference through the random synchroniser, then a lost edge. The
# Gray changes cross the synchroniser's aperture while the search counts, and in
# lock they stay clear of it.

@cocotb.test()
async def synchroniser_near_edge(dut):
    parameters = corner("tt")
    loop, _ = await cold_lock(dut, parameters, 4)
    searched = loop.synchroniser.ambiguous
    assert searched > 0, "no Gray change fell in the aperture during the search"
    assert_clean(loop, 4, expected_band(parameters, 4))

    start = len(loop.records)
    loop.model.jitter_s = 0.1e-9
    await loop.cycles(10000)
    loop.model.jitter_s = 0.0
    window = loop.since(start + 2)
    errors = [abs(error) for record in window for error in record.errors_s]
    assert len(errors) >= 9990 and max(errors) <= 0.2e-9, f"fb up to {max(errors) * 1e9:.3f} ns from ref"
    changes = [time_s for record in window for time_s in record.gray_changes_s]
    clearance = nearest_edge_distance(changes, loop.model.period_s)
    assert clearance >= GRAY_CLEARANCE_S, f"a Gray change {clearance * 1e9:.2f} ns from the reference edge"
    assert loop.synchroniser.ambiguous == searched, "an ambiguous capture in lock"
    assert all(record.locked and not record.lost_lock for record in window), "lock lost near the edge"
    dut._log.info("%d ambiguous captures in the search, Gray changes %.2f ns clear in lock",
                  searched, clearance * 1e9)

    await loop.cycles(50)
    loop.model.removed_edges = 1
    await loop.cycles(200)
    assert loop.records[-1].lost_lock, "a removed divided edge did not set lost-lock"


# A listed miss. A Gray change held in the aperture in lock defers a count by one
# cycle at random, which the lock detector can't tell from a removed divided edge,
# so lost-lock follows. The counter keeps the change half a cycle away instead.
# A set-up that fails raises CaseError, which cocotb never takes as the expected
# failure.
@cocotb.test(expect_fail=True)
async def gray_change_in_aperture(dut):
    try:
        loop = await locked_loop(dut)
        assert_clean(loop, 4, expected_band(loop.parameters, 4))
    except AssertionError as error:
        raise CaseError(f"no clean lock to start from: {error}") from None
    changes = [time_s for record in loop.since(len(loop.records) - 32) for time_s in record.gray_changes_s]
    if len(changes) < 30:
        raise CaseError("too few Gray changes in lock to place them")
    period_s = loop.model.period_s
    loop.gray_delay_s = period_s - sum(time_s % period_s for time_s in changes) / len(changes)
    loop.model.jitter_s = 0.1e-9

    start = len(loop.records)
    before = loop.synchroniser.ambiguous
    await loop.cycles(2000)
    window = loop.since(start + 2)
    moved = [time_s for record in window for time_s in record.gray_changes_s]
    if nearest_edge_distance(moved, period_s) > 0.25e-9 or loop.synchroniser.ambiguous == before:
        raise CaseError("the Gray changes did not reach the aperture")
    dut._log.info("%d ambiguous captures in %d cycles", loop.synchroniser.ambiguous - before, len(window))
    lost = [record.index for record in window if record.lost_lock]
    assert not lost, f"lost-lock {lost[0] - start} cycles after the Gray change moved into the aperture"


@cocotb.test()
async def lost_lock_without_research(dut):
    loop = await locked_loop(dut)
    await loop.write(ADDRESS_CONTROL, 0)
    upset = len(loop.records)
    loop.model.removed_edges = 1
    index = await loop.wait_for(lambda record: record.lost_lock, 100)
    assert index is not None, "a removed divided edge did not set lost-lock"
    relocked = await loop.wait_for(lambda record: record.locked, LOCK_LIMIT)
    assert relocked is not None, "no lock after the lost-lock"
    after = loop.since(upset)
    assert any(record.codes.div_reset for record in after), "div_reset not pulsed at lost-lock"
    assert not any(record.state in ("search_start", "search") for record in after), "searched"
    await loop.write(ADDRESS_STATUS, STATUS_LOST_LOCK)
    await loop.cycles(2)
    assert not await loop.read(ADDRESS_STATUS) & STATUS_LOST_LOCK, "lost-lock not cleared"
    assert loop.records[-1].locked


@cocotb.test()
async def ratio_written_in_standby(dut):
    loop = await locked_loop(dut, 1)
    await loop.write(ADDRESS_CONTROL, RESEARCH_ENABLE | STANDBY)
    await loop.cycles(20)
    await loop.write(ADDRESS_RATIO, 3)
    await loop.cycles(20)
    assert loop.records[-1].codes.ratio == 1, "ratio moved in standby"
    release = await loop.write(ADDRESS_CONTROL, RESEARCH_ENABLE)
    index = await loop.wait_for(lambda record: record.locked, LOCK_LIMIT)
    assert index is not None, "no lock after the standby"
    assert any(record.state == "search" for record in loop.since(release)), "no band search"
    await loop.cycles(32)
    assert_clean(loop, 3, expected_band(loop.parameters, 3))


# BR5: a ratio written in any cycle of the wake state is taken. One run for each
# wake cycle, the write following the standby release by that many cycles.

async def ratio_written_in_wake(dut, offset):
    loop = await locked_loop(dut, 1)
    await loop.write(ADDRESS_CONTROL, RESEARCH_ENABLE | STANDBY)
    await loop.cycles(20)
    indices = await loop.write_sequence([(ADDRESS_CONTROL, RESEARCH_ENABLE)] + [None] * (offset - 1)
                                        + [(ADDRESS_RATIO, 3)])
    release, written = indices[0], indices[-1]
    await loop.cycles(WAKE_CYCLES + 2)
    wake = [record.index for record in loop.since(release) if record.state == "wake"]
    if wake != list(range(release + 1, release + 1 + WAKE_CYCLES)):
        raise CaseError(f"wake in cycles {wake}, {WAKE_CYCLES} cycles from {release + 1} expected")
    if written != wake[offset - 1]:
        raise CaseError(f"the ratio write lands in cycle {written}, not in wake cycle {offset}")

    index = await loop.wait_for(lambda record: record.locked, LOCK_LIMIT)
    assert index is not None, "no lock after the wake"
    assert any(record.state == "search" for record in loop.since(written)), "no band search"
    await loop.cycles(32)
    assert_clean(loop, 3, expected_band(loop.parameters, 3))


@cocotb.test()
async def ratio_written_in_wake_1(dut):
    await ratio_written_in_wake(dut, 1)


@cocotb.test()
async def ratio_written_in_wake_2(dut):
    await ratio_written_in_wake(dut, 2)


@cocotb.test()
async def ratio_written_in_wake_3(dut):
    await ratio_written_in_wake(dut, 3)


@cocotb.test()
async def ratio_written_in_wake_4(dut):
    await ratio_written_in_wake(dut, 4)


# FL3: a counter upset into a stray state slips the count, and the logic restarts
# the counter through div_reset. From (q0..q3) = 1011 at ratio 4 fb gives two short
# pulses and then returns to its cycle half a divided period late.

@cocotb.test()
async def counter_stray_state(dut):
    loop = await locked_loop(dut)
    upset = len(loop.records)
    loop.model.counter_state = 0b1101
    index = await loop.wait_for(lambda record: record.lost_lock, 100)
    assert index is not None, "the upset did not set lost-lock"
    await loop.cycles(4)
    assert any(record.codes.div_reset for record in loop.since(index)[:4]), "no div_reset after lost-lock"
    assert not any(record.codes.div_reset for record in loop.records[upset:index]), "div_reset before the slip"
    relocked = await loop.wait_for(lambda record: record.locked, LOCK_LIMIT)
    assert relocked is not None, "no lock after the counter upset"
    await loop.cycles(64)
    record = loop.records[-1]
    assert record.locked
    assert abs(record.frequency_hz / loop.target_hz(4) - 1) < 1e-3
    assert not loop.ratio_violations


# refused writes

@cocotb.test()
async def refused_writes(dut):
    loop = ClosedLoop(dut, corner("tt"))
    await loop.start()
    await loop.write(ADDRESS_RATIO, 2)
    assert await loop.wait_for(lambda record: record.state == "search", 100) is not None
    loop_codes = await loop.read(ADDRESS_LOOP0 + 2)
    control = await loop.read(ADDRESS_CONTROL)

    refused = [
        (ADDRESS_RATIO, 5), (ADDRESS_RATIO, 7), (ADDRESS_RATIO, 0x0a),
        (ADDRESS_LOOP0 + 2, 0x34), (ADDRESS_LOOP0 + 2, 0x81), (ADDRESS_LOOP0 + 2, 0x39),
        (ADDRESS_CONTROL, 0x08 | STANDBY), (ADDRESS_STATE, 0), (0xf, 1),
    ]
    for address, data in refused:
        assert not await loop.read(ADDRESS_STATUS) & STATUS_REFUSED
        written = await loop.write(address, data)
        await loop.cycles(2)
        assert await loop.read(ADDRESS_STATUS) & STATUS_REFUSED, f"{data:#x} to {address:#x} not flagged"
        assert await loop.read(ADDRESS_RATIO) == 2
        assert await loop.read(ADDRESS_LOOP0 + 2) == loop_codes
        assert await loop.read(ADDRESS_CONTROL) == control
        assert all(record.codes.ratio == 2 for record in loop.since(written))
        assert not any(record.state == "standby" for record in loop.since(written))
        await loop.write(ADDRESS_STATUS, STATUS_REFUSED)
        await loop.cycles(1)

    # accepted writes are neither flagged nor lost
    await loop.write(ADDRESS_LOOP0 + 2, 0x72)
    await loop.cycles(2)
    assert await loop.read(ADDRESS_LOOP0 + 2) == 0x72
    status = await loop.read(ADDRESS_STATUS)
    assert not status & (STATUS_REFUSED | STATUS_LOST_LOCK | STATUS_CALIBRATION_FAILURE | STATUS_LOCKED)
    assert not loop.ratio_violations


@cocotb.test()
async def band_override_skips_search(dut):
    parameters = corner("tt")
    band = expected_band(parameters, 3)
    loop = ClosedLoop(dut, parameters)
    await loop.start()
    await loop.write(ADDRESS_CONTROL, RESEARCH_ENABLE | OVERRIDE_ENABLE | band << 4)
    await loop.write(ADDRESS_RATIO, 3)
    index = await loop.wait_for(lambda record: record.locked, LOCK_LIMIT)
    assert index is not None, "no lock with the band override"
    assert not any(record.state == "search" for record in loop.records), "searched under the override"
    await loop.cycles(32)
    assert_clean(loop, 3, band)
