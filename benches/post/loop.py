import argparse

import numpy as np

import datafile
import wiring

LEVELS = ("0p3", "0p8", "1p3")
LOW_GAIN = 10.0


def loop_gain(data):
    """Loop gain T from the two probe runs, positive at DC for negative feedback.

    The four responses are combined as in M. Tian et al., "Striving for
    small-signal stability", IEEE Circuits and Devices Magazine, 2001. Here v
    is the voltage of inn and i the current through Vprobe from mid to inn.
    Run 1 drives Vprobe and run 2 drives Iprobe into inn.
    """
    v1 = data[:, 1] + 1j * data[:, 2]
    i1 = data[:, 3] + 1j * data[:, 4]
    v2 = data[:, 5] + 1j * data[:, 6]
    i2 = data[:, 7] + 1j * data[:, 8]
    ratio = 2 * (i1 * v2 - v1 * i2) - v1 - i2
    return ratio / (1 - ratio)


def margin(name):
    """Phase margin in degrees and crossover in Hz of one probe file, or a guard message."""
    data = datafile.read_scaled(name, 9)
    frequency = data[:, 0]
    if np.any(frequency <= 0):
        raise datafile.DataError(f"{name}: frequencies must be positive")
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = loop_gain(data)
    if not np.all(np.isfinite(gain)):
        return f"loop: {name} gives no finite loop gain at some frequency"
    magnitude = np.maximum(np.abs(gain), 1e-300)
    if magnitude[0] <= LOW_GAIN:
        return f"loop: {name} has |T| of {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, not above {LOW_GAIN:g}"
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) >= 90:
        return f"loop: {name} has T at {phase[0]:.0f} deg at its lowest frequency, so the loop is not negative feedback there"

    # unity crossing in log-log
    unity = datafile.crossings(np.log(magnitude), 0.0)
    if len(unity) != 1:
        return f"loop: {name} crosses unity gain {len(unity)} times, expected once"
    crossing = unity[0]
    crossover = float(np.exp(datafile.at(np.log(frequency), crossing)))
    return 180.0 + datafile.at(phase, crossing), crossover


def measure():
    results = {level: margin(f"tian_{level}.dat") for level in LEVELS}
    chopper = datafile.read("chop_pole.dat", 5)[0]
    messages = [result for result in results.values() if isinstance(result, str)]
    for message in messages:
        datafile.guard(message)
    if messages:
        return

    worst = min(LEVELS, key=lambda level: results[level][0])
    phase_margin, crossover = results[worst]
    datafile.figure("pm_deg", phase_margin)
    datafile.figure("fc_mhz", 1e-6 * crossover)
    chopper_pole(chopper, max(result[1] for result in results.values()))


def chopper_pole(chopper, crossover):
    """Pole of each on switch of the output chopper with its gate line, against the highest crossover."""
    _, ron_ng, ron_n1, c_ng, c_n1 = chopper
    if min(ron_ng, ron_n1) <= 0 or min(c_ng, c_n1) <= 0:
        datafile.guard("loop: a chopper on-resistance or gate-line capacitance is not positive")
        return
    pole = min(1 / (2 * np.pi * ron_ng * c_ng), 1 / (2 * np.pi * ron_n1 * c_n1))
    datafile.figure("chop_ron_ng_ohm", ron_ng)
    datafile.figure("chop_ron_n1_ohm", ron_n1)
    datafile.figure("chop_pole_mhz", 1e-6 * pole)
    datafile.figure("chop_pole_ratio", pole / crossover)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--wiring", metavar="NET", help="also print the extracted core's wiring capacitance on NET")
    arguments = parser.parse_args()
    measure()
    if arguments.wiring:
        wiring.print_net("jiabuf_opamp", arguments.wiring)


if __name__ == "__main__":
    datafile.main(main, "loop")
