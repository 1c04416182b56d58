import math

import numpy as np
import pytest

from model import impulse_sensitivity, noise, noise_estimate, noise_shaping
from model.noise_shaping import NoiseError, Spectra
from model.waveform import WaveformError

F0 = 600e6
FREQUENCY = noise_shaping.OFFSETS_HZ


def open_loop(density):
    return Spectra(FREQUENCY, {"source": density})


# conversions

def test_white_relative_current_noise_gives_textbook_phase_noise():
    density = noise_shaping.relative_to_phase(np.full(FREQUENCY.shape, 1e-16), F0, 1.0, FREQUENCY)
    assert noise_shaping.level_dbc(FREQUENCY, density, 1e6) == pytest.approx(10 * math.log10(1.8e-11), abs=0.01)
    doubled = noise_shaping.relative_to_phase(np.full(FREQUENCY.shape, 1e-16), F0, 2.0, FREQUENCY)
    assert noise_shaping.level_dbc(FREQUENCY, doubled, 1e6) - noise_shaping.level_dbc(FREQUENCY, density, 1e6) == pytest.approx(6.02, abs=0.01)


def test_white_relative_current_noise_gives_textbook_jitter():
    relative = 1e-16
    density = noise_shaping.relative_to_phase(np.full(FREQUENCY.shape, relative), F0, 1.0, FREQUENCY)
    expected = math.sqrt(relative * (1 / 10e3 - 1 / 15e6)) / (2 * math.pi)
    assert expected == pytest.approx(15.9e-12, rel=0.01)
    assert noise_shaping.jitter_s(open_loop(density), F0, 10e3, 15e6) == pytest.approx(expected, rel=0.02)


def test_flat_phase_noise_integrates_to_its_band():
    density = np.full(FREQUENCY.shape, 1e-12)
    expected = math.sqrt(1e-12 * (15e6 - 10e3)) / (2 * math.pi * F0)
    assert noise_shaping.jitter_s(open_loop(density), F0) == pytest.approx(expected, rel=0.01)


def test_flicker_current_noise_gives_a_third_order_slope():
    density = noise_shaping.relative_to_phase(1e-10 / FREQUENCY, F0, 0.9, FREQUENCY)
    slope = np.polyfit(np.log10(FREQUENCY), np.log10(density), 1)[0]
    assert slope == pytest.approx(-3, abs=1e-6)


# impulse sensitivity

def test_constant_isf_converts_white_noise_as_a_dc_gain():
    isf = np.full(32, 250.0)
    white = np.full(32, 4e-22)
    density = noise_shaping.isf_white(isf, white, F0, FREQUENCY)
    assert density[0] == pytest.approx(F0 ** 2 * 250.0 ** 2 * 4e-22 / FREQUENCY[0] ** 2)


def test_white_noise_weights_the_square_of_the_isf():
    grid = (np.arange(64) + 0.5) / 64
    isf = 300.0 * np.sin(2 * np.pi * grid)
    density = noise_shaping.isf_white(isf, np.full(64, 1e-22), F0, FREQUENCY)
    assert density[0] == pytest.approx(F0 ** 2 * 300.0 ** 2 / 2 * 1e-22 / FREQUENCY[0] ** 2, rel=1e-9)


def test_flicker_through_a_zero_mean_isf_vanishes():
    grid = (np.arange(64) + 0.5) / 64
    isf = 300.0 * np.sin(2 * np.pi * grid)
    flicker = np.outer(np.ones(64), 1e-15 / FREQUENCY)
    assert np.max(noise_shaping.isf_flicker(isf, flicker, F0, FREQUENCY)) < 1e-20


@pytest.mark.parametrize("first, second", [(400.0, -100.0), (-100.0, 400.0)])
def test_flicker_takes_the_isf_where_the_device_conducts(first, second):
    isf = np.array([first] * 8 + [second] * 8)
    on = np.array([1.0] * 8 + [0.0] * 8)
    flicker = np.outer(on, 1e-15 / FREQUENCY)
    density = noise_shaping.isf_flicker(isf, flicker, F0, FREQUENCY)
    expected = F0 ** 2 * (first / 2) ** 2 * 1e-15 / FREQUENCY ** 3
    assert np.allclose(density, expected, rtol=1e-9)


def test_isf_inputs_are_checked():
    with pytest.raises(NoiseError):
        noise_shaping.isf_white(np.ones(8), np.ones(7), F0, FREQUENCY)
    with pytest.raises(NoiseError):
        noise_shaping.isf_white(np.ones(8), -np.ones(8), F0, FREQUENCY)
    with pytest.raises(NoiseError):
        noise_shaping.isf_flicker(np.ones(8), np.ones((8, 3)), F0, FREQUENCY)


def test_periodic_interpolation_wraps_around_the_cycle():
    values = noise_shaping.periodic_interpolation([0.1, 0.4, 0.6, 0.9], [1.0, 2.0, 3.0, 5.0], [0.0, 0.95, 0.5])
    assert values == pytest.approx([3.0, 4.0, 2.5])
    with pytest.raises(NoiseError):
        noise_shaping.periodic_interpolation([0.1, 0.1, 0.2, 0.3], [1, 2, 3, 4], [0.5])


def kicked_waveforms(delays, charge, period=1.6e-9):
    """Drains of an oscillator whose edges move by delay times charge after each kick."""
    reference = 40e-9
    kicks = [("sp", reference + (3 * (index + 1) + 0.3) * period, 0.3) for index in range(len(delays))]
    time = np.arange(0.1 * period, reference + (3 * len(delays) + 6.4) * period, period / 400)
    waves = {}
    for sign in (1, -1):
        shift = np.zeros_like(time)
        for (_, start, _), delay in zip(kicks, delays):
            shift += sign * delay * charge * (time > start + impulse_sensitivity.KICK_RAMP_S)
        phase = 2 * np.pi * (time - reference - shift) / period
        waves[sign] = impulse_sensitivity.Waveform(time, {"outp": np.sin(phase), "outn": -np.sin(phase)})
    return waves, kicks


def test_kicks_give_their_delays_with_sign():
    delays = [4.5e2, -7.9e2, 1.2e2]
    waves, kicks = kicked_waveforms(delays, impulse_sensitivity.KICK_CHARGE_C)
    result = impulse_sensitivity.isf_from_kicks(waves[1], waves[-1], kicks)
    phases, measured = result["sp"]
    assert measured == pytest.approx(delays, rel=1e-3)
    assert phases == pytest.approx([0.3 + impulse_sensitivity.KICK_RAMP_S / 1.6e-9] * 3, abs=1e-3)


def test_kicks_with_swapped_runs_reverse_the_sign():
    delays = [4.5e2, -7.9e2, 1.2e2]
    waves, kicks = kicked_waveforms(delays, impulse_sensitivity.KICK_CHARGE_C)
    _, measured = impulse_sensitivity.isf_from_kicks(waves[-1], waves[1], kicks)["sp"]
    assert measured == pytest.approx([-delay for delay in delays], rel=1e-3)


def test_kicks_with_one_extra_edge_at_the_end_still_pair():
    delays = [4.5e2, -7.9e2, 1.2e2]
    waves, kicks = kicked_waveforms(delays, impulse_sensitivity.KICK_CHARGE_C)
    longer = waves[1]
    last_edge = max(waves[-1].edges()[-1], waves[-1].edges(False)[-1])
    cut = waves[-1].time < last_edge - 0.01e-9
    shorter = impulse_sensitivity.Waveform(waves[-1].time[cut], {name: wave[cut] for name, wave in waves[-1].waves.items()})
    assert abs(longer.edges().size + longer.edges(False).size
               - shorter.edges().size - shorter.edges(False).size) == 1
    _, measured = impulse_sensitivity.isf_from_kicks(longer, shorter, kicks)["sp"]
    assert measured == pytest.approx(delays, rel=1e-3)


def test_kicks_with_a_lost_edge_fail():
    waves, kicks = kicked_waveforms([4.5e2, -7.9e2], impulse_sensitivity.KICK_CHARGE_C)
    cut = waves[-1].time < kicks[-1][1] + 1.5e-9
    short = impulse_sensitivity.Waveform(waves[-1].time[cut], {name: wave[cut] for name, wave in waves[-1].waves.items()})
    with pytest.raises(WaveformError):
        impulse_sensitivity.isf_from_kicks(waves[1], short, kicks)


# loop shaping

def first_order(crossover):
    return lambda frequency: crossover / (1j * np.asarray(frequency))


def test_loop_suppresses_oscillator_noise_inside_its_bandwidth():
    sources = noise_estimate.Characterisation(FREQUENCY, {"oscillator": np.ones(FREQUENCY.shape)},
                                     {"divider": np.ones(FREQUENCY.shape)}, {})
    shaped = noise_shaping.closed_loop(sources, first_order(1e6), 16).by_source
    low, high = np.argmin(abs(FREQUENCY - 1e4)), np.argmin(abs(FREQUENCY - 1e8))
    assert shaped["oscillator"][low] == pytest.approx(1e-4, rel=0.01)
    assert shaped["oscillator"][high] == pytest.approx(1.0, rel=0.01)
    assert shaped["divider"][low] == pytest.approx(256, rel=0.01)
    assert shaped["divider"][high] == pytest.approx(256e-4, rel=0.01)


def test_sampled_type2_loop_has_the_planned_bandwidth():
    loop = noise_shaping.sampled_type2(0.25, 0.25)
    frequency = np.logspace(4, 7, 3001)
    gain = loop(frequency)
    tracking = np.abs(gain / (1 + gain))
    bandwidth = frequency[np.nonzero(tracking < 1 / math.sqrt(2))[0][0]]
    assert 1.5e6 < bandwidth < 3e6
    assert abs(1 / (1 + gain[0])) ** 2 < 1e-4


def test_closed_loop_rejects_a_bad_loop_gain():
    sources = noise_estimate.Characterisation(FREQUENCY, {"oscillator": np.ones(FREQUENCY.shape)}, {}, {})
    with pytest.raises(NoiseError):
        noise_shaping.closed_loop(sources, lambda frequency: np.ones(3), 16)


def test_jitter_needs_a_source_and_a_sane_spectrum():
    with pytest.raises(NoiseError):
        noise_shaping.jitter_s(Spectra(FREQUENCY, {}), F0)
    with pytest.raises(NoiseError):
        noise_shaping.jitter_s(open_loop(np.full(FREQUENCY.shape, np.nan)), F0)
    with pytest.raises(NoiseError):
        noise_shaping.jitter_s(open_loop(np.ones(FREQUENCY.shape)), F0, 10e3, 1e9)


# ngspice output and netlists

RAW = """Title: test
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise.m.xoscillator.xmn0.msky130_fd_pr__nfet_01v8\tvoltage-density
\t2\tonoise.m.xoscillator.xmn0.msky130_fd_pr__nfet_01v8.1overf\tvoltage-density
\t3\tonoise_r.xtransconductor.xrf.rbody\tvoltage-density
Values:
 0\t1.0e3
\t5.0e-12
\t4.0e-12
\t1.0e-12
 1\t1.0e4
\t3.0e-12
\t1.0e-12
\t2.0e-12
"""


def test_read_raw_gives_the_vectors(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW)
    vectors = noise.read_raw(path)
    assert vectors["frequency"] == pytest.approx([1e3, 1e4])
    densities = noise.device_densities(vectors)
    total, flicker = densities["xoscillator.xmn0"]
    assert total == pytest.approx([25e-24, 9e-24])
    assert flicker == pytest.approx([16e-24, 1e-24])
    assert densities["xtransconductor.xrf"][0] == pytest.approx([1e-24, 4e-24])
    assert noise.group_of("xoscillator.xmn0") == "input mirror"
    assert noise.group_of("xtransconductor.xrf") == "fixed current"


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("No. Points: 2", "No. Points: 3"),
    lambda text: text.replace("\t2.0e-12\n", "\tnan-ish\n"),
    lambda text: text.replace("Values:", "Numbers:"),
    lambda text: text.split("Values:")[0],
])
def test_read_raw_refuses_a_garbled_file(tmp_path, damage):
    path = tmp_path / "noise.raw"
    path.write_text(damage(RAW))
    with pytest.raises(NoiseError):
        noise.read_raw(path)


def test_no_device_vectors_fails():
    with pytest.raises(NoiseError):
        noise.device_densities({"frequency": np.ones(2), "onoise_spectrum": np.ones(2)})


def test_parse_figures_needs_every_name(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("trip_v = 7.78e-01\nslew_v_per_s = 1.2e10\n")
    assert noise.parse_figures(log, ["trip_v"]) == {"trip_v": pytest.approx(0.778)}
    with pytest.raises(NoiseError):
        noise.parse_figures(log, ["trip_v", "stage_noise_v"])


NETLIST = """\
.subckt pll_oscillator iin band1 band0 enable outp outn vdd vss
XMP1 outp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=24 $ load
XMN1 sp iin vss vss sky130_fd_pr__nfet_01v8 w=360 l=2 nf=36
+ ad=52.2 $ sink
.ends
"""


def test_stepped_oscillator_scales_one_width():
    _, devices, lines = noise.subcircuit(NETLIST, "pll_oscillator")
    assert [device.name for device in devices] == ["xmp1", "xmn1"]
    assert devices[1].nodes == ["sp", "iin", "vss", "vss"] and devices[1].polarity == "n"
    text = noise.stepped_oscillator(lines, "xmp1", 1.01, "pll_oscillator_step")
    assert "pll_oscillator_step" in text and "w=96.96" in text and "w=360" in text
    with pytest.raises(NoiseError):
        noise.stepped_oscillator(lines, "xmp9", 1.01, "pll_oscillator_step")


def test_missing_subcircuit_fails():
    with pytest.raises(NoiseError):
        noise.subcircuit(NETLIST.replace(".ends", ""), "pll_oscillator")
    with pytest.raises(NoiseError):
        noise.subcircuit(NETLIST, "pll_buffer")


def test_characterise_fails_without_its_inputs(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    with pytest.raises(NoiseError):
        noise_estimate.characterise(header, tmp_path / "missing.spice", tmp_path / "run", 1.8, 3, 0.75, 2, 180e-12)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    with pytest.raises(NoiseError):
        noise_estimate.characterise(header, netlist, tmp_path / "run", 1.8, 3, 0.75, 2, 180e-12)
    with pytest.raises(NoiseError):
        noise_estimate.characterise(header, netlist, tmp_path / "run", 1.8, 3, 0.75, 2, 180.0)


FROZEN = {node: 0.9 for node in noise.CORE_NODES + noise.BIAS_NODES + ("vctrl",)}


@pytest.mark.parametrize("code, levels", [(1, (0.0, 1.8)), (2, (1.8, 0.0)), (3, (1.8, 1.8))])
def test_frozen_deck_sets_the_alpha_code(code, levels):
    lines = noise.frozen_lines(1.8, 3, FROZEN, True, code)
    assert f"valpha1 alpha1_source 0 {levels[0]}" in lines
    assert f"valpha0 alpha0_source 0 {levels[1]}" in lines


@pytest.mark.parametrize("code", [None, 4, -1])
def test_frozen_deck_refuses_a_missing_or_wrong_alpha_code(code):
    with pytest.raises(NoiseError):
        noise.frozen_lines(1.8, 3, FROZEN, True, code)


def test_assumptions_name_the_reference_and_divider():
    for words in ("noiseless", "0.5 ns", "50 ohm", "datasheet", "eight stages"):
        assert words in noise_estimate.ASSUMPTIONS


def test_oscillation_needs_enough_edges():
    time = np.linspace(0, 40e-9, 4001)
    wave = impulse_sensitivity.Waveform(time, {"outp": np.sin(2 * np.pi * time / 1.6e-9), "outn": np.zeros_like(time),
                                 "current": np.full_like(time, 5e-4)})
    with pytest.raises(WaveformError):
        impulse_sensitivity.oscillation(wave)
    long_time = np.linspace(0, 60e-9, 60001)
    wave = impulse_sensitivity.Waveform(long_time, {"outp": np.sin(2 * np.pi * long_time / 1.6e-9),
                                      "outn": np.zeros_like(long_time), "current": np.full_like(long_time, 5e-4)})
    frequency, current, _ = impulse_sensitivity.oscillation(wave)
    assert frequency == pytest.approx(625e6, rel=1e-4)
    assert current == pytest.approx(5e-4)


def test_kick_nonlinearity_measures_the_even_part():
    delays = [4.5e2, -7.9e2, 1.2e2]
    waves, kicks = kicked_waveforms(delays, impulse_sensitivity.KICK_CHARGE_C)
    nominal, _ = kicked_waveforms([0.0, 0.0, 0.0], impulse_sensitivity.KICK_CHARGE_C)
    assert impulse_sensitivity.kick_nonlinearity(nominal[1], waves[1], waves[-1], kicks) < 1e-3
    bent, _ = kicked_waveforms([1.1 * delay for delay in delays], impulse_sensitivity.KICK_CHARGE_C)
    assert impulse_sensitivity.kick_nonlinearity(nominal[1], bent[1], waves[-1], kicks) == pytest.approx(0.05 / 1.05, rel=0.02)


def test_a_noiseless_source_adds_no_jitter():
    spectra = Spectra(FREQUENCY, {"reference": np.zeros(FREQUENCY.shape), "source": np.full(FREQUENCY.shape, 1e-12)})
    jitter = noise_shaping.jitter_by_source(spectra, F0)
    assert jitter["reference"] == 0.0
    assert noise_shaping.jitter_s(spectra, F0) == pytest.approx(jitter["source"])


DETECTOR = """\
.subckt pll_detector ref fb enable up upb dn dnb vdd vss
xref_sense_n ref_sense ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3
xref_sense_p ref_sense ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xref_clock_n ref_clock ref_sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xref_clock_p ref_clock ref_sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xfb_sense_n fb_sense fb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3
xup_eval_clock up_n ref_clock up_eval_mid vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
.ends
"""


def test_receiver_lines_take_the_ref_receiver_alone():
    lines = noise.receiver_lines(DETECTOR)
    names = [line.split()[0] for line in lines[1:-1]]
    assert names == ["xref_sense_n", "xref_sense_p", "xref_clock_n", "xref_clock_p"]
    assert lines[0].split()[:2] == [".subckt", "noise_receiver"]
    with pytest.raises(NoiseError):
        noise.receiver_lines(DETECTOR.replace(" ref vss", " in vss").replace(" ref vdd", " in vdd")
                             .replace(" ref_sense vss", " mid vss").replace(" ref_sense vdd", " mid vdd"))


def test_setup_problem_needs_the_sparse_solver_and_hsa():
    good = "Note: Compatibility modes selected: hs a\nUsing SPARSE 1.3 as Direct Linear Solver\n"
    assert noise.setup_problem(good) == ""
    assert "sparse" in noise.setup_problem(good.replace("SPARSE 1.3", "KLU"))
    assert "hsa" in noise.setup_problem("Note: No compatibility mode selected!\nUsing SPARSE 1.3 as Direct Linear Solver\n")
    assert "hsa" in noise.setup_problem("Note: Compatibility modes selected: a\nUsing SPARSE 1.3 as Direct Linear Solver\n")


# drawn oscillator names

SCHEMATIC_CASE = """
.subckt pll_oscillator iin band1 band0 enable outp outn vdd vss
XMN0 iin iin vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2
XMN1 sp iin vss vss sky130_fd_pr__nfet_01v8 w=60 l=2 nf=6
XMN2 sn iin vss vss sky130_fd_pr__nfet_01v8 w=60 l=2 nf=6
XMP0 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2
XMP1 outp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4
XMP2 outn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4
XR0A b0a vdd vss sky130_fd_pr__res_high_po w=0.35 l=12
.ends
"""

DRAWN_CASE = """
.subckt pll_oscillator iin band1 band0 enable outp outn vdd vss
X0 vss iin iin vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=1.45 ps=10.29 w=10 l=2
X1 iin iin vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=2
X2 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=2
X3 sp iin vss vss sky130_fd_pr__nfet_01v8 w=60 l=2
X4 sn iin vss vss sky130_fd_pr__nfet_01v8 w=60 l=2
X5 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
X6 vdd pbias outp vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15
X7 outn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15
X8 vdd b0a vss sky130_fd_pr__res_high_po_0p35 l=12
C0 outp vss 3f
.ends
"""


def test_drawn_units_merge_under_the_schematic_names():
    named = noise.named_after_schematic(".include other.spice\n" + DRAWN_CASE, SCHEMATIC_CASE)
    lines = {line.split()[0]: line for line in named.splitlines()}
    assert lines["xmn0"].split()[1:5] == ["iin", "iin", "vss", "vss"]
    assert "w=20 " in lines["xmn0"] and "nf=2 " in lines["xmn0"]
    assert "ad=2.9 " in lines["xmn0"] and "as=5.8 " in lines["xmn0"]
    assert lines["xmp1"].split()[1:4] == ["outp", "pbias", "vdd"]
    assert lines["xr0a"].split()[1:5] == ["b0a", "vdd", "vss", "sky130_fd_pr__res_high_po"]
    assert "C0" in lines and ".include" in lines
    assert "X2" not in named


def test_schematic_netlist_passes_unchanged():
    assert noise.named_after_schematic(SCHEMATIC_CASE, SCHEMATIC_CASE) == SCHEMATIC_CASE


def test_drawn_oscillator_lacking_a_needed_device_is_refused():
    drawn = "\n".join(line for line in DRAWN_CASE.splitlines() if not line.startswith("X7"))
    with pytest.raises(NoiseError, match="xmp2"):
        noise.named_after_schematic(drawn, SCHEMATIC_CASE)
