import numpy as np

import datafile
import gainchange

# a state of the pins is (fast, chop, gain1, gain0), so that gain1 gain0 reads as the code
PINS = ("fast", "chop", "gain1", "gain0")
LINES = ("rzen", "rzen_b", "sel2", "sel2_b", "sel4", "sel8", "sel8_b")
PHASES = ("cha", "chb")
COLUMNS = ["time", "supply", "fast_pin", "chop_pin", "gain0_pin", "gain1_pin", *LINES, *PHASES, "vin", "vout"]

# each held state is read over the tenth of it that ends a fiftieth before the next pin edge
READ_SHARE = 0.1
READ_MARGIN = 0.02
WRONG_RAIL = 50
MODES = {0: "monitoring", 1: "fast"}

# a chopper switch counts as on once its phase is above 0.35 V
CONDUCTION = 0.35
EDGE_LOW = 0.1
EDGE_HIGH = 0.9

# edges that must swap the phases and edges that must leave them, as (fast, chop) before and after
SWAPS = {
    ((0, 0), (0, 1)): "chop rise in the monitoring mode",
    ((0, 1), (0, 0)): "chop fall in the monitoring mode",
    ((0, 1), (1, 1)): "fast rise with chop high",
    ((1, 1), (0, 1)): "fast fall with chop high",
}
HOLDS = {
    ((1, 0), (1, 1)): "chop rise in the fast mode",
    ((1, 1), (1, 0)): "chop fall in the fast mode",
}


def phases(fast, chop):
    """Levels of cha and chb, 0 or 1: state b only with chop high in the monitoring mode."""
    swapped = int(chop and not fast)
    return {"cha": 1 - swapped, "chb": swapped}


def expected(fast, chop, gain1, gain0):
    """Levels of the mode, select and chopper lines, 0 or 1, for a state of the pins."""
    sel2 = int(not gain1 and not gain0)
    sel4 = int(not gain1 and gain0)
    sel8 = int(gain1)
    return {
        "rzen": fast, "rzen_b": 1 - fast,
        "sel2": sel2, "sel2_b": 1 - sel2,
        "sel4": sel4, "sel8": sel8, "sel8_b": 1 - sel8,
        **phases(fast, chop),
    }


def describe(state):
    fast, chop, gain1, gain0 = state
    return f"code {gain1}{gain0} in the {MODES[fast]} mode with chop {chop}"


def phase_edge(time, values, vdd, direction):
    """10% to 90% time of the last falling or the first rising edge of a phase, or None."""
    found = {}
    for share in (EDGE_LOW, EDGE_HIGH):
        moments = [datafile.at(time, crossing) for crossing in datafile.crossings(values, share * vdd)
                   if crossing[2] == direction]
        if not moments:
            return None
        found[share] = moments[-1] if direction < 0 else moments[0]
    return direction * (found[EDGE_HIGH] - found[EDGE_LOW])


def measure():
    data = datafile.read_scaled("control.dat", len(COLUMNS))
    wave = dict(zip(COLUMNS, data.T))
    time = wave["time"]
    vdd = float(np.median(wave["supply"]))
    if vdd <= 0:
        datafile.guard(f"control: the supply reads {vdd:.4g} V")
        return
    half = vdd / 2

    # pin edges, in time order, and the held states between them
    edges = sorted(
        (datafile.at(time, crossing), crossing[0], pin)
        for pin in PINS
        for crossing in datafile.crossings(wave[f"{pin}_pin"], half)
    )
    bounds = [float(time[0]), *(moment for moment, _, _ in edges), float(time[-1])]
    states = []
    for start, end in zip(bounds[:-1], bounds[1:]):
        span = end - start
        window = (end - (READ_SHARE + READ_MARGIN) * span, end - READ_MARGIN * span)
        levels = {name: datafile.time_mean(time, wave[name], *window) for name in (*LINES, *PHASES, "vin", "vout")}
        pins = tuple(int(datafile.time_mean(time, wave[f"{pin}_pin"], *window) > half) for pin in PINS)
        states.append({"start": start, "window": window, "pins": pins, "levels": levels})

    seen = {state["pins"] for state in states}
    missing = [(fast, chop, gain1, gain0)
               for fast in (0, 1) for chop in (0, 1) for gain1 in (0, 1) for gain0 in (0, 1)
               if (fast, chop, gain1, gain0) not in seen]
    if missing:
        datafile.guard("control: never held " + ", ".join(describe(state) for state in missing))
        return

    # each line and phase against its rail near the end of each held state
    worst_level = 0.0
    wrong = []
    for state in states:
        for name, level in expected(*state["pins"]).items():
            distance = 100 * abs(state["levels"][name] - level * vdd) / vdd
            if distance > WRONG_RAIL:
                wrong.append(f"{name} at {state['levels'][name]:.3g} V in {describe(state['pins'])}")
            worst_level = max(worst_level, distance)
    if wrong:
        datafile.guard("control: at the wrong rail: " + "; ".join(wrong))
    else:
        datafile.figure("control_level_pct", worst_level)

    # from each pin edge to the last crossing of a line that the new state moves, before that state is read;
    # the search starts at the time step in which the pin crosses, since a line that switches within
    # that step crosses in it too
    worst_delay = None
    unfollowed = []
    for (moment, index, pin), before, after in zip(edges, states[:-1], states[1:]):
        old, new = expected(*before["pins"]), expected(*after["pins"])
        moved = [name for name in LINES if old[name] != new[name]]
        for name in moved:
            direction = 1 if new[name] > old[name] else -1
            inside = (np.arange(len(time)) >= index) & (time <= after["window"][0])
            found = [datafile.at(time[inside], crossing)
                     for crossing in datafile.crossings(wave[name][inside], half)
                     if crossing[2] == direction]
            if not found:
                unfollowed.append(f"{name} after the {pin} edge at {1e6 * moment:.4g} us")
                continue
            delay = found[-1] - moment
            worst_delay = delay if worst_delay is None else max(worst_delay, delay)
    if unfollowed:
        datafile.guard("control: no line edge follows: " + "; ".join(unfollowed))
    elif worst_delay is None:
        datafile.guard("control: no pin edge moves a select or mode line")
    else:
        datafile.figure("control_delay_ns", 1e9 * worst_delay)

    # each phase swap, from the end of the old state's reading to the start of the new one's
    # the falling phase's last crossing of the conduction level is taken against the rising phase's first,
    # so that a glitch or an overlap gives a negative dead time
    transitions = {(before["pins"][:2], after["pins"][:2]) for before, after in zip(states[:-1], states[1:])}
    dead_times = []
    edge_times = []
    unswapped = []
    unfinished = []
    for (moment, _, pin), before, after in zip(edges, states[:-1], states[1:]):
        old, new = phases(*before["pins"][:2]), phases(*after["pins"][:2])
        if old == new:
            continue
        falling = next(name for name in PHASES if old[name] > new[name])
        rising = next(name for name in PHASES if new[name] > old[name])
        inside = (time >= before["window"][1]) & (time <= after["window"][0])
        falls = [datafile.at(time[inside], crossing)
                 for crossing in datafile.crossings(wave[falling][inside], CONDUCTION) if crossing[2] < 0]
        rises = [datafile.at(time[inside], crossing)
                 for crossing in datafile.crossings(wave[rising][inside], CONDUCTION) if crossing[2] > 0]
        where = f"the {pin} edge at {1e6 * moment:.4g} us into {describe(after['pins'])}"
        if not falls or not rises:
            unswapped.append(where)
            continue
        dead = rises[0] - falls[-1]
        dead_times.append(dead)
        report = f"control: {falling} to {rising} after {where}, dead time {1e9 * dead:.3g} ns"
        for name, direction, verb in ((falling, -1, "falls"), (rising, 1, "rises")):
            span = phase_edge(time[inside], wave[name][inside], vdd, direction)
            if span is None:
                unfinished.append(f"{name} after {where}")
            else:
                edge_times.append(span)
                report += f", {name} {verb} in {1e9 * span:.3g} ns"
        print(report)
    untried = [name for transition, name in SWAPS.items() if transition not in transitions]
    if untried:
        datafile.guard("control: the walk has no " + ", ".join(untried))
    elif unswapped:
        datafile.guard("control: no phase swap follows: " + "; ".join(unswapped))
    else:
        datafile.figure("chop_dead_ns", 1e9 * min(dead_times))
        if unfinished:
            datafile.guard("control: a phase edge stops short of 10% or 90%: " + "; ".join(unfinished))
        else:
            datafile.figure("chop_edge_ns", 1e9 * max(edge_times))

    # either phase from its rail over each chop edge in the fast mode, from the old state's reading to the new one's
    untried = [name for transition, name in HOLDS.items() if transition not in transitions]
    if untried:
        datafile.guard("control: the walk has no " + ", ".join(untried))
    else:
        excursion = 0.0
        for before, after in zip(states[:-1], states[1:]):
            if (before["pins"][:2], after["pins"][:2]) not in HOLDS:
                continue
            inside = (time >= before["window"][1]) & (time <= after["window"][1])
            for name, level in phases(*after["pins"][:2]).items():
                excursion = max(excursion, float(np.max(np.abs(wave[name][inside] - level * vdd))))
        datafile.figure("chop_hold_mv", 1e3 * excursion)

    # closed-loop gain of each held state against its code's
    errors = []
    for state in states:
        vin, vout = state["levels"]["vin"], state["levels"]["vout"]
        if abs(vin) < 1e-3:
            datafile.guard(f"control: vin reads {1e3 * vin:.3g} mV in {describe(state['pins'])}")
            return
        _, _, gain1, gain0 = state["pins"]
        target = gainchange.gain_of(gain0, gain1)
        errors.append(100 * abs(vout / vin / target - 1))
    datafile.figure("gain_code_error_pct", max(errors))


if __name__ == "__main__":
    datafile.main(measure, "control")
