"""Assert and deassert levels of the LOS block bench, from what bench/los_block.sp wrote in
$SIGNOFF_DIR: losramp.dat holds the input amplitude (env, volts pp differential), LOS and the
block's supply against time, while the amplitude ramps up and then down again.

LOS must start high, fall exactly once while the amplitude rises (deassert) and rise exactly once
while it falls (assert). Anything else is an undecided result: the script says why and prints
hyst_db = FAIL_DB, a hysteresis no row can pass, and no levels. A figure and not an exit code,
because signoff counts a run that gives no value as an error, not as a failed row, and a planted
fault that breaks the hysteresis must fail its row. A missing or garbled file, or an amplitude that
does not ramp, is a broken bench: the script exits 1."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from rxmeas import wavefile
from rxmeas.lostime import crossings

DATA = "losramp.dat"
FAIL_DB = -100.0      # hysteresis printed for an undecided result


class RampError(ValueError):
    """The waveforms are not those of the ramp bench."""


class Undecided(RampError):
    """LOS gives no single assert and deassert level."""


def levels(time, env, los, vdd):
    """(assert, deassert) amplitudes in the unit of env: LOS rising on the falling ramp, LOS
    falling on the rising ramp."""
    time = np.asarray(time, dtype=float)
    env = np.asarray(env, dtype=float)
    los = np.asarray(los, dtype=float)
    vdd = np.asarray(vdd, dtype=float)
    if not time.size == env.size == los.size == vdd.size or time.size < 3:
        raise RampError("too few samples or columns of unequal length")
    if np.any(env <= 0) or np.any(vdd <= 0):
        raise RampError("the amplitude and the supply must be positive")
    top = env.max()
    at_top = np.nonzero(env >= top * (1 - 1e-9))[0]
    peak = time[(at_top[0] + at_top[-1]) // 2]
    if not env[0] < top > env[-1]:
        raise RampError("the amplitude does not ramp up and down again")
    rising = time <= peak
    tolerance = 1e-6 * top      # the source's own rounding on the flat top
    if np.any(np.diff(env[rising]) < -tolerance) or np.any(np.diff(env[~rising]) > tolerance):
        raise RampError("the amplitude is not monotonic on each ramp")
    high = los > vdd / 2
    if not high[0] or high[at_top[0]:at_top[-1] + 1].any() or not high[-1]:
        raise Undecided("LOS is not high at the start, low at the top of the ramp and high at the end")
    when, direction = crossings(time, los, vdd)
    up = when <= peak
    if np.count_nonzero(up) != 1 or np.count_nonzero(~up) != 1:
        raise Undecided(f"LOS crosses {np.count_nonzero(up)} times on the rising ramp and "
                        f"{np.count_nonzero(~up)} times on the falling ramp; once each is decided")
    if direction[up][0] != -1 or direction[~up][0] != 1:
        raise Undecided("LOS moves the wrong way on a ramp")
    deassert = float(np.interp(when[up][0], time, env))
    assert_level = float(np.interp(when[~up][0], time, env))
    return assert_level, deassert


def figures(folder):
    return figures_from(*wavefile.read(Path(folder) / DATA))


def figures_from(time, columns):
    """The bench's figures from the columns env, los and vdd."""
    env = wavefile.column(columns, "env", DATA)
    los = wavefile.column(columns, "los", DATA)
    vdd = wavefile.column(columns, "vdd", DATA)
    assert_level, deassert = levels(time, env, los, vdd)
    return {
        "assert_mv": 1e3 * assert_level,
        "deassert_mv": 1e3 * deassert,
        "hyst_db": 20 * math.log10(deassert / assert_level),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise RampError("SIGNOFF_DIR is not set")
        values = figures(folder)
    except Undecided as error:
        print(f"losramp: undecided, hyst_db = {FAIL_DB:g}: {error}", file=sys.stderr)
        values = {"hyst_db": FAIL_DB}
    except (wavefile.WaveError, RampError) as error:
        print(f"losramp: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
