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


# integration sections

def package_constant(name):
    match = re.search(rf"localparam\s+int\s+{name}\s*=\s*(\d+);", (ROOT / "rtl" / "pll_pkg.sv").read_text())
    assert match, name
    return int(match.group(1))


def table_rows(text):
    rows = []
    for block in re.split(r"^   \* - ", text, flags=re.M)[1:]:
        rows.append([line.strip().removeprefix("- ") for line in block.strip().splitlines()])
    return rows


@pytest.fixture
def rtl(tmp_path):
    folder = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", folder)
    return folder


def test_sequence_tables_follow_the_package(run, doc):
    page = datasheet.generate(run, "made-up case", doc).read_text()
    settle, count = package_constant("SETTLE_CYCLES"), package_constant("COUNT_CYCLES")
    wake, lock = package_constant("WAKE_CYCLES"), package_constant("LOCK_CYCLES")
    release = package_constant("LOCK_RELEASE_CYCLES")
    power_up = {row[0]: row for row in table_rows(section(page, "Power-up\n", "Standby entry"))[1:]}
    assert power_up["bias wait"][1:4] == ["BIAS_WAIT", str(package_constant("BIAS_WAIT_CYCLES")),
                                          f"{package_constant('BIAS_WAIT_CYCLES') / 37.5:.3g}"]
    assert power_up["band search"][2] == str(5 * (settle + count) + 1)
    assert power_up["align"][2] == str(settle + 2)
    assert power_up["acquire"][2] == str(release - 1 + lock)
    assert power_up["reset release"][2] == "2"
    standby = table_rows(section(page, "Standby entry", "Reference input and clock output"))[1:]
    edges = {(row[0], row[3]): int(row[1]) for row in standby}
    assert edges[("entry", "STANDBY")] == 1
    assert edges[("exit", "WAKE")] == 1
    assert edges[("exit", "LOCKED")] == wake + release + lock
    assert f"After {lock} consecutive cycles in window" in page
    assert "a sum within +-1 divided cycle counts as in window" in page
    assert "first 2 rising edges of ref_clk after rst_n rises is dropped without being flagged" in page
    assert "The first write is taken on edge 3." in page


def test_state_and_code_rows_follow_the_package(run, doc):
    page = datasheet.generate(run, "made-up case", doc).read_text()
    codes = {row[0]: row for row in table_rows(section(page, "Codes\n", "Lock detection"))[1:]}
    enum = re.findall(r"STATE_(\w+) = 4'd(\d+)", (ROOT / "rtl" / "pll_pkg.sv").read_text())
    assert len(enum) == 9
    assert codes["state"][2] == ", ".join(f"{code} {name}" for name, code in enum)
    assert codes["ratio"][2].startswith("0 (N = 8), 1 (N = 10)") and "4 (N = 16); 5 to 7 refused" in codes["ratio"][2]
    assert codes["preset"][2] == "0 none, 1 low, 2 mid, 3 high"
    assert codes["icode"][2].startswith("0 to 7,") and codes["alpha"][2].startswith("0 to 3,")


def test_a_changed_constant_moves_the_tables(rtl):
    edit(rtl / "pll_pkg.sv", "WAKE_CYCLES = 4;", "WAKE_CYCLES = 6;")
    edit(rtl / "pll_pkg.sv", "LOCK_CYCLES = 128;", "LOCK_CYCLES = 256;")
    edit(rtl / "pll_pkg.sv", "BIAS_WAIT_CYCLES = 48;", "BIAS_WAIT_CYCLES = 96;")
    facts = datasheet.integration(rtl)
    exit_rows = {row[3]: row for row in facts["standby"] if row[0] == "exit"}
    assert exit_rows["LOCKED"][1:3] == ["264", "7.04"]
    assert [row for row in facts["standby"] if row[0] == "exit" and row[4].startswith("div_reset")][0][1] == "7"
    power_up = {row[0]: row for row in facts["power_up"]}
    assert power_up["bias wait"][2:4] == ["96", "2.56"]
    assert facts["window"] == 1
    assert power_up["acquire"][2] == "257"


def test_a_wider_window_is_read_from_the_detector(rtl):
    edit(rtl / "pll_lock_detector.sv", "(sum_next > 5'sd1 || sum_next < -5'sd1)", "(sum_next > 5'sd2 || sum_next < -5'sd2)")
    facts = datasheet.integration(rtl)
    assert facts["window"] == 2
    assert "+-2 divided cycles" in datasheet.integration_sections(facts)


def test_a_third_synchroniser_stage_drops_three_writes(rtl, run, doc, monkeypatch):
    edit(rtl / "pll_reset_synchroniser.sv", "      stage_n <= 1'b0;\n", "      stage_n <= 1'b0;\n      early_n <= 1'b0;\n")
    monkeypatch.setattr(datasheet, "RTL", rtl)
    page = datasheet.generate(run, "made-up case", doc).read_text()
    assert "first 3 rising edges" in page and "The first write is taken on edge 4." in page


@pytest.mark.parametrize("name, old, new", [
    ("pll_pkg.sv", None, None),
    ("pll_reset_synchroniser.sv", None, None),
    ("pll_control.sv", None, None),
    ("pll_pkg.sv", "localparam int WAKE_CYCLES = 4;", ""),
    ("pll_pkg.sv", "STATE_WAKE = 4'd8", "STATE_WAKE = 4'dx"),
    ("pll_pkg.sv", "STATE_WAKE = 4'd8", "STATE_WAKE = 4'd7"),
    ("pll_control.sv", ".clk(ref_clk), .rst_n(rst_sync_n),\n    .write", ".clk(ref_clk), .rst_n(rst_n),\n    .write"),
    ("pll_reset_synchroniser.sv", "<= 1'b0;", "<= 1'b1;"),
    ("pll_lock_detector.sv", None, None),
    ("pll_lock_detector.sv", "sum_next < -5'sd1", "sum_next < -5'sd2"),
])
def test_a_missing_or_garbled_source_fails(rtl, run, doc, monkeypatch, name, old, new):
    if old is None:
        (rtl / name).unlink()
    else:
        text = (rtl / name).read_text()
        assert old in text
        (rtl / name).write_text(text.replace(old, new))
    monkeypatch.setattr(datasheet, "RTL", rtl)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.generate(run, "made-up case", doc)
    assert not (doc / "datasheet.rst").exists()


def test_architecture_without_the_cold_lock_fails(tmp_path, rtl):
    architecture = tmp_path / "architecture.rst"
    text = (ROOT / "doc" / "architecture.rst").read_text()
    assert "A cold\nlock takes" in text
    architecture.write_text(text.replace("A cold\nlock takes", "A cold\nstart takes"))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.integration(rtl, architecture)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.integration(rtl, tmp_path / "absent.rst")
    assert datasheet.integration(rtl)["cold_lock"][:2] == (14.72, 552)
