import numpy as np

import chop
import datafile
import settle

COLUMNS = 7
EDGES = 2
BAND_SHARE = 1e-3
LEAVE_SHARE = 0.1
FOLLOW_SHARE = 0.05
SUPPLY_SPREAD = 1e-3


def plateaus(pin, edges, vdd):
    """Sample bounds of the plateaus around the pin edges, or a guard message.

    A plateau ends where the pin leaves its level by LEAVE_SHARE of vdd, ahead of the next edge.
    """
    starts, ends = [0], []
    for number, (index, _, direction) in enumerate(edges, 1):
        old = 0.0 if direction > 0 else vdd
        held = np.flatnonzero(np.abs(pin[: index + 1] - old) <= LEAVE_SHARE * vdd)
        if held.size == 0 or held[-1] <= starts[-1]:
            return f"the pin has no flat level ahead of edge {number}"
        ends.append(int(held[-1]))
        starts.append(index + 1)
    ends.append(len(pin) - 1)
    return starts, ends


def measure():
    data = datafile.read_scaled("chopsettle.dat", COLUMNS)
    time, vin, pin, cha, chb, vout, supply = data.T

    if np.ptp(supply) > SUPPLY_SPREAD:
        datafile.guard(f"chopsettle: the supply column moves by {1e3 * np.ptp(supply):.1f} mV, not a fixed vdd")
        return
    vdd = float(np.mean(supply))

    edges = datafile.crossings(pin, vdd / 2)
    if len(edges) != EDGES:
        datafile.guard(f"chopsettle: {len(edges)} chop edges found, expected {EDGES}")
        return
    bounds = plateaus(pin, edges, vdd)
    if isinstance(bounds, str):
        datafile.guard(f"chopsettle: {bounds}")
        return
    starts, ends = bounds

    # final value, input and chopper state over the last part of each plateau
    windows = [(time[end] - settle.FINAL_SHARE * (time[end] - time[start]), time[end])
               for start, end in zip(starts, ends)]
    finals = [datafile.time_mean(time, vout, *window) for window in windows]
    states = [chop.state_of(vdd, *(datafile.time_mean(time, phase, *window) for phase in (cha, chb)))
              for window in windows]
    gain = datafile.closed_loop_gain()
    for number, (window, final, state) in enumerate(zip(windows, finals, states), 1):
        target = gain * datafile.time_mean(time, vin, *window)
        if abs(final - target) > FOLLOW_SHARE * abs(target):
            datafile.guard(f"chopsettle: vout ends plateau {number} at {final:.4g} V, "
                           f"not near {gain}*vin, {target:.4g} V")
            return
        if state is None:
            datafile.guard(f"chopsettle: no clear chopper state at the end of plateau {number}")
            return
    for number, (before, after) in enumerate(zip(states, states[1:]), 1):
        if before == after:
            datafile.guard(f"chopsettle: the chopper stays in state {before} across edge {number}")
            return

    times, glitches = {}, []
    for number, (crossing, final) in enumerate(zip(edges, finals[1:])):
        name = "rise" if crossing[2] > 0 else "fall"
        band = BAND_SHARE * abs(final)
        inside = (time >= windows[number + 1][0]) & (time <= windows[number + 1][1])
        if np.max(np.abs(vout[inside] - final)) > band:
            datafile.guard(f"chopsettle: vout is not flat within 0.1% over the end of plateau {number + 2}")
            return
        span = slice(crossing[0], ends[number + 1] + 1)
        settled = datafile.settled_after(time[span], np.abs(vout[span] - final) - band)
        times[name] = max(settled - datafile.at(time, crossing), 0.0)
        glitches.append(float(np.max(np.abs(vout[span] - final))))

    datafile.figure("chop_settle_ns", 1e9 * max(times.values()))
    datafile.figure("chop_settle_rise_ns", 1e9 * times["rise"])
    datafile.figure("chop_settle_fall_ns", 1e9 * times["fall"])
    datafile.figure("chop_glitch_mv", 1e3 * max(glitches))
    datafile.figure("chop_shift_mv", 1e3 * (finals[1] - finals[0]))


if __name__ == "__main__":
    datafile.main(measure, "chopsettle")
