import math
import re

import datafile

FILE = "noise_1k.txt"
FREQUENCY = 1e3
TOTAL = "onoise_spectrum"
SHOWN = 8
SUM_TOLERANCE = 0.01

INNER_LEVEL = re.compile(r"x\d+")


def prefixes(vector):
    return {vector[:index] for index, character in enumerate(vector) if character in "._"}


def device(element):
    """Instance path of the device that holds a noise element, as a tuple of levels."""
    levels = element.split(".")
    if len(levels) < 3:
        return (element,)

    # the kit's res_high_po wraps its body and heads in one more instance (x0),
    # so a trailing level of that form is part of the same device
    path = levels[1:-1]
    while len(path) > 1 and INNER_LEVEL.fullmatch(path[-1]):
        path.pop()
    return tuple(level[1:] for level in path)


def short_names(devices):
    """The fewest trailing levels, two at least, that tell each device from every other."""
    names = {}
    for key in devices:
        for depth in range(min(2, len(key)), len(key) + 1):
            tail = key[-depth:]
            if not any(other != key and other[-depth:] == tail for other in devices):
                break
        names[key] = re.sub(r"[^a-z0-9_]", "_", "_".join(tail).lower())
    return names


def measure():
    values = datafile.read_printed(FILE)

    frequency = values.pop("frequency", None)
    if frequency is None or not math.isclose(frequency, FREQUENCY, rel_tol=1e-6):
        raise datafile.DataError(f"{FILE}: not a single point at 1 kHz")
    total = values.pop(TOTAL, None)
    if total is None:
        raise datafile.DataError(f"{FILE}: no {TOTAL}")
    if total <= 0:
        raise datafile.DataError(f"{FILE}: {TOTAL} is {total:g}")

    contributions = {vector: value for vector, value in values.items() if vector.startswith(("onoise.", "onoise_"))}
    if not contributions:
        raise datafile.DataError(f"{FILE}: no noise contributions")
    negative = [vector for vector, value in contributions.items() if value < 0]
    if negative:
        raise datafile.DataError(f"{FILE}: {negative[0]} is negative")

    # each element prints its total and then each generator under the total's name,
    # so only the vectors that no other vector extends are summed
    parents = set()
    for vector in contributions:
        parents |= prefixes(vector) & contributions.keys()
    powers = {}
    for vector, value in contributions.items():
        if vector in parents:
            continue
        element = min((prefixes(vector) & contributions.keys()) | {vector}, key=len)
        key = device(element[len("onoise") + 1:])
        powers[key] = powers.get(key, 0.0) + value**2

    accounted = sum(powers.values()) / total**2
    if abs(accounted - 1) > SUM_TOLERANCE:
        raise datafile.DataError(f"{FILE}: the contributions add up to {100 * accounted:.4g}% of {TOTAL}")

    ranked = sorted(powers, key=lambda key: (-powers[key], key))
    names = short_names(powers)
    lines = [(f"share_{names[key]}_pct", 100 * powers[key] / total**2) for key in ranked[:SHOWN]]
    if len(ranked) > SHOWN:
        lines.append(("share_rest_pct", 100 * sum(powers[key] for key in ranked[SHOWN:]) / total**2))
    if len({name for name, _ in lines}) != len(lines):
        raise datafile.DataError(f"{FILE}: two devices have one short name")

    for name, share in lines:
        datafile.figure(name, share)


if __name__ == "__main__":
    datafile.main(measure, "noise")
