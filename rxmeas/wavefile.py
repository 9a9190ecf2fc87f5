"""Reader for ngspice wrdata files written with wr_singlescale and wr_vecnames."""

import math
from pathlib import Path


class WaveError(ValueError):
    """A waveform file is missing, empty or not as expected."""


def read(path, complex_data=False):
    """Return (scale, {name: values}) from a wrdata file.

    Complex files hold two columns (real, imaginary) a vector, both under the vector's name.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveError(f"{path}: fewer than two data rows")
    header = lines[0].split()
    names = header[1:]
    if complex_data:
        if len(names) % 2 or any(names[i] != names[i + 1] for i in range(0, len(names), 2)):
            raise WaveError(f"{path}: header is not pairs of real and imaginary columns")
        names = names[0::2]
    width = len(header)
    scale = []
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != width:
            raise WaveError(f"{path}:{number}: {len(fields)} fields, expected {width}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise WaveError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveError(f"{path}:{number}: value not finite")
        scale.append(values[0])
        for index, name in enumerate(names):
            if complex_data:
                columns[name].append(complex(values[1 + 2 * index], values[2 + 2 * index]))
            else:
                columns[name].append(values[1 + index])
    if any(b <= a for a, b in zip(scale, scale[1:])):
        raise WaveError(f"{path}: scale does not increase")
    return scale, columns


def column(columns, name, path="waveform"):
    """One vector by name, with a clear error when it is absent."""
    if name not in columns:
        raise WaveError(f"{path}: no vector {name} (has {', '.join(columns)})")
    return columns[name]
