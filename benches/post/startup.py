import argparse

import numpy as np

import datafile

VOUT_SHARE = 0.01
IREF_SHARE = 0.02
VRZ_SHARE = 0.02
KICK_SHARE = 0.01
FINAL_SHARE = 0.05
HOLD_SHARE = 0.1
IREF_FLOOR = 0.5e-6


def measure():
    parser = argparse.ArgumentParser()
    parser.add_argument("--target", type=float, required=True, help="settled vout in V")
    target = parser.parse_args().target

    data = datafile.read_scaled("startup.dat", 6)
    time, _, vout, iref, ikick, vrz = data.T
    duration = time[-1] - time[0]
    if duration <= 0:
        raise datafile.DataError("startup.dat spans no time")

    final_iref = datafile.time_mean(time, iref, time[-1] - FINAL_SHARE * duration, time[-1])
    if final_iref <= IREF_FLOOR:
        datafile.guard(f"startup: final iref is {1e6 * final_iref:.3g} uA, not above {1e6 * IREF_FLOOR:g} uA")
        return
    final_vrz = datafile.time_mean(time, vrz, time[-1] - FINAL_SHARE * duration, time[-1])
    if final_vrz <= 0:
        datafile.guard(f"startup: final vrz is {final_vrz:.3g} V, not positive")
        return

    # the kick counts in either direction
    conditions = {
        "vout": np.abs(vout - target) - VOUT_SHARE * abs(target),
        "iref": np.abs(iref - final_iref) - IREF_SHARE * final_iref,
        "kick current": np.abs(ikick) - KICK_SHARE * final_iref,
        "vrz": np.abs(vrz - final_vrz) - VRZ_SHARE * final_vrz,
    }
    latest = time[-1] - HOLD_SHARE * duration
    times = []
    for name, excess in conditions.items():
        settled = datafile.settled_after(time, excess)
        if settled is None or settled > latest:
            datafile.guard(f"startup: {name} does not hold its limit over the last 10% of the run")
            return
        times.append(settled - time[0])

    datafile.figure("t_start_us", 1e6 * max(times))


if __name__ == "__main__":
    datafile.main(measure, "startup")
