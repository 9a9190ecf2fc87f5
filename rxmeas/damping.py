"""Damping of a measured transfer function: the best fit of (n0 + n1 s) / (1 + a1 s + a2 s^2)."""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from rxmeas import wavefile


class FitError(ValueError):
    """The response cannot be fitted with a pole pair."""


@dataclass
class Fit:
    xi: float         # a1 / (2 sqrt(a2))
    fn_hz: float      # 1 / (2 pi sqrt(a2))
    fz_hz: float      # n0 / (2 pi n1), infinite without a zero
    rms_db: float     # rms misfit over the fitted band


def fit(frequency, response, f_max, iterations=8):
    """Sanathanan-Koerner fit over frequency <= f_max."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    keep = frequency <= f_max
    if np.count_nonzero(keep) < 6:
        raise FitError("fewer than six points in the fitted band")
    if not np.all(np.isfinite(response[keep])) or np.any(response[keep] == 0):
        raise FitError("the response has zero or non-finite points")
    s = 2j * np.pi * frequency[keep]
    h = response[keep]
    scale = 1.0 / (2 * np.pi * f_max)        # keeps the columns of like size
    x = s * scale
    weight = np.ones(h.size)
    for _ in range(iterations):
        columns = np.stack([np.ones_like(x), x, -h * x, -h * x * x], axis=1) * weight[:, None]
        rhs = h * weight
        matrix = np.concatenate([columns.real, columns.imag])
        vector = np.concatenate([rhs.real, rhs.imag])
        (n0, n1, a1, a2), *_ = np.linalg.lstsq(matrix, vector, rcond=None)
        weight = 1.0 / np.abs(1 + a1 * x + a2 * x * x)
    if a2 <= 0 or a1 <= 0:
        raise FitError(f"no stable pole pair (a1 {a1:.3g}, a2 {a2:.3g})")
    model = (n0 + n1 * x) / (1 + a1 * x + a2 * x * x)
    misfit = 20 * np.log10(np.abs(model / h))
    a1, a2, n1 = a1 * scale, a2 * scale * scale, n1 * scale
    zero = n0 / (2 * np.pi * n1) if n1 != 0 else np.inf
    return Fit(a1 / (2 * np.sqrt(a2)), 1 / (2 * np.pi * np.sqrt(a2)), zero,
               float(np.sqrt(np.mean(misfit ** 2))))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata file of a complex response, one vector")
    parser.add_argument("--f-max", type=float, default=3e9)
    args = parser.parse_args(argv)
    try:
        frequency, columns = wavefile.read(args.data, complex_data=True)
        if len(columns) != 1:
            raise wavefile.WaveError(f"{args.data}: expected one vector, found {len(columns)}")
        result = fit(frequency, next(iter(columns.values())), args.f_max)
    except (wavefile.WaveError, FitError) as error:
        print(f"damping: {error}", file=sys.stderr)
        return 1
    print(f"xi_fit = {result.xi:.4g}")
    print(f"fn_ghz = {result.fn_hz / 1e9:.4g}")
    print(f"fit_rms_db = {result.rms_db:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
