import math

import numpy as np
import pytest

NAMES = ["time", "v(fast)", "v(out)"]
LEVEL = 1.3


def run(bench, to_fast_tau, to_monitor_tau, kick=5e-3, edges=(2e-6, 6e-6), duration=10e-6, ring=0.0):
    time = np.linspace(0, duration, 100001)
    mode = np.where((time >= edges[0]) & (time < edges[1]), 1.8, 0.0)
    vout = np.full_like(time, LEVEL)
    for edge, tau, sign in zip(edges, (to_fast_tau, to_monitor_tau), (1, -1)):
        after = time >= edge
        vout[after] += sign * kick * np.exp(-(time[after] - edge) / tau)
    vout += ring * np.sin(2 * np.pi * time / 0.3e-6) * (time >= edges[1])
    bench.write("modechange.dat", NAMES, [time, mode, vout])


def expected_ns(tau, kick=5e-3):
    return 1e9 * tau * math.log(kick / (1e-3 * LEVEL))


def test_exponential_recovery_takes_its_log_of_the_kick(bench):
    run(bench, 100e-9, 100e-9)
    result = bench.run("modechange")
    assert result.returncode == 0
    assert result.figures["recover_ns"] == pytest.approx(expected_ns(100e-9), rel=0.02)


@pytest.mark.parametrize("to_fast_tau, to_monitor_tau", [(100e-9, 300e-9), (300e-9, 100e-9)])
def test_slower_edge_sets_the_figure(bench, to_fast_tau, to_monitor_tau):
    run(bench, to_fast_tau, to_monitor_tau)
    result = bench.run("modechange")
    assert result.figures["recover_ns"] == pytest.approx(expected_ns(300e-9), rel=0.02)
    assert result.figures["recover_to_fast_ns"] == pytest.approx(expected_ns(to_fast_tau), rel=0.02)
    assert result.figures["recover_to_monitor_ns"] == pytest.approx(expected_ns(to_monitor_tau), rel=0.02)


def test_small_kick_recovers_at_once(bench):
    run(bench, 100e-9, 100e-9, kick=0.5e-3)
    result = bench.run("modechange")
    assert result.figures["recover_ns"] == pytest.approx(0.0, abs=1.0)


def test_output_that_rings_to_the_end_prints_nothing(bench):
    run(bench, 100e-9, 100e-9, ring=3e-3)
    result = bench.run("modechange")
    assert result.returncode == 0
    assert not result.figures


def test_one_edge_prints_nothing(bench):
    run(bench, 100e-9, 100e-9, edges=(2e-6, 20e-6))
    result = bench.run("modechange")
    assert not result.figures
    assert "mode edges" in result.stdout


def test_missing_file_fails(bench):
    result = bench.run("modechange")
    assert result.failed


def test_garbled_file_fails(bench):
    run(bench, 100e-9, 100e-9)
    bench.garble("modechange.dat")
    assert bench.run("modechange").failed
