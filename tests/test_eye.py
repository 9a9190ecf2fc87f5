import numpy as np
import pytest

from rxmeas import eye, prbs

UI = 1e-9


def waveform(levels, delay=0.3e-9, edge=0.2e-9, start=0.0, boundary_shift=None, points=200):
    """Piecewise-linear NRZ: bit k holds levels[k]; its leading edge is centred at
    start + k*UI + delay (+ boundary_shift[k]) and lasts `edge`."""
    levels = np.asarray(levels, dtype=float)
    shift = np.zeros(levels.size) if boundary_shift is None else np.asarray(boundary_shift)
    time = np.linspace(start, start + (levels.size + 4) * UI, (levels.size + 4) * points)
    value = np.full(time.size, levels[0])
    for k in range(1, levels.size):
        centre = start + k * UI + delay + shift[k]
        ramp = np.clip((time - centre) / edge + 0.5, 0, 1)
        value = value + (levels[k] - levels[k - 1]) * ramp
    return time, value


BITS = prbs.prbs7_with_preamble(16)


def test_clean_eye_is_full():
    levels = [0.2 if b else -0.2 for b in BITS]
    time, value = waveform(levels)
    result = eye.measure(time, value, BITS, UI, 0.0, 16)
    assert result.errors == 0
    assert result.opening == pytest.approx(0.4, rel=1e-3)
    assert result.swing == pytest.approx(0.4, rel=1e-3)
    assert result.opening_pct == pytest.approx(100, abs=0.2)
    assert result.dj_ui == pytest.approx(0.0, abs=0.01)
    # the eye centre lies half a UI after the edge at 0.3 ns
    assert result.delay == pytest.approx(0.8e-9, abs=0.05e-9)


def test_isi_eye_known_answer():
    # each level carries 20 % of the previous bit: opening 1.6 A, settled swing 2.4 A
    amplitude = 0.1
    sign = [1 if b else -1 for b in BITS]
    levels = [amplitude * (s + 0.2 * p) for s, p in zip(sign, [sign[0]] + sign[:-1])]
    time, value = waveform(levels)
    result = eye.measure(time, value, BITS, UI, 0.0, 16)
    assert result.opening == pytest.approx(0.16, rel=1e-3)
    assert result.swing == pytest.approx(0.24, rel=1e-3)
    assert result.opening_pct == pytest.approx(66.67, abs=0.3)
    assert result.errors == 0


def test_inverted_output_fails_every_bit():
    levels = [-0.2 if b else 0.2 for b in BITS]
    time, value = waveform(levels)
    with pytest.raises(eye.EyeError, match="not positive"):
        eye.measure(time, value, BITS, UI, 0.0, 16)


def test_one_wrong_bit_counts():
    levels = [0.2 if b else -0.2 for b in BITS]
    wrong = 40
    levels[wrong] = -0.3 if levels[wrong] > 0 else 0.3
    time, value = waveform(levels)
    result = eye.measure(time, value, BITS, UI, 0.0, 16)
    assert result.errors == 1
    assert -0.1 - 1e-9 <= result.opening < 0


def test_dj_straddling_the_boundary():
    # crossings alternately 0.04 UI early and late about a whole UI: 0.08 UI peak to peak
    levels = [0.2 if b else -0.2 for b in BITS]
    shift = [(-0.04 if k % 2 else 0.04) * UI for k in range(len(BITS))]
    time, value = waveform(levels, delay=0.0, edge=0.05e-9, boundary_shift=shift)
    result = eye.measure(time, value, BITS, UI, 0.0, 16)
    assert result.dj_ui == pytest.approx(0.08, abs=0.005)


@pytest.mark.parametrize("order", [1, -1])
def test_circular_dj_extremes_in_both_orders(order):
    phases = np.array([0.97, 1.02, 0.99, 1.06, 0.95])[::order]
    assert eye.circular_dj(phases * UI, UI) == pytest.approx(0.11, abs=1e-9)


def test_circular_dj_without_crossings_fails():
    with pytest.raises(eye.EyeError):
        eye.circular_dj([], UI)


@pytest.mark.parametrize("worst_first", [True, False])
def test_opening_takes_the_worst_one_and_zero(worst_first):
    levels = [0.2 if b else -0.2 for b in BITS]
    ones = [k for k in range(16, len(BITS)) if BITS[k]]
    zeros = [k for k in range(16, len(BITS)) if not BITS[k]]
    low_one = ones[0] if worst_first else ones[-1]
    high_zero = zeros[0] if worst_first else zeros[-1]
    levels[low_one] = 0.05
    levels[high_zero] = -0.12
    time, value = waveform(levels, edge=0.05e-9)
    result = eye.measure(time, value, BITS, UI, 0.0, 16)
    assert result.opening == pytest.approx(0.17, rel=1e-3)


def test_longest_run_end():
    bits = [1, 1, 0, 0, 0, 1, 1, 1, 0]
    assert eye.longest_run_end(bits, 1) == 7
    assert eye.longest_run_end(bits, 0) == 4
    with pytest.raises(eye.EyeError):
        eye.longest_run_end([1, 1], 0)


def test_short_waveform_fails():
    with pytest.raises(eye.EyeError):
        eye.measure([0.0, 1e-9], [0.1, 0.1], BITS, UI, 0.0, 16)
