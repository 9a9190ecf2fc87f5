import re

import numpy as np
import pytest

from rxmeas import levels, pattern


def evaluate(text, ilow, ihigh):
    """The PWL points of an include with its parameters set."""
    points = []
    for line in text.splitlines():
        match = re.fullmatch(r"\+ (\S+) \{(.+)\}", line)
        if match:
            value = eval(match.group(2), {}, {"ilow": ilow, "ihigh": ihigh})  # noqa: S307
            points.append((float(match.group(1)), value))
    return np.array(points)


@pytest.mark.parametrize("low, high", [(0.0, 20e-6), (9.5e-6, 10.5e-6), (0.0, 500e-6)])
def test_levels_follow_the_parameters(low, high):
    text = levels.include_text("1g00", 1e9)
    points = evaluate(text, low, high)
    assert np.allclose(points, np.array(pattern.pwl_points(1e9, low, high)), rtol=0, atol=1e-15)


def test_ones_are_ihigh_and_zeros_ilow():
    points = evaluate(levels.include_text("1g00", 1e9), 1e-6, 4e-6)
    bits = np.array(pattern.bits())
    centres = pattern.START + (np.arange(bits.size) + 0.5) / 1e9
    current = np.interp(centres, points[:, 0], points[:, 1])
    assert np.allclose(current, np.where(bits == 1, 4e-6, 1e-6))
    assert points[0, 1] == pytest.approx(2.5e-6)


def test_source_line_and_stop_time():
    text = levels.include_text("1g00", 1e9)
    assert "Ipd PDN PDP dc {(ilow+ihigh)/2} pwl(" in text
    assert f".param tstop_1g00={pattern.stop_time(1e9):.4e}" in text


def test_a_level_between_fails():
    with pytest.raises(levels.LevelError):
        levels.expression(0.25)
