"""Loop gain from a double-injection probe, and its margins."""

from dataclasses import dataclass

import numpy as np

FAIL_DEG = -180.0


class LoopError(ValueError):
    """The sweep cannot give a loop-gain figure."""


@dataclass
class Margins:
    t0_db: float    # 20 log10 |T(0)|, negative of that when T(0) is not positive
    pm_deg: float   # -180 when T(0) is not positive or |T| never falls through 1
    fc_hz: float    # 0 when there is no crossover
    gm_db: float    # at the -180 degree phase; bound at the top of the sweep when never reached


def double_injection(tv, ti):
    """Loop gain from a voltage-injection ratio Tv and a current-injection ratio Ti.

    Tv = -v_driver / v_load with a series voltage source, Ti = -i_driver / i_load with a shunt current
    source; T = (Tv Ti - 1) / (Tv + Ti + 2) holds for any driver and load impedance.
    """
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    return (tv * ti - 1) / (tv + ti + 2)


def margins(frequency, loop_gain):
    """Margins of T(jf) sampled from near DC upwards; the phase is unwrapped from the first point."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(loop_gain, dtype=complex)
    if frequency.size < 3 or frequency.size != gain.size:
        raise LoopError("loop gain needs at least three points and one per frequency")
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(gain)):
        raise LoopError("frequencies must increase and the loop gain be finite")
    magnitude = np.abs(gain)
    t0 = gain[0].real
    t0_db = 20 * np.log10(magnitude[0]) * (1 if t0 > 0 else -1)
    if t0 <= 0:
        return Margins(t0_db, FAIL_DEG, 0.0, -20 * np.log10(magnitude[0]))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.round(phase[0] / 360)
    logf = np.log10(frequency)
    pm, fc = FAIL_DEG, 0.0
    below = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if magnitude[0] >= 1 and below.size:
        k = below[0]
        x = np.log10(magnitude[k]) / (np.log10(magnitude[k]) - np.log10(magnitude[k + 1]))
        fc = 10 ** (logf[k] + x * (logf[k + 1] - logf[k]))
        pm = 180 + phase[k] + x * (phase[k + 1] - phase[k])
    past = np.nonzero((phase[:-1] > -180) & (phase[1:] <= -180))[0]
    if past.size:
        k = past[0]
        x = (phase[k] + 180) / (phase[k] - phase[k + 1])
        level = np.log10(magnitude[k]) + x * (np.log10(magnitude[k + 1]) - np.log10(magnitude[k]))
        gm = -20 * level
    else:
        gm = -20 * np.log10(magnitude[-1])
    return Margins(float(t0_db), float(pm), float(fc), float(gm))
