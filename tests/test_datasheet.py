import itertools
import re
import shutil
from pathlib import Path

import pytest

from doc import datasheet
from model.parameters import RATIOS

CASE = Path(__file__).resolve().parent / "cases" / "datasheet_run"
ROOT = Path(__file__).resolve().parents[1]
CORNERS = [corner["name"] for corner in datasheet.limits_corners()]
EXTRACTED = "transistors, schematic with pll_oscillator extracted"


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    return folder


@pytest.fixture
def doc(tmp_path):
    folder = tmp_path / "doc"
    folder.mkdir()
    for name in ("layout_oscillator.png", "flow_routed.png"):
        shutil.copy(ROOT / "doc" / "layout_oscillator.png", folder / name)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def section(page, start, end):
    return page[page.index(start):page.index(end)]


def cells(text):
    return [cell.strip() for cell in re.findall(r"- (.*)", text)]


def row_cells(text, label):
    lines = text[text.index(f"* - {label}"):].splitlines()
    row = lines[:1] + list(itertools.takewhile(lambda line: "*" not in line, lines[1:]))
    return cells("\n".join(row))


def test_every_cell_is_filled(run, doc):
    page = datasheet.generate(run, "made-up case", doc).read_text()
    cells = re.findall(r"^\s+\*? ?- (.*)$", page, re.M)
    assert cells and all(cell.strip() for cell in cells)
    assert CORNERS == ["tt", "ss_hot", "ff_cold", "fs_cold", "sf_hot"]
    for corner in CORNERS:
        assert f"Corner {corner}" in page
    assert "input mirror" in page and "divider and detector" in page
    assert "made-up case" in page
    for name in ("tuning_curves.png", "lock_transient.png", "phase_noise.png"):
        assert 0 < (doc / name).stat().st_size < datasheet.IMAGE_LIMIT_BYTES


def test_ratio_figures_reach_their_columns(run, doc):
    page = datasheet.generate(run, "made-up case", doc).read_text()
    tt = section(page, "Corner tt", "Corner ss_hot")
    power = tt[tt.index("supply power in lock"):].split("\n")[:8]
    assert [cell.strip(" -") for cell in power[3:8]] == ["8.00", "9.00", "10.00", "11.00", "12.00"]
    assert row_cells(tt, "jitter, 10 kHz")[3:] == [datasheet.JITTER_ELSEWHERE] * 4 + ["5.94"]
    standby = section(page, "Standby power\n", "Supply ripple\n")
    assert cells(standby)[3:] == ["tt", "1.50", f"ratios bench, {EXTRACTED}",
                                  "ss_hot", "2.50", f"ratios bench, {EXTRACTED}",
                                  "ff_cold", "3.50", f"ratios bench, {EXTRACTED}",
                                  "fs_cold", datasheet.NOT_RUN, "ratios bench",
                                  "sf_hot", datasheet.NOT_RUN, "ratios bench"]


def test_jitter_by_source_is_at_n16_at_every_corner(run, doc):
    page = datasheet.generate(run, "made-up case", doc).read_text()
    jitter = cells(section(page, "Jitter by source\n", "Standby power\n"))
    assert jitter[:7] == ["Source", "Unit"] + CORNERS
    assert jitter[7:14] == ["input mirror", "ps rms", "5", "6", "7", "8", "9"]
    assert jitter[28:35] == ["total", "ps rms", "5.94", "7.16", "8.44", "9.76", "11.1"]
    assert jitter[-7:] == ["detector overlap", "ps", "180", "181", "182", "183", "184"]


def test_window_figures_reach_their_table(run, doc):
    page = datasheet.generate(run, "made-up case", doc).read_text()
    window = cells(section(page, "The control window runs", "Performance at each ratio"))
    assert window[6:12] == ["tt", "0.450", "0.820", "1.200", "150", f"tuning bench, {EXTRACTED}"]
    assert window[-6:] == ["sf_hot", "0.490", "0.860", "1.240", "190", f"tuning bench, {EXTRACTED}"]


def test_missing_window_figure_fails(run, doc):
    edit(run / "spec" / "tuning" / "fs_cold" / "run.log", "supply_gain_mhz_per_v = 180\n", "")
    with pytest.raises(datasheet.DatasheetError, match="supply_gain_mhz_per_v"):
        datasheet.generate(run, "made-up case", doc)


def test_missing_figure_fails(run, doc):
    edit(run / "spec" / "ratios" / "ss_hot" / "command.log", "n12_spur_dbc = -52.000\n", "")
    with pytest.raises(datasheet.DatasheetError, match="n12_spur_dbc"):
        datasheet.generate(run, "made-up case", doc)


def test_missing_jitter_part_fails(run, doc):
    edit(run / "spec" / "model" / "tt" / "command.log", "n16_jitter_loads_ps = 2\n", "")
    with pytest.raises(datasheet.DatasheetError, match="quadrature"):
        datasheet.generate(run, "made-up case", doc)


@pytest.mark.parametrize("pattern, message", [(r"n16_jitter_ps = ", "n16_jitter_ps"),
                                              (r"n16_jitter_\w+_ps = ", "no jitter by source")])
def test_corner_without_n16_jitter_fails(run, doc, pattern, message):
    log = run / "spec" / "model" / "sf_hot" / "command.log"
    kept = [line for line in log.read_text().splitlines(True) if not re.match(pattern, line)]
    assert len(kept) < len(log.read_text().splitlines())
    log.write_text("".join(kept))
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.generate(run, "made-up case", doc)


def test_ratios_figure_at_fs_cold_is_not_read(run, doc):
    garbled = run / "spec" / "ratios" / "fs_cold"
    shutil.copytree(run / "spec" / "ratios" / "tt", garbled)
    edit(garbled / "command.log", "n8_spur_dbc = -50.000", "n8_spur_dbc = -5.0.0")
    page = datasheet.generate(run, "made-up case", doc).read_text()
    fs_cold = section(page, "Corner fs_cold", "Corner sf_hot")
    assert "The ratios bench is not run at this corner." in fs_cold
    assert row_cells(fs_cold, "reference spur") == ["reference spur", "dBc", f"ratios bench, {datasheet.NOT_RUN}"] \
        + [datasheet.NOT_RUN] * 5
    assert row_cells(fs_cold, "phase margin")[3:] == ["63.0", "64.0", "65.0", "66.0", "67.0"]


def test_garbled_figure_fails(run, doc):
    edit(run / "spec" / "ratios" / "tt" / "command.log", "n8_power_mw = 8.000", "n8_power_mw = 8.0.0")
    with pytest.raises(datasheet.DatasheetError, match="unparsed"):
        datasheet.generate(run, "made-up case", doc)


def test_figure_printed_twice_fails(run, doc):
    log = run / "spec" / "model" / "ff_cold" / "command.log"
    log.write_text(log.read_text() + "n16_lock_us = 1\n")
    with pytest.raises(datasheet.DatasheetError, match="twice"):
        datasheet.generate(run, "made-up case", doc)


def test_garbled_values_line_fails(run, doc):
    edit(run / "spec" / "values.csv", "jitter,tt,", "jitter,tt,x")
    with pytest.raises(datasheet.DatasheetError, match="unparsed"):
        datasheet.generate(run, "made-up case", doc)


def test_row_without_value_fails(run, doc):
    values = run / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True) if not line.startswith("relock,")))
    with pytest.raises(datasheet.DatasheetError, match="row relock"):
        datasheet.generate(run, "made-up case", doc)


def test_missing_bench_folder_fails(run, doc):
    shutil.rmtree(run / "spec" / "flow")
    with pytest.raises(datasheet.DatasheetError, match="flow"):
        datasheet.generate(run, "made-up case", doc)


def test_missing_routed_plot_fails(run, doc):
    (doc / "flow_routed.png").unlink()
    with pytest.raises(datasheet.DatasheetError, match="flow_routed.png"):
        datasheet.generate(run, "made-up case", doc)


def test_unlabelled_netlist_fails(run, doc):
    (run / "spec" / "ratios" / "tt" / "cells.spice").write_text(".subckt pll_bias a\n.ends\n")
    with pytest.raises(datasheet.DatasheetError, match="label"):
        datasheet.generate(run, "made-up case", doc)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    assert datasheet.worst([(1.0, "a"), (3.0, "b")][::order], high=5) == (3.0, "b")
    assert datasheet.worst([(1.0, "a"), (3.0, "b")][::order], low=0) == (1.0, "a")
    assert datasheet.worst([(-50.0, "a"), (-44.0, "b")][::order], high=-35) == (-44.0, "b")
    assert datasheet.worst([(46.0, "a"), (54.5, "b")][::order], low=45, high=55) == (54.5, "b")
    assert datasheet.worst([(45.3, "a"), (54.5, "b")][::order], low=45, high=55) == (45.3, "a")


@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_the_worst_sample_in_both_orders(run, doc, order):
    values = run / "spec" / "values.csv"
    lines = values.read_text().splitlines(True)
    spur = [line for line in lines if line.startswith("reference_spur,")]
    assert len(spur) == 2 * len(CORNERS) and spur[0].startswith("reference_spur,tt sample 1,-52.5,")
    spur = [spur[0].replace(",-52.5,", ",-40.5,")] + spur[1:]
    values.write_text("".join([line for line in lines if not line.startswith("reference_spur,")] + spur[::order]))
    rows = datasheet.summary_rows(datasheet.collect(run))
    row = next(row for row in rows if row[0].startswith("reference spur"))
    assert row[2:5] == ["-40.5", "dBc", "tt sample 1"]


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("name, worst, bench", [("integral_mismatch", "4.5", "integral_pump"),
                                               ("pulse_ratio_low", "0.7", "proportional_pump")])
def test_sf_hot_worst_reaches_the_summary(run, name, worst, bench, order):
    values = run / "spec" / "values.csv"
    lines = values.read_text().splitlines(True)
    row = [line for line in lines if line.startswith(f"{name},")]
    assert [line.split(",")[1] for line in row] == CORNERS
    row = [line.replace(line.split(",")[2], worst) if line.startswith(f"{name},sf_hot,") else line for line in row]
    values.write_text("".join([line for line in lines if not line.startswith(f"{name},")] + row[::order]))
    data = datasheet.collect(run)
    about = data["limits"][name]["about"]
    summary = next(summary for summary in datasheet.summary_rows(data) if summary[0] == about)
    assert summary[2:] == [worst, "-" if name == "pulse_ratio_low" else "%", "sf_hot", f"{bench} bench, {EXTRACTED}"]


def test_bench_corners_follow_their_rows():
    limits = {"a": {"name": "a", "figure": "model.x"}, "b": {"name": "b", "figure": "ratios.y", "corners": ["ss_hot"]},
              "c": {"name": "c", "figure": "ratios.z", "corners": ["sf_hot", "tt"]}}
    assert datasheet.bench_corners(limits, CORNERS) == {"model": CORNERS, "ratios": ["tt", "ss_hot", "sf_hot"]}
    limits["d"] = {"name": "d", "figure": "loop.w", "corners": ["hot"]}
    with pytest.raises(datasheet.DatasheetError, match="hot"):
        datasheet.bench_corners(limits, CORNERS)


def test_register_map_agrees_with_the_rtl():
    text = (ROOT / "rtl" / "pll_registers.sv").read_text()
    control = re.search(r"// control.*?if \(!rst_n\) begin(.*?)end", text, re.S).group(1)
    bits = {"standby": 0, "research_enable": 1, "override_enable": 2}
    reset = sum(int(value) << bits[name] for name, value in re.findall(r"(\w+) <= 1'b(\d)", control))
    assert re.search(r"override_band <= '0", control)
    rows = {row[1]: row for row in datasheet.register_rows()}
    assert rows["CONTROL"][3] == f"0x{reset:02x}"
    package = (ROOT / "rtl" / "pll_pkg.sv").read_text()
    for name, address in re.findall(r"ADDRESS_(\w+) = 4'h(\w)", package):
        key = {"LOOP0": "LOOP0 to LOOP4", "LOOP4": "LOOP0 to LOOP4"}.get(name, name)
        assert f"0x{address}" in rows[key][0]
    assert rows["RATIO"][3] == "0x04"
    assert len(rows["LOOP0 to LOOP4"][3].split(", ")) == len(RATIOS)


def test_pins_agree_with_the_rtl():
    datasheet.check_pins()
    wrong = [pin if pin[0] != "reg_address" else ("reg_address", "in", 3, "") for pin in datasheet.PINS]
    with pytest.raises(datasheet.DatasheetError, match="reg_address"):
        datasheet.check_pins(wrong)
    with pytest.raises(datasheet.DatasheetError, match="locked"):
        datasheet.check_pins([pin for pin in datasheet.PINS if pin[0] != "locked"])


def test_ripple_figures_reach_their_table(run, doc):
    page = datasheet.generate(run, "made-up case", doc).read_text()
    ripple = cells(section(page, "Supply ripple\n", "Sign-off summary\n"))
    assert ripple[:7] == ["Corner", "Supply gain, dc step (MHz/V)", "Supply gain at 1 MHz (MHz/V)",
                          "Oscillator on its rail (MHz/V)", "Periodic jitter, worst (ps pk-pk)", "Worst at (MHz)",
                          "Ripple for 20 ps (mV pk-pk)"]
    assert ripple[7:14] == ["tt", "150", "90", "40", "280", "1", "1.4"]
    assert ripple[-7:] == ["sf_hot", "190", "94", "44", "284", "1", "1.4"]
    assert (doc / "supply_ripple.png").is_file()


def test_missing_ripple_file_fails(run, doc):
    (run / "spec" / "model" / "ss_hot" / "ripple.json").unlink()
    with pytest.raises(datasheet.DatasheetError, match="ripple.json"):
        datasheet.generate(run, "made-up case", doc)
