import numpy as np
import pytest

NAMES = ["time", "v(vdd)", "v(vout)", "iref", "ikick", "vrz"]
VRZ = 1.15
IREF = 5e-6


def approach(time, start, final, settle_at, share):
    """Rises from start and decays onto final, entering within share of it at settle_at."""
    distance = share * abs(final) * np.exp(-(time - settle_at) / 10e-6)
    return final - np.sign(final - start) * np.minimum(distance, abs(final - start))


def run(bench, vout_at, iref_at, kick_off_at, duration=400e-6, kick_stays=0.0, iref=IREF, vrz_at=50e-6, vrz=VRZ):
    time = np.linspace(0, duration, 40001)
    vdd = np.minimum(time / 100e-6, 1.0) * 1.8
    vout = approach(time, 0.0, 0.8, vout_at, 0.01)
    current = approach(time, 0.0, iref, iref_at, 0.02)
    kick = np.where(time < kick_off_at, 20e-6 * (1 - time / kick_off_at) + 0.01 * iref, 0.0) + kick_stays
    gate = approach(time, 0.0, vrz, vrz_at, 0.02)
    bench.write("startup.dat", NAMES, [time, vdd, vout, current, kick, gate])


@pytest.mark.parametrize("vout_at, iref_at, kick_off_at, latest", [
    (150e-6, 60e-6, 90e-6, 150.0),
    (60e-6, 150e-6, 90e-6, 150.0),
    (60e-6, 90e-6, 150e-6, 150.0),
    (120e-6, 140e-6, 130e-6, 140.0),
])
def test_latest_condition_sets_the_start_time(bench, vout_at, iref_at, kick_off_at, latest):
    run(bench, vout_at, iref_at, kick_off_at)
    result = bench.run("startup", "--target", "0.8")
    assert result.returncode == 0
    assert result.figures["t_start_us"] == pytest.approx(latest, abs=0.2)


@pytest.mark.parametrize("vrz_at, latest", [(170e-6, 170.0), (40e-6, 120.0)])
def test_late_vrz_sets_the_start_time(bench, vrz_at, latest):
    run(bench, 120e-6, 60e-6, 90e-6, vrz_at=vrz_at)
    result = bench.run("startup", "--target", "0.8")
    assert result.returncode == 0
    assert result.figures["t_start_us"] == pytest.approx(latest, abs=0.2)


def test_kick_that_stays_on_prints_nothing(bench):
    run(bench, 60e-6, 90e-6, 120e-6, kick_stays=0.2 * IREF)
    result = bench.run("startup", "--target", "0.8")
    assert result.returncode == 0
    assert not result.figures
    assert "kick current" in result.stdout


def test_wrong_target_prints_nothing(bench):
    run(bench, 60e-6, 90e-6, 120e-6)
    result = bench.run("startup", "--target", "0.9")
    assert result.returncode == 0
    assert not result.figures


def test_condition_reached_late_in_the_run_prints_nothing(bench):
    run(bench, 380e-6, 90e-6, 120e-6)
    result = bench.run("startup", "--target", "0.8")
    assert result.returncode == 0
    assert not result.figures
    assert "vout" in result.stdout


def test_dead_reference_prints_nothing(bench):
    run(bench, 60e-6, 90e-6, 120e-6, iref=0.2e-6)
    result = bench.run("startup", "--target", "0.8")
    assert result.returncode == 0
    assert not result.figures
    assert "final iref" in result.stdout


def test_missing_file_fails(bench):
    assert bench.run("startup", "--target", "0.8").failed


def test_garbled_file_fails(bench):
    run(bench, 60e-6, 90e-6, 120e-6)
    bench.garble("startup.dat")
    assert bench.run("startup", "--target", "0.8").failed


def test_vrz_that_never_settles_prints_nothing(bench):
    run(bench, 60e-6, 90e-6, 120e-6, vrz_at=390e-6)
    result = bench.run("startup", "--target", "0.8")
    assert result.returncode == 0
    assert not result.figures
    assert "vrz" in result.stdout


def test_dead_vrz_prints_nothing(bench):
    run(bench, 60e-6, 90e-6, 120e-6, vrz=-0.01)
    result = bench.run("startup", "--target", "0.8")
    assert result.returncode == 0
    assert not result.figures
    assert "final vrz" in result.stdout


def test_file_without_vrz_fails(bench):
    time = np.linspace(0, 400e-6, 4001)
    columns = [time, np.full_like(time, 1.8), np.full_like(time, 0.8), np.full_like(time, IREF), np.zeros_like(time)]
    bench.write("startup.dat", NAMES[:5], columns)
    assert bench.run("startup", "--target", "0.8").failed
