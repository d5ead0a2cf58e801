import re

import numpy as np

import datafile

TOTAL = "supply_total.txt"
NETLIST = "supply_netlist.txt"
CURRENTS = "supply_currents.dat"

WINDOW = (8e-6, 10e-6)
# ngspice's cutout leaves out the last row, so the rows may stop a step short of the window
EDGE_SHARE = 0.01
VOUT = 1.3
VOUT_BAND = 0.02
SUM_TOLERANCE = 0.005

# nets of the bench
SUPPLY = "vdd"
OUTPUT = "out"

REFERENCE = "xdut.xcore.xbias."
MIRRORS = "xdut.xcore.xmir."
OPAMP = "xdut.xcore.xamp."

# the Rz servo's devices, named MV
SERVO = re.compile(r"x?mv")

# the op-amp is extracted, so its branches are told by the net that each device on vdd
# feeds, whose labels the layout keeps, and not by device names
BRANCHES = {
    "tail": {OPAMP + "tail"},
    "folding": {OPAMP + "d3", OPAMP + "d4"},
    "second_stage": {OUTPUT},
}

# the vector of each kind of element and the terminals that carry its current;
# gate and junction leakage is left out, and a capacitor carries no mean current
VECTORS = {"m": "id", "r": "i", "d": "id"}
CARRIERS = {"m": (0, 2), "r": (0, 1), "d": (0, 1)}

LISTED = re.compile(r"\s*\d+ : (.*)")


def block(path):
    if path.startswith(REFERENCE):
        return "reference"
    if path.startswith(MIRRORS):
        return "servo" if SERVO.match(path[len(MIRRORS):]) else "mirrors"
    if path.startswith(OPAMP):
        return "opamp"
    return None


def devices():
    """Elements of the driver with a terminal on vdd, as (vector, block, far net)."""
    path, text = datafile.read_text(NETLIST)
    if not text.strip():
        raise datafile.DataError(f"{path}: empty")
    if not text.endswith("\n"):
        raise datafile.DataError(f"{path}: truncated, the last line has no line end")

    # the first line is the title
    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()][1:]
    found = []
    for number, line in lines:
        match = LISTED.fullmatch(line)
        if not match:
            raise datafile.DataError(f"{path}: line {number} is not a numbered netlist line")
        card = match.group(1).split()
        if not card or card[0][0] in ".*":
            continue
        name, nodes = card[0], card[1:]
        kind = name[0]
        owner = block(name.partition(".")[2])
        if owner is None or kind == "c" or SUPPLY not in nodes[:4]:
            continue
        if kind not in VECTORS:
            raise datafile.DataError(f"{path}: line {number}, no current is read for {name} on {SUPPLY}")

        if len(nodes) <= max(CARRIERS[kind]):
            raise datafile.DataError(f"{path}: line {number}, {name} has too few nodes")
        ends = [nodes[index] for index in CARRIERS[kind]]
        if ends.count(SUPPLY) != 1:
            continue
        far = ends[1 - ends.index(SUPPLY)]
        found.append((f"@{name}[{VECTORS[kind]}]", owner, far))
    return found


def currents(vectors):
    """Mean of each vector over the window, in A."""
    path, text = datafile.read_text(CURRENTS)
    header = next((line.split() for line in text.splitlines() if line.strip()), [])
    data = datafile.read_scaled(CURRENTS, max(len(header), 1))
    time = data[:, 0]

    start, end = WINDOW
    if time[0] > start or time[-1] < end - EDGE_SHARE * (end - start):
        raise datafile.DataError(f"{path}: the rows span {time[0]:.6g} to {time[-1]:.6g} s, not the window")

    means = {}
    for vector in vectors:
        columns = [index for index, name in enumerate(header) if name == vector]
        if len(columns) != 1:
            raise datafile.DataError(f"{path}: {vector} is in {len(columns)} columns, not one")
        # ngspice gives a channel current in its direction of conduction, whichever end is
        # drawn as the drain, and all that meets the top rail flows out of it
        means[vector] = datafile.time_mean(time, np.abs(data[:, columns[0]]), start, end)
    return means


def measure():
    total = datafile.read_printed(TOTAL)
    missing = {"idd_mean", "vout_mean"} - total.keys()
    if missing:
        raise datafile.DataError(f"{TOTAL}: no {min(missing)}")
    found = devices()
    for name in ("reference", "mirrors", "opamp"):
        if not any(owner == name for _, owner, _ in found):
            raise datafile.DataError(f"{NETLIST}: no device of the {name} on {SUPPLY}")
    for branch, nets in BRANCHES.items():
        if not any(owner == "opamp" and far in nets for _, owner, far in found):
            raise datafile.DataError(f"{NETLIST}: no device of the op-amp from {SUPPLY} to {' or '.join(sorted(nets))}")
    means = currents({vector for vector, _, _ in found})

    if abs(total["vout_mean"] - VOUT) >= VOUT_BAND:
        datafile.guard(f"supply: shares withheld, the output sits at {total['vout_mean']:.4g} V, not {VOUT} V")
        return

    shares = dict.fromkeys(["reference", "mirrors", "servo", "opamp"], 0.0)
    branches = dict.fromkeys(BRANCHES, 0.0)
    for vector, owner, far in found:
        shares[owner] += 1e6 * means[vector]
        for branch, nets in BRANCHES.items():
            if owner == "opamp" and far in nets:
                branches[branch] += 1e6 * means[vector]

    idd = total["idd_mean"]
    accounted = sum(shares.values())
    if abs(accounted - idd) > SUM_TOLERANCE * abs(idd):
        datafile.guard(f"supply: shares withheld, they add up to {accounted:.6g} uA against idd_ua {idd:.6g} uA")
        return

    for name, value in shares.items():
        datafile.figure(f"idd_{name}_ua", value)
    for name, value in branches.items():
        datafile.figure(f"idd_{name}_ua", value)


if __name__ == "__main__":
    datafile.main(measure, "supply")
