import numpy as np

import datafile

EDGES = 2
BAND = 0.5e-3
END_LIMIT = 10e-3
FINAL_SHARE = 0.1
SLEW_FROM = 0.2
SLEW_TO = 0.8


def plateaus(time, vin):
    """Input edges, their mid-times, plateau levels and plateau sample bounds, or a guard message."""
    swing = vin.max() - vin.min()
    edges = datafile.crossings(vin, vin.min() + swing / 2) if swing > 0 else []
    if len(edges) != EDGES:
        return f"{len(edges)} input edges found, expected {EDGES}"
    found = flats(time, vin, edges)
    return found if isinstance(found, str) else (edges, *found)


def flats(time, vin, edges):
    """Mid-times of the input edges, plateau levels and plateau sample bounds, or a guard message."""
    centres = [datafile.at(time, edge) for edge in edges]

    # input level of each plateau, read at its middle
    bounds = [time[0], *centres, time[-1]]
    levels = [np.interp((start + end) / 2, time, vin) for start, end in zip(bounds, bounds[1:])]

    # plateaus end where the input leaves its level, and restart where it arrives
    starts, ends = [0], []
    for number, (index, _, _) in enumerate(edges):
        near = 0.01 * abs(levels[number + 1] - levels[number])
        before = np.flatnonzero(np.abs(vin[: index + 1] - levels[number]) <= near)
        after = np.flatnonzero(np.abs(vin[index + 1 :] - levels[number + 1]) <= near)
        if before.size == 0 or after.size == 0:
            return f"input edge {number + 1} has no flat level on both sides"
        ends.append(before[-1])
        starts.append(index + 1 + after[0])
    ends.append(len(time) - 1)
    return centres, levels, starts, ends


def finals(time, vout, starts, ends):
    """Final value of each plateau, the mean of vout over its last FINAL_SHARE."""
    values = []
    for start, end in zip(starts, ends):
        window = time[end] - FINAL_SHARE * (time[end] - time[start])
        values.append(datafile.time_mean(time, vout, window, time[end]))
    return values


def slew(time, vout, span, before, after):
    """Rate in V/us from SLEW_FROM to SLEW_TO of the way from before to after, or None without both crossings."""
    swing = after - before
    direction = int(np.sign(swing))
    ends = [
        [crossing for crossing in datafile.crossings(vout[span], before + share * swing) if crossing[2] == direction]
        for share in (SLEW_FROM, SLEW_TO)
    ]
    if not ends[1]:
        return None
    arrival = ends[1][0]
    departures = [crossing for crossing in ends[0] if crossing[:2] <= arrival[:2]]
    if not departures:
        return None
    duration = datafile.at(time[span], arrival) - datafile.at(time[span], departures[-1])
    return 1e-6 * (SLEW_TO - SLEW_FROM) * abs(swing) / duration


def measure():
    data = datafile.read_scaled("step.dat", 3)
    time, vin, vout = data.T

    found = plateaus(time, vin)
    if isinstance(found, str):
        datafile.guard(f"settle: {found}")
        return
    edges, centres, _, starts, ends = found

    # distance of each final value from gain*vin
    gain = datafile.closed_loop_gain()
    final_values = finals(time, vout, starts, ends)
    for number, (final, end) in enumerate(zip(final_values, ends)):
        miss = final - gain * vin[end]
        if abs(miss) > END_LIMIT:
            datafile.guard(f"settle: plateau {number + 1} ends {1e3 * abs(miss):.1f} mV from {gain}*vin")
            return

    # settling of each edge within the plateau it leads into
    times = {}
    for number, edge in enumerate(edges):
        start, end = edge[0], ends[number + 1]
        span = slice(start, end + 1)
        settled = datafile.settled_after(time[span], np.abs(vout[span] - final_values[number + 1]) - BAND)
        rising = edge[2] > 0
        if settled is None:
            name = "rising" if rising else "falling"
            datafile.guard(f"settle: vout after the {name} edge is still outside the band when its plateau ends")
            return
        times["rise" if rising else "fall"] = max(settled - centres[number], 0.0)

    datafile.figure("settle_ns", 1e9 * max(times.values()))
    datafile.figure("settle_rise_ns", 1e9 * times["rise"])
    datafile.figure("settle_fall_ns", 1e9 * times["fall"])

    # slew of each edge, from where the input leaves its plateau
    rates = {}
    for number, edge in enumerate(edges):
        name = "rise" if edge[2] > 0 else "fall"
        span = slice(ends[number], ends[number + 1] + 1)
        rate = slew(time, vout, span, final_values[number], final_values[number + 1])
        if rate is None:
            datafile.guard(f"settle: vout after the {name} edge lacks a 20% or 80% crossing")
            return
        rates[name] = rate

    datafile.figure("slew_rise_v_us", rates["rise"])
    datafile.figure("slew_fall_v_us", rates["fall"])
    datafile.figure("slew_ratio", rates["fall"] / rates["rise"])


if __name__ == "__main__":
    datafile.main(measure, "settle")
