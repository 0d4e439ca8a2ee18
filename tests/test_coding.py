import pytest

from vigilladder import coding


@pytest.mark.parametrize("code, levels", [
    (0, [-1] * 8),
    (64, [0] + [-1] * 7),
    (127, [0] * 7 + [-1]),
    (128, [0] * 7 + [1]),
    (255, [1] * 8),
    (192, [1] + [0] * 6 + [1]),
])
def test_digits(code, levels):
    assert coding.digits(code) == levels


def test_weights_give_the_transfer_equation_at_every_code():
    for code in range(256):
        assert coding.weight_sum(code) == 2 * code - 255


def test_up_and_down_never_both_set():
    assert all(up + down <= 1 for code in range(256) for up, down in coding.up_down(code))


def test_ideal_differential_sign_and_scale():
    assert coding.ideal_differential(255, 1.5, 0.3) == pytest.approx(1.2 * 255 / 256)
    assert coding.ideal_differential(0, 1.5, 0.3) == pytest.approx(-1.2 * 255 / 256)


@pytest.mark.parametrize("code", [-1, 256])
def test_codes_out_of_range_fail(code):
    with pytest.raises(ValueError):
        coding.digits(code)
