"""Vertical eye, settled swing, bit errors and deterministic jitter of a differential NRZ waveform."""

from dataclasses import dataclass

import numpy as np


TIE = 0.005          # relative spread of openings taken as equal when picking the phase


class EyeError(ValueError):
    """The waveform cannot give an eye figure."""


@dataclass
class Eye:
    opening: float        # min(ones) - max(zeros) at the best phase, volts
    swing: float          # level after the longest run of ones minus after the longest run of zeros
    opening_pct: float
    errors: int
    delay: float          # sampling instant of bit 0 after its start, seconds
    dj_ui: float
    crossings: int


def longest_run_end(bits, value):
    """Index of the last bit of the longest run of `value` (the first such run on a tie)."""
    best_length, best_end, length = 0, None, 0
    for index, bit in enumerate(bits):
        length = length + 1 if bit == value else 0
        if length > best_length:
            best_length, best_end = length, index
    if best_end is None:
        raise EyeError(f"the pattern has no bit {value}")
    return best_end


def zero_crossings(time, value):
    """Times where the waveform changes sign, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    sign = np.sign(value)
    index = np.nonzero(sign[:-1] * sign[1:] < 0)[0]
    fraction = value[index] / (value[index] - value[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def circular_dj(crossing_times, unit_interval, origin=0.0):
    """Peak-to-peak spread of crossing phases about their circular mean, in UI.

    Phases are wrapped to +-0.5 UI about the mean, so crossings that straddle the UI boundary
    are not torn apart.
    """
    times = np.asarray(crossing_times, dtype=float)
    if times.size == 0:
        raise EyeError("no zero crossing")
    angle = 2 * np.pi * (times - origin) / unit_interval
    mean = np.angle(np.sum(np.exp(1j * angle)))
    deviation = (angle - mean) / (2 * np.pi)
    deviation = (deviation + 0.5) % 1.0 - 0.5
    return float(deviation.max() - deviation.min())


def checked_inputs(time, value, bits, first):
    """The waveform and the pattern as arrays, with the checks every eye figure needs."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    bits = np.asarray(bits, dtype=int)
    if time.size < 2 or time.size != value.size:
        raise EyeError("waveform has no samples or unequal columns")
    if first >= bits.size or set(np.unique(bits[first:])) != {0, 1}:
        raise EyeError("the measured bits need both ones and zeros")
    return time, value, bits


def chosen_phase(openings, wrong):
    """Index of the sampling phase: fewest wrong bits first, then the largest opening; phases within
    TIE of the largest opening count as equal and the centre of their first run is taken, so a
    limited eye is sampled at its middle."""
    openings = np.asarray(openings)
    wrong = np.asarray(wrong)
    top = openings[wrong == wrong.min()].max()
    tied = (wrong == wrong.min()) & (openings >= top - TIE * abs(top))
    first_tied = int(np.argmax(tied))
    last_tied = first_tied
    while last_tied + 1 < tied.size and tied[last_tied + 1]:
        last_tied += 1
    return (first_tied + last_tied) // 2


def measure(time, value, bits, unit_interval, start, first, max_delay_ui=6, steps=64):
    """Eye figures of bits[first:], whose bit k starts at start + k * unit_interval.

    The sampling instant is searched in 1/steps UI over 0..max_delay_ui UI after each bit's start,
    and the one with the largest opening is kept.
    """
    time, value, bits = checked_inputs(time, value, bits, first)
    index = np.arange(first, bits.size)
    ones = bits[index] == 1
    openings, wrong, samples, delays = [], [], [], []
    for step in range(max_delay_ui * steps):
        delay = step * unit_interval / steps
        when = start + index * unit_interval + delay
        if when[-1] > time[-1] or when[0] < time[0]:
            break
        sample = np.interp(when, time, value)
        openings.append(sample[ones].min() - sample[~ones].max())
        wrong.append(np.count_nonzero((sample > 0) != ones))
        samples.append(sample)
        delays.append(delay)
    if not openings:
        raise EyeError("the waveform does not cover the measured bits")
    chosen = chosen_phase(openings, wrong)
    best = (openings[chosen], delays[chosen], samples[chosen])
    opening, delay, sample = best
    errors = int(np.count_nonzero((sample > 0) != ones))
    measured = bits[first:]
    swing = sample[longest_run_end(measured, 1)] - sample[longest_run_end(measured, 0)]
    if swing <= 0:
        raise EyeError(f"settled swing {swing:.4g} V is not positive")
    # crossings into bits first..last lie between the centres of bit first-1 and the last bit
    window = time >= start + (first - 1) * unit_interval + delay
    window &= time <= start + (bits.size - 1) * unit_interval + delay
    crossings = zero_crossings(time[window], value[window])
    dj = circular_dj(crossings, unit_interval, origin=start)
    return Eye(opening, swing, 100.0 * opening / swing, errors, delay, dj, int(crossings.size))


@dataclass
class OutsideEye:
    opening: float        # min(ones) - max(zeros) over the bits outside the windows, volts
    errors: int           # wrong bits outside the windows
    errors_all: int       # wrong bits among all measured bits, at the same phase
    excluded: int         # measured bits whose sampling instant lies in a window
    delay: float          # sampling instant of bit 0 after its start, seconds


def outside(when, windows, guard=0.0):
    """Mask of sampling instants outside every window [begin - guard, end + guard)."""
    kept = np.ones(np.shape(when), dtype=bool)
    for begin, end in windows:
        kept &= ~((when >= begin - guard) & (when < end + guard))
    return kept


def measure_outside(time, value, bits, unit_interval, start, first, windows, guard=0.0,
                    max_delay_ui=6, steps=64):
    """Bit errors of bits[first:] outside time windows, at the phase measure() would choose.

    A bit is left out when its sampling instant lies in a window [begin, end). The phase is
    chosen by measure()'s rule (fewest wrong, then the largest opening, the centre of the first
    run of phases within TIE of it) on the bits outside the windows widened by `guard` on each
    side, so that a wrong bit at a window's end cannot move the phase until the window covers it.
    """
    time, value, bits = checked_inputs(time, value, bits, first)
    for begin, end in windows:
        if not end > begin:
            raise EyeError(f"window {begin:.4g}..{end:.4g} s is empty")
    index = np.arange(first, bits.size)
    ones = bits[index] == 1
    openings, wrong, phases = [], [], []
    for step in range(max_delay_ui * steps):
        delay = step * unit_interval / steps
        when = start + index * unit_interval + delay
        if when[-1] > time[-1] or when[0] < time[0]:
            break
        judged = outside(when, windows, guard)
        if not (ones & judged).any() or not (~ones & judged).any():
            raise EyeError("the bits outside the windows need both ones and zeros")
        sample = np.interp(when, time, value)
        right = (sample > 0) == ones
        openings.append(sample[ones & judged].min() - sample[~ones & judged].max())
        wrong.append(np.count_nonzero(~right & judged))
        phases.append((delay, sample, right, when))
    if not openings:
        raise EyeError("the waveform does not cover the measured bits")
    delay, sample, right, when = phases[chosen_phase(openings, wrong)]
    kept = outside(when, windows)
    opening = sample[ones & kept].min() - sample[~ones & kept].max()
    return OutsideEye(float(opening), int(np.count_nonzero(~right & kept)), int(np.count_nonzero(~right)),
                      int(np.count_nonzero(~kept)), delay)
