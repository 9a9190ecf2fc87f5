"""The table of the light-on deck (make light-on): each corner's LOS fall time and error-free time,
read again from each run's own files by rxmeas/lighton.py, and the cause of the error-free time as
the run's waveforms show it, failures too."""

import argparse
import sys
from pathlib import Path

import numpy as np

from rxmeas import eye, lighton, startup, wavefile

BENCH = "los_light_on"
PERIOD_BITS = 127       # the TIA outputs' mean is taken over one PRBS7 period


class TableError(ValueError):
    """A run folder holds no corner of the light-on deck."""


def running_mean(time, value, span):
    """Mean of `value` over the `span` before each sample (trapezoidal), NaN where the span reaches
    before the record."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    integral = np.concatenate([[0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)])
    earlier = np.interp(time - span, time, integral)
    mean = (integral - earlier) / span
    mean[time - span < time[0]] = np.nan
    return mean


def cause(time, tiad, acq, vdd, t_event, t_bit, error_free_us):
    """One line on what sets the error-free time, from the TIA outputs' difference averaged over a
    PRBS7 period (the mean photocurrent's offset there, which the offset loop takes away), its signal
    half swing at the end of the record, and ACQ (the loop's fast-acquisition flag)."""
    time = np.asarray(time, dtype=float)
    tiad = np.asarray(tiad, dtype=float)
    after = time >= t_event
    acq_low = bool(np.any(np.asarray(acq)[after] < np.asarray(vdd)[after] / 2))
    path = ("ACQ fell, so the loop's fast-acquisition path took part" if acq_low else
            "ACQ stayed high, so the loop's fast-acquisition path stayed off and its main path through R_f "
            "alone took the offset")
    span = PERIOD_BITS * t_bit
    mean = running_mean(time, tiad, span)
    valid = after & np.isfinite(mean)
    if not valid.any():
        raise TableError("the record is shorter than one PRBS7 period after the light comes on")
    step = float(mean[valid][np.argmax(np.abs(mean[valid]))])
    end = float(mean[valid][-1])
    tail = time >= time[-1] - span
    half = float(np.percentile(tiad[tail], 98) - np.percentile(tiad[tail], 2)) / 2
    where = ("so the zeros sat at the decision threshold" if abs(abs(step) - half) <= 0.1 * half else
             f"{100 * abs(step) / half:.0f} % of it")
    text = (f"the mean photocurrent put the TIA outputs {1e3 * step:.1f} mV apart (mean over a PRBS7 period) "
            f"against a {1e3 * half:.1f} mV signal half swing, {where}; {path}")
    if error_free_us == lighton.FAIL_US:
        return text + f"; {1e3 * end:.1f} mV was left at the end and the data never became error-free in the record"
    if error_free_us == 0.0:
        return text + "; no bit was wrong from the first"
    at = t_event + 1e-6 * error_free_us
    if at < t_event + span:
        return text + "; the errors stopped within the first PRBS7 period, before a period's mean is defined"
    left = float(np.interp(at, time[valid], mean[valid]))
    rate = (left - end) / (time[-1] - at) * 1e-6 if time[-1] > at else float("nan")
    return text + (f"; the zeros were right for good once the loop had taken {1e3 * (step - left):.1f} mV "
                   f"({100 * (step - left) / step:.0f} %) of it, and it was still {1e3 * end:.1f} mV at the end "
                   f"of the record, falling by {1e3 * rate:.1f} mV/us")


def corner_point(folder):
    """Figures and cause of one corner's run, or the reason it gives none."""
    point = {"corner": folder.name}
    try:
        result = lighton.measured(folder)
        figures = lighton.as_figures(result)
        time, columns = wavefile.read(folder / "lighton.dat")
        values = startup.read_values(folder / "event.txt")
        reason = cause(time, wavefile.column(columns, "tiad", "lighton.dat"),
                       wavefile.column(columns, "acq", "lighton.dat"),
                       wavefile.column(columns, "vddl", "lighton.dat"),
                       values["t_event"], values["t_bit"], figures["error_free_us"])
    except (lighton.LightOnError, wavefile.WaveError, eye.EyeError, startup.StartupError, TableError,
            KeyError) as error:
        point.update(figures=None, reason="", note=str(error))
    else:
        point.update(figures=figures, reason=reason, note="",
                     levels=(1e3 * result.ones_min, 1e3 * result.zeros_max))
    return point


def points_of(run):
    """One point for every corner folder of the bench under `run`/spec; none when it has none."""
    folder = Path(run) / "spec" / BENCH
    if not folder.is_dir():
        return []
    return [corner_point(corner) for corner in sorted(folder.iterdir()) if corner.is_dir()]


def passes(point):
    figures = point["figures"]
    return (figures is not None and figures["los_fall_us"] != lighton.FAIL_US and figures["los_rises"] == 0
            and figures["error_free_us"] != lighton.FAIL_US and figures["errors_after"] == 0)


def table(points, command, expected=()):
    lines = [
        "<!-- Generated by rxmeas/lighttable.py (make light-on) from the run below; do not edit. -->",
        "# Light returning after dark",
        "",
        "bench/los_light_on.sp: the chain from its dark operating point (no photocurrent, EN high, the",
        "offset loop settled in the dark), then PRBS7 at 1 Gb/s, 20 uA pp about the 10 uA mean, mean and",
        "modulation at once. The extracted TIA, LA stages, buffer and bias with the schematic offset loop,",
        "detector and rate selector; no mismatch. LOS fall: from the light coming on to LOS falling through",
        "half the supply for good. Error-free: from the light coming on to the first transmitted bit from",
        "which every bit, sampled at the eye centre of the record's last two PRBS7 periods, is right through",
        "the end of the record; clean record: the part after it. The decision is the sign of the",
        "differential output, so the last column gives the margins the settled part leaves at that phase.",
        "The cause is read from the same run's TIA outputs and ACQ by rxmeas/lighttable.py.",
        "",
        "Run:",
        "",
        f"- `{command}`",
        "",
        "| corner | LOS fall (us) | LOS rises | error-free (us) | errors after | clean record (us) | "
        "settled lowest one / highest zero (mV) | result |",
        "|---|---|---|---|---|---|---|---|",
    ]
    seen = {point["corner"] for point in points}
    rows = list(points) + [{"corner": corner, "figures": None, "reason": "", "note": "no run folder"}
                           for corner in expected if corner not in seen]
    for point in rows:
        figures = point["figures"]
        if figures is None:
            lines.append(f"| {point['corner']} | - | - | - | - | - | - | fail: {point['note']} |")
            continue

        def time(value):
            return "fail" if value == lighton.FAIL_US else f"{value:.3f}"

        lines.append(f"| {point['corner']} | {time(figures['los_fall_us'])} | {figures['los_rises']:g} | "
                     f"{time(figures['error_free_us'])} | {figures['errors_after']:g} | "
                     f"{figures['clean_us']:.3f} | {point['levels'][0]:.0f} / {point['levels'][1]:.0f} | "
                     f"{'pass' if passes(point) else 'fail'} |")
    lines += ["", "Cause of the error-free time:", ""]
    for point in rows:
        reason = point["reason"] or f"no result ({point['note']})"
        lines.append(f"- {point['corner']}: {reason}.")
    failed = [point for point in rows if not passes(point)]
    lines += ["", f"{len(rows) - len(failed)} of {len(rows)} corners pass."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", type=Path)
    parser.add_argument("--run", required=True, type=Path)
    parser.add_argument("--command", required=True)
    parser.add_argument("--corners", default="", help="comma-separated corners the run was asked for")
    args = parser.parse_args(argv)
    points = points_of(args.run)
    expected = [corner for corner in args.corners.split(",") if corner]
    if not points and not expected:
        print(f"lighttable: {args.run}: no corner of {BENCH}", file=sys.stderr)
        return 1
    args.output.write_text(table(points, args.command, expected))
    print(f"lighttable: {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
