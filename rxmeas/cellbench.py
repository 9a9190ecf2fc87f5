"""Command bench for a drawn cell whose deck also needs the cell's schematic, as a driver or a load.

signoff puts the extraction in place of every instance of a listed cell, so a deck that drives the
extracted stage from a schematic stage of the same name would simulate three extractions. Here the
deck names its schematic copies CELL_sch, and

    python3 -m rxmeas.cellbench DECK SCHEMATIC

writes in $SIGNOFF_DIR the schematic with its subcircuit renamed (CELL_sch.spice) and run.sp: the
deck's title, $SIGNOFF_HEADER, $SIGNOFF_NETLIST (the extracted CELL), the renamed copy, and the
deck's body without its own include of the schematic. It runs ngspice there, prints every figure
that the deck printed as `name = number`, and exits non-zero when the deck cannot be built, ngspice
fails or reports an error, or no figure was printed.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")


class CellBenchError(RuntimeError):
    """The deck or the schematic cannot be used, or the run failed."""


def cell_name(schematic_text):
    names = re.findall(r"^\.subckt\s+(\S+)", schematic_text, flags=re.MULTILINE | re.IGNORECASE)
    if len(names) != 1:
        raise CellBenchError(f"the schematic holds {len(names)} subcircuits, not one")
    return names[0]


def renamed(schematic_text, cell):
    """The schematic with its subcircuit named CELL_sch."""
    pattern = re.compile(rf"^(\.subckt|\.ends)(\s+){re.escape(cell)}\b", flags=re.MULTILINE | re.IGNORECASE)
    text, count = pattern.subn(rf"\g<1>\g<2>{cell}_sch", schematic_text)
    if count < 1:
        raise CellBenchError(f"no .subckt {cell} to rename")
    return text


def build_deck(deck_text, schematic_rel, header, netlist, copy, root=ROOT):
    """run.sp from the deck: its own include of the schematic gives way to the netlist and the copy."""
    lines = deck_text.splitlines()
    if len(lines) < 2:
        raise CellBenchError("the deck has no body")
    include = f".include $ROOT/{schematic_rel}"
    body = lines[1:]
    kept = [line for line in body if line.strip() != include]
    if len(kept) == len(body):
        raise CellBenchError(f"the deck has no line '{include}'")
    text = "\n".join(kept).replace("$ROOT", str(root))
    return "\n".join([lines[0], header, f".include {netlist}", f".include {copy}", text]) + "\n"


def figures(log):
    """Every `name = number` line that the deck printed, in order."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return found


def run(deck, schematic, folder, header, netlist, root=ROOT):
    deck_path = root / deck
    schematic_text = (root / schematic).read_text()
    cell = cell_name(schematic_text)
    deck_text = deck_path.read_text()
    if f"{cell}_sch" not in deck_text:
        raise CellBenchError(f"the deck instantiates no {cell}_sch")
    copy = folder / f"{cell}_sch.spice"
    copy.write_text(renamed(schematic_text, cell))
    run_deck = folder / "run.sp"
    run_deck.write_text(build_deck(deck_text, schematic, header, netlist, copy, root))
    done = subprocess.run(["ngspice", "-b", run_deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    failed = [line for line in log.splitlines() if line.lstrip().lower().startswith("error")]
    if done.returncode != 0 or failed:
        raise CellBenchError(f"ngspice failed, see {folder / 'run.log'}")
    found = figures(log)
    if not found:
        raise CellBenchError(f"the deck printed no figure, see {folder / 'run.log'}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("deck", help="the deck, from the project's root")
    parser.add_argument("schematic", help="the cell's schematic, from the project's root")
    args = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
        if not Path(netlist).is_file():
            raise CellBenchError(f"SIGNOFF_NETLIST {netlist} is not a file")
        found = run(args.deck, args.schematic, folder, header, netlist)
    except KeyError as error:
        print(f"cellbench: {error.args[0]} is not set", file=sys.stderr)
        return 1
    except (OSError, CellBenchError) as error:
        print(f"cellbench: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
