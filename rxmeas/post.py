"""Post scripts of the benches: each reads what its deck wrote in $SIGNOFF_DIR and prints figures."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from rxmeas import eye, loop, netcap, noiseshare, pattern, startup, wavefile


def emit(figures):
    """Print figures as signoff reads them."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise wavefile.WaveError("SIGNOFF_DIR is not set")
    return Path(folder)


def eye_figures(folder, rate_name):
    rate = pattern.RATES[rate_name]
    time, columns = wavefile.read(folder / "eye.dat")
    value = wavefile.column(columns, "outd", "eye.dat")
    result = eye.measure(time, value, pattern.bits(), 1.0 / rate, pattern.START, pattern.PREAMBLE)
    return {
        "opening_pct": result.opening_pct,
        "swing_mv": 1e3 * result.swing,
        "errors": result.errors,
        "dj_ui": result.dj_ui,
        "crossings": result.crossings,
    }


def loop_figures(folder):
    frequency, voltages = wavefile.read(folder / "vinj.dat", complex_data=True)
    frequency_i, currents = wavefile.read(folder / "iinj.dat", complex_data=True)
    if len(frequency) != len(frequency_i) or not np.allclose(frequency, frequency_i):
        raise wavefile.WaveError("the two injection runs have different frequencies")
    vdrv = np.array(wavefile.column(voltages, "vdrv", "vinj.dat"))
    vload = np.array(wavefile.column(voltages, "vload", "vinj.dat"))
    idrv = np.array(wavefile.column(currents, "idrv", "iinj.dat"))
    iinj = np.array(wavefile.column(currents, "iinj", "iinj.dat"))
    tv = -vdrv / vload
    ti = -idrv / (idrv + iinj)
    result = loop.margins(frequency, loop.double_injection(tv, ti))
    return {
        "t0_db": result.t0_db,
        "pm_deg": result.pm_deg,
        "fc_khz": result.fc_hz / 1e3,
        "gm_db": result.gm_db,
    }


def noise_figures(folder):
    values = startup.read_values(folder / "noise2.txt")
    midband = startup.read_values(folder / "zmid.txt")
    if "zmid_mid" not in midband:
        raise wavefile.WaveError("zmid.txt has no zmid_mid")
    shares = noiseshare.split(values, midband["zmid_mid"])
    figures = {"irn_ua": 1e6 * values["onoise_total"] / midband["zmid_mid"]}
    figures.update({f"{block[1:]}_irn_ua": 1e6 * shares.get(block, 0.0) for block in noiseshare.BLOCKS})
    return figures


SUPPLY_UP = 1e-6        # as bench/startup.sp ramps VDD
EN_RISE = 2e-6          # as bench/startup.sp drives EN
EN_FALL = 27e-6
STOP = 30e-6
# Checked against the operating point at the end but not timed: the per-half TIA loads carry the
# offset loop's slow correction, and the LA and buffer load drops follow their output balance (a
# fully switched pair leaves saturation and moves its tail); the legs that feed those tails are timed.
CHECKED_ONLY = ("tia_m4p", "tia_m4n", "la1", "la2", "la3", "la4", "buf")


def startup_figures(folder):
    operating_point = startup.read_values(folder / "op.txt")
    time, columns = wavefile.read(folder / "startup.dat")
    if time[-1] < STOP * 0.999:
        raise startup.StartupError("the transient stops before its end")
    end = EN_FALL - 10e-9
    watched = {name: columns[name] for name in operating_point if name not in CHECKED_ONLY}
    for name in operating_point:
        if name not in columns:
            raise startup.StartupError(f"startup.dat has no {name}")
    bias_us, wrong = startup.bias_figure(time, watched, operating_point, EN_RISE, end)
    _, wrong_halves = startup.bias_figure(
        time, {name: columns[name] for name in CHECKED_ONLY}, operating_point, EN_RISE, end)
    if wrong or wrong_halves:
        print("startup: not at the operating point: " + ", ".join(wrong + wrong_halves), file=sys.stderr)
        bias_us = startup.FAIL_US
    outd = wavefile.column(columns, "outd", "startup.dat")
    isup = wavefile.column(columns, "isup", "startup.dat")
    los = wavefile.column(columns, "los", "startup.dat")
    vddl = wavefile.column(columns, "vddl", "startup.dat")
    return {
        "bias_us": bias_us,
        "ready_us": startup.ready_time(time, outd, EN_RISE, end, 10e-3),
        "off_ua": 1e6 * startup.mean_over(time, isup, STOP - 1e-6, STOP),
        "los_falls": startup.falls_below_half(time, los, vddl, SUPPLY_UP),
    }


def netcap_figures():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise netcap.NetCapError("SIGNOFF_NETLIST is not set")
    return netcap.input_figures(netlist)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["eye", "loop", "netcap", "noise", "startup"])
    parser.add_argument("--rate", choices=sorted(pattern.RATES), default="1g00")
    args = parser.parse_args(argv)
    try:
        folder = run_dir()
        figures = {
            "eye": lambda: eye_figures(folder, args.rate),
            "loop": lambda: loop_figures(folder),
            "noise": lambda: noise_figures(folder),
            "startup": lambda: startup_figures(folder),
            "netcap": netcap_figures,
        }[args.kind]()
    except (wavefile.WaveError, eye.EyeError, loop.LoopError, noiseshare.NoiseError,
            startup.StartupError, netcap.NetCapError) as error:
        print(f"{args.kind}: {error}", file=sys.stderr)
        return 1
    emit(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
