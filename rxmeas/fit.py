"""Rational fits of a block's frequency response, for the chain's real-number model.

The front end (photodiode current to TIA output) is fitted as
    H(s) = K (1 + s/wz) / ((1 + s/(Q wp) + s^2/wp^2) (1 + s/wr)),
a pole pair and a zero with one more real pole (a pair and a zero alone leave 1.4 dB of misfit up
to 3 GHz on the chain's front end, the third pole 0.25 dB), and each CML stage as
    H(s) = A / (1 + s/wp).
The DC gain is the response at the bottom of the band, so the fitted chain keeps the midband
transimpedance exactly; the rest is linear least squares on H·D(s) - N(s) = 0 (Levy), repeated with
the previous denominator as a weight (Sanathanan-Koerner), so the error that is minimised is the
relative error of H over the band.
"""

from dataclasses import dataclass

import numpy as np

ITERATIONS = 8            # Sanathanan-Koerner passes; the fits settle in three or four
SCALE = 2 * np.pi * 1e9   # s is taken in units of 2 pi GHz for the conditioning of the system


class FitError(ValueError):
    """The response cannot give the fitted form."""


@dataclass
class Biquad:
    gain: float    # K, at DC, in the response's units
    fz_hz: float   # zero; negative for a right-half-plane zero
    fp_hz: float   # natural frequency of the pole pair
    q: float

    def response(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        wz, wp = 2 * np.pi * self.fz_hz, 2 * np.pi * self.fp_hz
        return self.gain * (1 + s / wz) / (1 + s / (self.q * wp) + (s / wp) ** 2)


@dataclass
class FrontEnd(Biquad):
    fr_hz: float   # the real pole

    def response(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return super().response(frequency) / (1 + s / (2 * np.pi * self.fr_hz))


@dataclass
class Pole:
    gain: float    # A, at DC
    fp_hz: float

    def response(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return self.gain / (1 + s / (2 * np.pi * self.fp_hz))


def _band(frequency, response, fmin, fmax, unknowns):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.size != response.size:
        raise FitError("one response value is needed for each frequency")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise FitError("the response holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0):
        raise FitError("frequencies must increase")
    band = (frequency >= fmin) & (frequency <= fmax)
    if np.count_nonzero(band) < 2 * unknowns:
        raise FitError(f"fewer than {2 * unknowns} points between {fmin:g} and {fmax:g} Hz")
    if np.any(response[band] == 0):
        raise FitError("the response is zero in the band")
    return frequency[band], response[band]


def _solve(columns, target, weight):
    matrix = np.vstack([np.concatenate([c.real, c.imag]) for c in columns]).T
    rhs = np.concatenate([target.real, target.imag])
    w = np.concatenate([weight, weight])
    solution, *_ = np.linalg.lstsq(matrix * w[:, None], rhs * w, rcond=None)
    return solution


def biquad(frequency, response, fmin, fmax):
    """K (1 + s/wz) / (1 + a1 s + a2 s^2) fitted to the response between fmin and fmax, K its
    magnitude at fmin with the sign of its real part."""
    f, h = _band(frequency, response, fmin, fmax, 4)
    s = 2j * np.pi * f / SCALE
    b0 = np.copysign(abs(h[0]), h[0].real)
    weight = 1 / np.abs(h)
    for _ in range(ITERATIONS):
        # H (1 + a1 s + a2 s^2) - b0 - b1 s = 0 with b0 known, unknowns b1, a1, a2
        b1, a1, a2 = _solve([-s, h * s, h * s * s], b0 - h, weight)
        weight = 1 / np.abs(h * (1 + a1 * s + a2 * s * s))
    if a2 <= 0 or a1 <= 0:
        raise FitError(f"the fitted denominator has a right-half-plane or no pole pair "
                       f"(a1 = {a1:.3g}, a2 = {a2:.3g})")
    if b0 == 0:
        raise FitError("the fitted gain is zero")
    wp = SCALE / np.sqrt(a2)
    q = np.sqrt(a2) / a1
    # a numerator without a first-order term has its zero at infinity: keep it finite and far
    wz = SCALE * b0 / b1 if b1 != 0 else np.inf
    fz = wz / (2 * np.pi)
    if not np.isfinite(fz) or abs(fz) > 1e15:
        fz = 1e15
    return Biquad(float(b0), float(fz), float(wp / (2 * np.pi)), float(q))


def front_end(frequency, response, fmin, fmax):
    """K (1 + s/wz) / (1 + a1 s + a2 s^2 + a3 s^3) fitted between fmin and fmax, K its magnitude at
    fmin with the sign of its real part, the cubic split into a pole pair and a real pole (the pair
    the two slowest poles when all three are real)."""
    f, h = _band(frequency, response, fmin, fmax, 4)
    s = 2j * np.pi * f / SCALE
    b0 = np.copysign(abs(h[0]), h[0].real)
    weight = 1 / np.abs(h)
    for _ in range(ITERATIONS):
        # H (1 + a1 s + a2 s^2 + a3 s^3) - b0 - b1 s = 0 with b0 known, unknowns b1, a1, a2, a3
        b1, a1, a2, a3 = _solve([-s, h * s, h * s ** 2, h * s ** 3], b0 - h, weight)
        weight = 1 / np.abs(h * (1 + a1 * s + a2 * s ** 2 + a3 * s ** 3))
    if a3 == 0:
        raise FitError("the fitted denominator is not of third order")
    roots = np.roots([a3, a2, a1, 1.0])
    if np.any(roots.real >= 0):
        raise FitError(f"the fitted front end has a pole in the right half-plane: {roots}")
    complex_roots = roots[np.abs(roots.imag) > 1e-9 * np.abs(roots)]
    if complex_roots.size:
        pair = complex_roots[:2]
        real = roots[np.abs(roots.imag) <= 1e-9 * np.abs(roots)]
    else:
        ordered = roots[np.argsort(np.abs(roots))]
        pair, real = ordered[:2], ordered[2:]
    if pair.size != 2 or real.size != 1:
        raise FitError(f"the fitted poles do not split into a pair and a real pole: {roots}")
    wp = SCALE * np.sqrt(abs(pair[0] * pair[1]))
    q = np.sqrt(abs(pair[0] * pair[1])) / -(pair[0] + pair[1]).real
    wr = SCALE * abs(real[0].real)
    if b0 == 0:
        raise FitError("the fitted gain is zero")
    wz = SCALE * b0 / b1 if b1 != 0 else np.inf
    fz = wz / (2 * np.pi)
    if not np.isfinite(fz) or abs(fz) > 1e15:
        fz = 1e15
    return FrontEnd(float(b0), float(fz), float(wp / (2 * np.pi)), float(q), float(wr / (2 * np.pi)))


def pole(frequency, response, fmin, fmax):
    """A / (1 + s/wp) fitted to the response between fmin and fmax, A its magnitude at fmin with
    the sign of its real part."""
    f, h = _band(frequency, response, fmin, fmax, 2)
    s = 2j * np.pi * f / SCALE
    a = np.copysign(abs(h[0]), h[0].real)
    weight = 1 / np.abs(h)
    for _ in range(ITERATIONS):
        # H (1 + tau s) - A = 0 with A known, unknown tau
        (tau,) = _solve([h * s], a - h, weight)
        weight = 1 / np.abs(h * (1 + tau * s))
    if tau <= 0:
        raise FitError(f"the fitted pole is not in the left half-plane (tau = {tau:.3g})")
    return Pole(float(a), float(SCALE / tau / (2 * np.pi)))


def misfit_db(model, frequency, response, fmin, fmax):
    """Largest magnitude error of a fitted form over the band, dB."""
    f, h = _band(frequency, response, fmin, fmax, 1)
    return float(np.max(np.abs(20 * np.log10(np.abs(model.response(f)) / np.abs(h)))))


def bandwidth_hz(frequency, response, reference_hz=10e6):
    """First frequency above reference_hz where |H| falls 3 dB below its value there, log-interpolated."""
    frequency = np.asarray(frequency, dtype=float)
    level = 20 * np.log10(np.abs(np.asarray(response, dtype=complex)))
    if not np.all(np.isfinite(level)) or frequency.size != level.size:
        raise FitError("the response holds a value that is not finite or is zero")
    start = int(np.searchsorted(frequency, reference_hz))
    if start >= frequency.size - 1:
        raise FitError("the sweep ends below the reference frequency")
    target = np.interp(np.log10(reference_hz), np.log10(frequency), level) - 3
    below = np.nonzero(level[start:] < target)[0]
    if below.size == 0:
        raise FitError("the response does not fall 3 dB within the sweep")
    k = start + below[0]
    x = (level[k - 1] - target) / (level[k - 1] - level[k])
    return float(10 ** (np.log10(frequency[k - 1]) + x * np.log10(frequency[k] / frequency[k - 1])))


def tanh_limit(swing, drive):
    """Limit L of a stage u = L tanh(A x / L) that reaches `swing` when A x = `drive`.

    A CML pair switches fully at an input of about sqrt(2) Vov, where a tanh of the same slope is
    still 6 % short of its limit; a stage driven by the full swing of the one before is set to
    reach its own full swing there. A stage whose drive cannot reach its swing (drive <= swing)
    keeps the swing as its limit.
    """
    if not (swing > 0 and drive > 0 and np.isfinite(swing) and np.isfinite(drive)):
        raise FitError(f"swing {swing} and drive {drive} must be positive and finite")
    if drive <= swing:
        return float(swing)
    low, high = swing, swing
    while high * np.tanh(drive / high) < swing:
        high *= 2
    for _ in range(100):                 # bisection to well below a part in 1e12
        middle = (low + high) / 2
        if middle * np.tanh(drive / middle) < swing:
            low = middle
        else:
            high = middle
    return float((low + high) / 2)


def noise_bandwidth_hz(model, fmax, points=200_000):
    """Integral of |H(f)/H(0)|^2 from 0 to fmax, trapezoidal on a uniform grid."""
    if not fmax > 0:
        raise FitError(f"upper frequency {fmax} is not positive")
    frequency = np.linspace(0.0, fmax, points)
    power = np.abs(model.response(frequency) / model.response(np.zeros(1))[0]) ** 2
    return float(np.sum((power[1:] + power[:-1]) / 2) * (frequency[1] - frequency[0]))
