"""Break a loop inside a subcircuit: move the MOS gates on one net to a new net.

Works on a schematic or an extracted netlist alike. The net's drivers (drains, resistors, wiring
capacitance) stay on the old net, so a probe placed between the two nets sees the real loading.
"""

import re


class SplitError(ValueError):
    """The netlist cannot be split as asked."""


def _logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _is_mos(fields):
    model = next((f for f in fields[1:] if "=" not in f and re.search(r"[np]fet", f, re.I)), None)
    return fields[0][0].lower() in "xm" and model is not None


def split_gates(text, subckt, net, gate_net):
    """Return (netlist, count): gates of MOS on `net` inside `subckt` moved to `gate_net`."""
    lines = _logical_lines(text)
    inside, found, moved, others = False, False, 0, 0
    out = []
    for line in lines:
        fields = line.split()
        head = fields[0].lower() if fields else ""
        if head == ".subckt" and len(fields) > 1 and fields[1].lower() == subckt.lower():
            inside, found = True, True
            ports = [f.lower() for f in fields[2:] if "=" not in f]
            if gate_net.lower() in ports:
                raise SplitError(f"{gate_net} is already a port of {subckt}")
        elif head.startswith(".ends") and inside:
            inside = False
        elif inside and fields and not head.startswith(("*", ".", ";")):
            nets = [f.lower() for f in fields[1:]]
            if gate_net.lower() in nets:
                raise SplitError(f"{gate_net} is already a net of {subckt}")
            # SPICE names ignore case, and Magic writes inner nets in lower case
            if _is_mos(fields) and len(fields) > 4 and nets[1] == net.lower():
                fields[2] = gate_net
                line = " ".join(fields)
                moved += 1
            elif net.lower() in nets[:4]:
                others += 1
        out.append(line)
    if not found:
        raise SplitError(f"no subcircuit {subckt}")
    if moved == 0:
        raise SplitError(f"no MOS gate on {net} in {subckt}")
    if others == 0:
        raise SplitError(f"nothing drives {net} in {subckt} once its gates are moved")
    return "\n".join(out) + "\n", moved


def insert_lines(text, subckt, lines):
    """Add element lines at the end of `subckt`."""
    out, inside, done = [], False, False
    for line in text.splitlines():
        fields = line.split()
        head = fields[0].lower() if fields else ""
        if head == ".subckt" and len(fields) > 1 and fields[1].lower() == subckt.lower():
            inside = True
        elif head.startswith(".ends") and inside:
            out.extend(lines)
            inside, done = False, True
        out.append(line)
    if not done:
        raise SplitError(f"no subcircuit {subckt} to add lines to")
    return "\n".join(out) + "\n"


def set_gate(text, subckt, device, gate_net):
    """Return the netlist with the gate of MOS `device` inside `subckt` tied to `gate_net`."""
    out, inside, done = [], False, False
    for line in _logical_lines(text):
        fields = line.split()
        head = fields[0].lower() if fields else ""
        if head == ".subckt" and len(fields) > 1 and fields[1].lower() == subckt.lower():
            inside = True
        elif head.startswith(".ends") and inside:
            inside = False
        elif inside and fields and fields[0].lower() == device.lower():
            if not _is_mos(fields) or len(fields) < 5:
                raise SplitError(f"{device} in {subckt} is not a MOS")
            fields[2] = gate_net
            line = " ".join(fields)
            done = True
        out.append(line)
    if not done:
        raise SplitError(f"no device {device} in {subckt}")
    return "\n".join(out) + "\n"
