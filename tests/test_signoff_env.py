import argparse

import pytest

from benches import signoff_env


def parser_from(monkeypatch, **variables):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    for name, value in variables.items():
        monkeypatch.setenv(name, value)
    parser = argparse.ArgumentParser()
    signoff_env.add_arguments(parser)
    return parser


def test_options_default_to_what_signoff_sets(monkeypatch):
    parser = parser_from(monkeypatch, SIGNOFF_HEADER="h.spice", SIGNOFF_NETLIST="n.spice", SIGNOFF_DIR="run",
                         SIGNOFF_VDD="1.71")
    args = parser.parse_args([])
    signoff_env.require(parser, args)
    assert (args.header, args.netlist, args.dir, args.vdd) == ("h.spice", "n.spice", "run", 1.71)


def test_options_given_by_hand_stand_for_the_variables(monkeypatch):
    parser = parser_from(monkeypatch)
    args = parser.parse_args(["--header", "h", "--netlist", "n", "--dir", "d", "--vdd", "1.8"])
    signoff_env.require(parser, args)
    assert args.vdd == 1.8


@pytest.mark.parametrize("missing", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"])
def test_a_missing_setting_is_a_usage_error(monkeypatch, missing):
    variables = {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": "d", "SIGNOFF_VDD": "1.8"}
    del variables[missing]
    parser = parser_from(monkeypatch, **variables)
    with pytest.raises(SystemExit) as stop:
        signoff_env.require(parser, parser.parse_args([]))
    assert stop.value.code == 2
