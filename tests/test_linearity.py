import numpy as np
import pytest

from vigilladder import linearity


def ramp_with_step(bump):
    volts = np.arange(256) * 9.375e-3
    volts[128:] += bump * 9.375e-3
    return volts


def test_dnl_and_inl_of_a_known_step():
    volts = ramp_with_step(0.3)
    lsb = 255.3 / 255
    dnl = linearity.dnl(volts)
    assert dnl[127] == pytest.approx(1.3 / lsb - 1, abs=1e-9)
    assert dnl[0] == pytest.approx(1 / lsb - 1, abs=1e-9)
    inl = linearity.inl(volts)
    assert inl[0] == pytest.approx(0, abs=1e-12) and inl[255] == pytest.approx(0, abs=1e-9)
    assert inl[127] == pytest.approx((127 - 127 * lsb) / lsb, abs=1e-9)


def test_sign_of_a_missing_code_is_negative():
    assert linearity.dnl(ramp_with_step(-0.4))[127] < -0.39


def test_worst_keeps_sign_in_either_order():
    assert linearity.worst([0.2, -0.5]) == -0.5
    assert linearity.worst([-0.5, 0.2]) == -0.5
    assert linearity.worst([0.1, 0.3]) == 0.3
    assert linearity.worst([0.3, 0.1]) == 0.3


@pytest.mark.parametrize("volts", [[0.0, 1.0], [0.0, float("nan"), 2.0], [1.0, 2.0, 1.0], [[0, 1], [1, 2], [2, 3]]])
def test_garbled_curves_fail(volts):
    with pytest.raises(ValueError):
        linearity.dnl(volts)
