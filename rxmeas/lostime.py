"""Assert and deassert times of LOS in a chain event deck, from what the deck wrote in $SIGNOFF_DIR:
los.dat (LOS and VDD against time) and event.txt (t_event, t_window)."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from rxmeas import startup, wavefile

FAIL_US = 1000.0      # printed when LOS is not where it must be at the event or does not move in time


class LosError(ValueError):
    """The deck's output cannot give a LOS time."""


def crossings(time, los, vdd):
    """Times where LOS crosses half the supply, each with its direction (+1 rising, -1 falling)."""
    time = np.asarray(time, dtype=float)
    level = np.asarray(los, dtype=float) - np.asarray(vdd, dtype=float) / 2
    above = level > 0
    index = np.nonzero(above[:-1] != above[1:])[0]
    fraction = level[index] / (level[index] - level[index + 1])
    when = time[index] + fraction * (time[index + 1] - time[index])
    direction = np.where(above[index + 1], 1, -1)
    return when, direction


def event_figures(kind, time, los, vdd, t_event, window):
    """The event's time in us (FAIL_US when LOS starts on the wrong side or does not move within the
    window) and the number of edges back the other way after it."""
    time = np.asarray(time, dtype=float)
    if time.size < 2 or not time[0] <= t_event < time[-1]:
        raise LosError("the waveform does not hold the event")
    if time[-1] < t_event + window * 0.999:
        raise LosError("the waveform stops before the end of the window")
    high_at_event = np.interp(t_event, time, los) > np.interp(t_event, time, vdd) / 2
    wanted = {"deassert": -1, "assert": 1}[kind]
    when, direction = crossings(time, los, vdd)
    after = when > t_event
    when, direction = when[after], direction[after]
    if high_at_event != (wanted == -1) or when.size == 0 or direction[0] != wanted:
        return FAIL_US, int(np.count_nonzero(direction == -wanted))
    if when[0] - t_event > window:
        return FAIL_US, 0
    back = int(np.count_nonzero(direction[1:] == -wanted))
    return 1e6 * (when[0] - t_event), back


def figures(folder, kind):
    folder = Path(folder)
    time, columns = wavefile.read(folder / "los.dat")
    los = wavefile.column(columns, "los", "los.dat")
    vdd = wavefile.column(columns, "vddl", "los.dat")
    try:
        values = startup.read_required(folder / "event.txt", ("t_event", "t_window"))
    except startup.StartupError as error:
        raise LosError(str(error)) from None
    time_us, back = event_figures(kind, time, los, vdd, values["t_event"], values["t_window"])
    name = {"deassert": ("deassert_us", "rises"), "assert": ("assert_us", "falls")}[kind]
    return {name[0]: time_us, name[1]: back}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["deassert", "assert"])
    args = parser.parse_args(argv)
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise LosError("SIGNOFF_DIR is not set")
        result = figures(folder, args.kind)
    except (LosError, wavefile.WaveError) as error:
        print(f"lostime: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
