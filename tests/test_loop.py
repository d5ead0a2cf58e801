import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases"

NAMES = ["frequency", "re_v1", "im_v1", "re_i1", "im_i1", "re_v2", "im_v2", "re_i2", "im_i2"]
LEVELS = ("0p3", "0p8", "1p3")
LOOP_GAIN = 1000.0
FIRST_POLE = 1e3
FEEDBACK = 0.5
DIVIDER = 5e3
LOAD = 20e3
CHOPPER = ["index", "ron_ng", "ron_n1", "c_ng", "c_n1"]


def analytic_margin(gain, first, second):
    """Crossover in Hz and phase margin in degrees of gain / ((1 + s/first) (1 + s/second))."""
    a, b = first**-2, second**-2
    square = (-(a + b) + math.sqrt((a + b) ** 2 + 4 * a * b * (gain**2 - 1))) / (2 * a * b)
    crossover = math.sqrt(square)
    return crossover, 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second))


def probe_runs(second, gain=LOOP_GAIN, stop=1e9):
    """The four probe responses of a two-pole loop, from the nodal equations at the break.

    The amplifier drives mid through a divider of Thevenin resistance DIVIDER
    and inn is loaded by LOAD, so the loop gain is the amplifier gain times
    FEEDBACK times LOAD / (LOAD + DIVIDER). Unknowns are v(mid), v(inn) and
    the current from mid to inn through Vprobe.
    """
    frequency = np.logspace(1, math.log10(stop), 50 * round(math.log10(stop) - 1) + 1)
    amplifier = gain * (LOAD + DIVIDER) / (FEEDBACK * LOAD)
    columns = [frequency]
    for probe_voltage, probe_current in ((1, 0), (0, 1)):
        inn, current = [], []
        for value in frequency:
            s = 2j * math.pi * value
            forward = amplifier / ((1 + s / (2 * math.pi * FIRST_POLE)) * (1 + s / (2 * math.pi * second)))
            matrix = np.array([
                [1, -1, 0],
                [1, FEEDBACK * forward, DIVIDER],
                [0, 1, -LOAD],
            ], dtype=complex)
            solution = np.linalg.solve(matrix, np.array([probe_voltage, 0, LOAD * probe_current], dtype=complex))
            inn.append(solution[1])
            current.append(solution[2])
        inn, current = np.array(inn), np.array(current)
        columns += [inn.real, inn.imag, current.real, current.imag]
    return columns


def write_chopper(bench, ron_ng=100.0, ron_n1=50.0, c_ng=2e-12, c_n1=2e-12):
    bench.write("chop_pole.dat", CHOPPER, [[0.0], [ron_ng], [ron_n1], [c_ng], [c_n1]])


def write_loops(bench, seconds, **options):
    for level, second in zip(LEVELS, seconds):
        bench.write(f"tian_{level}.dat", NAMES, probe_runs(second, **options))
    write_chopper(bench)


@pytest.mark.parametrize("second", [1e6, 2e6, 4e6])
def test_two_pole_margin(bench, second):
    write_loops(bench, [second] * 3)
    crossover, margin = analytic_margin(LOOP_GAIN, FIRST_POLE, second)
    result = bench.run("loop")
    assert result.returncode == 0
    assert result.figures["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert result.figures["fc_mhz"] == pytest.approx(1e-6 * crossover, rel=0.01)


@pytest.mark.parametrize("seconds", [(1e6, 2e6, 4e6), (4e6, 2e6, 1e6), (2e6, 1e6, 4e6)])
def test_least_margin_of_three(bench, seconds):
    write_loops(bench, seconds)
    crossover, margin = analytic_margin(LOOP_GAIN, FIRST_POLE, 1e6)
    result = bench.run("loop")
    assert result.figures["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert result.figures["fc_mhz"] == pytest.approx(1e-6 * crossover, rel=0.01)


def simulate(bench):
    deck = bench.folder / "tian_loop.cir"
    shutil.copy(CASES / "tian_loop.cir", deck)
    completed = subprocess.run(["ngspice", "-b", deck.name], cwd=bench.folder,
                               capture_output=True, text=True, timeout=120)
    assert completed.returncode == 0, completed.stderr
    write_chopper(bench)


def test_simulated_probe_gives_the_same_margin(bench):
    simulate(bench)
    crossover, margin = analytic_margin(LOOP_GAIN, FIRST_POLE, 1e6)
    result = bench.run("loop")
    assert result.returncode == 0
    assert result.figures["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert result.figures["fc_mhz"] == pytest.approx(1e-6 * crossover, rel=0.01)


def test_simulated_probe_current_of_the_other_sign_gives_no_margin(bench):
    simulate(bench)
    for level in LEVELS:
        path = bench.folder / f"tian_{level}.dat"
        data = np.loadtxt(path, skiprows=1)
        data[:, [3, 4, 7, 8]] *= -1
        bench.write(path.name, NAMES, data.T)
    result = bench.run("loop")
    assert result.returncode == 0
    assert "pm_deg" not in result.figures


def test_loop_without_crossing_prints_nothing(bench):
    write_loops(bench, [1e6] * 3, stop=1e5)
    result = bench.run("loop")
    assert result.returncode == 0
    assert not result.figures
    assert "crosses unity gain 0 times" in result.stdout


def test_low_loop_gain_prints_nothing(bench):
    write_loops(bench, [1e6] * 3, gain=5.0)
    result = bench.run("loop")
    assert result.returncode == 0
    assert not result.figures


def test_missing_level_fails(bench):
    write_loops(bench, [1e6] * 3)
    (bench.folder / "tian_1p3.dat").unlink()
    assert bench.run("loop").failed


def test_garbled_file_fails(bench):
    write_loops(bench, [1e6] * 3)
    bench.garble("tian_0p8.dat")
    assert bench.run("loop").failed


def test_wiring_of_inn_beside_the_margin(bench):
    write_loops(bench, [2e6] * 3)
    (bench.folder / "cells.spice").write_text(
        "* jiabuf_opamp, extracted by Magic\n.subckt jiabuf_opamp vdd vss inp inn out\nC1 inn n0 3e-15\nC2 out inn 5e-15\n.ends\n"
    )
    result = bench.run("loop", "--wiring", "inn")
    assert result.returncode == 0
    assert "pm_deg" in result.figures
    assert result.figures["inn_wiring_ff"] == pytest.approx(8.0, abs=1e-9)


def test_wiring_without_cells_fails(bench):
    write_loops(bench, [2e6] * 3)
    result = bench.run("loop", "--wiring", "inn")
    assert result.returncode != 0
    assert "cells.spice" in result.stderr


def pole(ron, capacitance):
    return 1 / (2 * math.pi * ron * capacitance)


@pytest.mark.parametrize("ron_ng, ron_n1", [(100.0, 50.0), (50.0, 100.0)])
def test_chopper_pole_of_the_slower_side(bench, ron_ng, ron_n1):
    write_loops(bench, [1e6, 2e6, 4e6])
    write_chopper(bench, ron_ng=ron_ng, ron_n1=ron_n1, c_ng=2e-12, c_n1=3e-12)
    slower = min(pole(ron_ng, 2e-12), pole(ron_n1, 3e-12))
    crossover = max(analytic_margin(LOOP_GAIN, FIRST_POLE, second)[0] for second in (1e6, 2e6, 4e6))
    result = bench.run("loop")
    assert result.figures["chop_ron_ng_ohm"] == pytest.approx(ron_ng)
    assert result.figures["chop_ron_n1_ohm"] == pytest.approx(ron_n1)
    assert result.figures["chop_pole_mhz"] == pytest.approx(1e-6 * slower, rel=1e-6)
    assert result.figures["chop_pole_ratio"] == pytest.approx(slower / crossover, rel=0.01)


def test_chopper_without_resistance_prints_no_pole(bench):
    write_loops(bench, [1e6] * 3)
    write_chopper(bench, ron_n1=0.0)
    result = bench.run("loop")
    assert result.returncode == 0
    assert "pm_deg" in result.figures
    assert "chop_pole_ratio" not in result.figures
    assert "not positive" in result.stdout


def test_missing_chopper_file_fails(bench):
    write_loops(bench, [1e6] * 3)
    (bench.folder / "chop_pole.dat").unlink()
    assert bench.run("loop").failed


def test_garbled_chopper_file_fails(bench):
    write_loops(bench, [1e6] * 3)
    bench.garble("chop_pole.dat")
    assert bench.run("loop").failed
