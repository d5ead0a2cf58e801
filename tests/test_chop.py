import numpy as np
import pytest

NAMES = ["index", "supply", "cha", "chb", "v(in)", "v(out)", "gain"]


def points(bench, offsets, gains=(1e4, 2e4, 3e4, 5e4), inputs=(0.15, 0.65), order="ab", gain=2, vdd=1.8,
           high=1.0, levels=None, written=None):
    """DC points of an amplifier in closed loop, two inputs in each chopper state, the states in order.

    offsets maps a state to its input offset. levels, where given, replaces the (cha, chb) levels of
    every row, as shares of vdd, and written the loop gains in the file.
    """
    rows = [(state, level) for state in order for level in inputs]
    vin = np.array([level for _, level in rows])
    offset = np.array([offsets[state] for state, _ in rows])
    loop = np.array(gains[: len(rows)])
    vout = (vin + offset) / (1 / loop + 1 / gain)
    phases = levels or [(high, 0.0) if state == "a" else (0.0, high) for state, _ in rows]
    cha = vdd * np.array([each[0] for each in phases])
    chb = vdd * np.array([each[1] for each in phases])
    column = loop if written is None else np.array(written)
    bench.write("chop.dat", NAMES, [np.arange(len(rows)), np.full(len(rows), vdd), cha, chb, vin, vout, column])


@pytest.mark.parametrize("order", ["ab", "ba"])
@pytest.mark.parametrize("inputs", [(0.15, 0.65), (0.65, 0.15)])
@pytest.mark.parametrize("offsets, residual", [
    ({"a": 0.8e-3, "b": -0.7e-3}, 50.0),
    ({"a": -0.7e-3, "b": 0.8e-3}, 50.0),
    ({"a": -0.8e-3, "b": 0.7e-3}, -50.0),
    ({"a": 1.19e-3, "b": -1.19e-3}, 0.0),
])
def test_residual_is_the_mean_of_the_two_offsets(bench, order, inputs, offsets, residual):
    points(bench, offsets, inputs=inputs, order=order)
    result = bench.run("chop")
    assert result.returncode == 0
    assert result.figures["vos_a_uv"] == pytest.approx(1e6 * offsets["a"], abs=0.1)
    assert result.figures["vos_b_uv"] == pytest.approx(1e6 * offsets["b"], abs=0.1)
    assert result.figures["chop_residual_uv"] == pytest.approx(residual, abs=0.1)


def test_loop_gain_is_corrected_in_each_state(bench):
    # a loop gain of 500 in one state alone would put 1 mV on its offset uncorrected
    points(bench, {"a": 0.2e-3, "b": -0.1e-3}, gains=(500, 600, 2e4, 3e4))
    result = bench.run("chop")
    assert result.figures["vos_a_uv"] == pytest.approx(200, abs=0.1)
    assert result.figures["chop_residual_uv"] == pytest.approx(50, abs=0.1)


@pytest.mark.parametrize("gain", [4, 8])
def test_offsets_at_higher_gains(bench, monkeypatch, gain):
    monkeypatch.setenv("SIGNOFF_GAIN", str(gain))
    points(bench, {"a": 0.3e-3, "b": -0.2e-3}, inputs=(0.3 / gain, 1.3 / gain), gain=gain)
    result = bench.run("chop")
    assert result.figures["vos_b_uv"] == pytest.approx(-200, abs=0.1)
    assert result.figures["chop_residual_uv"] == pytest.approx(50, abs=0.1)


def test_phases_a_little_below_the_supply(bench):
    points(bench, {"a": 0.3e-3, "b": -0.2e-3}, vdd=1.62, high=0.95)
    assert bench.run("chop").figures["chop_residual_uv"] == pytest.approx(50, abs=0.1)


def test_chopper_that_never_switches_prints_nothing(bench):
    points(bench, {"a": 0.3e-3, "b": -0.2e-3}, order="aa")
    result = bench.run("chop")
    assert result.returncode == 0
    assert not result.figures
    assert "0 rows in state b" in result.stdout


@pytest.mark.parametrize("levels, row", [
    ([(1, 0), (1, 0), (0, 1), (0.5, 0.5)], 4),
    ([(1, 0), (1, 1), (0, 1), (0, 1)], 2),
    ([(1, 0), (1, 0), (0, 0), (0, 1)], 3),
])
def test_unclear_phases_print_nothing(bench, levels, row):
    points(bench, {"a": 0.3e-3, "b": -0.2e-3}, levels=levels)
    result = bench.run("chop")
    assert result.returncode == 0
    assert not result.figures
    assert f"row {row} has no clear chopper state" in result.stdout


def test_gain_two_points_read_at_gain_eight_print_nothing(bench, monkeypatch):
    monkeypatch.setenv("SIGNOFF_GAIN", "8")
    points(bench, {"a": 0.3e-3, "b": -0.2e-3})
    result = bench.run("chop")
    assert result.returncode == 0
    assert not result.figures
    assert "outside 8" in result.stdout


def test_equal_inputs_print_nothing(bench):
    points(bench, {"a": 0.3e-3, "b": -0.2e-3}, inputs=(0.4, 0.4))
    result = bench.run("chop")
    assert result.returncode == 0
    assert not result.figures
    assert "share one input" in result.stdout


def test_missing_loop_gain_prints_nothing(bench):
    points(bench, {"a": 0.3e-3, "b": -0.2e-3}, written=(1e4, 2e4, 0.0, 5e4))
    result = bench.run("chop")
    assert result.returncode == 0
    assert not result.figures
    assert "row 3 has no open-loop gain" in result.stdout


def test_missing_file_fails(bench):
    assert bench.run("chop").failed


def test_garbled_file_fails(bench):
    points(bench, {"a": 0.3e-3, "b": -0.2e-3})
    bench.garble("chop.dat")
    assert bench.run("chop").failed


def test_truncated_file_fails(bench):
    points(bench, {"a": 0.3e-3, "b": -0.2e-3})
    bench.truncate("chop.dat")
    assert bench.run("chop").failed


def test_file_of_the_offset_bench_fails(bench):
    bench.write("chop.dat", ["index", "v(vin)", "v(vout)", "gain"], [[0, 1], [0.15, 0.65], [0.3, 1.3], [1e4, 1e4]])
    result = bench.run("chop")
    assert result.failed
    assert "header names 4 columns, expected 7" in result.stderr


def test_unknown_gain_fails(bench, monkeypatch):
    monkeypatch.setenv("SIGNOFF_GAIN", "3")
    points(bench, {"a": 0.3e-3, "b": -0.2e-3})
    assert bench.run("chop").failed
