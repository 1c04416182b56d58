from doc import phase_noise
from model import noise_shaping
from model.noise_shaping import Spectra

F0 = 600e6
FREQUENCY = noise_shaping.OFFSETS_HZ


def test_plot_writes_a_png(tmp_path):
    density = noise_shaping.relative_to_phase(1e-10 / FREQUENCY, F0, 0.9, FREQUENCY)
    path = tmp_path / "phase_noise.png"
    phase_noise.plot(Spectra(FREQUENCY, {"a": density, "b": density / 10}), path, "test run")
    assert path.read_bytes()[:4] == b"\x89PNG"
