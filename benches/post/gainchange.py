import numpy as np

import datafile
import settle

COLUMNS = 6
CHANGES = 4
BAND_SHARE = 1e-3
LEAVE_SHARE = 0.01
FOLLOW_SHARE = 0.5
PIN_LOW = 0.1
PIN_HIGH = 0.9
SUPPLY_SPREAD = 1e-3


def gain_of(gain0, gain1):
    """The gain that the control cell selects: gain1 high gives 8, else gain0 high gives 4, else 2."""
    return 8 if gain1 else 4 if gain0 else 2


def code_at(vdd, pins, window):
    """Gain selected by the pins' means over window (start, end, in time), or None if a pin sits between the rails."""
    time, gain0, gain1 = pins
    levels = [datafile.time_mean(time, pin, *window) for pin in (gain0, gain1)]
    if any(PIN_LOW * vdd < level < PIN_HIGH * vdd for level in levels):
        return None
    return gain_of(*(level >= PIN_HIGH * vdd for level in levels))


def edges(time, vin, gain0, gain1, vdd):
    """Every edge in time order as (crossing, signal, is_code): the gain pins' 50% crossings and the input's."""
    found = []
    for pin in (gain0, gain1):
        found += [(crossing, pin, True) for crossing in datafile.crossings(pin, vdd / 2)]
    swing = vin.max() - vin.min()
    if swing > 0:
        found += [(crossing, vin, False) for crossing in datafile.crossings(vin, vin.min() + swing / 2)]
    return sorted(found, key=lambda edge: datafile.at(time, edge[0]))


def plateaus(time, found):
    """Sample bounds of the plateaus between the edges, or a guard message.

    A plateau ends where the signal of the next edge leaves its level by LEAVE_SHARE of
    the edge's swing, and restarts where it arrives at its next level.
    """
    centres = [datafile.at(time, crossing) for crossing, _, _ in found]
    bounds = [time[0], *centres, time[-1]]
    starts, ends = [0], []
    for number, ((crossing, signal, _), before_start, before_end, after_end) in enumerate(
        zip(found, bounds, bounds[1:], bounds[2:])
    ):
        index = crossing[0]
        before = np.interp((before_start + before_end) / 2, time, signal)
        after = np.interp((before_end + after_end) / 2, time, signal)
        near = LEAVE_SHARE * abs(after - before)
        left = np.flatnonzero(np.abs(signal[: index + 1] - before) <= near)
        arrived = np.flatnonzero(np.abs(signal[index + 1 :] - after) <= near)
        if left.size == 0 or arrived.size == 0 or left[-1] < starts[-1]:
            return f"edge {number + 1} has no flat level on both sides"
        ends.append(left[-1])
        starts.append(index + 1 + arrived[0])
    ends.append(len(time) - 1)
    if any(end <= start for start, end in zip(starts, ends)):
        return "a plateau between two edges is empty"
    return centres, starts, ends


def final_window(time, start, end):
    return time[end] - settle.FINAL_SHARE * (time[end] - time[start]), time[end]


def measure():
    data = datafile.read_scaled("gainchange.dat", COLUMNS)
    time, vin, gain0, gain1, vout, supply = data.T

    if np.ptp(supply) > SUPPLY_SPREAD:
        datafile.guard(f"gainchange: the supply column moves by {1e3 * np.ptp(supply):.1f} mV, not a fixed vdd")
        return
    vdd = float(np.mean(supply))

    found = edges(time, vin, gain0, gain1, vdd)
    changes = sum(is_code for _, _, is_code in found)
    if changes != CHANGES:
        datafile.guard(f"gainchange: {changes} gain code edges found, expected {CHANGES}")
        return
    bounds = plateaus(time, found)
    if isinstance(bounds, str):
        datafile.guard(f"gainchange: {bounds}")
        return
    centres, starts, ends = bounds

    windows = [final_window(time, start, end) for start, end in zip(starts, ends)]
    finals = [datafile.time_mean(time, vout, *window) for window in windows]
    gains = [code_at(vdd, (time, gain0, gain1), window) for window in windows]
    if None in gains:
        datafile.guard(f"gainchange: the gain code is ambiguous on plateau {gains.index(None) + 1}")
        return

    times = []
    for number, (crossing, _, is_code) in enumerate(found):
        if not is_code:
            continue
        old, new = finals[number], finals[number + 1]
        label = f"code edge {len(times) + 1} (gain {gains[number]} to {gains[number + 1]})"

        # the output must move the way the code asks, by at least FOLLOW_SHARE of (new gain - old gain)*vin
        expected = (gains[number + 1] - gains[number]) * vin[ends[number]]
        if expected == 0 or (new - old) / expected < FOLLOW_SHARE:
            datafile.guard(f"gainchange: vout moves {1e3 * (new - old):.1f} mV at {label}, "
                           f"expected {1e3 * expected:.1f} mV")
            return
        band = BAND_SHARE * abs(new - old)

        # both plateaus must be flat within the band over their final windows
        for plateau, final in ((number, old), (number + 1, new)):
            inside = (time >= windows[plateau][0]) & (time <= windows[plateau][1])
            if np.max(np.abs(vout[inside] - final)) > band:
                datafile.guard(f"gainchange: vout is not flat within the band of {label} "
                               f"over the end of plateau {plateau + 1}")
                return

        span = slice(crossing[0], ends[number + 1] + 1)
        settled = datafile.settled_after(time[span], np.abs(vout[span] - new) - band)
        times.append(max(settled - centres[number], 0.0))

    datafile.figure("gainchange_ns", 1e9 * max(times))
    for number, value in enumerate(times, 1):
        datafile.figure(f"gainchange_{number}_ns", 1e9 * value)
    datafile.figure("vout_min_v", float(vout.min()))
    datafile.figure("vout_max_v", float(vout.max()))
    datafile.figure("headroom_v", vdd - float(vout.max()))


if __name__ == "__main__":
    datafile.main(measure, "gainchange")
