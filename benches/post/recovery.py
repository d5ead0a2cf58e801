import numpy as np

import datafile
import settle

EDGES = 4
BAND = 0.8e-3
END_LIMIT = 10e-3
TOP = 1.3
BOTTOM = 0.3


def input_edges(vin):
    """Crossings of the levels halfway between the resting input and each overload, in time order."""
    rest = vin[0]
    edges = []
    for extreme in (vin.max(), vin.min()):
        if extreme != rest:
            edges += datafile.crossings(vin, (rest + extreme) / 2)
    return sorted(edges)


def reversal(vout, span, high):
    """Guard message if vout misses the range end during the overload or turns back from it, else None."""
    beyond = vout[span] >= TOP if high else vout[span] <= BOTTOM
    name, level, back = ("high", TOP, "falls back below") if high else ("low", BOTTOM, "rises back above")
    if not beyond.any():
        return f"vout never reaches {level} V during the {name} overload"
    if not beyond[np.argmax(beyond) :].all():
        return f"vout {back} {level} V during the {name} overload"
    return None


def measure():
    data = datafile.read_scaled("recovery.dat", 3)
    time, vin, vout = data.T

    edges = input_edges(vin)
    if len(edges) != EDGES:
        datafile.guard(f"recovery: {len(edges)} input edges found, expected {EDGES}")
        return
    found = settle.flats(time, vin, edges)
    if isinstance(found, str):
        datafile.guard(f"recovery: {found}")
        return
    centres, levels, starts, ends = found

    # one overload above the resting input and one below
    rest = levels[0::2]
    sides = [levels[1] > levels[0], levels[3] > levels[2]]
    if sides[0] == sides[1] or not all(np.isclose(level, rest[0], atol=END_LIMIT / 2) for level in rest):
        datafile.guard("recovery: the input does not rest at one level between one high and one low overload")
        return

    # final value of each resting plateau against 2*vin
    final_values = settle.finals(time, vout, starts[0::2], ends[0::2])
    for number, (final, level) in enumerate(zip(final_values, rest)):
        miss = final - 2 * level
        if abs(miss) > END_LIMIT:
            datafile.guard(f"recovery: resting plateau {number + 1} ends {1e3 * abs(miss):.1f} mV from 2*vin")
            return

    times, extremes = {}, {}
    for number, high in zip((1, 3), sides):
        name = "high" if high else "low"

        # overload, from the input's leaving edge until the input leaves the overload level
        span = slice(edges[number - 1][0] + 1, ends[number] + 1)
        message = reversal(vout, span, high)
        if message:
            datafile.guard(f"recovery: {message}")
            return
        hold_start, hold_end = time[starts[number]], time[ends[number]]
        late = (time >= (hold_start + hold_end) / 2) & (time <= hold_end)
        extremes[name] = vout[late].min() if high else vout[late].max()

        # recovery into the resting plateau that follows
        final, end = final_values[(number + 1) // 2], ends[number + 1]
        window = time[end] - settle.FINAL_SHARE * (time[end] - time[starts[number + 1]])
        span = slice(edges[number][0], end + 1)
        settled = datafile.settled_after(time[span], np.abs(vout[span] - final) - BAND)
        if settled is None or settled > window:
            datafile.guard(f"recovery: vout after the {name} overload is not within 0.8 mV before its final window")
            return
        times[name] = max(settled - centres[number], 0.0)

    datafile.figure("recovery_ns", 1e9 * max(times.values()))
    datafile.figure("recovery_high_ns", 1e9 * times["high"])
    datafile.figure("recovery_low_ns", 1e9 * times["low"])
    datafile.figure("overload_high_v", extremes["high"])
    datafile.figure("overload_low_v", extremes["low"])


if __name__ == "__main__":
    datafile.main(measure, "recovery")
