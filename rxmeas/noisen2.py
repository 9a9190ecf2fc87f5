"""The chain's noise where the LOS detector senses (N2, LA2's outputs), input-referred for the detector,
from what bench/noise_n2.sp wrote in $SIGNOFF_DIR: n2noise.dat (the output noise density at N2 in
V/sqrt(Hz)) and n2ac.dat (zn2, the transimpedance to N2, and hdet, the detector's transfer from N2 to
its rectifier's gates, both complex) on the same frequencies.

The rectifier reads the power at its gates. The noise there is

    sigma_r^2 = integral of S_n2(f) |hdet(f)|^2 df,

the density at N2 over the band the detector sees (its coupling high-pass and its preamplifier's
low-pass). A 1 Gb/s NRZ signal of A pp at the input (PRBS7 in the threshold ramps) has power
(A/2)^2 spread as sinc^2(f/f_bit) over the one-sided density 2/f_bit, so its power at the gates is
(A/2)^2 G^2 with

    G^2 = (2/f_bit) integral of sinc^2(f/f_bit) |zn2(f) hdet(f)|^2 df.

The input-referred rms is sigma_in = sigma_r / G: the input signal power (A/2)^2 that reads as much
as the noise. It is printed as the noise at N2 over the detector's band, sigma_r / h_sig, over the
signal's gain to N2, z_sig, where z_sig^2 = (2/f_bit) integral of sinc^2 |zn2|^2 df and h_sig = G /
z_sig is the detector's own gain for that signal. A missing or garbled file, or data that do not span
the band, exits 1."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from rxmeas import wavefile

F_BIT = 1e9           # bit rate of the threshold ramps' PRBS7
F_MID = 10e6          # midband, for the flat transimpedance to N2
NOISE = "n2noise.dat"
AC = "n2ac.dat"


class NoiseError(ValueError):
    """The files cannot give the noise at N2."""


def _integral(f, y):
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(f)))


def figures_from(f_noise, density, f_ac, zn2, hdet, f_bit=F_BIT):
    """Figures in SI units: sigma_in (A rms), sigma_n2 (V rms at N2 over the detector's band),
    z_sig (ohm), h_sig, z_mid (ohm) and sigma_n2_full (V rms at N2, unweighted, over the sweep)."""
    f_noise = np.asarray(f_noise, dtype=float)
    density = np.asarray(density, dtype=float)
    f_ac = np.asarray(f_ac, dtype=float)
    zn2 = np.abs(np.asarray(zn2, dtype=complex))
    hdet = np.abs(np.asarray(hdet, dtype=complex))
    if f_noise.size < 10 or f_noise.size != density.size:
        raise NoiseError("the noise density has too few points or columns of unequal length")
    if f_ac.size < 10 or not f_ac.size == zn2.size == hdet.size:
        raise NoiseError("the transfer has too few points or columns of unequal length")
    if np.any(f_noise <= 0) or np.any(f_ac <= 0) or np.any(density < 0):
        raise NoiseError("a frequency is not positive or a density is negative")
    if np.any(zn2 <= 0) or np.any(hdet <= 0):
        raise NoiseError("a transfer is zero")
    low, high = max(f_noise[0], f_ac[0]), min(f_noise[-1], f_ac[-1])
    if low > F_MID or high < 2 * f_bit:
        raise NoiseError(f"the data span {low:.3g}-{high:.3g} Hz, not {F_MID:.3g} Hz to twice the bit rate")
    f = f_noise[(f_noise >= low) & (f_noise <= high)]
    # the transfers in log-log on the noise's frequencies
    z = np.exp(np.interp(np.log(f), np.log(f_ac), np.log(zn2)))
    h = np.exp(np.interp(np.log(f), np.log(f_ac), np.log(hdet)))
    s = np.interp(f, f_noise, density) ** 2
    weight = (2 / f_bit) * np.sinc(f / f_bit) ** 2
    sigma_r = math.sqrt(_integral(f, s * h ** 2))
    z_sig = math.sqrt(_integral(f, weight * z ** 2))
    gain = math.sqrt(_integral(f, weight * (z * h) ** 2))
    h_sig = gain / z_sig
    return {
        "sigma_in": sigma_r / gain,
        "sigma_n2": sigma_r / h_sig,
        "z_sig": z_sig,
        "h_sig": h_sig,
        "z_mid": float(np.exp(np.interp(math.log(F_MID), np.log(f_ac), np.log(zn2)))),
        "sigma_n2_full": math.sqrt(_integral(f, s)),
    }


def figures(folder):
    """The figures of one run folder of bench/noise_n2.sp."""
    folder = Path(folder)
    f_noise, noise = wavefile.read(folder / NOISE)
    f_ac, ac = wavefile.read(folder / AC, complex_data=True)
    return figures_from(f_noise, wavefile.column(noise, "n2_density", NOISE), f_ac,
                        wavefile.column(ac, "zn2", AC), wavefile.column(ac, "hdet", AC))


def printed(values):
    """The figures as the bench prints them."""
    return {
        "irn_n2_ua": 1e6 * values["sigma_in"],
        "n2_noise_mv": 1e3 * values["sigma_n2"],
        "z_n2_kohm": 1e-3 * values["z_sig"],
        "h_det": values["h_sig"],
        "z_n2_mid_kohm": 1e-3 * values["z_mid"],
        "n2_noise_3g_mv": 1e3 * values["sigma_n2_full"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise NoiseError("SIGNOFF_DIR is not set")
        values = printed(figures(folder))
    except (wavefile.WaveError, NoiseError) as error:
        print(f"noisen2: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
