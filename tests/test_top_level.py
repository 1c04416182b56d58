import re
from pathlib import Path

import numpy as np
import pytest

from benches import top_level_bench as bench
from model.waveform import WaveformError

ROOT = Path(__file__).resolve().parents[1]
PERIOD = bench.REFERENCE_PERIOD_S


def clock(start, frequency, stop):
    return np.arange(start, stop, 1 / frequency)


# measurement

def test_cycle_frequencies_read_the_clock_and_a_stopped_oscillator():
    edges = clock(3 * PERIOD, 600e6, 12 * PERIOD)
    frequencies = bench.cycle_frequencies(edges, 0.0, 10)
    assert np.allclose(frequencies[:3], 0.0)
    assert np.allclose(frequencies[4:], 600e6, rtol=1e-9)
    halved = bench.cycle_frequencies(clock(0.0, 300e6, 12 * PERIOD), 0.0, 10)
    assert np.allclose(halved[1:], 300e6, rtol=1e-9)


def test_relock_starts_at_the_first_cycle_that_stays_within_one_percent():
    # off for two cycles, 2 % slow for two, then on target
    slow = clock(2 * PERIOD, 588e6, 4 * PERIOD)
    edges = np.concatenate([slow, clock(slow[-1] + 1 / 600e6, 600e6, 30 * PERIOD)])
    assert bench.relock_us(edges, 0.0, 20) == pytest.approx(4 * PERIOD * 1e6)


def test_relock_judges_the_last_stray_cycle_in_either_order():
    fast_first = np.concatenate([clock(0.0, 612e6, 2 * PERIOD), clock(2 * PERIOD, 600e6, 30 * PERIOD)])
    assert bench.relock_us(fast_first, 0.0, 20) == pytest.approx(2 * PERIOD * 1e6)
    on_first = np.concatenate([clock(0.0, 600e6, 6 * PERIOD), clock(6 * PERIOD, 612e6, 8 * PERIOD),
                               clock(8 * PERIOD, 600e6, 30 * PERIOD)])
    assert bench.relock_us(on_first, 0.0, 20) == pytest.approx(8 * PERIOD * 1e6)


def test_relock_fails_when_the_clock_ends_off_target_or_too_soon():
    with pytest.raises(WaveformError):
        bench.relock_us(clock(0.0, 300e6, 30 * PERIOD), 0.0, 20)
    with pytest.raises(WaveformError):
        bench.relock_us(clock(0.0, 600e6, 10 * PERIOD), 0.0, 20)
    with pytest.raises(WaveformError):
        bench.cycle_frequencies([1e-9], 0.0, 1)


def test_launch_delay_takes_its_own_edge():
    edges = 5e-9 + PERIOD * np.arange(4)
    assert bench.launch_delay(edges, edges[2] + 2.5e-9) == pytest.approx(2.5e-9)
    with pytest.raises(WaveformError):
        bench.launch_delay(edges, edges[2] + 0.6 * PERIOD)
    with pytest.raises(WaveformError):
        bench.launch_delay(edges, 1e-9)


def test_first_comparison_keeps_its_sign():
    reference = 5e-9 + PERIOD * np.arange(4)
    late = reference + 40e-12
    assert bench.first_comparison(reference, late, reference[1] - 5e-9) == pytest.approx(40e-12)
    early = reference - 40e-12
    assert bench.first_comparison(reference, early, reference[1] - 5e-9) == pytest.approx(-40e-12)
    with pytest.raises(WaveformError):
        bench.first_comparison(reference, late, reference[-1] + 1e-9)


def test_agreement_is_signed_against_the_model():
    assert bench.agreement_pct(0.12, 0.10) == pytest.approx(20.0)
    assert bench.agreement_pct(0.10, 0.12) == pytest.approx(-100 / 6)
    with pytest.raises(ValueError):
        bench.agreement_pct(0.1, 0.0)


def test_a_garbled_waveform_fails(tmp_path):
    path = tmp_path / "top_level.txt"
    names = " ".join(("time",) + bench.NAMES)
    row = " ".join(["1e-9"] * (len(bench.NAMES) + 1))
    path.write_text(f"{names}\n{row}\n2e-9 nan-ish\n")
    with pytest.raises(WaveformError):
        bench.load(path, 2e-9)
    path.write_text(f"time v(clk_out)\n0 0\n1e-9 1.8\n")
    with pytest.raises(WaveformError):
        bench.load(path, 1e-9)


def test_register_writes_straddle_their_taking_edge():
    start, stop = bench.write_window(bench.STANDBY_EDGE)
    assert start < bench.edge_time(bench.STANDBY_EDGE) < stop
    assert stop - start == pytest.approx(PERIOD)
    lines = bench.deck_lines("h.spice", "n.spice", 1.8, 0.7, 1e-6, False)
    wake = bench.edge_time(bench.STANDBY_EDGE + bench.STANDBY_CYCLES)
    write = next(line for line in lines if line.startswith("vwrite "))
    times = [float(word) for word in re.search(r"pwl\((.*)\)", write).group(1).split()[0::2]]
    assert any(abs(time - (wake - PERIOD / 2)) < 1e-12 for time in times)
    assert any('d_cosim simulation="ivlng"' in line for line in lines)


# pins

def package_widths():
    text = (ROOT / "rtl" / "pll_pkg.sv").read_text()
    widths = {name: int(value) for name, value in re.findall(r"localparam int (\w+) = (\d+);", text)}
    state = re.search(r"typedef enum logic \[(\d+):0\]", text)
    widths["state_t"] = int(state.group(1)) + 1
    return widths


def verilog_pins():
    text = (ROOT / "rtl" / "pll_top.sv").read_text()
    header = text[text.index("("):text.index(");")]
    widths = package_widths()
    pins = {}
    for direction, kind, width, name in re.findall(
            r"^\s*(input|output|inout)\s+(logic|wire|state_t)\s*(\[[^\]]+\])?\s*(\w+)", header, re.MULTILINE):
        if kind == "state_t":
            size = widths["state_t"]
        elif width:
            high = re.match(r"\[(\w+)-1:0\]|\[(\d+):0\]", width)
            size = widths[high.group(1)] if high.group(1) else int(high.group(2)) + 1
        else:
            size = 1
        pins[name] = ({"input": "in", "output": "out", "inout": "supply"}[direction], size)
    return pins


def spice_pins():
    text = (ROOT / "spice" / "pll_top.spice").read_text()
    match = re.search(r"^\.subckt pll_top (.*?)(?=^[^+])", text, re.MULTILINE | re.DOTALL)
    words = [word for word in match.group(1).replace("+", " ").split() if "=" not in word]
    pins = {}
    for word in words:
        bus = re.match(r"(.*?)(\d+)$", word)
        name = bus.group(1) if bus else word
        pins[name] = pins.get(name, 0) + 1
    return pins


def datasheet_pins():
    text = (ROOT / "doc" / "datasheet.rst").read_text()
    section = text[text.index("\nPins\n"):]
    section = section[:re.search(r"\n\w[^\n]*\n-{3,}\n", section[6:]).start() + 6]
    rows = re.findall(r"^   \* - (\S+)\n     - (\S+)\n     - (\S+)\n", section, re.MULTILINE)
    return {name: (direction, int(width)) for name, direction, width in rows[1:]}


def test_datasheet_pin_table_is_read():
    pins = datasheet_pins()
    assert pins["reg_write_data"] == ("in", 8)
    assert len(pins) >= 10


def test_verilog_top_level_has_the_datasheet_pins():
    assert verilog_pins() == datasheet_pins()


def test_spice_top_level_has_the_verilog_pins():
    widths = {name: width for name, (_, width) in verilog_pins().items()}
    assert spice_pins() == widths


def test_spice_buses_run_from_the_top_bit():
    text = (ROOT / "spice" / "pll_top.spice").read_text()
    assert "reg_address3 reg_address2 reg_address1 reg_address0" in text
    assert "state3 state2 state1 state0 clk_out" in text
