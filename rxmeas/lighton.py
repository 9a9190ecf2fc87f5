"""Light returning after dark (bench/los_light_on.sp): the time until LOS falls for good and the time
until the data are right for good, from what the deck wrote in $SIGNOFF_DIR: lighton.dat (LOS, VDD
and the differential output against time) and event.txt (t_event, t_bit).

The transmitted bits are PRBS7 from its all-ones state, bit k from t_event + k * t_bit
(bench/prbs7_unit.inc, switched on by bench/los_light_on.inc). The sampling phase is the eye centre
that rxmeas/eye.py finds on the last SETTLED_BITS bits of the record; every bit is then sampled at
that phase and compared with the one sent.

Figures:
  los_fall_us    from the light coming on to the last fall of LOS through half the supply, LOS low
                 from there to the end; FAIL_US when LOS is low in the dark or high at the end
  los_rises      rising LOS edges after its first fall
  error_free_us  from the light coming on to the start of the first bit from which every bit is right
                 through the end of the record; FAIL_US when the settled part itself has errors
                 (a settled part without an eye, such as an inverted output, is an error: exit 1)
  errors_after   wrong bits after that point: 0 by definition, or those of the settled part on a fail
  clean_us       the record after that point over which the bits were compared; 0 on a fail
"""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rxmeas import eye, lospattern, lostime, startup, wavefile

FAIL_US = 1000.0        # printed in place of a time that the record does not show
SETTLED_BITS = 254      # two PRBS7 periods at the end of the record, where the eye centre is found
MAX_DELAY_UI = 6        # the chain's delay is searched over this many bit periods


class LightOnError(ValueError):
    """The deck's output cannot give a light-on figure."""


@dataclass
class LightOn:
    los_fall_us: float
    los_rises: int
    error_free_us: float
    errors_after: int
    clean_us: float
    delay: float            # sampling instant after each bit's start, seconds
    bits: int               # bits compared
    ones_min: float = 0.0   # lowest one and highest zero of the settled part at that instant, volts
    zeros_max: float = 0.0


def los_figures(time, los, vdd, t_event):
    """(los_fall_us, los_rises): the last fall of LOS after the event with LOS low from there on, and
    the rises after the first fall; FAIL_US when LOS is not high at the event or not low at the end."""
    high_at_event = np.interp(t_event, time, los) > np.interp(t_event, time, vdd) / 2
    low_at_end = los[-1] < vdd[-1] / 2
    when, direction = lostime.crossings(time, los, vdd)
    after = when > t_event
    when, direction = when[after], direction[after]
    falls = np.nonzero(direction == -1)[0]
    rises = int(np.count_nonzero(direction[falls[0]:] == 1)) if falls.size else 0
    if not high_at_event or not low_at_end or falls.size == 0:
        return FAIL_US, rises
    return 1e6 * (when[falls[-1]] - t_event), rises


def sent_bits(count):
    return np.asarray(lospattern.bits(count), dtype=int)


def measure(time, los, vdd, outd, t_event, t_bit):
    time = np.asarray(time, dtype=float)
    los = np.asarray(los, dtype=float)
    vdd = np.asarray(vdd, dtype=float)
    outd = np.asarray(outd, dtype=float)
    if time.size < 2 or not (time.size == los.size == vdd.size == outd.size):
        raise LightOnError("the waveform has no samples or unequal columns")
    if not t_bit > 0:
        raise LightOnError(f"bit period {t_bit:g} s is not positive")
    if not time[0] <= t_event < time[-1]:
        raise LightOnError("the waveform does not hold the light coming on")
    count = int(np.floor((time[-1] - t_event) / t_bit)) - MAX_DELAY_UI
    if count < 2 * SETTLED_BITS:
        raise LightOnError(f"the record holds {max(count, 0)} bits after the light comes on, "
                           f"fewer than {2 * SETTLED_BITS}")
    los_fall_us, los_rises = los_figures(time, los, vdd, t_event)
    bits = sent_bits(count)
    first = count - SETTLED_BITS
    try:
        settled = eye.measure(time, outd, bits, t_bit, t_event, first, max_delay_ui=MAX_DELAY_UI)
    except eye.EyeError as error:
        raise LightOnError(f"no eye on the settled part of the record: {error}") from None
    when = t_event + np.arange(count) * t_bit + settled.delay
    sample = np.interp(when, time, outd)
    wrong = (sample > 0) != (bits == 1)
    levels = (float(sample[first:][bits[first:] == 1].min()), float(sample[first:][bits[first:] == 0].max()))
    if wrong[first:].any():
        return LightOn(los_fall_us, los_rises, FAIL_US, int(np.count_nonzero(wrong[first:])), 0.0,
                       settled.delay, count, *levels)
    wrong_index = np.nonzero(wrong)[0]
    clean_from = int(wrong_index[-1]) + 1 if wrong_index.size else 0
    return LightOn(los_fall_us, los_rises, 1e6 * clean_from * t_bit, 0,
                   1e6 * (count - clean_from) * t_bit, settled.delay, count, *levels)


def measured(folder):
    folder = Path(folder)
    time, columns = wavefile.read(folder / "lighton.dat")
    los = wavefile.column(columns, "los", "lighton.dat")
    vdd = wavefile.column(columns, "vddl", "lighton.dat")
    outd = wavefile.column(columns, "outd", "lighton.dat")
    try:
        values = startup.read_required(folder / "event.txt", ("t_event", "t_bit"))
    except startup.StartupError as error:
        raise LightOnError(str(error)) from None
    return measure(time, los, vdd, outd, values["t_event"], values["t_bit"])


def figures(folder):
    return as_figures(measured(folder))


def as_figures(result):
    return {
        "los_fall_us": result.los_fall_us,
        "los_rises": result.los_rises,
        "error_free_us": result.error_free_us,
        "errors_after": result.errors_after,
        "clean_us": result.clean_us,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.parse_args(argv)
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise LightOnError("SIGNOFF_DIR is not set")
        result = figures(folder)
    except (LightOnError, wavefile.WaveError, eye.EyeError) as error:
        print(f"lighton: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
