"""Q factor of a noisy NRZ waveform and the amplitude at which it reaches a target.

Q = (mu1 - mu0) / (sigma1 + sigma0) of the samples of the ones and of the zeros at one phase of the
bit; the phase with the largest Q is kept. For Gaussian noise the bit-error ratio is
erfc(Q/sqrt(2))/2, and Q = 7.03 gives 1e-12.
"""

import math
from dataclasses import dataclass

import numpy as np

Q_1E12 = 7.03


class QError(ValueError):
    """The waveform or the search cannot give a Q figure."""


@dataclass
class QFigure:
    q: float
    delay: float      # sampling instant after each bit's start, seconds
    mean_one: float
    mean_zero: float
    sigma_one: float
    sigma_zero: float


def q_factor(time, value, bits, unit_interval, start, first, max_delay_ui=6, steps=32):
    """Best Q over phases 0..max_delay_ui UI in 1/steps UI, of bits[first:] (bit k starts at
    start + k * unit_interval)."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    bits = np.asarray(bits, dtype=int)
    if time.size < 2 or time.size != value.size:
        raise QError("waveform has no samples or unequal columns")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise QError("waveform holds a value that is not finite")
    index = np.arange(first, bits.size)
    ones = bits[index] == 1
    if np.count_nonzero(ones) < 2 or np.count_nonzero(~ones) < 2:
        raise QError("the measured bits need at least two ones and two zeros")
    best = None
    for step in range(max_delay_ui * steps):
        delay = step * unit_interval / steps
        when = start + index * unit_interval + delay
        if when[0] < time[0] or when[-1] > time[-1]:
            break
        sample = np.interp(when, time, value)
        one, zero = sample[ones], sample[~ones]
        spread = one.std() + zero.std()
        if spread == 0:
            raise QError("the waveform has no noise at the sampling instant")
        figure = QFigure((one.mean() - zero.mean()) / spread, delay, one.mean(), zero.mean(),
                         one.std(), zero.std())
        if best is None or figure.q > best.q:
            best = figure
    if best is None:
        raise QError("the waveform does not cover the measured bits")
    return best


def ber(q):
    """Bit-error ratio of Gaussian noise at a given Q."""
    return 0.5 * math.erfc(q / math.sqrt(2))


def amplitude_for_q(measure, first_guess, target=Q_1E12, tolerance=0.01, runs=6):
    """Amplitude at which measure(amplitude) gives Q within `tolerance` (relative) of `target`.

    Below limiting Q grows in proportion to the amplitude, so each new amplitude is the last one
    scaled by target/Q. Returns (amplitude, Q, [(amplitude, Q), ...]); fails after `runs` tries.
    """
    if not first_guess > 0:
        raise QError(f"first amplitude {first_guess} is not positive")
    amplitude, tried = first_guess, []
    for _ in range(runs):
        q = measure(amplitude)
        tried.append((amplitude, q))
        if not math.isfinite(q) or q <= 0:
            raise QError(f"Q = {q} at {amplitude:.4g}: no eye to scale")
        if abs(q / target - 1) <= tolerance:
            return amplitude, q, tried
        amplitude *= target / q
    raise QError(f"Q did not reach {target} within {runs} runs: " +
                 ", ".join(f"{a:.4g} -> {q:.4g}" for a, q in tried))
