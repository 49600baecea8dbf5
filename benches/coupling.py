#!/usr/bin/env python3
"""Coupling capacitance between the summing node x and the CDS output, read from the core's
extracted netlist, in fF."""
import argparse
import re
import sys
from pathlib import Path

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
# ngspice ignores letters after the scale, but here only the unit F may follow, so that a
# garbled value fails instead of reading as farads.
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?f?$")


class NetlistError(Exception):
    """The netlist cannot be read as the extraction of the cell."""


def spice_value(word):
    match = NUMBER.match(word.lower())
    if not match:
        raise ValueError(f"not a SPICE number: {word!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def subcircuit(path, cell):
    """Ports and element lines of one subcircuit, continuation lines joined."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    lines = []
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    ports, body = None, []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if ports is None:
            if head == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
                ports = [word.lower() for word in words[2:] if "=" not in word]
            continue
        if head == ".ends":
            return ports, body
        if head == ".subckt":
            raise NetlistError(f"{path}: nested subcircuit in {cell}")
        body.append(line)
    if ports is None:
        raise NetlistError(f"{path}: no subcircuit {cell}")
    raise NetlistError(f"{path}: subcircuit {cell} has no .ends")


def capacitors(path, cell):
    """(node, node, farad) of every capacitor line of the cell."""
    ports, body = subcircuit(path, cell)
    found = []
    for line in body:
        words = line.split()
        if not words[0].lower().startswith("c"):
            continue
        # Magic writes name, two nodes and a value. Anything more (a model, m=) would change
        # what the line means, so it is refused rather than guessed at.
        if len(words) != 4:
            raise NetlistError(f"{path}: unparsed capacitor line {line.strip()!r}")
        try:
            value = spice_value(words[3])
        except ValueError:
            raise NetlistError(f"{path}: unparsed capacitor line {line.strip()!r}") from None
        if value < 0:
            raise NetlistError(f"{path}: negative capacitor in {line.strip()!r}")
        found.append((words[1].lower(), words[2].lower(), value))
    return ports, found


def between(found, first, second):
    return sum(value for a, b, value in found if {a, b} == {first, second})


def coupling(path, cell="core", node="x", outputs=("out", "ota_out")):
    """Capacitance from node to each output net and their sum, in fF."""
    ports, found = capacitors(path, cell)
    missing = [net for net in (node, *outputs) if net not in ports]
    if missing:
        raise NetlistError(f"{path}: {cell} has no port {' '.join(missing)}")
    # A schematic netlist carries no wire capacitance, and would read as zero coupling.
    if not any(node in (a, b) for a, b, _ in found):
        raise NetlistError(f"{path}: no capacitor on {node}; not an extracted netlist")
    parts = {net: between(found, node, net) * 1e15 for net in outputs}
    return parts, sum(parts.values())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("--cell", default="core")
    args = parser.parse_args(argv)
    try:
        parts, total = coupling(args.netlist, args.cell)
    except NetlistError as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1

    # ota_out and out are one net once lemcds_cds straps them, so both parts count towards the
    # charge that x picks up from the output and the total is judged.
    print(f"x_out_ff = {parts['out']:.6g}")
    print(f"x_ota_out_ff = {parts['ota_out']:.6g}")
    print(f"total_ff = {total:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
