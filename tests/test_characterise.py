import threading
import time
from pathlib import Path

import pytest

from model import characterise
from model.characterise import CharacterisationError, prepare_deck, read_figures
from model.spice import ROOT

NETLIST = """\
.subckt pll_detector ref fb enable up upb dn dnb vdd vss
.ends pll_detector
.subckt pll_bias a b vdd vss
.ends pll_bias
"""


@pytest.fixture
def corner_files(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(NETLIST)
    return header, netlist


def test_prepare_deck_swaps_the_spice_includes(corner_files):
    header, netlist = corner_files
    deck = "title line\n.include ../spice/pll_detector.spice\n.include ../spice/pll_bias.spice\nvdd vdd 0 {vdd}\n"
    lines = prepare_deck(deck, header, netlist).splitlines()
    assert lines[0] == "title line"
    assert lines[1:3] == [f".include {header}", f".include {netlist}"]
    assert lines[3] == "vdd vdd 0 {vdd}"
    assert not any("../spice" in line for line in lines)


def test_prepare_deck_keeps_a_level_that_the_netlist_lacks(corner_files):
    header, netlist = corner_files
    deck = "title\n.include ../spice/pll_detector.spice\n.include ../spice/pll_core.spice\n"
    lines = prepare_deck(deck, header, netlist).splitlines()
    assert lines[-1] == f".include {ROOT / 'spice' / 'pll_core.spice'}"


@pytest.mark.parametrize("deck", [
    ".include ../spice/pll_detector.spice\nx1 a b c\n",
    "title\n.lib /somewhere/models.lib tt\n.include ../spice/pll_detector.spice\n",
    "title\n.include ../spice/pll_nothing.spice\n",
    "title\n.include /elsewhere/cells.spice\n",
    "title\nx1 a b c\n",
])
def test_prepare_deck_refuses_a_deck_it_cannot_place(corner_files, deck):
    header, netlist = corner_files
    with pytest.raises(CharacterisationError):
        prepare_deck(deck, header, netlist)


LOG = """\
first_edge_s        =  3.019e-08
ratio_alpha0 = 0.1875
ratio_alpha1 = 0.25
 Reference value :  0.00000e+00
overlap_ps = 183.1
"""


def test_read_figures_takes_echo_lines_only():
    assert read_figures(LOG, ["ratio_alpha1", "overlap_ps"]) == {"ratio_alpha1": 0.25, "overlap_ps": 183.1}
    with pytest.raises(CharacterisationError):
        read_figures(LOG, ["first_edge_s"])


@pytest.mark.parametrize("text", [
    "ratio_alpha0 = 0.1875\n",
    "ratio_alpha0 = 0.1875\nratio_alpha1 = 0.25x\n",
    "ratio_alpha0 = 0.1875\nratio_alpha1 = nan\n",
    "ratio_alpha0 = 0.1875\nratio_alpha1 = 0.25\nratio_alpha1 = 0.26\n",
    "",
])
def test_read_figures_refuses_missing_garbled_or_doubled(text):
    with pytest.raises(CharacterisationError):
        read_figures(text, ["ratio_alpha0", "ratio_alpha1"])


class CannedRunner:
    def __init__(self, text):
        self.text = text
        self.cpu_s = {}

    def run(self, name, deck):
        self.cpu_s[name] = 1.0
        return self.text


CASES = Path(__file__).parent / "cases"
TAPS = (0.475, 0.81, 1.14)


def tuning_log(points=8, skip=None, taps=TAPS, drop_tap=None):
    lines = [f"{name} = {value}" for name, value in zip(characterise.TAPS, taps) if name != drop_tap]
    for k in range(points):
        if k != skip:
            lines.append(f"vctrl_p{k}_v = {TAPS[0] + (TAPS[2] - TAPS[0]) * k / (points - 1):.6f}")
    for band in range(4):
        for k in range(points):
            lines.append(f"f_band{band}_p{k}_mhz = {200 * (band + 1) + 10 * k}")
            lines.append(f"iin_band{band}_p{k}_ma = {0.45 + 0.05 * k}")
    return "\n".join(lines) + "\n"


def test_tuning_converts_units_and_keeps_the_order():
    values = characterise.tuning(CannedRunner(tuning_log()))
    bands = values["bands"]
    assert bands[2].f_hz[0] == pytest.approx(600e6)
    assert bands[2].f_hz[-1] == pytest.approx(670e6)
    assert bands[0].iin_a[1] == pytest.approx(0.5e-3)
    assert bands[3].vctrl_v[-1] == pytest.approx(1.14)


def test_tuning_takes_the_window_from_the_taps():
    values = characterise.tuning(CannedRunner(tuning_log()))
    assert values["preset_v"] == pytest.approx(TAPS)
    assert values["window_v"] == pytest.approx((0.475, 1.14))


@pytest.mark.parametrize("log", [tuning_log(points=5), tuning_log(skip=3),
                                 tuning_log().replace("f_band3_p7_mhz", "f_band3_p7_ghz"),
                                 tuning_log(drop_tap="vpreset_mid_v"), tuning_log(taps=(0.5, 0.85, 1.2)),
                                 tuning_log(taps=(0.475, 0.81, 1.2))])
def test_tuning_refuses_short_or_broken_tables(log):
    with pytest.raises(CharacterisationError):
        characterise.tuning(CannedRunner(log))


PUMP_LOG = (CASES / "proportional_pump_points.log").read_text()


def test_pump_figures_in_si_units():
    values = characterise.proportional(CannedRunner(PUMP_LOG))
    assert values["proportional_ratio"][3] == pytest.approx(0.3752)
    assert values["proportional_mismatch"][0] == pytest.approx(-0.031)
    assert values["pulse_iin_a"] == pytest.approx([0.45102e-3, 0.63217e-3, 0.81544e-3])
    assert values["pulse_vctrl_v"] == pytest.approx([0.49993, 0.84989, 1.1999])
    assert values["pulse_ratio"][1] == pytest.approx([0.2371, 0.2521, 0.27835])
    assert values["pulse_ratio"][3][0] == pytest.approx(0.3542)

    log = "leak_hold_na = -0.02\nci_pf = 10.5\n" + "".join(
        f"i_up_code{c}_ua = {2 * (c + 1)}\ni_dn_code{c}_ua = {2 * (c + 1) + 0.1}\n"
        f"net_charge_code{c}_low_fc = -0.1\nnet_charge_code{c}_high_fc = 0.2\n" for c in range(8))
    values = characterise.integral(CannedRunner(log))
    assert values["integral_up_a"][7] == pytest.approx(16e-6)
    assert values["integral_down_a"][0] == pytest.approx(2.1e-6)
    assert values["integral_offset_c"][0] == pytest.approx(-0.1e-15)
    assert values["integral_offset_high_c"][0] == pytest.approx(0.2e-15)
    assert values["ci_f"] == pytest.approx(10.5e-12)
    assert values["hold_leakage_a"] == pytest.approx(-0.02e-9)


def test_switch_charge_leaves_out_the_dc_mismatch():
    values = {"overlap_s": 200e-12, "integral_up_a": [8e-6, 2e-6], "integral_down_a": [7e-6, 3e-6],
              "integral_offset_c": [0.5e-15, -0.1e-15], "integral_offset_high_c": [0.0, 0.3e-15]}
    characterise.switch_charge(values)
    assert values["integral_offset_c"] == pytest.approx([0.3e-15, 0.1e-15])
    assert values["integral_offset_high_c"] == pytest.approx([-0.2e-15, 0.5e-15])


STANDBY_LOG = "first_comparison_ps = -120\nvctrl_step_mv = 0.4\nvctrl_gate_step_mv = -6.85\n" \
    "restart_offset_pct = -0.30\n" + "".join(
        f"restart_time_ns_{k} = {2 * (k + 1)}\nrestart_error_pct_{k} = {-10 / (k + 1)}\n" for k in range(8))


def test_standby_figures_in_si_units():
    values = characterise.standby(CannedRunner(STANDBY_LOG))
    assert values["first_comparison_s"] == pytest.approx(-120e-12)
    assert values["first_vctrl_step_v"] == pytest.approx(0.4e-3)
    assert values["gate_vctrl_step_v"] == pytest.approx(-6.85e-3)
    assert values["restart_offset"] == pytest.approx(-0.003)
    assert values["restart_time_s"][7] == pytest.approx(16e-9)
    assert values["restart_error"][0] == pytest.approx(-0.1)


@pytest.mark.parametrize("name", ["vctrl_gate_step_mv", "restart_offset_pct"])
def test_standby_without_an_exit_term_fails(name):
    log = "\n".join(line for line in STANDBY_LOG.splitlines() if not line.startswith(name))
    with pytest.raises(CharacterisationError, match=name):
        characterise.standby(CannedRunner(log))


def test_characterise_needs_every_loop_part(tmp_path, corner_files):
    header, netlist = corner_files
    with pytest.raises(CharacterisationError):
        characterise.characterise(header, netlist, tmp_path, "tt", 1.8, 27, parts=("tuning", "detector"))
    with pytest.raises(CharacterisationError):
        characterise.characterise(header, netlist, tmp_path, "tt", 1.8, 27,
                                  parts=characterise.LOOP_PARTS + ("noise",))


def test_runner_refuses_missing_corner_files(tmp_path):
    with pytest.raises(CharacterisationError):
        characterise.Runner(tmp_path / "header.spice", tmp_path / "netlist.spice", tmp_path)


def test_no_more_than_two_decks_run_at_once(monkeypatch, corner_files, tmp_path):
    running, most = [0], [0]
    lock = threading.Lock()

    def deck(values):
        def step(runner):
            with lock:
                running[0] += 1
                most[0] = max(most[0], running[0])
            time.sleep(0.05)
            with lock:
                running[0] -= 1
            return values
        return step

    class Stop(Exception):
        pass

    monkeypatch.setattr(characterise, "STEPS", {part: deck({part: 1}) for part in characterise.PARTS})
    monkeypatch.setattr(characterise, "switch_charge", lambda values: (_ for _ in ()).throw(Stop()))
    header, netlist = corner_files
    with pytest.raises(Stop):
        characterise.characterise(header, netlist, tmp_path, "tt", 1.8, 27)
    assert most[0] == 2


@pytest.mark.parametrize("change", [
    lambda log: log.replace("ratio_alpha2_p2 = 0.34590\n", ""),
    lambda log: log.replace("pulse_iin_p1_ma = 0.63217", "pulse_iin_p1_ma = 0.9"),
    lambda log: log.replace("pulse_vctrl_p2_v = 1.1999", "pulse_vctrl_p2_v = 0.7"),
    lambda log: log + "pulse_vctrl_p3_v = 1.3\npulse_iin_p3_ma = 0.9\n",
    lambda log: log.replace("ratio_alpha0_p1 = 0.18970", "ratio_alpha0_p1 = 0.1897x"),
    lambda log: log + "ratio_alpha1_p0 = 0.2371\n",
])
def test_pump_points_missing_garbled_or_out_of_order_fail(change):
    with pytest.raises(CharacterisationError):
        characterise.proportional(CannedRunner(change(PUMP_LOG)))


def test_loop_bench_builds_its_set_from_the_loop_decks(monkeypatch):
    from benches import loop_bench

    integral_log = "leak_hold_na = -0.02\nci_pf = 10.5\n" + "".join(
        f"i_up_code{c}_ua = {2 * (c + 1)}\ni_dn_code{c}_ua = {2 * (c + 1) + 0.1}\n"
        f"net_charge_code{c}_low_fc = -0.1\nnet_charge_code{c}_high_fc = 0.2\n" for c in range(8))
    logs = {"proportional": PUMP_LOG, "integral": integral_log, "detector": "overlap_ps = 183.1\n"}
    steps = dict(characterise.STEPS)
    monkeypatch.setattr(characterise, "STEPS", {
        part: (lambda runner, part=part: steps[part](CannedRunner(logs[part]))) for part in logs})
    runner = CannedRunner("")
    tuning = characterise.tuning(CannedRunner(tuning_log()))
    parameters = loop_bench.loop_parameters(runner, tuning, "tt", 1.8, 27)
    assert parameters.notes["pulse_vctrl_v"] == pytest.approx([0.49993, 0.84989, 1.1999])
    assert parameters.pulse_iin_a == pytest.approx([0.45102e-3, 0.63217e-3, 0.81544e-3])
    assert parameters.overlap_s == pytest.approx(183.1e-12)
