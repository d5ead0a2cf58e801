import numpy as np

import datafile

FILE = "psrr.dat"
POINTS = (("psrr_1k_db", 1e3), ("psrr_100k_db", 1e5), ("psrr_1m_db", 1e6))
VOUT = 0.8
VOUT_LIMIT = 20e-3
GAIN = 2.0
GAIN_TOLERANCE = 0.02


def on_log_axis(frequency, values, target):
    """Values interpolated on a log frequency axis."""
    return float(np.interp(np.log10(target), np.log10(frequency), values))


def measure():
    data = datafile.read_scaled(FILE, 6)
    frequency = data[:, 0]
    signal = data[:, 1] + 1j * data[:, 2]
    supply = data[:, 3] + 1j * data[:, 4]
    vout = data[:, 5]

    if frequency[0] <= 0:
        raise datafile.DataError(f"{FILE}: frequencies must be positive")
    if np.any(np.diff(frequency) == 0):
        raise datafile.DataError(f"{FILE}: a frequency is written twice")
    lowest, highest = POINTS[0][1], POINTS[-1][1]
    if frequency[0] > lowest or frequency[-1] < highest:
        raise datafile.DataError(f"{FILE}: the sweep covers {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
                                 f"not {lowest:g} to {highest:g} Hz")
    if np.ptp(vout) != 0:
        raise datafile.DataError(f"{FILE}: the operating point of vout is not one value")

    if abs(vout[0] - VOUT) > VOUT_LIMIT:
        datafile.guard(f"psrr: the output sits at {vout[0]:.4f} V, not {VOUT:g} V, so nothing is printed")
        return
    gain = on_log_axis(frequency, np.abs(signal), lowest)
    if abs(gain - GAIN) > GAIN_TOLERANCE * GAIN:
        datafile.guard(f"psrr: the signal gain at 1 kHz is {gain:.4g}, outside 2 +-2%, so nothing is printed")
        return
    if np.any(np.abs(signal) == 0) or np.any(np.abs(supply) == 0):
        datafile.guard("psrr: a gain is zero at some frequency, so nothing is printed")
        return

    rejection = 20 * np.log10(np.abs(signal) / np.abs(supply))
    for name, target in POINTS:
        datafile.figure(name, on_log_axis(frequency, rejection, target))


if __name__ == "__main__":
    datafile.main(measure, "psrr")
