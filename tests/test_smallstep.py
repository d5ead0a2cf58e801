import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from test_loop import NAMES as PROBE_NAMES, analytic_margin, probe_runs

CASES = Path(__file__).parent / "cases"
NAMES = ["time", "vin", "vout"]
NATURAL = 2 * math.pi * 10e6
SECOND_POLE = 1e6

# overshoot in percent and margin in degrees from the second-order relation
KNOWN = {0.4: (25.383, 43.118), 0.6: (9.478, 59.187), 0.8: (1.516, 69.860)}


def underdamped(zeta, natural=NATURAL):
    damped = natural * math.sqrt(1 - zeta**2)

    def response(elapsed):
        return 1 - np.exp(-zeta * natural * elapsed) * (
            np.cos(damped * elapsed) + zeta / math.sqrt(1 - zeta**2) * np.sin(damped * elapsed))
    return response


def exponential(tau):
    return lambda elapsed: 1 - np.exp(-elapsed / tau)


def step(bench, rise, fall, size=0.02, plateau=1e-6, step_time=0.5e-9):
    time = np.arange(0, 3 * plateau + step_time / 2, step_time)
    rise_time, fall_time = plateau, 2 * plateau
    corners = [0, rise_time - 1e-9, rise_time + 1e-9, fall_time - 1e-9, fall_time + 1e-9, time[-1]]
    vin = np.interp(time, corners, [0.40, 0.40, 0.41, 0.41, 0.40, 0.40])

    vout = np.full_like(time, 0.8)
    after_rise = time >= rise_time
    vout[after_rise] += size * rise(time[after_rise] - rise_time)
    after_fall = time >= fall_time
    vout[after_fall] -= size * fall(time[after_fall] - fall_time)
    bench.write("smallstep.dat", NAMES, [time, vin, vout])


def probe(bench):
    bench.write("tian_0p8.dat", PROBE_NAMES, probe_runs(SECOND_POLE))
    return analytic_margin(1000.0, 1e3, SECOND_POLE)[1]


@pytest.mark.parametrize("zeta", sorted(KNOWN))
def test_second_order_step_gives_its_margin(bench, zeta):
    loop_margin = probe(bench)
    step(bench, underdamped(zeta), underdamped(zeta))
    overshoot, margin = KNOWN[zeta]
    result = bench.run("smallstep")
    assert result.returncode == 0
    assert result.figures["overshoot_pct"] == pytest.approx(overshoot, abs=0.05)
    assert result.figures["pm_step_deg"] == pytest.approx(margin, abs=0.5)
    assert result.figures["pm_loop_deg"] == pytest.approx(loop_margin, abs=0.5)
    assert result.figures["pm_gap_deg"] == pytest.approx(abs(loop_margin - margin), abs=0.5)


@pytest.mark.parametrize("rise_zeta, fall_zeta", [(0.4, 0.8), (0.8, 0.4)])
def test_larger_overshoot_sets_the_margin(bench, rise_zeta, fall_zeta):
    probe(bench)
    step(bench, underdamped(rise_zeta), underdamped(fall_zeta))
    result = bench.run("smallstep")
    assert result.figures["overshoot_pct"] == pytest.approx(KNOWN[0.4][0], abs=0.05)
    assert result.figures["pm_step_deg"] == pytest.approx(KNOWN[0.4][1], abs=0.5)
    assert result.figures["overshoot_rise_pct"] == pytest.approx(KNOWN[rise_zeta][0], abs=0.05)
    assert result.figures["overshoot_fall_pct"] == pytest.approx(KNOWN[fall_zeta][0], abs=0.05)


def test_simulated_loop_agrees_with_its_step(bench):
    deck = bench.folder / "smallstep_loop.cir"
    shutil.copy(CASES / deck.name, deck)
    completed = subprocess.run(["ngspice", "-b", deck.name], cwd=bench.folder,
                               capture_output=True, text=True, timeout=120)
    assert completed.returncode == 0, completed.stderr
    result = bench.run("smallstep")
    assert result.returncode == 0
    assert result.figures["overshoot_pct"] == pytest.approx(KNOWN[0.6][0], abs=0.05)
    assert result.figures["pm_step_deg"] == pytest.approx(KNOWN[0.6][1], abs=0.5)
    assert result.figures["pm_loop_deg"] == pytest.approx(59.246, abs=0.5)
    assert result.figures["pm_gap_deg"] < 0.5


def test_flat_output_prints_nothing(bench):
    probe(bench)
    step(bench, underdamped(0.6), underdamped(0.6), size=0.0)
    result = bench.run("smallstep")
    assert result.returncode == 0
    assert not result.figures
    assert "moves vout by 0.00 mV, expected 20.00 mV" in result.stdout


def test_short_step_prints_nothing(bench):
    probe(bench)
    step(bench, underdamped(0.6), underdamped(0.6), size=0.017)
    result = bench.run("smallstep")
    assert result.returncode == 0
    assert not result.figures
    assert "rise edge moves vout by 17.00 mV" in result.stdout


@pytest.mark.parametrize("response", [exponential(20e-9), underdamped(0.95)], ids=["exponential", "zeta 0.95"])
def test_no_overshoot_prints_nothing(bench, response):
    probe(bench)
    step(bench, response, response)
    result = bench.run("smallstep")
    assert result.returncode == 0
    assert not result.figures
    assert "second-order relation gives no margin" in result.stdout


def test_overshoot_above_sixty_percent_prints_nothing(bench):
    probe(bench)
    step(bench, underdamped(0.6), underdamped(0.1))
    result = bench.run("smallstep")
    assert result.returncode == 0
    assert not result.figures
    assert "fall edge overshoots by 72.9%" in result.stdout


def test_loop_without_crossing_prints_nothing(bench):
    bench.write("tian_0p8.dat", PROBE_NAMES, probe_runs(SECOND_POLE, stop=1e5))
    step(bench, underdamped(0.6), underdamped(0.6))
    result = bench.run("smallstep")
    assert result.returncode == 0
    assert not result.figures
    assert "crosses unity gain 0 times" in result.stdout


def test_truncated_step_fails(bench):
    probe(bench)
    step(bench, underdamped(0.6), underdamped(0.6))
    bench.truncate("smallstep.dat")
    assert bench.run("smallstep").failed


def test_garbled_step_fails(bench):
    probe(bench)
    step(bench, underdamped(0.6), underdamped(0.6))
    bench.garble("smallstep.dat")
    assert bench.run("smallstep").failed


def test_missing_step_fails(bench):
    probe(bench)
    assert bench.run("smallstep").failed


def test_missing_probe_fails(bench):
    step(bench, underdamped(0.6), underdamped(0.6))
    assert bench.run("smallstep").failed
