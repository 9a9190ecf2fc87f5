"""Wiring capacitance on a net of a subcircuit: the sum of every capacitor element (C...) with one
end on the net, to ground or to any other net, as in an extracted netlist or a schematic's wire
loads. Device capacitances (MOS junctions, subcircuit capacitors) are not counted."""

import re
from pathlib import Path

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}


class NetCapError(ValueError):
    """The netlist cannot give the capacitance asked for."""


def spice_number(text):
    """A SPICE number with an optional scale suffix and unit letters: 1.5f, 2e-15, 10fF."""
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise NetCapError(f"{text!r} is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def _logical_lines(text):
    lines = []
    for line in text.splitlines():
        line = re.split(r"[;$]", line, maxsplit=1)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def net_capacitance(text, subckt, net):
    """Sum in farads of the capacitors inside `subckt` with one end on `net` (case-insensitive)."""
    inside, found, total, count = False, False, 0.0, 0
    want = net.lower()
    for line in _logical_lines(text):
        fields = line.split()
        if not fields:
            continue
        head = fields[0].lower()
        if head == ".subckt":
            if len(fields) > 1 and fields[1].lower() == subckt.lower():
                inside, found = True, True
            continue
        if head.startswith(".ends"):
            inside = False
            continue
        if not inside or not head.startswith("c"):
            continue
        if len(fields) < 4:
            raise NetCapError(f"capacitor line too short: {line!r}")
        value = fields[3].split("=", 1)[-1]
        if want in (fields[1].lower(), fields[2].lower()):
            total += spice_number(value)
            count += 1
    if not found:
        raise NetCapError(f"no subcircuit {subckt}")
    if count == 0:
        raise NetCapError(f"no capacitor on {net} in {subckt}")
    return total


def mismatch_pct(a, b):
    """Difference of two capacitances over their mean, in percent."""
    if a <= 0 or b <= 0:
        raise NetCapError("a capacitance is not positive")
    return 100.0 * abs(a - b) / (0.5 * (a + b))


def input_figures(path, subckt="tia"):
    """cin_inp_ff, cin_inn_ff and their mismatch from the netlist at `path`."""
    path = Path(path)
    if not path.is_file():
        raise NetCapError(f"{path}: no such file")
    text = path.read_text()
    inp = net_capacitance(text, subckt, "INP")
    inn = net_capacitance(text, subckt, "INN")
    return {"cin_inp_ff": 1e15 * inp, "cin_inn_ff": 1e15 * inn,
            "cin_mismatch_pct": mismatch_pct(inp, inn)}
