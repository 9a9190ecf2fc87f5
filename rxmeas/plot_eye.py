"""Eye diagram of a PRBS7 run, folded over two UI at the measured sampling instant."""

import argparse
from pathlib import Path

import numpy as np

from rxmeas import eye, pattern, wavefile


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--rate", choices=sorted(pattern.RATES), default="1g00")
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    unit = 1.0 / pattern.RATES[args.rate]
    time, columns = wavefile.read(args.data)
    value = np.array(wavefile.column(columns, "outd", str(args.data)))
    time = np.array(time)
    result = eye.measure(time, value, pattern.bits(), unit, pattern.START, pattern.PREAMBLE)
    origin = pattern.START + pattern.PREAMBLE * unit + result.delay - unit
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for trace in range(len(pattern.bits()) - pattern.PREAMBLE - 1):
        begin = origin + trace * unit
        keep = (time >= begin) & (time <= begin + 2 * unit)
        axes.plot(1e12 * (time[keep] - begin), 1e3 * value[keep], color="tab:blue", linewidth=0.6)
    axes.set_xlabel("time (ps)")
    axes.set_ylabel("OUTP - OUTN (mV)")
    axes.set_title(f"PRBS7 at {pattern.RATES[args.rate] / 1e9:g} Gb/s: opening "
                   f"{result.opening_pct:.1f} %, DJ {result.dj_ui:.3f} UI")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    args.png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.png)
    print(args.png)


if __name__ == "__main__":
    main()
