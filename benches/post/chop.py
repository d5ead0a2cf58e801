import numpy as np

import datafile

COLUMNS = 7
SLOPE_TOLERANCE = 0.02
PHASE_LOW = 0.1
PHASE_HIGH = 0.9
STATES = ("a", "b")


def state_of(supply, cha, chb):
    """Chopper state of a point: a with cha high and chb low, b the reverse, None otherwise."""
    high, low = PHASE_HIGH * supply, PHASE_LOW * supply
    if cha >= high and chb <= low:
        return "a"
    if chb >= high and cha <= low:
        return "b"
    return None


def referred_offset(vin, vout, gain, expected):
    """Input offset from the first and last points, with the loop gain corrected as in the offset bench.

    Returns the offset in volts, or a guard message.
    """
    if vin[-1] == vin[0]:
        return "the first and last points share one input"
    ideal = vin - vout / gain
    if ideal[-1] == ideal[0]:
        return "the first and last points share one corrected input"
    slope = (vout[-1] - vout[0]) / (ideal[-1] - ideal[0])
    if abs(slope - expected) > SLOPE_TOLERANCE * expected:
        return f"slope {slope:.4g} is outside {expected} +-2%"
    intercept = vout[0] - slope * ideal[0]
    return intercept / slope


def measure():
    data = datafile.read("chop.dat", COLUMNS)
    _, supply, cha, chb, vin, vout, gain = data.T
    expected = datafile.closed_loop_gain()

    if np.any(gain <= 0):
        row = int(np.flatnonzero(gain <= 0)[0]) + 1
        datafile.guard(f"chop: row {row} has no open-loop gain")
        return

    states = [state_of(*point) for point in zip(supply, cha, chb)]
    if None in states:
        datafile.guard(f"chop: row {states.index(None) + 1} has no clear chopper state")
        return

    offsets = {}
    for state in STATES:
        rows = np.array([each == state for each in states])
        if np.count_nonzero(rows) < 2:
            datafile.guard(f"chop: {np.count_nonzero(rows)} rows in state {state}, two are needed")
            return
        offset = referred_offset(vin[rows], vout[rows], gain[rows], expected)
        if isinstance(offset, str):
            datafile.guard(f"chop: state {state}, {offset}")
            return
        offsets[state] = offset

    datafile.figure("vos_a_uv", 1e6 * offsets["a"])
    datafile.figure("vos_b_uv", 1e6 * offsets["b"])
    datafile.figure("chop_residual_uv", 1e6 * (offsets["a"] + offsets["b"]) / 2)


if __name__ == "__main__":
    datafile.main(measure, "chop")
