#!/usr/bin/env python3
"""Write the photodiode pattern includes of the eye benches."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from rxmeas import pattern  # noqa: E402

for name, rate in pattern.RATES.items():
    path = Path(__file__).resolve().parent / f"prbs7_{name}.inc"
    path.write_text(pattern.include_text(name, rate))
    print(path.name)
