"""The datasheet's curves, each drawn from the output folder of one `signoff sim` run."""

import argparse
import csv
import math
import re
import sys
import textwrap
from pathlib import Path

import numpy as np

from rxmeas import eye, pattern, wavefile

LOCKED = ("tt", "ss_hot", "ss_cold", "ff_cold")
SOURCE = "extracted TIA, LA stages, buffer and bias, rest schematic"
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


def caption(fig, command, corner_text, source=SOURCE):
    text = f"{command}\n{corner_text}; {source}"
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


def plot_rate(run, png, command):
    """Transimpedance in both rate settings at every locked corner, from one rate_ac run."""
    folders = corner_folders(run, "rate_ac")
    fig, axes = figure()
    for corner, folder in folders.items():
        figures = read_figures(folder, ["bw_low_mhz", "bw_high_mhz", "bw_ratio"])
        for name, style, setting in (("ac_low.dat", "-", "low"), ("ac_high.dat", "--", "high")):
            frequency, columns = wavefile.read(folder / name, complex_data=True)
            zt = np.array(wavefile.column(columns, f"zt_{setting}", str(folder / name)))
            label = (f"{corner}: {figures['bw_low_mhz']:.0f} / {figures['bw_high_mhz']:.0f} MHz, "
                     f"x{figures['bw_ratio']:.3f}") if setting == "low" else None
            axes.semilogx(frequency, 20 * np.log10(np.abs(zt)), style, color=COLOURS[corner],
                          linewidth=1, label=label)
    axes.axvline(700e6, color="black", linewidth=0.6, linestyle=":")
    axes.axvline(875e6, color="black", linewidth=0.6, linestyle="-.")
    axes.text(560e6, 62, "700", fontsize=7)
    axes.text(900e6, 62, "875 MHz", fontsize=7)
    axes.set_xlim(1e7, 2e10)
    axes.set_ylim(60, 118)
    axes.set_xlabel("frequency (Hz)", fontsize=8)
    axes.set_ylabel("|Z_T| (dBohm)", fontsize=8)
    axes.set_title("Chain transimpedance, RATE low (solid, 1 Gb/s) and high (dashed, 1.25 Gb/s)",
                   fontsize=9)
    axes.tick_params(which="both", labelsize=7)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left", title="bandwidth low / high, ratio", title_fontsize=7)
    save(fig, png, command, caption(fig, command, "corners " + ", ".join(LOCKED)))


def plot_los(run, png, command):
    """The detector's hysteresis loop at every locked corner: LOS against the input amplitude on the
    block bench's rising and falling ramps, with the levels the bench printed."""
    folders = corner_folders(run, "los_block")
    fig, axes = figure()
    for corner, folder in folders.items():
        figures = read_figures(folder, ["assert_mv", "deassert_mv", "hyst_db"])
        time, columns = wavefile.read(folder / "losramp.dat")
        env = 1e3 * np.array(wavefile.column(columns, "env", "losramp.dat"))
        los = np.array(wavefile.column(columns, "los", "losramp.dat"))
        vdd = np.array(wavefile.column(columns, "vdd", "losramp.dat"))
        if env.size < 3 or np.any(env <= 0) or np.any(vdd <= 0):
            raise PlotError(f"{folder}: the ramp has no positive amplitude or supply")
        peak = int(np.argmax(env))
        label = (f"{corner}: {figures['assert_mv']:.1f} / {figures['deassert_mv']:.1f} mV, "
                 f"{figures['hyst_db']:.2f} dB")
        axes.semilogx(env[:peak + 1], los[:peak + 1] / vdd[:peak + 1], "-", color=COLOURS[corner],
                      linewidth=1, label=label)
        axes.semilogx(env[peak:], los[peak:] / vdd[peak:], "--", color=COLOURS[corner], linewidth=1)
    axes.set_ylim(-0.05, 1.05)
    axes.set_xlabel("input amplitude, 1 Gb/s 1010 (mV pp differential)", fontsize=8)
    axes.set_ylabel("LOS / VDD", fontsize=8)
    axes.set_title("Loss-of-signal detector alone: rising ramp (solid) and falling ramp (dashed)",
                   fontsize=9)
    axes.tick_params(which="both", labelsize=7)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="center right", title="assert / deassert, hysteresis",
                title_fontsize=7)
    save(fig, png, command, caption(fig, command, "corners " + ", ".join(LOCKED),
                                    "the los block alone, schematic"))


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
SAMPLE_FOLDER = re.compile(r".*_sample_(\d+)")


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
    """Zero bit errors and DJ within the limit, with every figure of the run read."""
    return "note" not in point and point.get("errors") == 0 and point.get("dj_ui", math.inf) <= DJ_LIMIT


def largest_passing(points, passing=passes):
    """The largest amplitude below which every amplitude passes, and the first that fails.

    points: [{"amplitude": A, "errors": n, "dj_ui": x, ...}], in any order; a point without
    figures (a failed run) fails.
    """
    if not points:
        raise PlotError("no amplitude was run")
    ordered = sorted(points, key=lambda point: point["amplitude"])
    best, first_fail = None, None
    for point in ordered:
        if passing(point):
            best = point["amplitude"]
        else:
            first_fail = point["amplitude"]
            break
    return best, first_fail


def sample_of(folder):
    """The mismatch sample of a run folder (signoff names it ..._sample_N), or None for a nominal run."""
    match = SAMPLE_FOLDER.fullmatch(Path(folder).name)
    return int(match.group(1)) if match else None


def overload_point(folder):
    point = {"amplitude": deck_parameter(folder, "ihigh") - deck_parameter(folder, "ilow"),
             "folder": Path(folder).name, "sample": sample_of(folder)}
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


def run_points(run):
    """Every run folder of the eye_levels bench in a run, as overload points."""
    base = Path(run) / "spec" / "eye_levels"
    folders = sorted(path for path in base.glob("*") if path.is_dir()) if base.is_dir() else []
    if not folders:
        raise PlotError(f"{base}: no run folders")
    return [overload_point(folder) for folder in folders]


def verdict(point):
    text = "pass" if passes(point) else "fail"
    return text + f" ({point['note']})" if "note" in point else text


def figure_cells(point):
    return (f"{cell(point, 'errors', '{:d}')} | {cell(point, 'opening_pct', '{:.1f}')} "
            f"| {cell(point, 'opening_mv', '{:.0f}')} | {cell(point, 'swing_mv', '{:.0f}')} "
            f"| {cell(point, 'dj_ui', '{:.4f}')} | {cell(point, 'icorr_ua', '{:.1f}')} "
            f"| {cell(point, 'tia_mv', '{:.1f}')} | {cell(point, 'out_mv', '{:.1f}')} | {verdict(point)} |")


FIGURE_HEADER = ("errors | opening (%) | opening (mV) | swing (mV) | DJ (UI) | icorr (uA) | TIA (mV) "
                 "| out (mV) | result |")
FIGURE_RULE = "---|---|---|---|---|---|---|---|---|"
LEVELS_TEXT = [
    "A zero is 0 uA and a one the amplitude, so the mean photocurrent, half the amplitude, is a",
    "differential DC current that the offset loop cancels. A point passes with zero bit errors and",
    f"DJ at most {DJ_LIMIT} UI. `icorr` is the offset loop's differential correction current over the",
    "measured bits, `TIA` and `out` the mean differential levels it leaves at the TIA output and at",
    "the buffer output.",
]


def overload_table(run, command):
    """The nominal sweep's section: every amplitude of a run without mismatch."""
    points = run_points(run)
    if any(point["sample"] is not None for point in points):
        raise PlotError(f"{run}: the run holds mismatch samples; its table is overload-mismatch")
    points.sort(key=lambda point: point["amplitude"])
    best, first_fail = largest_passing(points)
    lines = [
        f"PRBS7 at 1 Gb/s on transistors at tt, {SOURCE}, without mismatch.",
        *LEVELS_TEXT,
        "",
        f"Run: `{command}`",
        "",
        "| amplitude (uA pp) | " + FIGURE_HEADER,
        "|---|" + FIGURE_RULE,
    ]
    lines += [f"| {1e6 * point['amplitude']:g} | {figure_cells(point)}" for point in points]
    lines.append("")
    if best is None:
        lines.append("No amplitude of the sweep passes.")
    else:
        tail = (f"; the next amplitude run, {1e6 * first_fail:g} uA pp, fails" if first_fail is not None
                else "; every amplitude of the sweep passes")
        lines.append(f"Largest amplitude with every smaller one passing: {1e6 * best:g} uA pp{tail}.")
    return "\n".join(lines) + "\n", best, first_fail


def amplitude_key(amplitude):
    """Amplitudes of one setting compare equal after ilow and ihigh were read back from decks."""
    return round(amplitude * 1e12)


def by_amplitude(points):
    """Each amplitude's runs under mismatch: [{"amplitude", "runs", "missing", "failing", "worst_dj",
    "worst_icorr"}], by rising amplitude.

    A run is the nominal one (sample None) or a sample. Every amplitude must hold every sample that
    the run holds anywhere; one that lacks a sample fails. The worst DJ is the largest, and a run
    without an eye is worse than any; the worst icorr the largest in magnitude.
    """
    samples = sorted({point["sample"] for point in points if point["sample"] is not None})
    if len(samples) < 2:
        raise PlotError(f"{len(samples)} mismatch samples in the run; the sweep needs 2 or more")
    groups = {}
    for point in points:
        groups.setdefault(amplitude_key(point["amplitude"]), []).append(point)
    rows = []
    for key in sorted(groups):
        runs = sorted(groups[key], key=lambda point: (point["sample"] is not None, point["sample"] or 0))
        seen = [point["sample"] for point in runs if point["sample"] is not None]
        if len(seen) != len(set(seen)):
            raise PlotError(f"{1e6 * runs[0]['amplitude']:g} uA pp: a sample was run twice")
        in_samples = [point for point in runs if point["sample"] is not None]
        worst_dj = max(in_samples, key=lambda point: (point.get("dj_ui", math.inf)
                                                      if "errors" in point else math.inf))
        with_icorr = [point for point in in_samples if "icorr_ua" in point]
        rows.append({
            "amplitude": runs[0]["amplitude"],
            "runs": runs,
            "missing": [sample for sample in samples if sample not in seen],
            "failing": [point["sample"] for point in runs if not passes(point)],
            "worst_dj": worst_dj,
            "worst_icorr": max(with_icorr, key=lambda point: abs(point["icorr_ua"])) if with_icorr else None,
        })
    return samples, rows


def amplitude_passes(row):
    return not row["missing"] and not row["failing"]


def sample_name(sample):
    return "nominal" if sample is None else str(sample)


def failing_text(row):
    words = [sample_name(sample) for sample in row["failing"]]
    words += [f"{sample} (missing)" for sample in row["missing"]]
    return ", ".join(words) if words else "none"


def failing_sentence(row):
    """Who fails at an amplitude, in words: 'sample 2 fails', 'the nominal run and samples 1 and 3 fail'."""
    samples = [sample for sample in row["failing"] if sample is not None]
    parts = ["the nominal run"] if None in row["failing"] else []
    if samples:
        numbers = [str(sample) for sample in samples]
        listed = numbers[0] if len(numbers) == 1 else ", ".join(numbers[:-1]) + " and " + numbers[-1]
        parts.append(("sample " if len(numbers) == 1 else "samples ") + listed)
    text = " and ".join(parts)
    text += (" fails" if len(parts) == 1 and len(samples) <= 1 else " fail") if parts else ""
    if row["missing"]:
        missing = ", ".join(map(str, row["missing"]))
        text += ("; " if text else "") + f"sample{'s' * (len(row['missing']) > 1)} {missing} not run"
    return text


def overload_mismatch_table(run, command):
    """The sweep under mismatch at tt from its run folder."""
    return mismatch_section(run_points(run), command)


def mismatch_section(points, command, corner="tt"):
    """The sweep under mismatch at one corner: every amplitude and sample, and the overload where all of
    them pass."""
    samples, rows = by_amplitude(points)
    return rows_section(samples, rows, command, corner)


def rows_section(samples, rows, command, corner):
    """mismatch_section of the runs grouped by by_amplitude."""
    best, first_fail = largest_passing(rows, amplitude_passes)
    nominal = any(point["sample"] is None for row in rows for point in row["runs"])
    lines = [
        f"PRBS7 at 1 Gb/s on transistors at {corner}, {SOURCE}, under {len(samples)} "
        f"fixed-seed mismatch samples",
        f"(samples {', '.join(map(str, samples))})"
        + (" and in the same run without mismatch (nominal)." if nominal else "."),
        *LEVELS_TEXT,
        "An amplitude passes when every run at it passes" + (", the nominal one and each sample."
                                                              if nominal else ", in each sample."),
        "",
        f"Run: `{command}`",
        "",
        "| amplitude (uA pp) | runs failing | worst DJ (UI), sample | largest icorr (uA), sample | result |",
        "|---|---|---|---|---|",
    ]
    for row in rows:
        dj = row["worst_dj"]
        dj_text = (f"{dj['dj_ui']:.4f}, {sample_name(dj['sample'])}" if "errors" in dj and "dj_ui" in dj
                   else f"-, {sample_name(dj['sample'])}")
        icorr = row["worst_icorr"]
        icorr_text = f"{icorr['icorr_ua']:.1f}, {sample_name(icorr['sample'])}" if icorr else "-"
        lines.append(f"| {1e6 * row['amplitude']:g} | {failing_text(row)} | {dj_text} | {icorr_text} "
                     f"| {'pass' if amplitude_passes(row) else 'fail'} |")
    lines += [
        "",
        "Every run:",
        "",
        "| amplitude (uA pp) | sample | " + FIGURE_HEADER,
        "|---|---|" + FIGURE_RULE,
    ]
    for row in rows:
        lines += [f"| {1e6 * row['amplitude']:g} | {sample_name(point['sample'])} | {figure_cells(point)}"
                  for point in row["runs"]]
        lines += [f"| {1e6 * row['amplitude']:g} | {sample} | - | - | - | - | - | - | - | - | fail (not run) |"
                  for sample in row["missing"]]
    lines.append("")
    if best is None:
        lines.append("Overload under mismatch: no amplitude of the sweep passes in every sample.")
    else:
        failed = next(row for row in rows if row["amplitude"] == first_fail) if first_fail is not None else None
        tail = (f"; at the next amplitude run, {1e6 * first_fail:g} uA pp, {failing_sentence(failed)}"
                if failed else "; every amplitude of the sweep passes in every sample")
        lines.append(f"Overload under mismatch, the largest amplitude at which every sample passes with every "
                     f"smaller amplitude passing in every sample: {1e6 * best:g} uA pp{tail}.")
    return "\n".join(lines) + "\n", best, first_fail


# INPUT RANGE AT EACH CORNER
# The sensitivity from the noise bench at the same corner, the overload from the sweep under mismatch
# at that corner, and the ratio of the two.

Q_BER = 7.03              # Q of a bit-error ratio of 1e-12 with Gaussian noise
RANGE_REQUIRED_DB = 34.0  # at every locked corner: 17 dB optical
RANGE_AIM_DB = 40.0       # at tt
AIM_CORNER = "tt"


def sensitivity_uapp(irn_ua):
    """Sensitivity in uA pp, 2 * Q * irn, from the input-referred noise current in uA rms."""
    if not math.isfinite(irn_ua) or irn_ua <= 0:
        raise PlotError(f"input-referred noise {irn_ua!r} uA is not a positive number")
    return 2 * Q_BER * irn_ua


def input_range_db(overload_uapp, sensitivity):
    """Input range in dB of photocurrent, 20*log10(overload / sensitivity), both in uA pp."""
    for name, value in (("overload", overload_uapp), ("sensitivity", sensitivity)):
        if not math.isfinite(value) or value <= 0:
            raise PlotError(f"{name} {value!r} uA pp is not a positive number")
    return 20 * math.log10(overload_uapp / sensitivity)


def corner_of(name, corners=LOCKED):
    """The corner of a run folder that signoff named CORNER or CORNER_...; exactly one must fit."""
    found = [corner for corner in corners if name == corner or name.startswith(corner + "_")]
    if len(found) != 1:
        raise PlotError(f"{name}: the run folder names {len(found)} corners of {', '.join(corners)}")
    return found[0]


def corner_noise(run, corners):
    """{corner: irn in uA rms}, each from the noise bench's nominal run folder at that corner."""
    return {corner: read_figures(folder, ["irn_ua"])["irn_ua"]
            for corner, folder in corner_folders(run, "noise", corners).items()}


def sweep_at(run):
    """The corner of a sweep's output folder and its runs; every run must be at that one corner."""
    points = run_points(run)
    corners = {corner_of(point["folder"]) for point in points}
    if len(corners) != 1:
        raise PlotError(f"{run}: runs at {', '.join(sorted(corners))}; a sweep is at one corner")
    return corners.pop(), points


def run_failure(point):
    """Why a run fails, in words."""
    if "errors" not in point or "dj_ui" not in point:
        return f"no eye ({point.get('note', 'no figures')})"
    reasons = []
    if point["errors"] != 0:
        reasons.append(f"{point['errors']} bit error{'s' * (point['errors'] != 1)}")
    if point["dj_ui"] > DJ_LIMIT:
        reasons.append(f"DJ {point['dj_ui']:.4f} UI over {DJ_LIMIT} UI")
    if "note" in point:
        reasons.append(f"figures missing ({point['note']})")
    return " and ".join(reasons)


def failures_text(row):
    """Every failing run of an amplitude and why: 'DJ 0.2056 UI over 0.2 UI in sample 2; ...'."""
    parts = []
    for point in row["runs"]:
        if not passes(point):
            where = "the nominal run" if point["sample"] is None else f"sample {point['sample']}"
            parts.append(f"{run_failure(point)} in {where}")
    parts += [f"sample {sample} not run" for sample in row["missing"]]
    return "; ".join(parts)


def verdict_db(target_db, sensitivity, best_uapp, fail_uapp):
    """Whether the range meets target_db: 'yes', 'no', or 'not shown: ...' when the sweep cannot tell.

    The overload lies between the largest passing amplitude (None: none passes) and the first failing
    one (None: none fails), so the range is decided only when the target's amplitude falls outside.
    """
    need = sensitivity * 10 ** (target_db / 20)
    if best_uapp is not None and best_uapp >= need:
        return "yes"
    if fail_uapp is not None and fail_uapp <= need:
        return "no"
    if fail_uapp is None:
        return f"not shown: the sweep ends at {best_uapp:g} uA pp, {target_db:g} dB needs {need:.0f}"
    if best_uapp is None:
        return f"not shown: {target_db:g} dB needs {need:.0f} uA pp, below the sweep's first amplitude"
    return (f"not shown: {target_db:g} dB needs {need:.0f} uA pp, between {best_uapp:g} (passes) "
            f"and {fail_uapp:g} (fails)")


def corner_range(corner, rows, irn_ua):
    """The input range at one corner from its sweep's rows (by_amplitude) and its noise figure."""
    best, first_fail = largest_passing(rows, amplitude_passes)
    sensitivity = sensitivity_uapp(irn_ua)
    best_uapp = None if best is None else 1e6 * best
    fail_uapp = None if first_fail is None else 1e6 * first_fail
    result = {"corner": corner, "irn_ua": irn_ua, "sensitivity": sensitivity, "overload": best_uapp,
              "first_fail": fail_uapp}
    if best_uapp is None:
        # nothing passes: the overload lies below the first amplitude, and so does the range
        result["range_db"] = input_range_db(fail_uapp, sensitivity)
        result["overload_text"] = f"< {fail_uapp:g}"
        result["range_text"] = f"< {result['range_db']:.1f}"
    else:
        result["range_db"] = input_range_db(best_uapp, sensitivity)
        bound = ">= " if fail_uapp is None else ""
        result["overload_text"] = f"{bound}{best_uapp:g}"
        result["range_text"] = f"{bound}{result['range_db']:.1f}"
    if fail_uapp is None:
        result["limit"] = (f"every amplitude of the sweep passes, up to {best_uapp:g} uA pp: "
                           f"the range is at least {result['range_db']:.1f} dB")
    else:
        failed = next(row for row in rows if amplitude_key(row["amplitude"]) == amplitude_key(first_fail))
        result["limit"] = f"{fail_uapp:g} uA pp fails: {failures_text(failed)}"
    result["required"] = verdict_db(RANGE_REQUIRED_DB, sensitivity, best_uapp, fail_uapp)
    result["aim"] = (verdict_db(RANGE_AIM_DB, sensitivity, best_uapp, fail_uapp) if corner == AIM_CORNER
                     else "-")
    return result


def range_sentence(found):
    """The corner's sensitivity and range with their arithmetic."""
    text = (f"Sensitivity at {found['corner']}: 2 * {Q_BER} * {found['irn_ua']:.4g} uA = "
            f"{found['sensitivity']:.2f} uA pp. ")
    if found["overload"] is None:
        return text + (f"No amplitude passes, so the input range is below 20*log10({found['first_fail']:g} / "
                       f"{found['sensitivity']:.2f}) = {found['range_db']:.1f} dB.")
    bound = "at least " if found["first_fail"] is None else ""
    return text + (f"Input range: {bound}20*log10({found['overload']:g} / {found['sensitivity']:.2f}) = "
                   f"{found['range_db']:.1f} dB.")


def corners_section(runs, commands, corners, noise_run, noise_command):
    """The section of the sweep under mismatch at each corner: the summary of the input ranges, then
    each corner's sweep. Every corner needs its sweep and its noise figure, or nothing is written."""
    corners = list(corners)
    if not corners:
        raise PlotError("no corner to tabulate")
    unknown = [corner for corner in corners if corner not in LOCKED]
    if unknown or len(set(corners)) != len(corners):
        raise PlotError(f"corners {', '.join(corners)}: each a locked corner, once")
    if len(runs) != len(commands):
        raise PlotError("one command for each run")
    irn = corner_noise(noise_run, corners)
    swept = {}
    for run, command in zip(runs, commands):
        corner, points = sweep_at(run)
        if corner in swept:
            raise PlotError(f"{run}: a second sweep at {corner}")
        swept[corner] = (points, command)
    extra = [corner for corner in swept if corner not in corners]
    missing = [corner for corner in corners if corner not in swept]
    if extra or missing:
        raise PlotError("the sweeps do not match the corners: "
                        + "; ".join(filter(None, [extra and f"not asked for {', '.join(extra)}",
                                                  missing and f"no sweep at {', '.join(missing)}"])))
    found, parts = [], []
    for corner in corners:
        points, command = swept[corner]
        samples, rows = by_amplitude(points)
        text, _, _ = rows_section(samples, rows, command, corner)
        result = corner_range(corner, rows, irn[corner])
        found.append(result)
        parts += ["", f"### {corner}", "", text.strip(), "", range_sentence(result)]
    not_run = [corner for corner in LOCKED if corner not in corners]
    about = (
        "The input range at each corner run: the overload from the PRBS7 sweep at 1 Gb/s under fixed-seed "
        "mismatch samples and without mismatch (nominal), the sensitivity from the noise bench at the same "
        f"corner, both on transistors, {SOURCE}. The overload is the largest amplitude at which every "
        "sample and the nominal run pass, with every smaller amplitude passing in every run. The "
        f"sensitivity is 2 * {Q_BER} * irn (a bit-error ratio of 1e-12 with Gaussian noise), irn the noise "
        "bench's input-referred noise current rms (`noise.irn_ua`), and the input range "
        "20*log10(overload / sensitivity), both in uA pp. It must be at least "
        f"{RANGE_REQUIRED_DB:g} dB at every locked corner; {RANGE_AIM_DB:g} dB is the aim at {AIM_CORNER}. "
        "A figure with >= or < is a bound: the sweep does not reach the overload there. A verdict 'not "
        "shown' is not a pass: the sweep cannot tell.")
    lines = [
        *textwrap.wrap(about, 100),
        "",
        f"Noise run: `{noise_command}`",
        "",
        f"| corner | irn (uA rms) | sensitivity (uA pp) | overload (uA pp) | input range (dB) | what limits it "
        f"| {RANGE_REQUIRED_DB:g} dB, required | {RANGE_AIM_DB:g} dB, aim at {AIM_CORNER} |",
        "|---|---|---|---|---|---|---|---|",
    ]
    lines += [f"| {result['corner']} | {result['irn_ua']:.3f} | {result['sensitivity']:.2f} "
              f"| {result['overload_text']} | {result['range_text']} | {result['limit']} | {result['required']} "
              f"| {result['aim']} |" for result in found]
    lines += ["", f"Not run at {', '.join(not_run)}." if not_run else "Run at every locked corner."]
    return "\n".join(lines + parts) + "\n", found


# THE TABLE FILE
# doc/input_range.md holds one section a sweep, each rewritten by its own target and the other kept.

FILE_HEADER = ("<!-- Generated by rxmeas/plots.py (make overload, make overload-mismatch), each section "
               "from the run named in it; do not edit. -->")
FILE_TITLE = "# Input range: overload sweep"
SECTIONS = {
    "nominal": ("<!-- section nominal: make overload -->", "## Without mismatch"),
    "mismatch": ("<!-- section mismatch: make overload-mismatch -->", "## Under mismatch"),
}
# the file as make overload wrote it before it had sections: its body is the nominal section
SINGLE_HEADER = "<!-- Generated by rxmeas/plots.py (make overload) from the run below; do not edit. -->"


def read_sections(path):
    """{section: text} of a table file; {} when there is none. Any other file fails."""
    path = Path(path)
    if not path.exists():
        return {}
    lines = path.read_text().splitlines()
    if lines[:2] == [SINGLE_HEADER, FILE_TITLE]:
        return {"nominal": "\n".join(lines[2:]).strip() + "\n"}
    if lines[:2] != [FILE_HEADER, FILE_TITLE]:
        raise PlotError(f"{path}: not a table file of rxmeas/plots.py")
    marks = {mark: name for name, (mark, _) in SECTIONS.items()}
    sections, current = {}, None
    for line in lines[2:]:
        if line in marks:
            current = marks[line]
            if current in sections:
                raise PlotError(f"{path}: section {current} twice")
            sections[current] = []
        elif current is None:
            if line.strip():
                raise PlotError(f"{path}: text outside the sections")
        else:
            sections[current].append(line)
    for name, body in sections.items():
        heading = SECTIONS[name][1]
        text = "\n".join(body).strip().splitlines()
        if not text or text[0] != heading:
            raise PlotError(f"{path}: section {name} lacks its heading")
        sections[name] = "\n".join(text[1:]).strip() + "\n"
    return sections


def sections_text(sections):
    lines = [FILE_HEADER, FILE_TITLE]
    for name, (mark, heading) in SECTIONS.items():
        if name in sections:
            lines += ["", mark, heading, "", sections[name].strip()]
    return "\n".join(lines) + "\n"


def write_section(path, name, text):
    path = Path(path)
    sections = read_sections(path)
    sections[name] = text
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(sections_text(sections))


def write_overload(run, path, command):
    text, best, first_fail = overload_table(run, command)
    write_section(path, "nominal", text)
    print(text)
    return best, first_fail


def write_overload_mismatch(runs, commands, corners, noise_run, noise_command, path):
    text, found = corners_section(runs, commands, corners, noise_run, noise_command)
    write_section(path, "mismatch", text)
    print(text)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["eye", "levels", "ac", "rate", "los", "noise", "offset",
                                         "startup", "overload", "overload-mismatch"])
    parser.add_argument("output", type=Path, help="the PNG, or the table file of the overload sweeps")
    parser.add_argument("--run", action="append", required=True, help="output folder of a run")
    parser.add_argument("--command", action="append", required=True, help="the command of that run")
    parser.add_argument("--label", action="append", default=[], help="label of each run (levels)")
    parser.add_argument("--corners", default=",".join(LOCKED),
                        help="overload-mismatch: the corners, comma-separated, each with one run")
    parser.add_argument("--noise", help="overload-mismatch: output folder of the noise run at those corners")
    parser.add_argument("--noise-command", help="overload-mismatch: the command of the noise run")
    args = parser.parse_args(argv)
    try:
        if args.kind == "levels":
            plot_levels(args.run, args.label, args.output, args.command)
        elif args.kind == "overload-mismatch":
            if not args.noise or not args.noise_command:
                raise PlotError("overload-mismatch needs --noise and --noise-command")
            write_overload_mismatch(args.run, args.command, args.corners.split(","), args.noise,
                                    args.noise_command, args.output)
        else:
            if len(args.run) != 1 or len(args.command) != 1:
                raise PlotError("one run and one command")
            {"eye": plot_eye, "ac": plot_ac, "rate": plot_rate, "los": plot_los, "noise": plot_noise, "offset": plot_offset,
             "startup": plot_startup, "overload": write_overload}[args.kind](
                args.run[0], args.output, args.command[0])
    except (PlotError, wavefile.WaveError, eye.EyeError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
