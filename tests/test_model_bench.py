import re

from benches import model_bench


def test_missing_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main() == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_missing_corner_files_fail(monkeypatch, tmp_path, capsys):
    for name, value in (("SIGNOFF_HEADER", tmp_path / "header.spice"), ("SIGNOFF_NETLIST", tmp_path / "cells.spice"),
                        ("SIGNOFF_DIR", tmp_path), ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", "1.8"),
                        ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(name, str(value))
    assert model_bench.main() == 1
    assert "no such file" in capsys.readouterr().err


def test_report_prints_a_figure_line(capsys):
    model_bench.report("bandwidth_min_mhz", 1.96796123)
    assert re.fullmatch(r"bandwidth_min_mhz = 1\.96796\n", capsys.readouterr().out)


def test_source_names_are_figure_names():
    assert model_bench.source_name("bias users, estimated") == "bias_users_estimated"
    assert model_bench.source_name("divider and detector") == "divider_and_detector"
