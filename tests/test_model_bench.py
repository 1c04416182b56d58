import re
from types import SimpleNamespace

import pytest

from benches import model_bench
from model.cycle_loop import Relock


def test_missing_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main([]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_missing_corner_files_fail(monkeypatch, tmp_path, capsys):
    for name, value in (("SIGNOFF_HEADER", tmp_path / "header.spice"), ("SIGNOFF_NETLIST", tmp_path / "cells.spice"),
                        ("SIGNOFF_DIR", tmp_path), ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", "1.8"),
                        ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(name, str(value))
    assert model_bench.main([]) == 1
    assert "no such file" in capsys.readouterr().err


def test_report_prints_a_figure_line(capsys):
    model_bench.report("bandwidth_min_mhz", 1.96796123)
    assert re.fullmatch(r"bandwidth_min_mhz = 1\.96796\n", capsys.readouterr().out)


def test_source_names_are_figure_names():
    assert model_bench.source_name("bias users, estimated") == "bias_users_estimated"
    assert model_bench.source_name("divider and detector") == "divider_and_detector"


def test_jitter_note_names_the_code_overlap_and_reference():
    note = model_bench.jitter_note({"alpha_code": 2, "overlap_s": 183.4e-12})
    assert "alpha code 2" in note
    assert "183.4 ps" in note
    assert "noiseless" in note and "0.5 ns" in note


def test_window_report_prints_the_measured_taps(parameters, capsys):
    parameters.preset_v = (0.4751, 0.8102, 1.1398)
    parameters.window_v = (0.4751, 1.1398)
    parameters.bands = [type(band)([0.4751] + band.vctrl_v[1:-1] + [1.1398], band.iin_a, band.f_hz)
                        for band in parameters.bands]
    model_bench.window_report(parameters.check())
    out = capsys.readouterr().out
    assert "vpreset_low_v = 0.4751\n" in out
    assert "vpreset_high_v = 1.1398\n" in out
    assert "window_high_v = 1.1398\n" in out


def test_other_ratios_need_a_finished_run(tmp_path, capsys):
    assert model_bench.main(["--other-ratios", str(tmp_path)]) == 1
    assert "environment.json" in capsys.readouterr().err


def test_environment_keeps_the_spice_init_folder():
    names = {name: f"/run/{name}" for name in model_bench.ENVIRONMENT}
    assert model_bench.SPICE_INIT not in model_bench.environment(names)
    kept = model_bench.environment({**names, model_bench.SPICE_INIT: "/run/spice", "HOME": "/root"})
    assert kept[model_bench.SPICE_INIT] == "/run/spice"
    assert "HOME" not in kept


def test_window_report_prints_the_pulse_points(make_parameters, capsys):
    parameters = make_parameters(pulse_iin_a=[0.45e-3, 0.63e-3, 0.81e-3],
                                 pulse_ratio=[[0.18 + 0.06 * code + 0.01 * k for k in range(3)] for code in range(4)])
    model_bench.window_report(parameters)
    out = capsys.readouterr().out
    assert "pulse_iin_p2_ma = 0.81\n" in out
    assert "pulse_ratio_alpha3_p0 = 0.36\n" in out
    assert "pulse_ratio_alpha0_p2 = 0.2\n" in out


def test_low_ripple_needs_a_finished_run(tmp_path, capsys):
    assert model_bench.main(["--ripple-low", str(tmp_path)]) == 1
    assert "environment.json" in capsys.readouterr().err


def test_ratio_ripple_needs_a_finished_run(tmp_path, capsys):
    assert model_bench.main(["--ripple-ratios", str(tmp_path)]) == 1
    assert "environment.json" in capsys.readouterr().err


def relocks(times_us):
    return {ratio: Relock(relock_s=time_us * 1e-6, worst_error=0.0, oscillator_error=0.0, frequencies_hz=[],
                          oscillator_hz=[], vctrl_v=[], errors_s=[])
            for ratio, time_us in zip((8, 10, 12, 14, 16), times_us)}


@pytest.mark.parametrize("times_us", [(0.3, 0.2, 0.2, 0.2, 0.1), (0.1, 0.2, 0.2, 0.2, 0.3)])
def test_relock_row_reads_the_worst_ratio_in_either_order(times_us, capsys):
    model_bench.lock({8: 10.0, 16: 12.0}, relocks(times_us))
    out = capsys.readouterr().out
    assert "relock_us = 0.3\n" in out
    assert "lock_us = 12\n" in out
    assert "relock_us is the worst of N = 8, 10, 12, 14, 16" in out


def test_ratio_report_prints_both_relocks_at_every_ratio(capsys):
    figures = {ratio: SimpleNamespace(band=3, point=SimpleNamespace(vctrl_v=0.7), bandwidth_hz=2e6,
                                      phase_margin_deg=60.0) for ratio in (8, 10, 12, 14, 16)}
    model_bench.ratio_report(figures, {}, relocks((0.1, 0.2, 0.3, 0.4, 0.5)),
                             {ratio: 0.05 for ratio in (8, 10, 12, 14, 16)})
    out = capsys.readouterr().out
    assert "n12_relock_us = 0.3\n" in out
    assert "n16_relock_logic_us = 0.05\n" in out
