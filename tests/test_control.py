import numpy as np
import pytest

NAMES = ["time", "supply", "fast_pin", "chop_pin", "gain0_pin", "gain1_pin",
         "rzen", "rzen_b", "sel2", "sel2_b", "sel4", "sel8", "sel8_b", "cha", "chb", "vin", "vout"]
LINES = NAMES[6:13]
PHASES = ["cha", "chb"]
VDD = 1.8
VIN = 0.15
HOLD = 1e-6
EDGE = 2e-9
STEP = 2e-9
FINE_STEP = 0.02e-9
FALL = 0.4e-9
RISE = 0.6e-9
CONDUCTION = 0.35

# the bench's walk as (fast, chop, gain1, gain0): every one-pin change of the code in both modes with chop
# low, every code with chop high, then every edge of fast and chop in both directions at code 00
WALK = [(0, 0, 0, 0), (0, 0, 0, 1), (0, 0, 1, 1), (0, 0, 1, 0), (0, 0, 0, 0), (0, 0, 1, 0), (0, 0, 1, 1),
        (0, 0, 0, 1), (0, 0, 0, 0),
        (1, 0, 0, 0), (1, 0, 0, 1), (1, 0, 1, 1), (1, 0, 1, 0), (1, 0, 0, 0), (1, 0, 1, 0), (1, 0, 1, 1),
        (1, 0, 0, 1), (1, 0, 0, 0),
        (1, 1, 0, 0), (1, 1, 0, 1), (1, 1, 1, 1), (1, 1, 1, 0), (1, 1, 0, 0),
        (0, 1, 0, 0), (0, 1, 0, 1), (0, 1, 1, 1), (0, 1, 1, 0), (0, 1, 0, 0),
        (0, 0, 0, 0), (0, 1, 0, 0), (1, 1, 0, 0), (1, 0, 0, 0), (0, 0, 0, 0)]

# states entered by a phase swap: fast falls, chop falls and rises in the monitoring mode, fast rises
SWAPS = [23, 28, 29, 30]
# states entered by a chop edge in the fast mode, rise and fall
HOLDS = [18, 31]


def levels(fast, chop, gain1, gain0):
    sel2 = int(not gain1 and not gain0)
    sel4 = int(not gain1 and gain0)
    swapped = int(chop and not fast)
    return {"rzen": fast, "rzen_b": 1 - fast, "sel2": sel2, "sel2_b": 1 - sel2,
            "sel4": sel4, "sel8": gain1, "sel8_b": 1 - gain1, "cha": 1 - swapped, "chb": swapped}


def gain_of(gain1, gain0):
    return 8 if gain1 else 4 if gain0 else 2


def ramp(time, start, before, after, width):
    """before until start, after from start + width, linear between."""
    share = np.clip((time - start) / width, 0, 1)
    return before + (after - before) * share


def trapezoid(time, start, width, height, edge=0.2e-9):
    """height from start + edge to start + edge + width, linear edges, zero elsewhere."""
    rising = np.clip((time - start) / edge, 0, 1)
    falling = np.clip((start + 2 * edge + width - time) / edge, 0, 1)
    return height * np.minimum(rising, falling)


def phase_swaps(time, wave, walk, dead, missing):
    """Each swap: the falling phase starts 1 ns after the pin's 50% crossing and falls in FALL, and the
    rising phase crosses CONDUCTION dead(index) after the falling one and rises in RISE."""
    for name in PHASES:
        wave[name][:] = VDD * levels(*walk[0])[name]
    for index in range(1, len(walk)):
        old, new = levels(*walk[index - 1]), levels(*walk[index])
        if old["cha"] == new["cha"]:
            continue
        falling, rising = ("cha", "chb") if old["cha"] else ("chb", "cha")
        start = index * HOLD + EDGE / 2 + 1e-9
        fall_at = start + FALL * (1 - CONDUCTION / VDD)
        rise_start = fall_at + dead(index) - RISE * CONDUCTION / VDD
        span = time >= index * HOLD - 2e-9
        wave[falling][span] = ramp(time[span], start, VDD, 0.0, FALL)
        if index not in missing:
            wave[rising][span] = ramp(time[span], rise_start, 0.0, VDD, RISE)


def run(bench, walk=WALK, delay=lambda index, name: 1e-9, offset=lambda index, name: 0.0,
        stuck=None, gain_error=lambda index: 0.0, dead=lambda index: 0.5e-9, missing=(), bumps=(), drop=None):
    """Pins that walk the states with 2 ns edges, and lines that follow each pin's 50% crossing after delay.

    offset(index, name) moves a line or phase from its rail in state index, by that share of vdd toward the
    other rail; stuck = (name, level) holds a line at a level; gain_error(index) scales vout in that state.
    dead(index) sets the dead time of a phase swap into state index, and the rising phase of a swap in
    missing never rises. bumps holds (index, name, start, width, height): a trapezoid added to a line,
    start after the edge into state index. drop leaves a column out of the file.
    """
    coarse = np.arange(0, len(walk) * HOLD, STEP)
    fine = [index * HOLD + np.arange(-2e-9, 14e-9, FINE_STEP) for index in range(1, len(walk))]
    time = np.unique(np.round(np.concatenate([coarse, *fine]) / 1e-12) * 1e-12)
    wave = {name: np.zeros_like(time) for name in NAMES[1:]}
    wave["supply"][:] = VDD
    wave["vin"][:] = VIN
    state_of = np.minimum((time // HOLD).astype(int), len(walk) - 1)
    for place, pin in enumerate(("fast_pin", "chop_pin", "gain1_pin", "gain0_pin")):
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
    phase_swaps(time, wave, walk, dead, missing)
    for name in (*LINES, *PHASES):
        for index, state in enumerate(walk):
            rail = levels(*state)[name]
            wave[name] += np.where(state_of == index, (1 - 2 * rail) * VDD * offset(index, name), 0.0)
    for index, name, start, width, height in bumps:
        wave[name] += trapezoid(time, index * HOLD + start, width, height)
    if stuck:
        wave[stuck[0]][:] = stuck[1]
    target = np.array([gain_of(*walk[index][2:]) * (1 + gain_error(index)) for index in state_of])
    wave["vout"] = VIN * target
    names = [name for name in NAMES if name != drop]
    bench.write("control.dat", names, [time, *(wave[name] for name in names[1:])])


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
    run(bench, gain_error=lambda index: -1 / 8 if WALK[index][2] else 0.0)
    result = bench.run("control")
    assert result.figures["gain_code_error_pct"] == pytest.approx(12.5, rel=1e-6)


def test_walk_without_the_fast_mode_prints_nothing(bench):
    run(bench, walk=WALK[:9])
    result = bench.run("control")
    assert result.returncode == 0
    assert not result.figures
    assert "never held" in result.stdout and "fast mode" in result.stdout


def test_walk_without_code_10_prints_nothing(bench):
    walk = [(0, 0, 0, 0), (0, 0, 0, 1), (0, 0, 1, 1), (0, 0, 0, 1), (0, 0, 0, 0),
            (1, 0, 0, 0), (1, 0, 0, 1), (1, 0, 1, 1), (1, 0, 1, 0), (1, 0, 0, 0),
            (1, 1, 0, 0), (1, 1, 0, 1), (1, 1, 1, 1), (1, 1, 1, 0), (1, 1, 0, 0),
            (0, 1, 0, 0), (0, 1, 0, 1), (0, 1, 1, 1), (0, 1, 1, 0), (0, 1, 0, 0), (0, 0, 0, 0)]
    run(bench, walk=walk)
    result = bench.run("control")
    assert not result.figures
    assert "code 10 in the monitoring mode with chop 0" in result.stdout


def test_ideal_phases_give_their_dead_time_edges_and_no_hold_excursion(bench):
    run(bench)
    result = bench.run("control")
    assert result.figures["chop_dead_ns"] == pytest.approx(0.5, abs=1e-3)
    assert result.figures["chop_edge_ns"] == pytest.approx(1e9 * 0.8 * RISE, abs=1e-3)
    assert result.figures["chop_hold_mv"] == pytest.approx(0.0, abs=1e-9)
    assert result.stdout.count("dead time") == len(SWAPS)


def test_known_dead_time(bench):
    run(bench, dead=lambda index: 1.3e-9)
    result = bench.run("control")
    assert result.figures["chop_dead_ns"] == pytest.approx(1.3, abs=1e-3)


def test_overlap_gives_a_negative_dead_time(bench):
    # chb above 0.35 V 0.2 ns before cha falls below it, on the fast fall with chop high
    run(bench, dead=lambda index: -0.2e-9 if index == 23 else 0.5e-9)
    result = bench.run("control")
    assert result.figures["chop_dead_ns"] == pytest.approx(-0.2, abs=1e-3)
    assert "dead time -0.2 ns" in result.stdout


@pytest.mark.parametrize("first, second", [(0.4e-9, 0.7e-9), (0.7e-9, 0.4e-9)])
def test_least_dead_time_picked_in_both_orders(bench, first, second):
    # the swap into state b on the fast fall, and the one on the chop rise in the monitoring mode
    run(bench, dead=lambda index: first if index == 23 else second if index == 29 else 1e-9)
    result = bench.run("control")
    assert result.figures["chop_dead_ns"] == pytest.approx(0.4, abs=1e-3)


def test_rising_phase_glitch_before_the_fall_counts_as_an_overlap(bench):
    # cha rises above 0.35 V at 0.917 ns into state 28, and chb falls below it at 2.322 ns
    run(bench, bumps=[(28, "cha", 0.8e-9, 0.3e-9, 0.6)])
    result = bench.run("control")
    assert result.figures["chop_dead_ns"] == pytest.approx(0.8 + 0.2 * 0.35 / 0.6 - 2 - 0.4 * (1 - 0.35 / 1.8),
                                                           abs=1e-3)


def test_falling_phase_that_returns_counts_from_its_last_fall(bench):
    # chb dips below 0.35 V and comes back before its real fall, which sets the least dead time
    run(bench, dead=lambda index: 0.5e-9 if index == 28 else 1e-9, bumps=[(28, "chb", 0.6e-9, 0.3e-9, -1.6)])
    result = bench.run("control")
    assert result.figures["chop_dead_ns"] == pytest.approx(0.5, abs=1e-3)


def test_phase_that_never_rises_prints_no_dead_time(bench):
    run(bench, missing=(29,))
    result = bench.run("control")
    assert result.returncode == 0
    assert "chop_dead_ns" not in result.figures
    assert "no phase swap follows" in result.stdout and "chop edge" in result.stdout
    assert "control_level_pct" not in result.figures
    assert "chb at" in result.stdout


def test_walk_without_the_chop_high_fast_edges_prints_no_phase_figures(bench):
    # every state is held, but fast never rises with chop high and chop never falls in the fast mode
    run(bench, walk=WALK[:30] + [(0, 0, 0, 0)])
    result = bench.run("control")
    assert "chop_dead_ns" not in result.figures
    assert "chop_hold_mv" not in result.figures
    assert "fast rise with chop high" in result.stdout
    assert "chop fall in the fast mode" in result.stdout
    assert "control_delay_ns" in result.figures


def test_phase_off_its_rail_gives_its_distance(bench):
    run(bench, offset=lambda index, name: 0.07 if (index, name) == (25, "chb") else 0.0)
    result = bench.run("control")
    assert result.figures["control_level_pct"] == pytest.approx(7.0, rel=1e-6)


def test_known_hold_excursion(bench):
    # cha dips 30 mV for 1 ns after the chop rise in the fast mode
    run(bench, bumps=[(18, "cha", 2e-9, 1e-9, -0.03)])
    result = bench.run("control")
    assert result.figures["chop_hold_mv"] == pytest.approx(30.0, rel=1e-6)


@pytest.mark.parametrize("first, second", [(0.03, 0.045), (0.045, 0.03)])
def test_largest_hold_excursion_picked_in_both_orders(bench, first, second):
    run(bench, bumps=[(18, "chb", 2e-9, 1e-9, first), (31, "cha", 2e-9, 1e-9, -second)])
    result = bench.run("control")
    assert result.figures["chop_hold_mv"] == pytest.approx(45.0, rel=1e-6)


def test_excursion_on_other_edges_is_not_a_hold_excursion(bench):
    # a code change in the fast mode with chop high, and a fast edge with chop low
    run(bench, bumps=[(20, "cha", 2e-9, 1e-9, -0.2), (9, "chb", 2e-9, 1e-9, 0.2)])
    result = bench.run("control")
    assert result.figures["chop_hold_mv"] == pytest.approx(0.0, abs=1e-9)


def test_phases_that_swap_in_the_fast_mode_give_a_full_hold_excursion(bench):
    # a phase generator that ignores the fast mode swaps on the chop rise at state 18
    run(bench, bumps=[(18, "cha", 2e-9, 0.99e-6, -VDD), (18, "chb", 2e-9, 0.99e-6, VDD)])
    result = bench.run("control")
    assert result.figures["chop_hold_mv"] == pytest.approx(1e3 * VDD, rel=1e-6)
    assert "control_level_pct" not in result.figures
    assert "cha at" in result.stdout and "code 00 in the fast mode with chop 1" in result.stdout


@pytest.mark.parametrize("name", ["cha", "chb", "chop_pin"])
def test_missing_phase_or_chop_column_fails(bench, name):
    run(bench, drop=name)
    result = bench.run("control")
    assert result.failed


@pytest.mark.parametrize("name", ["cha", "chb"])
def test_garbled_phase_column_fails(bench, name):
    run(bench)
    path = bench.folder / "control.dat"
    lines = path.read_text().splitlines()
    column = NAMES.index(name)
    fields = lines[len(lines) // 2].split()
    fields[column] = "1.2.3e-4x"
    lines[len(lines) // 2] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert bench.run("control").failed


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
