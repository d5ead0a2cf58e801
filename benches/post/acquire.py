import argparse

import datafile
import gainchange

# time, vin, vcap and vtrack, and the gain pins gain0 and gain1 where the deck drives them itself
PLAIN = 4
WITH_PINS = 6


def columns(name):
    """Columns of the data file: WITH_PINS if its header names that many, else PLAIN, which read checks."""
    _, text = datafile.read_text(name)
    for line in text.splitlines():
        if line.strip():
            return WITH_PINS if len(line.split()) == WITH_PINS else PLAIN
    return PLAIN


def code_at(rail, gain0, gain1, crossing):
    """Gain selected by the pins at a crossing, or None if a pin sits between the rails."""
    levels = [datafile.at(pin, crossing) for pin in (gain0, gain1)]
    if any(gainchange.PIN_LOW * rail < level < gainchange.PIN_HIGH * rail for level in levels):
        return None
    return gainchange.gain_of(*(level >= gainchange.PIN_HIGH * rail for level in levels))


def pin_gains(openings, closings, vtrack, gain0, gain1):
    """Gain in force at each acquisition from the pins, at its closing and its opening, or a guard message.

    The rail is the high level of vtrack, which the deck drives to vdd as it does the pins.
    """
    rail = vtrack.max()
    gains = []
    for number, opening in enumerate(openings, 1):
        before = [closing for closing in closings if closing[:2] < opening[:2]]
        ends = ([before[-1]] if before else []) + [opening]
        codes = [code_at(rail, gain0, gain1, crossing) for crossing in ends]
        if None in codes:
            return f"the gain code at acquisition {number} is ambiguous"
        if len(set(codes)) > 1:
            return f"the gain code changes during acquisition {number}"
        gains.append(codes[-1])
    return gains


def measure():
    parser = argparse.ArgumentParser()
    parser.add_argument("--count", type=int, required=True, help="openings the deck makes")
    count = parser.parse_args().count

    width = columns("acquire.dat")
    data = datafile.read_scaled("acquire.dat", width)
    _, vin, vcap, vtrack = data.T[:PLAIN]

    # switch openings are the falling crossings of half the vtrack swing, closings the rising ones
    half = (vtrack.min() + vtrack.max()) / 2
    found = datafile.crossings(vtrack, half)
    openings = [crossing for crossing in found if crossing[2] < 0]
    closings = [crossing for crossing in found if crossing[2] > 0]
    if len(openings) != count:
        datafile.guard(f"acquire: found {len(openings)} switch openings, expected {count}")
        return

    # the gain in force: read from the pins where the deck saves them, else the run's deck parameter
    if width == WITH_PINS:
        gains = pin_gains(openings, closings, vtrack, *data.T[PLAIN:])
        if isinstance(gains, str):
            datafile.guard(f"acquire: {gains}")
            return
    else:
        gains = [datafile.closed_loop_gain()] * count

    errors = [datafile.at(vcap, opening) - gain * datafile.at(vin, opening) for opening, gain in zip(openings, gains)]
    datafile.figure("err_mv", 1e3 * max(abs(error) for error in errors))
    if width == WITH_PINS:
        for gain in sorted(set(gains)):
            worst = max(abs(error) for error, each in zip(errors, gains) if each == gain)
            datafile.figure(f"err_g{gain}_mv", 1e3 * worst)


if __name__ == "__main__":
    datafile.main(measure, "acquire")
