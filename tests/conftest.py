import numpy as np
import pytest

from model.parameters import Band, Parameters

VCTRL_V = [0.5, 0.55, 0.62, 0.71, 0.82, 0.95, 1.08, 1.2]


def tuning_band(centre_hz, gm_s=0.7e-3, offset_a=0.0, iin_low_a=0.45e-3):
    """A band whose iin is linear in vctrl and whose f is proportional to iin + offset_a.

    Kinc / Kavg is then iin / (iin + offset_a) at every point.
    """
    vctrl = np.array(VCTRL_V)
    iin = iin_low_a + gm_s * (vctrl - vctrl[0])
    middle = iin_low_a + gm_s * 0.35
    gain = centre_hz / (middle + offset_a)
    return Band(vctrl_v=list(vctrl), iin_a=list(iin), f_hz=list(gain * (iin + offset_a)))


def synthetic(**changes):
    values = dict(
        corner="tt", vdd_v=1.8, temp_c=27.0,
        bands=[tuning_band(centre) for centre in (260e6, 330e6, 470e6, 640e6)],
        proportional_ratio=[3 / 16, 4 / 16, 5 / 16, 6 / 16],
        proportional_mismatch=[0.0] * 4,
        integral_up_a=[2e-6 * (code + 1) for code in range(8)],
        integral_down_a=[2e-6 * (code + 1) for code in range(8)],
        integral_offset_c=[0.0] * 8,
        ci_f=10e-12, hold_leakage_a=0.1e-12, overlap_s=180e-12,
        window_v=(VCTRL_V[0], VCTRL_V[-1]), preset_v=(VCTRL_V[0], 0.85, VCTRL_V[-1]))
    values.update(changes)
    return Parameters(**values).check()


@pytest.fixture
def parameters():
    return synthetic()


@pytest.fixture
def make_parameters():
    return synthetic


@pytest.fixture
def make_band():
    return tuning_band
