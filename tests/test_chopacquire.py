import numpy as np
import pytest

NAMES = ["time", "v(vin)", "v(vcap)", "v(vtrack)", "v(pin)", "v(cha)", "v(chb)"]
LEVELS = (0.15, 0.65, 0.40)


def acquisitions(bench, errors, vdd=1.8, gain=2, first="a", pin_levels=None, switch_at=None, phases=None,
                 inputs=None):
    """Pairs of acquisitions at one input each, the switch opening 250 ns into each, chop toggled 20 ns after.

    vcap slews 1 mV/ns through the opening, so a reading at the nearest sample is off by about
    0.15 mV. The pin is low in state a and high in state b, and the phases follow it. pin_levels
    maps an acquisition's number to its pin level as a share of vdd, switch_at to a time into it
    at which the pin flips, and phases to its (cha, chb) levels as shares of vdd. inputs, where
    given, holds each acquisition's vin.
    """
    time = np.arange(0, 300e-9 * len(errors), 0.3e-9)
    vin, vcap, vtrack, pin, cha, chb = (np.zeros_like(time) for _ in range(6))
    for number, error in enumerate(errors):
        start = 300e-9 * number
        opening = start + 250.05e-9
        level = inputs[number] if inputs else LEVELS[number // 2 % len(LEVELS)]
        state_b = (number % 2 == 1) != (first == "b")
        inside = (time >= start) & (time < start + 300e-9)
        vin[inside] = level
        vcap[inside] = gain * level + error + 1e6 * (time[inside] - opening)
        vtrack[inside] = np.interp(time[inside], [start, start + 10e-9, opening - 1e-9, opening + 1e-9],
                                   [0, vdd, vdd, 0])

        # the pin of this acquisition holds from 20 ns after the last opening to 20 ns after its own
        held = (time >= start - 30e-9) & (time < start + 270e-9)
        share = (pin_levels or {}).get(number + 1, 1.0 if state_b else 0.0)
        pin[held] = vdd * share
        if switch_at and number + 1 in switch_at:
            pin[held & (time >= start + switch_at[number + 1])] = vdd * (1.0 - share)
        levels = (phases or {}).get(number + 1, (0.0, 1.0) if state_b else (1.0, 0.0))
        cha[held] = vdd * levels[0]
        chb[held] = vdd * levels[1]
    bench.write("chopacquire.dat", NAMES, [time, vin, vcap, vtrack, pin, cha, chb])


@pytest.mark.parametrize("first", ["a", "b"])
@pytest.mark.parametrize("errors, worst", [
    ((1.0e-3, -0.6e-3, 0.3e-3, 0.5e-3, -2.0e-3, 1.0e-3), 0.5),
    ((-2.0e-3, 1.0e-3, 0.3e-3, 0.5e-3, 1.0e-3, -0.6e-3), 0.5),
    ((0.3e-3, 0.5e-3, 1.0e-3, -0.6e-3, -0.2e-3, 0.1e-3), 0.4),
])
def test_worst_pair_mean(bench, first, errors, worst):
    acquisitions(bench, errors, first=first)
    result = bench.run("chopacquire", "--count", "6")
    assert result.returncode == 0
    assert result.figures["chop_acquire_err_mv"] == pytest.approx(worst, abs=0.01)
    assert result.figures["chop_acquire_single_mv"] == pytest.approx(1e3 * max(map(abs, errors)), abs=0.01)
    splits = [abs(errors[index] - errors[index + 1]) / 2 for index in (0, 2, 4)]
    assert result.figures["chop_acquire_split_mv"] == pytest.approx(1e3 * max(splits), abs=0.01)


def test_mean_keeps_its_sign_in_the_worst(bench):
    # pair means of -0.9 and +0.4 mV: the worst is the larger magnitude, not the larger value
    acquisitions(bench, (-1.0e-3, -0.8e-3, 0.4e-3, 0.4e-3))
    assert bench.run("chopacquire", "--count", "4").figures["chop_acquire_err_mv"] == pytest.approx(0.9, abs=0.01)


@pytest.mark.parametrize("gain", ["4", "8"])
def test_deck_gain_sets_the_target(bench, monkeypatch, gain):
    acquisitions(bench, (1.0e-3, -0.6e-3, 0.3e-3, 0.5e-3, -2.0e-3, 1.0e-3), gain=int(gain),
                 inputs=[level / int(gain) for level in (0.3, 0.3, 1.3, 1.3, 0.8, 0.8)])
    monkeypatch.setenv("SIGNOFF_GAIN", gain)
    result = bench.run("chopacquire", "--count", "6")
    assert result.figures["chop_acquire_err_mv"] == pytest.approx(0.5, abs=0.01)


def test_pin_a_little_below_vdd(bench):
    acquisitions(bench, (1.0e-3, -0.6e-3, 0.3e-3, 0.5e-3), vdd=1.62, pin_levels={2: 0.95, 4: 0.95},
                 phases={2: (0.0, 0.95), 4: (0.0, 0.95)})
    assert bench.run("chopacquire", "--count", "4").figures["chop_acquire_err_mv"] == pytest.approx(0.4, abs=0.01)


def test_pair_in_one_state_prints_nothing(bench):
    acquisitions(bench, (1.0e-3, -0.6e-3, 0.3e-3, 0.5e-3), pin_levels={4: 0.0}, phases={4: (1.0, 0.0)})
    result = bench.run("chopacquire", "--count", "4")
    assert result.returncode == 0
    assert not result.figures
    assert "pair 2 is in state a twice" in result.stdout


@pytest.mark.parametrize("phases", [{3: (0.0, 1.0)}, {3: (1.0, 1.0)}, {3: (0.5, 0.0)}])
def test_phases_that_do_not_follow_the_pin_print_nothing(bench, phases):
    acquisitions(bench, (1.0e-3, -0.6e-3, 0.3e-3, 0.5e-3), phases=phases)
    result = bench.run("chopacquire", "--count", "4")
    assert result.returncode == 0
    assert not result.figures
    assert "phases at acquisition 3 do not follow the pin" in result.stdout


def test_ambiguous_pin_prints_nothing(bench):
    acquisitions(bench, (1.0e-3, -0.6e-3, 0.3e-3, 0.5e-3), pin_levels={2: 0.5})
    result = bench.run("chopacquire", "--count", "4")
    assert result.returncode == 0
    assert not result.figures
    assert "chop pin at acquisition 2 is ambiguous" in result.stdout


def test_pin_change_during_an_acquisition_prints_nothing(bench):
    acquisitions(bench, (1.0e-3, -0.6e-3, 0.3e-3, 0.5e-3), switch_at={3: 100e-9})
    result = bench.run("chopacquire", "--count", "4")
    assert result.returncode == 0
    assert not result.figures
    assert "chop pin changes during acquisition 3" in result.stdout


def test_input_moving_within_a_pair_prints_nothing(bench):
    acquisitions(bench, (1.0e-3, -0.6e-3, 0.3e-3, 0.5e-3), inputs=(0.15, 0.15, 0.40, 0.65))
    result = bench.run("chopacquire", "--count", "4")
    assert result.returncode == 0
    assert not result.figures
    assert "input moves within pair 2" in result.stdout


@pytest.mark.parametrize("count", ["4", "8"])
def test_wrong_count_prints_nothing(bench, count):
    acquisitions(bench, (1.0e-3, -0.6e-3, 0.3e-3, 0.5e-3, -2.0e-3, 1.0e-3))
    result = bench.run("chopacquire", "--count", count)
    assert result.returncode == 0
    assert not result.figures
    assert "found 6 switch openings" in result.stdout


@pytest.mark.parametrize("count", ["5", "0"])
def test_count_that_makes_no_pairs_fails(bench, count):
    acquisitions(bench, (1.0e-3, -0.6e-3, 0.3e-3, 0.5e-3, -2.0e-3, 1.0e-3))
    assert bench.run("chopacquire", "--count", count).failed


def test_missing_file_fails(bench):
    assert bench.run("chopacquire", "--count", "6").failed


def test_garbled_file_fails(bench):
    acquisitions(bench, (1.0e-3, -0.6e-3, 0.3e-3, 0.5e-3, -2.0e-3, 1.0e-3))
    bench.garble("chopacquire.dat")
    assert bench.run("chopacquire", "--count", "6").failed


def test_truncated_file_fails(bench):
    acquisitions(bench, (1.0e-3, -0.6e-3, 0.3e-3, 0.5e-3, -2.0e-3, 1.0e-3))
    bench.truncate("chopacquire.dat")
    assert bench.run("chopacquire", "--count", "6").failed


def test_file_of_the_acquire_bench_fails(bench):
    time = np.linspace(0, 1e-6, 201)
    bench.write("chopacquire.dat", NAMES[:4], [time] + [np.full_like(time, 0.4)] * 3)
    result = bench.run("chopacquire", "--count", "6")
    assert result.failed
    assert "header names 4 columns, expected 7" in result.stderr
