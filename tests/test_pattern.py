import numpy as np
import pytest

from rxmeas import pattern


@pytest.mark.parametrize("name", sorted(pattern.RATES))
def test_current_at_each_bit_centre(name):
    rate = pattern.RATES[name]
    points = np.array(pattern.pwl_points(rate))
    bits = pattern.bits()
    centres = pattern.START + (np.arange(len(bits)) + 0.5) / rate
    current = np.interp(centres, points[:, 0], points[:, 1])
    assert np.allclose(current, pattern.HIGH * np.array(bits), atol=1e-12)


def test_mean_before_the_first_bit():
    points = np.array(pattern.pwl_points(1e9))
    assert np.interp(pattern.START / 2, points[:, 0], points[:, 1]) == pytest.approx(10e-6)


def test_edges_are_real():
    points = np.array(pattern.pwl_points(1e9))
    steps = np.diff(points[:, 0])
    assert np.all(steps > 0)
    moving = np.nonzero(np.diff(points[:, 1]) != 0)[0]
    assert moving.size == 1 + sum(a != b for a, b in zip(pattern.bits(), pattern.bits()[1:]))
    assert np.allclose(steps[moving], pattern.EDGE)


def test_levels_and_mean_of_a_small_pattern():
    points = np.array(pattern.pwl_points(1e9, low=9.5e-6, high=10.5e-6))
    bits = np.array(pattern.bits())
    centres = pattern.START + (np.arange(bits.size) + 0.5) / 1e9
    current = np.interp(centres, points[:, 0], points[:, 1])
    assert np.allclose(current, np.where(bits == 1, 10.5e-6, 9.5e-6), atol=1e-13)
    assert points[0, 1] == pytest.approx(10e-6)
