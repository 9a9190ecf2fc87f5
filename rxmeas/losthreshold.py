"""LOS thresholds of the chain, input-referred, from the slow amplitude ramps of bench/los_ramp.sp
(make los-thresholds): the deassert level on the rising ramp, the assert level on the falling one,
and the table of both at every corner; then each level with the chain's noise at N2 (bench/noise_n2.sp,
rxmeas/noisen2.py) added in power, and the margins at both ends of the window with and without it.

The transient carries no noise. A PRBS or square signal of A pp has power (A/2)^2 and the detector
reads (A/2)^2 + sigma^2 with the chain's input-referred noise sigma at its rectifier, so a level A_th
found on a noiseless ramp is reached with noise at the input amplitude

    A_n = 2 sqrt((A_th/2)^2 - sigma^2).

When sigma >= A_th/2 the noise alone reads at or over the level: there is no input amplitude under
which the level is not reached, A_n is taken as 0, and the corner fails."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from rxmeas import lostime, noisen2, startup, wavefile

ASSERT_MAX = 1.2e-6       # every input at or under this must assert LOS
DEASSERT_MIN = 5e-6       # every input at or over this must deassert it
FOLDER = re.compile(r"(?P<corner>.+)_ramp_(?P<ramp>-?1(\.0)?)")
MARGIN_NOTE_DB = 0.5      # a margin with noise under this is reported in the table


class ThresholdError(ValueError):
    """A ramp run gives no single threshold."""


def level(time, env, los, vdd, ramp, lead):
    """The amplitude at which LOS crosses once after the ramp starts (`lead`): falling on a rising
    ramp (ramp > 0), rising on a falling one."""
    time = np.asarray(time, dtype=float)
    if time.size < 3 or not time[0] <= lead < time[-1]:
        raise ThresholdError("the waveform does not hold the ramp")
    wanted = -1 if ramp > 0 else 1
    high_at_lead = np.interp(lead, time, los) > np.interp(lead, time, vdd) / 2
    if high_at_lead != (wanted == -1):
        raise ThresholdError("LOS is on the wrong side when the ramp starts")
    when, direction = lostime.crossings(time, los, vdd)
    direction = direction[when > lead]
    when = when[when > lead]
    if when.size != 1 or direction[0] != wanted:
        raise ThresholdError(f"LOS crosses {when.size} times on the ramp; once, the right way, is decided")
    return float(np.interp(when[0], time, env))


def figures(folder):
    folder = Path(folder)
    time, columns = wavefile.read(folder / "los.dat")
    try:
        values = startup.read_values(folder / "ramp.txt")
    except startup.StartupError as error:
        raise ThresholdError(str(error)) from None
    if "ramp" not in values or values["ramp"] == 0:
        raise ThresholdError("ramp.txt gives no direction")
    lead = deck_lead(folder)
    found = level(time, wavefile.column(columns, "env", "los.dat"), wavefile.column(columns, "los", "los.dat"),
                  wavefile.column(columns, "vddl", "los.dat"), values["ramp"], lead)
    return ("deassert" if values["ramp"] > 0 else "assert"), found


def deck_lead(folder):
    """The ramp's start, from the include's parameter line in the run's deck."""
    deck = Path(folder) / "run.sp"
    if not deck.is_file():
        raise ThresholdError(f"{deck}: no such file")
    match = re.search(r"ramp_lead=(\S+)", deck.read_text())
    if not match:
        raise ThresholdError(f"{deck}: no ramp_lead")
    return float(match.group(1))


def corner_levels(run):
    """{corner: {"assert": A, "deassert": A}}; a run that gives no level is kept as its error text."""
    base = Path(run) / "spec" / "los_ramp"
    if not base.is_dir():
        raise ThresholdError(f"{base}: no such run folder")
    result = {}
    for folder in sorted(base.iterdir()):
        match = FOLDER.fullmatch(folder.name)
        if not folder.is_dir() or not match:
            continue
        kind = "deassert" if float(match["ramp"]) > 0 else "assert"
        try:
            found_kind, value = figures(folder)
            if found_kind != kind:
                raise ThresholdError(f"{folder.name} ran the other ramp")
        except (ThresholdError, wavefile.WaveError) as error:
            value = str(error)
        result.setdefault(match["corner"], {})[kind] = value
    if not result:
        raise ThresholdError(f"{base}: no ramp run")
    return result


def row(corner, levels):
    """One line of the table: levels in uA pp, hysteresis in dB and the verdict."""
    assert_level, deassert = levels.get("assert"), levels.get("deassert")
    cells, fine = [], True
    for value in (assert_level, deassert):
        if isinstance(value, float):
            cells.append(f"{value * 1e6:.2f}")
        else:
            cells.append("-")
            fine = False
    if fine:
        cells.append(f"{20 * math.log10(deassert / assert_level):.2f}")
        fine = assert_level > ASSERT_MAX and deassert < DEASSERT_MIN and deassert > assert_level
    else:
        cells.append("-")
    notes = [value for value in (assert_level, deassert) if isinstance(value, str)]
    verdict = "pass" if fine else "fail" + (f": {'; '.join(notes)}" if notes else "")
    return f"| {corner} | " + " | ".join(cells) + f" | {verdict} |"


def table(levels, command):
    lines = [
        "<!-- Generated by rxmeas/losthreshold.py (make los-thresholds) from the run below; do not edit. -->",
        "# LOS thresholds in the chain",
        "",
        "PRBS7 at 1 Gb/s about the 10 uA mean, its amplitude ramped at "
        "6 dB/us from 1.2 to 6.5 uA pp and back, transistors with the extracted TIA and the rest",
        "schematic. The deassert level is read on the rising ramp, the assert level on the falling one;",
        "the detector's lag moves each by about 0.2-0.3 dB, the deassert level up and the assert level",
        f"down. A corner passes when it asserts above {ASSERT_MAX * 1e6:g} uA pp and deasserts under "
        f"{DEASSERT_MIN * 1e6:g} uA pp.",
        "",
        f"Run: `{command}`",
        "",
        "| corner | assert (uA pp) | deassert (uA pp) | hysteresis (dB) | result |",
        "|---|---|---|---|---|",
    ]
    lines += [row(corner, found) for corner, found in levels.items()]
    return "\n".join(lines) + "\n"


def noisy_level(level, sigma):
    """The input amplitude (pp) at which a signal with noise of rms `sigma` added in power reads as a
    noiseless `level`: 2 sqrt((level/2)^2 - sigma^2), or 0.0 when the noise alone reaches the level."""
    if not level > 0 or not sigma >= 0:
        raise ThresholdError(f"a level of {level!r} and a noise of {sigma!r} give no noisy level")
    power = (level / 2) ** 2 - sigma ** 2
    return 2 * math.sqrt(power) if power > 0 else 0.0


def margins(assert_level, deassert):
    """(margin at ASSERT_MAX, margin at DEASSERT_MIN) in dB: the assert level over 1.2 uA pp and 5 uA
    pp over the deassert level; minus infinity where the noise alone reaches a level (0.0)."""
    low = 20 * math.log10(assert_level / ASSERT_MAX) if assert_level > 0 else -math.inf
    high = 20 * math.log10(DEASSERT_MIN / deassert) if deassert > 0 else -math.inf
    return low, high


def corner_noise(run):
    """{corner: input-referred rms in A} from the noise_n2 run at each corner; a corner whose files
    give no figure is kept as its error text."""
    base = Path(run) / "spec" / "noise_n2"
    if not base.is_dir():
        raise ThresholdError(f"{base}: no such run folder")
    result = {}
    for folder in sorted(base.iterdir()):
        if not folder.is_dir():
            continue
        try:
            result[folder.name] = noisen2.figures(folder)["sigma_in"]
        except (noisen2.NoiseError, wavefile.WaveError) as error:
            result[folder.name] = str(error)
    if not result:
        raise ThresholdError(f"{base}: no noise run")
    return result


def _db(value):
    return "noise alone" if value == -math.inf else f"{value:.2f}"


def noise_row(corner, levels, sigma):
    """One line of the table with noise: the rms, each level and each margin without and with the
    noise, and the verdict, which also needs both noisy margins positive."""
    assert_level, deassert = levels.get("assert"), levels.get("deassert")
    if not isinstance(sigma, float):
        reason = sigma if isinstance(sigma, str) else "no noise run at this corner"
        return f"| {corner} | - | - | - | - | - | - | - | - | - | fail: {reason} |"
    if not (isinstance(assert_level, float) and isinstance(deassert, float)):
        return f"| {corner} | {sigma * 1e6:.3f} | - | - | - | - | - | - | - | - | fail: no level from the ramps |"
    noisy = noisy_level(assert_level, sigma), noisy_level(deassert, sigma)
    clean_margins = margins(assert_level, deassert)
    noisy_margins = margins(*noisy)
    cells = [f"{sigma * 1e6:.3f}", f"{assert_level * 1e6:.2f}", f"{noisy[0] * 1e6:.2f}",
             f"{deassert * 1e6:.2f}", f"{noisy[1] * 1e6:.2f}", _db(clean_margins[0]), _db(noisy_margins[0]),
             _db(clean_margins[1]), _db(noisy_margins[1])]
    fine = min(clean_margins + noisy_margins) > 0 and deassert > assert_level and noisy[1] > noisy[0]
    if not fine:
        verdict = "fail"
    elif min(noisy_margins) < MARGIN_NOTE_DB:
        end = "1.2" if noisy_margins[0] <= noisy_margins[1] else "5"
        verdict = f"pass, {min(noisy_margins):.2f} dB with noise at {end} uA pp"
    else:
        verdict = "pass"
    return f"| {corner} | " + " | ".join(cells) + f" | {verdict} |"


def noise_table(levels, noise, command):
    lines = [
        "",
        "## With the chain's noise",
        "",
        "The transient carries no noise. The chain's noise at LA2's outputs, where the detector senses,",
        "comes from `.noise` (bench `noise_n2`, rxmeas/noisen2.py): the density at N2 weighted by the",
        "detector's own transfer to its rectifier, the band it sees, and referred to the input through the",
        "gain of a 1 Gb/s NRZ signal to the same point (sigma, uA rms). Added in power, a level A found",
        "without noise is reached with it at 2 sqrt((A/2)^2 - sigma^2); where sigma >= A/2 the noise alone",
        "reaches it. Margins: the assert level over 1.2 uA pp and 5 uA pp over the deassert level, in dB;",
        f"a margin with noise under {MARGIN_NOTE_DB:g} dB is named in the result.",
        "",
        f"Run: `{command}`",
        "",
        "| corner | sigma (uA rms) | assert (uA pp) | assert with noise | deassert (uA pp) | deassert with noise "
        "| margin at 1.2 uA pp (dB) | with noise | margin at 5 uA pp (dB) | with noise | result |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    lines += [noise_row(corner, found, noise.get(corner)) for corner, found in levels.items()]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", type=Path)
    parser.add_argument("--run", required=True, type=Path)
    parser.add_argument("--command", required=True)
    parser.add_argument("--noise-run", type=Path, help="the noise_n2 run at the same corners (required)")
    parser.add_argument("--noise-command", help="the command of that run (required)")
    args = parser.parse_args(argv)
    try:
        levels = corner_levels(args.run)
        if args.noise_run is None or not args.noise_command:
            raise ThresholdError("no noise run: --noise-run and --noise-command are required")
        noise = corner_noise(args.noise_run)
    except ThresholdError as error:
        print(f"losthreshold: {error}", file=sys.stderr)
        return 1
    args.output.write_text(table(levels, args.command) + noise_table(levels, noise, args.noise_command))
    print(f"losthreshold: {args.output}")
    unread = [corner for corner in levels if not isinstance(noise.get(corner), float)]
    if unread:
        print(f"losthreshold: no noise figure at {', '.join(unread)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
