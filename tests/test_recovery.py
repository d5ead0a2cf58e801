import math

import numpy as np
import pytest

NAMES = ["time", "v(vin)", "v(vout)"]
BAND = 0.8e-3


def overloads(
    bench, high_tau, low_tau, order=("high", "low"), rest=0.4, plateau=3e-6, hold=2e-6, step_time=0.5e-9,
    reach=(1.75, 0.005), finals=(0.8, 0.8, 0.8), dip=None,
):
    """Input at rest, then order's overloads of hold seconds; vout returns exponentially with each tau."""
    levels = {"high": 0.9, "low": -0.05}
    first = plateau
    second = 2 * plateau + hold
    end = 3 * plateau + 2 * hold
    time = np.arange(0, end + step_time / 2, step_time)

    points = [(0, rest)]
    for start, name in zip((first, second), order):
        points += [(start - 1e-9, rest), (start + 1e-9, levels[name])]
        points += [(start + hold - 1e-9, levels[name]), (start + hold + 1e-9, rest)]
    points.append((end, rest))
    vin = np.interp(time, *zip(*points))

    # overloads approach their limit in 20 ns, returns decay with the overload's own tau
    targets = {"high": reach[0], "low": reach[1]}
    taus = {"high": high_tau, "low": low_tau}
    vout = np.full_like(time, finals[0])
    for number, (start, name) in enumerate(zip((first, second), order)):
        before, after = finals[number], finals[number + 1]
        inside = (time >= start) & (time < start + hold)
        vout[inside] = targets[name] + (before - targets[name]) * np.exp(-(time[inside] - start) / 20e-9)
        peak = targets[name] + (before - targets[name]) * math.exp(-hold / 20e-9)
        back = time >= start + hold
        vout[back] = after + (peak - after) * np.exp(-(time[back] - start - hold) / taus[name])
    if dip is not None:
        name, level = dip
        start = (first, second)[order.index(name)]
        vout[(time >= start + hold / 2) & (time < start + hold / 2 + 100e-9)] = level
    bench.write("recovery.dat", NAMES, [time, vin, vout])


def band_time(swing, tau):
    return 1e9 * tau * math.log(abs(swing) / BAND)


def test_exponential_returns(bench):
    overloads(bench, 20e-9, 30e-9)
    result = bench.run("recovery")
    assert result.returncode == 0
    high, low = band_time(0.95, 20e-9), band_time(0.795, 30e-9)
    assert result.figures["recovery_high_ns"] == pytest.approx(high, abs=2.0)
    assert result.figures["recovery_low_ns"] == pytest.approx(low, abs=2.0)
    assert result.figures["recovery_ns"] == pytest.approx(low, abs=2.0)
    assert result.figures["overload_high_v"] == pytest.approx(1.75, abs=1e-4)
    assert result.figures["overload_low_v"] == pytest.approx(0.005, abs=1e-4)


@pytest.mark.parametrize("order", [("high", "low"), ("low", "high")])
@pytest.mark.parametrize("high_tau, low_tau", [(20e-9, 60e-9), (60e-9, 20e-9)])
def test_longer_return_sets_the_figure(bench, order, high_tau, low_tau):
    overloads(bench, high_tau, low_tau, order=order)
    result = bench.run("recovery")
    high, low = band_time(0.95, high_tau), band_time(0.795, low_tau)
    assert result.figures["recovery_high_ns"] == pytest.approx(high, abs=2.0)
    assert result.figures["recovery_low_ns"] == pytest.approx(low, abs=2.0)
    assert result.figures["recovery_ns"] == pytest.approx(max(high, low), abs=2.0)


def test_monitoring_timing(bench):
    overloads(bench, 500e-9, 150e-9, plateau=8e-6, step_time=5e-9)
    result = bench.run("recovery")
    assert result.figures["recovery_high_ns"] == pytest.approx(band_time(0.95, 500e-9), abs=10.0)
    assert result.figures["recovery_low_ns"] == pytest.approx(band_time(0.795, 150e-9), abs=10.0)


@pytest.mark.parametrize("dip, message", [
    (("high", 1.2), "falls back below 1.3 V during the high overload"),
    (("low", 0.4), "rises back above 0.3 V during the low overload"),
])
def test_reversal_prints_nothing(bench, dip, message):
    overloads(bench, 20e-9, 20e-9, dip=dip)
    result = bench.run("recovery")
    assert result.returncode == 0
    assert not result.figures
    assert message in result.stdout


@pytest.mark.parametrize("reach, message", [
    ((1.25, 0.005), "never reaches 1.3 V during the high overload"),
    ((1.75, 0.35), "never reaches 0.3 V during the low overload"),
])
def test_range_end_not_reached_prints_nothing(bench, reach, message):
    overloads(bench, 20e-9, 20e-9, reach=reach)
    result = bench.run("recovery")
    assert result.returncode == 0
    assert not result.figures
    assert message in result.stdout


def test_final_value_off_prints_nothing(bench):
    overloads(bench, 20e-9, 20e-9, finals=(0.8, 0.8, 0.815))
    result = bench.run("recovery")
    assert result.returncode == 0
    assert not result.figures
    assert "resting plateau 3 ends 15.0 mV from 2*vin" in result.stdout


def test_unsettled_return_prints_nothing(bench):
    overloads(bench, 20e-9, 600e-9)
    result = bench.run("recovery")
    assert result.returncode == 0
    assert not result.figures
    assert "after the low overload is not within 0.8 mV" in result.stdout


def test_single_overload_prints_nothing(bench):
    time = np.arange(0, 8e-6, 0.5e-9)
    vin = np.interp(time, [0, 3e-6, 3.002e-6, 5e-6, 5.002e-6, 8e-6], [0.4, 0.4, 0.9, 0.9, 0.4, 0.4])
    vout = np.minimum(2 * vin, 1.75)
    bench.write("recovery.dat", NAMES, [time, vin, vout])
    result = bench.run("recovery")
    assert result.returncode == 0
    assert not result.figures
    assert "2 input edges found, expected 4" in result.stdout


def test_missing_file_fails(bench):
    assert bench.run("recovery").failed


def test_empty_file_fails(bench):
    (bench.folder / "recovery.dat").write_text("")
    assert bench.run("recovery").failed


def test_garbled_file_fails(bench):
    overloads(bench, 20e-9, 20e-9)
    bench.garble("recovery.dat")
    assert bench.run("recovery").failed


def test_truncated_file_fails(bench):
    overloads(bench, 20e-9, 20e-9)
    bench.truncate("recovery.dat")
    assert bench.run("recovery").failed
