import numpy as np
import pytest

from rxmeas import qfactor

UI = 1e-9
SPU = 32
START = 0.5e-9


def nrz(bits, high, low, sigma_one, sigma_zero, seed=3):
    """Rectangular NRZ sampled 32 times a UI, with one Gaussian noise draw a bit whose sigma depends
    on the bit."""
    rng = np.random.default_rng(seed)
    bits = np.asarray(bits)
    level = np.where(bits == 1, high, low) + np.where(bits == 1, sigma_one, sigma_zero) * \
        rng.standard_normal(bits.size)
    value = np.repeat(level, SPU).astype(float)
    time = START + (np.arange(value.size) + 0.5) * UI / SPU
    return time, value


def bits(count=4000, seed=5):
    return np.random.default_rng(seed).integers(0, 2, count)


def test_known_q():
    pattern = bits()
    time, value = nrz(pattern, 1.0, -1.0, 0.2, 0.2)
    got = qfactor.q_factor(time, value, pattern, UI, START, 1, max_delay_ui=1)
    assert got.q == pytest.approx(5.0, rel=0.05)
    assert got.mean_one == pytest.approx(1.0, abs=0.02)


@pytest.mark.parametrize("sigma_one, sigma_zero", [(0.1, 0.3), (0.3, 0.1)])
def test_unequal_noise_in_both_orders(sigma_one, sigma_zero):
    pattern = bits()
    time, value = nrz(pattern, 1.0, -1.0, sigma_one, sigma_zero)
    assert qfactor.q_factor(time, value, pattern, UI, START, 1, max_delay_ui=1).q == \
        pytest.approx(5.0, rel=0.05)


def test_swapped_polarity_gives_negative_q():
    pattern = bits()
    time, value = nrz(pattern, -1.0, 1.0, 0.2, 0.2)
    assert qfactor.q_factor(time, value, pattern, UI, START, 1, max_delay_ui=1).q < 0


def test_ber_at_7_03_is_1e_12():
    assert qfactor.ber(7.03) == pytest.approx(1.03e-12, rel=0.02)


def test_noiseless_waveform_fails():
    pattern = bits(100)
    time, value = nrz(pattern, 1.0, -1.0, 0.0, 0.0)
    with pytest.raises(qfactor.QError):
        qfactor.q_factor(time, value, pattern, UI, START, 1, max_delay_ui=1)


def test_garbled_waveform_fails():
    pattern = bits(100)
    time, value = nrz(pattern, 1.0, -1.0, 0.2, 0.2)
    value[50] = np.nan
    with pytest.raises(qfactor.QError):
        qfactor.q_factor(time, value, pattern, UI, START, 1, max_delay_ui=1)
    with pytest.raises(qfactor.QError):
        qfactor.q_factor(time, value[:-1], pattern, UI, START, 1, max_delay_ui=1)


def test_one_class_only_fails():
    pattern = np.ones(100, dtype=int)
    time, value = nrz(pattern, 1.0, -1.0, 0.2, 0.2)
    with pytest.raises(qfactor.QError):
        qfactor.q_factor(time, value, pattern, UI, START, 1, max_delay_ui=1)


def test_amplitude_search_on_a_known_law():
    # Q = A / (2 sigma) with sigma = 0.5 uA: Q = 7.03 at 7.03 uA
    amplitude, q, tried = qfactor.amplitude_for_q(lambda a: a / 1e-6, 20e-6)
    assert amplitude == pytest.approx(7.03e-6, rel=0.01)
    assert q == pytest.approx(7.03, rel=0.01)
    assert len(tried) <= 2


def test_amplitude_search_with_an_offset_law_converges():
    amplitude, _, tried = qfactor.amplitude_for_q(lambda a: (a - 1e-6) / 1e-6, 20e-6)
    assert amplitude == pytest.approx(8.03e-6, rel=0.01)
    assert len(tried) > 2


def test_amplitude_search_that_cannot_reach_fails():
    with pytest.raises(qfactor.QError):
        qfactor.amplitude_for_q(lambda a: 3.0, 20e-6)
    with pytest.raises(qfactor.QError):
        qfactor.amplitude_for_q(lambda a: -2.0, 20e-6)
