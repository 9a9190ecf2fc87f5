"""Input-referred noise split by block, from ngspice's integrated noise contributions."""

import math

BLOCKS = ("xtia", "xla", "xbuf", "xocl", "xbias", "xpd", "xcdr")


class NoiseError(ValueError):
    """The contributions cannot be split."""


def device_totals(values):
    """Integrated output noise (V rms) of each device, without its partial sources.

    ngspice names a contribution onoise_total_<device> for resistors and onoise_total.<device> for
    BSIM4 devices, and a device's partial sources add _<source> or .<source> to its name.
    """
    names = {}
    for key, value in values.items():
        for prefix in ("onoise_total_", "onoise_total."):
            if key.startswith(prefix):
                names[key[len(prefix):]] = value
    if not names:
        raise NoiseError("no device contributions: run .noise with a points-per-summary value")
    devices = {}
    for name, value in names.items():
        cuts = [index for index, char in enumerate(name) if char in "._"]
        if not any(name[:cut] in names for cut in cuts):
            devices[name] = value
    return devices


def block_of(device):
    path = device.split(".")
    for block in BLOCKS:
        if block in path:
            return block
    return "other"


def split(values, transimpedance, tolerance=0.02):
    """Input-referred rms noise (A) of each block; the blocks must add up to the total."""
    if "onoise_total" not in values:
        raise NoiseError("no total output noise")
    if transimpedance <= 0:
        raise NoiseError("transimpedance must be positive")
    squares = {}
    for device, rms in device_totals(values).items():
        block = block_of(device)
        squares[block] = squares.get(block, 0.0) + rms * rms
    total = values["onoise_total"]
    added = math.sqrt(sum(squares.values()))
    if abs(added - total) > tolerance * total:
        raise NoiseError(f"contributions add to {added:.4g} V against a total of {total:.4g} V")
    return {block: math.sqrt(square) / transimpedance for block, square in squares.items()}
