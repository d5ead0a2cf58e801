import numpy as np
import pytest

NAMES = ["time", "supply", "fast_pin", "gain0_pin", "gain1_pin",
         "rzen", "rzen_b", "sel2", "sel2_b", "sel4", "sel8", "sel8_b", "vin", "vout"]
LINES = NAMES[5:12]
VDD = 1.8
VIN = 0.15
HOLD = 1e-6
EDGE = 2e-9
STEP = 0.5e-9

# the bench's walk as (fast, gain1, gain0): every one-pin change of the code in both modes
WALK = [(0, 0, 0), (0, 0, 1), (0, 1, 1), (0, 1, 0), (0, 0, 0), (0, 1, 0), (0, 1, 1), (0, 0, 1), (0, 0, 0),
        (1, 0, 0), (1, 0, 1), (1, 1, 1), (1, 1, 0), (1, 0, 0), (1, 1, 0), (1, 1, 1), (1, 0, 1), (1, 0, 0),
        (0, 0, 0)]


def levels(fast, gain1, gain0):
    sel2 = int(not gain1 and not gain0)
    sel4 = int(not gain1 and gain0)
    return {"rzen": fast, "rzen_b": 1 - fast, "sel2": sel2, "sel2_b": 1 - sel2,
            "sel4": sel4, "sel8": gain1, "sel8_b": 1 - gain1}


def gain_of(gain1, gain0):
    return 8 if gain1 else 4 if gain0 else 2


def ramp(time, start, before, after, width):
    """before until start, after from start + width, linear between."""
    share = np.clip((time - start) / width, 0, 1)
    return before + (after - before) * share


def run(bench, walk=WALK, delay=lambda index, name: 1e-9, offset=lambda index, name: 0.0,
        stuck=None, gain_error=lambda index: 0.0):
    """Pins that walk the states with 2 ns edges, and lines that follow each pin's 50% crossing after delay.

    offset(index, name) moves a line from its rail in state index, by that share of vdd toward the
    other rail; stuck = (name, level) holds a line at a level; gain_error(index) scales vout in that state.
    """
    time = np.arange(0, len(walk) * HOLD, STEP)
    wave = {name: np.zeros_like(time) for name in NAMES[1:]}
    wave["supply"][:] = VDD
    wave["vin"][:] = VIN
    state_of = np.minimum((time // HOLD).astype(int), len(walk) - 1)
    for place, pin in enumerate(("fast_pin", "gain1_pin", "gain0_pin")):
        wave[pin][:] = VDD * walk[0][place]
        for index in range(1, len(walk)):
            before, after = walk[index - 1][place], walk[index][place]
            if before != after:
                span = time >= index * HOLD
                wave[pin][span] = ramp(time[span], index * HOLD, VDD * before, VDD * after, EDGE)
    # the pins cross 50% half an edge after the state starts, and each line a delay later, in 1 ns
    for name in LINES:
        wave[name][:] = VDD * levels(*walk[0])[name]
        for index in range(1, len(walk)):
            before, after = levels(*walk[index - 1])[name], levels(*walk[index])[name]
            if before != after:
                start = index * HOLD + EDGE / 2 + delay(index, name) - 0.5e-9
                span = time >= min(start, index * HOLD)
                wave[name][span] = ramp(time[span], start, VDD * before, VDD * after, 1e-9)
        for index, state in enumerate(walk):
            rail = levels(*state)[name]
            wave[name] += np.where(state_of == index, (1 - 2 * rail) * VDD * offset(index, name), 0.0)
    if stuck:
        wave[stuck[0]][:] = stuck[1]
    target = np.array([gain_of(*walk[index][1:]) * (1 + gain_error(index)) for index in state_of])
    wave["vout"] = VIN * target
    bench.write("control.dat", NAMES, [time, *(wave[name] for name in NAMES[1:])])


def test_ideal_lines_give_their_delay_and_no_level_error(bench):
    run(bench)
    result = bench.run("control")
    assert result.returncode == 0
    assert result.figures["control_level_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result.figures["control_delay_ns"] == pytest.approx(1.0, abs=0.05)
    assert result.figures["gain_code_error_pct"] == pytest.approx(0.0, abs=1e-9)


def test_known_delay_of_the_last_line(bench):
    # sel8_b follows sel8 through one more inverter, 4 ns after the gain1 edge
    run(bench, delay=lambda index, name: 4e-9 if name == "sel8_b" else 1e-9)
    result = bench.run("control")
    assert result.figures["control_delay_ns"] == pytest.approx(4.0, abs=0.05)


@pytest.mark.parametrize("slow, fast", [(2, 11), (11, 2)])
def test_slowest_edge_sets_the_delay_in_both_orders(bench, slow, fast):
    # state 2 follows a gain1 rise, state 11 the same rise in the fast mode
    def delay(index, name):
        return 7e-9 if index == slow else 3e-9 if index == fast else 1e-9
    run(bench, delay=delay)
    result = bench.run("control")
    assert result.figures["control_delay_ns"] == pytest.approx(7.0, abs=0.05)


@pytest.mark.parametrize("share", [0.09, 0.11])
def test_line_off_its_rail_gives_its_distance(bench, share):
    run(bench, offset=lambda index, name: share if (index, name) == (5, "sel4") else 0.0)
    result = bench.run("control")
    assert result.figures["control_level_pct"] == pytest.approx(100 * share, rel=1e-6)


@pytest.mark.parametrize("first, second", [(0.09, 0.11), (0.11, 0.09)])
def test_worst_level_picked_in_both_orders(bench, first, second):
    # sel2 high in state 0, rzen high in state 12, each short of its rail
    def offset(index, name):
        return first if (index, name) == (0, "sel2") else second if (index, name) == (12, "rzen") else 0.0
    run(bench, offset=offset)
    result = bench.run("control")
    assert result.figures["control_level_pct"] == pytest.approx(11.0, rel=1e-6)


def test_line_at_the_wrong_rail_names_it_and_prints_no_level(bench):
    run(bench, offset=lambda index, name: 0.6 if (index, name) == (10, "sel4") else 0.0)
    result = bench.run("control")
    assert result.returncode == 0
    assert "control_level_pct" not in result.figures
    assert "sel4" in result.stdout and "wrong rail" in result.stdout
    assert "code 01 in the fast mode" in result.stdout


def test_stuck_line_prints_neither_level_nor_delay(bench):
    run(bench, stuck=("sel8", 0.0))
    result = bench.run("control")
    assert "control_level_pct" not in result.figures
    assert "control_delay_ns" not in result.figures
    assert "sel8" in result.stdout


def test_line_that_moves_before_its_pin_edge_has_no_following_edge(bench):
    # sel2_b moves 10 ns before the gain0 edge into state 8, after state 7 is read
    run(bench, delay=lambda index, name: -10e-9 if (index, name) == (8, "sel2_b") else 1e-9)
    result = bench.run("control")
    assert "control_delay_ns" not in result.figures
    assert "no line edge follows" in result.stdout and "sel2_b" in result.stdout
    assert result.figures["control_level_pct"] == pytest.approx(0.0, abs=1e-9)


def test_gain_error_of_one_state(bench):
    run(bench, gain_error=lambda index: 0.005 if index == 7 else 0.0)
    result = bench.run("control")
    assert result.figures["gain_code_error_pct"] == pytest.approx(0.5, rel=1e-6)


@pytest.mark.parametrize("first, second", [(-0.008, 0.003), (0.003, -0.008)])
def test_worst_gain_error_by_its_size_in_both_orders(bench, first, second):
    run(bench, gain_error=lambda index: first if index == 3 else second if index == 14 else 0.0)
    result = bench.run("control")
    assert result.figures["gain_code_error_pct"] == pytest.approx(0.8, rel=1e-6)


def test_tap_on_the_wrong_select_misses_by_an_eighth(bench):
    # at gain 8 with taps 1 and 2 both closed the loop gains 7
    run(bench, gain_error=lambda index: -1 / 8 if WALK[index][1] else 0.0)
    result = bench.run("control")
    assert result.figures["gain_code_error_pct"] == pytest.approx(12.5, rel=1e-6)


def test_walk_without_the_fast_mode_prints_nothing(bench):
    run(bench, walk=WALK[:9])
    result = bench.run("control")
    assert result.returncode == 0
    assert not result.figures
    assert "never held" in result.stdout and "fast mode" in result.stdout


def test_walk_without_code_10_prints_nothing(bench):
    walk = [(0, 0, 0), (0, 0, 1), (0, 1, 1), (0, 0, 1), (0, 0, 0), (1, 0, 0), (1, 0, 1), (1, 1, 1), (1, 1, 0),
            (1, 0, 0), (0, 0, 0)]
    run(bench, walk=walk)
    result = bench.run("control")
    assert not result.figures
    assert "code 10 in the monitoring mode" in result.stdout


def test_missing_file_fails(bench):
    assert bench.run("control").failed


def test_garbled_file_fails(bench):
    run(bench)
    bench.garble("control.dat")
    assert bench.run("control").failed


def test_truncated_file_fails(bench):
    run(bench)
    bench.truncate("control.dat")
    assert bench.run("control").failed
