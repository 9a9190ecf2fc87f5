"""Start-up figures: settling of the watched currents, their agreement with the operating point,
the time until the output offset is within bounds, and the supply current with EN low."""

import re
from pathlib import Path

import numpy as np

FAIL_US = 1000.0      # printed in place of a settling time when a current never reaches its op value


class StartupError(ValueError):
    """The waveforms cannot give a start-up figure."""


def read_values(path):
    """`name = value` lines, as ngspice's print writes them."""
    path = Path(path)
    if not path.is_file():
        raise StartupError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise StartupError(f"{path}:{number}: not a 'name = value' line")
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise StartupError(f"{path}:{number}: {match.group(2)} is not a number") from None
    if not values:
        raise StartupError(f"{path}: no values")
    return values


def read_required(path, names):
    """read_values, and each of `names` must be among them."""
    values = read_values(path)
    for name in names:
        if name not in values:
            raise StartupError(f"{Path(path).name} has no {name}")
    return values


def settle_time(time, value, start, end, tolerance):
    """Time after `start` of the last sample in [start, end] outside `tolerance` (relative) of the
    value at `end`."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    window = (time >= start) & (time <= end)
    if np.count_nonzero(window) < 2:
        raise StartupError("no samples between EN rising and the end of the enabled interval")
    final = np.interp(end, time, value)
    if final == 0:
        raise StartupError("a watched current ends at zero")
    outside = np.nonzero(np.abs(value[window] - final) > tolerance * abs(final))[0]
    if outside.size == 0:
        return 0.0, final
    return float(time[window][outside[-1]] - start), final


def bias_figure(time, watched, operating_point, start, end, tolerance=0.02):
    """Worst settling time of the watched currents in us, or FAIL_US with the names of those whose
    final value is more than `tolerance` from the operating point."""
    if not watched:
        raise StartupError("no watched currents")
    worst, wrong = 0.0, []
    for name, value in watched.items():
        if name not in operating_point:
            raise StartupError(f"no operating-point value for {name}")
        expected = operating_point[name]
        if expected == 0:
            raise StartupError(f"{name} is zero at the operating point")
        delay, final = settle_time(time, value, start, end, tolerance)
        if abs(final - expected) > tolerance * abs(expected):
            wrong.append(name)
        worst = max(worst, delay)
    if wrong:
        return FAIL_US, wrong
    return 1e6 * worst, []


def ready_time(time, offset, start, end, bound):
    """Time in us after `start` from which |offset| stays within `bound` until `end`."""
    time = np.asarray(time, dtype=float)
    offset = np.asarray(offset, dtype=float)
    window = (time >= start) & (time <= end)
    if np.count_nonzero(window) < 2:
        raise StartupError("no samples in the enabled interval")
    outside = np.nonzero(np.abs(offset[window]) > bound)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == np.count_nonzero(window) - 1:
        return FAIL_US
    return 1e6 * float(time[window][outside[-1]] - start)


def mean_over(time, value, start, end):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    window = (time >= start) & (time <= end)
    if np.count_nonzero(window) < 2:
        raise StartupError("no samples in the averaging window")
    return float(np.trapezoid(value[window], time[window]) / (time[window][-1] - time[window][0]))


def falls_below_half(time, value, supply, start):
    """Times after `start` that a logic output goes from above half the supply to below it,
    counting a start below half as one."""
    time = np.asarray(time, dtype=float)
    level = np.asarray(value, dtype=float) - np.asarray(supply, dtype=float) / 2
    window = time >= start
    if np.count_nonzero(window) < 2:
        raise StartupError("no samples after the supply is up")
    above = level[window] > 0
    return int(not above[0]) + int(np.count_nonzero(above[:-1] & ~above[1:]))
