import math

import numpy as np
import pytest

from test_smallstep import underdamped as second_order

NAMES = ["time", "istep", "vrz", "vout"]
START = 1.2
CHANGE = -5e-3
CURRENT = 40e-9
NATURAL = 2 * math.pi * 1e6


def underdamped(zeta):
    return second_order(zeta, NATURAL)


def critical(elapsed):
    return 1 - (1 + NATURAL * elapsed) * np.exp(-NATURAL * elapsed)


def exponential(tau):
    return lambda elapsed: 1 - np.exp(-elapsed / tau)


def record(bench, response, change=CHANGE, current=CURRENT, step_time=2e-6, after=10e-6,
           drift=0.0, vout=0.8, back=None):
    """vrz at START, then change times response after a 10 ns edge of the test current at step_time."""
    end = step_time + after
    time = np.linspace(0, end, int(round(end / 0.5e-9)) + 1)
    points = [(0, 0), (step_time - 5e-9, 0), (step_time + 5e-9, current)]
    if back is not None:
        points += [(back - 5e-9, current), (back + 5e-9, 0)]
    points.append((end, points[-1][1]))
    istep = np.interp(time, *zip(*points))

    vrz = START + drift * np.exp(-time / 0.2e-6)
    elapsed = time - step_time
    vrz[elapsed > 0] += change * response(elapsed[elapsed > 0])
    bench.write("servo.dat", NAMES, [time, istep, vrz, np.full_like(time, vout)])


@pytest.mark.parametrize("zeta, overshoot", [(0.5, 16.303), (0.7, 4.599)])
def test_second_order_overshoot(bench, zeta, overshoot):
    record(bench, underdamped(zeta))
    result = bench.run("servo")
    assert result.returncode == 0
    assert result.figures["servo_overshoot_pct"] == pytest.approx(overshoot, abs=0.05)
    assert result.figures["servo_step_mv"] == pytest.approx(1e3 * CHANGE, abs=0.01)


def test_second_order_settles_inside_its_envelope(bench):
    # the envelope exp(-zeta wn t) / sqrt(1 - zeta^2) reaches 2% at 1.291 us
    record(bench, underdamped(0.5))
    result = bench.run("servo")
    assert 1.0 < result.figures["servo_settle_us"] <= 1.291


def test_critical_damping_has_no_overshoot(bench):
    record(bench, critical)
    result = bench.run("servo")
    assert result.returncode == 0
    assert result.figures["servo_overshoot_pct"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("step_time", [2e-6, 5e-6])
def test_first_order_settles_in_tau_ln_50(bench, step_time):
    tau = 0.5e-6
    record(bench, exponential(tau), step_time=step_time)
    result = bench.run("servo")
    assert result.figures["servo_overshoot_pct"] == pytest.approx(0, abs=1e-3)
    assert result.figures["servo_settle_us"] == pytest.approx(1e6 * tau * math.log(50), rel=1e-3)


@pytest.mark.parametrize("change, current", [(-5e-3, 40e-9), (5e-3, -40e-9)], ids=["down", "up"])
def test_either_sign_gives_the_same_response(bench, change, current):
    record(bench, underdamped(0.5), change=change, current=current)
    result = bench.run("servo")
    assert result.figures["servo_overshoot_pct"] == pytest.approx(16.303, abs=0.05)
    assert 1.0 < result.figures["servo_settle_us"] <= 1.291
    assert result.figures["servo_step_mv"] == pytest.approx(1e3 * change, abs=0.01)


def test_small_drift_before_the_step_still_prints(bench):
    record(bench, exponential(0.5e-6), drift=0.01 * abs(CHANGE))
    result = bench.run("servo")
    assert result.figures["servo_settle_us"] == pytest.approx(0.5 * math.log(50), rel=1e-3)


def test_drift_before_the_step_prints_nothing(bench):
    record(bench, exponential(0.5e-6), drift=0.04 * abs(CHANGE))
    result = bench.run("servo")
    assert result.returncode == 0
    assert not result.figures
    assert "moves by 0.200 mV before the step" in result.stdout


@pytest.mark.parametrize("change", [0.0, -0.5e-3], ids=["none", "half a millivolt"])
def test_too_small_a_change_prints_nothing(bench, change):
    record(bench, exponential(0.5e-6), change=change)
    result = bench.run("servo")
    assert result.returncode == 0
    assert not result.figures
    assert "under 1 mV" in result.stdout


def test_slow_response_prints_nothing(bench):
    # 3 us against a 10 us run ends 4% short and still moving
    record(bench, exponential(3e-6))
    result = bench.run("servo")
    assert result.returncode == 0
    assert not result.figures
    assert "still moves" in result.stdout


def test_ringing_to_the_end_prints_nothing(bench):
    record(bench, underdamped(0.02))
    result = bench.run("servo")
    assert result.returncode == 0
    assert not result.figures
    assert "still moves" in result.stdout


def test_flat_test_current_prints_nothing(bench):
    record(bench, exponential(0.5e-6), current=0.0)
    result = bench.run("servo")
    assert result.returncode == 0
    assert not result.figures
    assert "0 edges of the test current" in result.stdout


def test_two_edges_print_nothing(bench):
    record(bench, exponential(0.5e-6), back=8e-6)
    result = bench.run("servo")
    assert result.returncode == 0
    assert not result.figures
    assert "2 edges of the test current" in result.stdout


def test_driver_off_its_level_prints_nothing(bench):
    record(bench, exponential(0.5e-6), vout=0.7)
    result = bench.run("servo")
    assert result.returncode == 0
    assert not result.figures
    assert "vout is 0.7000 V" in result.stdout


def test_truncated_file_fails(bench):
    record(bench, exponential(0.5e-6))
    bench.truncate("servo.dat")
    assert bench.run("servo").failed


def test_garbled_file_fails(bench):
    record(bench, exponential(0.5e-6))
    bench.garble("servo.dat")
    assert bench.run("servo").failed


def test_empty_file_fails(bench):
    (bench.folder / "servo.dat").write_text("")
    assert bench.run("servo").failed


def test_missing_file_fails(bench):
    assert bench.run("servo").failed
