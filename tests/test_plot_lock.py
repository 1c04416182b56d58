import numpy as np
import pytest

from doc import plot_lock

HEADER = "time_s,phase_error_s,vctrl_v,reference_shift_s\n"


def write(path, shift):
    rows = [f"{40e-9 + k / 37.5e6:.12e},{-1e-9 * 0.8 ** k:.6e},0.70,{value:.6e}" for k, value in enumerate(shift)]
    path.write_text(HEADER + "\n".join(rows) + "\n")
    return path


def test_step_is_found_at_the_first_shifted_edge():
    assert plot_lock.step_index(np.r_[np.zeros(30), np.full(12, 2e-9)]) == 30
    assert plot_lock.step_index(np.r_[np.zeros(30), np.full(12, -2e-9)]) == 30
    assert plot_lock.step_index(np.zeros(20)) is None


def test_steps_are_found_both_ways_in_order():
    shift = np.r_[np.zeros(30), np.full(20, 2e-9), np.zeros(25)]
    assert plot_lock.step_indices(shift) == [30, 50]
    assert plot_lock.step_indices(-shift) == [30, 50]
    assert plot_lock.step_indices(np.zeros(20)) == []


def test_plot_of_a_run_stepped_both_ways(tmp_path):
    cycles = write(tmp_path / "loop_cycles.csv", np.r_[np.zeros(30), np.full(20, 2e-9), np.zeros(25)])
    output = tmp_path / "lock.png"
    assert plot_lock.main([str(cycles), str(output), "--run", "test"]) == 0
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_plot_of_a_stepped_run(tmp_path):
    cycles = write(tmp_path / "loop_cycles.csv", np.r_[np.zeros(30), np.full(12, 2e-9)])
    output = tmp_path / "lock.png"
    assert plot_lock.main([str(cycles), str(output), "--run", "test"]) == 0
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("text", [
    "",
    "time_s,phase_error_s,vctrl_v\n" + "0,0,0\n" * 12,
    HEADER + "0,0,0,0\n" * 5,
    HEADER + "0,0,0,0\n" * 12,
    HEADER + "".join(f"{k},0,zero,0\n" for k in range(12)),
])
def test_garbled_cycle_files_fail(tmp_path, text):
    path = tmp_path / "loop_cycles.csv"
    path.write_text(text)
    with pytest.raises(plot_lock.CycleFileError):
        plot_lock.read_cycles(path)
    assert plot_lock.main([str(path), str(tmp_path / "out.png"), "--run", "test"]) == 1


def test_missing_cycle_file_fails(tmp_path):
    assert plot_lock.main([str(tmp_path / "absent.csv"), str(tmp_path / "out.png"), "--run", "test"]) == 1
