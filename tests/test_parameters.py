import json

import pytest

from model import parameters as module
from model.parameters import ParameterError, Parameters


def test_round_trip(tmp_path, parameters):
    path = tmp_path / "set.json"
    parameters.to_json(path)
    again = Parameters.from_json(path)
    assert again == parameters


def garble(tmp_path, parameters, change):
    path = tmp_path / "set.json"
    parameters.to_json(path)
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("change", [
    lambda data: data.pop("ci_f"),
    lambda data: data.update(ci_f=10.0),
    lambda data: data.update(ci_f="10p"),
    lambda data: data.update(overlap_s=180.0),
    lambda data: data.update(proportional_ratio=[3, 4, 5, 6]),
    lambda data: data.update(integral_up_a=[2.0] * 8),
    lambda data: data.update(integral_down_a=[2e-6] * 7),
    lambda data: data.update(integral_offset_high_c=[0.0] * 3),
    lambda data: data["bands"][1]["f_hz"].reverse(),
    lambda data: data["bands"][2]["iin_a"].__setitem__(3, None),
    lambda data: data["bands"][0].update(f_hz=[value / 1e6 for value in data["bands"][0]["f_hz"]]),
    lambda data: data["bands"].pop(),
    lambda data: data.update(restart_time_s=[1e-9, 2e-9], restart_error=[0.1]),
    lambda data: data.update(unknown_field=1),
    lambda data: data.pop("window_v"),
    lambda data: data.pop("preset_v"),
    lambda data: data.update(preset_v=[0.5, 1.2, 0.85]),
    lambda data: data.update(preset_v=[0.5, 0.85]),
    lambda data: data.update(window_v=[0.45, 1.2]),
    lambda data: data.update(window_v=[0.5, 1.25], preset_v=[0.5, 0.85, 1.25]),
    lambda data: data.update(window_v=[500, 1200], preset_v=[500, 850, 1200]),
])
def test_garbled_sets_fail(tmp_path, parameters, change):
    with pytest.raises(ParameterError):
        Parameters.from_json(garble(tmp_path, parameters, change))


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "set.json"
    path.write_text("{ not json")
    with pytest.raises(ParameterError):
        Parameters.from_json(path)
    with pytest.raises(FileNotFoundError):
        Parameters.from_json(tmp_path / "absent.json")


def test_integral_offset_is_linear_across_the_window(make_parameters):
    parameters = make_parameters(integral_offset_c=[-0.2e-15] * 8, integral_offset_high_c=[0.4e-15] * 8)
    assert parameters.integral_offset(3, 0.5) == pytest.approx(-0.2e-15)
    assert parameters.integral_offset(3, 1.2) == pytest.approx(0.4e-15)
    assert parameters.integral_offset(3, 0.85) == pytest.approx(0.1e-15)
    assert make_parameters(integral_offset_c=[-0.2e-15] * 8).integral_offset(3, 1.2) == pytest.approx(-0.2e-15)


def test_copy_records_its_maker(tmp_path, parameters):
    source = tmp_path / "parameters.json"
    parameters.to_json(source)
    destination = tmp_path / "corner_tt.json"
    assert module.main([str(source), str(destination), "--generated-by", "make corner-cases"]) == 0
    assert Parameters.from_json(destination).generated_by == "make corner-cases"
