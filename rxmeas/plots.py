"""The datasheet's curves, each drawn from the output folder of one `signoff sim` run."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

from rxmeas import eye, pattern, wavefile

LOCKED = ("tt", "ss_hot", "ss_cold", "ff_cold")
SOURCE = "extracted TIA, rest schematic"
COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:purple", "ff_cold": "tab:green"}
FIGURE = re.compile(r"\s*([A-Za-z_][A-Za-z_0-9]*)\s*=\s*(\S+)\s*")


class PlotError(ValueError):
    """A run's output cannot give its curve."""


# READING A RUN

def read_values(path):
    """Rows of a run's spec/values.csv as (row, where, value, unit)."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        needed = {"row", "where", "value", "unit"}
        if reader.fieldnames is None or not needed <= set(reader.fieldnames):
            raise PlotError(f"{path}: header lacks {', '.join(sorted(needed))}")
        rows = []
        for number, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise PlotError(f"{path}:{number}: value {record['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise PlotError(f"{path}:{number}: value not finite")
            rows.append((record["row"], record["where"], value, record["unit"]))
    if not rows:
        raise PlotError(f"{path}: no rows")
    return rows


def row_values(rows, name):
    """{where: value} of one row; the row must be there."""
    found = {where: value for row, where, value, _ in rows if row == name}
    if not found:
        raise PlotError(f"no row {name} in the run's values")
    return found


def read_figures(folder, names):
    """The figures `name = number` that a run's deck and post script printed."""
    folder = Path(folder)
    figures = {}
    for log in ("run.log", "post.log"):
        path = folder / log
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.fullmatch(line)
            if not match:
                continue
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise PlotError(f"{folder}: no figure {', '.join(missing)}")
    return {name: figures[name] for name in names}


def corner_folders(run, bench, corners=LOCKED):
    """The run folder of each corner of a bench; every corner must be there."""
    base = Path(run) / "spec" / bench
    folders = {}
    for corner in corners:
        folder = base / corner
        if not folder.is_dir():
            raise PlotError(f"{folder}: no such run folder")
        folders[corner] = folder
    return folders


def single_folder(run, bench):
    """The one run folder of a bench run at one corner and one parameter point."""
    base = Path(run) / "spec" / bench
    folders = sorted(path for path in base.glob("*") if path.is_dir()) if base.is_dir() else []
    if len(folders) != 1:
        raise PlotError(f"{base}: expected one run folder, found {len(folders)}")
    return folders[0]


# ARITHMETIC

def input_density(f_noise, onoise, f_z, zt):
    """Input-referred noise density onoise/|Z_T|, with |Z_T| interpolated in log-log at f_noise."""
    f_noise = np.asarray(f_noise, dtype=float)
    onoise = np.asarray(onoise, dtype=float)
    f_z = np.asarray(f_z, dtype=float)
    magnitude = np.abs(np.asarray(zt, dtype=complex))
    if f_noise.size < 2 or f_noise.size != onoise.size or f_z.size < 2 or f_z.size != magnitude.size:
        raise PlotError("the noise and transimpedance curves need two or more points each")
    if np.any(magnitude <= 0) or np.any(onoise < 0) or np.any(f_noise <= 0) or np.any(f_z <= 0):
        raise PlotError("a frequency, a noise density or |Z_T| is not positive")
    slack = 1e-4
    if f_noise[0] < f_z[0] * (1 - slack) or f_noise[-1] > f_z[-1] * (1 + slack):
        raise PlotError("the transimpedance curve does not cover the noise frequencies")
    log_z = np.interp(np.log(f_noise), np.log(f_z), np.log(magnitude))
    return onoise / np.exp(log_z)


def check_density(density, inoise, tolerance=0.02):
    """Fails where the density differs from the simulator's own input noise by more than tolerance."""
    density = np.asarray(density, dtype=float)
    inoise = np.asarray(inoise, dtype=float)
    if density.size != inoise.size or np.any(inoise <= 0):
        raise PlotError("the simulator's input noise has another length or a point that is not positive")
    worst = float(np.max(np.abs(density / inoise - 1)))
    if worst > tolerance:
        raise PlotError(f"onoise/|Z_T| differs from the simulator's input noise by {100 * worst:.2g} %")
    return worst


def rms_over(frequency, density, f_low, f_high):
    """rms of a density integrated from f_low to f_high (trapezoids in density squared)."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    keep = (frequency >= f_low) & (frequency <= f_high)
    if np.count_nonzero(keep) < 2:
        raise PlotError("fewer than two points in the band")
    return float(np.sqrt(np.trapezoid(density[keep] ** 2, frequency[keep])))


MIDBAND = 10e6


def zt_at(frequency, zt, at):
    """|Z_T| at one frequency, interpolated in log-log."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(zt, dtype=complex))
    if not frequency[0] <= at <= frequency[-1] or np.any(magnitude <= 0):
        raise PlotError(f"the transimpedance curve does not reach {at:g} Hz or has a zero")
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(magnitude))))


def check_rms(from_curves, from_row, tolerance=0.01):
    """Fails when the curves' integrated noise is not the figure of the run's noise row."""
    if from_row <= 0 or abs(from_curves / from_row - 1) > tolerance:
        raise PlotError(f"the curves integrate to {1e6 * from_curves:.4g} uA against the row's "
                        f"{1e6 * from_row:.4g} uA")
    return from_curves


def opening_mv(result):
    return 1e3 * result.opening


def worst_eye(figures):
    """Corner of the smallest vertical opening in mV; on equal openings, the larger DJ.

    figures: {corner: (opening_mv, dj_ui)}.
    """
    if not figures:
        raise PlotError("no eye to compare")
    return min(figures, key=lambda corner: (figures[corner][0], -figures[corner][1]))


def offset_statistics(values):
    """Mean, sigma (n - 1) and the larger of |mean - 3 sigma| and |mean + 3 sigma| of the samples."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise PlotError("fewer than two offset samples")
    mean = float(values.mean())
    sigma = float(values.std(ddof=1))
    return mean, sigma, max(abs(mean - 3 * sigma), abs(mean + 3 * sigma))


# DRAWING

def figure(width=6.0, height=3.5):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt.subplots(figsize=(width, height), dpi=100)


def caption(fig, command, corner_text):
    text = f"{command}\n{corner_text}; {SOURCE}"
    fig.text(0.01, 0.01, text, fontsize=6, va="bottom", ha="left", family="monospace")
    return text.count("\n") + 1


def save(fig, png, command, lines=2):
    height = fig.get_size_inches()[1]
    fig.tight_layout(rect=(0, min(0.4, (lines * 7.5 / 72 + 0.08) / height), 1, 1))
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png, metadata={"Software": "rxmeas/plots.py (make plots)",
                               "Description": f"Generated by rxmeas/plots.py from the run: {command}"})
    print(png)


def plain_log_axis(axis):
    from matplotlib.ticker import FormatStrFormatter
    axis.yaxis.set_major_formatter(FormatStrFormatter("%g"))
    axis.yaxis.set_minor_formatter(FormatStrFormatter("%g"))


def eye_of(folder, rate_name="1g00"):
    unit = 1.0 / pattern.RATES[rate_name]
    time, columns = wavefile.read(Path(folder) / "eye.dat")
    value = np.array(wavefile.column(columns, "outd", str(Path(folder) / "eye.dat")))
    time = np.array(time)
    result = eye.measure(time, value, pattern.bits(), unit, pattern.START, pattern.PREAMBLE)
    return time, value, result


def draw_eye(axes, time, value, result, title, rate_name="1g00"):
    unit = 1.0 / pattern.RATES[rate_name]
    origin = pattern.START + pattern.PREAMBLE * unit + result.delay - unit
    for trace in range(len(pattern.bits()) - pattern.PREAMBLE - 1):
        begin = origin + trace * unit
        keep = (time >= begin) & (time <= begin + 2 * unit)
        axes.plot(1e12 * (time[keep] - begin), 1e3 * value[keep], color="tab:blue",
                  linewidth=0.4, alpha=0.5)
    axes.set_xlabel("time (ps)", fontsize=8)
    axes.set_ylabel("OUTP - OUTN (mV)", fontsize=8)
    axes.set_title(title, fontsize=8)
    axes.tick_params(which="both", labelsize=7)
    axes.grid(True, linewidth=0.3)


def eye_title(label, result):
    return (f"{label}: {opening_mv(result):.0f} mV ({result.opening_pct:.1f} %), "
            f"DJ {result.dj_ui:.4f} UI, {result.errors} errors")


def plot_eye(run, png, command):
    folders = corner_folders(run, "eye")
    eyes = {corner: eye_of(folder) for corner, folder in folders.items()}
    figures = {corner: (opening_mv(result), result.dj_ui) for corner, (_, _, result) in eyes.items()}
    for corner in LOCKED:
        opening, dj = figures[corner]
        print(f"{corner}: opening {opening:.1f} mV ({eyes[corner][2].opening_pct:.2f} %), "
              f"DJ {dj:.4f} UI, errors {eyes[corner][2].errors}")
    worst = worst_eye({corner: figures[corner] for corner in LOCKED if corner != "tt"})
    print(f"worst corner by opening in mV: {worst}")
    fig, axes = figure(8.0, 3.5)
    fig.delaxes(axes)
    top = 1e3 * max(np.max(np.abs(eyes[corner][1])) for corner in ("tt", worst)) * 1.1
    for index, corner in enumerate(("tt", worst)):
        axis = fig.add_subplot(1, 2, index + 1)
        time, value, result = eyes[corner]
        draw_eye(axis, time, value, result, eye_title(corner, result))
        axis.set_ylim(-top, top)
    fig.suptitle(f"PRBS7 at 1 Gb/s, 20 uA pp: tt and {worst}, the corner of the smallest opening in mV",
                 fontsize=9)
    save(fig, png, command, caption(fig, command, f"corners tt and {worst}"))


def plot_levels(runs, labels, png, commands):
    if len(runs) != len(labels) or len(runs) != len(commands):
        raise PlotError("each run needs its label and its command")
    fig, axes = figure(8.0, 3.7)
    fig.delaxes(axes)
    for index, (run, label) in enumerate(zip(runs, labels)):
        axis = fig.add_subplot(1, len(runs), index + 1)
        time, value, result = eye_of(single_folder(run, "eye_levels"))
        print(f"{label}: opening {opening_mv(result):.2f} mV ({result.opening_pct:.1f} %), "
              f"swing {1e3 * result.swing:.1f} mV, DJ {result.dj_ui:.4f} UI, errors {result.errors}")
        draw_eye(axis, time, value, result, eye_title(label, result))
    fig.suptitle("PRBS7 at 1 Gb/s below limiting, 10 uA mean photocurrent", fontsize=9)
    save(fig, png, "; ".join(commands), caption(fig, "\n".join(commands), "corner tt"))


def plot_ac(run, png, command):
    folders = corner_folders(run, "ac")
    rows = read_values(Path(run) / "spec" / "values.csv")
    zmid = row_values(rows, "transimpedance")
    bandwidth = row_values(rows, "bandwidth")
    fig, axes = figure()
    for corner, folder in folders.items():
        frequency, columns = wavefile.read(folder / "ac.dat", complex_data=True)
        zt = np.array(wavefile.column(columns, "zt", str(folder / "ac.dat")))
        if corner not in zmid or corner not in bandwidth:
            raise PlotError(f"the run's values have no transimpedance or bandwidth at {corner}")
        axes.semilogx(frequency, 20 * np.log10(np.abs(zt)), color=COLOURS[corner], linewidth=1,
                      label=f"{corner}: {zmid[corner]:.1f} dBohm, {bandwidth[corner]:.0f} MHz")
    axes.axhline(80, color="black", linewidth=0.6, linestyle="--")
    axes.axvline(700e6, color="black", linewidth=0.6, linestyle=":")
    axes.text(1.5e3, 81, "80 dBohm", fontsize=7)
    axes.text(720e6, 62, "700 MHz", fontsize=7)
    axes.set_ylim(60, 118)
    axes.set_xlabel("frequency (Hz)", fontsize=8)
    axes.set_ylabel("|Z_T| (dBohm)", fontsize=8)
    axes.set_title("Chain transimpedance with the photodiode model, 10 uA mean", fontsize=9)
    axes.tick_params(which="both", labelsize=7)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower center")
    save(fig, png, command, caption(fig, command, "corners " + ", ".join(LOCKED)))


def plot_noise(run, png, command):
    folders = corner_folders(run, "noise")
    rows = read_values(Path(run) / "spec" / "values.csv")
    irn = row_values(rows, "noise")
    fig, axes = figure()
    for corner, folder in folders.items():
        f_noise, noise = wavefile.read(folder / "onoise.dat")
        f_z, zcols = wavefile.read(folder / "zt.dat", complex_data=True)
        density = input_density(f_noise, wavefile.column(noise, "onoise_spectrum", "onoise.dat"),
                                f_z, wavefile.column(zcols, "zt", "zt.dat"))
        check_density(density, wavefile.column(noise, "inoise_spectrum", "onoise.dat"))
        if corner not in irn:
            raise PlotError(f"the run's values have no noise at {corner}")
        midband = zt_at(f_z, wavefile.column(zcols, "zt", "zt.dat"), MIDBAND)
        check_rms(rms_over(f_noise, noise["onoise_spectrum"], f_noise[0], f_noise[-1]) / midband,
                  1e-6 * irn[corner])
        axes.loglog(f_noise, 1e12 * density, color=COLOURS[corner], linewidth=1,
                    label=f"{corner}: {irn[corner]:.3f} uA rms to 3 GHz")
    axes.set_xlabel("frequency (Hz)", fontsize=8)
    axes.set_ylabel("input-referred noise (pA/sqrt(Hz))", fontsize=8)
    plain_log_axis(axes)
    axes.set_title("Input-referred noise density, onoise / |Z_T|", fontsize=9)
    axes.tick_params(which="both", labelsize=7)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper center")
    save(fig, png, command, caption(fig, command, "corners " + ", ".join(LOCKED)))


def offset_samples(run):
    """vos_mv of every sample folder of the offset bench."""
    base = Path(run) / "spec" / "offset"
    folders = {}
    for folder in (base.glob("*") if base.is_dir() else []):
        match = re.fullmatch(r"tt_sample_(\d+)", folder.name)
        if match and folder.is_dir():
            folders[int(match.group(1))] = folder
    if not folders:
        raise PlotError(f"{base}: no sample folders at tt")
    return {number: read_figures(folders[number], ["vos_mv"])["vos_mv"] for number in sorted(folders)}


def plot_offset(run, png, command, count=30):
    samples = offset_samples(run)
    if len(samples) != count:
        raise PlotError(f"expected {count} offset samples, found {len(samples)}")
    values = np.array(list(samples.values()))
    mean, sigma, bound = offset_statistics(values)
    fig, axes = figure()
    axes.plot(list(samples), values, "o", color="tab:blue", markersize=3)
    for level in (-10, 10):
        axes.axhline(level, color="tab:red", linewidth=0.8)
    axes.axhline(mean, color="black", linewidth=0.6)
    for level in (mean - 3 * sigma, mean + 3 * sigma):
        axes.axhline(level, color="black", linewidth=0.6, linestyle="--")
    axes.text(1, 10.4, "the specification's +-10 mV", fontsize=7, color="tab:red")
    axes.set_ylim(-12, 12)
    axes.set_xlabel("mismatch sample", fontsize=8)
    axes.set_ylabel("residual offset (mV)", fontsize=8)
    axes.set_title(f"Residual offset at the buffer output, {values.size} mismatch samples\n"
                   f"mean {mean:.2f} mV, sigma {sigma:.2f} mV, mean - 3 sigma {mean - 3 * sigma:.2f} mV, "
                   f"mean + 3 sigma {mean + 3 * sigma:.2f} mV (dashed)", fontsize=8)
    axes.tick_params(which="both", labelsize=7)
    axes.grid(True, linewidth=0.3)
    save(fig, png, command, caption(fig, command, "corner tt, mismatch samples"))
    print(f"offset: mean {mean:.3f} mV, sigma {sigma:.3f} mV, bound {bound:.3f} mV")


EN_RISE = 2e-6


def plot_startup(run, png, command):
    folder = corner_folders(run, "startup", ("tt",))["tt"]
    time, columns = wavefile.read(folder / "startup.dat")
    time = np.array(time)
    outd = np.array(wavefile.column(columns, "outd", "startup.dat"))
    isup = np.array(wavefile.column(columns, "isup", "startup.dat"))
    fig, axes = figure(6.0, 4.2)
    fig.delaxes(axes)
    top = fig.add_subplot(2, 1, 1)
    bottom = fig.add_subplot(2, 1, 2, sharex=top)
    top.plot(1e6 * time, 1e3 * outd, color="tab:blue", linewidth=0.8)
    top.axhspan(-10, 10, color="tab:green", alpha=0.15)
    top.set_ylabel("OUTP - OUTN (mV)", fontsize=8)
    top.set_title("Start-up: VDD ramps in 1 us, EN rises at 2 us and falls at 27 us", fontsize=9)
    bottom.plot(1e6 * time, 1e3 * isup, color="tab:red", linewidth=0.8)
    bottom.set_ylabel("supply current (mA)", fontsize=8)
    bottom.set_xlabel("time (us)", fontsize=8)
    for axis in (top, bottom):
        axis.axvline(1e6 * EN_RISE, color="black", linewidth=0.5, linestyle=":")
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
    save(fig, png, command, caption(fig, command, "corner tt, 10 uA mean photocurrent, shaded +-10 mV"))


# OVERLOAD SWEEP

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", re.IGNORECASE)
DJ_LIMIT = 0.2


def spice_number(text):
    """A SPICE number with its scale suffix (20u, 1meg, 1e-6)."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise PlotError(f"{text!r} is not a SPICE number")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def deck_parameter(folder, name):
    """A .param that signoff set in a run's deck."""
    path = Path(folder) / "run.sp"
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    pattern_line = re.compile(rf"\.param\s+{name}\s*=\s*(\S+)\s*", re.IGNORECASE)
    found = {spice_number(match.group(1))
             for match in map(pattern_line.fullmatch, path.read_text().splitlines()) if match}
    if len(found) != 1:
        raise PlotError(f"{path}: {len(found)} different settings of {name}")
    return found.pop()


def passes(point):
    return point.get("errors") == 0 and point.get("dj_ui", math.inf) <= DJ_LIMIT


def largest_passing(points):
    """The largest amplitude below which every amplitude passes, and the first that fails.

    points: [{"amplitude": A, "errors": n, "dj_ui": x, ...}], in any order; a point without
    figures (a failed run) fails.
    """
    if not points:
        raise PlotError("no amplitude was run")
    ordered = sorted(points, key=lambda point: point["amplitude"])
    best, first_fail = None, None
    for point in ordered:
        if passes(point):
            best = point["amplitude"]
        else:
            first_fail = point["amplitude"]
            break
    return best, first_fail


def overload_point(folder):
    point = {"amplitude": deck_parameter(folder, "ihigh") - deck_parameter(folder, "ilow"),
             "folder": Path(folder).name}
    try:
        _, _, result = eye_of(folder)
        point.update(errors=result.errors, opening_pct=result.opening_pct, swing_mv=1e3 * result.swing,
                     opening_mv=opening_mv(result), dj_ui=result.dj_ui)
    except (wavefile.WaveError, eye.EyeError) as error:
        point["note"] = short(error, folder)
    try:
        point.update(read_figures(folder, ["icorr_ua", "tia_mv", "out_mv"]))
    except PlotError as error:
        point.setdefault("note", short(error, folder))
    return point


def short(error, folder):
    """An error's message without the run folder's path."""
    return str(error).replace(f"{Path(folder)}/", "").replace(f"{Path(folder)}: ", "")


def cell(point, name, form):
    return form.format(point[name]) if name in point else "-"


def overload_table(run, command):
    base = Path(run) / "spec" / "eye_levels"
    folders = sorted(path for path in base.glob("*") if path.is_dir()) if base.is_dir() else []
    if not folders:
        raise PlotError(f"{base}: no run folders")
    points = sorted((overload_point(folder) for folder in folders), key=lambda point: point["amplitude"])
    best, first_fail = largest_passing(points)
    lines = [
        "<!-- Generated by rxmeas/plots.py (make overload) from the run below; do not edit. -->",
        "# Input range: overload sweep",
        "",
        "PRBS7 at 1 Gb/s on transistors at tt, extracted TIA, rest schematic. A zero is 0 uA and a one",
        "the amplitude, so the mean photocurrent, half the amplitude, is a differential DC current that",
        f"the offset loop cancels. A point passes with zero bit errors and DJ at most {DJ_LIMIT} UI.",
        "`icorr` is the offset loop's differential correction current over the measured bits, `TIA` and",
        "`out` the mean differential levels it leaves at the TIA output and at the buffer output.",
        "",
        f"Run: `{command}`",
        "",
        "| amplitude (uA pp) | errors | opening (%) | opening (mV) | swing (mV) | DJ (UI) | icorr (uA) "
        "| TIA (mV) | out (mV) | result |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for point in points:
        verdict = "pass" if passes(point) else "fail"
        if "note" in point:
            verdict += f" ({point['note']})"
        lines.append(
            f"| {1e6 * point['amplitude']:g} | {cell(point, 'errors', '{:d}')} "
            f"| {cell(point, 'opening_pct', '{:.1f}')} | {cell(point, 'opening_mv', '{:.0f}')} "
            f"| {cell(point, 'swing_mv', '{:.0f}')} | {cell(point, 'dj_ui', '{:.4f}')} "
            f"| {cell(point, 'icorr_ua', '{:.1f}')} | {cell(point, 'tia_mv', '{:.1f}')} "
            f"| {cell(point, 'out_mv', '{:.1f}')} | {verdict} |")
    lines.append("")
    if best is None:
        lines.append("No amplitude of the sweep passes.")
    else:
        tail = (f"; the next amplitude run, {1e6 * first_fail:g} uA pp, fails" if first_fail is not None
                else "; every amplitude of the sweep passes")
        lines.append(f"Largest amplitude with every smaller one passing: {1e6 * best:g} uA pp{tail}.")
    return "\n".join(lines) + "\n", best, first_fail


def write_overload(run, path, command):
    text, best, first_fail = overload_table(run, command)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(text)
    return best, first_fail


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["eye", "levels", "ac", "noise", "offset", "startup", "overload"])
    parser.add_argument("output", type=Path, help="the PNG, or the table of the overload sweep")
    parser.add_argument("--run", action="append", required=True, help="output folder of a run")
    parser.add_argument("--command", action="append", required=True, help="the command of that run")
    parser.add_argument("--label", action="append", default=[], help="label of each run (levels)")
    args = parser.parse_args(argv)
    try:
        if args.kind == "levels":
            plot_levels(args.run, args.label, args.output, args.command)
        else:
            if len(args.run) != 1 or len(args.command) != 1:
                raise PlotError("one run and one command")
            {"eye": plot_eye, "ac": plot_ac, "noise": plot_noise, "offset": plot_offset,
             "startup": plot_startup, "overload": write_overload}[args.kind](
                args.run[0], args.output, args.command[0])
    except (PlotError, wavefile.WaveError, eye.EyeError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
