import numpy as np

import datafile

SHARE = 1e-3
FINAL_SHARE = 0.1
EDGES = 2


def measure():
    data = datafile.read_scaled("modechange.dat", 3)
    time, mode, vout = data.T

    swing = mode.max() - mode.min()
    edges = datafile.crossings(mode, mode.min() + swing / 2) if swing > 0 else []
    if len(edges) != EDGES:
        datafile.guard(f"modechange: {len(edges)} mode edges found, expected {EDGES}")
        return

    # each edge's recovery, within the span up to the next edge or the end
    starts = [datafile.at(time, edge) for edge in edges]
    ends = [*starts[1:], time[-1]]
    times = {}
    for (index, _, direction), start, end in zip(edges, starts, ends):
        window = end - FINAL_SHARE * (end - start)
        final = datafile.time_mean(time, vout, window, end)
        span = (time >= start) & (time <= end)
        settled = datafile.settled_after(time[span], np.abs(vout[span] - final) - SHARE * abs(final))
        name = "to_fast" if direction > 0 else "to_monitor"
        if settled is None or settled > window:
            datafile.guard(f"modechange: vout is not within 0.1% before the end of the span after the {name} edge")
            return
        times[name] = settled - start

    datafile.figure("recover_ns", 1e9 * max(times.values()))
    for name, value in times.items():
        datafile.figure(f"recover_{name}_ns", 1e9 * value)


if __name__ == "__main__":
    datafile.main(measure, "modechange")
