import math

import numpy as np
import pytest

FILE = "psrr.dat"
NAMES = ["freq", "signal_re", "signal_im", "supply_re", "supply_im", "vout_op"]
EVERY_20_PER_DECADE = np.logspace(0, 8, 161)
EVERY_13_PER_DECADE = np.logspace(math.log10(0.7), math.log10(0.7) + 8, 105)
EVERY_2_PER_DECADE = np.logspace(math.log10(0.5), math.log10(0.5) + 9, 19)

# supply gain of 2e-4 with a zero at 10 kHz against a flat gain of 2:
# 80 dB at dc, less 10 log10(1 + (f / 10 kHz)^2)
SUPPLY_DC = 2e-4
SUPPLY_ZERO = 1e4
KNOWN = {
    "psrr_1k_db": 80 - 10 * math.log10(1.01),
    "psrr_100k_db": 80 - 10 * math.log10(101),
    "psrr_1m_db": 80 - 10 * math.log10(10001),
}


def sweep(bench, frequency=EVERY_20_PER_DECADE, gain=2.0, signal_pole=None, vout=0.8):
    s = 1j * frequency
    signal = gain * np.ones_like(s)
    if signal_pole:
        signal = signal / (1 + s / signal_pole)
    supply = SUPPLY_DC * (1 + s / SUPPLY_ZERO)
    vout = np.full(frequency.size, vout)
    bench.write(FILE, NAMES, [frequency, signal.real, signal.imag, supply.real, supply.imag, vout])


@pytest.mark.parametrize("frequency", [EVERY_20_PER_DECADE, EVERY_13_PER_DECADE, EVERY_2_PER_DECADE])
def test_known_rejection(bench, frequency):
    sweep(bench, frequency)
    result = bench.run("psrr")
    assert result.returncode == 0
    assert result.figures == pytest.approx(KNOWN, abs=0.05)
    assert list(result.figures) == list(KNOWN)


def test_signal_gain_is_measured_not_assumed(bench):
    # a signal pole at 1 MHz takes 3.01 dB off the rejection there
    sweep(bench, signal_pole=1e6)
    result = bench.run("psrr")
    assert result.returncode == 0
    assert result.figures["psrr_1k_db"] == pytest.approx(KNOWN["psrr_1k_db"], abs=0.05)
    assert result.figures["psrr_100k_db"] == pytest.approx(KNOWN["psrr_100k_db"] - 10 * math.log10(1.01), abs=0.05)
    assert result.figures["psrr_1m_db"] == pytest.approx(KNOWN["psrr_1m_db"] - 10 * math.log10(2), abs=0.05)


def test_gain_within_two_percent_scales_the_rejection(bench):
    sweep(bench, gain=1.97)
    result = bench.run("psrr")
    assert result.returncode == 0
    assert result.figures["psrr_1k_db"] == pytest.approx(KNOWN["psrr_1k_db"] + 20 * math.log10(0.985), abs=0.01)


def test_sweep_ending_at_1_mhz_passes(bench):
    sweep(bench, frequency=np.logspace(0, 6, 121))
    result = bench.run("psrr")
    assert result.returncode == 0
    assert result.figures["psrr_1m_db"] == pytest.approx(KNOWN["psrr_1m_db"], abs=0.05)


@pytest.mark.parametrize("vout", [0.0, 0.775, 0.825, 1.8])
def test_output_off_mid_scale_prints_nothing(bench, vout):
    sweep(bench, vout=vout)
    result = bench.run("psrr")
    assert result.returncode == 0
    assert not result.figures
    assert result.stdout.startswith("psrr: the output sits at")


@pytest.mark.parametrize("vout", [0.785, 0.815])
def test_output_near_mid_scale_prints(bench, vout):
    sweep(bench, vout=vout)
    result = bench.run("psrr")
    assert result.returncode == 0
    assert list(result.figures) == list(KNOWN)


@pytest.mark.parametrize("gain", [1.0, 1.95, 2.05, 4.0])
def test_signal_gain_off_two_prints_nothing(bench, gain):
    sweep(bench, gain=gain)
    result = bench.run("psrr")
    assert result.returncode == 0
    assert not result.figures
    assert result.stdout.startswith("psrr: the signal gain at 1 kHz")


def test_zero_supply_gain_prints_nothing(bench):
    frequency = EVERY_20_PER_DECADE
    zero = np.zeros(frequency.size)
    bench.write(FILE, NAMES, [frequency, 2 + zero, zero, zero, zero, 0.8 + zero])
    result = bench.run("psrr")
    assert result.returncode == 0
    assert not result.figures


@pytest.mark.parametrize("stop", [9e5, 1e5])
def test_sweep_ending_below_1_mhz_fails(bench, stop):
    sweep(bench, frequency=np.logspace(0, math.log10(stop), 101))
    assert bench.run("psrr").failed


def test_sweep_starting_above_1_khz_fails(bench):
    sweep(bench, frequency=np.logspace(3.1, 8, 101))
    assert bench.run("psrr").failed


def test_repeated_frequency_fails(bench):
    sweep(bench, frequency=np.concatenate([EVERY_20_PER_DECADE[:80], EVERY_20_PER_DECADE[79:]]))
    assert bench.run("psrr").failed


def test_operating_point_that_moves_fails(bench):
    sweep(bench)
    path = bench.folder / FILE
    lines = path.read_text().splitlines()
    fields = lines[5].split()
    fields[-1] = "8.1000000000e-01"
    lines[5] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert bench.run("psrr").failed


def test_missing_column_fails(bench):
    frequency = EVERY_20_PER_DECADE
    ones = np.ones(frequency.size)
    bench.write(FILE, NAMES[:5], [frequency, 2 * ones, 0 * ones, 1e-4 * ones, 0 * ones])
    assert bench.run("psrr").failed


@pytest.mark.parametrize("text", ["", "\n\n", " ".join(NAMES) + "\n"])
def test_empty_file_fails(bench, text):
    (bench.folder / FILE).write_text(text)
    assert bench.run("psrr").failed


def test_garbled_file_fails(bench):
    sweep(bench)
    bench.garble(FILE)
    assert bench.run("psrr").failed


def test_truncated_file_fails(bench):
    sweep(bench)
    bench.truncate(FILE)
    assert bench.run("psrr").failed


def test_missing_file_fails(bench):
    assert bench.run("psrr").failed
