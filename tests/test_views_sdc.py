import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SDC = ROOT / "views" / "pll_top.sdc"
FLOW_SDC = ROOT / "flow" / "pll_control.sdc"
CASES = ROOT / "tests" / "cases"
KIT_LIB = Path(os.environ.get("FLOW_HOME", "/nonexistent")) / "platforms/sky130hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

# clk_out leaves the IP as a clock, so check_setup lists it as an output with no
# delay and an unconstrained endpoint; nothing else may be listed
CLOCK_OUTPUT = "clk_out"


def sources():
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    return [ROOT / "rtl" / "pll_pkg.sv"] + [path for path in rtl if path.name != "pll_pkg.sv"]


def synthesise(folder):
    for tool in ("yosys", "sta"):
        assert shutil.which(tool), f"{tool} is not installed"
    assert KIT_LIB.is_file(), f"no kit Liberty at {KIT_LIB}"
    netlist = folder / "pll_top.v"
    script = folder / "synth.ys"
    script.write_text("\n".join([
        "read_slang " + " ".join(map(str, sources())) + " --top pll_top",
        "hierarchy -top pll_top",
        "synth -top pll_top -flatten",
        f"dfflibmap -liberty {KIT_LIB}",
        f"abc -liberty {KIT_LIB}",
        "opt_clean -purge",
        f"write_verilog -noattr {netlist}",
    ]) + "\n")
    run = subprocess.run(["yosys", "-q", "-l", str(folder / "synth.log"), str(script)],
                         capture_output=True, text=True, timeout=600)
    assert run.returncode == 0 and netlist.is_file(), run.stdout + run.stderr
    return netlist


def read_constraints(sdc, netlist, folder):
    """OpenSTA's report of the SDC over the netlist; fails on any warning or error."""
    if not Path(sdc).is_file():
        raise FileNotFoundError(sdc)
    script = folder / "check.tcl"
    script.write_text("\n".join([
        f"read_liberty {KIT_LIB}",
        f"read_liberty {CASES / 'views_pll_core.lib'}",
        f"read_verilog {netlist}",
        "link_design pll_top",
        f"read_sdc -echo {sdc}",
        "check_setup -verbose",
        "report_clock_properties",
        "foreach group {core_codes release_pins gray_pins} { puts \"pins $group [llength [set $group]]\" }",
        "puts constraints-read",
    ]) + "\n")
    run = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=600)
    text = run.stdout + run.stderr
    lines = text.splitlines()
    faults = []
    for index, line in enumerate(lines):
        if not re.match(r"\s*(Warning|Error)", line):
            continue
        listed = []
        for following in lines[index + 1:]:
            if not following.startswith("  ") or not following.strip():
                break
            listed.append(following.strip())
        setup_warning = re.match(r"Warning: There (is|are) \d+ (output ports? missing set_output_delay|unconstrained endpoints?)", line)
        if not (setup_warning and listed == [CLOCK_OUTPUT]):
            faults.append(" ".join([line.strip(), *listed]))
    if run.returncode != 0 or "constraints-read" not in text or faults:
        raise AssertionError(f"OpenSTA on {sdc}: exit {run.returncode}; " + "; ".join(faults or lines[-5:]))
    return text


def clocks(text):
    return {name: float(period) for name, period in re.findall(r"^(\S+)\s+([\d.]+)\s+[\d.]+\s+[\d.]+", text, re.M)}


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return synthesise(tmp_path_factory.mktemp("views_netlist"))


# listed miss: with rtl/pll_top.sv present the stand-in Liberty names the macro's reference pin
# ref_clk and has no supply pins, while rtl/pll_core.sv has ref, vdd and vss, and the file leaves
# the top's supply ports and clk_out without delays (signoff/pending, views_sdc_top)
@pytest.mark.xfail(strict=True, reason="the constraint file and its stand-in Liberty predate rtl/pll_top.sv")
def test_constraints_read_cleanly(netlist, tmp_path):
    text = read_constraints(SDC, netlist, tmp_path)
    found = clocks(text)
    assert found["ref_clk"] == pytest.approx(26.67, abs=0.01)
    assert found["clk_out"] == pytest.approx(26.667 / 16, abs=0.01)
    # every code bit of pll_core, the three release signals and the Gray count
    assert dict(re.findall(r"^pins (\w+) (\d+)$", text, re.M)) == {"core_codes": "14", "release_pins": "3", "gray_pins": "3"}


@pytest.mark.parametrize("old, new", [("reg_write ", "reg_wr "), ("locked", "lock"), ("name == clk_out", "name == clock_out"),
                                      ("ref_name == pll_core", "ref_name == pll_analog")])
def test_renamed_object_in_constraints_fails(netlist, tmp_path, old, new):
    text = SDC.read_text()
    assert old in text
    changed = tmp_path / "renamed.sdc"
    changed.write_text(text.replace(old, new))
    with pytest.raises(AssertionError):
        read_constraints(changed, netlist, tmp_path)


def test_renamed_pin_in_netlist_fails(netlist, tmp_path):
    text = netlist.read_text()
    assert re.search(r"\blost_lock\b", text)
    changed = tmp_path / "renamed.v"
    changed.write_text(re.sub(r"\blost_lock\b", "lost_lock_n", text))
    with pytest.raises(AssertionError):
        read_constraints(SDC, changed, tmp_path)


def test_missing_or_garbled_constraints_fail(netlist, tmp_path):
    with pytest.raises(FileNotFoundError):
        read_constraints(tmp_path / "none.sdc", netlist, tmp_path)
    garbled = tmp_path / "garbled.sdc"
    garbled.write_text(SDC.read_text() + "\ncreate_clock -period [get_ports\n")
    with pytest.raises(AssertionError):
        read_constraints(garbled, netlist, tmp_path)


def clock_settings(text):
    period = float(re.search(r"^set period ([\d.]+)", text, re.M).group(1))
    uncertainty = dict(re.findall(r"set_clock_uncertainty -(setup|hold) ([\d.]+) \[get_clocks ref_clk\]", text))
    clock = re.search(r"create_clock -name (\S+) -period \$period \[get_ports ref_clk\]", text).group(1)
    return period, uncertainty, clock


def test_reference_clock_matches_the_flow():
    assert clock_settings(SDC.read_text()) == clock_settings(FLOW_SDC.read_text())
    assert clock_settings(SDC.read_text())[1] == {"setup": "0.2", "hold": "0.05"}
