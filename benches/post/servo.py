import numpy as np

import datafile

LEVEL = 0.8
LEVEL_LIMIT = 0.02
LEAST_CHANGE = 1e-3
BAND = 0.02
FINAL_SHARE = 0.1

# the last tenth of the run must hold still to a tenth of the band, or its mean is not the final value
FINAL_SPREAD = 0.1 * BAND

# the edge starts where the test current has left its first value by 1% of its swing
EDGE_SHARE = 0.01


def response(time, current, vrz, vout):
    """Overshoot in percent, settling time in seconds and change in volts of vrz, or a guard message."""
    swing = current.max() - current.min()
    edges = datafile.crossings(current, current.min() + swing / 2) if swing > 0 else []
    if len(edges) != 1:
        return f"{len(edges)} edges of the test current found, expected 1"
    step_time = datafile.at(time, edges[0])

    # state just before the edge
    edge_start = np.flatnonzero(np.abs(current - current[0]) > EDGE_SHARE * swing)[0]
    if edge_start < 2:
        return "fewer than two samples before the test current moves"
    start = vrz[edge_start - 1]
    if abs(vout[edge_start - 1] - LEVEL) > LEVEL_LIMIT:
        return f"vout is {vout[edge_start - 1]:.4f} V at the step, not {LEVEL} V"

    # final value and change
    end = time[-1]
    final_start = end - FINAL_SHARE * (end - step_time)
    final = datafile.time_mean(time, vrz, final_start, end)
    change = final - start
    if abs(change) < LEAST_CHANGE:
        return f"vrz moves by {1e3 * change:.3f} mV, under {1e3 * LEAST_CHANGE:.0f} mV"

    # still before the step and at the end
    drift = np.abs(vrz[:edge_start] - start).max()
    if drift > BAND * abs(change):
        return (f"vrz moves by {1e3 * drift:.3f} mV before the step, "
                f"over {100 * BAND:.0f}% of its {1e3 * abs(change):.3f} mV change")
    tail = vrz[time >= final_start]
    if tail.max() - tail.min() > FINAL_SPREAD * abs(change):
        return f"vrz still moves by {1e3 * (tail.max() - tail.min()):.3f} mV in the last {100 * FINAL_SHARE:.0f}% of the run"

    after = time >= step_time
    settled = datafile.settled_after(time[after], np.abs(vrz[after] - final) - BAND * abs(change))
    if settled is None or settled > final_start:
        return f"vrz is not within {100 * BAND:.0f}% of its change before the last {100 * FINAL_SHARE:.0f}% of the run"

    beyond = np.sign(change) * (vrz[after] - final)
    overshoot = max(0.0, float(beyond.max())) / abs(change)
    return 100 * overshoot, settled - step_time, change


def measure():
    data = datafile.read_scaled("servo.dat", 4)
    found = response(*data.T)
    if isinstance(found, str):
        datafile.guard(f"servo: {found}")
        return

    overshoot, settle, change = found
    datafile.figure("servo_overshoot_pct", overshoot)
    datafile.figure("servo_settle_us", 1e6 * settle)
    datafile.figure("servo_step_mv", 1e3 * change)


if __name__ == "__main__":
    datafile.main(measure, "servo")
