import numpy as np
import pytest

from rxmeas import loop

FREQ = np.logspace(0, 11, 1101)


def single_pole(gain, corner, second=None):
    s = 1j * FREQ / corner
    t = gain / (1 + s)
    if second:
        t = t / (1 + 1j * FREQ / second)
    return t


def test_positive_loop_single_pole():
    result = loop.margins(FREQ, single_pole(500, 200))
    assert result.t0_db == pytest.approx(53.98, abs=0.01)
    assert result.fc_hz == pytest.approx(1e5, rel=0.01)
    assert result.pm_deg == pytest.approx(90.1, abs=0.3)


def test_reversed_loop_fails():
    result = loop.margins(FREQ, single_pole(-500, 200))
    assert result.pm_deg == -180
    assert result.t0_db == pytest.approx(-53.98, abs=0.01)


def test_second_pole_phase_margin():
    result = loop.margins(FREQ, single_pole(500, 200, second=1.5e6))
    assert result.pm_deg == pytest.approx(90 - np.degrees(np.arctan(1e5 / 1.5e6)), abs=0.5)


def test_no_crossover_is_a_failing_number():
    result = loop.margins(FREQ, single_pole(0.5, 200))
    assert result.pm_deg == -180 and result.fc_hz == 0


@pytest.mark.parametrize("gain,expected", [(4, 20 * np.log10(2)), (10, -20 * np.log10(1.25))])
def test_gain_margin_three_poles(gain, expected):
    corner = 1e8
    t = gain / (1 + 1j * FREQ / corner) ** 3
    assert loop.margins(FREQ, t).gm_db == pytest.approx(expected, abs=0.05)


def test_gain_margin_bound_at_top_when_phase_never_reaches_180():
    t = single_pole(100, 1e6)
    expected = -20 * np.log10(abs(t[-1]))
    assert loop.margins(FREQ, t).gm_db == pytest.approx(expected, rel=1e-9)


def test_double_injection_recovers_loaded_loop():
    a = 50 / (1 + 1j * FREQ / 1e3)
    ratio = 0.3 + 0.1j * FREQ / 1e6  # driver over load impedance
    tv = a + ratio
    ti = (1 + a) / ratio
    assert np.allclose(loop.double_injection(tv, ti), a / (1 + ratio))


def test_bad_sweeps_fail():
    with pytest.raises(loop.LoopError):
        loop.margins(FREQ[::-1], single_pole(500, 200)[::-1])
    with pytest.raises(loop.LoopError):
        loop.margins(FREQ[:2], single_pole(500, 200)[:2])
    bad = single_pole(500, 200)
    bad[10] = np.nan
    with pytest.raises(loop.LoopError):
        loop.margins(FREQ, bad)
