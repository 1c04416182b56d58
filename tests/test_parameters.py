import json
import os
import subprocess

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
    lambda data: data.update(pulse_iin_a=[0.45e-3, 0.63e-3, 0.81e-3]),
    lambda data: data.update(pulse_iin_a=[0.81e-3, 0.63e-3, 0.45e-3], pulse_ratio=[[0.25] * 3] * 4),
    lambda data: data.update(pulse_iin_a=[0.45e-3, 0.81e-3], pulse_ratio=[[0.25] * 2] * 4),
    lambda data: data.update(pulse_iin_a=[0.45, 0.63, 0.81], pulse_ratio=[[0.25] * 3] * 4),
    lambda data: data.update(pulse_iin_a=[0.45e-3, 0.63e-3, 0.81e-3], pulse_ratio=[[0.25] * 3] * 3),
    lambda data: data.update(pulse_iin_a=[0.45e-3, 0.63e-3, 0.81e-3], pulse_ratio=[[25.0] * 3] * 4),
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


def test_pulse_ratio_is_taken_at_the_input_current(make_parameters):
    rising = make_parameters(pulse_iin_a=[0.4e-3, 0.6e-3, 0.8e-3],
                             pulse_ratio=[[0.2, 0.25, 0.35]] * 4)
    assert rising.pulse_ratio_at(1, 0.5e-3) == pytest.approx(0.225)
    assert rising.pulse_ratio_at(1, 0.7e-3) == pytest.approx(0.30)
    assert rising.pulse_ratio_at(1, 0.3e-3) == pytest.approx(0.2)
    assert rising.pulse_ratio_at(1, 0.9e-3) == pytest.approx(0.35)
    falling = make_parameters(pulse_iin_a=[0.4e-3, 0.6e-3, 0.8e-3],
                              pulse_ratio=[[0.35, 0.25, 0.2]] * 4)
    assert falling.pulse_ratio_at(1, 0.5e-3) == pytest.approx(0.30)
    codes = make_parameters(pulse_iin_a=[0.4e-3, 0.6e-3, 0.8e-3],
                            pulse_ratio=[[0.1 * (code + 1)] * 3 for code in range(4)])
    assert codes.pulse_ratio_at(2, 0.6e-3) == pytest.approx(0.3)


def test_a_set_without_pulse_points_keeps_the_mid_window_ratio(parameters):
    assert parameters.pulse_ratio_at(2, 0.7e-3) == pytest.approx(5 / 16)


def git(root, *arguments):
    subprocess.run(["git", *arguments], cwd=root, check=True, capture_output=True,
                   env={**os.environ, "GIT_AUTHOR_NAME": "test", "GIT_AUTHOR_EMAIL": "test@example.com",
                        "GIT_COMMITTER_NAME": "test", "GIT_COMMITTER_EMAIL": "test@example.com"})


@pytest.fixture
def project(tmp_path):
    root = tmp_path / "project"
    for path, text in (("spice/pll_bias.spice", ".subckt pll_bias a b\n.ends\n"),
                       ("benches/tuning_curve.sp", "tuning curve\n.end\n"),
                       ("layout/pll_oscillator.tcl", "load pll_oscillator\n"),
                       ("doc/model.rst", "Loop model\n")):
        (root / path).parent.mkdir(parents=True, exist_ok=True)
        (root / path).write_text(text)
    git(root, "init", "-q")
    git(root, "add", ".")
    git(root, "commit", "-q", "-m", "first")
    return root


def test_stamp_names_the_commit_and_the_sources(project):
    stamp = module.make_stamp(project)
    assert len(stamp["commit"]) == 40
    assert stamp["modified_sources"] is False
    assert stamp["source_hash"] == module.source_hash(project)
    assert "spice/" in stamp["hashed"] and "benches/" in stamp["hashed"]


@pytest.mark.parametrize("change", [
    lambda root: (root / "spice/pll_bias.spice").write_text(".subckt pll_bias a b c\n.ends\n"),
    lambda root: (root / "benches/tuning_curve.sp").write_text("tuning curve\n\n.end\n"),
    lambda root: (root / "layout/pll_oscillator.tcl").unlink(),
])
def test_a_changed_source_makes_a_set_stale(project, parameters, change):
    parameters.stamp = module.make_stamp(project)
    assert module.staleness(parameters, project) == ""
    change(project)
    assert "changed" in module.staleness(parameters, project)
    assert module.make_stamp(project)["modified_sources"] is True


def test_untracked_and_other_files_leave_a_set_current(project, parameters):
    parameters.stamp = module.make_stamp(project)
    (project / "doc/model.rst").write_text("Loop model, edited\n")
    (project / "spice/scratch.spice").write_text("* not tracked\n")
    assert module.staleness(parameters, project) == ""


def test_a_set_without_stamp_is_stale(project, parameters):
    assert module.staleness(parameters, project) == "the set carries no stamp"


def test_stamp_outside_a_checkout_fails(tmp_path):
    with pytest.raises(module.ParameterError):
        module.make_stamp(tmp_path)


def run_output(tmp_path, parameters, started):
    source = tmp_path / "parameters.json"
    if started is not None:
        parameters.notes["started_unix_s"] = started
    parameters.to_json(source)
    return source, tmp_path / "corner_tt.json"


def test_copy_records_its_maker_and_stamp(tmp_path, parameters):
    source, destination = run_output(tmp_path, parameters, module.newest_source_s() + 1)
    assert module.main([str(source), str(destination), "--generated-by", "make corner-cases"]) == 0
    copied = Parameters.from_json(destination)
    assert copied.generated_by == "make corner-cases"
    assert copied.stamp["source_hash"] == module.source_hash()
    assert module.staleness(copied) == ""


@pytest.mark.parametrize("offset", [-1, None])
def test_copy_refuses_a_run_older_than_the_sources(tmp_path, parameters, offset):
    started = None if offset is None else module.newest_source_s() + offset
    source, destination = run_output(tmp_path, parameters, started)
    assert module.main([str(source), str(destination), "--generated-by", "make corner-cases"]) == 1
    assert not destination.exists()
