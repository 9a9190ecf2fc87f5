#!/usr/bin/env python3
"""Write the photodiode pattern includes of the eye benches."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from rxmeas import levels, lospattern, pattern, ratetoggle  # noqa: E402

here = Path(__file__).resolve().parent
for name, rate in pattern.RATES.items():
    path = here / f"prbs7_{name}.inc"
    path.write_text(pattern.include_text(name, rate))
    print(path.name)

path = here / "prbs7_1g00_levels.inc"
path.write_text(levels.include_text("1g00", pattern.RATES["1g00"]))
print(path.name)

path = here / "prbs7_unit.inc"
path.write_text(lospattern.unit_pattern_text())
print(path.name)

for name in lospattern.EVENTS:
    path = here / f"los_{name}.inc"
    path.write_text(lospattern.include_text(name))
    print(path.name)

path = here / "los_light_on.inc"
path.write_text(lospattern.light_on_text())
print(path.name)

path = here / "rate_toggle.inc"
path.write_text(ratetoggle.include_text())
print(path.name)
