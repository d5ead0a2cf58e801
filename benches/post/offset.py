import numpy as np

import datafile

SLOPE_TOLERANCE = 0.02


def measure():
    data = datafile.read("offset.dat", 4)
    if len(data) < 2:
        raise datafile.DataError("offset.dat holds one row, two are needed")
    _, vin, vout, gain = data.T
    expected = datafile.closed_loop_gain()

    if np.any(gain <= 0):
        row = int(np.flatnonzero(gain <= 0)[0]) + 1
        datafile.guard(f"offset: row {row} has no open-loop gain")
        return

    if vin[-1] == vin[0]:
        datafile.guard("offset: the first and last points share one input")
        return

    # refer each point to the ideal amplifier input
    ideal = vin - vout / gain
    if ideal[-1] == ideal[0]:
        datafile.guard("offset: the first and last points share one corrected input")
        return

    slope = (vout[-1] - vout[0]) / (ideal[-1] - ideal[0])
    intercept = vout[0] - slope * ideal[0]
    datafile.figure("slope", slope)
    if abs(slope - expected) > SLOPE_TOLERANCE * expected:
        datafile.guard(f"offset: slope {slope:.4g} is outside {expected} +-2%")
        return
    datafile.figure("vos_mv", 1e3 * intercept / slope)

    # end-point gain as the converter sees it, finite loop gain included
    gain_end = (vout[-1] - vout[0]) / (vin[-1] - vin[0])
    datafile.figure("gain_error_pct", 100 * (gain_end / expected - 1))


if __name__ == "__main__":
    datafile.main(measure, "offset")
