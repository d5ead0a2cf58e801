import argparse

import chop
import datafile

COLUMNS = 7
PIN_LOW = 0.1
PIN_HIGH = 0.9
INPUT_MATCH = 1e-6


def pin_state(rail, pin, crossing):
    """State the pin asks for at a crossing: a low, b high, None between the rails."""
    level = datafile.at(pin, crossing)
    if level <= PIN_LOW * rail:
        return "a"
    if level >= PIN_HIGH * rail:
        return "b"
    return None


def states(rail, openings, closings, pin, cha, chb):
    """Chopper state of each acquisition, from the pin and the phases at its closing and opening, or a guard message."""
    found = []
    for number, opening in enumerate(openings, 1):
        before = [closing for closing in closings if closing[:2] < opening[:2]]
        ends = ([before[-1]] if before else []) + [opening]
        asked = [pin_state(rail, pin, crossing) for crossing in ends]
        if None in asked:
            return f"the chop pin at acquisition {number} is ambiguous"
        if len(set(asked)) > 1:
            return f"the chop pin changes during acquisition {number}"
        phases = [chop.state_of(rail, datafile.at(cha, crossing), datafile.at(chb, crossing)) for crossing in ends]
        if any(phase != asked[-1] for phase in phases):
            return f"the chopper phases at acquisition {number} do not follow the pin"
        found.append(asked[-1])
    return found


def measure():
    parser = argparse.ArgumentParser()
    parser.add_argument("--count", type=int, required=True, help="openings the deck makes, two for each pair")
    count = parser.parse_args().count
    if count < 2 or count % 2:
        raise datafile.DataError(f"--count {count} is not a positive even number")

    data = datafile.read_scaled("chopacquire.dat", COLUMNS)
    _, vin, vcap, vtrack, pin, cha, chb = data.T

    # switch openings are the falling crossings of half the vtrack swing, closings the rising ones
    half = (vtrack.min() + vtrack.max()) / 2
    found = datafile.crossings(vtrack, half)
    openings = [crossing for crossing in found if crossing[2] < 0]
    closings = [crossing for crossing in found if crossing[2] > 0]
    if len(openings) != count:
        datafile.guard(f"chopacquire: found {len(openings)} switch openings, expected {count}")
        return

    # the rail is the high level of vtrack, which the deck drives to vdd as it does the chop pin
    held = states(vtrack.max(), openings, closings, pin, cha, chb)
    if isinstance(held, str):
        datafile.guard(f"chopacquire: {held}")
        return

    gain = datafile.closed_loop_gain()
    inputs = [datafile.at(vin, opening) for opening in openings]
    errors = [datafile.at(vcap, opening) - gain * level for opening, level in zip(openings, inputs)]

    # consecutive acquisitions pair up, one in each state at one input
    means, splits = [], []
    for first in range(0, count, 2):
        number = first // 2 + 1
        if {held[first], held[first + 1]} != {"a", "b"}:
            datafile.guard(f"chopacquire: pair {number} is in state {held[first]} twice")
            return
        if abs(inputs[first] - inputs[first + 1]) > INPUT_MATCH:
            datafile.guard(f"chopacquire: the input moves within pair {number}")
            return
        means.append((errors[first] + errors[first + 1]) / 2)
        splits.append(abs(errors[first] - errors[first + 1]) / 2)

    datafile.figure("chop_acquire_err_mv", 1e3 * max(abs(mean) for mean in means))
    datafile.figure("chop_acquire_single_mv", 1e3 * max(abs(error) for error in errors))
    datafile.figure("chop_acquire_split_mv", 1e3 * max(splits))


if __name__ == "__main__":
    datafile.main(measure, "chopacquire")
