import pytest

from measure.offset import offset


def test_element_offset_is_read():
    assert offset(0.905, 0.9, [1.0] * 9, 1.0) == pytest.approx(0.005)


def test_planted_follower_offset_leaves_the_figure_unchanged():
    element = 0.003
    clean = offset(0.9 + element, 0.9, [1.0] * 9, 1.0)
    # the centre pixel's follower sits 12 mV high; the element passes it on at 1/3
    vin = [1.0] * 9
    vin[4] += 0.012
    shifted = offset(0.9 + element + 0.012 / 3, 0.9, vin, 1.0)
    assert shifted == pytest.approx(clean)
    # and a reference follower 12 mV high moves all nine taps the other way
    moved = offset(0.9 + element - 9 * 0.012 / 3, 0.9, [1.0] * 9, 1.012)
    assert moved == pytest.approx(clean)


def test_sign_of_the_offset():
    assert offset(0.895, 0.9, [1.0] * 9, 1.0) == pytest.approx(-0.005)
