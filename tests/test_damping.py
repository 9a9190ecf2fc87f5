import numpy as np
import pytest

from rxmeas import damping

FREQ = np.logspace(5, 10.3, 400)


def pair(xi, fn, fz=None, gain=1e3):
    s = 2j * np.pi * FREQ
    wn = 2 * np.pi * fn
    numerator = gain * (1 + s / (2 * np.pi * fz)) if fz else gain + 0 * s
    return numerator / (1 + 2 * xi * s / wn + (s / wn) ** 2)


@pytest.mark.parametrize("xi", [0.3, 0.35, 0.8, 1.6])
def test_known_damping(xi):
    result = damping.fit(FREQ, pair(xi, 2e9, fz=5e9), 6e9)
    assert result.xi == pytest.approx(xi, rel=0.01)
    assert result.fn_hz == pytest.approx(2e9, rel=0.01)
    assert result.fz_hz == pytest.approx(5e9, rel=0.02)
    assert result.rms_db < 0.01


def test_inverted_response_keeps_the_damping():
    result = damping.fit(FREQ, -pair(0.5, 1e9), 3e9)
    assert result.xi == pytest.approx(0.5, rel=0.01)


def test_first_order_has_no_pair():
    s = 2j * np.pi * FREQ
    with pytest.raises(damping.FitError):
        damping.fit(FREQ, 1e3 / (1 - s / (2 * np.pi * 1e9)), 3e9)


def test_too_few_points_fail():
    with pytest.raises(damping.FitError):
        damping.fit(FREQ[:4], pair(0.3, 2e9)[:4], 6e9)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "ac.dat"
    path.write_text(" frequency zt zt\n 1e5 1 0\n 2e5 1 x\n 3e5 1 0\n")
    assert damping.main([str(path)]) == 1
