import re
import sys

import datafile

FILE = "cells.spice"
EXTRACTED = "extracted by Magic"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)")


def capacitance(value):
    match = VALUE.fullmatch(value.lower())
    if not match:
        return None
    number, prefix = match.groups()
    return float(number) * SCALE[prefix]


def subcircuit(text, cell):
    """Lines of one subcircuit, with continuation lines joined, and whether it was extracted."""
    lines = []
    extracted = False
    inside = False
    for line in text.splitlines():
        stripped = line.strip()
        if not inside:
            if EXTRACTED in stripped and cell in stripped:
                extracted = True
            fields = stripped.split()
            if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == cell:
                inside = True
            continue
        if stripped.lower().startswith(".ends"):
            return lines, extracted
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)
    if inside:
        raise datafile.DataError(f"{FILE}: {cell} has no .ends")
    raise datafile.DataError(f"{FILE}: no subcircuit {cell}")


def net_capacitance(text, cell, net):
    """Sum of the capacitors of an extracted cell that touch net, in farads, or None if not extracted."""
    lines, extracted = subcircuit(text, cell)
    if not extracted:
        return None
    total = 0.0
    for line in lines:
        fields = line.split()
        if not fields[0].lower().startswith("c"):
            continue
        if len(fields) < 4:
            raise datafile.DataError(f"{FILE}: capacitor line '{line}' is short")
        value = capacitance(fields[3])
        if value is None or value < 0:
            raise datafile.DataError(f"{FILE}: capacitor line '{line}' has no value")
        if net in fields[1:3] and fields[1] != fields[2]:
            total += value
    return total


def print_net(cell, net):
    _, text = datafile.read_text(FILE)
    total = net_capacitance(text, cell, net)
    if total is None:
        datafile.guard(f"wiring: {cell} is not extracted in this run, so no {net} figure")
    else:
        datafile.figure(f"{net}_wiring_ff", 1e15 * total)


def main():
    if len(sys.argv) != 3:
        raise datafile.DataError("usage: wiring.py CELL NET")
    print_net(sys.argv[1], sys.argv[2])


if __name__ == "__main__":
    datafile.main(main, "wiring")
