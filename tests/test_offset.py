import numpy as np
import pytest

NAMES = ["index", "v(vin)", "v(vout)", "gain"]


def points(bench, offset, gains, inputs=(0.15, 0.65), feedback=0.5):
    """DC points of an amplifier with the given input offset and open-loop gains, in closed loop."""
    vin = np.array(inputs)
    gain = np.array(gains)
    vout = (vin + offset) / (1 / gain + feedback)
    bench.write("offset.dat", NAMES, [np.arange(len(vin)), vin, vout, gain])


@pytest.mark.parametrize("offset", [0.25e-3, -0.4e-3, 0.0])
@pytest.mark.parametrize("gains, inputs", [
    ((1e3, 1e4), (0.15, 0.65)),
    ((1e4, 1e3), (0.65, 0.15)),
    ((1e4, 1e3), (0.15, 0.65)),
    ((1e3, 1e4), (0.65, 0.15)),
])
def test_offset_with_unequal_gains(bench, offset, gains, inputs):
    points(bench, offset, gains, inputs)
    result = bench.run("offset")
    assert result.returncode == 0
    assert result.figures["vos_mv"] == pytest.approx(1e3 * offset, abs=0.01)
    assert result.figures["slope"] == pytest.approx(2.0, rel=1e-6)


def test_middle_rows_are_ignored(bench):
    points(bench, 0.3e-3, (1e3, 3e3, 1e4), (0.15, 0.40, 0.65))
    assert bench.run("offset").figures["vos_mv"] == pytest.approx(0.3, abs=0.01)


def test_slope_of_one_prints_no_offset(bench):
    points(bench, 0.2e-3, (1e4, 1e4), feedback=1.0)
    result = bench.run("offset")
    assert result.returncode == 0
    assert result.figures["slope"] == pytest.approx(1.0, rel=1e-6)
    assert "vos_mv" not in result.figures
    assert "slope" in result.stdout.splitlines()[-1]


def test_stuck_output_prints_no_offset(bench):
    bench.write("offset.dat", NAMES, [[0, 1], [0.15, 0.65], [1.75, 1.75], [3.0, 3.0]])
    result = bench.run("offset")
    assert result.returncode == 0
    assert "vos_mv" not in result.figures


def line(bench, slope, inputs=(0.15, 0.65), offset=0.3e-3):
    """DC points on a straight line of the given slope, with an open-loop gain too high to matter."""
    vin = np.array(inputs)
    vout = slope * (vin + offset)
    bench.write("offset.dat", NAMES, [np.arange(len(vin)), vin, vout, np.full(len(vin), 1e9)])


@pytest.mark.parametrize("slope, error", [(2.002, 0.1), (1.998, -0.1), (2.0, 0.0)])
@pytest.mark.parametrize("inputs", [(0.15, 0.65), (0.65, 0.15)])
def test_gain_error_of_a_line(bench, slope, error, inputs):
    line(bench, slope, inputs)
    result = bench.run("offset")
    assert result.returncode == 0
    assert result.figures["gain_error_pct"] == pytest.approx(error, abs=1e-6)


def test_gain_error_keeps_finite_loop_gain(bench):
    # a loop gain of 500 at gain 2 takes 0.2% off the end-point gain, which the offset corrects and this figure keeps
    points(bench, 0.2e-3, (1e3, 1e3))
    result = bench.run("offset")
    assert result.figures["slope"] == pytest.approx(2.0, rel=1e-6)
    assert result.figures["gain_error_pct"] == pytest.approx(100 * (1 / 1.002 - 1), abs=1e-6)


def test_equal_inputs_print_no_gain_error(bench):
    bench.write("offset.dat", NAMES, [[0, 1], [0.4, 0.4], [0.8, 0.8002], [1e4, 1e3]])
    result = bench.run("offset")
    assert result.returncode == 0
    assert "gain_error_pct" not in result.figures
    assert "vos_mv" not in result.figures
    assert "one input" in result.stdout.splitlines()[-1]


def test_slope_of_one_prints_no_gain_error(bench):
    points(bench, 0.2e-3, (1e4, 1e4), feedback=1.0)
    assert "gain_error_pct" not in bench.run("offset").figures


def test_single_row_fails(bench):
    bench.write("offset.dat", NAMES, [[0], [0.15], [0.3], [1e3]])
    assert bench.run("offset").failed


def test_missing_file_fails(bench):
    result = bench.run("offset")
    assert result.failed
    assert "gain_error_pct" not in result.figures


def test_garbled_file_fails(bench):
    points(bench, 0.2e-3, (1e3, 1e4))
    bench.garble("offset.dat")
    result = bench.run("offset")
    assert result.failed
    assert "gain_error_pct" not in result.figures


@pytest.mark.parametrize("gain", [4, 8])
def test_offset_at_higher_gains(bench, monkeypatch, gain):
    monkeypatch.setenv("SIGNOFF_GAIN", str(gain))
    inputs = (0.3 / gain, 1.3 / gain)
    points(bench, 0.2e-3, (1e5, 3e4), inputs, feedback=1 / gain)
    result = bench.run("offset")
    assert result.figures["slope"] == pytest.approx(gain, rel=1e-6)
    assert result.figures["vos_mv"] == pytest.approx(0.2, abs=0.01)
    assert result.figures["gain_error_pct"] < -0.01


def test_gain_two_points_read_at_gain_eight_print_no_offset(bench, monkeypatch):
    monkeypatch.setenv("SIGNOFF_GAIN", "8")
    points(bench, 0.2e-3, (1e5, 1e5))
    result = bench.run("offset")
    assert result.returncode == 0
    assert "vos_mv" not in result.figures
    assert "outside 8" in result.stdout


def test_unknown_gain_fails(bench, monkeypatch):
    monkeypatch.setenv("SIGNOFF_GAIN", "3")
    points(bench, 0.2e-3, (1e5, 1e5))
    assert bench.run("offset").failed
