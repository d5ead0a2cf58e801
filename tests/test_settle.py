import math

import numpy as np
import pytest

LN_1000 = math.log(1000)
NAMES = ["time", "v(vin)", "v(vout)"]


def step(bench, rise_tau, fall_tau, plateau=1e-6, step_time=0.5e-9, vout_levels=(0.6, 1.1, 0.6), ring=0.0):
    time = np.arange(0, 3 * plateau + step_time / 2, step_time)
    rise, fall = plateau, 2 * plateau
    corners = [0, rise - 1e-9, rise + 1e-9, fall - 1e-9, fall + 1e-9, time[-1]]
    vin = np.interp(time, corners, [0.30, 0.30, 0.55, 0.55, 0.30, 0.30])

    low, high, last = vout_levels
    vout = np.full_like(time, low)
    after_rise = time >= rise
    vout[after_rise] = high - (high - low) * np.exp(-(time[after_rise] - rise) / rise_tau)
    after_fall = time >= fall
    vout[after_fall] = last + (high - last) * np.exp(-(time[after_fall] - fall) / fall_tau)
    vout += ring * np.sin(2 * np.pi * time / 37e-9) * after_fall
    bench.write("step.dat", NAMES, [time, vin, vout])


def test_exponential_settles_in_ln1000_tau(bench):
    step(bench, 10e-9, 10e-9)
    result = bench.run("settle")
    assert result.returncode == 0
    assert result.figures["settle_ns"] == pytest.approx(10 * LN_1000, abs=1.0)
    assert result.figures["settle_rise_ns"] == pytest.approx(10 * LN_1000, abs=1.0)
    assert result.figures["settle_fall_ns"] == pytest.approx(10 * LN_1000, abs=1.0)


@pytest.mark.parametrize("rise_tau, fall_tau", [(10e-9, 20e-9), (20e-9, 10e-9)])
def test_longer_edge_sets_the_figure(bench, rise_tau, fall_tau):
    step(bench, rise_tau, fall_tau)
    result = bench.run("settle")
    assert result.figures["settle_ns"] == pytest.approx(20 * LN_1000, abs=1.0)
    assert result.figures["settle_rise_ns"] == pytest.approx(1e9 * rise_tau * LN_1000, abs=1.0)
    assert result.figures["settle_fall_ns"] == pytest.approx(1e9 * fall_tau * LN_1000, abs=1.0)


def test_monitoring_plateaus(bench):
    step(bench, 100e-9, 40e-9, plateau=10e-6, step_time=2e-9)
    result = bench.run("settle")
    assert result.figures["settle_ns"] == pytest.approx(100 * LN_1000, abs=3.0)
    assert result.figures["settle_fall_ns"] == pytest.approx(40 * LN_1000, abs=3.0)


def test_flat_output_prints_nothing(bench):
    step(bench, 10e-9, 10e-9, vout_levels=(0.6, 0.6, 0.6))
    result = bench.run("settle")
    assert result.returncode == 0
    assert not result.figures
    assert "plateau 2 ends 500.0 mV from 2*vin" in result.stdout


def test_plateau_off_target_prints_nothing(bench):
    step(bench, 10e-9, 10e-9, vout_levels=(0.6, 1.135, 0.6))
    result = bench.run("settle")
    assert result.returncode == 0
    assert not result.figures
    assert "plateau 2 ends 35.0 mV" in result.stdout


def test_output_still_ringing_prints_nothing(bench):
    step(bench, 10e-9, 10e-9, ring=2e-3)
    result = bench.run("settle")
    assert result.returncode == 0
    assert not result.figures
    assert "falling edge" in result.stdout


def test_single_edge_prints_nothing(bench):
    time = np.arange(0, 2e-6, 0.5e-9)
    vin = np.interp(time, [0, 0.999e-6, 1.001e-6, 2e-6], [0.30, 0.30, 0.55, 0.55])
    vout = 2 * vin
    bench.write("step.dat", NAMES, [time, vin, vout])
    result = bench.run("settle")
    assert result.returncode == 0
    assert not result.figures
    assert "1 input edges found" in result.stdout


def test_truncated_file_fails(bench):
    step(bench, 10e-9, 10e-9)
    bench.truncate("step.dat")
    assert bench.run("settle").failed


def test_missing_file_fails(bench):
    assert bench.run("settle").failed


def test_garbled_file_fails(bench):
    step(bench, 10e-9, 10e-9)
    bench.garble("step.dat")
    assert bench.run("settle").failed


def ramps(bench, rise_rate, fall_rate, plateau=1e-6, step_time=0.5e-9, lead=0.0):
    """Linear output edges of rise_rate and fall_rate in V/us, the rising one started lead seconds early."""
    time = np.arange(0, 3 * plateau + step_time / 2, step_time)
    rise, fall = plateau, 2 * plateau
    corners = [0, rise - 1e-9, rise + 1e-9, fall - 1e-9, fall + 1e-9, time[-1]]
    vin = np.interp(time, corners, [0.30, 0.30, 0.55, 0.55, 0.30, 0.30])

    up = np.clip(1e6 * rise_rate * (time - rise + lead), 0, 0.5)
    down = np.clip(1e6 * fall_rate * (time - fall), 0, 0.5)
    bench.write("step.dat", NAMES, [time, vin, 0.6 + up - down])


def test_exponential_slews_between_20_and_80_percent(bench):
    step(bench, 10e-9, 10e-9)
    result = bench.run("settle")
    rate = 0.6 * 0.5 / (10e-3 * math.log(4))
    assert result.figures["slew_rise_v_us"] == pytest.approx(rate, rel=0.01)
    assert result.figures["slew_fall_v_us"] == pytest.approx(rate, rel=0.01)


def test_ramps_give_their_slopes(bench):
    ramps(bench, 20.0, 20.0)
    result = bench.run("settle")
    assert result.figures["slew_rise_v_us"] == pytest.approx(20.0, rel=0.01)
    assert result.figures["slew_fall_v_us"] == pytest.approx(20.0, rel=0.01)
    assert result.figures["slew_ratio"] == pytest.approx(1.0, rel=0.01)


@pytest.mark.parametrize("rise_rate, fall_rate", [(20.0, 5.0), (5.0, 20.0)])
def test_unequal_slews_keep_their_edges(bench, rise_rate, fall_rate):
    ramps(bench, rise_rate, fall_rate)
    result = bench.run("settle")
    assert result.figures["slew_rise_v_us"] == pytest.approx(rise_rate, rel=0.01)
    assert result.figures["slew_fall_v_us"] == pytest.approx(fall_rate, rel=0.01)
    assert result.figures["slew_ratio"] == pytest.approx(fall_rate / rise_rate, rel=0.01)


def test_monitoring_ramps(bench):
    ramps(bench, 2.0, 0.4, plateau=10e-6, step_time=5e-9)
    result = bench.run("settle")
    assert result.figures["slew_rise_v_us"] == pytest.approx(2.0, rel=0.01)
    assert result.figures["slew_fall_v_us"] == pytest.approx(0.4, rel=0.01)
    assert result.figures["slew_ratio"] == pytest.approx(0.2, rel=0.01)


def test_output_ahead_of_the_input_prints_no_slew(bench):
    ramps(bench, 500.0, 500.0, lead=2.5e-9)
    result = bench.run("settle")
    assert result.returncode == 0
    assert not {"slew_rise_v_us", "slew_fall_v_us", "slew_ratio"} & result.figures.keys()
    assert "rise edge lacks a 20% or 80% crossing" in result.stdout
